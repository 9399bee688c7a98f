# SCRATCH PROJECTS
# The loop's writer and runner work on a copy of the sources, with the cells'
# symbols and netlists copied from the project's build.

proc loop_case {name} {
    return [file join $ludel::root tests cases loopsim $name]
}

proc loop_scratch {name {sizing ""}} {
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    file mkdir $root [file join $root build design]
    foreach folder {specs xschem signoff} {
        file copy [file join $ludel::root $folder] [file join $root $folder]
    }
    if {$sizing ne ""} {
        file copy [loop_case $sizing] [file join $root build design ludel_loop.sizing]
    }
    return $root
}

proc loop_cells {root} {
    foreach cell {ludel_delay ludel_disc ludel_pump} {
        foreach {folder extension} {xschem sym spice spice} {
            set path [file join $ludel::root build $folder $cell.$extension]
            if {![file exists $path]} {
                error "$path is missing; the loop tests need 'make build' first"
            }
            file mkdir [file join $root build $folder]
            file copy $path [file join $root build $folder]
        }
    }
}

proc loop_in_root {root script} {
    set saved $ludel::root
    set ludel::root $root
    set status [catch {uplevel 1 $script} result options]
    set ludel::root $saved
    return -options $options $result
}

# The writer's outputs, which a refused sizing must leave absent
proc loop_outputs {root} {
    return [lmap path {build/xschem/ludel_loop.sch build/xschem/ludel_loop.sym build/spice/ludel_loop.spice} {
        file exists [file join $root $path]
    }]
}

# SIZING READER
test loopsim-sizing-good {the reader takes kit, vdd and cb and leaves other keys alone} -body {
    ludel::schematic::read_loop_sizing [loop_case sizing_good.sizing]
} -result {kit sky130A vdd 1.8 cb {units 10 side 29.5}}

test loopsim-sizing-missing-file {a missing sizing stops the writer before it writes anything} -body {
    set root [loop_scratch sizing_missing]
    set status [catch {loop_in_root $root {ludel::schematic::run ludel_loop}} message]
    list $status [string match "*build/design/ludel_loop.sizing: cannot read the loop sizing" $message] \
        {*}[loop_outputs $root]
} -result {1 1 0 0 0}

test loopsim-sizing-missing-key {a missing key is named with the file, and nothing is written} -body {
    set root [loop_scratch sizing_key sizing_no_side.sizing]
    set status [catch {loop_in_root $root {ludel::schematic::run ludel_loop}} message]
    list $status [string match "*ludel_loop.sizing: cb.side: missing value" $message] {*}[loop_outputs $root]
} -result {1 1 0 0 0}

test loopsim-sizing-garbled-value {a unit count that is not whole is refused, and nothing is written} -body {
    set root [loop_scratch sizing_fraction sizing_fraction.sizing]
    set status [catch {loop_in_root $root {ludel::schematic::run ludel_loop}} message]
    list $status [string match "*ludel_loop.sizing: cb.units: '9.5' is not a whole number*" $message] \
        {*}[loop_outputs $root]
} -result {1 1 0 0 0}

test loopsim-sizing-garbled-file {unbalanced braces are refused, and nothing is written} -body {
    set root [loop_scratch sizing_unbalanced sizing_unbalanced.sizing]
    set status [catch {loop_in_root $root {ludel::schematic::run ludel_loop}} message]
    list $status [string match "*ludel_loop.sizing: not a dict of key and value*" $message] \
        {*}[loop_outputs $root]
} -result {1 1 0 0 0}

# LOOP SCHEMATIC
test loopsim-schematic {the loop's netlist holds Cb as repeated units and no cell bodies} -body {
    set root [loop_scratch schematic_loop sizing_good.sizing]
    loop_cells $root
    loop_in_root $root {ludel::schematic::run ludel_loop}
    set netlist [file join $root build spice ludel_loop.spice]
    set text [viewFile $netlist]
    list [ludel::schematic::subckt_ports ludel_loop $netlist] \
        [llength [regexp -all -inline -line {^XCB\[\d+\] VD VDD sky130_fd_pr__cap_mim_m3_1 W=29.5 L=29.5 MF=1 m=1$} $text]] \
        [regexp -line {^\.subckt ludel_(delay|disc|pump)} $text] \
        [regexp -line {^XPUMP VDD VSS IQ4 VD LEAD LAG MISS IBIAS ludel_pump$} $text] \
        [ludel::schematic::symbol_pins [file join $root build xschem ludel_loop.sym]]
} -output {schematic ludel_loop: *} -match glob -result {{VDD VSS P1 P2 DP1 VD IBIAS} 10 0 1 {VDD VSS P1 P2 DP1 VD IBIAS}}

