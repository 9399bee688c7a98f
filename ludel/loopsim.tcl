package require sha256

namespace eval ludel::loopsim {
    variable cells {ludel_delay ludel_disc ludel_pump ludel_loop}
    variable bench_current 50e-9
    variable edge 10e-9
    # A uic start with 1.5 us of autozero read the first period 3 % short
    variable autozero 50e-6
    variable least_steps 100
    variable temp 27
    # The limit of a run is a count of ngspice's accepted timepoints (stop
    # after N): one for each maximum step of the whole run, and an allowance
    # for the steps that the events of each period and of the autozero add.
    # The costliest run of the settings study, the reference at 1 us, took
    # 30,100 timepoints a period beyond its maximum steps, rejected ones
    # included.
    variable events_allowance 50000
    variable data_keys {p1 dp1 td vd}
    # Where each view of the three cells comes from. Under schematic and
    # extracted the loop's top is its schematic netlist, with Cb as MIM units;
    # layout takes signoff's flat extraction of the whole loop.
    variable views {schematic {build spice} extracted {build signoff ludel-ci netlists}
        layout {build signoff ludel-ci netlists}}
}

# MODELS
# The same model files as signoff's bench header at tt, with the MIM and the
# resistors at their typical setting.
proc ludel::loopsim::model_lines {kit} {
    global env
    set combined [file join $env(PDK_ROOT) $kit libs.tech combined]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach name {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice
        continuous/models_resistors.spice continuous/models_capacitors.spice
        corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
    } {
        set path [file join $combined $name]
        if {![file readable $path]} {
            ludel::fail "$path: model file of the kit not found"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# SCHEDULE
# Period k starts at the P1 rising edge starts(k) and lasts 2 t_i of its
# segment, so t_i changes at a P1 rising edge.
proc ludel::loopsim::schedule {ti_list periods_list} {
    variable autozero
    if {[llength $ti_list] == 0 || [llength $ti_list] != [llength $periods_list]} {
        ludel::fail "loopsim: TI_LIST and PERIODS_LIST must be lists of the same length (got [llength $ti_list] and [llength $periods_list])"
    }
    set tis {}
    foreach ti $ti_list periods $periods_list {
        if {![ludel::files::is_number $ti] || $ti <= 0} {
            ludel::fail "loopsim: t_i '$ti' is not a time above zero"
        }
        if {![string is integer -strict $periods] || $periods < 1} {
            ludel::fail "loopsim: '$periods' is not a whole number of periods above zero"
        }
        lappend tis {*}[lrepeat $periods [expr {double($ti)}]]
    }
    set starts [list $autozero]
    foreach ti $tis {
        lappend starts [expr {[lindex $starts end] + 2 * $ti}]
    }
    return [list $tis $starts]
}

# Pulse sources of P1 and P2, as PWL pairs with edges of the given length
proc ludel::loopsim::pulses {tis starts vdd} {
    variable edge
    set p1 [list 0 0]
    set p2 [list 0 0]
    foreach ti $tis start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        set middle [expr {$start + $ti}]
        lappend p1 $start 0 [expr {$start + $edge}] $vdd $middle $vdd [expr {$middle + $edge}] 0
        lappend p2 $middle 0 [expr {$middle + $edge}] $vdd $next $vdd [expr {$next + $edge}] 0
    }
    return [list $p1 $p2]
}

proc ludel::loopsim::pwl {name node points} {
    set words [lmap value $points {format %.12g $value}]
    set lines [list "$name $node 0 PWL("]
    foreach {time value} $words {
        lappend lines "+ $time $value"
    }
    lappend lines "+ )"
    return $lines
}

# DECK
# V_D starts from .ic, and so do the latches: the element idle and the
# discriminator clear, because the operating point may choose a set
# missing-edge latch. The element then autozeroes until the first P1 edge.
# SETTINGS is a dict of method, reltol, chgtol, trtol, klu and bypass.
proc ludel::loopsim::deck {name kit vdd vd_start settings tis starts netlists control {flat 0}} {
    variable bench_current
    variable temp
    lassign [pulses $tis $starts $vdd] p1 p2
    set lines [list "loopsim $name: ludel_loop at tt, $vdd V, $temp C"]
    lappend lines {*}[model_lines $kit]
    dict with settings {}
    set integration [dict get {euler {method=gear maxord=1} gear method=gear trap method=trap} $method]
    set solver [expr {$klu ? "klu" : "sparse"}]
    # trtol is written only where it differs from ngspice's 7, so that the decks
    # of the other settings stay those of the study's first runs
    set truncation [expr {$trtol == 7 ? "" : " trtol=$trtol"}]
    lappend lines ".option seed=1 reltol=$reltol chgtol=$chgtol$truncation $integration" ".option $solver bypass=$bypass" \
        ".temp $temp"
    foreach path $netlists {
        lappend lines ".include $path"
    }
    lappend lines "" "* BENCH" "Vdd VDD 0 $vdd" "Vss VSS 0 0" "Ibias VDD IBIAS $bench_current"
    lappend lines {*}[pwl Vp1 P1 $p1] {*}[pwl Vp2 P2 $p2]
    lappend lines "Xloop VDD VSS P1 P2 DP1 VD IBIAS ludel_loop"
    lappend lines {*}[ic_lines $vd_start $vdd $flat]
    lappend lines "" ".control" "set num_threads=1" {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

# V_D and the latches: the element idle and the discriminator clear
proc ludel::loopsim::ic_lines {vd_start vdd flat} {
    set ic [list ".ic v(vd)=$vd_start v(xloop.arm)=0 v(xloop.xdelay.qb)=$vdd v(xloop.xdelay.m)=0" \
        "+ v(xloop.miss)=0 v(xloop.xdelay.missb)=$vdd v(xloop.xdelay.mf)=0" \
        "+ v(xloop.xdisc.q2)=0 v(xloop.xdisc.q2b)=$vdd v(xloop.xdisc.m2)=0 v(xloop.rst)=0 v(xloop.xdisc.sn)=0"]
    # A flat extraction names the cells' nodes xdelay_q, not xdelay.q
    if {$flat} {
        set ic [string map {xloop.xdelay. xloop.xdelay_ xloop.xdisc. xloop.xdisc_} $ic]
    }
    return $ic
}

# The count limit of a run: accepted timepoints, one for each maximum step of
# the whole run and EVENTS_ALLOWANCE for each period and for the autozero.
proc ludel::loopsim::count_limit {stop step periods} {
    variable events_allowance
    return [expr {int(ceil($stop / $step)) + $events_allowance * ($periods + 1)}]
}

# A failed measure keeps the -1 set before it, which the reader refuses. The
# run stops at LIMIT accepted timepoints; the time it reached and ngspice's
# counts go into loopsim.end. With RAW named, the transient's vectors go
# into that binary raw file before any vector is added to its plot.
proc ludel::loopsim::measures {tis starts vdd step limit {raw ""}} {
    variable edge
    set stop [lindex $starts end]
    set half [expr {$vdd / 2.0}]
    set lines [list "shell rm -f loopsim.dat loopsim.end" "stop after $limit" \
        "tran $step [format %.12g $stop] 0 $step"]
    if {$raw ne ""} {
        lappend lines "write $raw"
    }
    lappend lines "let end_time = time\[length(time) - 1\]" \
        "echo \"end \$&end_time\" > loopsim.end"
    set k 0
    foreach start [lrange $starts 0 end-1] {
        set at [format %.12g $start]
        lappend lines "let p1_$k = -1" "let dp1_$k = -1" \
            "meas tran p1_$k when v(p1)=$half rise=1 td=[format %.12g [expr {$start - $edge}]]" \
            "meas tran dp1_$k when v(dp1)=$half rise=1 td=$at" \
            "meas tran vd_$k find v(vd) at=$at" \
            "let td_$k = dp1_$k - p1_$k" \
            "echo \"period $k p1 \$&p1_$k dp1 \$&dp1_$k td \$&td_$k vd \$&vd_$k\" >> loopsim.dat"
        incr k
    }
    lappend lines "rusage tranpoints traniter"
    return $lines
}

# The end of the run and ngspice's counts: the run must have reached STOP,
# and the log must give the transient's timepoints and iterations. ngspice's
# timepoints count the rejected steps too: in one run at 10 us, 17,865 of
# 30,146 were written to the output.
proc ludel::loopsim::read_end {path log stop limit} {
    set words [ludel::files::read_text $path "the end of the loop simulation"]
    if {[llength $words] != 2 || [lindex $words 0] ne "end" || ![ludel::files::is_number [lindex $words 1]]} {
        ludel::fail "$path: not an end line: [string trim $words]"
    }
    set reached [lindex $words 1]
    if {$reached < $stop * (1 - 1e-9)} {
        ludel::fail "loopsim: ngspice stopped at the limit of $limit accepted timepoints at\
            [format %.9g $reached] s, before the end at [format %.9g $stop] s (see $log)"
    }
    set output [ludel::files::read_text $log "the ngspice log"]
    set counts {}
    foreach {key label} {timepoints "Transient timepoints" iterations "Transient iterations"} {
        if {![regexp -line "^$label = (\\d+)\\s*\$" $output -> value]} {
            ludel::fail "$log: no '$label' line"
        }
        dict set counts $key $value
    }
    return $counts
}

# READING THE OUTPUT
# Each line is "period K p1 T dp1 T td T vd V". The P1 edge of a line must be
# the expected one, and DP1 must rise after it and before the next.
proc ludel::loopsim::read_output {path edges} {
    variable data_keys
    set expected [expr {[llength $edges] - 1}]
    set result [dict create td {} vd {}]
    set k 0
    foreach record [ludel::files::read_records $path "the loop simulation output"] {
        lassign $record number line words
        if {[llength $words] != 2 + 2 * [llength $data_keys] || [lindex $words 0] ne "period"} {
            ludel::fail "$path:$number: not a period line: $line"
        }
        if {[lindex $words 1] ne $k} {
            ludel::fail "$path:$number: period [lindex $words 1] where period $k was expected"
        }
        foreach {key value} [lrange $words 2 end] wanted $data_keys {
            if {$key ne $wanted} {
                ludel::fail "$path:$number: expected '$wanted', found '$key'"
            }
            if {![ludel::files::is_number $value]} {
                ludel::fail "$path:$number: $key '$value' is not a number"
            }
            set $key $value
        }
        if {$k >= $expected} {
            ludel::fail "$path:$number: more than the $expected periods simulated"
        }
        set from [lindex $edges $k]
        set to [lindex $edges $k+1]
        if {abs($p1 - $from) > 1e-6} {
            ludel::fail "$path:$number: P1 rose at $p1 s, expected at [format %.6g $from] s"
        }
        if {$dp1 <= $p1} {
            ludel::fail "$path:$number: no DP1 edge in period $k after the P1 edge at $p1 s"
        }
        if {$dp1 >= $to} {
            ludel::fail "$path:$number: no DP1 edge in period $k before the next P1 edge at\
                [format %.6g $to] s (DP1 rose at $dp1 s)"
        }
        dict lappend result td $td
        dict lappend result vd $vd
        incr k
    }
    if {$k != $expected} {
        ludel::fail "$path: $k periods read, $expected simulated"
    }
    return $result
}

# RUNNING NGSPICE
# Only an expected measure failure may print an error; it leaves its -1 for
# the reader. The run has no wall-time limit: the loop deck stops itself at a
# count of timepoints (count_limit), ngspice bounds the Newton iterations of
# each timepoint (itl4) and of the operating point (itl1, gmin and source
# stepping), and a step below its floor ends the run with "timestep too
# small". The time a run takes depends on the machine and on what else runs,
# so it is reported and never judged.
proc ludel::loopsim::simulate {run deck} {
    global env
    set log [file rootname $deck].log
    set saved [pwd]
    set threads [array get env OMP_NUM_THREADS]
    set env(OMP_NUM_THREADS) 1
    cd $run
    try {
        set start [clock milliseconds]
        set status [catch {exec ngspice -b [file tail $deck] >& $log} message options]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    } finally {
        cd $saved
        unset env(OMP_NUM_THREADS)
        array set env $threads
    }

    set code 0
    if {$status} {
        set code -1
        lassign [dict get $options -errorcode] kind pid value
        if {$kind eq "CHILDSTATUS"} {
            set code $value
        }
    }
    if {$code != 0} {
        ludel::fail "loopsim: ngspice ended with status $code: $message (see $log)"
    }
    set output [ludel::files::read_text $log "the ngspice log"]
    foreach line [split $output \n] {
        if {[regexp -nocase {\merror\M|timestep too small|unknown subckt|could not find} $line]
                && ![regexp {^Error: measure\s+\S+\s+.*out of interval} $line]} {
            ludel::fail "loopsim: ngspice reported '[string trim $line]' (see $log)"
        }
    }
    return $seconds
}

# SETTINGS
# The integration, step and tolerances of every loop run: the cheapest
# setting of the study under which every period of every run was right and
# t_d of every period lay within 0.1 % of the reference run (Bench cost and
# the sign-off time, The setting of the loop runs).
namespace eval ludel::loopsim {
    variable defaults {steps 500 method euler reltol 1e-4 chgtol 1e-14 trtol 7 klu 1 bypass 1 view schematic
        raw 0}
    variable choices {method {euler gear trap} reltol {1e-3 1e-4 1e-5} chgtol {1e-13 1e-14 1e-15 1e-16} trtol {7 20 50}
        klu {0 1} bypass {0 1} view {schematic extracted layout} raw {0 1}}
}

# Options -steps N (maximum steps a t_i, 100 or more), -method, -reltol,
# -chgtol, -trtol, -klu, -bypass, -view and -raw, each from its list of
# choices. Returns the settings dict.
proc ludel::loopsim::settings {options} {
    variable defaults
    variable choices
    variable least_steps
    set settings $defaults
    if {[llength $options] % 2} {
        ludel::fail "loopsim: option '[lindex $options end]' has no value"
    }
    foreach {option value} $options {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $defaults $key]} {
            ludel::fail "loopsim: unknown option '$option' (known: [join [lmap key [dict keys $defaults] {string cat - $key}]])"
        }
        if {$key eq "steps"} {
            if {![string is integer -strict $value] || $value < $least_steps} {
                ludel::fail "loopsim: -steps '$value' must be a whole number of $least_steps or more"
            }
        } elseif {$value ni [dict get $choices $key]} {
            ludel::fail "loopsim: $option '$value' is not one of [join [dict get $choices $key] {, }]"
        }
        dict set settings $key $value
    }
    return $settings
}

# COMMANDS
# With trap or gear of order 2, five of six runs of 20 or 44 periods on the
# first logic, at steps from t_i/400 to t_i/3000, had a period in which the
# element's firing or the DP1 edge fell inside one step of a few nanoseconds.
# Euler at t_i/200 once let a 2 fF latch node of the discriminator flip under
# the default chgtol, which t_i/1000 did not.
proc ludel::loopsim::run {name ti_list periods_list vd_start args} {
    variable cells
    variable views
    variable edge
    set settings [settings $args]
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        ludel::fail "loopsim: run name '$name' must be letters, digits and _"
    }
    if {![ludel::files::is_number $vd_start]} {
        ludel::fail "loopsim: V_D start '$vd_start' is not a number"
    }

    set sizing [ludel::schematic::read_loop_sizing [file join $ludel::root build design ludel_loop.sizing]]
    set kit [dict get $sizing kit]
    set vdd [dict get $sizing vdd]
    if {$vd_start < 0 || $vd_start > $vdd} {
        ludel::fail "loopsim: V_D start $vd_start V is outside 0 to $vdd V"
    }
    set view [dict get $settings view]
    set netlists {}
    set flat [expr {$view eq "layout"}]
    foreach cell [expr {$flat ? "ludel_loop" : $cells}] {
        set folder [expr {$cell eq "ludel_loop" && !$flat ? {build spice} : [dict get $views $view]}]
        set path [file join $ludel::root {*}$folder $cell.spice]
        if {![file readable $path]} {
            if {$view ne "schematic" && ($cell ne "ludel_loop" || $flat)} {
                ludel::fail "$path: no extracted netlist; run signoff run signoff/ludel.toml --only drawn first"
            }
            ludel::fail "$path: no netlist; run bin/ludel schematic $cell first"
        }
        lappend netlists $path
    }
    if {[auto_execok ngspice] eq ""} {
        ludel::fail "loopsim: ngspice must be on PATH"
    }

    lassign [schedule $ti_list $periods_list] tis starts
    set periods [llength $tis]
    set step [format %.6g [expr {[tcl::mathfunc::min {*}$tis] / [dict get $settings steps]}]]
    set stop [lindex $starts end]
    set limit [count_limit $stop $step $periods]
    set run [file join $ludel::root build run loopsim_$name]
    file delete -force $run
    file mkdir $run
    set deck_settings [dict remove $settings steps view raw]
    set raw [expr {[dict get $settings raw] ? "loopsim.raw" : ""}]

    # REUSE
    # A deck whose text and netlists equal those of an earlier run in this
    # build gives the same result, so that run's result is taken. A run asked
    # for its raw file always runs: an earlier one's went with its folder.
    set text [deck $name $kit $vdd $vd_start $deck_settings $tis $starts $netlists \
        [measures $tis $starts $vdd $step $limit $raw] $flat]
    # The key leaves out the project's folder and the netlists' comment lines,
    # which name the folder they were written in, so that a copy of the build
    # elsewhere (a fault's clean copy) finds the runs made here.
    set parts [list [string map [list [file normalize $ludel::root] ROOT] $text]]
    foreach path $netlists {
        set lines [split [ludel::files::read_text $path] \n]
        lappend parts [join [lmap line $lines {expr {[string index $line 0] eq "*" ? [continue] : $line}}] \n]
    }
    set key [sha2::sha256 -hex [join $parts \n]]
    set cached [file join $ludel::root build run loopsim_cache $key.txt]
    if {$raw eq "" && [file exists $cached]} {
        set result [ludel::files::read_text $cached "a cached loop result"]
        if {[catch {dict size $result}] || ![dict exists $result td] || [dict get $result periods] != [llength $tis]} {
            ludel::fail "$cached: not a result of $periods periods"
        }
        ludel::progress "loopsim $name: the same deck and netlists ran before in this build; its result is taken"
        dict set result reused 1
        ludel::files::write_atomic [file join $run result.txt] $result\n
        return $result
    }
    ludel::files::write_atomic [file join $run .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    } \n]\n

    # Model load and operating point alone, for the share of the run they take
    set load [file join $run load.sp]
    ludel::files::write_atomic $load [deck $name $kit $vdd $vd_start $deck_settings $tis $starts $netlists \
        [list "tran $step $step 0 $step"] $flat]
    ludel::progress "loopsim $name: model load and operating point"
    set load_seconds [simulate $run $load]

    set deck [file join $run loopsim.sp]
    ludel::files::write_atomic $deck $text
    ludel::progress "loopsim $name: $periods periods to [format %.4g $stop] s, step $step s,\
        [dict get $settings method], chgtol [dict get $settings chgtol], [dict get $settings view] cells,\
        at most $limit accepted timepoints"
    # A run stopped at its count leaves later measures unset, and their echo
    # prints an error, so the end is read first to name the real cause.
    if {[catch {simulate $run $deck} seconds options]} {
        if {[file exists [file join $run loopsim.end]]} {
            read_end [file join $run loopsim.end] [file join $run loopsim.log] $stop $limit
        }
        return -options $options $seconds
    }
    set counts [read_end [file join $run loopsim.end] [file join $run loopsim.log] $stop $limit]

    set edges [lmap start $starts {expr {$start + $edge / 2}}]
    set data [read_output [file join $run loopsim.dat] $edges]
    set result [dict create ti $tis td [dict get $data td] vd [dict get $data vd] periods $periods \
        seconds $seconds load_seconds $load_seconds {*}$counts settings $settings]
    ludel::files::write_atomic [file join $run result.txt] $result\n
    ludel::files::write_atomic $cached $result\n
    return $result
}

