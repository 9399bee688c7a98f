# PUMP DATA
# A pump.dat of every point, written as the bench writes it: the off-state
# current, then two widths of LEAD and two of LAG, each charge being
# sense (slope m I_Q4 width + q0) with the sense of pump_data.
proc pump_lines {{lead_slope 1.02} {lag_slope 0.98} {lead_q0 1.2e-15} {lag_q0 0.7e-15}} {
    set lines {}
    foreach {label current widths off} {180n 1.8e-7 {5e-08 5e-07} 2e-12 1.8n 1.8e-9 {5e-06 5e-05} -0.5e-12} {
        foreach vd {0.4 0.9 1.4} {
            lappend lines "off $label $vd $off"
            foreach direction {1 0} slope [list $lead_slope $lag_slope] q0 [list $lead_q0 $lag_q0] {
                set sense [expr {$direction ? 1 : -1}]
                foreach width $widths {
                    set charge [expr {$sense * ($slope * $current * $width + $q0)}]
                    lappend lines [format "pulse %s %s %s %s %.6e" $label $vd $direction $width $charge]
                }
            }
        }
    }
    return $lines
}

proc pump_file {name lines} {
    return [makeFile [join $lines \n] $name]
}

# Indices of the lines that match a glob pattern
proc pump_index {lines pattern} {
    set found [lsearch -all -glob $lines $pattern]
    if {[llength $found] == 0} {
        error "pump_index: no line matches '$pattern'"
    }
    return $found
}

proc pump_replace {lines pattern replacement} {
    set index [lindex [pump_index $lines $pattern] 0]
    return [lreplace $lines $index $index {*}$replacement]
}

# A failure as "ERRORCODE: message", so a case sees that it came from ludel::fail
proc ludel_error {script} {
    set status [catch {uplevel 1 $script} message options]
    if {$status != 1} {
        return "no error: $message"
    }
    return "[dict get $options -errorcode]: $message"
}

test pump-generated {the generated file reads back its own slopes and intercepts} -body {
    set result [ludel::bench::pump_data [pump_file generated.dat [pump_lines]] 1]
    set rows {}
    dict for {key figures} $result {
        lappend rows [format "%s %.4f %.4f %.3f %.3f %.2f" $key \
            [dict get $figures lead slope] [dict get $figures lag slope] \
            [expr {[dict get $figures lead intercept] * 1e15}] [expr {[dict get $figures lag intercept] * 1e15}] \
            [expr {[dict get $figures off] * 1e12}]]
    }
    join $rows \n
} -result [join {
    {180n 0.4 1.0200 0.9800 1.200 0.700 2.00}
    {180n 0.9 1.0200 0.9800 1.200 0.700 2.00}
    {180n 1.4 1.0200 0.9800 1.200 0.700 2.00}
    {1.8n 0.4 1.0200 0.9800 1.200 0.700 -0.50}
    {1.8n 0.9 1.0200 0.9800 1.200 0.700 -0.50}
    {1.8n 1.4 1.0200 0.9800 1.200 0.700 -0.50}} \n]

# LEAD: 1.14e-14 C at 5 us and 1.005e-13 C at 50 us give 8.91e-14 C over 45 us,
# 1.98 nA, so the slope is 1.98 / 1.8 = 1.1 and the intercept
# 1.14e-14 - 1.98e-9 x 5e-6 = 1.5 fC. LAG: -1.06e-14 C and -8.35e-14 C give
# -1.62 nA, so the slope is 0.9 and the intercept -(-1.06e-14 + 8.1e-15) = 2.5 fC.
test pump-hand {one point worked out in the test gives those slopes and intercepts} -body {
    set lines [pump_lines]
    set first [lindex [pump_index $lines "off 1.8n 1.4 *"] 0]
    set lines [lreplace $lines $first [expr {$first + 4}] \
        {off 1.8n 1.4 -2.5e-12} \
        {pulse 1.8n 1.4 1 5e-06 1.14e-14} \
        {pulse 1.8n 1.4 1 5e-05 1.005e-13} \
        {pulse 1.8n 1.4 0 5e-06 -1.06e-14} \
        {pulse 1.8n 1.4 0 5e-05 -8.35e-14}]
    set figures [dict get [ludel::bench::pump_data [pump_file hand.dat $lines] 1] {1.8n 1.4}]
    format "%.6f %.6f %.6f %.6f %.3f" [dict get $figures lead slope] [dict get $figures lag slope] \
        [expr {[dict get $figures lead intercept] * 1e15}] [expr {[dict get $figures lag intercept] * 1e15}] \
        [expr {[dict get $figures off] * 1e12}]
} -result {1.100000 0.900000 1.500000 2.500000 -2.500}