test loopsim-schematic-count {a new unit count renames the array, from the installed schematic} -body {
    set root [loop_scratch schematic_count]
    loop_cells $root
    set channel [open [file join $root build design ludel_loop.sizing] w]
    puts $channel "kit sky130A\nvdd 1.8\ncb {units 4 side 12.5}"
    close $channel
    loop_in_root $root {ludel::schematic::run ludel_loop}
    set text [viewFile [file join $root build spice ludel_loop.spice]]
    list [regexp -all -line {^XCB\[[1-4]\] VD VDD sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5 } $text] \
        [regexp -all -line {^XCB} $text] [regexp {name=CB\[4:1\] } [viewFile [file join $root build xschem ludel_loop.sch]]]
} -output {schematic ludel_loop: *} -match glob -result {4 4 1}

test loopsim-schematic-no-cells {the loop needs its cells' symbols built first} -body {
    set root [loop_scratch schematic_no_cells sizing_good.sizing]
    set status [catch {loop_in_root $root {ludel::schematic::run ludel_loop}} message]
    list $status [string match "*ludel_delay.sym: not built; run bin/ludel schematic ludel_delay before ludel_loop" $message]
} -result {1 1}

# SCHEDULE
test loopsim-schedule {t_i changes at a P1 rising edge, after a full autozero} -body {
    lassign [ludel::loopsim::schedule {97e-6 126.1e-6} {2 1}] tis starts
    list [lmap ti $tis {format %.4g $ti}] [lmap start $starts {format %.4g $start}]
} -result {{9.7e-05 9.7e-05 0.0001261} {5e-05 0.000244 0.000438 0.0006902}}

test loopsim-pulses {P1 falls as P2 rises, t_i after P1 rises} -body {
    lassign [ludel::loopsim::schedule {97e-6} {1}] tis starts
    lassign [ludel::loopsim::pulses $tis $starts 1.8] p1 p2
    list [lmap value $p1 {format %.5g $value}] [lmap value $p2 {format %.5g $value}]
} -result {{0 0 5e-05 0 5.001e-05 1.8 0.000147 1.8 0.00014701 0} {0 0 0.000147 0 0.00014701 1.8 0.000244 1.8 0.00024401 0}}

test loopsim-schedule-bad {lists of different lengths are refused} -body {
    ludel::loopsim::schedule {97e-6 126.1e-6} {4}
} -returnCodes error -match glob -result "*must be lists of the same length*"

# OUTPUT READER
proc loop_edges {periods} {
    lassign [ludel::loopsim::schedule {97e-6} [list $periods]] tis starts
    return [lmap start $starts {expr {$start + 5e-9}}]
}

test loopsim-output-good {each period gives t_d and V_D} -body {
    set data [ludel::loopsim::read_output [loop_case output_good.dat] [loop_edges 3]]
    list [lmap value [dict get $data td] {format %.4g $value}] [dict get $data vd]
} -result {{8.819e-05 9.062e-05 9.231e-05} {1.13147 1.13247 1.13318}}

test loopsim-output-garbled {a line with a missing value names the file and line} -body {
    ludel::loopsim::read_output [loop_case output_garbled.dat] [loop_edges 3]
} -returnCodes error -match glob -result "*output_garbled.dat:2: not a period line: *"

test loopsim-output-no-dp1 {a failed DP1 measure fails the run} -body {
    ludel::loopsim::read_output [loop_case output_no_dp1.dat] [loop_edges 3]
} -returnCodes error -match glob -result "*output_no_dp1.dat:2: no DP1 edge in period 1 after the P1 edge at 0.000244005 s"

test loopsim-output-late-dp1 {a DP1 edge past the next P1 edge fails the run} -body {
    ludel::loopsim::read_output [loop_case output_late_dp1.dat] [loop_edges 3]
} -returnCodes error -match glob -result "*output_late_dp1.dat:1: no DP1 edge in period 0 before the next P1 edge at 0.000244005 s*"