# PARALLEL RUNS
# Each job {name ti_list periods_list vd_start ?options?} runs as its own bin/ludel
# loopsim process, WORKERS at once (as many as there are cores when empty),
# from a make job list. A failed run fails the whole list, or with KEEP set
# gives {failed MESSAGE} as its result. With COMMAND benchrun a job is {name
# word ...}, the words of bin/ludel benchrun after the name.
proc ludel::loopsim::run_all {jobs {keep 0} {workers ""} {tool loopsim}} {
    set folder [file join $ludel::root build run]
    file mkdir $folder
    set names [lmap job $jobs {lindex $job 0}]
    set rules [list "# made by bin/ludel: one $tool run a job, one ngspice thread each" \
        ".PHONY: all $names" "all: $names"]
    foreach job $jobs {
        set name [lindex $job 0]
        if {$tool eq "loopsim"} {
            lassign $job name ti_list periods_list vd_start options
            set words [list $ti_list $periods_list $vd_start {*}$options]
        } else {
            set words [lrange $job 1 end]
        }
        set out [file join $folder ${tool}_$name.out]
        file delete $out [file join $folder ${tool}_$name result.txt]
        set command [list [file join $ludel::root bin ludel] $tool $name {*}$words]
        lappend rules "$name:" "	@[join [lmap word $command {shell_quote $word}] { }] > [shell_quote $out] 2>&1;\
            echo \$\$? > [shell_quote $out.status]"
    }
    set path [file join $folder ${tool}_jobs_[pid].mk]
    ludel::files::write_atomic $path [join $rules \n]\n
    if {$workers eq ""} {
        set workers [ludel::extract::cores]
    }
    set workers [expr {min([llength $jobs], $workers)}]
    ludel::progress "$tool: [llength $jobs] runs, $workers at once"
    if {[catch {exec make -s -j $workers -C $folder -f $path >@ stderr 2>@ stderr} message]} {
        ludel::fail "$tool: the job list failed: $message"
    }
    set results {}
    foreach job $jobs {
        set name [lindex $job 0]
        set out [file join $folder ${tool}_$name.out]
        set status [string trim [ludel::files::read_text $out.status "the status of $tool run $name"]]
        if {$status ne "0"} {
            set lines [split [string trim [ludel::files::read_text $out "the output of $tool run $name"]] \n]
            if {$keep} {
                dict set results $name [dict create failed [lindex $lines end]]
                continue
            }
            ludel::fail "$tool run $name failed: [lindex $lines end] (see $out)"
        }
        set path [file join $folder ${tool}_$name result.txt]
        set result [ludel::files::read_text $path "the result of $tool run $name"]
        if {[catch {dict size $result}] || ![dict exists $result td]} {
            ludel::fail "$path: not a result dict"
        }
        dict set results $name $result
    }
    return $results
}

