namespace eval ludel::extract {
    variable polarity {nfet_01v8 n nfet_01v8_lvt n pfet_01v8 p pfet_01v8_lvt p}

    # Gate sweep at |Vds| = vdd/2, drain sweep at the steepest point of it
    variable gate_from -0.2
    variable gate_step 0.002
    variable drain_from 0.002
    variable drain_to 0.2
    variable drain_step 0.002

    # Weak inversion is the run of points whose local slope of ln Id stays
    # within 5 % of its peak; fewer than 20 points is no fit.
    variable slope_share 0.95
    variable min_points 20
    variable ut_from 0.005
    variable ut_to 0.08
    variable ut_scan 0.00025

    # Second sources: UT against kT/q, the swing read off the sweep against
    # ln 10 UT / kappa
    variable ut_band {0.85 1.15}
    variable swing_band {0.9 1.1}

    # Table of |Vgs| from 100 pA to 1 uA, ten points a decade
    variable table_from 1e-10
    variable table_decades 4
    variable table_per_decade 10

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable timeout 900
}

# SPEC
# Each device is a role with a model and a size, its own (w, l) or that of the
# same role in a cell's spec (cell).
proc ludel::extract::read_spec {path} {
    variable polarity
    set spec [ludel::files::read_dict $path {kit string devices table}]
    set kit [dict get $spec kit]
    ludel::spec::check_kit $path $kit
    set devices {}
    dict for {role entry} [dict get $spec devices] {
        if {![regexp {^[a-z][a-z0-9_]*$} $role]} {
            ludel::fail "$path: devices.$role: a role is lower-case letters, digits and _"
        }
        if {[catch {dict size $entry}]} {
            ludel::fail "$path: devices.$role: expected a dict of key and value"
        }
        foreach key [dict keys $entry] {
            if {$key ni {model cell w l}} {
                ludel::fail "$path: devices.$role.$key: unknown key"
            }
        }
        if {![dict exists $entry model]} {
            ludel::fail "$path: devices.$role.model: missing value"
        }
        set model [dict get $entry model]
        if {![dict exists $polarity $model]} {
            ludel::fail "$path: devices.$role.model: unknown device '$model' (known: [dict keys $polarity])"
        }
        set size [device_size $path $role $entry $kit]
        dict set devices $role [dict create model $model polarity [dict get $polarity $model] {*}$size]
    }
    if {[dict size $devices] == 0} {
        ludel::fail "$path: devices: no device to extract"
    }
    check_models $path $kit $devices
    return [dict create kit $kit devices $devices]
}

proc ludel::extract::device_size {path role entry kit} {
    set own [expr {[dict exists $entry w] || [dict exists $entry l]}]
    if {[dict exists $entry cell] == $own} {
        ludel::fail "$path: devices.$role: give either cell or w and l"
    }
    if {$own} {
        foreach key {w l} {
            if {![dict exists $entry $key]} {
                ludel::fail "$path: devices.$role.$key: missing value"
            }
            set value [dict get $entry $key]
            if {![ludel::files::is_number $value] || $value <= 0} {
                ludel::fail "$path: devices.$role.$key: '$value' is not a size above zero"
            }
        }
        return [list w [dict get $entry w] l [dict get $entry l]]
    }

    # Size from a cell's spec, whose schematic must draw the role with this model
    set cell [dict get $entry cell]
    set cell_path [file join $ludel::root specs $cell.tcl]
    set cell_spec [ludel::schematic::read_spec $cell $cell_path]
    if {[dict get $cell_spec kit] ne $kit} {
        ludel::fail "$path: devices.$role: kit $kit, but specs/$cell.tcl is for [dict get $cell_spec kit]"
    }
    if {![dict exists $cell_spec devices $role]} {
        ludel::fail "$path: devices.$role: specs/$cell.tcl sizes no role '$role'"
    }
    set model [dict get $entry model]
    set symbols [role_symbols $kit [file join $ludel::root xschem $cell.sch] $role]
    if {$symbols ne [list $model]} {
        ludel::fail "$path: devices.$role: xschem/$cell.sch draws '$role' as [join $symbols {, }], not $model"
    }
    set size [dict get $cell_spec devices $role]
    return [list w [dict get $size w] l [dict get $size l]]
}