test loopsim-output-short {fewer periods than simulated fail the run} -body {
    ludel::loopsim::read_output [loop_case output_good.dat] [loop_edges 4]
} -returnCodes error -match glob -result "*output_good.dat: 3 periods read, 4 simulated"

# RUNNER
# A stand-in ngspice, put first on PATH
proc loop_fake_ngspice {root script} {
    set bin [file join $root fake]
    file mkdir $bin
    set path [file join $bin ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
    return $bin
}

proc loop_with_path {bin script} {
    global env
    set saved $env(PATH)
    set env(PATH) $bin:$saved
    set status [catch {uplevel 1 $script} result options]
    set env(PATH) $saved
    return -options $options $result
}

test loopsim-run-no-netlist {a missing loop netlist is named} -body {
    set root [loop_scratch run_no_netlist sizing_good.sizing]
    loop_cells $root
    loop_in_root $root {ludel::loopsim::run probe 97e-6 2 1.13}
} -returnCodes error -match glob -result "*build/spice/ludel_loop.spice: no netlist; run bin/ludel schematic ludel_loop first"

test loopsim-run-crash {an ngspice that ends with an error status fails the run} -body {
    set root [loop_scratch run_crash sizing_good.sizing]
    loop_cells $root
    close [open [file join $root build spice ludel_loop.spice] w]
    set bin [loop_fake_ngspice $root "echo 'segmentation fault'; exit 139"]
    loop_with_path $bin {loop_in_root $root {ludel::loopsim::run probe 97e-6 2 1.13}}
} -returnCodes error -errorOutput "ludel: loopsim probe: model load and operating point\n" \
    -match glob -result "loopsim: ngspice ended with status 139*load.log)"

test loopsim-run-count-limit {a run that stops at its count of timepoints before the end fails} -body {
    set root [loop_scratch run_count sizing_good.sizing]
    loop_cells $root
    close [open [file join $root build spice ludel_loop.spice] w]
    set bin [loop_fake_ngspice $root {case "$2" in loopsim.sp) echo "end 1.0E-04" > loopsim.end;; esac; exit 0}]
    loop_with_path $bin {loop_in_root $root {ludel::loopsim::run probe 97e-6 2 1.13}}
} -returnCodes error -errorOutput "ludel: loopsim probe: model load and operating point\nludel: loopsim probe: 2 periods to 0.000438 s, step 1.94e-07 s, euler, chgtol 1e-14, schematic cells, at most 152258 accepted timepoints\n" \
    -match glob -result "loopsim: ngspice stopped at the limit of 152258 accepted timepoints at 0.0001 s, before the end at 0.000438 s*"

test loopsim-run-count-limit-errors {a run stopped at its count is named so, though the unset measures print errors} -body {
    set root [loop_scratch run_count_errors sizing_good.sizing]
    loop_cells $root
    close [open [file join $root build spice ludel_loop.spice] w]
    set bin [loop_fake_ngspice $root {case "$2" in loopsim.sp) echo "end 1.0E-04" > loopsim.end; echo "Error: &vd_1: no such variable.";; esac; exit 0}]
    loop_with_path $bin {loop_in_root $root {ludel::loopsim::run probe 97e-6 2 1.13}}
} -returnCodes error -errorOutput "ludel: loopsim probe: model load and operating point\nludel: loopsim probe: 2 periods to 0.000438 s, step 1.94e-07 s, euler, chgtol 1e-14, schematic cells, at most 152258 accepted timepoints\n" \
    -match glob -result "loopsim: ngspice stopped at the limit of 152258 accepted timepoints at 0.0001 s*"

test loopsim-run-extracted-missing {the extracted view needs signoff's netlists} -body {
    set root [loop_scratch run_extracted sizing_good.sizing]
    loop_cells $root
    loop_in_root $root {ludel::loopsim::run probe 97e-6 2 1.13 -view extracted}
} -returnCodes error -match glob -result "*build/signoff/ludel-ci/netlists/ludel_delay.spice: no extracted netlist; run signoff run signoff/ludel.toml --only drawn first"

