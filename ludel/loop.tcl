namespace eval ludel::loop {
    variable schema [dict create \
        kit string vdd positive lock_range_us string points_us string gamma positive \
        gamma_window string step_us string step_periods positive step_error_pct positive \
        lock_error_pct positive jitter_pct positive supply_ua positive supply_at_us positive \
        supply_margin_pct positive area_um2 positive cb_side_max_um positive ibias_na positive]

    variable charge 1.602176634e-19
    variable boltzmann 1.380649e-23
    # The source of the delay element is two units, so one unit of the
    # extracted table carries half of I_in.
    variable source_units 2
    # The local gain is read over four table points (0.4 decade) each side,
    # because the table's 2 mV grid makes the slope of neighbours jump by 3 %.
    variable gain_span 4
    # Budget terms that are estimates until their block is built
    variable ptat_startup 5e-9
    variable cox_ff_um2 8.4
    variable wiring_factor 2.0
    variable routing_factor 1.25
    variable mim_pitch_um 0.84
    # Temperature of the reference corner of the bias
    variable bias_reference tt_27
}

# SPEC
proc ludel::loop::read_spec {path} {
    variable schema
    set spec [ludel::files::read_dict $path $schema]
    ludel::spec::check_kit $path [dict get $spec kit]

    lassign [numbers $path lock_range_us [dict get $spec lock_range_us] 2] from to
    if {$from >= $to} {
        ludel::fail "$path: lock_range_us: the ends $from and $to are swapped or equal (give the short end first)"
    }
    set points [numbers $path points_us [dict get $spec points_us]]
    foreach point $points {
        if {$point < $from || $point > $to} {
            ludel::fail "$path: points_us: $point us lies outside the lock range $from to $to us"
        }
    }
    set gamma [dict get $spec gamma]
    if {$gamma >= 1} {
        ludel::fail "$path: gamma: $gamma lies outside (0, 1); the loop rings at 1 and above"
    }
    lassign [numbers $path gamma_window [dict get $spec gamma_window] 2] low high
    if {$low >= $high || $high >= 1} {
        ludel::fail "$path: gamma_window: '$low $high' is not a rising pair inside (0, 1)"
    }
    if {$gamma < $low || $gamma >= $high} {
        ludel::fail "$path: gamma: $gamma lies outside the window $low to $high"
    }
    lassign [numbers $path step_us [dict get $spec step_us] 3] start up down
    if {$up <= $start || $down >= $start} {
        ludel::fail "$path: step_us: '$start $up $down' must be the start, a longer t_i and a shorter one"
    }
    set periods [dict get $spec step_periods]
    if {![string is integer -strict $periods]} {
        ludel::fail "$path: step_periods: '$periods' is not a whole number"
    }
    if {[dict get $spec supply_margin_pct] >= 100} {
        ludel::fail "$path: supply_margin_pct: [dict get $spec supply_margin_pct] leaves no current"
    }
    dict set spec points [lmap point $points {expr {$point * 1e-6}}]
    dict set spec window [list $low $high]
    dict set spec step [dict create start [expr {$start * 1e-6}] up [expr {$up * 1e-6}] \
        down [expr {$down * 1e-6}] periods $periods limit [expr {[dict get $spec step_error_pct] / 100.0}]]
    return $spec
}

# A list of positive numbers, of a given length where one is given
proc ludel::loop::numbers {path key value {count ""}} {
    if {[catch {llength $value} length] || $length == 0} {
        ludel::fail "$path: $key: '$value' is not a list of numbers"
    }
    if {$count ne "" && $length != $count} {
        ludel::fail "$path: $key: '$value' has $length numbers, not $count"
    }
    foreach item $value {
        if {![ludel::files::is_number $item] || $item <= 0} {
            ludel::fail "$path: $key: '$item' is not a number above zero"
        }
    }
    return $value
}

# EXTRACTION
# Weak-inversion figures of one role: corner -> {kappa ut temp i0}
proc ludel::loop::read_devices {path role} {
    set rows [tsv $path "the device extraction (run bin/ludel extract first)" \
        {role model w_um l_um corner temp_c kappa ut_mv kt_mv i0_a}]
    set result {}
    foreach row $rows {
        if {[dict get $row role] ne $role} {
            continue
        }
        set corner [dict get $row corner]
        if {[dict exists $result $corner]} {
            ludel::fail "$path: $role at $corner given twice"
        }
        dict set result $corner [dict create kappa [dict get $row kappa] ut [expr {[dict get $row ut_mv] * 1e-3}] \
            temp [dict get $row temp_c] i0 [dict get $row i0_a]]
    }
    if {[dict size $result] == 0} {
        ludel::fail "$path: no rows of role $role"
    }
    return $result
}

# Id(Vsg) table of one role: corner -> {id vsg id vsg ...}, current rising
proc ludel::loop::read_table {path role} {
    set rows [tsv $path "the Id(Vgs) tables (run bin/ludel extract first)" {role corner id_a vgs_v}]
    set result {}
    foreach row $rows {
        if {[dict get $row role] eq $role} {
            dict lappend result [dict get $row corner] [dict get $row id_a] [dict get $row vgs_v]
        }
    }
    if {[dict size $result] == 0} {
        ludel::fail "$path: no table of role $role"
    }
    dict for {corner pairs} $result {
        set previous {0 -1e9}
        foreach {id vgs} $pairs {
            if {$id <= [lindex $previous 0] || $vgs <= [lindex $previous 1]} {
                ludel::fail "$path: the table of $role at $corner does not rise at $id A"
            }
            set previous [list $id $vgs]
        }
        if {[llength $pairs] < 4 * $ludel::loop::gain_span} {
            ludel::fail "$path: the table of $role at $corner has [expr {[llength $pairs] / 2}] points, too few for its slope"
        }
    }
    return $result
}

# Rows of a tab-separated file with a comment line and a header; every
# number column must parse
proc ludel::loop::tsv {path what columns} {
    set records [ludel::files::read_records $path $what]
    set header {}
    set rows {}
    foreach record $records {
        lassign $record number line words
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            set header [split $line \t]
            foreach column $columns {
                if {$column ni $header} {
                    ludel::fail "$path:$number: no column $column in the header"
                }
            }
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            ludel::fail "$path:$number: [llength $fields] fields, not [llength $header]: $line"
        }
        set row {}
        foreach name $header value $fields {
            if {$name ni $columns} {
                continue
            }
            if {$name ni {role model corner} && ![ludel::files::is_number $value]} {
                ludel::fail "$path:$number: $name '$value' is not a number"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {$header eq ""} {
        ludel::fail "$path: no header line"
    }
    return $rows
}

# CELL FIGURES
# The committed table of the cell benches' figures at every corner
namespace eval ludel::loop {
    variable figure_columns {corner kd_1u kd_100u kd_1m lead_slope_180n lag_slope_180n lead_slope_1n8 lag_slope_1n8
        q0_180n_fc q0_1n8_fc off_0v4_pa off_0v9_pa off_1v4_pa lead_extra_ns lag_extra_ns
        idd_delay_na idd_disc_na idd_pump_na}
}

proc ludel::loop::read_cell_figures {path} {
    variable figure_columns
    set rows [tsv $path "the cell bench figures (run bin/ludel cellfigures after a signoff run)" $figure_columns]
    set result {}
    foreach row $rows {
        set corner [dict get $row corner]
        if {[dict exists $result $corner]} {
            ludel::fail "$path: corner $corner given twice"
        }
        dict set result $corner [dict remove $row corner]
    }
    return $result
}

# kd at a delay, straight in log t between the three bench points and flat
# beyond them
proc ludel::loop::kd_at {figures corner seconds} {
    set points [list 1e-6 [dict get $figures $corner kd_1u] 1e-4 [dict get $figures $corner kd_100u] \
        1e-3 [dict get $figures $corner kd_1m]]
    return [interpolate_log $points $seconds]
}

proc ludel::loop::interpolate_log {points x} {
    set pairs [lsort -real -index 0 [lmap {a b} $points {list $a $b}]]
    if {$x <= [lindex $pairs 0 0]} {
        return [lindex $pairs 0 1]
    }
    if {$x >= [lindex $pairs end 0]} {
        return [lindex $pairs end 1]
    }
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        lassign [lindex $pairs $i-1] x0 y0
        lassign [lindex $pairs $i] x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * log($x / $x0) / log($x1 / $x0)}]
        }
    }
}