# The value of a study's -jobs option
proc ludel::loopsim::workers {command value} {
    if {![string is integer -strict $value] || $value < 1} {
        ludel::fail "$command: -jobs '$value' is not a whole number above zero"
    }
    return $value
}

proc ludel::loopsim::shell_quote {word} {
    return "'[string map {' '\\''} $word]'"
}

# bin/ludel loopsim NAME TI_LIST PERIODS_LIST VD_START ?options?
proc ludel::loopsim::command {name ti_list periods_list vd_start args} {
    set result [run $name $ti_list $periods_list $vd_start {*}$args]
    puts [format "%6s %12s %12s %10s %10s" period t_i_us t_d_us error_pct v_d]
    set k 0
    foreach ti [dict get $result ti] td [dict get $result td] vd [dict get $result vd] {
        puts [format "%6d %12.4f %12.4f %10.3f %10.5f" $k [expr {$ti * 1e6}] [expr {$td * 1e6}] \
            [expr {100 * ($td - $ti) / $ti}] $vd]
        incr k
    }
    set periods [dict get $result periods]
    set seconds [dict get $result seconds]
    set load [dict get $result load_seconds]
    puts [format "%d periods in %.2f s, model load and operating point %.2f s;\
        %.3f s a period, %.3f s without the load; %d timepoints and %d iterations a period" \
        $periods $seconds $load [expr {$seconds / $periods}] [expr {($seconds - $load) / $periods}] \
        [expr {round([dict get $result timepoints] / double($periods))}] \
        [expr {round([dict get $result iterations] / double($periods))}]]
}

