# DELAY-LAW FIGURES

proc point_line {point p1_rise p1_fall dp1_rise iq4 {vdd 1.8}} {
    return "point $point vdd $vdd vd 1.0 p1_rise $p1_rise p1_fall $p1_fall dp1_rise $dp1_rise iq4 $iq4"
}

proc duty_line {rises p1_first p1_second dp1_first dp1_second {arm_first ""} {arm_second ""}} {
    if {$arm_first eq ""} {
        set arm_first [expr {$p1_first + 5e-9}]
        set arm_second [expr {$p1_second + 5e-9}]
    }
    return "duty90 100u rises $rises p1_first $p1_first p1_second $p1_second dp1_first $dp1_first dp1_second $dp1_second arm_first $arm_first arm_second $arm_second"
}

proc data_file {name lines} {
    return [makeFile [join $lines \n] $name]
}

proc delaylaw_output {path} {
    global env
    set saved [array get env SIGNOFF_CORNER]
    unset -nocomplain env(SIGNOFF_CORNER)
    set channel [open |[list tclsh [file join $ludel::root bin ludel] delaylaw $path] r]
    set output [read $channel]
    close $channel
    array set env $saved
    return [string map {\n " "} [string trim $output]]
}

# Three points whose t_d is exactly Ca Vdd / I_Q4 for Ca = 100 fF, so kd = 1
set exact [list \
    [point_line 1u 4e-6 4.2e-6 5e-6 1.8e-7] \
    [point_line 100u 2e-4 2.2e-4 3e-4 1.8e-9] \
    [point_line 1m 2e-3 2.2e-3 3e-3 1.8e-10] \
    [duty_line 2 2e-6 2.02e-4 1.02e-4 3.02e-4]]

test bench-kd-hand {kd is t_d I_Q4 / (Ca Vdd): 1 us x 180 nA / (100 fF x 1.8 V) = 1} -body {
    set result [ludel::bench::delay_law [data_file exact.dat $exact] 100.0]
    lmap point {1u 100u 1m} {format %.6f [dict get $result $point kd]}
} -result {1.000000 1.000000 1.000000}

test bench-kd-double {twice the delay reads twice the kd} -body {
    set lines [lreplace $exact 0 0 [point_line 1u 4e-6 4.2e-6 6e-6 1.8e-7]]
    format %.6f [dict get [ludel::bench::delay_law [data_file double.dat $lines] 100.0] 1u kd]
} -result 2.000000

test bench-late-just-after {DP1 one picosecond after P1 falls fires late} -body {
    set lines [lreplace $exact 0 0 [point_line 1u 4e-6 4.2e-6 [expr {4.2e-6 + 1e-12}] 1.8e-7]]
    dict get [ludel::bench::delay_law [data_file late.dat $lines] 100.0] 1u fires_late
} -result 1

test bench-late-just-before {DP1 one picosecond before P1 falls does not fire late} -body {
    set lines [lreplace $exact 0 0 [point_line 1u 4e-6 4.2e-6 [expr {4.2e-6 - 1e-12}] 1.8e-7]]
    dict get [ludel::bench::delay_law [data_file early.dat $lines] 100.0] 1u fires_late
} -result 0

test bench-late-least-first {the printed fires_late is the least of the points, early point first} -body {
    set lines [lreplace $exact 0 0 [point_line 1u 4e-6 5.5e-6 5e-6 1.8e-7]]
    set path [data_file least_first.dat $lines]
    delaylaw_output $path
} -match glob -result {kd = 1.00* kd = 1.00* kd = 1.00* fires_late = 0 single_fire = 1}

test bench-late-least-last {the printed fires_late is the least of the points, early point last} -body {
    set lines [lreplace $exact 2 2 [point_line 1m 2e-3 3.5e-3 3e-3 1.8e-10]]
    set path [data_file least_last.dat $lines]
    delaylaw_output $path
} -match glob -result {kd = 1.00* kd = 1.00* kd = 1.00* fires_late = 0 single_fire = 1}

test bench-corner-ca {at a high-cap corner kd is taken against the larger Ca} -body {
    set path [data_file corner.dat $exact]
    set env(SIGNOFF_CORNER) ss_27
    set channel [open |[list tclsh [file join $ludel::root bin ludel] delaylaw $path] r]
    set output [read $channel]
    close $channel
    unset env(SIGNOFF_CORNER)
    regexp {kd = (\S+)} $output -> kd
    format %.3f [expr {$kd * [ludel::spec::mim_ff 6.69 ss_27 sky130A] / 100.0}]
} -result 1.000

# BAD DATA
test bench-no-file {a missing data file is an error} -body {
    ludel::bench::delay_law [file join [temporaryDirectory] none.dat] 100.0
} -returnCodes error -match glob -result "*none.dat: cannot read the delay-law data"

test bench-missing-point {a missing point is an error} -body {
    ludel::bench::delay_law [data_file two.dat [lreplace $exact 2 2]] 100.0
} -returnCodes error -match glob -result "*two.dat: point 1m is missing"

test bench-twice {a point given twice is an error} -body {
    ludel::bench::delay_law [data_file twice.dat [concat $exact [lrange $exact 0 0]]] 100.0
} -returnCodes error -match glob -result "*twice.dat:5: point 1u given twice"