# Pump slope of a direction at a bench current, straight in log current
# between the 1.8 nA and 180 nA runs
proc ludel::loop::pump_slope {figures corner direction current} {
    set points [list 1.8e-9 [dict get $figures $corner ${direction}_slope_1n8] \
        1.8e-7 [dict get $figures $corner ${direction}_slope_180n]]
    return [interpolate_log $points $current]
}

# Off-state current of the pump into VD at a V_D, straight between the
# three bench points and flat beyond them
proc ludel::loop::pump_off {figures corner vd} {
    set points [list 0.4 [dict get $figures $corner off_0v4_pa] 0.9 [dict get $figures $corner off_0v9_pa] \
        1.4 [dict get $figures $corner off_1v4_pa]]
    set pairs [lmap {a b} $points {list $a $b}]
    if {$vd <= 0.4} {
        return [expr {[lindex $pairs 0 1] * 1e-12}]
    }
    if {$vd >= 1.4} {
        return [expr {[lindex $pairs end 1] * 1e-12}]
    }
    foreach previous [lrange $pairs 0 end-1] next [lrange $pairs 1 end] {
        lassign $previous x0 y0
        lassign $next x1 y1
        if {$vd <= $x1} {
            return [expr {($y0 + ($y1 - $y0) * ($vd - $x0) / ($x1 - $x0)) * 1e-12}]
        }
    }
}

# TABLE
# Vsg of one unit at a current. Below the table's first point the device is
# in weak inversion, so the exponential of kappa and UT carries on from it;
# above its last point nothing is known.
proc ludel::loop::table_vsg {pairs current kappa ut} {
    set first [lindex $pairs 0]
    if {$current < $first} {
        return [expr {[lindex $pairs 1] - ($ut / $kappa) * log($first / $current)}]
    }
    foreach {i0 v0} [lrange $pairs 0 end-2] {i1 v1} [lrange $pairs 2 end] {
        if {$current <= $i1} {
            return [expr {$v0 + ($v1 - $v0) * log($current / $i0) / log($i1 / $i0)}]
        }
    }
    ludel::fail "the current [format %.4g $current] A lies above the Id(Vsg) table ([lindex $pairs end-1] A)"
}

# Local gain d ln I / d Vsg at a current: kappa/UT scaled by the fall of the
# table's slope from its weak-inversion end
proc ludel::loop::table_gain {pairs current kappa ut} {
    set low [slope $pairs 0]
    set count [expr {[llength $pairs] / 2}]
    set index 0
    while {$index < $count - 1 && [lindex $pairs [expr {2 * ($index + 1)}]] < $current} {
        incr index
    }
    return [expr {($kappa / $ut) * [slope $pairs $index] / $low}]
}

# Slope of ln I against Vsg over gain_span points each side of one point,
# clipped at the ends of the table
proc ludel::loop::slope {pairs index} {
    variable gain_span
    set last [expr {[llength $pairs] / 2 - 1}]
    set from [expr {max(0, min($index - $gain_span, $last - 2 * $gain_span))}]
    set to [expr {min($last, $from + 2 * $gain_span)}]
    set i0 [lindex $pairs [expr {2 * $from}]]
    set v0 [lindex $pairs [expr {2 * $from + 1}]]
    set i1 [lindex $pairs [expr {2 * $to}]]
    set v1 [lindex $pairs [expr {2 * $to + 1}]]
    return [expr {log($i1 / $i0) / ($v1 - $v0)}]
}

# LAWS
# Each returns the delay error D[n] = t_d[n] - t_i of periods 0 to n-1.
proc ludel::loop::lead_law {gamma start count} {
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {$start * (1 - $gamma) ** $n}]
    }
    return $result
}

proc ludel::loop::lag_law_paper {gamma start count} {
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {$start / (1 + $gamma) ** $n}]
    }
    return $result
}

# The edge-triggered element keeps integrating while LAG lowers V_D, so the
# LAG pulse of period n lasts tau = (t_d/gamma)(1 - exp(-gamma D/t_d)), with
# t_d = t_i + D the delay at the start of the period, and D falls by gamma tau.
# Returns the pulse widths tau, which are the measured errors t_d[n] - t_i.
proc ludel::loop::lag_law_element {gamma ti start count} {
    set result {}
    set error $start
    for {set n 0} {$n < $count} {incr n} {
        set delay [expr {$ti + $error}]
        set tau [expr {($delay / $gamma) * (1 - exp(-$gamma * $error / $delay))}]
        lappend result $tau
        set error [expr {$error - $gamma * $tau}]
    }
    return $result
}

# Measured errors of a step, in the direction of its sign: a negative error
# (t_d short of t_i) is LEAD, a positive one LAG
proc ludel::loop::predict_step {gamma ti start count} {
    if {$start < 0} {
        return [lead_law $gamma $start $count]
    }
    return [lag_law_element $gamma $ti $start $count]
}

# V_D after n LEAD periods (the paper's equation 12) and after n LAG periods
# of the paper's law, with V_D and V_Df absolute and the current source a
# PMOS on VDD, so a higher V_D gives a longer delay. The paper prints the LAG
# case with the signs turned over, which shrinks 1/t_d - 1/t_i instead of
# t_d - t_i and agrees with its own law only to first order; here both cases
# take V_D from the delays of their laws.
proc ludel::loop::vd_lead {vd0 vdf gamma ut_over_kappa n} {
    return [vd_law $vd0 $vdf $ut_over_kappa [expr {(1 - $gamma) ** $n}]]
}

proc ludel::loop::vd_lag {vd0 vdf gamma ut_over_kappa n} {
    return [vd_law $vd0 $vdf $ut_over_kappa [expr {1.0 / (1 + $gamma) ** $n}]]
}

proc ludel::loop::vd_law {vd0 vdf ut_over_kappa decay} {
    return [expr {$vd0 + $ut_over_kappa * log($decay + exp(($vdf - $vd0) / $ut_over_kappa) * (1 - $decay))}]
}

# FITS
# gamma of the LEAD side: least squares of D[n+1] = (1 - gamma) D[n]
proc ludel::loop::fit_lead {errors} {
    if {[llength $errors] < 3} {
        ludel::fail "a LEAD fit needs three periods or more, not [llength $errors]"
    }
    set top 0.0
    set bottom 0.0
    foreach error $errors {
        if {$error >= 0} {
            ludel::fail "a LEAD fit takes delays short of t_i, but one error is [format %.4g $error] s"
        }
    }
    foreach now [lrange $errors 0 end-1] next [lrange $errors 1 end] {
        set top [expr {$top + $now * $next}]
        set bottom [expr {$bottom + $now * $now}]
    }
    return [expr {1 - $top / $bottom}]
}