# Models of the kit symbols that carry a role in a schematic, as xschem reads it
proc ludel::extract::role_symbols {kit path role} {
    set run [file join $ludel::root build run xschem_devices]
    set models {}
    foreach line [ludel::schematic::instances $kit $run $path] {
        lassign $line name symbol found
        if {$found eq $role && [regexp {^sky130_fd_pr/(\w+)\.sym$} $symbol -> model]} {
            lappend models $model
        }
    }
    if {[llength $models] == 0} {
        ludel::fail "$path: no instance has ludel_role=$role"
    }
    return [lsort -unique $models]
}

# KIT MODELS
# Each size must fall in one of the model's bins, as ngspice needs to find a
# model for it; ngspice itself names neither the device nor the size.
proc ludel::extract::check_models {path kit devices} {
    global env
    set models_path [file join $env(PDK_ROOT) $kit libs.tech combined continuous models_fet.spice]
    set text [ludel::files::read_text $models_path "the kit's transistor models"]
    dict for {role device} $devices {
        set model [dict get $device model]
        set bins [model_bins $models_path $text $model]
        set w [expr {[dict get $device w] * 1e-6}]
        set l [expr {[dict get $device l] * 1e-6}]
        set found 0
        foreach bin $bins {
            lassign $bin lmin lmax wmin wmax
            if {$l >= $lmin * (1 - 1e-9) && $l <= $lmax * (1 + 1e-9) && $w >= $wmin * (1 - 1e-9) && $w <= $wmax * (1 + 1e-9)} {
                set found 1
                break
            }
        }
        if {!$found} {
            set lengths [lsort -real [concat {*}[lmap bin $bins {lrange $bin 0 1}]]]
            set widths [lsort -real [concat {*}[lmap bin $bins {lrange $bin 2 3}]]]
            ludel::fail "$path: devices.$role: the kit has no $model model for W=[dict get $device w] L=[dict get $device l]\
                (L [um [lindex $lengths 0]] to [um [lindex $lengths end]] um, W [um [lindex $widths 0]] to [um [lindex $widths end]] um)"
        }
    }
}

proc ludel::extract::um {meters} {
    return [ludel::files::round4 [expr {$meters * 1e6}]]
}

# The (lmin lmax wmin wmax) of every bin of a kit device, in metres
proc ludel::extract::model_bins {path text model} {
    set pattern "\\n\\.subckt\\s+sky130_fd_pr__${model}\\s.*?\\n\\.ends"
    if {![regexp -nocase $pattern $text subckt]} {
        ludel::fail "$path: no subcircuit sky130_fd_pr__$model"
    }
    if {![regexp -line {^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $subckt -> base]} {
        ludel::fail "$path: sky130_fd_pr__$model has no transistor line"
    }
    set bins {}
    foreach {whole body} [regexp -all -inline "\\n\\.model\\s+[string map {. \\.} $base]\\.\\d+\\s+\\w+((?:\\n\\+\[^\\n\]*)+)" $text] {
        set bin {}
        foreach key {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$key\\s*=\\s*(\[-+0-9.eE\]+)" $body -> value]} {
                ludel::fail "$path: a bin of $base has no $key"
            }
            lappend bin $value
        }
        lappend bins $bin
    }
    if {[llength $bins] == 0} {
        ludel::fail "$path: no bins of model $base for sky130_fd_pr__$model"
    }
    return $bins
}

# RUNS
# One run a process, which sweeps its temperatures after one model load, or
# one run a corner (mode corner) for the cost comparison.
proc ludel::extract::jobs {corners mode} {
    set jobs {}
    dict for {name corner} $corners {
        set key [expr {$mode eq "corner" ? $name : [dict get $corner process]}]
        dict lappend jobs $key $name
    }
    return $jobs
}

