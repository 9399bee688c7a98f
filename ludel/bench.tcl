namespace eval ludel::bench {
    variable delay_points {1u 100u 1m}
    variable delay_keys {vdd vd p1_rise p1_fall dp1_rise iq4}
    variable duty_keys {rises p1_first p1_second dp1_first dp1_second arm_first arm_second}
    variable arm_window 100e-9
}

# DELAY LAW
# Reads the lines that benches/delay_law.sp writes, one per point, and returns
# a dict point -> {kd fires_late td} with kd = t_d I_Q4 / (Ca Vdd), and
# duty90 -> {rises first second single_fire} from two P1 periods at 90 % duty.
proc ludel::bench::delay_law {path ca_ff} {
    variable delay_points
    variable delay_keys
    set result {}
    foreach record [ludel::files::read_records $path "the delay-law data"] {
        lassign $record number line words
        if {[lindex $words 0] eq "duty90"} {
            if {[dict exists $result duty90]} {
                ludel::fail "$path:$number: duty90 given twice"
            }
            dict set result duty90 [duty_line $path $number $line $words]
            continue
        }
        if {[lindex $words 0] ne "point" || [llength $words] != 2 + 2 * [llength $delay_keys]} {
            ludel::fail "$path:$number: not a point line: $line"
        }
        set point [lindex $words 1]
        if {$point ni $delay_points} {
            ludel::fail "$path:$number: unknown point '$point' (known: $delay_points)"
        }
        if {[dict exists $result $point]} {
            ludel::fail "$path:$number: point $point given twice"
        }
        set values [keyed $path $number [lrange $words 2 end] $delay_keys]
        dict with values {}
        set td [expr {$dp1_rise - $p1_rise}]
        if {$td <= 0} {
            ludel::fail "$path:$number: DP1 rose [expr {-$td}] s before P1, so no delay was measured"
        }
        if {$iq4 <= 0 || $vdd <= 0} {
            ludel::fail "$path:$number: iq4 and vdd must be above zero"
        }
        set kd [expr {$td * $iq4 / ($ca_ff * 1e-15 * $vdd)}]
        dict set result $point [dict create kd $kd td $td fires_late [expr {$dp1_rise > $p1_fall ? 1 : 0}]]
    }
    foreach point [concat $delay_points duty90] {
        if {![dict exists $result $point]} {
            ludel::fail "$path: point $point is missing"
        }
    }
    return $result
}

# Pairs of key and number in the order of keys
proc ludel::bench::keyed {path number values keys} {
    foreach {key value} $values expected $keys {
        if {$key ne $expected} {
            ludel::fail "$path:$number: expected '$expected', found '$key'"
        }
        if {![ludel::files::is_number $value]} {
            ludel::fail "$path:$number: $key '$value' is not a number"
        }
    }
    return $values
}

# The 90 % duty run: ARM must rise within 100 ns of each P1 edge, and DP1 once
# for each, the second time as late after its P1 edge as the first, within 20 %.
proc ludel::bench::duty_line {path number line words} {
    variable duty_keys
    variable arm_window
    if {[lindex $words 1] ne "100u" || [llength $words] != 2 + 2 * [llength $duty_keys]} {
        ludel::fail "$path:$number: not a duty90 line: $line"
    }
    foreach {key value} [lrange $words 2 end] expected $duty_keys {
        if {$key ne $expected || ![ludel::files::is_number $value]} {
            ludel::fail "$path:$number: not a duty90 line: $line"
        }
        set $key $value
    }
    set first [expr {$dp1_first - $p1_first}]
    set second [expr {$dp1_second - $p1_second}]
    set armed [expr {abs($arm_first - $p1_first) < $arm_window && abs($arm_second - $p1_second) < $arm_window}]
    set single [expr {$armed && round($rises) == 2 && $first > 0 && $second > 0 && abs($second / $first - 1) < 0.2}]
    return [dict create rises [expr {round($rises)}] first $first second $second single_fire $single]
}

