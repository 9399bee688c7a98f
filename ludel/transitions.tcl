namespace eval ludel::transitions {
    variable cells {ludel_delay ludel_disc ludel_pump ludel_loop}
    # The hierarchical and the flat form of each cell's instance in a node name
    variable marks {ludel_delay {xdelay. xdelay_} ludel_disc {xdisc. xdisc_} ludel_pump {xpump. xpump_}}
    # Nodes of the bench and the time, which are not counted
    variable bench_nodes {time vdd vss p1 p2}
    variable band_default 0.1
    variable progress_bytes 10e6
}

# NAMES
# A vector's name lower-cased, without ngspice's v( and )
proc ludel::transitions::plain {name} {
    set name [string tolower $name]
    regexp {^v\((.*)\)$} $name -> name
    return $name
}

proc ludel::transitions::cell_of {name} {
    variable marks
    set name [plain $name]
    dict for {cell forms} $marks {
        foreach form $forms {
            if {[string first $form $name] >= 0} {
                return $cell
            }
        }
    }
    return ludel_loop
}

# A vector that holds a current: by its type, or by ngspice's names i(...)
# and ...#branch
proc ludel::transitions::is_current {name type} {
    set name [string tolower $name]
    return [expr {[string tolower $type] eq "current" || [string match i(*) $name]
        || [string match *#branch $name]}]
}

# A node voltage of the loop: not the time, a supply, a bench input, a
# device model's internal node or a current
proc ludel::transitions::is_counted {name type} {
    variable bench_nodes
    if {[is_current $name $type] || [string tolower $type] ne "voltage"} {
        return 0
    }
    set name [plain $name]
    return [expr {$name ni $bench_nodes && [string first # $name] < 0}]
}

# READING A RAW FILE
# ngspice's raw file: a text header, then Binary: (each point one
# little-endian double a variable) or Values: (each point its index, then
# one number a variable). Only the first plot is read. Returns a dict of
# names, types, points and data, where data holds the values as doubles,
# point after point, as the binary section does.
proc ludel::transitions::read_raw {path} {
    variable progress_bytes
    if {![file exists $path]} {
        ludel::fail "$path: no such raw file"
    }
    if {![file readable $path]} {
        ludel::fail "$path: cannot read the raw file"
    }
    set size [file size $path]
    set began [clock milliseconds]
    if {$size > $progress_bytes} {
        ludel::progress "transitions: reading $path ([format %.0f [expr {$size / 1e6}]] MB)"
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    try {
        lassign [read_header $path $channel] fields variables section
        set count [header_count $path $fields "No. Variables" 1]
        set points [header_count $path $fields "No. Points" 0]
        if {![dict exists $fields Flags]} {
            ludel::fail "$path: no 'Flags' line in the header"
        }
        set flags [string tolower [dict get $fields Flags]]
        if {"complex" in $flags} {
            ludel::fail "$path: a complex plot (Flags: [dict get $fields Flags]); only real plots are read"
        }
        if {"real" ni $flags} {
            ludel::fail "$path: Flags '[dict get $fields Flags]' do not say real"
        }
        if {[llength $variables] != $count} {
            ludel::fail "$path: No. Variables says $count, the Variables list holds [llength $variables]"
        }
        set names {}
        set types {}
        foreach variable $variables {
            lassign $variable number index name type
            if {$index ne [llength $names]} {
                ludel::fail "$path: header line $number: variable [llength $names] expected, found '$index'"
            }
            lappend names $name
            lappend types $type
        }
        if {$section eq "Binary:"} {
            set data [read_binary $path $channel $count $points]
        } else {
            set data [read_values $path $channel $names $points]
        }
    } finally {
        close $channel
    }
    if {$size > $progress_bytes} {
        ludel::progress "transitions: read $points points of $count vectors in\
            [format %.1f [expr {([clock milliseconds] - $began) / 1000.0}]] s"
    }
    return [dict create names $names types $types points $points data $data]
}

# The header up to Binary: or Values:: returns {fields variables section},
# where variables are {line index name type}
proc ludel::transitions::read_header {path channel} {
    set fields {}
    set variables {}
    set listing 0
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trimright $line \r]
        if {$line in {Binary: Values:}} {
            if {!$listing} {
                ludel::fail "$path: no 'Variables' line in the header"
            }
            return [list $fields $variables $line]
        }
        if {$listing && [regexp {^\s+(\S+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
            lappend variables [list $number $index $name $type]
        } elseif {[regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            if {$key eq "Variables"} {
                set listing 1
            } else {
                dict set fields $key [string trim $value]
            }
        } elseif {[string trim $line] ne ""} {
            ludel::fail "$path: header line $number is neither a field nor a variable: [string range $line 0 79]"
        }
    }
    ludel::fail "$path: no 'Binary:' or 'Values:' line after the header"
}

# A whole number of a header field, LEAST or more
proc ludel::transitions::header_count {path fields key least} {
    if {![dict exists $fields $key]} {
        ludel::fail "$path: no '$key' line in the header"
    }
    set value [dict get $fields $key]
    if {![string is integer -strict $value] || $value < $least} {
        ludel::fail "$path: $key '$value' is not a whole number of $least or more"
    }
    return $value
}

proc ludel::transitions::read_binary {path channel count points} {
    set bytes [expr {8 * $count * $points}]
    set data [read $channel $bytes]
    set length [string length $data]
    if {$length < $bytes} {
        ludel::fail "$path: No. Points says $points points of $count vectors ($bytes bytes), the data holds\
            $length bytes ([expr {$length / (8 * $count)}] whole points)"
    }
    return $data
}

# Each point is its index, then a number for each of NAMES, across one or
# more lines; the numbers are packed as doubles like the binary section.
proc ludel::transitions::read_values {path channel names points} {
    set count [llength $names]
    set data {}
    set point 0
    set values {}
    set index_next 1
    while {$point < $points && [gets $channel line] >= 0} {
        foreach word [regexp -all -inline {\S+} $line] {
            if {$point >= $points} {
                break
            }
            if {$index_next} {
                if {![string is integer -strict $word] || $word != $point} {
                    ludel::fail "$path: point $point expected in the values, found '$word'"
                }
                set index_next 0
                continue
            }
            if {![ludel::files::is_number $word]} {
                ludel::fail "$path: point $point: the value '$word' of [lindex $names [llength $values]] is not a number"
            }
            lappend values $word
            if {[llength $values] == $count} {
                append data [binary format q* $values]
                set values {}
                set index_next 1
                incr point
            }
        }
    }
    if {$point < $points} {
        ludel::fail "$path: No. Points says $points points, the values hold $point whole points"
    }
    return $data
}

# The index of the voltage vector whose plain name is WANTED
proc ludel::transitions::find_vector {path raw wanted} {
    set found [lsearch -all [lmap name [dict get $raw names] type [dict get $raw types] {
        expr {[plain $name] eq $wanted && ($wanted eq "time" || [string tolower $type] eq "voltage")}
    }] 1]
    if {[llength $found] == 0} {
        ludel::fail "$path: no '$wanted' vector"
    }
    if {[llength $found] > 1} {
        ludel::fail "$path: [llength $found] vectors named '$wanted'"
    }
    return [lindex $found 0]
}

# A vector's value at a point
proc ludel::transitions::value_at {raw index point} {
    set count [llength [dict get $raw names]]
    binary scan [dict get $raw data] @[expr {8 * ($count * $point + $index)}]q value
    return $value
}

# PERIODS
# The rising crossings of VDD/2 by v(p1), each {point time}: the first point
# at or above half the vdd node after a point below it, and the time
# interpolated between the two
proc ludel::transitions::crossings {path raw} {
    set time_index [find_vector $path $raw time]
    set p1_index [find_vector $path $raw p1]
    set vdd_index [find_vector $path $raw vdd]
    set count [llength [dict get $raw names]]
    set data [dict get $raw data]
    set crossings {}
    set before {}
    for {set point 0} {$point < [dict get $raw points]} {incr point} {
        set base [expr {8 * $count * $point}]
        binary scan $data @[expr {$base + 8 * $time_index}]q@[expr {$base + 8 * $p1_index}]q@[expr {$base + 8 * $vdd_index}]q \
            time p1 vdd
        set distance [expr {$p1 - $vdd / 2.0}]
        if {$distance != $distance || $time != $time} {
            ludel::fail "$path: point $point: a value of time, p1 or vdd is not a number"
        }
        if {$before ne "" && [lindex $before 1] < 0 && $distance >= 0} {
            lassign $before time_before distance_before
            lappend crossings [list $point [expr {$time_before
                + ($time - $time_before) * -$distance_before / ($distance - $distance_before)}]]
        }
        set before [list $time $distance]
    }
    return $crossings
}

# COUNTING
# A node's transition completes at the point where it passes above VDD (0.5
# + band) after it last lay below VDD (0.5 - band), or the other way. Every
# point from the start of the run sets the nodes' states, so a node that
# sits inside the band at the window's start keeps the side it came from.
# Transitions that complete at points FIRST to LAST - 1 are counted. Returns
# the count of each vector.
proc ludel::transitions::count {path raw first last vdd band} {
    set count [llength [dict get $raw names]]
    set data [dict get $raw data]
    set width [expr {8 * $count}]
    set low [expr {$vdd * (0.5 - $band)}]
    set high [expr {$vdd * (0.5 + $band)}]
    # Levels: 0 below the band, 2 above it, 1 inside it or not yet outside,
    # 3 not a number (NaN fails every comparison)
    set states [lrepeat $count 1]
    set counts [lrepeat $count 0]
    set previous {}
    for {set point 0} {$point < [dict get $raw points]} {incr point} {
        binary scan $data @[expr {$point * $width}]q$count row
        set levels [lmap value $row {
            expr {$value > $high ? 2 : $value < $low ? 0 : $value == $value ? 1 : 3}
        }]
        # A point with the levels of the one before changes no state
        if {$levels eq $previous} {
            continue
        }
        set previous $levels
        set index -1
        foreach level $levels state $states {
            incr index
            if {$level == 1 || $level == $state} {
                continue
            }
            if {$level == 3} {
                ludel::fail "$path: point $point: the value of [lindex [dict get $raw names] $index] is not a number"
            }
            if {$state != 1 && $point >= $first && $point < $last} {
                lset counts $index [expr {[lindex $counts $index] + 1}]
            }
            lset states $index $level
        }
    }
    return $counts
}

# OPTIONS
proc ludel::transitions::options {words} {
    variable band_default
    set options [dict create period "" band $band_default]
    if {[llength $words] % 2} {
        ludel::fail "transitions: option '[lindex $words end]' has no value"
    }
    foreach {option value} $words {
        switch -- $option {
            -period {
                if {![string is integer -strict $value] || $value < 1} {
                    ludel::fail "transitions: -period '$value' is not a whole number of 1 or more"
                }
            }
            -band {
                if {![ludel::files::is_number $value] || $value <= 0 || $value >= 0.5} {
                    ludel::fail "transitions: -band '$value' is not a fraction of VDD above 0 and below 0.5"
                }
            }
            default {
                ludel::fail "transitions: unknown option '$option' (known: -period, -band)"
            }
        }
        dict set options [string range $option 1 end] $value
    }
    return $options
}

# REPORT
# The lines of bin/ludel transitions RAW ?-period K? ?-band B?
proc ludel::transitions::report {path args} {
    variable cells
    set options [options $args]
    set raw [read_raw $path]
    set crossings [crossings $path $raw]
    set windows [expr {[llength $crossings] - 1}]
    if {$windows < 1} {
        ludel::fail "$path: no complete period: v(p1) rises through VDD/2 [llength $crossings] time(s), a period needs 2"
    }
    set period [dict get $options period]
    if {$period eq ""} {
        set period $windows
    } elseif {$period > $windows} {
        ludel::fail "transitions: -period $period is out of range: $path holds $windows complete periods"
    }
    lassign [lindex $crossings $period-1] first start
    lassign [lindex $crossings $period] last end
    set vdd [value_at $raw [find_vector $path $raw vdd] $first]
    if {$vdd <= 0} {
        ludel::fail "$path: vdd is $vdd V at the start of period $period"
    }
    set band [dict get $options band]
    set counts [count $path $raw $first $last $vdd $band]

    set rows {}
    foreach name [dict get $raw names] type [dict get $raw types] number $counts {
        if {[is_counted $name $type]} {
            lappend rows [list [lsearch $cells [cell_of $name]] [plain $name] $number]
        }
    }
    # lsort is stable: by name, then by count, then by cell
    set rows [lsort -index 1 $rows]
    set rows [lsort -integer -decreasing -index 2 $rows]
    set rows [lsort -integer -index 0 $rows]
    set lines [list [format "period %d from %.9g to %.9g s, vdd %.6g V, band %g" $period $start $end $vdd $band]]
    set total 0
    set switched 0
    foreach cell $cells {
        set cell_total 0
        set cell_nodes 0
        foreach row $rows {
            lassign $row position name number
            if {[lindex $cells $position] eq $cell && $number > 0} {
                incr cell_total $number
                incr cell_nodes
            }
        }
        lappend lines "cell $cell transitions $cell_total nodes $cell_nodes"
        incr total $cell_total
        incr switched $cell_nodes
    }
    foreach row $rows {
        lassign $row position name number
        if {$number > 0} {
            lappend lines "node [lindex $cells $position] $name $number"
        }
    }
    set timepoints [expr {$last - $first}]
    set each [expr {$total > 0 ? [format %.1f [expr {double($timepoints) / $total}]] : "-"}]
    lappend lines "total transitions $total nodes $switched timepoints $timepoints timepoints_a_transition $each"
    return $lines
}

proc ludel::transitions::command {path args} {
    puts [join [report $path {*}$args] \n]
}
