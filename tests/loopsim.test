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

test loopsim-run-timeout {an ngspice past its limit fails the run} -body {
    set root [loop_scratch run_timeout sizing_good.sizing]
    loop_cells $root
    close [open [file join $root build spice ludel_loop.spice] w]
    set bin [loop_fake_ngspice $root "exec sleep 10"]
    loop_with_path $bin {loop_in_root $root {ludel::loopsim::run probe 97e-6 2 1.13 -timeout 1}}
} -returnCodes error -errorOutput "ludel: loopsim probe: model load and operating point\n" \
    -match glob -result "loopsim: ngspice timed out after 1 s*"