test loopsim-run-layout-missing {the layout view needs signoff's extraction of the whole loop} -body {
    set root [loop_scratch run_layout sizing_good.sizing]
    loop_cells $root
    loop_in_root $root {ludel::loopsim::run probe 97e-6 2 1.13 -view layout}
} -returnCodes error -match glob -result "*build/signoff/ludel-ci/netlists/ludel_loop.spice: no extracted netlist; run signoff run signoff/ludel.toml --only drawn first"

test loopsim-deck-flat {a flat extraction's latches are set by their flat names, a hierarchical one's by theirs} -body {
    lassign [ludel::loopsim::schedule {1e-6} {1}] tis starts
    set settings {method euler reltol 1e-4 chgtol 1e-14 trtol 7 klu 1 bypass 1}
    set counts {}
    foreach flat {0 1} {
        set text [ludel::loopsim::deck probe sky130A 1.8 1.0 $settings $tis $starts {} {} $flat]
        lappend counts [regexp -all {xloop\.xd(?:elay|isc)\.} $text] [regexp -all {xloop\.xd(?:elay|isc)_} $text]
    }
    set counts
} -result {8 0 0 8}

# COUNT LIMIT AND END OF A RUN
test loopsim-count-limit {one timepoint a maximum step and the allowance for each period and the autozero} -body {
    ludel::loopsim::count_limit 4.38e-4 9.7e-8 2
} -result 154516

proc loop_end {name end log} {
    set folder [file join [temporaryDirectory] end_$name]
    file mkdir $folder
    set channel [open [file join $folder loopsim.end] w]
    puts -nonewline $channel $end
    close $channel
    set channel [open [file join $folder loopsim.log] w]
    puts -nonewline $channel $log
    close $channel
    return $folder
}

set loop_counts "Transient timepoints = 1200\n\nTransient iterations = 3400\n"

test loopsim-end-reached {a run that reached its end gives its counts} -body {
    set folder [loop_end reached "end 4.38000E-04\n" $loop_counts]
    ludel::loopsim::read_end [file join $folder loopsim.end] [file join $folder loopsim.log] 4.38e-4 100
} -result {timepoints 1200 iterations 3400}

test loopsim-end-short {a run one part in 1e8 short of its end has stopped early} -body {
    set folder [loop_end short "end 4.3799996E-04\n" $loop_counts]
    ludel::loopsim::read_end [file join $folder loopsim.end] [file join $folder loopsim.log] 4.38e-4 100
} -returnCodes error -match glob -result "loopsim: ngspice stopped at the limit of 100 accepted timepoints at 0.00043799996 s, before the end at 0.000438 s*"

test loopsim-end-garbled {an end line without a time fails} -body {
    set folder [loop_end garbled "end\n" $loop_counts]
    ludel::loopsim::read_end [file join $folder loopsim.end] [file join $folder loopsim.log] 4.38e-4 100
} -returnCodes error -match glob -result "*loopsim.end: not an end line: end"

test loopsim-end-missing {a run that wrote no end file fails} -body {
    set folder [file join [temporaryDirectory] end_missing]
    file mkdir $folder
    ludel::loopsim::read_end [file join $folder loopsim.end] [file join $folder loopsim.log] 4.38e-4 100
} -returnCodes error -match glob -result "*loopsim.end*"

test loopsim-end-no-counts {a log without ngspice's counts fails} -body {
    set folder [loop_end no_counts "end 4.38E-04\n" "Transient timepoints = 1200\n"]
    ludel::loopsim::read_end [file join $folder loopsim.end] [file join $folder loopsim.log] 4.38e-4 100
} -returnCodes error -match glob -result "*loopsim.log: no 'Transient iterations' line"

# SETTINGS
test loopsim-settings-default {no options give the chosen setting} -body {
    ludel::loopsim::settings {}
} -result $ludel::loopsim::defaults

test loopsim-settings-least-steps {100 steps a t_i are taken and 99 refused} -body {
    list [dict get [ludel::loopsim::settings {-steps 100}] steps] \
        [catch {ludel::loopsim::settings {-steps 99}} message] $message
} -result {100 1 {loopsim: -steps '99' must be a whole number of 100 or more}}

test loopsim-settings-choice {a chgtol outside the list is refused} -body {
    ludel::loopsim::settings {-chgtol 1e-12}
} -returnCodes error -result "loopsim: -chgtol '1e-12' is not one of 1e-13, 1e-14, 1e-15, 1e-16"