# STUDY OF THE RUN SETTINGS
# Each setting runs the loop at tt_27 for STUDY_PERIODS periods at each t_i,
# from V_D for t_d = 1.1 t_i by the sizing's delay law, and is held against a
# reference run from the same start at t_i/3000 with chgtol 1e-16 C under
# backward Euler. A setting is usable where every period of every run is right
# and t_d of every period lies within STUDY_BAND of the reference's.
namespace eval ludel::loopsim {
    variable study_tis {1e-6 1e-5 1e-4 1e-3}
    variable study_periods 10
    variable study_start 1.1
    variable study_band 1e-3
    variable study_reference {-method euler -steps 3000 -chgtol 1e-16 -klu 0 -bypass 0}
    # The issue's grid, then gear of order 2 and reltol 1e-3, which the first
    # grid left out, with KLU and bypass on
    variable study_grids {
        {method {euler trap} steps {100 200 500} chgtol {1e-14 1e-15} solver {{0 0} {1 0} {0 1} {1 1}} reltol 1e-4}
        {method gear steps {100 200 500} chgtol {1e-14 1e-15} solver {{1 1}} reltol 1e-4}
        {method euler steps {100 200 500} chgtol 1e-14 solver {{1 1}} reltol 1e-3}
        {method euler steps {200 500} chgtol 1e-14 solver {{1 1}} reltol 1e-4 trtol {20 50}}
    }
}

