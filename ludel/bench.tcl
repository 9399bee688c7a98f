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
    set lines [split [string trim [ludel::files::read_text $path "the delay-law data"]] \n]
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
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
        set values [lrange $words 2 end]
        foreach {key value} $values expected $delay_keys {
            if {$key ne $expected} {
                ludel::fail "$path:$number: expected '$expected', found '$key'"
            }
            if {![ludel::files::is_number $value]} {
                ludel::fail "$path:$number: $key '$value' is not a number"
            }
        }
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

proc ludel::bench::delaylaw {path} {
    global env
    if {[file pathtype $path] eq "relative" && [info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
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