test loopsim-settings-unknown {an unknown option is named} -body {
    ludel::loopsim::settings {-timeout 10}
} -returnCodes error -match glob -result "loopsim: unknown option '-timeout' (known: -steps -method*"

test loopsim-settings-odd {an option without a value is refused} -body {
    ludel::loopsim::settings {-klu}
} -returnCodes error -result "loopsim: option '-klu' has no value"

test loopsim-settings-raw {-raw 1 is taken, -raw 2 refused, and the raw file stays out of the deck settings} -body {
    list [dict get [ludel::loopsim::settings {-raw 1}] raw] [dict get [ludel::loopsim::settings {}] raw] \
        [catch {ludel::loopsim::settings {-raw 2}} message] $message
} -result {1 0 1 {loopsim: -raw '2' is not one of 0, 1}}

test loopsim-deck-raw {with a raw file the deck writes it right after the tran line, and so differs from the deck without} -body {
    lassign [ludel::loopsim::schedule {1e-6} {1}] tis starts
    set settings {method euler reltol 1e-4 chgtol 1e-14 trtol 7 klu 1 bypass 1}
    set texts {}
    foreach raw {"" loopsim.raw} {
        lappend texts [ludel::loopsim::deck probe sky130A 1.8 1.0 $settings $tis $starts {} \
            [ludel::loopsim::measures $tis $starts 1.8 2e-9 1000 $raw]]
    }
    set lines [split [lindex $texts 1] \n]
    set at [lsearch -glob $lines "tran *"]
    list [lindex $lines $at+1] [llength [lsearch -all -glob [split [lindex $texts 0] \n] write*]] \
        [expr {[lindex $texts 0] ne [lindex $texts 1]}] [llength [lsearch -all -glob $lines save*]]
} -result {{write loopsim.raw} 0 1 0}

# A stand-in that writes two right periods, and the raw file when the deck asks
proc loop_raw_ngspice {root} {
    set calls [file join $root calls]
    return [loop_fake_ngspice $root [string map [list CALLS $calls] {case "$2" in loopsim.sp)
    printf 'period 0 p1 5.0005e-05 dp1 1.4e-04 td 8.9995e-05 vd 1.13\nperiod 1 p1 2.44005e-04 dp1 3.3e-04 td 8.5995e-05 vd 1.131\n' > loopsim.dat
    echo "end 4.38E-04" > loopsim.end
    if grep -q '^write loopsim.raw$' loopsim.sp; then echo raw > loopsim.raw; fi
    echo "$2" >> CALLS;;
esac
echo "Transient timepoints = 1200"; echo "Transient iterations = 3400"; exit 0}]]
}

test loopsim-run-raw-cache {a run asked for its raw file runs again where the same run without it is taken from the cache} -body {
    # Runs without, without, with, with the raw file: the second is taken
    # from the cache, both runs with the raw file call ngspice
    set root [loop_scratch run_raw sizing_good.sizing]
    loop_cells $root
    close [open [file join $root build spice ludel_loop.spice] w]
    set bin [loop_raw_ngspice $root]
    set reused {}
    foreach raw {0 0 1 1} {
        set result [loop_with_path $bin {loop_in_root $root {ludel::loopsim::run probe 97e-6 2 1.13 -raw $raw}}]
        lappend reused [expr {[dict exists $result reused] ? 1 : 0}]
    }
    list $reused [llength [split [string trim [viewFile [file join $root calls]]] \n]] \
        [file exists [file join $root build run loopsim_probe loopsim.raw]]
} -errorOutput * -match glob -result {{0 1 0 0} 3 1}

test loopsim-deck-options {the deck carries the integration, chgtol, solver and bypass, and trtol only off 7} -body {
    lassign [ludel::loopsim::schedule {1e-6} {1}] tis starts
    set lines {}
    foreach settings {{method trap reltol 1e-4 chgtol 1e-15 trtol 7 klu 1 bypass 1}
            {method euler reltol 1e-3 chgtol 1e-14 trtol 20 klu 0 bypass 0}} {
        set text [ludel::loopsim::deck probe sky130A 1.8 1.0 $settings $tis $starts {} {}]
        lappend lines {*}[lsearch -all -inline -regexp [split $text \n] {^\.option}]
    }
    set lines
} -result {{.option seed=1 reltol=1e-4 chgtol=1e-15 method=trap} {.option klu bypass=1} {.option seed=1 reltol=1e-3 chgtol=1e-14 trtol=20 method=gear maxord=1} {.option sparse bypass=0}}