test pump-width-order {two widths in either order give the same slope and intercept} -body {
    set lines [pump_lines]
    lassign [pump_index $lines "pulse 180n 0.9 1 *"] short long
    set swapped [lreplace $lines $short $long [lindex $lines $long] [lindex $lines $short]]
    lassign [pump_index $lines "pulse 1.8n 0.4 0 *"] short long
    set swapped [lreplace $swapped $short $long [lindex $lines $long] [lindex $lines $short]]
    set forward [ludel::bench::pump_data [pump_file forward.dat $lines] 1]
    set backward [ludel::bench::pump_data [pump_file backward.dat $swapped] 1]
    list [expr {$swapped ne $lines}] [expr {$forward eq $backward}]
} -result {1 1}

test pump-m-two {the slope is taken over m I_Q4, so m = 2 halves it} -body {
    set figures [dict get [ludel::bench::pump_data [pump_file m_two.dat [pump_lines]] 2] {180n 0.9}]
    format "%.4f %.4f %.3f" [dict get $figures lead slope] [dict get $figures lag slope] \
        [expr {[dict get $figures lead intercept] * 1e15}]
} -result {0.5100 0.4900 1.200}

# BAD PUMP DATA
test pump-garbled {a pulse line with a field missing is an error naming its line} -body {
    set lines [pump_replace [pump_lines] "pulse 180n 0.9 0 5e-07 *" {{pulse 180n 0.9 0 5e-07}}]
    ludel_error {ludel::bench::pump_data [pump_file garbled.dat $lines] 1}
} -match glob -result "LUDEL: *garbled.dat:10: not an off or pulse line: pulse 180n 0.9 0 5e-07"

test pump-error-text {a line of the simulator's own text is an error naming its line} -body {
    set lines [pump_replace [pump_lines] "off 1.8n 0.9 *" {{Error: no such vector i(vvd)}}]
    ludel_error {ludel::bench::pump_data [pump_file error_text.dat $lines] 1}
} -match glob -result "LUDEL: *error_text.dat:21: not an off or pulse line: Error: no such vector i(vvd)"

test pump-missing-off {a point without its off-state line is an error} -body {
    set lines [pump_replace [pump_lines] "off 1.8n 1.4 *" {}]
    ludel_error {ludel::bench::pump_data [pump_file no_off.dat $lines] 1}
} -match glob -result "LUDEL: *no_off.dat: no off-state current at 1.8n and V_D = 1.4"

test pump-missing-pulse {a point with one LAG pulse is an error} -body {
    set lines [pump_replace [pump_lines] "pulse 180n 0.4 0 5e-08 *" {}]
    ludel_error {ludel::bench::pump_data [pump_file one_pulse.dat $lines] 1}
} -match glob -result "LUDEL: *one_pulse.dat: lag at 180n and V_D = 0.4 has 1 pulses, not two widths"

test pump-equal-widths {two LEAD pulses of the same width are an error} -body {
    set lines [pump_replace [pump_lines] "pulse 1.8n 0.9 1 5e-05 *" {{pulse 1.8n 0.9 1 5e-06 1.2e-14}}]
    ludel_error {ludel::bench::pump_data [pump_file equal.dat $lines] 1}
} -match glob -result "LUDEL: *equal.dat: lead at 1.8n and V_D = 0.9 has two pulses of the same width"