proc ludel::extract::deck {kit process corner_names corners devices} {
    global env
    variable gate_from
    variable gate_step
    variable drain_from
    variable drain_to
    variable drain_step
    set library [file join $env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    set lines [list "weak-inversion extraction at process $process" ".lib $library $process"]

    # BENCH
    # Source and bulk at 0; a PMOS has its gate and drain below them, so every
    # sweep source holds |Vgs| or |Vds|.
    dict for {role device} $devices {
        dict with device {}
        lappend lines "* $role: $model W=$w L=$l"
        if {$polarity eq "n"} {
            lappend lines "Vg_$role g_$role 0 0" "Vd_$role d_$role 0 0"
        } else {
            lappend lines "Vg_$role 0 g_$role 0" "Vd_$role 0 d_$role 0"
        }
        lappend lines "X$role d_$role g_$role 0 0 sky130_fd_pr__$model W=$w L=$l"
    }

    # SWEEPS
    # The drain sweep runs at tens of picoamps, where ngspice's default abstol
    # of 1 pA moved UT by 1 %; at 1e-16 it is settled to four digits.
    lappend lines ".option abstol=1e-16 reltol=1e-6 vntol=1e-9" .control "set num_threads=1" "set wr_singlescale"
    foreach name $corner_names {
        set corner [dict get $corners $name]
        set vdd [dict get $corner vdd]
        lappend lines "option temp=[dict get $corner temp]"
        dict for {role device} $devices {
            set half [expr {$vdd / 2.0}]
            lappend lines \
                "alter vd_$role dc = $half" \
                "dc vg_$role $gate_from $vdd $gate_step" \
                "wrdata gate_${role}_$name.dat -i(vd_$role)" \
                "let slope = deriv(ln(-i(vd_$role)))" \
                "meas dc bias max_at slope from=[expr {$gate_from + 0.05}] to=[expr {$vdd - 0.05}]" \
                "echo \"bias $role $name \$&bias\" >> bias.txt" \
                "alter vg_$role dc = \$&bias" \
                "dc vd_$role $drain_from $drain_to $drain_step" \
                "wrdata drain_${role}_$name.dat -i(vd_$role)" \
                "alter vg_$role dc = 0" \
                "alter vd_$role dc = 0"
        }
    }
    lappend lines "echo \"end $process\" >> bias.txt" .endc .end
    return [join $lines \n]\n
}

# Writes a job list that make runs, as many at once as there are cores
proc ludel::extract::run_jobs {folder jobs} {
    variable timeout
    if {[auto_execok ngspice] eq ""} {
        ludel::fail "ngspice is not on PATH"
    }
    if {[auto_execok make] eq ""} {
        ludel::fail "make is not on PATH"
    }
    set rules [list "# made by bin/ludel extract: one ngspice run a folder, one thread each" \
        ".PHONY: all [dict keys $jobs]" "all: [dict keys $jobs]"]
    dict for {job names} $jobs {
        lappend rules "$job:" "\t@cd $job; start=\$\$(date +%s%N);\
            OMP_NUM_THREADS=1 timeout $timeout ngspice -b extract.sp > extract.out 2>&1; echo \$\$? > status;\
            echo \"ludel: extract $job ([join $names { }]): ngspice status \$\$(cat status),\
            \$\$(( (\$\$(date +%s%N) - start) / 1000000 )) ms\" >&2"
    }
    ludel::files::write_atomic [file join $folder jobs.mk] [join $rules \n]\n
    set workers [expr {min([dict size $jobs], [cores])}]
    ludel::progress "extract: [dict size $jobs] ngspice runs, $workers at once"
    if {[catch {exec make -s -j $workers -C $folder -f jobs.mk >@ stderr 2>@ stderr} message]} {
        ludel::fail "extract: the job list failed: $message"
    }
}

proc ludel::extract::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# READING A RUN
# Every sweep file must be whole and every bias line present; ngspice's own
# errors name the run.
proc ludel::extract::read_job {folder job names corners devices} {
    set run [file join $folder $job]
    set log [file join $run extract.out]
    set status [string trim [ludel::files::read_text [file join $run status] "the status of run $job"]]
    set output [expr {[file exists $log] ? [ludel::files::read_text $log] : ""}]
    if {[regexp -line {could not find a valid modelname} $output]} {
        ludel::fail "extract $job: ngspice found no model for a device size (see $log)"
    }
    if {[regexp -line {unknown subckt:\s*x(\S+)} $output -> role]} {
        ludel::fail "extract $job: ngspice knows no model for device '$role' (see $log)"
    }
    if {$status eq "124"} {
        ludel::fail "extract $job: ngspice timed out after $ludel::extract::timeout s (see $log)"
    }
    if {$status ne "0"} {
        ludel::fail "extract $job: ngspice ended with status $status (see $log)"
    }
    if {[regexp -nocase -line {^.*\merror\M.*$} $output line]} {
        ludel::fail "extract $job: ngspice reported '[string trim $line]' (see $log)"
    }

    set biases [read_biases [file join $run bias.txt] $job]
    set result {}
    foreach name $names {
        lassign [sweep_points [dict get $corners $name vdd]] gate_count drain_count
        dict for {role device} $devices {
            if {![dict exists $biases $role $name]} {
                ludel::fail "[file join $run bias.txt]: no bias line for $role at $name"
            }
            dict set result $name $role [dict create \
                gate [read_sweep [file join $run gate_${role}_$name.dat] $gate_count] \
                drain [read_sweep [file join $run drain_${role}_$name.dat] $drain_count] \
                bias [dict get $biases $role $name]]
        }
    }
    return $result
}

# Points of the gate and the drain sweep, both ends counted
proc ludel::extract::sweep_points {vdd} {
    variable gate_from
    variable gate_step
    variable drain_from
    variable drain_to
    variable drain_step
    return [list [expr {round(($vdd - $gate_from) / $gate_step) + 1}] \
        [expr {round(($drain_to - $drain_from) / $drain_step) + 1}]]
}

proc ludel::extract::read_biases {path job} {
    set biases {}
    set ended 0
    set number 0
    foreach line [split [string trim [ludel::files::read_text $path "the drain-sweep biases"]] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "end" && [llength $words] == 2} {
            set ended 1
        } elseif {[lindex $words 0] eq "bias" && [llength $words] == 4 && [ludel::files::is_number [lindex $words 3]]} {
            dict set biases [lindex $words 1] [lindex $words 2] [lindex $words 3]
        } else {
            ludel::fail "$path:$number: not a bias line: $line"
        }
    }
    if {!$ended} {
        ludel::fail "$path: no end line, so the run of $job stopped early"
    }
    return $biases
}