# The settings of the grids, each {tag options}, in a fixed order
proc ludel::loopsim::study_settings {} {
    variable study_grids
    set settings {}
    foreach grid $study_grids {
        set trtol 7
        dict with grid {}
        foreach m $method {
            foreach n $steps {
                foreach c $chgtol {
                    foreach pair $solver {
                        foreach t $trtol {
                            lassign $pair klu bypass
                            set tag "${m}_${n}_c[string range $c end-1 end]_k${klu}b${bypass}"
                            if {$reltol != 1e-4} {
                                append tag _r[string range $reltol end end]
                            }
                            if {$t != 7} {
                                append tag _t$t
                            }
                            lappend settings [list $tag [list -method $m -steps $n -chgtol $c -klu $klu -bypass $bypass \
                                -reltol $reltol -trtol $t]]
                        }
                    }
                }
            }
        }
    }
    return $settings
}

# A run against its reference: {verdict worst period}, where verdict is
# "right" or "off", worst the largest abs(t_d - t_d,ref)/t_d,ref over the
# periods and period the first that reaches it. Both runs must have the same
# number of periods.
proc ludel::loopsim::compare {reference run band} {
    set ref_td [dict get $reference td]
    set run_td [dict get $run td]
    if {[llength $ref_td] != [llength $run_td] || [llength $ref_td] == 0} {
        ludel::fail "loopsim study: [llength $run_td] periods against [llength $ref_td] of the reference"
    }
    set worst -1.0
    set at -1
    set k 0
    foreach ref $ref_td td $run_td {
        if {![ludel::files::is_number $ref] || ![ludel::files::is_number $td] || $ref <= 0} {
            ludel::fail "loopsim study: period $k has t_d '$td' against '$ref' of the reference"
        }
        set share [expr {abs($td - $ref) / $ref}]
        if {$share > $worst} {
            set worst $share
            set at $k
        }
        incr k
    }
    return [list [expr {$worst <= $band ? "right" : "off"}] $worst $at]
}

