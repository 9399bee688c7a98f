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
    set tail_units [tail_units]
    set measured [measured_kd]

    puts "$cell design figures from specs/$cell.tcl"
    row "Ca (MIM [dict get $spec derived ca_side] um square)" $ca fF
    row "C1 (MIM [dict get $spec derived c1_side] um square)" $c1 fF
    row "V_I swing Ca Vdd / (Ca + C1)" [expr {$ca * $vdd / ($ca + $c1)}] V
    row "current source W/L ($units units)" [expr {$units * [dict get $source w] / [dict get $source l]}] ""
    row "first-stage tail ($tail_units units of IBIAS)" [expr {$tail_units * [dict get $spec ibias_na]}] nA
    puts ""
    puts [format "  %-8s %14s %12s %26s" t_d "I_in predicted" "kd predicted" "kd signed off (min..max)"]
    foreach {label seconds} $points {
        set current [expr {$ca * 1e-15 * $vdd / $seconds}]
        set range [expr {[dict exists $measured $label] ? [dict get $measured $label] : "no run"}]
        puts [format "  %-8s %11s nA %12s %26s" $label [ludel::files::round4 [expr {$current * 1e9}]] 1 $range]
    }
    puts "  kd = t_d I_Q4 / (Ca Vdd), with Ca at each corner's MIM setting"
}

proc ludel::delay::row {label value unit} {
    puts [format "  %-44s %10s %s" $label [ludel::files::round4 $value] $unit]
}

# Number of tail units on the first stage, read from the sized netlist
proc ludel::delay::tail_units {} {
    set path [file join $ludel::root build spice ludel_delay.spice]
    set text [ludel::files::read_text $path "the sized netlist (run bin/ludel schematic ludel_delay first)"]
    return [llength [regexp -all -inline -line {^XTAIL\d+ } $text]]
}

# kd of each point over all corners, from signoff's values of the last run
proc ludel::delay::measured_kd {} {
    variable points
    set path [file join $ludel::root build signoff ludel spec values.csv]
    if {![file readable $path]} {
        return {}
    }
    set lines [lrange [split [string trim [ludel::files::read_text $path]] \n] 1 end]
    set values {}
    foreach line $lines {
        lassign [split $line ,] row where value
        if {$row eq "delay_law"} {
            dict lappend values $where $value
        }
    }
    set result {}
    dict for {where list} $values {
        if {[llength $list] != [dict size $points]} {
            ludel::fail "$path: $where has [llength $list] kd values, not one for each of [dict keys $points]"
        }
        foreach value $list {label seconds} $points {
            dict lappend result $label $value
        }
    }
    dict for {label list} $result {
        set sorted [lsort -real $list]
        dict set result $label "[lindex $sorted 0]..[lindex $sorted end] ([llength $list] corners)"
    }
    return $result
}