# gamma of the LAG side under the element's law: each measured pulse tau[n]
# gives back the error D[n] at the start of its period, and gamma is the one
# for which D[n+1] = D[n] - gamma tau[n] fits best (golden section).
proc ludel::loop::fit_lag {errors ti} {
    if {[llength $errors] < 3} {
        ludel::fail "a LAG fit needs three periods or more, not [llength $errors]"
    }
    foreach tau $errors {
        if {$tau <= 0} {
            ludel::fail "a LAG fit takes delays past t_i, but one error is [format %.4g $tau] s"
        }
    }
    set low 1e-3
    set high 1.5
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set i 0} {$i < 80} {incr i} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[lag_residual $errors $ti $a] < [lag_residual $errors $ti $b]} {
            set high $b
        } else {
            set low $a
        }
    }
    return [expr {($low + $high) / 2}]
}

proc ludel::loop::lag_residual {errors ti gamma} {
    set starts [lmap tau $errors {lag_start $tau $ti $gamma}]
    set sum 0.0
    foreach now [lrange $starts 0 end-1] next [lrange $starts 1 end] tau [lrange $errors 0 end-1] {
        set sum [expr {$sum + ($next - ($now - $gamma * $tau)) ** 2}]
    }
    return $sum
}

# The error D at the start of a LAG period whose pulse lasted tau: the root
# of tau = ((ti + D)/gamma)(1 - exp(-gamma D/(ti + D))), by bisection
proc ludel::loop::lag_start {tau ti gamma} {
    set low $tau
    set high [expr {$tau * 2 + $ti}]
    while {[lag_pulse $high $ti $gamma] < $tau} {
        set high [expr {$high * 2}]
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[lag_pulse $middle $ti $gamma] < $tau} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

proc ludel::loop::lag_pulse {error ti gamma} {
    set delay [expr {$ti + $error}]
    return [expr {($delay / $gamma) * (1 - exp(-$gamma * $error / $delay))}]
}

# FLOOR
# The least gamma that brings a step's start error (a share of the new t_i)
# under the limit in the given period after the step, under the paper's LAG
# law, which settles slower than the LEAD law and the element's. The error of
# the 40th period has had 39 corrections.
proc ludel::loop::step_floor {start_error limit periods} {
    if {$start_error <= $limit} {
        return 0.0
    }
    return [expr {exp(log($start_error / $limit) / ($periods - 1)) - 1}]
}

proc ludel::loop::step_left {gamma start_error periods} {
    return [expr {$start_error / (1 + $gamma) ** ($periods - 1)}]
}

# WORST
# The entry with the largest (or least) value of a dict name -> value, as
# {name value}; the first entry wins a tie
proc ludel::loop::worst {values {sense max}} {
    if {[dict size $values] == 0} {
        ludel::fail "no values to pick the worst from"
    }
    set best ""
    dict for {name value} $values {
        if {$best eq "" || ($sense eq "max" ? $value > [lindex $best 1] : $value < [lindex $best 1])} {
            set best [list $name $value]
        }
    }
    return $best
}

# INPUTS
proc ludel::loop::paths {} {
    set root $ludel::root
    return [dict create \
        spec [file join $root specs ludel_loop.tcl] \
        delay [file join $root specs ludel_delay.tcl] \
        pump [file join $root specs ludel_pump.tcl] \
        devices [file join $root build design devices.tsv] \
        table [file join $root build design idvg.tsv] \
        figures [file join $root design cell_figures.tsv] \
        sizing [file join $root build design ludel_loop.sizing] \
        committed [file join $root design ludel_loop.sizing]]
}

proc ludel::loop::inputs {} {
    set paths [paths]
    set spec [read_spec [dict get $paths spec]]
    set delay [ludel::spec::read_delay [dict get $paths delay]]
    set pump [ludel::spec::read_pump [dict get $paths pump]]
    foreach {name other} [list delay $delay pump $pump] {
        if {[dict get $other kit] ne [dict get $spec kit]} {
            ludel::fail "[dict get $paths $name]: kit [dict get $other kit], but specs/ludel_loop.tcl has [dict get $spec kit]"
        }
    }
    set corners [ludel::spec::corners]
    set devices [read_devices [dict get $paths devices] source]
    set table [read_table [dict get $paths table] source]
    set figures [read_cell_figures [dict get $paths figures]]
    foreach {what known path} [list "extracted figures" $devices devices "Id(Vsg) table" $table table \
            "cell bench figures" $figures figures] {
        foreach corner [dict keys $corners] {
            if {![dict exists $known $corner]} {
                ludel::fail "[dict get $paths $path]: no $what at corner $corner"
            }
        }
    }
    return [dict create spec $spec delay $delay pump $pump corners $corners devices $devices \
        table $table figures $figures paths $paths]
}

# BIAS
# IBIAS at a corner, until the PTAT bias is sized: UT ln N / R scaled from
# the spec's current at tt_27 by kT/q and by the kit's res_xhigh_po at the
# corner's temperature and resistance setting.
proc ludel::loop::bias_current {kit corners corner nominal} {
    variable bias_reference
    set here [dict get $corners $corner]
    set there [dict get $corners $bias_reference]
    set ratio [expr {([dict get $here temp] + 273.15) / ([dict get $there temp] + 273.15)}]
    set r_here [resistance $kit [dict get $here res] [dict get $here temp]]
    set r_there [resistance $kit [dict get $there res] [dict get $there temp]]
    return [expr {$nominal * $ratio * $r_there / $r_here}]
}

proc ludel::loop::resistance {kit setting celsius} {
    global env
    set model [file join $env(PDK_ROOT) $kit libs.ref sky130_fd_pr spice sky130_fd_pr__res_xhigh_po__base.model.spice]
    set text [ludel::files::read_text $model "the kit's res_xhigh_po model"]
    foreach name {tc1 tc2} {
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)\\s*\$" $text -> $name]} {
            ludel::fail "$model: no value of $name"
        }
    }
    set file [dict get {nom typical high high low low} $setting]
    set corner [file join $env(PDK_ROOT) $kit libs.tech ngspice r+c res_${file}__cap_${file}__lin.spice]
    if {$setting eq "nom"} {
        set corner [file join $env(PDK_ROOT) $kit libs.tech ngspice r+c res_typical__cap_typical__lin.spice]
    }
    set text [ludel::files::read_text $corner "the kit's resistor corner"]
    if {![regexp {sky130_fd_pr__res_xhigh_po__var_mult\s*=\s*([-+0-9.eE]+)} $text -> spread]} {
        ludel::fail "$corner: no value of sky130_fd_pr__res_xhigh_po__var_mult"
    }
    set delta [expr {$celsius - 30.0}]
    return [expr {(1 + $spread) * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
}

# SWITCHED CAPACITANCE
# Gate area of every device whose gate moves: a gate on a supply, on VD or
# on the gate of a diode-connected device is held, the rest toggle once a
# period. Wiring is taken as wiring_factor times the gates.
proc ludel::loop::switched_ff {netlists} {
    variable cox_ff_um2
    variable wiring_factor
    set area 0.0
    foreach path $netlists {
        set text [string map [list "\n+" " "] [ludel::files::read_text $path "a sized netlist (run bin/ludel schematic first)"]]
        set devices {}
        set held {VDD VSS VD}
        foreach line [split $text \n] {
            if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet_01v8\S*\s+(.*)$} $line -> d g s b rest]} {
                if {![regexp {(?:^|\s)L=([0-9.eE+-]+)} $rest -> l] || ![regexp {(?:^|\s)W=([0-9.eE+-]+)} $rest -> w]} {
                    ludel::fail "$path: no W and L on the device line: $line"
                }
                lappend devices [list $g [expr {$w * $l}]]
                if {$d eq $g} {
                    lappend held $g
                }
            }
        }
        if {[llength $devices] == 0} {
            ludel::fail "$path: no devices"
        }
        foreach device $devices {
            lassign $device gate size
            if {$gate ni $held} {
                set area [expr {$area + $size}]
            }
        }
    }
    return [expr {$area * $cox_ff_um2 * $wiring_factor}]
}