# A sweep file: one line a point, the swept voltage and the current
proc ludel::extract::read_sweep {path count} {
    set lines [split [string trim [ludel::files::read_text $path "a sweep"]] \n]
    if {[llength $lines] != $count} {
        ludel::fail "$path: [llength $lines] points, not $count, so the sweep is cut short or garbled"
    }
    set voltages {}
    set currents {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![ludel::files::is_number [lindex $words 0]] || ![ludel::files::is_number [lindex $words 1]]} {
            ludel::fail "$path:$number: not a voltage and a current: $line"
        }
        lappend voltages [expr {double([lindex $words 0])}]
        lappend currents [expr {double([lindex $words 1])}]
    }
    return [list $voltages $currents]
}

# FITS
# ln Id against |Vgs| over the run of steepest points: slope kappa/UT,
# intercept ln I0, and the swing read off the run's end points.
proc ludel::extract::fit_gate {where voltages currents} {
    variable slope_share
    variable min_points
    set count [llength $voltages]
    set logs {}
    foreach voltage $voltages current $currents {
        if {$current <= 0} {
            ludel::fail "$where: the current at |Vgs| = $voltage V is $current A, not above zero"
        }
        lappend logs [expr {log($current)}]
    }
    if {$count < 3} {
        ludel::fail "$where: $count points are no gate sweep"
    }
    set slopes [list {}]
    for {set i 1} {$i < $count - 1} {incr i} {
        set span [expr {[lindex $voltages $i+1] - [lindex $voltages $i-1]}]
        if {$span <= 0} {
            ludel::fail "$where: the gate voltage does not rise at point [expr {$i + 1}]"
        }
        lappend slopes [expr {([lindex $logs $i+1] - [lindex $logs $i-1]) / $span}]
    }
    lappend slopes {}

    set peak 1
    for {set i 1} {$i < $count - 1} {incr i} {
        if {[lindex $slopes $i] > [lindex $slopes $peak]} {
            set peak $i
        }
    }
    set limit [expr {$slope_share * [lindex $slopes $peak]}]
    if {$limit <= 0} {
        ludel::fail "$where: ln Id never rises with the gate voltage"
    }
    set from $peak
    while {$from > 1 && [lindex $slopes $from-1] >= $limit} {
        incr from -1
    }
    set to $peak
    while {$to < $count - 2 && [lindex $slopes $to+1] >= $limit} {
        incr to
    }
    set points [expr {$to - $from + 1}]
    if {$points < $min_points} {
        ludel::fail "$where: $points weak-inversion points (local slope within [expr {round((1 - $slope_share) * 100)}] % of its peak), fewer than $min_points"
    }

    lassign [line_fit [lrange $voltages $from $to] [lrange $logs $from $to]] intercept slope
    set swing [expr {log(10) * ([lindex $voltages $to] - [lindex $voltages $from]) / ([lindex $logs $to] - [lindex $logs $from])}]
    return [dict create slope $slope intercept $intercept swing $swing points $points \
        from_v [lindex $voltages $from] to_v [lindex $voltages $to] \
        from_a [lindex $currents $from] to_a [lindex $currents $to]]
}