test bench-empty-measure {a measure that found nothing leaves an empty field, which is an error} -body {
    set lines [lreplace $exact 1 1 "point 100u vdd 1.8 vd 1.13 p1_rise 2e-4 p1_fall 2.2e-4 dp1_rise  iq4 "]
    ludel::bench::delay_law [data_file empty.dat $lines] 100.0
} -returnCodes error -match glob -result "*empty.dat:2: not a point line*"

test bench-not-number {a word where a time belongs is an error} -body {
    set lines [lreplace $exact 2 2 [point_line 1m 2e-3 2.2e-3 nan 1.8e-10]]
    ludel::bench::delay_law [data_file word.dat $lines] 100.0
} -returnCodes error -match glob -result "*word.dat:3: dp1_rise 'nan' is not a number"

test bench-dp1-first {DP1 before P1 gives no delay and is an error} -body {
    set lines [lreplace $exact 0 0 [point_line 1u 4e-6 4.2e-6 3.9e-6 1.8e-7]]
    ludel::bench::delay_law [data_file first.dat $lines] 100.0
} -returnCodes error -match glob -result "*first.dat:1: DP1 rose * s before P1*"

test bench-zero-current {a zero replica current is an error} -body {
    set lines [lreplace $exact 0 0 [point_line 1u 4e-6 4.2e-6 5e-6 0]]
    ludel::bench::delay_law [data_file zero.dat $lines] 100.0
} -returnCodes error -match glob -result "*zero.dat:1: iq4 and vdd must be above zero"

# P1 AT 90 % DUTY
test bench-single-fire {two DP1 edges, each 100 us after its P1 edge, read single_fire = 1} -body {
    delaylaw_output [data_file two_rises.dat $exact]
} -match glob -result {* single_fire = 1}

test bench-refire {a DP1 edge 20 us after the second P1 edge, against 100 us after the first, reads 0} -body {
    set lines [lreplace $exact 3 3 [duty_line 2 2e-6 2.02e-4 1.02e-4 2.22e-4]]
    delaylaw_output [data_file refire.dat $lines]
} -match glob -result {* single_fire = 0}

test bench-second-late {a second delay 19 % longer than the first still reads 1} -body {
    set lines [lreplace $exact 3 3 [duty_line 2 2e-6 2.02e-4 1.02e-4 3.21e-4]]
    delaylaw_output [data_file late19.dat $lines]
} -match glob -result {* single_fire = 1}

test bench-second-later {a second delay 21 % longer than the first reads 0} -body {
    set lines [lreplace $exact 3 3 [duty_line 2 2e-6 2.02e-4 1.02e-4 3.23e-4]]
    delaylaw_output [data_file late21.dat $lines]
} -match glob -result {* single_fire = 0}

test bench-second-shorter {a second delay 21 % shorter than the first reads 0} -body {
    set lines [lreplace $exact 3 3 [duty_line 2 2e-6 2.02e-4 1.02e-4 2.81e-4]]
    delaylaw_output [data_file short21.dat $lines]
} -match glob -result {* single_fire = 0}

test bench-third-rise {three DP1 edges for two P1 edges read 0} -body {
    set lines [lreplace $exact 3 3 [duty_line 3.000000e+00 2e-6 2.02e-4 1.02e-4 3.02e-4]]
    delaylaw_output [data_file three_rises.dat $lines]
} -match glob -result {* single_fire = 0}

test bench-duty-missing {a missing 90 % duty line is an error} -body {
    ludel::bench::delay_law [data_file no_duty.dat [lrange $exact 0 2]] 100.0
} -returnCodes error -match glob -result "*no_duty.dat: point duty90 is missing"

test bench-duty-garbled {a 90 % duty line with a field missing is an error} -body {
    set lines [lreplace $exact 3 3 "duty90 100u rises 2 p1_first 2e-6 p1_second 2.02e-4 dp1_first 1.02e-4 dp1_second 3.02e-4 arm_first 2e-6 arm_second"]
    ludel::bench::delay_law [data_file duty_garbled.dat $lines] 100.0
} -returnCodes error -match glob -result "*duty_garbled.dat:4: not a duty90 line: *"

test bench-no-second-edge {a DP1 edge that never came reads 0 from the deck, and single_fire = 0} -body {
    set lines [lreplace $exact 3 3 [duty_line 1 2e-6 2.02e-4 1.02e-4 0]]
    delaylaw_output [data_file no_second.dat $lines]
} -match glob -result {* single_fire = 0}

test bench-arm-restart {ARM rising as RST ends, 70 us before the second P1 edge, reads single_fire = 0} -body {
    set lines [lreplace $exact 3 3 [duty_line 2 2e-6 2.02e-4 1.02e-4 3.02e-4 2.005e-6 1.32e-4]]
    delaylaw_output [data_file restart.dat $lines]
} -match glob -result {* single_fire = 0}

test bench-arm-inside {ARM 99 ns after each P1 edge reads single_fire = 1} -body {
    set lines [lreplace $exact 3 3 [duty_line 2 2e-6 2.02e-4 1.02e-4 3.02e-4 2.099e-6 2.02099e-4]]
    delaylaw_output [data_file arm99.dat $lines]
} -match glob -result {* single_fire = 1}

test bench-arm-outside {ARM 101 ns after the first P1 edge reads single_fire = 0} -body {
    set lines [lreplace $exact 3 3 [duty_line 2 2e-6 2.02e-4 1.02e-4 3.02e-4 2.101e-6 2.02005e-4]]
    delaylaw_output [data_file arm101.dat $lines]
} -match glob -result {* single_fire = 0}