# AREA
# Cell bounding boxes from the layout logs, "CELL: W um x H um"
proc ludel::loop::cell_area {cell} {
    set path [file join $ludel::root build run layout_$cell.out]
    set text [ludel::files::read_text $path "the layout log of $cell (run bin/ludel layout $cell first)"]
    if {![regexp -line "^$cell: (\[0-9.\]+) um x (\[0-9.\]+) um" $text -> width height]} {
        ludel::fail "$path: no line '$cell: W um x H um'"
    }
    return [expr {$width * $height}]
}

# DESIGN
namespace eval ludel::loop {
    variable target_corner tt_27
}

# gamma of one direction at a corner and delay: m times the pump's slope of
# that direction, kd Ca Vdd, and the local gain of the source, over Cb
proc ludel::loop::gamma_at {context corner seconds direction cb_ff} {
    dict with context {}
    set here [dict get $devices $corner]
    set ca [ludel::spec::mim_ff $ca_side $corner $kit]
    set kd [kd_at $figures $corner $seconds]
    set current [expr {$kd * $ca * 1e-15 * $vdd / $seconds}]
    set gain [table_gain [dict get $table $corner] [expr {$current / $ludel::loop::source_units}] \
        [dict get $here kappa] [dict get $here ut]]
    set slope [pump_slope $figures $corner $direction $current]
    return [expr {$m * $slope * $kd * $ca * $vdd * $gain / $cb_ff}]
}

# The delay at which each direction's gamma is taken: the geometric middle of
# the step's two t_i
proc ludel::loop::step_delay {spec direction} {
    set step [dict get $spec step]
    set other [dict get $step [expr {$direction eq "lead" ? "up" : "down"}]]
    return [expr {sqrt([dict get $step start] * $other)}]
}

proc ludel::loop::design {inputs} {
    variable target_corner
    variable source_units
    dict with inputs {}
    set path [dict get $paths spec]
    if {![dict exists $corners $target_corner]} {
        ludel::fail "signoff/ludel.limits.toml: no corner $target_corner, at which the gamma target applies"
    }
    set kit [dict get $spec kit]
    set vdd [dict get $spec vdd]
    set m [dict get $pump m]
    set ca_side [dict get $delay derived ca_side]
    set context [dict create kit $kit vdd $vdd m $m ca_side $ca_side devices $devices table $table figures $figures]

    # CB
    set target [dict get $spec gamma]
    set unit_gamma [gamma_at $context $target_corner [step_delay $spec lead] lead 1.0]
    set cb_target [expr {$unit_gamma / $target}]
    set side_max [dict get $spec cb_side_max_um]
    set unit_max [ludel::spec::mim_ff $side_max]
    set units [expr {int(ceil($cb_target / $unit_max - 1e-9))}]
    set side [ludel::spec::mim_side $path cb_side_max_um [expr {$cb_target / $units}]]
    set cb_ff [expr {$units * [ludel::spec::mim_ff $side]}]

    # FLOOR
    set step [dict get $spec step]
    dict with step {}
    set start_up [expr {($up - $start) / $up}]
    set start_down [expr {($start - $down) / $down}]
    set floor [expr {max([step_floor $start_up $limit $periods], [step_floor $start_down $limit $periods])}]

    # CORNERS
    set result {}
    set window {}
    dict for {corner setting} $corners {
        set cb_corner [expr {$units * [ludel::spec::mim_ff $side $corner $kit]}]
        set row [dict create]
        foreach direction {lead lag} {
            dict set row gamma_$direction [gamma_at $context $corner [step_delay $spec $direction] $direction $cb_corner]
            dict set window [list $corner step $direction] [dict get $row gamma_$direction]
            foreach seconds [dict get $spec points] {
                dict set window [list $corner [label $seconds] $direction] \
                    [gamma_at $context $corner $seconds $direction $cb_corner]
            }
        }
        dict set row cb_ff $cb_corner
        dict set result $corner [predict $inputs $context $corner $row]
    }

    # WINDOW
    lassign [dict get $spec window] low high
    lassign [window_failures $window $low $high $floor] failures highest lowest
    return [dict create kit $kit vdd $vdd m $m ca_side $ca_side ca_ff [ludel::spec::mim_ff $ca_side] \
        units $units side $side cb_ff $cb_ff cb_target $cb_target target $target floor $floor \
        start_up $start_up start_down $start_down window [list $low $high] highest $highest \
        lowest $lowest failures $failures corners $result area [area $spec $units $side]]
}

# Checks every gamma of a dict {corner point direction} -> gamma against the
# window [low, high) and the step floor. Returns the failures, and the largest
# and least as {where gamma}.
proc ludel::loop::window_failures {window low high floor} {
    lassign [worst $window max] where highest
    lassign [worst $window min] where_low lowest
    set failures {}
    if {$highest >= $high} {
        lappend failures "gamma [ludel::files::round4 $highest] at [join $where { }] is $high or more"
    }
    if {$lowest < $low} {
        lappend failures "gamma [ludel::files::round4 $lowest] at [join $where_low { }] is below $low, which the lock reading needs"
    }
    if {$lowest <= $floor} {
        lappend failures "gamma [ludel::files::round4 $lowest] at [join $where_low { }] is at or below the step floor [ludel::files::round4 $floor]"
    }
    return [list $failures [list $where $highest] [list $where_low $lowest]]
}

proc ludel::loop::label {seconds} {
    foreach {unit scale} {m 1e-3 u 1e-6} {
        set value [expr {$seconds / $scale}]
        if {$value >= 1 - 1e-9} {
            return "[expr {$value == round($value) ? int(round($value)) : [ludel::files::round4 $value]}]$unit"
        }
    }
    return [ludel::files::round4 $seconds]
}