# A bench's raw data sits in the run folder that signoff gives the post command
proc ludel::bench::run_file {path} {
    global env
    if {[file pathtype $path] eq "relative" && [info exists env(SIGNOFF_DIR)]} {
        return [file join $env(SIGNOFF_DIR) $path]
    }
    return $path
}

proc ludel::bench::delaylaw {path} {
    global env
    set path [run_file $path]
    # Ca is taken at the corner's MIM setting, so kd holds only the residue
    set spec [ludel::spec::read_delay [file join $ludel::root specs ludel_delay.tcl]]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
    set ca_ff [ludel::spec::mim_ff [dict get $spec derived ca_side] $corner [dict get $spec kit]]
    set result [delay_law $path $ca_ff]
    set late 1
    variable delay_points
    foreach point $delay_points {
        puts "kd = [ludel::files::round4 [dict get $result $point kd]]"
        set late [expr {min($late, [dict get $result $point fires_late])}]
    }
    puts "fires_late = $late"
    puts "single_fire = [dict get $result duty90 single_fire]"
}

# CHARGE PUMP
# Reads the lines that benches/pump.sp writes and returns a dict with, for
# each bench current and V_D, the off-state current and for each direction
# the slope of charge against width over I_Q4 (positive when LEAD raises V_D
# and LAG lowers it) and the intercept of that line in coulombs.
namespace eval ludel::bench {
    variable pump_currents {180n 1.8e-7 1.8n 1.8e-9}
    variable pump_vd {0.4 0.9 1.4}
}

proc ludel::bench::pump_data {path m} {
    variable pump_currents
    variable pump_vd
    set off {}
    set charges {}
    foreach record [ludel::files::read_records $path "the pump data"] {
        lassign $record number line words
        set kind [lindex $words 0]
        if {$kind eq "off" && [llength $words] == 4} {
            lassign $words kind current vd value
            set key [pump_key $path $number $current $vd]
            if {![ludel::files::is_number $value]} {
                ludel::fail "$path:$number: off-state current '$value' is not a number"
            }
            if {[dict exists $off $key]} {
                ludel::fail "$path:$number: off-state current at $key given twice"
            }
            dict set off $key $value
        } elseif {$kind eq "pulse" && [llength $words] == 6} {
            lassign $words kind current vd direction width charge
            set key [pump_key $path $number $current $vd]
            if {$direction ni {0 1}} {
                ludel::fail "$path:$number: direction '$direction' is not 1 (LEAD) or 0 (LAG)"
            }
            foreach {name value} [list width $width charge $charge] {
                if {![ludel::files::is_number $value]} {
                    ludel::fail "$path:$number: $name '$value' is not a number"
                }
            }
            dict lappend charges [list {*}$key $direction] [list $width $charge]
        } else {
            ludel::fail "$path:$number: not an off or pulse line: $line"
        }
    }

    set result {}
    foreach {label current} $pump_currents {
        foreach vd $pump_vd {
            set key [list $label $vd]
            if {![dict exists $off $key]} {
                ludel::fail "$path: no off-state current at $label and V_D = $vd"
            }
            dict set result $key off [dict get $off $key]
            foreach direction {1 0} name {lead lag} {
                set pulses [expr {[dict exists $charges [list {*}$key $direction]] ?
                    [dict get $charges [list {*}$key $direction]] : {}}]
                if {[llength $pulses] != 2} {
                    ludel::fail "$path: $name at $label and V_D = $vd has [llength $pulses] pulses, not two widths"
                }
                lassign [lsort -real -index 0 $pulses] short long
                lassign $short w1 q1
                lassign $long w2 q2
                if {$w2 <= $w1} {
                    ludel::fail "$path: $name at $label and V_D = $vd has two pulses of the same width"
                }
                set rate [expr {($q2 - $q1) / ($w2 - $w1)}]
                set sense [expr {$direction ? 1 : -1}]
                dict set result $key $name slope [expr {$sense * $rate / ($m * $current)}]
                dict set result $key $name intercept [expr {$sense * ($q1 - $rate * $w1)}]
            }
        }
    }
    return $result
}