test pump-unknown-current {a bench current that the bench does not run is an error} -body {
    set lines [pump_replace [pump_lines] "pulse 180n 1.4 1 5e-08 *" {{pulse 18n 1.4 1 5e-08 1.1e-14}}]
    ludel_error {ludel::bench::pump_data [pump_file current.dat $lines] 1}
} -match glob -result "LUDEL: *current.dat:12: bench current '18n' is not one of 180n 1.8n"

test pump-unknown-vd {a V_D that the bench does not run is an error} -body {
    set lines [pump_replace [pump_lines] "off 180n 1.4 *" {{off 180n 1.5 2e-12}}]
    ludel_error {ludel::bench::pump_data [pump_file vd.dat $lines] 1}
} -match glob -result "LUDEL: *vd.dat:11: V_D '1.5' is not one of 0.4 0.9 1.4"

test pump-direction {a direction other than 0 or 1 is an error} -body {
    set lines [pump_replace [pump_lines] "pulse 180n 0.4 0 5e-08 *" {{pulse 180n 0.4 -1 5e-08 -1.0e-14}}]
    ludel_error {ludel::bench::pump_data [pump_file direction.dat $lines] 1}
} -match glob -result "LUDEL: *direction.dat:4: direction '-1' is not 1 (LEAD) or 0 (LAG)"

test pump-charge-word {a charge that is not a number is an error} -body {
    set lines [pump_replace [pump_lines] "pulse 1.8n 0.4 1 5e-05 *" {{pulse 1.8n 0.4 1 5e-05 failed}}]
    ludel_error {ludel::bench::pump_data [pump_file charge.dat $lines] 1}
} -match glob -result "LUDEL: *charge.dat:18: charge 'failed' is not a number"

test pump-no-file {a missing pump file is an error} -body {
    ludel_error {ludel::bench::pump_data [file join [temporaryDirectory] none_pump.dat] 1}
} -match glob -result "LUDEL: *none_pump.dat: cannot read the pump data"

# PUMP BENCH AGAINST A HAND CALCULATION
# The cell is replaced by sources whose charge is known: LEAD puts 1.05 iq into
# VD while it is above Vdd/2 and 1 fF x 1.8 V on its rising edge, LAG takes
# 0.95 iq and 2 fF x 1.8 V, and 1 TOhm loads VD. The pulses have 2 ns edges, so
# each is above Vdd/2 for its width plus 2 ns. That adds 1.05 iq x 2 ns to the
# LEAD intercept (0.378 fC at 180 nA) and 0.95 iq x 2 ns to the LAG one.
# The B-source's ddt lags one time point, which at the 1.8 nA steps leaves the
# edge charges 4 % short (0.07 fC on LEAD, 0.14 fC on LAG).
set pump_hand_cell {
.subckt ludel_pump VDD VSS IQ4 VD LEAD LAG PULLIN IBIAS
BLEAD VDD VD I={1.05*iq}*(v(LEAD) > {vdd/2}) + 1f*max(ddt(v(LEAD)), 0)
BLAG VD VSS I={0.95*iq}*(v(LAG) > {vdd/2}) + 2f*max(ddt(v(LAG)), 0)
ROFF VD VSS 1T
RIQ4 IQ4 VSS 1Meg
RBIAS IBIAS VSS 1G
.ends
}