# PREDICTIONS OF ONE CORNER
proc ludel::loop::predict {inputs context corner row} {
    variable source_units
    variable charge
    variable boltzmann
    variable ptat_startup
    dict with inputs {}
    dict with context {}
    set here [dict get $devices $corner]
    set kappa [dict get $here kappa]
    set ut [dict get $here ut]
    set ca [expr {[ludel::spec::mim_ff $ca_side $corner $kit] * 1e-15}]
    set cb [expr {[dict get $row cb_ff] * 1e-15}]
    set pairs [dict get $table $corner]
    set cell [dict get $figures $corner]
    set skew [expr {max([dict get $cell lead_extra_ns], [dict get $cell lag_extra_ns]) * 1e-9}]

    # LOCK AT EACH T_I
    foreach seconds [dict get $spec points] {
        set label [label $seconds]
        set kd [kd_at $figures $corner $seconds]
        set current [expr {$kd * $ca * $vdd / $seconds}]
        set unit [expr {$current / $source_units}]
        set vd [expr {$vdd - [table_vsg $pairs $unit $kappa $ut]}]
        set weak [expr {$vdd - ($ut / $kappa) * log($unit / [dict get $here i0])}]
        set leak [pump_off $figures $corner $vd]
        set q0 [expr {($current >= 1.8e-8 ? [dict get $cell q0_180n_fc] : [dict get $cell q0_1n8_fc]) * 1e-15}]
        set loop_charge [expr {$m * $kd * $ca * $vdd}]
        # Leakage off Cb over a P1 period T, I_leak T / (m kd Ca Vdd), at the
        # specification's T = 2 t_i
        set leakage [expr {2 * abs($leak) * $seconds / $loop_charge}]
        set switching [expr {abs($q0) / $loop_charge}]
        set timing [expr {$skew / $seconds}]
        dict set row vd $label $vd
        dict set row vd_weak $label $weak
        dict set row static $label [dict create leakage $leakage switching $switching skew $timing \
            total [expr {$leakage + $switching + $timing}]]
    }

    # STEPS
    set step [dict get $spec step]
    dict with step {}
    set static [static_near $row [dict get $spec points] $start]
    set errors [lead_law [dict get $row gamma_lead] [expr {$start - $up}] $periods]
    dict set row step_up [expr {abs([lindex $errors end]) / $up + $static}]
    set errors [lag_law_element [dict get $row gamma_lag] $down [expr {$start - $down}] $periods]
    dict set row step_down [expr {abs([lindex $errors end]) / $down + $static}]

    # SUPPLY
    set seconds [expr {[dict get $spec supply_at_us] * 1e-6}]
    set kd [kd_at $figures $corner $seconds]
    set current [expr {$kd * $ca * $vdd / $seconds}]
    set bias [bias_current $kit $corners $corner [expr {[dict get $spec ibias_na] * 1e-9}]]
    set root $ludel::root
    set netlists [lmap name {ludel_delay ludel_disc ludel_pump} {file join $root build spice $name.spice}]
    set switched [expr {[switched_ff $netlists] * 1e-15}]

    # The cells' currents are those of the supply bench at this corner; the
    # parts beside them are the static terms of the element and the pump and
    # an estimate of the switching, for the record.
    set terms [dict create \
        bias $bias \
        ptat [expr {2 * $bias + $ptat_startup}] \
        delay [expr {[dict get $cell idd_delay_na] * 1e-9}] \
        disc [expr {[dict get $cell idd_disc_na] * 1e-9}] \
        pump [expr {[dict get $cell idd_pump_na] * 1e-9}]]
    set parts [dict create \
        tail [expr {[dict get $delay derived tail_gain] * $current + $bias / [dict get $delay floor_units]}] \
        source_q4 [expr {2 * $current}] \
        pump_feed [expr {2 * $current}] \
        switching [expr {$switched * $vdd / (2 * $seconds)}]]
    set total 0.0
    dict for {name value} $terms {
        set total [expr {$total + $value}]
    }
    dict set row supply [dict create terms $terms parts $parts total $total bias $bias]

    # JITTER AT 100 US
    set gamma [dict get $row gamma_lead]
    set kelvin [expr {[dict get $here temp] + 273.15}]
    set shot [expr {sqrt($charge / ($ca * $vdd))}]
    set plate [expr {($kappa / $ut) * sqrt($boltzmann * $kelvin / $cb)}]
    set factor [expr {1 + $gamma / (2 - $gamma)}]
    dict set row jitter [dict create shot $shot cb $plate factor $factor \
        total [expr {sqrt(($shot ** 2 + $plate ** 2) * $factor)}]]
    return $row
}

# The static error of the spec point nearest a delay, in log t
proc ludel::loop::static_near {row points seconds} {
    set best ""
    foreach point $points {
        set distance [expr {abs(log($point / $seconds))}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $point]
        }
    }
    return [dict get $row static [label [lindex $best 1]] total]
}

# Cb units in a square-ish array on a shared bottom plate, against the cells
# beneath it with their routing
proc ludel::loop::area {spec units side} {
    variable mim_pitch_um
    variable routing_factor
    set columns [expr {int(ceil(sqrt($units)))}]
    set rows [expr {int(ceil(double($units) / $columns))}]
    set pitch [expr {$side + $mim_pitch_um}]
    set array [expr {($columns * $pitch + $mim_pitch_um) * ($rows * $pitch + $mim_pitch_um)}]
    set cells 0.0
    foreach cell {ludel_delay ludel_disc ludel_pump} {
        set cells [expr {$cells + [cell_area $cell]}]
    }
    set cells [expr {$cells * $routing_factor}]
    return [dict create array $array cells $cells columns $columns rows $rows \
        total [expr {max($array, $cells)}] limit [dict get $spec area_um2]]
}

