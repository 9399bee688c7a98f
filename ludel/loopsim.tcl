package require sha256

namespace eval ludel::loopsim {
    variable cells {ludel_delay ludel_disc ludel_pump ludel_loop}
    variable bench_current 50e-9
    variable edge 10e-9
    # A uic start with 1.5 us of autozero read the first period 3 % short
    variable autozero 50e-6
    variable steps_per_ti 200
    variable temp 27
    # Wall-time limit of one ngspice run, generous at about 10 s a period
    variable timeout_base 300
    variable timeout_per_period 60
    variable data_keys {p1 dp1 td vd}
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
proc ludel::loopsim::deck {name kit vdd vd_start method reltol tis starts netlists control} {
    variable bench_current
    variable temp
    lassign [pulses $tis $starts $vdd] p1 p2
    set lines [list "loopsim $name: ludel_loop at tt, $vdd V, $temp C"]
    lappend lines {*}[model_lines $kit]
    set integration [dict get {euler {method=gear maxord=1} gear method=gear trap method=trap} $method]
    lappend lines ".option seed=1 reltol=$reltol $integration" ".temp $temp"
    foreach path $netlists {
        lappend lines ".include $path"
    }
    lappend lines "" "* BENCH" "Vdd VDD 0 $vdd" "Vss VSS 0 0" "Ibias VDD IBIAS $bench_current"
    lappend lines {*}[pwl Vp1 P1 $p1] {*}[pwl Vp2 P2 $p2]
    lappend lines "Xloop VDD VSS P1 P2 DP1 VD IBIAS ludel_loop"
    lappend lines ".ic v(vd)=$vd_start v(xloop.xdelay.q)=0 v(xloop.xdelay.qb)=$vdd" \
        "+ v(xloop.xdisc.q1)=0 v(xloop.xdisc.q1b)=$vdd v(xloop.xdisc.q2)=0 v(xloop.xdisc.q2b)=$vdd" \
        "+ v(xloop.xdisc.qc)=0 v(xloop.xdisc.qcb)=$vdd v(xloop.xdisc.f)=0 v(xloop.xdisc.fb)=$vdd" \
        "+ v(xloop.xdisc.m1)=0 v(xloop.xdisc.m2)=0 v(xloop.xdisc.mc)=0 v(xloop.xdisc.mf)=0"
    lappend lines "" ".control" "set num_threads=1" {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

# A failed measure keeps the -1 set before it, which the reader refuses
proc ludel::loopsim::measures {tis starts vdd step} {
    variable edge
    set stop [lindex $starts end]
    set half [expr {$vdd / 2.0}]
    set lines [list "tran $step [format %.12g $stop] 0 $step" "shell rm -f loopsim.dat"]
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
    return $lines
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
# the reader.
proc ludel::loopsim::simulate {run deck limit} {
    global env
    set log [file rootname $deck].log
    set saved [pwd]
    set threads [array get env OMP_NUM_THREADS]
    set env(OMP_NUM_THREADS) 1
    cd $run
    try {
        set start [clock milliseconds]
        set status [catch {exec timeout $limit ngspice -b [file tail $deck] >& $log} message options]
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
    if {$code == 124} {
        ludel::fail "loopsim: ngspice timed out after $limit s (see $log)"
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

# COMMANDS
# Options: -steps N (time steps a t_i at least, 200 or more), -method euler,
# gear or trap, -timeout SECONDS.
# The default is backward Euler (gear of order 1). With trap or gear of order
# 2, five of six runs of 20 or 44 periods, at steps from t_i/400 to t_i/3000,
# had a period in which the element's firing or the DP1 edge fell inside one
# step of a few nanoseconds: the element's latches came out reset instead of
# fired, or the discriminator missed DP1. Euler at t_i/200 ran every period of
# the same runs and agreed with gear at t_i/3000 within 0.06 %, but in a later
# run it too let a latch of the discriminator flip, which t_i/1000 did not.
proc ludel::loopsim::run {name ti_list periods_list vd_start args} {
    variable cells
    variable steps_per_ti
    variable timeout_base
    variable timeout_per_period
    variable edge
    set steps $steps_per_ti
    set method euler
    set reltol 1e-4
    set limit ""
    if {[llength $args] % 2} {
        ludel::fail "loopsim: option '[lindex $args end]' has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -steps {
                if {![string is integer -strict $value] || $value < $steps_per_ti} {
                    ludel::fail "loopsim: -steps '$value' must be a whole number of $steps_per_ti or more"
                }
                set steps $value
            }
            -method {
                if {$value ni {euler gear trap}} {
                    ludel::fail "loopsim: -method '$value' is not euler, gear or trap"
                }
                set method $value
            }
            -reltol {
                if {$value ni {1e-3 1e-4 1e-5}} {
                    ludel::fail "loopsim: -reltol '$value' is not 1e-3, 1e-4 or 1e-5"
                }
                set reltol $value
            }
            -timeout {
                if {![string is integer -strict $value] || $value < 1} {
                    ludel::fail "loopsim: -timeout '$value' is not a whole number of seconds"
                }
                set limit $value
            }
            default {
                ludel::fail "loopsim: unknown option '$option' (known: -steps -method -reltol -timeout)"
            }
        }
    }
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
    set netlists {}
    foreach cell $cells {
        set path [file join $ludel::root build spice $cell.spice]
        if {![file readable $path]} {
            ludel::fail "$path: no netlist; run bin/ludel schematic $cell first"
        }
        lappend netlists $path
    }
    if {[auto_execok ngspice] eq "" || [auto_execok timeout] eq ""} {
        ludel::fail "loopsim: ngspice and timeout must be on PATH"
    }

    lassign [schedule $ti_list $periods_list] tis starts
    set periods [llength $tis]
    set step [format %.6g [expr {[tcl::mathfunc::min {*}$tis] / $steps}]]
    if {$limit eq ""} {
        set limit [expr {$timeout_base + $timeout_per_period * $periods}]
    }
    set run [file join $ludel::root build run loopsim_$name]
    file delete -force $run
    file mkdir $run

    # REUSE
    # A deck whose text and netlists equal those of an earlier run in this
    # build gives the same result, so that run's result is taken.
    set text [deck $name $kit $vdd $vd_start $method $reltol $tis $starts $netlists [measures $tis $starts $vdd $step]]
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
    if {[file exists $cached]} {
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
    ludel::files::write_atomic $load [deck $name $kit $vdd $vd_start $method $reltol $tis $starts $netlists \
        [list "tran $step $step 0 $step"]]
    ludel::progress "loopsim $name: model load and operating point"
    set load_seconds [simulate $run $load $limit]

    set deck [file join $run loopsim.sp]
    ludel::files::write_atomic $deck [deck $name $kit $vdd $vd_start $method $reltol $tis $starts $netlists \
        [measures $tis $starts $vdd $step]]
    ludel::progress "loopsim $name: $periods periods to [format %.4g [lindex $starts end]] s, step $step s"
    set seconds [simulate $run $deck $limit]

    set edges [lmap start $starts {expr {$start + $edge / 2}}]
    set data [read_output [file join $run loopsim.dat] $edges]
    set result [dict create ti $tis td [dict get $data td] vd [dict get $data vd] periods $periods \
        seconds $seconds load_seconds $load_seconds]
    ludel::files::write_atomic [file join $run result.txt] $result\n
    ludel::files::write_atomic $cached $result\n
    return $result
}

# PARALLEL RUNS
# Each job {name ti_list periods_list vd_start ?options?} runs as its own bin/ludel
# loopsim process, as many at once as there are cores, from a make job list.
proc ludel::loopsim::run_all {jobs} {
    set folder [file join $ludel::root build run]
    file mkdir $folder
    set names [lmap job $jobs {lindex $job 0}]
    set rules [list "# made by bin/ludel check: one loopsim run a job, one ngspice thread each" \
        ".PHONY: all $names" "all: $names"]
    foreach job $jobs {
        lassign $job name ti_list periods_list vd_start options
        set out [file join $folder loopsim_$name.out]
        file delete $out [file join $folder loopsim_$name result.txt]
        set command [list [file join $ludel::root bin ludel] loopsim $name $ti_list $periods_list $vd_start {*}$options]
        lappend rules "$name:" "	@[join [lmap word $command {shell_quote $word}] { }] > [shell_quote $out] 2>&1;\
            echo \$\$? > [shell_quote $out.status]"
    }
    set path [file join $folder loopsim_jobs.mk]
    ludel::files::write_atomic $path [join $rules \n]\n
    set workers [expr {min([llength $jobs], [ludel::extract::cores])}]
    ludel::progress "loopsim: [llength $jobs] runs, $workers at once"
    if {[catch {exec make -s -j $workers -C $folder -f $path >@ stderr 2>@ stderr} message]} {
        ludel::fail "loopsim: the job list failed: $message"
    }
    set results {}
    foreach job $jobs {
        set name [lindex $job 0]
        set out [file join $folder loopsim_$name.out]
        set status [string trim [ludel::files::read_text $out.status "the status of loopsim run $name"]]
        if {$status ne "0"} {
            set lines [split [string trim [ludel::files::read_text $out "the output of loopsim run $name"]] \n]
            ludel::fail "loopsim run $name failed: [lindex $lines end] (see $out)"
        }
        set result [ludel::files::read_text [file join $folder loopsim_$name result.txt] "the result of loopsim run $name"]
        if {[catch {dict size $result}] || ![dict exists $result td]} {
            ludel::fail "[file join $folder loopsim_$name result.txt]: not a result dict"
        }
        dict set results $name $result
    }
    return $results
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
        %.3f s a period, %.3f s without the load" \
        $periods $seconds $load [expr {$seconds / $periods}] [expr {($seconds - $load) / $periods}]]
}