proc ludel::bench::pump_key {path number current vd} {
    variable pump_currents
    variable pump_vd
    if {![dict exists $pump_currents $current]} {
        ludel::fail "$path:$number: bench current '$current' is not one of [dict keys $pump_currents]"
    }
    if {$vd ni $pump_vd} {
        ludel::fail "$path:$number: V_D '$vd' is not one of $pump_vd"
    }
    return [list $current $vd]
}

proc ludel::bench::pump {path} {
    set path [run_file $path]
    set spec [ludel::spec::read_pump [file join $ludel::root specs ludel_pump.tcl]]
    set result [pump_data $path [dict get $spec m]]
    dict for {key figures} $result {
        foreach name {lead lag} {
            puts "${name}_slope = [ludel::files::round4 [dict get $figures $name slope]]"
            puts "${name}_q0_fc = [format %.3f [expr {abs([dict get $figures $name intercept]) * 1e15}]]"
        }
        set name [expr {[lindex $key 0] eq "1.8n" ? "off_pa" : "off_hi_pa"}]
        puts "$name = [ludel::files::round4 [expr {abs([dict get $figures off]) * 1e12}]]"
    }
}

# DISCRIMINATOR
# Reads the lines of benches/disc.sp and benches/disc_clear.sp. Each figure
# is 1 when its case holds in every run, and the widths are the difference
# between each pulse and the spacing of the two edges that made it.
namespace eval ludel::bench {
    variable disc_keys [dict create \
        spacing {side spacing dp1_r p2_r lead_r lead_f lag_r lag_f rst_r rst_f early overlap} \
        swallow {duty p1_r dp1_r miss_r miss_f miss_min lag_min miss_after rst_r early overlap} \
        clear {state duty dp1_edges lead_edges rst_edges lag_max miss_max p2_r dp1_r lead_r lead_f rst_r overlap}]
    # Times within which the missing-edge flag must follow its edges, and the
    # largest width error of LEAD in the cycle after clearing
    variable flag_window 20e-9
    variable clear_width 10e-9
}

proc ludel::bench::disc_data {path vdd} {
    variable disc_keys
    variable flag_window
    variable clear_width
    set half [expr {$vdd / 2.0}]
    set result {}
    foreach record [ludel::files::read_records $path "the discriminator data"] {
        lassign $record number line words
        set kind [lindex $words 0]
        if {![dict exists $disc_keys $kind] || [llength $words] != [llength [dict get $disc_keys $kind]] + 1} {
            ludel::fail "$path:$number: not a spacing, swallow or clear line: $line"
        }
        foreach key [dict get $disc_keys $kind] value [lrange $words 1 end] {
            if {$key ni {spacing} && ![ludel::files::is_number $value]} {
                ludel::fail "$path:$number: $key '$value' is not a number"
            }
            set $key $value
        }
        dict lappend result exclusive [expr {$overlap < 0.5}]
        switch -- $kind {
            spacing {
                if {$side ni {1 -1}} {
                    ludel::fail "$path:$number: side '$side' is not 1 (LEAD) or -1 (LAG)"
                }
                set gap [expr {abs($p2_r - $dp1_r)}]
                if {$side == 1} {
                    dict lappend result lead_extra [expr {abs(($lead_f - $lead_r) - $gap)}]
                } else {
                    dict lappend result lag_extra [expr {abs(($lag_f - $lag_r) - $gap)}]
                }
                dict lappend result rst_width [expr {$rst_f - $rst_r}]
                dict lappend result p2_first [expr {$early < $half}]
            }
            swallow {
                set set_in_time [expr {$miss_r >= $p1_r && $miss_r <= $p1_r + $flag_window}]
                set cleared [expr {$miss_f >= $dp1_r && $miss_f <= $dp1_r + $flag_window && $miss_after < $half}]
                set no_reset [expr {$rst_r >= $dp1_r}]
                dict lappend result flag_set [expr {$set_in_time && $cleared && $no_reset}]
                dict lappend result flag_holds [expr {$miss_min > $half && $lag_min > $half}]
                dict lappend result p2_first [expr {$early < $half}]
            }
            clear {
                set once [expr {round($dp1_edges) == 1 && round($lead_edges) == 1 && round($rst_edges) == 1}]
                set quiet [expr {$lag_max < $half && $miss_max < $half}]
                set ordered [expr {$dp1_r > 0 && $rst_r > $p2_r}]
                set width [expr {abs(($lead_f - $lead_r) - ($p2_r - $dp1_r)) < $clear_width}]
                dict lappend result clears [expr {$once && $quiet && $ordered && $width}]
            }
        }
    }
    return $result
}