# CELL FIGURES FROM A SIGNOFF RUN
# Reads the raw data that the delay-law, pump and discriminator benches left
# in signoff's run folder, through the same readers as their post commands.
proc ludel::loop::cell_figures_text {folder} {
    variable figure_columns
    set root $ludel::root
    set delay [ludel::spec::read_delay [file join $root specs ludel_delay.tcl]]
    set pump [ludel::spec::read_pump [file join $root specs ludel_pump.tcl]]
    set disc [ludel::spec::read_disc [file join $root specs ludel_disc.tcl]]
    set report [file join $folder report.json]
    if {![file readable $report]} {
        ludel::fail "$report: no signoff report, so the run cannot be named"
    }
    set made [clock format [file mtime $report] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

    # The commit is named only when the run followed it on a clean tree
    set run "the signoff run of $made"
    set commit [exec git -C $root rev-parse --short HEAD]
    set committed [exec git -C $root log -1 --format=%ct]
    if {[exec git -C $root status --porcelain --untracked-files=no] eq "" && [file mtime $report] > $committed} {
        append run " at commit $commit"
    }
    set lines [list "# made by bin/ludel cellfigures from the bench data of $run" \
        [join [concat $figure_columns [pump_columns]] \t]]
    set r ludel::files::round4
    foreach corner [dict keys [ludel::spec::corners]] {
        set base [file join $folder spec]
        set ca [ludel::spec::mim_ff [dict get $delay derived ca_side] $corner [dict get $delay kit]]
        set law [ludel::bench::delay_law [file join $base delay_law $corner delay_law.dat] $ca]
        set charges [ludel::bench::pump_data [file join $base pump $corner pump.dat] [dict get $pump m]]
        set widths [ludel::bench::disc_data [file join $base disc $corner disc.dat] [dict get $disc vdd]]
        set row [list $corner]
        foreach point {1u 100u 1m} {
            lappend row [$r [dict get $law $point kd]]
        }
        foreach current {180n 1.8n} {
            foreach direction {lead lag} {
                lappend row [$r [mean [lmap vd {0.4 0.9 1.4} {dict get $charges [list $current $vd] $direction slope}]]]
            }
        }
        foreach current {180n 1.8n} {
            set largest 0.0
            foreach vd {0.4 0.9 1.4} {
                foreach direction {lead lag} {
                    set largest [expr {max($largest, abs([dict get $charges [list $current $vd] $direction intercept]))}]
                }
            }
            lappend row [$r [expr {$largest * 1e15}]]
        }
        foreach vd {0.4 0.9 1.4} {
            lappend row [$r [expr {abs([dict get $charges [list 1.8n $vd] off]) * 1e12}]]
        }
        foreach name {lead_extra lag_extra} {
            if {![dict exists $widths $name]} {
                ludel::fail "[file join $base disc $corner disc.dat]: no $name"
            }
            lappend row [format %.2f [expr {[tcl::mathfunc::max {*}[dict get $widths $name]] * 1e9}]]
        }
        set supply [ludel::bench::supply_data [file join $base cells_supply $corner cells_supply.dat]]
        foreach name {delay disc pump} {
            lappend row [$r [expr {[dict get $supply $name] * 1e9}]]
        }
        foreach current {180n 1.8n} {
            foreach vd {0.4 0.9 1.4} {
                foreach direction {lead lag} {
                    lappend row [$r [dict get $charges [list $current $vd] $direction slope]]
                }
            }
        }
        lappend lines [join $row \t]
    }
    return [join $lines \n]\n
}

# Slopes of each bench point, kept beside the means for the record
proc ludel::loop::pump_columns {} {
    set columns {}
    foreach current {180n 1n8} {
        foreach vd {0v4 0v9 1v4} {
            foreach direction {lead lag} {
                lappend columns ${direction}_${current}_$vd
            }
        }
    }
    return $columns
}

proc ludel::loop::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc ludel::loop::cellfigures {} {
    set root $ludel::root
    set text [cell_figures_text [ludel::signoff_folder]]
    set path [file join $root build design cell_figures.tsv]
    ludel::files::write_atomic $path $text
    puts "cellfigures: $path ([llength [split [string trim $text] \n]] lines); bin/ludel install cellfigures copies it to design/"
}

# SIZING FILE
proc ludel::loop::sizing_text {inputs result} {
    set r ludel::files::round4
    dict with inputs {}
    set lines [list "# made by bin/ludel size ludel_loop" \
        "kit [dict get $result kit]" \
        "vdd [dict get $result vdd]" \
        "m [dict get $result m]" \
        "ca {side [dict get $result ca_side] ff [$r [dict get $result ca_ff]]}" \
        "cb {units [dict get $result units] side [dict get $result side]}" \
        "cb_ff [$r [dict get $result cb_ff]]" \
        "gamma_target [dict get $result target]" \
        "step_floor [$r [dict get $result floor]]"]
    lappend lines "devices \{"
    foreach {cell cellspec} [list ludel_delay $delay ludel_disc [ludel::spec::read_disc [file join $ludel::root specs ludel_disc.tcl]] ludel_pump $pump] {
        set sizes [dict map {role size} [dict get $cellspec devices] {list w [dict get $size w] l [dict get $size l]}]
        lappend lines "    $cell \{$sizes\}"
    }
    lappend lines "\}"
    set area [dict get $result area]
    lappend lines "area \{array [$r [dict get $area array]] cells [$r [dict get $area cells]] total [$r [dict get $area total]]\}"
    lappend lines "corners \{"
    dict for {corner row} [dict get $result corners] {
        lappend lines "    $corner \{"
        foreach key {gamma_lead gamma_lag cb_ff step_up step_down} {
            lappend lines "        $key [$r [dict get $row $key]]"
        }
        foreach key {vd vd_weak} {
            lappend lines "        $key \{[dict map {label value} [dict get $row $key] {$r $value}]\}"
        }
        set static {}
        dict for {label terms} [dict get $row static] {
            lappend static $label [dict map {name value} $terms {$r $value}]
        }
        lappend lines "        static \{$static\}"
        set supply [dict get $row supply]
        lappend lines "        supply \{total [$r [dict get $supply total]] terms \{[dict map {name value} [dict get $supply terms] {$r $value}]\}\
            parts \{[dict map {name value} [dict get $supply parts] {$r $value}]\}\}"
        lappend lines "        jitter \{[dict map {name value} [dict get $row jitter] {$r $value}]\}"
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Reads a sizing file back, with the keys the predictions table needs
proc ludel::loop::read_sizing {path} {
    set body [ludel::files::read_body $path "the loop sizing (run bin/ludel size ludel_loop first)"]
    foreach key {kit vdd m ca cb cb_ff gamma_target step_floor area corners} {
        if {![dict exists $body $key]} {
            ludel::fail "$path: $key: missing value"
        }
    }
    return $body
}

# COMMANDS
proc ludel::loop::size {cell} {
    if {$cell ne "ludel_loop"} {
        ludel::fail "no sizing for cell '$cell' (known: ludel_loop)"
    }
    set inputs [inputs]
    set result [design $inputs]
    set r ludel::files::round4
    set paths [dict get $inputs paths]

    puts "size ludel_loop from specs/ludel_loop.tcl, the extraction and design/cell_figures.tsv"
    puts [format "  %-44s %s" "Ca (the delay element's MIM)" "[$r [dict get $result ca_ff]] fF, [dict get $result ca_side] um square"]
    puts [format "  %-44s %s" "m (the pump's Q5:Q6)" [dict get $result m]]
    puts [format "  %-44s %s" "Cb for gamma [dict get $result target] (LEAD) at tt_27" \
        "[$r [expr {[dict get $result cb_target] / 1000}]] pF"]
    puts [format "  %-44s %s" "Cb as drawn" "[dict get $result units] units of [dict get $result side] um square,\
        [$r [expr {[dict get $result cb_ff] / 1000}]] pF"]
    puts [format "  %-44s %s" "step floor from the true start errors" \
        "[$r [dict get $result floor]] (start errors [format %.1f [expr {100 * [dict get $result start_up]}]] % up,\
        [format %.1f [expr {100 * [dict get $result start_down]}]] % down)"]
    lassign [dict get $result window] low high
    lassign [dict get $result lowest] where value
    puts [format "  %-44s %s" "least gamma over corners, t_i and directions" "[$r $value] at [join $where { }] (at least $low)"]
    lassign [dict get $result highest] where value
    puts [format "  %-44s %s" "largest gamma" "[$r $value] at [join $where { }] (below $high)"]
    if {[llength [dict get $result failures]] > 0} {
        ludel::fail "size ludel_loop: refused, nothing written:\n  [join [dict get $result failures] "\n  "]"
    }

    # BUDGETS
    # A budget that is not met is reported, not refused: it names the part of
    # the design that must change.
    set spec [dict get $inputs spec]
    set supplies [dict map {corner row} [dict get $result corners] {dict get $row supply total}]
    lassign [worst $supplies max] where current
    set limit [expr {[dict get $spec supply_ua] * 1e-6}]
    set margin [expr {100 * (1 - $current / $limit)}]
    set wanted [dict get $spec supply_margin_pct]
    puts [format "  %-44s %s" "supply at [dict get $spec supply_at_us] us, worst corner" \
        "[$r [expr {$current * 1e6}]] uA at $where, margin [format %.0f $margin] % to [dict get $spec supply_ua] uA\
        [expr {$margin >= $wanted ? "($wanted % wanted)" : "(SHORT of the $wanted % wanted)"}]"]
    set area [dict get $result area]
    puts [format "  %-44s %s" "area, Cb array or cells with routing" "[format %.0f [dict get $area total]] um2\
        [expr {[dict get $area total] <= [dict get $area limit] ? "(limit [dict get $area limit])" : "(OVER the limit of [dict get $area limit])"}]"]
    set text [sizing_text $inputs $result]
    ludel::files::write_atomic [dict get $paths sizing] $text
    puts "size ludel_loop: [dict get $paths sizing]"
}

# Predictions of every corner with the limit of each row beside it
proc ludel::loop::figures {} {
    set paths [paths]
    set spec [read_spec [dict get $paths spec]]
    set sizing [read_sizing [dict get $paths sizing]]
    set r ludel::files::round4
    set points [lmap seconds [dict get $spec points] {label $seconds}]
    lassign [dict get $spec window] low high
    set step [dict get $spec step]

    puts "ludel_loop predictions from [file join build design ludel_loop.sizing]"
    puts "  Ca [$r [dict get $sizing ca ff]] fF, Cb [dict get $sizing cb units] x [dict get $sizing cb side] um\
        ([$r [expr {[dict get $sizing cb_ff] / 1000}]] pF), m [dict get $sizing m]"
    set rows [list \
        [list "gamma, LEAD (row 2b)" "$low to $high" gamma_lead 1 ""] \
        [list "gamma, LAG" "$low to $high" gamma_lag 1 ""]]
    foreach point $points {
        lappend rows [list "V_D in lock at $point" "" [list vd $point] 1 V]
    }
    foreach point $points {
        lappend rows [list "static lock error at $point (row 1)" "[dict get $spec lock_error_pct] % max" \
            [list static $point total] 100 %]
    }
    set from [label [dict get $step start]]
    lappend rows [list "error 40 periods after $from -> [label [dict get $step up]] (row 3)" \
        "[dict get $spec step_error_pct] % max" step_up 100 %]
    lappend rows [list "error 40 periods after $from -> [label [dict get $step down]] (row 3)" \
        "[dict get $spec step_error_pct] % max" step_down 100 %]
    lappend rows [list "supply current at [dict get $spec supply_at_us] us (row 5)" "[dict get $spec supply_ua] uA max" \
        {supply total} 1e6 uA]
    lappend rows [list "delay jitter, shot and Cb terms (row 4)" "[dict get $spec jitter_pct] % max" \
        {jitter total} 100 %]

    set corners [dict keys [dict get $sizing corners]]
    puts ""
    puts [format "  %-52s %-12s %s" row limit [join [lmap corner $corners {format %8s $corner}] ""]]
    foreach row $rows {
        lassign $row name limit key scale unit
        set values {}
        foreach corner $corners {
            set value [dict get $sizing corners $corner {*}$key]
            lappend values [format %8s [$r [expr {$value * $scale}]]]
        }
        puts [format "  %-52s %-12s %s" "$name[expr {$unit eq "" ? "" : " ($unit)"}]" $limit [join $values ""]]
    }
    set area [dict get $sizing area]
    puts [format "  %-52s %-12s %8s" "area (row 6, um2): Cb array [format %.0f [dict get $area array]], cells [format %.0f [dict get $area cells]]" \
        "[dict get $spec area_um2] max" [format %.0f [dict get $area total]]]
    if {[file exists [file join $ludel::root build run layout_ludel_loop.out]]} {
        puts [format "  %-52s %-12s %8s" "area as drawn (um2, Magic's bounding box)" \
            "[dict get $spec area_um2] max" [format %.0f [cell_area ludel_loop]]]
    } else {
        puts [format "  %-52s %-12s %8s" "area as drawn (um2)" "[dict get $spec area_um2] max" "not drawn"]
    }
}

proc ludel::loop::install_figures {} {
    set built [file join $ludel::root build design cell_figures.tsv]
    if {![file exists $built]} {
        ludel::fail "$built: not built; run bin/ludel cellfigures first"
    }
    file copy -force $built [file join $ludel::root design cell_figures.tsv]
    puts "install cellfigures: [file join design cell_figures.tsv]"
}

# CHECK OF THE PREDICTIONS
# A schematic-level run of the loop at tt_27: a step of t_i up and one down
# from the start, and a lock at the middle spec point started 10 % long. Each
# direction's fitted gamma and t_d of the first periods after each step must
# lie within 10 % of the prediction, and the lock V_D within 20 mV.
namespace eval ludel::loop {
    variable check_band 0.10
    variable check_periods 10
    variable check_vd_band 0.020
    variable check_settle 2
    variable lock_point 1e-4
    variable lock_periods 10
    variable lock_start 1.1
}

# kd of the element's schematic at the target corner: the delay-law deck
# with the model files of the loop runs and the sized netlist. The extracted
# element's kd is larger by the wiring that couples X into V_I, so the
# predictions that a schematic-level run is held against take this kd. The
# deck's 90 % duty run is also read: on the first element it showed ARM
# rising at P1's falling edge, a race of the master's arming.
proc ludel::loop::schematic_kd {inputs} {
    variable target_corner
    set root $ludel::root
    dict with inputs {}
    set kit [dict get $spec kit]
    set run [file join $root build run check_delay_law]
    file delete -force $run
    file mkdir $run
    set body [lrange [split [ludel::files::read_text [file join $root benches delay_law.sp] "the delay-law deck"] \n] 1 end]
    set netlist [file join $root build spice ludel_delay.spice]
    if {![file readable $netlist]} {
        ludel::fail "$netlist: no netlist; run bin/ludel schematic ludel_delay first"
    }
    set temp [dict get $corners $target_corner temp]
    set lines [list "delay law of the ludel_delay schematic at $target_corner" {*}[ludel::loopsim::model_lines $kit] \
        ".option seed=1 reltol=1e-4" ".temp $temp" ".param vdd=[dict get $spec vdd]" ".include $netlist" {*}$body]
    ludel::files::write_atomic [file join $run delay_law.sp] [join $lines \n]\n
    ludel::progress "check ludel_loop: kd of the element's schematic at $target_corner"
    # The delay-law deck is the signoff bench's, whose own control script sets
    # its steps; it has no count limit of its own, and ngspice bounds its
    # iterations as it does the loop's (ludel::loopsim::simulate).
    ludel::loopsim::simulate $run [file join $run delay_law.sp]
    set ca [ludel::spec::mim_ff [dict get $delay derived ca_side] $target_corner $kit]
    set law [ludel::bench::delay_law [file join $run delay_law.dat] $ca]
    return [dict create kd [dict create kd_1u [dict get $law 1u kd] kd_100u [dict get $law 100u kd] \
        kd_1m [dict get $law 1m kd]] single_fire [dict get $law duty90 single_fire]]
}

# V_D of a delay at a corner, from the table
proc ludel::loop::vd_for {inputs corner seconds} {
    variable source_units
    dict with inputs {}
    set here [dict get $devices $corner]
    set kit [dict get $spec kit]
    set vdd [dict get $spec vdd]
    set ca [expr {[ludel::spec::mim_ff [dict get $delay derived ca_side] $corner $kit] * 1e-15}]
    set current [expr {[kd_at $figures $corner $seconds] * $ca * $vdd / $seconds}]
    return [expr {$vdd - [table_vsg [dict get $table $corner] [expr {$current / $source_units}] \
        [dict get $here kappa] [dict get $here ut]]}]
}

# Compares one simulated step with its prediction; returns rows of
# {name predicted simulated band pass}
proc ludel::loop::check_step {direction gamma simulated start ti} {
    variable check_band
    variable check_periods
    set errors [lmap td [lrange $simulated 0 [expr {$check_periods - 1}]] {expr {$td - $ti}}]
    if {[llength $errors] < $check_periods} {
        ludel::fail "the $direction step ran [llength $errors] periods after the step, not $check_periods"
    }
    set fitted [expr {$direction eq "lead" ? [fit_lead $errors] : [fit_lag $errors $ti]}]
    set rows {}
    lappend rows [list "gamma, $direction" $gamma $fitted [within $fitted $gamma $check_band]]
    set predicted [predict_step $gamma $ti [expr {$start - $ti}] $check_periods]
    set worst {0 0 0 -1}
    set n -1
    foreach error $errors expected $predicted {
        incr n
        set td [expr {$ti + $error}]
        set wanted [expr {$ti + $expected}]
        set share [expr {abs($td - $wanted) / $wanted}]
        if {$share > [lindex $worst 3]} {
            set worst [list $n $wanted $td $share]
        }
    }
    lassign $worst n wanted td share
    lappend rows [list "t_d, $direction, worst of periods 0 to [expr {$check_periods - 1}] (period $n, us)" \
        [expr {$wanted * 1e6}] [expr {$td * 1e6}] [expr {$share <= $check_band}]]
    return [list $fitted $rows]
}

proc ludel::loop::within {value target band} {
    return [expr {abs($value - $target) <= $band * abs($target)}]
}

proc ludel::loop::check {cell} {
    variable target_corner
    variable check_settle
    variable check_periods
    variable check_vd_band
    variable lock_point
    variable lock_periods
    variable lock_start
    if {$cell ne "ludel_loop"} {
        ludel::fail "no prediction check for cell '$cell' (known: ludel_loop)"
    }
    set inputs [inputs]
    set paths [dict get $inputs paths]
    set sizing [read_sizing [dict get $paths sizing]]
    set spec [dict get $inputs spec]
    set step [dict get $spec step]
    # Each step runs the periods that its rows read and no more: the gamma fit
    # and the t_d comparison take the first check_periods after the step.
    set periods $check_periods
    set corner [dict get $sizing corners $target_corner]
    set start [dict get $step start]

    # PREDICTIONS FOR THE SCHEMATIC
    set law [schematic_kd $inputs]
    set kd [dict get $law kd]
    set schematic $inputs
    dict for {key value} $kd {
        dict set schematic figures $target_corner $key $value
    }
    set context [dict create kit [dict get $sizing kit] vdd [dict get $sizing vdd] m [dict get $sizing m] \
        ca_side [dict get $sizing ca side] devices [dict get $inputs devices] table [dict get $inputs table] \
        figures [dict get $schematic figures]]
    set cb [dict get $corner cb_ff]
    set predicted [dict create]
    foreach direction {lead lag} {
        dict set predicted gamma_$direction [gamma_at $context $target_corner [step_delay $spec $direction] $direction $cb]
    }
    dict set predicted vd [vd_for $schematic $target_corner $lock_point]

    # RUNS
    # The runs go in stages of as many as there are cores, the steps first,
    # and the check stops at the first stage that fails: its verdict is then
    # decided.
    set start_vd [vd_for $schematic $target_corner $start]
    set lock_vd [vd_for $schematic $target_corner [expr {$lock_start * $lock_point}]]
    set options {}
    set jobs [dict create]
    foreach direction {lead lag} other {up down} {
        dict set jobs $direction [list step_$other [list $start [dict get $step $other]] \
            [list $check_settle $periods] $start_vd $options]
    }
    dict set jobs lock [list lock [list $lock_point] [list $lock_periods] $lock_vd $options]
    set cores [ludel::extract::cores]
    set stages [expr {$cores >= 3 ? {{lead lag lock}} : $cores == 2 ? {{lead lag} lock} : {lead lag lock}}]
    ludel::progress "check ludel_loop: steps from [label $start] to [label [dict get $step up]] and\
        [label [dict get $step down]] ($check_settle + $periods periods), lock at [label $lock_point] from\
        V_D for $lock_start t_i ($lock_periods periods), in [llength $stages] stage(s)"

    set rows [list [list "delay law, 90 % duty: one DP1 and ARM at each P1 edge (1)" 1 \
        [dict get $law single_fire] [expr {[dict get $law single_fire] == 1}]]]
    set runs [dict create]
    set left {}
    foreach stage $stages {
        if {[lsearch -index 3 $rows 0] >= 0} {
            lappend left {*}$stage
            continue
        }
        set results [ludel::loopsim::run_all [lmap name $stage {dict get $jobs $name}]]
        foreach name $stage {
            set run [dict get $results [lindex [dict get $jobs $name] 0]]
            dict set runs $name $run
            if {$name eq "lock"} {
                set lock_simulated [mean [lrange [dict get $run vd] end-1 end]]
                set lock_wanted [dict get $predicted vd]
                set lock_error [expr {([mean [lrange [dict get $run td] end-1 end]] - $lock_point) / $lock_point}]
                lappend rows [list "V_D in lock at [label $lock_point] (V)" $lock_wanted $lock_simulated \
                    [expr {abs($lock_simulated - $lock_wanted) <= $check_vd_band}]]
                continue
            }
            set other [expr {$name eq "lead" ? "up" : "down"}]
            set after [lrange [dict get $run td] $check_settle end]
            lassign [check_step $name [dict get $predicted gamma_$name] $after $start [dict get $step $other]] \
                fitted lines
            lappend rows {*}$lines
        }
    }

    # REPORT
    set r ludel::files::round4
    puts "check ludel_loop at $target_corner, schematic level, 50 nA into IBIAS"
    puts "  kd of the element's schematic at 1u, 100u, 1m: [join [lmap {key value} $kd {$r $value}] {, }]\
        (extracted: [join [lmap key {kd_1u kd_100u kd_1m} {$r [dict get $inputs figures $target_corner $key]}] {, }])"
    puts "  sizing's gamma at $target_corner with the extracted kd: LEAD [$r [dict get $corner gamma_lead]],\
        LAG [$r [dict get $corner gamma_lag]]"
    puts [format "  %-56s %10s %10s  %s" quantity predicted simulated result]
    set failed {}
    foreach row $rows {
        lassign $row name value measured pass
        puts [format "  %-56s %10s %10s  %s" $name [$r $value] [$r $measured] [expr {$pass ? "pass" : "FAIL"}]]
        if {!$pass} {
            lappend failed $name
        }
    }
    if {[dict exists $runs lock]} {
        puts "  lock V_D [format %.4f $lock_simulated] V against [format %.4f $lock_wanted] V predicted,\
            [format %.1f [expr {1000 * ($lock_simulated - $lock_wanted)}]] mV apart (band [expr {round(1000 * $check_vd_band)}] mV)"
        puts "  lock error at [label $lock_point] over the last two periods: [format %.2f [expr {100 * $lock_error}]] %"
    }
    if {[llength $left] > 0} {
        puts "  not run, as the check had already failed: [join $left {, }]"
    }
    set total 0.0
    set load 0.0
    set count 0
    set reused 0
    dict for {name run} $runs {
        if {[dict exists $run reused]} {
            incr reused
        }
        set total [expr {$total + [dict get $run seconds]}]
        set load [expr {$load + [dict get $run load_seconds]}]
        incr count [dict get $run periods]
    }
    puts "  ngspice: $count periods in [format %.1f $total] s,\
        [format %.3f [expr {$total / $count}]] s a period with the model load,\
        [format %.3f [expr {($total - $load) / $count}]] s without[expr {$reused ? ", $reused run(s) taken from an earlier identical run" : ""}]"
    if {[llength $failed] > 0} {
        ludel::fail "check ludel_loop: the prediction check failed on: [join $failed {; }]"
    }
    puts "check ludel_loop: predictions hold at $target_corner"
}

proc ludel::loop::install_sizing {} {
    set paths [paths]
    if {![file exists [dict get $paths sizing]]} {
        ludel::fail "[dict get $paths sizing]: not built; run bin/ludel size ludel_loop first"
    }
    file copy -force [dict get $paths sizing] [dict get $paths committed]
    puts "install ludel_loop: [file join design ludel_loop.sizing]"
}
