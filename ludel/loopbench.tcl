namespace eval ludel::loopbench {
    variable bench_current 50e-9
    variable edge 10e-9
    variable periods 10
    variable sides {high 1.1 low 0.9}
    variable replace_band 0.08
    variable read_periods 2
    # From 10 ms up, one start (the high side)
    variable one_start_from 5e-3
    # The DC search: V_D from, to and step, about 20 operating points
    variable sweep {0.40 1.80 0.07}
    variable source_net iq4
    variable data_keys {p1 dp1 td vd}
    # Accepted timepoints allowed a period beyond the maximum steps, and for
    # the autozero; the costliest run of the settings study, the reference at
    # 1 us, took about 31,000 a period beyond its maximum steps.
    variable events_allowance 50000
    # The setting of every loop run, {chgtol steps} at each t_i, chosen on
    # the extracted loop (Bench cost and the sign-off time, The setting of
    # the loop benches); a t_i between takes its nearest
    variable setting {method euler klu 1 bypass 1
        points {1e-6 {1e-13 1000} 1e-5 {1e-13 500} 1e-4 {1e-13 300} 1e-3 {1e-14 300} 1e-2 {1e-14 1000}}}
    # Autozero before the first P1 edge, in t_i
    variable autozero 0.5
    variable vdd_default 1.8
}

# TIMES
# A time as signoff writes it (1u, 10m, 100m) or as a number in seconds
proc ludel::loopbench::seconds {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[ludel::files::is_number $text]} {
        set value [expr {double($text)}]
    } elseif {[regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum])$} $text -> number unit]
            && [ludel::files::is_number $number]} {
        set value [expr {$number * [dict get $scales $unit]}]
    } else {
        ludel::fail "'$text' is not a time (a number in seconds, or with f, p, n, u or m)"
    }
    if {$value <= 0} {
        ludel::fail "'$text' is not a time above zero"
    }
    return $value
}

# chgtol and maximum steps a t_i of a setting at a t_i: the point within 1 %
# of it, else the nearest in log t
proc ludel::loopbench::point_for {setting ti} {
    set best {}
    foreach {at point} [dict get $setting points] {
        set distance [expr {abs(log($ti / $at))}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $point]
        }
    }
    return [lindex $best 1]
}