# STUDY
proc loop_run {tds} {
    return [dict create td $tds]
}

test loopsim-compare-equal {a run equal to its reference is right} -body {
    ludel::loopsim::compare [loop_run {1e-4 1e-4}] [loop_run {1e-4 1e-4}] 1e-3
} -result {right 0.0 0}

test loopsim-compare-past-band {a period just past 0.1 % is off} -body {
    lassign [ludel::loopsim::compare [loop_run {1e-4 1e-4}] [loop_run {1e-4 1.00101e-4}] 1e-3] verdict worst period
    list $verdict [format %.5f $worst] $period
} -result {off 0.00101 1}

test loopsim-compare-inside-band {a period just inside 0.1 % is right} -body {
    lindex [ludel::loopsim::compare [loop_run {1e-4 1e-4}] [loop_run {1e-4 0.99901e-4}] 1e-3] 0
} -result right

test loopsim-compare-worst-first {the worst period is found when it comes first} -body {
    lassign [ludel::loopsim::compare [loop_run {1e-4 1e-4}] [loop_run {1.003e-4 1.001e-4}] 1e-3] verdict worst period
    list $verdict [format %.5f $worst] $period
} -result {off 0.00300 0}

test loopsim-compare-worst-last {the worst period is found when it comes last} -body {
    lassign [ludel::loopsim::compare [loop_run {1e-4 1e-4}] [loop_run {1.001e-4 0.997e-4}] 1e-3] verdict worst period
    list $verdict [format %.5f $worst] $period
} -result {off 0.00300 1}

test loopsim-compare-lengths {a run with fewer periods than its reference fails} -body {
    ludel::loopsim::compare [loop_run {1e-4 1e-4}] [loop_run {1e-4}] 1e-3
} -returnCodes error -result "loopsim study: 1 periods against 2 of the reference"

test loopsim-compare-garbled {a t_d that is not a number fails} -body {
    ludel::loopsim::compare [loop_run {1e-4 1e-4}] [loop_run {1e-4 x}] 1e-3
} -returnCodes error -result "loopsim study: period 1 has t_d 'x' against '1e-4' of the reference"

test loopsim-cheapest-order {the cheaper usable setting is chosen, in either order} -body {
    set a {{a 1e-6 right 0 0 900 2.0} {a 1e-4 right 0 0 900 4.0}}
    set b {{b 1e-6 right 0 0 900 1.0} {b 1e-4 right 0 0 900 3.0}}
    list [ludel::loopsim::cheapest [concat $a $b] {1e-6 1e-4}] [ludel::loopsim::cheapest [concat $b $a] {1e-6 1e-4}]
} -result {{b 2.0} {b 2.0}}

test loopsim-cheapest-off {a setting off or lost at one t_i is not usable however cheap} -body {
    set rows {{a 1e-6 right 0 0 900 2.0} {a 1e-4 right 0 0 900 4.0}
        {b 1e-6 right 0 0 900 1.0} {b 1e-4 off 0.002 3 900 1.0}
        {c 1e-6 lost - - - -} {c 1e-4 right 0 0 900 0.5}}
    ludel::loopsim::cheapest $rows {1e-6 1e-4}
} -result {a 3.0}

test loopsim-cheapest-none {no usable setting gives an empty answer} -body {
    ludel::loopsim::cheapest {{b 1e-6 off 0.002 3 900 1.0}} {1e-6}
} -result {}

test loopsim-study-bad-jobs {a job count that is not whole is refused before any run} -body {
    ludel::loopsim::study -jobs two
} -returnCodes error -result "loopstudy: -jobs 'two' is not a whole number above zero"

test loopsim-study-bad-word {a word that is neither an option nor a time is refused} -body {
    ludel::loopsim::study 10us
} -returnCodes error -result "loopstudy: '10us' is neither -jobs N nor a t_i in seconds"

test loopsim-study-message {a lost run's message loses the prefix and the project's folder} -body {
    ludel::loopsim::study_message "ludel: [file normalize $ludel::root]/build/run/loopsim_x/loopsim.dat:3: no DP1 edge in period 2"
} -result {build/run/loopsim_x/loopsim.dat:3: no DP1 edge in period 2}