# Least squares of y = a + b x; returns {a b}
proc ludel::extract::line_fit {xs ys} {
    set count [llength $xs]
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0} {
        error "line_fit: all x are equal"
    }
    set b [expr {$sxy / $sxx}]
    return [list [expr {$my - $b * $mx}] $b]
}

# Id = Isat (1 - exp(-Vds/UT)) exp(c Vds) at low |Vds|; c takes up the drain's
# lowering of the barrier. For each UT the rest is a line fit of
# ln Id - ln(1 - exp(-Vds/UT)); UT is scanned, then refined by golden section.
proc ludel::extract::fit_drain {where voltages currents} {
    variable ut_from
    variable ut_to
    variable ut_scan
    set logs {}
    set previous 0
    foreach voltage $voltages current $currents {
        if {$voltage <= 0 || $current <= 0} {
            ludel::fail "$where: |Vds| $voltage V with current $current A; both must be above zero"
        }
        if {$voltage <= $previous} {
            ludel::fail "$where: the drain voltage does not rise at |Vds| = $voltage V"
        }
        set previous $voltage
        lappend logs [expr {log($current)}]
    }
    set best ""
    for {set ut $ut_from} {$ut <= $ut_to + 1e-12} {set ut [expr {$ut + $ut_scan}]} {
        set error [drain_error $voltages $logs $ut]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $ut $error]
        }
    }
    set ut [lindex $best 0]
    if {$ut - $ut_from < $ut_scan / 2 || $ut_to - $ut < $ut_scan / 2} {
        ludel::fail "$where: the drain fit does not converge (best UT [format %.4g [expr {$ut * 1e3}]] mV is at the end of $ut_from to $ut_to V)"
    }

    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set low [expr {$ut - $ut_scan}]
    set high [expr {$ut + $ut_scan}]
    for {set i 0} {$i < 40} {incr i} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[drain_error $voltages $logs $left] < [drain_error $voltages $logs $right]} {
            set high $right
        } else {
            set low $left
        }
    }
    set ut [expr {($low + $high) / 2}]
    lassign [drain_line $voltages $logs $ut] intercept dibl
    return [dict create ut $ut dibl $dibl saturation [expr {exp($intercept)}]]
}

proc ludel::extract::drain_line {voltages logs ut} {
    set ys [lmap voltage $voltages value $logs {expr {$value - log(1 - exp(-$voltage / $ut))}}]
    return [line_fit $voltages $ys]
}

proc ludel::extract::drain_error {voltages logs ut} {
    lassign [drain_line $voltages $logs $ut] a b
    set sum 0.0
    foreach voltage $voltages value $logs {
        set sum [expr {$sum + ($value - log(1 - exp(-$voltage / $ut)) - $a - $b * $voltage) ** 2}]
    }
    return $sum
}