# MODELS
# The model files of signoff's bench header for a corner of the locked limits
# file, for runs made outside signoff (the studies)
proc ludel::loopbench::header_lines {kit corner seed} {
    global env
    set corners [ludel::spec::corners]
    if {![dict exists $corners $corner]} {
        ludel::fail "corner '$corner' is not one of [join [dict keys $corners] {, }]"
    }
    dict with corners $corner {}
    set combined [file join $env(PDK_ROOT) $kit libs.tech combined]
    set rescap [expr {$res eq "nom" ? "typical" : $res}]
    set capfile [expr {$cap eq "nom" ? "typical" : $cap}]
    set lines [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0"]
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach name [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${rescap}__cap_${capfile}.spice rescap/res_${rescap}__cap_${capfile}__lin.spice] {
        set path [file join $combined $name]
        if {![file readable $path]} {
            ludel::fail "$path: model file of the kit not found"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option seed=$seed reltol=1e-4" ".temp $temp"
    return $lines
}

# SOURCE DEVICES
# The replica of Q4 in the flat netlist: the PMOS devices whose gate is VD
# and one of whose channel terminals is the element's replica output
proc ludel::loopbench::replica_devices {netlist} {
    variable source_net
    set devices {}
    foreach record [ludel::files::read_records $netlist "the loop's netlist"] {
        lassign $record number line words
        if {![string match -nocase x* [lindex $words 0]] || ![string match *pfet* $line]} {
            continue
        }
        lassign $words name drain gate source
        if {$gate eq "VD" && $source_net in [list [string tolower $drain] [string tolower $source]]} {
            lappend devices [string tolower $name]
        }
    }
    if {[llength $devices] == 0} {
        ludel::fail "$netlist: no PMOS with its gate on VD and a terminal on $source_net (the replica of Q4)"
    }
    return $devices
}

# The ngspice vector of a kit device's parameter, the device inside the
# loop's instance
proc ludel::loopbench::device_vector {device model parameter} {
    return "@m.xloop.$device.m$model\[$parameter\]"
}

# DECKS
proc ludel::loopbench::bench_lines {vdd} {
    variable bench_current
    return [list "Vdd VDD 0 $vdd" "Vss VSS 0 0" "Ibias VDD IBIAS $bench_current"]
}

# The DC search: V_D swept over the range with P1 and P2 low; the replica's
# current at each point goes to search.dat, and the first replica device's
# delvto (the threshold shift of its mismatch sample) to the log.
proc ludel::loopbench::search_deck {title header netlist vdd devices} {
    variable sweep
    lassign $sweep from to step
    set model sky130_fd_pr__pfet_01v8
    set lines [list $title {*}$header ".include $netlist" "" "* BENCH" {*}[bench_lines $vdd] \
        "Vp1 P1 0 0" "Vp2 P2 0 0" "Vvd VD 0 1.0" "Xloop VDD VSS P1 P2 DP1 VD IBIAS ludel_loop" \
        "" ".control" "set num_threads=1" "set wr_singlescale" "shell rm -f search.dat"]
    set saves [lmap device $devices {device_vector $device $model id}]
    lappend lines "save [join $saves { }]"
    lappend lines "dc Vvd $from $to $step"
    lappend lines "let iq4 = [join [lmap vector $saves {string cat abs( $vector )}] { + }]"
    lappend lines "wrdata search.dat iq4" [show_line [lindex $devices 0]] ".endc" ".end"
    return [join $lines \n]\n
}

# delvto of a device's BSIM4 instance, which carries its mismatch sample;
# ngspice gives it to show, not as a vector, so it is read from the log
proc ludel::loopbench::show_line {device} {
    return "show m.xloop.$device.msky130_fd_pr__pfet_01v8 : delvto"
}

proc ludel::loopbench::read_delvto {log} {
    set found {}
    foreach line [split [ludel::files::read_text $log "the ngspice log"] \n] {
        if {[regexp {^\s*delvto\s+(\S+)\s*$} $line -> value]} {
            if {![ludel::files::is_number $value]} {
                ludel::fail "$log: delvto '$value' is not a number"
            }
            lappend found [expr {double($value)}]
        }
    }
    if {[llength $found] != 1} {
        ludel::fail "$log: [llength $found] delvto lines where one was expected"
    }
    return [lindex $found 0]
}

# A run of the loop: P1 rises at the end of the autozero and every 2 t_i
# after it, V_D and the latches start from .ic. After the periods the mean
# V_D and supply current of the last READ periods go to loopbench.mean, and
# the first replica device's delvto to the log. With RAW named, every node is
# saved and the transient written to that binary raw file.
proc ludel::loopbench::run_deck {title header netlist vdd vd_start ti periods autozero setting devices read {raw ""}} {
    variable edge
    set starts {}
    for {set k 0} {$k <= $periods} {incr k} {
        lappend starts [expr {$autozero + 2 * $k * $ti}]
    }
    set tis [lrepeat $periods $ti]
    lassign [ludel::loopsim::pulses $tis $starts $vdd] p1 p2
    lassign [point_for $setting $ti] chgtol steps
    set step [format %.6g [expr {$ti / $steps}]]
    set stop [lindex $starts end]
    set limit [count_limit $stop $step $periods]
    dict with setting {}
    set integration [dict get {euler {method=gear maxord=1} gear method=gear trap method=trap} $method]
    set solver [expr {$klu ? "klu" : "sparse"}]
    set lines [list $title {*}$header ".include $netlist" \
        ".option chgtol=$chgtol $integration" ".option $solver bypass=$bypass" "" "* BENCH" {*}[bench_lines $vdd]]
    lappend lines {*}[ludel::loopsim::pwl Vp1 P1 $p1] {*}[ludel::loopsim::pwl Vp2 P2 $p2]
    lappend lines "Xloop VDD VSS P1 P2 DP1 VD IBIAS ludel_loop" {*}[ludel::loopsim::ic_lines $vd_start $vdd 1]
    set control [list [expr {$raw eq "" ? "save v(p1) v(dp1) v(vd) i(vdd)" : "save all"}]]
    foreach line [ludel::loopsim::measures $tis $starts $vdd $step $limit $raw] {
        if {[string match "rusage*" $line]} {
            continue
        }
        lappend control $line
    }
    set from [format %.12g [lindex $starts end-$read]]
    set to [format %.12g $stop]
    lappend control "shell rm -f loopbench.mean" \
        "meas tran vd_mean avg v(vd) from=$from to=$to" \
        "meas tran idd_mean avg i(vdd) from=$from to=$to" \
        "echo \"mean vd \$&vd_mean idd \$&idd_mean\" > loopbench.mean" \
        [show_line [lindex $devices 0]] "rusage tranpoints traniter"
    lappend lines "" ".control" "set num_threads=1" {*}$control ".endc" ".end"
    return [list [join $lines \n]\n $starts $stop $limit $step]
}

proc ludel::loopbench::count_limit {stop step periods} {
    variable events_allowance
    return [expr {int(ceil($stop / $step)) + $events_allowance * ($periods + 1)}]
}

# READING
# search.dat holds "V_D current" lines, V_D rising; returns the pairs
proc ludel::loopbench::read_search {path} {
    set pairs {}
    foreach record [ludel::files::read_records $path "the DC search output"] {
        lassign $record number line words
        if {[llength $words] != 2 || ![ludel::files::is_number [lindex $words 0]]
                || ![ludel::files::is_number [lindex $words 1]]} {
            ludel::fail "$path:$number: not a 'V_D current' line: $line"
        }
        lassign $words vd current
        if {[llength $pairs] && $vd <= [lindex $pairs end-1]} {
            ludel::fail "$path:$number: V_D $vd does not rise from [lindex $pairs end-1]"
        }
        lappend pairs [expr {double($vd)}] [expr {double($current)}]
    }
    if {[llength $pairs] < 6} {
        ludel::fail "$path: [expr {[llength $pairs] / 2}] points, too few for a search"
    }
    return $pairs
}

# The one line of a small result file: TAG, then KEY value for each of KEYS
proc ludel::loopbench::read_keyed {path tag keys what} {
    set words [ludel::files::read_text $path $what]
    if {[llength $words] != 1 + 2 * [llength $keys] || [lindex $words 0] ne $tag} {
        ludel::fail "$path: not a line of $tag [join $keys {, }]: [string trim $words]"
    }
    set result {}
    foreach {key value} [lrange $words 1 end] wanted $keys {
        if {$key ne $wanted || ![ludel::files::is_number $value]} {
            ludel::fail "$path: expected '$wanted' and a number, found '$key $value'"
        }
        dict set result $key [expr {double($value)}]
    }
    return $result
}

# THE START SEARCH
# V_D where the replica's current is CURRENT: ln I against V_D through the
# three points nearest the crossing. The current falls as V_D rises. Returns
# {vd slope}, slope being d ln I / d V_D there (negative).
proc ludel::loopbench::vd_at_current {pairs current} {
    if {$current <= 0} {
        ludel::fail "DC search: the target current [format %.4g $current] A is not above zero"
    }
    set points [lmap {v i} $pairs {list $v $i}]
    set count [llength $points]
    set index -1
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lindex $points $k] v0 i0
        lassign [lindex $points $k+1] v1 i1
        if {$i0 <= 0 || $i1 <= 0} {
            continue
        }
        if {($i0 - $current) * ($i1 - $current) <= 0} {
            set index $k
            break
        }
    }
    if {$index < 0} {
        set low [tcl::mathfunc::min {*}[lmap p $points {lindex $p 1}]]
        set high [tcl::mathfunc::max {*}[lmap p $points {lindex $p 1}]]
        ludel::fail "DC search: the replica's current does not bracket [format %.4g $current] A\
            (it spans [format %.4g $low] to [format %.4g $high] A from V_D = [lindex $points 0 0] to\
            [lindex $points end 0] V)"
    }
    # The third point on the side nearer the crossing, inside the sweep
    lassign [lindex $points $index] v0 i0
    lassign [lindex $points $index+1] v1 i1
    set y [expr {log($current)}]
    set y0 [expr {log($i0)}]
    set y1 [expr {log($i1)}]
    set linear [expr {$v0 + ($v1 - $v0) * ($y - $y0) / ($y1 - $y0)}]
    set third [expr {($linear - $v0 < $v1 - $linear && $index > 0) || $index + 2 >= $count ? $index - 1 : $index + 2}]
    lassign [lindex $points $third] v2 i2
    if {$third < 0 || $i2 <= 0} {
        return [list $linear [expr {($y1 - $y0) / ($v1 - $v0)}]]
    }
    set y2 [expr {log($i2)}]
    # Quadratic ln I(V) through the three points, solved for the target near
    # the linear estimate by two Newton steps
    set v $linear
    for {set pass 0} {$pass < 3} {incr pass} {
        set f [expr {[lagrange $v $v0 $y0 $v1 $y1 $v2 $y2] - $y}]
        set slope [lagrange_slope $v $v0 $y0 $v1 $y1 $v2 $y2]
        if {$slope == 0} {
            break
        }
        set v [expr {$v - $f / $slope}]
    }
    if {$v < min($v0, $v1) || $v > max($v0, $v1)} {
        return [list $linear [expr {($y1 - $y0) / ($v1 - $v0)}]]
    }
    return [list $v [lagrange_slope $v $v0 $y0 $v1 $y1 $v2 $y2]]
}

proc ludel::loopbench::lagrange {x x0 y0 x1 y1 x2 y2} {
    return [expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

proc ludel::loopbench::lagrange_slope {x x0 y0 x1 y1 x2 y2} {
    return [expr {$y0 * (2 * $x - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * (2 * $x - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * (2 * $x - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

# The replica current that gives a delay by the element's law at a corner:
# kd Ca Vdd / t_d, kd from the delay-law bench
proc ludel::loopbench::law_current {inputs corner delay} {
    set kit [dict get $inputs spec kit]
    set vdd [dict get $inputs spec vdd]
    set ca [expr {[ludel::spec::mim_ff [dict get $inputs delay derived ca_side] $corner $kit] * 1e-15}]
    set kd [ludel::loop::kd_at [dict get $inputs figures] $corner $delay]
    return [expr {$kd * $ca * $vdd / $delay}]
}

# A start placed again from its first period: V_D moved by the measured
# error over the slope of ln t_d against V_D, which is -d ln I / d V_D
proc ludel::loopbench::replace {vd slope wanted measured} {
    if {$slope >= 0} {
        ludel::fail "the replica's current does not fall as V_D rises (slope [format %.4g $slope] per V)"
    }
    return [expr {$vd + log($wanted / $measured) / (-$slope)}]
}

# Whether a start's first period lies at least BAND of t_i on its own side
proc ludel::loopbench::placed {side td ti band} {
    set error [expr {($td - $ti) / $ti}]
    return [expr {$side eq "high" ? $error >= $band : -$error >= $band}]
}

# THE LOCK READING
# The mean of abs(t_d - t_i)/t_i over the last READ periods, in percent
proc ludel::loopbench::lock_error {tds ti read} {
    if {[llength $tds] < $read} {
        ludel::fail "lock reading: [llength $tds] periods, fewer than the $read read"
    }
    set sum 0.0
    foreach td [lrange $tds end-[expr {$read - 1}] end] {
        set sum [expr {$sum + abs($td - $ti) / $ti}]
    }
    return [expr {100 * $sum / $read}]
}

proc ludel::loopbench::vd_error_mv {vd predicted} {
    return [expr {1000 * abs($vd - $predicted)}]
}

# RUNNING
proc ludel::loopbench::write_spiceinit {folder} {
    ludel::files::write_atomic [file join $folder .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    } \n]\n
}

# The DC search in FOLDER: returns {pairs delvto seconds}
proc ludel::loopbench::search {folder title header netlist vdd devices} {
    set deck [file join $folder search.sp]
    ludel::files::write_atomic $deck [search_deck $title $header $netlist $vdd $devices]
    set seconds [ludel::loopsim::simulate $folder $deck]
    set pairs [read_search [file join $folder search.dat]]
    set vth [read_delvto [file join $folder search.log]]
    return [list $pairs $vth $seconds]
}

# One run of the loop in FOLDER under NAME: returns a dict of t_i, td, vd
# (at each P1 edge), vd_mean, idd_mean, delvto, counts and seconds. With RAW
# set, the run's every node goes into NAME.raw.
proc ludel::loopbench::transient {folder name title header netlist vdd vd_start ti periods autozero setting devices read {raw 0}} {
    variable edge
    lassign [run_deck $title $header $netlist $vdd $vd_start $ti $periods $autozero $setting $devices $read \
        [expr {$raw ? "$name.raw" : ""}]] text starts stop limit step
    set deck [file join $folder $name.sp]
    foreach file {loopsim.dat loopsim.end loopbench.mean} {
        file delete [file join $folder $file]
    }
    ludel::files::write_atomic $deck $text
    set log [file join $folder $name.log]
    if {[catch {ludel::loopsim::simulate $folder $deck} seconds options]} {
        if {[file exists [file join $folder loopsim.end]]} {
            ludel::loopsim::read_end [file join $folder loopsim.end] $log $stop $limit
        }
        return -options $options $seconds
    }
    set counts [ludel::loopsim::read_end [file join $folder loopsim.end] $log $stop $limit]
    set edges [lmap start $starts {expr {$start + $edge / 2}}]
    set data [ludel::loopsim::read_output [file join $folder loopsim.dat] $edges]
    set mean [read_keyed [file join $folder loopbench.mean] mean {vd idd} "the run's mean line"]
    set vth [read_delvto $log]
    foreach file {loopsim.dat loopbench.mean} {
        file rename -force [file join $folder $file] [file join $folder $name[file extension $file]]
    }
    return [dict create ti $ti td [dict get $data td] vd [dict get $data vd] \
        vd_mean [dict get $mean vd] idd_mean [expr {-[dict get $mean idd]}] delvto $vth \
        seconds $seconds step $step autozero $autozero {*}$counts]
}

# THE LOCK BENCH
# signoff's variables of a command bench; SIGNOFF_SEED is empty at the
# nominal run and the sample's number under mismatch
proc ludel::loopbench::signoff_context {bench} {
    global env
    set context {}
    foreach {key name} {corner SIGNOFF_CORNER ti SIGNOFF_TI header SIGNOFF_HEADER netlist SIGNOFF_NETLIST
            folder SIGNOFF_DIR vdd SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            ludel::fail "bench $bench: $name is not set; the bench runs as a command bench of signoff run"
        }
        dict set context $key $env($name)
    }
    dict set context seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
    foreach key {header netlist} {
        if {![file readable [dict get $context $key]]} {
            ludel::fail "bench $bench: [dict get $context $key]: not readable"
        }
    }
    if {![file isdirectory [dict get $context folder]]} {
        ludel::fail "bench $bench: [dict get $context folder]: not a folder"
    }
    if {![ludel::files::is_number [dict get $context vdd]]} {
        ludel::fail "bench $bench: SIGNOFF_VDD '[dict get $context vdd]' is not a number"
    }
    dict set context ti_seconds [seconds [dict get $context ti]]
    return $context
}

proc ludel::loopbench::where {context {side ""}} {
    set text "[dict get $context corner], t_i = [dict get $context ti]"
    if {[dict get $context seed] ne ""} {
        append text ", sample [dict get $context seed]"
    }
    if {$side ne ""} {
        append text ", start $side"
    }
    return $text
}

# The starts of a lock point: both sides below ONE_START_FROM, the high side
# from there up
proc ludel::loopbench::starts_for {ti} {
    variable sides
    variable one_start_from
    return [expr {$ti >= $one_start_from ? [lrange $sides 0 1] : $sides}]
}

# bin/ludel bench lock
proc ludel::loopbench::lock {} {
    variable periods
    variable replace_band
    variable read_periods
    variable autozero
    variable setting
    variable one_start_from
    set began [clock milliseconds]
    set context [signoff_context lock]
    dict with context {}
    set ti $ti_seconds
    set inputs [ludel::loop::inputs]
    if {![dict exists $inputs corners $corner]} {
        ludel::fail "bench lock: corner '$corner' is not a corner of the specification"
    }
    set predicted [ludel::loop::vd_for $inputs $corner $ti]
    set devices [replica_devices $netlist]
    set header [list ".include $header"]
    set title "lock bench of ludel_loop at [where $context]"
    write_spiceinit $folder

    if {[catch {search $folder $title $header $netlist $vdd $devices} found]} {
        ludel::fail "bench lock at [where $context]: $found"
    }
    lassign $found pairs delvto seconds
    set search_seconds $seconds
    set run_seconds 0.0
    set run_periods 0
    ludel::progress "bench lock at [where $context]: DC search of the replica current, [expr {[llength $pairs] / 2}]\
        points in [format %.1f $seconds] s; delvto of [lindex $devices 0] [format %.6g $delvto] V"
    puts "search delvto [format %.6g $delvto] V of [lindex $devices 0]"

    set length [expr {$autozero * $ti}]
    foreach {side factor} [starts_for $ti] {
        set target [expr {$factor * $ti}]
        if {[catch {
            set current [law_current $inputs $corner $target]
            lassign [vd_at_current $pairs $current] vd slope
            ludel::progress "bench lock at [where $context $side]: V_D [format %.5f $vd] V for t_d = $factor t_i\
                ([format %.4g $current] A), $periods periods"
            set run [transient $folder $side $title $header $netlist $vdd $vd $ti $periods $length $setting \
                $devices $read_periods]
            set first [lindex [dict get $run td] 0]
            set again 0
            if {![placed $side $first $ti $replace_band]} {
                set moved [replace $vd $slope $target $first]
                ludel::progress "bench lock at [where $context $side]: the first period read\
                    [format %+.2f [expr {100 * ($first - $ti) / $ti}]] %, so the start is placed again at\
                    V_D [format %.5f $moved] V"
                set vd $moved
                set first_run $run
                set run [transient $folder ${side}_again $title $header $netlist $vdd $vd $ti $periods $length \
                    $setting $devices $read_periods]
                set again 1
            }
        } message]} {
            ludel::fail "bench lock at [where $context $side]: $message"
        }
        set tds [dict get $run td]
        set run_seconds [expr {$run_seconds + [dict get $run seconds]}]
        incr run_periods $periods
        if {$again} {
            set run_seconds [expr {$run_seconds + [dict get $first_run seconds]}]
            incr run_periods $periods
        }
        set error [lock_error $tds $ti $read_periods]
        set lock_vd [dict get $run vd_mean]
        puts [format "start %s vd_start %.5f again %d first_pct %+.3f delvto %.6g timepoints %d seconds %.1f" \
            $side $vd $again [expr {100 * ([lindex $tds 0] - $ti) / $ti}] [dict get $run delvto] \
            [dict get $run timepoints] [dict get $run seconds]]
        puts "start $side errors_pct [join [lmap td $tds {format %+.4f [expr {100 * ($td - $ti) / $ti}]}] { }]"
        puts [format "start %s vd_lock %.5f predicted %.5f" $side $lock_vd $predicted]
        puts "error_pct = [format %.4f $error]"
        if {$ti < $one_start_from} {
            puts "vd_error_mv = [format %.3f [vd_error_mv $lock_vd $predicted]]"
        }
        if {abs($ti - 1e-5) <= 1e-7} {
            puts "idd_ua = [format %.5f [expr {1e6 * [dict get $run idd_mean]}]]"
        }
    }
    puts [format "cost search %.1f s, %d periods in %.1f s of transients, the bench %.1f s" $search_seconds \
        $run_periods $run_seconds [expr {([clock milliseconds] - $began) / 1000.0}]]
}

proc ludel::loopbench::command {bench} {
    if {$bench ne "lock"} {
        ludel::fail "no loop bench '$bench' (known: lock)"
    }
    lock
}

# RUNS OUTSIDE SIGNOFF
# bin/ludel benchrun NAME CORNER TI VD_START PERIODS AUTOZERO ?-steps N
# -chgtol C -klu 0|1 -bypass 0|1 -raw 0|1?: one run of signoff's flat
# extraction of the loop at a corner, for the studies, into
# build/run/benchrun_NAME, with -raw 1 its every node into run.raw there
proc ludel::loopbench::benchrun {name corner ti vd_start count autozero_s args} {
    variable setting
    variable read_periods
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        ludel::fail "benchrun: run name '$name' must be letters, digits and _"
    }
    set ti [seconds $ti]
    set autozero_s [seconds $autozero_s]
    if {![ludel::files::is_number $vd_start]} {
        ludel::fail "benchrun: V_D start '$vd_start' is not a number"
    }
    if {![string is integer -strict $count] || $count < $read_periods} {
        ludel::fail "benchrun: '$count' is not a whole number of periods of $read_periods or more"
    }
    lassign [point_for $setting $ti] chgtol steps
    set options [dict create method euler steps $steps chgtol $chgtol \
        klu [dict get $setting klu] bypass [dict get $setting bypass]]
    if {[llength $args] % 2} {
        ludel::fail "benchrun: option '[lindex $args end]' has no value"
    }
    set raw 0
    foreach {option value} $args {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || $key ni {steps chgtol klu bypass raw}} {
            ludel::fail "benchrun: unknown option '$option' (known: -steps, -chgtol, -klu, -bypass, -raw)"
        }
        if {$key eq "steps" && (![string is integer -strict $value] || $value < 100)} {
            ludel::fail "benchrun: -steps '$value' must be a whole number of 100 or more"
        }
        if {$key eq "chgtol" && (![ludel::files::is_number $value] || $value <= 0)} {
            ludel::fail "benchrun: -chgtol '$value' is not a charge above zero"
        }
        if {$key in {klu bypass raw} && $value ni {0 1}} {
            ludel::fail "benchrun: $option '$value' is not 0 or 1"
        }
        # The raw file changes no setting of the run, so the studies' results
        # keep the options they compare
        if {$key eq "raw"} {
            set raw $value
            continue
        }
        dict set options $key $value
    }
    set run_setting [dict create method euler klu [dict get $options klu] bypass [dict get $options bypass] \
        points [list $ti [list [dict get $options chgtol] [dict get $options steps]]]]
    set netlist [file join $ludel::root build signoff ludel-ci netlists ludel_loop.spice]
    if {![file readable $netlist]} {
        ludel::fail "$netlist: no extracted loop; run signoff run signoff/ludel.toml --only drawn first"
    }
    set kit [dict get [ludel::loop::read_spec [file join $ludel::root specs ludel_loop.tcl]] kit]
    set vdd [dict get [ludel::spec::corners] $corner vdd]
    set header [header_lines $kit $corner 1]
    set folder [file join $ludel::root build run benchrun_$name]
    file delete -force $folder
    file mkdir $folder
    write_spiceinit $folder
    set devices [replica_devices $netlist]
    ludel::progress "benchrun $name: $corner, t_i [ludel::loop::label $ti], $count periods from V_D $vd_start,\
        autozero [ludel::loop::label $autozero_s], $options[expr {$raw ? ", every node into run.raw" : ""}]"
    set run [transient $folder run "benchrun $name: ludel_loop at $corner" $header $netlist $vdd $vd_start \
        $ti $count $autozero_s $run_setting $devices $read_periods $raw]
    dict set run periods $count
    dict set run options $options
    dict set run corner $corner
    dict set run vd_start $vd_start
    if {$raw} {
        dict set run raw [file join $folder run.raw]
    }
    ludel::files::write_atomic [file join $folder result.txt] $run\n
    puts $run
}

# STUDIES
# Each run is signoff's flat extraction of the loop at a corner of the lock
# bench's CI form, 10 periods from V_D for t_d = 1.1 t_i by the sizing's
# delay law, against a reference from the same start at t_i/3000 and chgtol
# 1e-16 C. A setting is usable at a t_i where every period of every corner's
# run is right and t_d of every period lies within STUDY_BAND of the
# reference's.
namespace eval ludel::loopbench {
    variable study_corners {tt_27 ss_m40 ff_85}
    # The lock rows' t_i. The stretch range's 10 ms was studied on the first
    # redrawn loop (Bench cost and the sign-off time, The redrawn logic).
    variable study_tis {1e-6 1e-5 1e-4 1e-3}
    # The setting is chosen over the lock rows' t_i
    variable choice_tis {1e-6 1e-5 1e-4 1e-3}
    variable study_periods 10
    variable study_start 1.1
    variable study_band 1e-3
    variable study_reference {-steps 3000 -chgtol 1e-16 -klu 0 -bypass 0}
    variable study_chgtols {1e-14 1e-13 1e-12}
    variable study_steps {300 500 1000}
    # The autozero study: the first period of each length against the 50 us
    # autozero of the earlier loop runs
    variable autozero_tis {1e-6 1e-3}
    variable autozero_lengths {0.5 1 2 4}
    variable autozero_reference 50e-6
}

# Jobs {meta words}: meta is {corner ti tag reference}, words those of
# bin/ludel benchrun
proc ludel::loopbench::study_jobs {inputs kind} {
    variable study_corners
    variable study_tis
    variable study_periods
    variable study_start
    variable study_reference
    variable study_chgtols
    variable study_steps
    variable autozero
    variable autozero_tis
    variable autozero_lengths
    variable autozero_reference
    variable setting
    set jobs {}
    set tis [expr {$kind eq "settings" ? $study_tis : $autozero_tis}]
    foreach corner $study_corners {
        foreach ti $tis {
            set label [ludel::loop::label $ti]
            set vd [format %.5f [ludel::loop::vd_for $inputs $corner [expr {$study_start * $ti}]]]
            set prefix [string index $kind 0]_${corner}_$label
            set reference ${prefix}_reference
            if {$kind eq "settings"} {
                set common [list $corner $ti $vd $study_periods [expr {$autozero * $ti}]]
                lappend jobs [list [list $corner $ti reference $reference] [list $reference {*}$common {*}$study_reference]]
                foreach chgtol $study_chgtols {
                    foreach steps $study_steps {
                        set tag c[string range $chgtol end-1 end]_s$steps
                        lappend jobs [list [list $corner $ti $tag $reference] \
                            [list ${prefix}_$tag {*}$common -steps $steps -chgtol $chgtol]]
                    }
                }
                continue
            }
            lassign [point_for $setting $ti] chgtol steps
            set options [list -steps $steps -chgtol $chgtol]
            lappend jobs [list [list $corner $ti reference $reference] \
                [list $reference $corner $ti $vd 2 $autozero_reference {*}$options]]
            foreach length $autozero_lengths {
                set tag a[string map {. p} $length]
                lappend jobs [list [list $corner $ti $tag $reference] \
                    [list ${prefix}_$tag $corner $ti $vd 2 [expr {$length * $ti}] {*}$options]]
            }
        }
    }
    return $jobs
}

# bin/ludel benchstudy ?-jobs N? settings|autozero: runs the study, writes
# build/study/bench_KIND.tsv and prints the table and its choice
proc ludel::loopbench::study {args} {
    variable study_corners
    variable study_tis
    variable choice_tis
    variable autozero_tis
    set workers ""
    set kind ""
    for {set i 0} {$i < [llength $args]} {incr i} {
        set word [lindex $args $i]
        if {$word eq "-jobs"} {
            set workers [ludel::loopsim::workers benchstudy [lindex $args [incr i]]]
        } elseif {$word in {settings autozero} && $kind eq ""} {
            set kind $word
        } else {
            ludel::fail "benchstudy: '$word' is neither -jobs N nor settings or autozero"
        }
    }
    if {$kind eq ""} {
        ludel::fail "benchstudy: name the study, settings or autozero"
    }
    set inputs [ludel::loop::inputs]
    set jobs [study_jobs $inputs $kind]
    # A run of this build whose t_i, periods, start and options are the job's
    # is taken again, so that a study grown by a t_i runs only the new jobs
    set results [dict create]
    set to_run {}
    foreach job $jobs {
        set words [lindex $job 1]
        set path [file join $ludel::root build run benchrun_[lindex $words 0] result.txt]
        if {[file exists $path] && ![catch {ludel::files::read_text $path} result] && [same_run $result $words]} {
            dict set results [lindex $words 0] $result
        } else {
            lappend to_run $words
        }
    }
    ludel::progress "benchstudy $kind: [llength $jobs] runs of the extracted loop, [llength $to_run] to run\
        and [expr {[llength $jobs] - [llength $to_run]}] taken from this build"
    if {[llength $to_run] > 0} {
        set results [dict merge $results [ludel::loopsim::run_all $to_run 1 $workers benchrun]]
    }
    set rows [study_rows $jobs $results [expr {$kind eq "settings" ? "all" : "first"}]]
    set path [file join $ludel::root build study bench_$kind.tsv]
    file mkdir [file dirname $path]
    set lines [list "# made by bin/ludel benchstudy $kind: signoff's flat extraction of ludel_loop, one ngspice thread a run" \
        [join {corner t_i setting verdict worst_pct period timepoints_a_period seconds_a_period message} \t]]
    foreach row $rows {
        lappend lines [join [lmap value $row {expr {$value eq "" ? "-" : $value}}] \t]
    }
    ludel::files::write_atomic $path [join $lines \n]\n
    puts [join $lines \n]
    if {$kind eq "settings"} {
        set best [cheapest_setting $rows $study_corners $choice_tis]
        puts "benchstudy settings: [expr {$best eq "" ? "no chgtol is usable at every t_i" : "cheapest usable: $best"}]"
        foreach ti $study_tis {
            if {$ti ni $choice_tis} {
                set alone [cheapest_setting $rows $study_corners [list $ti]]
                puts "benchstudy settings: at [ludel::loop::label $ti], [expr {$alone eq "" ? "no setting is usable" : "cheapest usable: $alone"}]"
            }
        }
    } else {
        set best [shortest_autozero $rows $study_corners $autozero_tis]
        puts "benchstudy autozero: [expr {$best eq "" ? "no length is usable" : "shortest usable: $best"}]"
    }
    puts "benchstudy $kind: the table is in $path"
}

# Whether a stored benchrun result is the run of the words NAME CORNER TI
# VD_START PERIODS AUTOZERO ?options?
proc ludel::loopbench::same_run {result words} {
    if {[catch {dict size $result}] || ![dict exists $result options] || ![dict exists $result vd_start]} {
        return 0
    }
    lassign $words name corner ti vd count autozero_s
    set options [dict get $result options]
    foreach {option value} [lrange $words 6 end] {
        set key [string range $option 1 end]
        if {![dict exists $options $key] || [dict get $options $key] != $value} {
            return 0
        }
    }
    return [expr {[dict get $result corner] eq $corner && abs([dict get $result ti] - $ti) <= 1e-9 * $ti
        && [dict get $result periods] == $count && [dict get $result vd_start] == $vd
        && abs([dict get $result autozero] - $autozero_s) <= 1e-9 * $ti}]
}

# Rows {corner label tag verdict worst_pct period timepoints seconds message}
# in the jobs' order. PERIODS all compares every period, first the first.
proc ludel::loopbench::study_rows {jobs results periods} {
    variable study_band
    set rows {}
    foreach job $jobs {
        lassign [lindex $job 0] corner ti tag reference
        set name [lindex $job 1 0]
        set run [dict get $results $name]
        set label [ludel::loop::label $ti]
        if {[dict exists $run failed]} {
            lappend rows [list $corner $label $tag lost "" "" "" "" [ludel::loopsim::study_message [dict get $run failed]]]
            continue
        }
        set count [dict get $run periods]
        set each [lmap key {timepoints seconds} {format %.1f [expr {[dict get $run $key] / double($count)}]}]
        if {$tag eq "reference"} {
            lappend rows [list $corner $label $tag "" "" "" {*}$each ""]
            continue
        }
        set base [dict get $results $reference]
        if {[dict exists $base failed]} {
            ludel::fail "benchstudy: the reference $reference failed: [dict get $base failed]"
        }
        if {$periods eq "first"} {
            set run [dict replace $run td [lrange [dict get $run td] 0 0]]
            set base [dict replace $base td [lrange [dict get $base td] 0 0]]
        }
        lassign [ludel::loopsim::compare $base $run $study_band] verdict worst period
        lappend rows [list $corner $label $tag $verdict [format %.4f [expr {100 * $worst}]] $period {*}$each ""]
    }
    return $rows
}

# The cheapest chgtol usable at every t_i, each t_i at its cheapest usable
# step; the cost is the mean timepoints a period over the corners. Returns
# {chgtol {label tag ...} timepoints} or {}.
proc ludel::loopbench::cheapest_setting {rows corners tis} {
    set verdicts [dict create]
    set costs [dict create]
    foreach row $rows {
        lassign $row corner label tag verdict worst period timepoints
        if {$tag eq "reference"} {
            continue
        }
        dict lappend verdicts [list $label $tag] $verdict
        if {$verdict eq "right"} {
            dict lappend costs [list $label $tag] $timepoints
        }
    }
    set best {}
    foreach chgtol [lsort -unique [lmap key [dict keys $verdicts] {lindex [split [lindex $key 1] _] 0}]] {
        set choice {}
        set total 0.0
        foreach ti $tis {
            set label [ludel::loop::label $ti]
            set pick {}
            dict for {key values} $verdicts {
                lassign $key at tag
                if {$at ne $label || [lindex [split $tag _] 0] ne $chgtol} {
                    continue
                }
                if {[llength $values] != [llength $corners] || [lsearch -exact -not $values right] >= 0} {
                    continue
                }
                set cost [expr {[tcl::mathop::+ {*}[dict get $costs $key]] / double([llength $corners])}]
                if {$pick eq "" || $cost < [lindex $pick 1]} {
                    set pick [list $tag $cost]
                }
            }
            if {$pick eq ""} {
                set choice ""
                break
            }
            lappend choice $label [lindex $pick 0]
            set total [expr {$total + [lindex $pick 1]}]
        }
        if {$choice ne "" && ($best eq "" || $total < [lindex $best 2])} {
            set best [list $chgtol $choice [format %.1f [expr {$total / [llength $tis]}]]]
        }
    }
    return $best
}

# The shortest autozero right at every corner and t_i, or {}
proc ludel::loopbench::shortest_autozero {rows corners tis} {
    set verdicts [dict create]
    foreach row $rows {
        lassign $row corner label tag verdict
        if {$tag ne "reference"} {
            dict lappend verdicts $tag $verdict
        }
    }
    set best {}
    dict for {tag values} $verdicts {
        set length [string map {p .} [string range $tag 1 end]]
        if {[llength $values] == [llength $corners] * [llength $tis] && [lsearch -exact -not $values right] < 0
                && ($best eq "" || $length < $best)} {
            set best $length
        }
    }
    return [expr {$best eq "" ? "" : "$best t_i"}]
}

# PICTURE
# The error of every period of both starts, from the lock bench's logs
# (signoff's command.log of each run); returns {label {side errors ...}}
proc ludel::loopbench::read_errors {log} {
    set label ""
    set starts {}
    foreach record [ludel::files::read_records $log "the lock bench's log"] {
        lassign $record number line words
        if {[regexp {^ludel: bench lock at [^,]+, t_i = (\S+?)[,:]} $line -> found]} {
            set label $found
        }
        if {[lindex $words 0] eq "start" && [lindex $words 2] eq "errors_pct"} {
            set values [lrange $words 3 end]
            if {[llength $values] == 0 || [lsearch -not -regexp $values {^[-+]?[0-9.]+$}] >= 0} {
                ludel::fail "$log:$number: not a line of errors: $line"
            }
            dict set starts [lindex $words 1] $values
        }
    }
    if {$label eq "" || [dict size $starts] == 0} {
        ludel::fail "$log: no lock bench run with the errors of its periods"
    }
    return [list $label $starts]
}

# bin/ludel lockpicture SVG LOG ...: the error against the period of both
# starts of each log, drawn by gnuplot
proc ludel::loopbench::picture {svg args} {
    if {[llength $args] == 0} {
        ludel::fail "lockpicture: name the lock bench's logs"
    }
    if {[auto_execok gnuplot] eq ""} {
        ludel::fail "lockpicture: gnuplot must be on PATH (Debian's gnuplot-nox)"
    }
    set blocks {}
    set plots {}
    set index 0
    set styles {high {lw 2 dt 1} low {lw 2 dt 2}}
    set colours {"#1f4e9a" "#b8442c" "#2b8a3e" "#7a3fa0"}
    set sources {}
    foreach log $args {
        lassign [read_errors $log] label starts
        lappend sources [file tail [file dirname $log]]
        set colour [lindex $colours [expr {[llength $sources] - 1} % [llength $colours]]]
        dict for {side values} $starts {
            set lines {}
            set k 0
            foreach value $values {
                lappend lines "$k $value"
                incr k
            }
            lappend blocks [join $lines \n]
            set factor [expr {$side eq "high" ? "1.1" : "0.9"}]
            set shown [regsub {^([0-9.]+)([munp])$} $label {\1 \2s}]
            lappend plots "data index $index with linespoints lc rgb '$colour' [dict get $styles $side] pt 7 ps 0.6\
                title 't_i = $shown, start at $factor t_i'"
            incr index
        }
    }
    set folder [file join $ludel::root build picture]
    file mkdir $folder
    set data [file join $folder lock_errors.dat]
    ludel::files::write_atomic $data [join $blocks \n\n\n]\n
    set script [list "set terminal svg size 760,460 font 'sans,12'" "set output '$svg.part'" \
        "set xlabel 'period'" "set ylabel '(t_d - t_i) / t_i (%)'" "set grid" "set key top right" \
        "set xrange \[-0.3:*\]" "set xzeroaxis lt -1" "data = '$data'" "plot [join $plots {, }]"]
    set path [file join $folder lock_errors.gp]
    ludel::files::write_atomic $path [join $script \n]\n
    if {[catch {exec gnuplot $path 2>@1} message]} {
        ludel::fail "lockpicture: gnuplot failed: $message"
    }
    set text [ludel::files::read_text $svg.part "gnuplot's picture"]
    file delete $svg.part
    regsub {^<\?xml[^>]*\?>\s*} $text {} text
    set line "<!-- made by bin/ludel lockpicture from the lock bench's runs [join $sources {, }] -->"
    ludel::files::write_atomic $svg $line\n$text
    puts "lockpicture: $svg"
}