# The cheapest usable setting: the least mean cost a period over the t_i, of
# those right at every t_i. ROWS are {tag ti verdict worst period timepoints
# seconds}; returns {tag mean} or {} when none is usable.
proc ludel::loopsim::cheapest {rows tis} {
    set cost [dict create]
    set usable [dict create]
    foreach row $rows {
        lassign $row tag ti verdict worst period timepoints seconds
        if {![dict exists $usable $tag]} {
            dict set usable $tag 0
        }
        if {$verdict eq "right"} {
            dict incr usable $tag
            dict lappend cost $tag $seconds
        }
    }
    set best {}
    dict for {tag count} $usable {
        if {$count != [llength $tis]} {
            continue
        }
        set values [dict get $cost $tag]
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        if {$best eq "" || $mean < [lindex $best 1]} {
            set best [list $tag $mean]
        }
    }
    return $best
}

# A failed run's last line for the table, without the tool's prefix and the
# project's folder, which the committed table must not name
proc ludel::loopsim::study_message {text} {
    set text [string map [list "[file normalize $ludel::root]/" ""] $text]
    regsub {^ludel: } $text {} text
    return $text
}

# bin/ludel loopstudy ?-jobs N? ?TI ...?: runs the grid and the references,
# writes build/study/loop_settings.tsv and prints the table and the cheapest
# usable setting.
proc ludel::loopsim::study {args} {
    variable study_tis
    variable study_periods
    variable study_start
    variable study_band
    variable study_reference
    set workers ""
    set tis {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set word [lindex $args $i]
        if {$word eq "-jobs"} {
            set workers [workers loopstudy [lindex $args [incr i]]]
        } elseif {[ludel::files::is_number $word] && $word > 0} {
            lappend tis $word
        } else {
            ludel::fail "loopstudy: '$word' is neither -jobs N nor a t_i in seconds"
        }
    }
    if {[llength $tis] == 0} {
        set tis $study_tis
    }
    set inputs [ludel::loop::inputs]
    set settings [study_settings]
    set jobs {}
    foreach ti $tis {
        set label [ludel::loop::label $ti]
        set vd [format %.5f [ludel::loop::vd_for $inputs tt_27 [expr {$study_start * $ti}]]]
        lappend jobs [list study_${label}_reference [list $ti] [list $study_periods] $vd $study_reference]
        foreach setting $settings {
            lassign $setting tag options
            lappend jobs [list study_${label}_$tag [list $ti] [list $study_periods] $vd $options]
        }
    }
    ludel::progress "loopstudy: [llength $settings] settings and a reference at [llength $tis] t_i,\
        $study_periods periods each"
    set results [run_all $jobs 1 $workers]

    set rows {}
    set lines [list "# made by bin/ludel loopstudy: loop runs at tt_27, $study_periods periods from t_d = $study_start t_i, against the reference $study_reference" \
        [join {t_i setting verdict worst_pct period timepoints_a_period iterations_a_period seconds_a_period message} \t]]
    foreach ti $tis {
        set label [ludel::loop::label $ti]
        set reference [dict get $results study_${label}_reference]
        if {[dict exists $reference failed]} {
            ludel::fail "loopstudy: the reference at $label failed: [dict get $reference failed]"
        }
        foreach setting [list [list reference {}] {*}$settings] {
            set tag [lindex $setting 0]
            set run [dict get $results study_${label}_$tag]
            if {[dict exists $run failed]} {
                set row [list $tag $ti lost - - - - -]
                lappend lines [join [list $label $tag lost - - - - - [study_message [dict get $run failed]]] \t]
            } else {
                lassign [compare $reference $run $study_band] verdict worst period
                set periods [dict get $run periods]
                set each [lmap key {timepoints iterations seconds} {expr {[dict get $run $key] / double($periods)}}]
                set row [list $tag $ti $verdict $worst $period [lindex $each 0] [lindex $each 2]]
                lappend lines [join [list $label $tag $verdict [format %.4f [expr {100 * $worst}]] $period \
                    {*}[lmap value $each {format %.1f $value}] -] \t]
            }
            if {$tag ne "reference"} {
                lappend rows $row
            }
        }
    }
    set path [file join $ludel::root build study loop_settings.tsv]
    file mkdir [file dirname $path]
    ludel::files::write_atomic $path [join $lines \n]\n
    puts [join $lines \n]
    set best [cheapest $rows $tis]
    if {$best eq ""} {
        puts "loopstudy: no setting is right at every t_i; the table is in $path"
    } else {
        puts "loopstudy: the cheapest usable setting is [lindex $best 0], [format %.2f [lindex $best 1]] s a period\
            on the mean over the t_i; the table is in $path"
    }
}