# |Vgs| at each current of the table, interpolated in ln Id; the sweep must
# rise through the whole range
proc ludel::extract::table {where voltages currents} {
    variable table_from
    variable table_decades
    variable table_per_decade
    set result {}
    set count [llength $currents]
    if {[lindex $currents 0] >= $table_from} {
        ludel::fail "$where: already [lindex $currents 0] A at |Vgs| = [lindex $voltages 0] V, above the table's $table_from A"
    }
    set index 1
    for {set k 0} {$k <= $table_decades * $table_per_decade} {incr k} {
        set target [expr {$table_from * 10 ** (double($k) / $table_per_decade)}]
        while {$index < $count && [lindex $currents $index] < $target} {
            incr index
        }
        if {$index >= $count} {
            ludel::fail "$where: the current stays below [format %.3g $target] A up to |Vgs| = [lindex $voltages end] V"
        }
        set below [lindex $currents $index-1]
        set above [lindex $currents $index]
        if {$below <= 0} {
            ludel::fail "$where: the current at |Vgs| = [lindex $voltages $index-1] V is $below A, not above zero"
        }
        set share [expr {log($target / $below) / log($above / $below)}]
        set voltage [expr {[lindex $voltages $index-1] + $share * ([lindex $voltages $index] - [lindex $voltages $index-1])}]
        lappend result $target $voltage
    }

    # a fold in the sweep would give two voltages for one current
    set top [expr {$table_from * 10 ** $table_decades}]
    for {set i 1} {$i < $count} {incr i} {
        set previous [lindex $currents $i-1]
        if {$previous >= $table_from && $previous <= $top && [lindex $currents $i] <= $previous} {
            ludel::fail "$where: the current falls at |Vgs| = [lindex $voltages $i] V inside the table's range"
        }
    }
    return $result
}

proc ludel::extract::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}

# One device at one corner: the fits, the figures and both checks
proc ludel::extract::device_figures {where celsius sweeps} {
    lassign [dict get $sweeps gate] gate_v gate_a
    lassign [dict get $sweeps drain] drain_v drain_a
    set gate [fit_gate "$where, gate sweep" $gate_v $gate_a]
    set drain [fit_drain "$where, drain sweep" $drain_v $drain_a]
    set ut [dict get $drain ut]
    set kappa [expr {[dict get $gate slope] * $ut}]
    set thermal [thermal_voltage $celsius]
    set figures [dict create kappa $kappa ut $ut thermal $thermal \
        i0 [expr {exp([dict get $gate intercept])}] swing [dict get $gate swing] \
        points [dict get $gate points] from_a [dict get $gate from_a] to_a [dict get $gate to_a] \
        from_v [dict get $gate from_v] to_v [dict get $gate to_v] \
        bias_v [dict get $sweeps bias] dibl [dict get $drain dibl] \
        table [table "$where, gate sweep" $gate_v $gate_a]]
    check_figures $where $figures
    return $figures
}

proc ludel::extract::check_figures {where figures} {
    variable ut_band
    variable swing_band
    dict with figures {}
    set share [expr {$ut / $thermal}]
    lassign $ut_band low high
    if {$share < $low || $share > $high} {
        ludel::fail "$where: UT is [mv $ut] mV, [ludel::files::round4 $share] of kT/q ([mv $thermal] mV), outside $low to $high"
    }
    set predicted [expr {log(10) * $ut / $kappa}]
    set share [expr {$swing / $predicted}]
    lassign $swing_band low high
    if {$share < $low || $share > $high} {
        ludel::fail "$where: the swing read off the sweep is [mv $swing] mV a decade, [ludel::files::round4 $share] of ln 10 UT/kappa\
            ([mv $predicted] mV), outside $low to $high"
    }
}

proc ludel::extract::mv {volts} {
    return [ludel::files::round4 [expr {$volts * 1e3}]]
}

# OUTPUT FILES
proc ludel::extract::devices_text {spec_path devices corners figures} {
    set r ludel::files::round4
    set lines [list "# made by bin/ludel extract from [relative $spec_path]; kappa, UT and I0 in weak inversion, I0 for the device as drawn at Vgs = 0" \
        [join {role model w_um l_um corner temp_c kappa ut_mv kt_mv i0_a swing_mv fit_from_a fit_to_a fit_points drain_bias_v dibl_per_v} \t]]
    dict for {role device} $devices {
        dict for {name corner} $corners {
            set row [dict get $figures $name $role]
            dict with row {}
            lappend lines [join [list $role [dict get $device model] [dict get $device w] [dict get $device l] $name \
                [dict get $corner temp] [$r $kappa] [mv $ut] [mv $thermal] [$r $i0] [mv $swing] \
                [$r $from_a] [$r $to_a] $points [$r $bias_v] [$r $dibl]] \t]
        }
    }
    return [join $lines \n]\n
}