test pump-bench-hand {the pump bench on forced currents agrees with the hand calculation} -body {
    set folder [file join [temporaryDirectory] pump_hand]
    file delete -force $folder
    file mkdir $folder
    set deck [lrange [split [viewFile [file join $ludel::root benches pump.sp]] \n] 1 end]
    set channel [open [file join $folder run.sp] w]
    puts $channel "* pump bench on forced currents"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $channel ".temp 27\n.param vdd=1.8\n.option reltol=1e-4"
    puts $channel $pump_hand_cell
    puts $channel [join $deck \n]
    close $channel
    if {[catch {exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 taskset -c 1 timeout 120 ngspice -b run.sp > run.log 2>&1"}]} {
        error "ngspice failed or timed out; see [file join $folder run.log]"
    }

    set result [ludel::bench::pump_data [file join $folder pump.dat] 1]
    set wrong {}
    foreach {label current} {180n 1.8e-7 1.8n 1.8e-9} {
        foreach vd {0.4 0.9 1.4} {
            set figures [dict get $result [list $label $vd]]
            set hand [dict create \
                lead [list 1.05 [expr {1.8e-15 + 1.05 * $current * 2e-9}]] \
                lag [list 0.95 [expr {3.6e-15 + 0.95 * $current * 2e-9}]]]
            dict for {name values} $hand {
                lassign $values slope intercept
                set found_slope [dict get $figures $name slope]
                set found_intercept [dict get $figures $name intercept]
                if {abs($found_slope / $slope - 1) > 0.01 || abs($found_intercept - $intercept) > 0.2e-15} {
                    lappend wrong [format "%s %s %s: slope %.4f (hand %.4f), intercept %.3f fC (hand %.3f fC)" \
                        $label $vd $name $found_slope $slope [expr {$found_intercept * 1e15}] [expr {$intercept * 1e15}]]
                }
            }
            set off [dict get $figures off]
            if {abs($off / (-$vd * 1e-12) - 1) > 0.01} {
                lappend wrong [format "%s %s: off %.4g A (hand %.4g A)" $label $vd $off [expr {-$vd * 1e-12}]]
            }
        }
    }
    join $wrong \n
} -result {}

# PUMP FIGURES THROUGH bin/ludel
proc ludel_run {args} {
    set status [catch {exec tclsh [file join $ludel::root bin ludel] {*}$args} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code $output]
}

test pump-command {bin/ludel pump prints name = value lines for every point} -body {
    lassign [ludel_run pump [pump_file command.dat [pump_lines]]] code output
    set lines [split $output \n]
    list $code [llength $lines] [llength [lsearch -all -regexp $lines {^[a-z_0-9]+ = [-+0-9.e]+$}]] \
        [lsort -unique $lines]
} -result {0 30 30 {{lag_q0_fc = 0.700} {lag_slope = 0.98} {lead_q0_fc = 1.200} {lead_slope = 1.02} {off_hi_pa = 2} {off_pa = 0.5}}}

test pump-command-missing {bin/ludel pump on a missing file exits with 1 and names the file} -body {
    lassign [ludel_run pump [file join [temporaryDirectory] none_command.dat]] code output
    list $code [string match "*ludel: *none_command.dat: cannot read the pump data*" $output]
} -result {1 1}

# DISCRIMINATOR DATA
# Spacing runs at 50 ns: DP1 at 31 us and P2 at 31.05 us on the LEAD side, the
# other way round on the LAG side, with RST from 31.052 us.
proc disc_lead {lead_f {rst_f 3.1082e-05} {overlap 0}} {
    return "spacing 1 50n 3.1e-05 3.105e-05 3.1002e-05 $lead_f 0 0 3.1052e-05 $rst_f 0.001 $overlap"
}

proc disc_lag {lag_f {rst_f 3.1082e-05}} {
    return "spacing -1 50n 3.105e-05 3.1e-05 0 0 3.1002e-05 $lag_f 3.1052e-05 $rst_f 0.001 0"
}

# A swallowed P1 edge at 7.005 us, DP1 at 8.0005 us, the flag falling 9.5 ns later
proc disc_swallow {miss_r {rst_r 8.02e-06} {miss_f 8.01e-06}} {
    return "swallow 0.5 7.005e-06 8.0005e-06 $miss_r $miss_f 1.79 1.79 0.001 $rst_r 0.001 0"
}

# The third period: DP1 at 5.005 us, P2 at 5.505 us, LEAD from 5.006 us
proc disc_clear_run {lead_f {dp1_edges 1}} {
    return "clear 1 0.5 $dp1_edges 1 1 0.01 0.01 5.505e-06 5.005e-06 5.006e-06 $lead_f 5.52e-06 0"
}

proc disc_file {name lines} {
    return [makeFile [join $lines \n] $name]
}

proc disc_figures {lines name} {
    return [ludel::bench::disc_data [disc_file $name $lines] 1.8]
}

test disc-lead-past {a LEAD pulse 60.1 ns wide at a spacing of 50 ns is 10.1 ns too wide} -body {
    format %.6f [expr {[lindex [dict get [disc_figures [list [disc_lead 3.10621e-05]] lead_past.dat] lead_extra] 0] * 1e9}]
} -result 10.100000

test disc-lead-inside {a LEAD pulse 59.9 ns wide at a spacing of 50 ns is 9.9 ns too wide} -body {
    format %.6f [expr {[lindex [dict get [disc_figures [list [disc_lead 3.10619e-05]] lead_inside.dat] lead_extra] 0] * 1e9}]
} -result 9.900000

test disc-lag-hand {a LAG pulse 53 ns wide at a spacing of 50 ns is 3 ns too wide, and RST 30 ns wide} -body {
    set result [disc_figures [list [disc_lag 3.1055e-05]] lag.dat]
    list [format %.6f [expr {[dict get $result lag_extra] * 1e9}]] \
        [format %.6f [expr {[dict get $result rst_width] * 1e9}]] [dict exists $result lead_extra]
} -result {3.000000 30.000000 0}

test disc-lead-max-last {the printed LEAD figure is the larger of two runs, larger last} -body {
    ludel::bench::disc [disc_file max_last.dat [list [disc_lead 3.1055e-05] [disc_lead 3.10621e-05]]]
} -output "exclusive = 1\nlead_extra_ns = 10.10\nrst_ns = 30\np2_first = 1\n"

test disc-lead-max-first {the printed LEAD figure is the larger of two runs, larger first} -body {
    ludel::bench::disc [disc_file max_first.dat [list [disc_lead 3.10621e-05] [disc_lead 3.1055e-05]]]
} -output "exclusive = 1\nlead_extra_ns = 10.10\nrst_ns = 30\np2_first = 1\n"

test disc-rst-min-last {the printed RST width is the smaller of two runs, smaller last} -body {
    ludel::bench::disc [disc_file rst_last.dat [list [disc_lag 3.1055e-05 3.1082e-05] [disc_lag 3.1055e-05 3.1077e-05]]]
} -output "exclusive = 1\nlag_extra_ns = 3.00\nrst_ns = 25\np2_first = 1\n"

test disc-rst-min-first {the printed RST width is the smaller of two runs, smaller first} -body {
    ludel::bench::disc [disc_file rst_first.dat [list [disc_lag 3.1055e-05 3.1077e-05] [disc_lag 3.1055e-05 3.1082e-05]]]
} -output "exclusive = 1\nlag_extra_ns = 3.00\nrst_ns = 25\np2_first = 1\n"

test disc-overlap {LEAD and LAG high together in one run gives exclusive 0} -body {
    dict get [disc_figures [list [disc_lead 3.1055e-05] [disc_lead 3.1055e-05 3.1082e-05 1]] overlap.dat] exclusive
} -result {1 0}

test disc-early-lag {LAG above Vdd/2 before the first P1 edge gives p2_first 0} -body {
    set line [string map {" 0.001 0" " 1.2 0"} [disc_lag 3.1055e-05]]
    dict get [disc_figures [list $line] early.dat] p2_first
} -result 0

# MISSING-EDGE FLAG
test disc-flag-19ns {the flag rising 19 ns after the swallowed edge reads flag_set 1} -body {
    set result [disc_figures [list [disc_swallow 7.024e-06]] flag19.dat]
    list [dict get $result flag_set] [dict get $result flag_holds] [dict get $result exclusive]
} -result {1 1 1}

test disc-flag-21ns {the flag rising 21 ns after the swallowed edge reads flag_set 0} -body {
    dict get [disc_figures [list [disc_swallow 7.026e-06]] flag21.dat] flag_set
} -result 0

test disc-flag-before {the flag rising before the swallowed edge reads flag_set 0} -body {
    dict get [disc_figures [list [disc_swallow 7.0e-06]] flag_before.dat] flag_set
} -result 0

test disc-flag-reset {a reset before DP1 reads flag_set 0} -body {
    dict get [disc_figures [list [disc_swallow 7.024e-06 7.5e-06]] flag_reset.dat] flag_set
} -result 0

test disc-flag-falls-after {the flag falling 19 ns after DP1 reads flag_set 1, 21 ns after reads 0} -body {
    list [dict get [disc_figures [list [disc_swallow 7.024e-06 8.02e-06 8.0195e-06]] fall19.dat] flag_set] \
        [dict get [disc_figures [list [disc_swallow 7.024e-06 8.03e-06 8.0215e-06]] fall21.dat] flag_set]
} -result {1 0}

test disc-flag-falls-before {the flag falling 0.5 ns before DP1 reads flag_set 0} -body {
    dict get [disc_figures [list [disc_swallow 7.024e-06 8.02e-06 8.0e-06]] before.dat] flag_set
} -result 0

test disc-flag-set-again {the flag high again 100 ns after DP1 reads flag_set 0} -body {
    set line [string map {" 1.79 1.79 0.001 " " 1.79 1.79 1.8 "} [disc_swallow 7.024e-06]]
    dict get [disc_figures [list $line] set_again.dat] flag_set
} -result 0

test disc-flag-drops {the flag dropping below Vdd/2 before DP1 reads flag_holds 0} -body {
    set line [string map {" 1.79 1.79 " " 0.5 1.79 "} [disc_swallow 7.024e-06]]
    dict get [disc_figures [list $line] flag_drops.dat] flag_holds
} -result 0

# CLEARING
test disc-clear-inside {a LEAD width error of 9.9 ns in the third period clears} -body {
    dict get [disc_figures [list [disc_clear_run 5.5159e-06]] clear99.dat] clears
} -result 1

test disc-clear-past {a LEAD width error of 10.1 ns in the third period does not clear} -body {
    dict get [disc_figures [list [disc_clear_run 5.5161e-06]] clear101.dat] clears
} -result 0

test disc-clear-two-edges {two DP1 edges in the third period do not clear} -body {
    dict get [disc_figures [list [disc_clear_run 5.5159e-06 2.000000e+00]] clear_two.dat] clears
} -result 0

# BAD DISCRIMINATOR DATA
test disc-garbled {a line of the simulator's own text is an error naming its line} -body {
    ludel_error {disc_figures [list [disc_lead 3.1055e-05] {Error: measure lead_r  :  out of interval}] garbled_disc.dat}
} -match glob -result "LUDEL: *garbled_disc.dat:2: not a spacing, swallow or clear line: Error: *"

test disc-field-count {a spacing line with a field missing is an error} -body {
    set short [join [lrange [disc_lead 3.1055e-05] 0 end-1]]
    ludel_error {disc_figures [list [disc_lead 3.1055e-05] $short] short_disc.dat}
} -match glob -result "LUDEL: *short_disc.dat:2: not a spacing, swallow or clear line: spacing 1 50n *"

test disc-word {a measure that failed and left a word is an error} -body {
    ludel_error {disc_figures [list [disc_clear_run failed]] word_disc.dat}
} -match glob -result "LUDEL: *word_disc.dat:1: lead_f 'failed' is not a number"

test disc-side {a side other than 1 or -1 is an error} -body {
    set line [string map {"spacing 1 " "spacing 2 "} [disc_lead 3.1055e-05]]
    ludel_error {disc_figures [list $line] side_disc.dat}
} -match glob -result "LUDEL: *side_disc.dat:1: side '2' is not 1 (LEAD) or -1 (LAG)"

test disc-no-file {a missing discriminator file is an error} -body {
    ludel_error {ludel::bench::disc_data [file join [temporaryDirectory] none_disc.dat] 1.8}
} -match glob -result "LUDEL: *none_disc.dat: cannot read the discriminator data"

# DISCRIMINATOR FIGURES THROUGH bin/ludel
test disc-command {bin/ludel disc prints name = value lines} -body {
    set path [disc_file command_disc.dat [list [disc_lead 3.10619e-05] [disc_lag 3.1055e-05] \
        [disc_swallow 7.024e-06] [disc_clear_run 5.5159e-06]]]
    ludel_run disc $path
} -result [list 0 [join {
    {exclusive = 1} {lead_extra_ns = 9.90} {rst_ns = 30} {p2_first = 1} {lag_extra_ns = 3.00}
    {flag_set = 1} {flag_holds = 1} {clears = 1}} \n]]

test disc-command-missing {bin/ludel disc on a missing file exits with 1 and names the file} -body {
    lassign [ludel_run disc [file join [temporaryDirectory] none_disc_command.dat]] code output
    list $code [string match "*ludel: *none_disc_command.dat: cannot read the discriminator data*" $output]
} -result {1 1}

test disc-command-empty {bin/ludel disc on an empty file exits with 1} -body {
    lassign [ludel_run disc [disc_file empty_disc.dat {}]] code output
    list $code [string match "*ludel: *empty_disc.dat: no runs*" $output]
} -result {1 1}

# PUMP AND DISCRIMINATOR SPECS
proc cell_spec_variant {cell name pattern replacement} {
    set original [viewFile [file join $ludel::root specs $cell.tcl]]
    set text [regsub -line $pattern $original $replacement]
    if {$text eq $original} {
        error "cell_spec_variant $name: pattern '$pattern' matched nothing"
    }
    return [makeFile $text $name]
}

test pump-spec-project {the project's pump spec is read, with 10 nA of pull-in} -body {
    set spec [ludel::spec::read_pump [file join $ludel::root specs ludel_pump.tcl]]
    list [dict get $spec m] [dict get $spec pullin_units] [dict get $spec derived pullin_na] \
        [dict get $spec devices switch_n]
} -result {1 5 10.0 {w 0.42 l 0.15}}

test pump-spec-m-two {a pump spec with m = 2 is refused} -body {
    ludel_error {ludel::spec::read_pump [cell_spec_variant ludel_pump pump_m2.tcl {^m 1$} {m 2}]}
} -match glob -result "LUDEL: *pump_m2.tcl: m: 2, but the pump is drawn for m = 1*"

test pump-spec-half-unit {a pump spec with 4.5 pull-in units is refused} -body {
    ludel_error {ludel::spec::read_pump [cell_spec_variant ludel_pump pump_half.tcl {^pullin_units 5$} {pullin_units 4.5}]}
} -match glob -result "LUDEL: *pump_half.tcl: pullin_units: '4.5' is not a whole number of unit devices"

test pump-spec-unknown-key {an unknown key in the pump spec is refused} -body {
    ludel_error {ludel::spec::read_pump [cell_spec_variant ludel_pump pump_key.tcl {^m 1$} "m 1\nratio 2"]}
} -match glob -result "LUDEL: *pump_key.tcl: ratio: unknown key"

test pump-spec-switch-pmos-short {a PMOS switch of the pump just under 0.25 um is refused, by the leakage rule} -body {
    ludel_error {ludel::spec::read_pump [cell_spec_variant ludel_pump pump_sp.tcl {^(\s*switch_p\s+.w 0.42 l) 0.25} {\1 0.24}]}
} -match glob -result "LUDEL: *pump_sp.tcl: devices.switch_p.l: 0.24 um is below the 0.25 um of a logic PMOS*"

test disc-spec-logic-pmos-short {a logic PMOS of the discriminator just under 0.25 um is refused} -body {
    ludel_error {ludel::spec::read_disc [cell_spec_variant ludel_disc disc_lp.tcl {^(\s*logic_p\s+.w 0.84 l) 0.25} {\1 0.24}]}
} -match glob -result "LUDEL: *disc_lp.tcl: devices.logic_p.l: 0.24 um is below the 0.25 um of a logic PMOS*"

test pump-spec-width-below {a pump switch just under the kit's 0.42 um is refused} -body {
    ludel_error {ludel::spec::read_pump [cell_spec_variant ludel_pump pump_w.tcl {^(\s*switch_n\s+.w) 0.42} {\1 0.419}]}
} -match glob -result "LUDEL: *pump_w.tcl: devices.switch_n.w: 0.419 um is below the kit's 0.42 um"

test disc-spec-project {the project's discriminator spec is read} -body {
    set spec [ludel::spec::read_disc [file join $ludel::root specs ludel_disc.tcl]]
    list [dict get $spec vdd] [dict get $spec devices slow_p] [dict get $spec devices load_n]
} -result {1.8 {w 0.42 l 6} {w 4 l 4}}

test disc-spec-width-below {the slow PMOS of the reset just under the kit's 0.42 um is refused} -body {
    ludel_error {ludel::spec::read_disc [cell_spec_variant ludel_disc disc_w.tcl {^(\s*slow_p\s+.w) 0.42} {\1 0.419}]}
} -match glob -result "LUDEL: *disc_w.tcl: devices.slow_p.w: 0.419 um is below the kit's 0.42 um"

test disc-spec-unknown-key {an unknown device role in the discriminator spec is refused} -body {
    ludel_error {ludel::spec::read_disc [cell_spec_variant ludel_disc disc_key.tcl {^(\s*load_n .*)$} "\\1\n    reset_n {w 0.42 l 1}"]}
} -match glob -result "LUDEL: *disc_key.tcl: devices.reset_n: unknown key"

# PUMP UNIT COUNTS
# The device instances of xschem/ludel_pump.sch, as the schematic writer lists them
set pump_instances {
    BP1 BP2 BP3 BP4 BP5 DUN1 DUN2 DUP1 DUP2 DUP3 DUP4 ENP ILDN ILDP P8A P8B P9 PBA PBB
    PDP PIA PIB PUN PUP Q5D Q5S Q6D Q6S Q7AD Q7AS Q7BD Q7BS SWN SWP}

proc pump_unit_lines {names} {
    return [lmap name $names {list $name sky130_fd_pr/nfet_01v8.sym role}]
}

test pump-units-project {the pump schematic's unit counts agree with the project's spec} -body {
    set spec [ludel::spec::read_pump [file join $ludel::root specs ludel_pump.tcl]]
    ludel::schematic::check_units ludel_pump $spec xschem/ludel_pump.sch [pump_unit_lines $pump_instances]
} -result {}

test pump-units-pullin {four pull-in units in the spec against five drawn is an error} -body {
    set spec [ludel::spec::read_pump [cell_spec_variant ludel_pump pump_four.tcl {^pullin_units 5$} {pullin_units 4}]]
    ludel_error {ludel::schematic::check_units ludel_pump $spec xschem/ludel_pump.sch [pump_unit_lines $pump_instances]}
} -result "LUDEL: xschem/ludel_pump.sch: 4 instances named BP* expected from specs/ludel_pump.tcl, found 5"

test pump-units-sink {a third Q6 unit is an error} -body {
    set spec [ludel::spec::read_pump [file join $ludel::root specs ludel_pump.tcl]]
    ludel_error {ludel::schematic::check_units ludel_pump $spec xschem/ludel_pump.sch [pump_unit_lines [concat $pump_instances Q6X]]}
} -result "LUDEL: xschem/ludel_pump.sch: 2 instances named Q6* expected from specs/ludel_pump.tcl, found 3"
