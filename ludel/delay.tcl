namespace eval ludel::delay {
    variable points {1u 1e-6 100u 1e-4 1m 1e-3}
}

# DESIGN FIGURES
# Printed from the spec, with the signed-off figures beside them where a
# signoff run has left its values.
proc ludel::delay::figures {cell} {
    variable points
    if {$cell ne "ludel_delay"} {
        ludel::fail "no design figures for cell '$cell' (known: ludel_delay)"
    }
    set path [file join $ludel::root specs $cell.tcl]
    set spec [ludel::spec::read_delay $path]
    set vdd [dict get $spec vdd]
    set ca [dict get $spec derived ca_ff]
    set c1 [dict get $spec derived c1_ff]
    set source [dict get $spec devices source]
    set units $ludel::spec::source_units
    set counts [tail_units]
    dict with counts {}
    set gain [expr {double($copies) / $units * $tail / $diode}]
    set floor [expr {[dict get $spec ibias_na] / double($stack)}]
    set measured [measured_kd]

    puts "$cell design figures from specs/$cell.tcl"
    row "Ca (MIM [dict get $spec derived ca_side] um square)" $ca fF
    row "C1 (MIM [dict get $spec derived c1_side] um square)" $c1 fF
    row "V_I swing Ca Vdd / (Ca + C1)" [expr {$ca * $vdd / ($ca + $c1)}] V
    row "current source W/L ($units units)" [expr {$units * [dict get $source w] / [dict get $source l]}] ""
    row "copy of I_in ($copies end units of the group)" [expr {double($copies) / $units}] "x I_in"
    row "first-stage tail ($tail units over $diode diode)" $gain "x I_in"
    row "tail floor (IBIAS over $stack in series)" $floor nA
    puts ""
    puts [format "  %-8s %14s %14s %12s %26s" t_d "I_in predicted" "tail predicted" "kd predicted" "kd signed off (min..max)"]
    foreach {label seconds} $points {
        set current [expr {$ca * 1e-15 * $vdd / $seconds * 1e9}]
        set range [expr {[dict exists $measured $label] ? [dict get $measured $label] : "no run"}]
        puts [format "  %-8s %11s nA %11s nA %12s %26s" $label [ludel::files::round4 $current] \
            [ludel::files::round4 [expr {$gain * $current + $floor}]] 1 $range]
    }
    puts "  kd = t_d I_Q4 / (Ca Vdd), with Ca at each corner's MIM setting"
}

proc ludel::delay::row {label value unit} {
    puts [format "  %-44s %10s %s" $label [ludel::files::round4 $value] $unit]
}

# Unit counts of the first stage's tail, read from the sized netlist: the copy
# units of the source group, the tail, its diode and the floor stack
proc ludel::delay::tail_units {} {
    set path [file join $ludel::root build spice ludel_delay.spice]
    set text [ludel::files::read_text $path "the sized netlist (run bin/ludel schematic ludel_delay first)"]
    set counts {}
    foreach {key prefix} {copies XTC tail XTAIL diode XTD stack XTF} {
        set count [llength [regexp -all -inline -line "^$prefix\\d+ " $text]]
        if {$count == 0} {
            ludel::fail "$path: no $prefix instances in the first stage's tail"
        }
        dict set counts $key $count
    }
    return $counts
}

# kd of each point over all corners, from the post logs of signoff's last run.
# values.csv keeps only the distinct values of a row at a corner, so two points
# with the same kd would merge there.
proc ludel::delay::measured_kd {} {
    variable points
    set folder [file join [ludel::signoff_folder] spec delay_law]
    set result {}
    foreach path [lsort [glob -nocomplain -directory $folder */post.log]] {
        set values [lmap {line value} [regexp -all -inline -line {^kd = (\S+)$} [ludel::files::read_text $path]] {
            set value
        }]
        if {[llength $values] != [dict size $points]} {
            ludel::fail "$path: [llength $values] kd values, not one for each of [dict keys $points]"
        }
        foreach value $values {label seconds} $points {
            if {![ludel::files::is_number $value]} {
                ludel::fail "$path: kd '$value' is not a number"
            }
            dict lappend result $label $value
        }
    }
    dict for {label list} $result {
        set sorted [lsort -real $list]
        dict set result $label "[lindex $sorted 0]..[lindex $sorted end] ([llength $list] corners)"
    }
    return $result
}