proc ludel::extract::table_text {spec_path devices corners figures} {
    set lines [list "# made by bin/ludel extract from [relative $spec_path]; |Vgs| at |Vds| = vdd/2 for each current, Vsg for a PMOS" \
        [join {role corner id_a vgs_v} \t]]
    dict for {role device} $devices {
        dict for {name corner} $corners {
            foreach {current voltage} [dict get $figures $name $role table] {
                lappend lines [join [list $role $name [ludel::files::round4 $current] [ludel::files::round4 $voltage]] \t]
            }
        }
    }
    return [join $lines \n]\n
}

proc ludel::extract::relative {path} {
    set root [file normalize $ludel::root]
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

# COMMAND
proc ludel::extract::run {args} {
    set mode process
    if {[llength $args] == 2 && [lindex $args 0] eq "--runs" && [lindex $args 1] in {process corner}} {
        set mode [lindex $args 1]
    } elseif {[llength $args] != 0} {
        ludel::fail "extract takes no argument, or --runs process|corner"
    }
    set root $ludel::root
    set spec_path [file join $root specs devices.tcl]
    set spec [read_spec $spec_path]
    set devices [dict get $spec devices]
    set corners [ludel::spec::corners]
    set jobs [jobs $corners $mode]

    set folder [file join $root build run extract]
    file delete -force $folder
    dict for {job names} $jobs {
        file mkdir [file join $folder $job]
        set process [dict get $corners [lindex $names 0] process]
        ludel::files::write_atomic [file join $folder $job extract.sp] [deck [dict get $spec kit] $process $names $corners $devices]
    }
    set start [clock milliseconds]
    run_jobs $folder $jobs
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set figures {}
    dict for {job names} $jobs {
        set sweeps [read_job $folder $job $names $corners $devices]
        foreach name $names {
            dict for {role device} $devices {
                dict set figures $name $role [device_figures "extract $role at $name" \
                    [dict get $corners $name temp] [dict get $sweeps $name $role]]
            }
        }
    }

    set devices_text [devices_text $spec_path $devices $corners $figures]
    set table_text [table_text $spec_path $devices $corners $figures]
    set out [file join $root build design]
    ludel::files::write_atomic [file join $out devices.tsv] $devices_text
    ludel::files::write_atomic [file join $out idvg.tsv] $table_text
    report $devices $corners $figures
    puts "extract: [dict size $jobs] ngspice runs ($mode mode) in [format %.1f $seconds] s;\
        [file join build design devices.tsv], [file join build design idvg.tsv]"
}

# A line a device and corner, UT beside kT/q and the swing beside ln 10 UT/kappa
proc ludel::extract::report {devices corners figures} {
    set r ludel::files::round4
    puts [format "%-12s %-8s %7s %8s %8s %10s %9s %9s %5s" role corner kappa UT_mV kT/q_mV I0_A S_mV/dec pred_S pts]
    dict for {role device} $devices {
        dict for {name corner} $corners {
            set row [dict get $figures $name $role]
            dict with row {}
            puts [format "%-12s %-8s %7s %8s %8s %10s %9s %9s %5s" $role $name [$r $kappa] [mv $ut] [mv $thermal] [$r $i0] \
                [mv $swing] [mv [expr {log(10) * $ut / $kappa}]] $points]
        }
    }
}

proc ludel::extract::install {} {
    set root $ludel::root
    foreach name {devices.tsv idvg.tsv} {
        set built [file join $root build design $name]
        if {![file exists $built]} {
            ludel::fail "$built: not built; run bin/ludel extract first"
        }
    }
    file mkdir [file join $root design]
    foreach name {devices.tsv idvg.tsv} {
        file copy -force [file join $root build design $name] [file join $root design $name]
        puts "install devices: [file join design $name]"
    }
}