proc ludel::bench::disc {path} {
    set path [run_file $path]
    set spec [ludel::spec::read_disc [file join $ludel::root specs ludel_disc.tcl]]
    set result [disc_data $path [dict get $spec vdd]]
    if {[dict size $result] == 0} {
        ludel::fail "$path: no runs"
    }
    dict for {name values} $result {
        switch -- $name {
            lead_extra - lag_extra {
                # to 10 ps, so that a width within a picosecond does not print as 1e-12 ns
                puts "${name}_ns = [format %.2f [expr {[tcl::mathfunc::max {*}$values] * 1e9}]]"
            }
            rst_width {
                puts "rst_ns = [ludel::files::round4 [expr {[tcl::mathfunc::min {*}$values] * 1e9}]]"
            }
            default {
                puts "$name = [tcl::mathfunc::min {*}$values]"
            }
        }
    }
}

# SUPPLY CURRENT OF THE CELLS
# Reads the lines of benches/cells_supply.sp, one for each measured period,
# and returns the mean over the periods of t_d, the Q4 current and the supply
# current of each cell and of the bias source, in seconds and amperes. A
# period must hold one DP1 edge and one reset, or its currents are not those
# of the loop.
namespace eval ludel::bench {
    variable supply_periods {3 4}
    variable supply_keys {vd dp1 rst td iq4 delay disc pump bias}
}

proc ludel::bench::supply_data {path} {
    variable supply_periods
    variable supply_keys
    set periods {}
    set records [ludel::files::read_records $path "the supply data"]
    if {[llength $records] == 0} {
        ludel::fail "$path: no period lines"
    }
    foreach record $records {
        lassign $record number line words
        if {[lindex $words 0] ne "period" || [llength $words] != 2 + 2 * [llength $supply_keys]} {
            ludel::fail "$path:$number: not a period line: $line"
        }
        set period [lindex $words 1]
        if {$period ni $supply_periods} {
            ludel::fail "$path:$number: unknown period '$period' (measured: $supply_periods)"
        }
        if {[dict exists $periods $period]} {
            ludel::fail "$path:$number: period $period given twice"
        }
        set values [keyed $path $number [lrange $words 2 end] $supply_keys]
        foreach key {dp1 rst} name {"DP1 edges" "resets"} {
            set count [expr {round([dict get $values $key])}]
            if {$count != 1} {
                ludel::fail "$path:$number: period $period has $count $name, not one"
            }
        }
        dict set periods $period $values
    }
    foreach period $supply_periods {
        if {![dict exists $periods $period]} {
            ludel::fail "$path: period $period is missing"
        }
    }
    set result {}
    foreach key {td iq4 delay disc pump bias} {
        set sum 0.0
        foreach period $supply_periods {
            set sum [expr {$sum + [dict get $periods $period $key]}]
        }
        dict set result $key [expr {$sum / [llength $supply_periods]}]
    }
    return $result
}

proc ludel::bench::supply {path} {
    set result [supply_data [run_file $path]]
    dict with result {}
    foreach name {delay disc pump bias} {
        puts "idd_${name}_na = [ludel::files::round4 [expr {[set $name] * 1e9}]]"
    }
    puts "idd_cells_ua = [ludel::files::round4 [expr {($delay + $disc + $pump) * 1e6}]]"
    puts "td_us = [ludel::files::round4 [expr {$td * 1e6}]]"
}
