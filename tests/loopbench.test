proc bench_case {name} {
    return [file join $ludel::root tests cases loopbench $name]
}

# TIMES AND STEPS
test loopbench-seconds {signoff's times and plain numbers are read in seconds} -body {
    lmap text {1u 10u 100m 2.5e-6 1m} {format %.4g [ludel::loopbench::seconds $text]}
} -result {1e-06 1e-05 0.1 2.5e-06 0.001}

test loopbench-seconds-garbled {a time with an unknown unit is refused} -body {
    ludel::loopbench::seconds 1x
} -returnCodes error -result "'1x' is not a time (a number in seconds, or with f, p, n, u or m)"

test loopbench-seconds-zero {a time of zero is refused} -body {
    ludel::loopbench::seconds 0u
} -returnCodes error -result "'0u' is not a time above zero"

test loopbench-point {a t_i takes its own point, one within 1 % the same, any other its nearest in log t} -body {
    set setting {points {1e-6 {1e-13 1000} 1e-4 {1e-13 300} 1e-3 {1e-14 500}}}
    lmap ti {1e-6 1.009e-6 9e-6 1.2e-5 1e-4 1e-2 1e-1} {ludel::loopbench::point_for $setting $ti}
} -result {{1e-13 1000} {1e-13 1000} {1e-13 1000} {1e-13 300} {1e-13 300} {1e-14 500} {1e-14 500}}

# THE LOCK READING
# Settling sequences of t_d/t_i - 1 that shrink by 0.64 a period, from above
# and from below; the reading is the mean of the last two in percent.
proc bench_settling {start count} {
    set tds {}
    for {set k 0} {$k < $count} {incr k} {
        lappend tds [expr {1e-5 * (1 + $start * 0.64 ** $k)}]
    }
    return $tds
}

test loopbench-lock-above {a start 10.5 % high reads the mean of its last two errors} -body {
    # 10.5 % x 0.64^8 = 0.29555 %, x 0.64^9 = 0.18915 %, mean 0.24235 %
    format %.5f [ludel::loopbench::lock_error [bench_settling 0.105 10] 1e-5 2]
} -result 0.24235

test loopbench-lock-below {a start 9.8 % low reads the magnitude of its last two errors} -body {
    # 9.8 % x 0.64^8 = 0.27585 %, x 0.64^9 = 0.17654 %, mean 0.22619 %
    format %.5f [ludel::loopbench::lock_error [bench_settling -0.098 10] 1e-5 2]
} -result 0.22619

test loopbench-lock-limit {errors just past and just inside 5 %, from both sides, read as such} -body {
    lmap end {1.0501 1.0499 0.9499 0.9501} {
        format %.3f [ludel::loopbench::lock_error [list 1.2e-5 [expr {$end * 1e-5}] [expr {$end * 1e-5}]] 1e-5 2]
    }
} -result {5.010 4.990 5.010 4.990}

test loopbench-lock-signs {errors of both signs add by magnitude} -body {
    format %.3f [ludel::loopbench::lock_error {1.1e-5 1.003e-5 0.999e-5} 1e-5 2]
} -result 0.200

test loopbench-lock-short {fewer periods than read fail} -body {
    ludel::loopbench::lock_error {1.1e-5} 1e-5 2
} -returnCodes error -result "lock reading: 1 periods, fewer than the 2 read"

# V_D AGAINST THE PREDICTION
test loopbench-vd-error {V_D 4 mV above and 4 mV below the prediction both read 4 mV} -body {
    list [format %.3f [ludel::loopbench::vd_error_mv 1.135 1.131]] [format %.3f [ludel::loopbench::vd_error_mv 1.127 1.131]]
} -result {4.000 4.000}

test loopbench-vd-prediction {the bench's prediction is the sizing's V_D at that corner and t_i} -body {
    set inputs [ludel::loop::inputs]
    set sizing [ludel::loop::read_sizing [file join $ludel::root design ludel_loop.sizing]]
    lmap {corner label seconds} {tt_27 100u 1e-4 ss_m40 1u 1e-6 ff_85 1m 1e-3} {
        expr {abs([ludel::loop::vd_for $inputs $corner $seconds] - [dict get $sizing corners $corner vd $label]) < 0.0006}
    }
} -result {1 1 1}

# THE START SEARCH
test loopbench-law-current {the target current is kd Ca Vdd / t_d from the delay law at the corner} -body {
    # tt_27, t_d = 110 us: kd 1.070 + (1.054 - 1.070) log10(1.1) = 1.06934,
    # Ca 99.913 fF, so 1.06934 x 99.913 fF x 1.8 V / 110 us = 1.7483 nA
    format %.4e [ludel::loopbench::law_current [ludel::loop::inputs] tt_27 1.1e-4]
} -result 1.7483e-09

test loopbench-search-exponential {on I = 1 uA exp(-(V_D - 0.4 V)/40 mV) the search finds V_D and the slope} -body {
    set pairs [ludel::loopbench::read_search [bench_case search_good.dat]]
    # 1 uA exp(-15.5) = 1.8554e-13 A lies at V_D = 1.02 V, slope -25 /V
    lassign [ludel::loopbench::vd_at_current $pairs [expr {1e-6 * exp(-15.5)}]] vd slope
    list [format %.5f $vd] [format %.3f $slope]
} -result {1.02000 -25.000}

test loopbench-search-sides {the 1.1 t_i start lies 8.12 mV above the 0.9 t_i start, the currents 1.1/0.9 apart} -body {
    set pairs [ludel::loopbench::read_search [bench_case search_good.dat]]
    set inputs [ludel::loop::inputs]
    set high [lindex [ludel::loopbench::vd_at_current $pairs [ludel::loopbench::law_current $inputs tt_27 1.1e-5]] 0]
    set low [lindex [ludel::loopbench::vd_at_current $pairs [ludel::loopbench::law_current $inputs tt_27 0.9e-5]] 0]
    # 40 mV x ln(1.1/0.9) = 8.027 mV, and kd falls 0.23 % from 9 to 11 us
    # (0.0295 a decade over log10(11/9) = 0.087), which adds 40 mV x 0.0023
    format %.2f [expr {1000 * ($high - $low)}]
} -result 8.12

test loopbench-search-hand {the 100 us start at tt_27 lands where the exponential gives 1.7483 nA} -body {
    set pairs [ludel::loopbench::read_search [bench_case search_good.dat]]
    set current [ludel::loopbench::law_current [ludel::loop::inputs] tt_27 1.1e-4]
    # 0.4 V + 40 mV ln(1 uA / 1.7483 nA) = 0.4 V + 40 mV x 6.3491 = 0.65396 V
    format %.4f [lindex [ludel::loopbench::vd_at_current $pairs $current] 0]
} -result 0.6540

test loopbench-search-no-bracket {a target beyond the sweep's currents fails} -body {
    set pairs [ludel::loopbench::read_search [bench_case search_good.dat]]
    ludel::loopbench::vd_at_current $pairs 2e-6
} -returnCodes error -match glob -result "DC search: the replica's current does not bracket 2e-06 A*"

test loopbench-search-garbled {a garbled line of the search output names the file and line} -body {
    ludel::loopbench::read_search [bench_case search_garbled.dat]
} -returnCodes error -match glob -result "*search_garbled.dat:6: not a 'V_D current' line: *"

test loopbench-search-falling {a V_D that does not rise is refused} -body {
    ludel::loopbench::read_search [bench_case search_falling.dat]
} -returnCodes error -match glob -result "*search_falling.dat:6: V_D 6.250000e-01 does not rise from 0.7"

test loopbench-search-missing {a missing search output fails} -body {
    ludel::loopbench::read_search [bench_case no_such_search.dat]
} -returnCodes error -match glob -result "*no_such_search.dat*"

# PLACING A START AGAIN
test loopbench-placed {a start counts as placed only 8 % or more on its own side} -body {
    list {*}[lmap td {1.0801 1.0799 0.95} {ludel::loopbench::placed high [expr {$td * 1e-5}] 1e-5 0.08}] \
        {*}[lmap td {0.9199 0.9201 1.05} {ludel::loopbench::placed low [expr {$td * 1e-5}] 1e-5 0.08}]
} -result {1 0 0 1 0 0}

test loopbench-replace {a start 5 % high where 10 % was wanted moves up by ln(1.1/1.05) over the slope} -body {
    # 1 V + ln(1.1/1.05) / 25 = 1.00186 V
    format %.5f [ludel::loopbench::replace 1.0 -25.0 1.1e-4 1.05e-4]
} -result 1.00186

test loopbench-replace-rising {a replica current that rises with V_D is refused} -body {
    ludel::loopbench::replace 1.0 25.0 1.1e-4 1.05e-4
} -returnCodes error -match glob -result "the replica's current does not fall as V_D rises*"

# NETLIST AND LOG
test loopbench-replica {the replica of Q4 is the PMOS pair on VD and iq4, not Q4 or the tail copy} -body {
    ludel::loopbench::replica_devices [bench_case replica.spice]
} -result {x149 x159}

test loopbench-replica-none {a netlist without the replica fails} -body {
    ludel::loopbench::replica_devices [bench_case no_replica.spice]
} -returnCodes error -match glob -result "*no_replica.spice: no PMOS with its gate on VD and a terminal on iq4*"

test loopbench-delvto {one delvto line gives the sample's threshold shift} -body {
    ludel::loopbench::read_delvto [bench_case log_one.txt]
} -result 0.00123

test loopbench-delvto-bad {no delvto line, two, or a garbled value fail} -body {
    lmap name {log_none.txt log_two.txt log_garbled.txt} {
        list [catch {ludel::loopbench::read_delvto [bench_case $name]} message] [string range $message [string first : $message] end]
    }
} -result {{1 {: 0 delvto lines where one was expected}} {1 {: 2 delvto lines where one was expected}} {1 {: delvto 'abc' is not a number}}}

test loopbench-mean-garbled {a mean line without its supply current fails} -body {
    set path [file join [temporaryDirectory] mean_garbled.txt]
    set channel [open $path w]
    puts $channel "mean vd 1.0366"
    close $channel
    ludel::loopbench::read_keyed $path mean {vd idd} "the run's mean line"
} -returnCodes error -match glob -result "*mean_garbled.txt: not a line of mean vd, idd: mean vd 1.0366"

# THE BENCH UNDER A STAND-IN NGSPICE
# The stand-in writes the search and run outputs of the cases, as the decks
# would, and a log with ngspice's counts and one delvto line.
proc bench_fake {name high low {again ""}} {
    set root [file join [temporaryDirectory] bench_$name]
    file delete -force $root
    file mkdir $root [file join $root run]
    set cases [file join $ludel::root tests cases loopbench]
    set tail {echo "end 2.05E-04" > loopsim.end; printf 'Transient timepoints = 1000\nTransient iterations = 3000\n     delvto   0.00123\n'}
    set script [list "#!/bin/sh" "case \"\$2\" in" \
        "  search.sp) cp $cases/search_good.dat search.dat; echo '     delvto   0.00123';;" \
        "  high.sp) cp $cases/$high loopsim.dat; echo 'mean vd 1.03625 idd -4.2e-07' > loopbench.mean; $tail;;" \
        "  low.sp) cp $cases/$low loopsim.dat; echo 'mean vd 1.03611 idd -4.1e-07' > loopbench.mean; $tail;;"]
    if {$again ne ""} {
        lappend script "  high_again.sp) cp $cases/$again loopsim.dat; echo 'mean vd 1.03630 idd -4.2e-07' > loopbench.mean; $tail;;"
    }
    lappend script "esac" "exit 0"
    set path [file join $root ngspice]
    set channel [open $path w]
    puts $channel [join $script \n]
    close $channel
    file attributes $path -permissions 0755
    return $root
}

proc bench_run {root {unset ""}} {
    global env
    set values [list SIGNOFF_CORNER tt_27 SIGNOFF_TI 10u SIGNOFF_HEADER [bench_case replica.spice] \
        SIGNOFF_NETLIST [bench_case replica.spice] SIGNOFF_DIR [file join $root run] SIGNOFF_VDD 1.8 SIGNOFF_SEED ""]
    set path $env(PATH)
    set env(PATH) $root:$path
    foreach {key value} $values {
        if {$key ne $unset} {
            set env($key) $value
        }
    }
    set status [catch {ludel::loopbench::lock} result options]
    set env(PATH) $path
    foreach {key value} $values {
        unset -nocomplain env($key)
    }
    return -options $options $result
}

test loopbench-bench {both starts print their error, V_D against the prediction and, at 10 us, the supply current} -body {
    bench_run [bench_fake good lock_high.dat lock_low.dat]
} -match glob -output "search delvto 0.00123 V of x149
start high vd_start * again 0 first_pct +10.500 *
start high errors_pct +10.5000 *
start high vd_lock 1.03625 predicted 1.03*
error_pct = 0.2423
vd_error_mv = *
idd_ua = 0.42000
start low vd_start * again 0 first_pct -9.800 *
start low errors_pct -9.8000 *
start low vd_lock 1.03611 predicted 1.03*
error_pct = 0.2262
vd_error_mv = *
idd_ua = 0.41000
cost search * s, 20 periods in * s of transients, the bench * s
" -errorOutput "*"

test loopbench-bench-again {a start 5 % high is placed again once, from the slope of the search} -body {
    bench_run [bench_fake again lock_close.dat lock_low.dat lock_high.dat]
} -match glob -output "*start high vd_start * again 1 first_pct +10.500 *cost search * s, 30 periods in *" -errorOutput "*the first period read +5.00 %, so the start is placed again at V_D *"

test loopbench-bench-lost {a lost DP1 edge fails the bench, naming the corner, t_i and start} -body {
    bench_run [bench_fake lost lock_lost.dat lock_low.dat]
} -returnCodes error -match glob -errorOutput "*" -result "bench lock at tt_27, t_i = 10u, start high: *no DP1 edge in period 4 after the P1 edge*"

test loopbench-bench-no-ti {a bench without SIGNOFF_TI fails before it runs anything} -body {
    set root [bench_fake no_ti lock_high.dat lock_low.dat]
    list [catch {bench_run $root SIGNOFF_TI} message] $message [glob -nocomplain -directory [file join $root run] *]
} -result {1 {bench lock: SIGNOFF_TI is not set; the bench runs as a command bench of signoff run} {}}

# STUDIES
# Rows {corner label tag verdict worst period timepoints seconds message}
test loopbench-cheapest {the cheapest chgtol usable at every t_i wins, in either order of the rows} -body {
    set rows {
        {tt_27 1u c14_s500 right 0.01 1 4700 9 -} {ss_m40 1u c14_s500 right 0.02 1 4800 9 -}
        {tt_27 1m c14_s500 right 0.01 1 4700 9 -} {ss_m40 1m c14_s500 right 0.02 1 4800 9 -}
        {tt_27 1u c13_s500 right 0.01 1 2300 5 -} {ss_m40 1u c13_s500 right 0.02 1 2400 5 -}
        {tt_27 1m c13_s500 right 0.01 1 2300 5 -} {ss_m40 1m c13_s500 right 0.02 1 2400 5 -}
        {tt_27 1u c12_s500 right 0.01 1 1300 3 -} {ss_m40 1u c12_s500 off 0.17 1 1400 3 -}
        {tt_27 1m c12_s500 right 0.01 1 1300 3 -} {ss_m40 1m c12_s500 right 0.02 1 1400 3 -}
    }
    list [ludel::loopbench::cheapest_setting $rows {tt_27 ss_m40} {1e-6 1e-3}] \
        [ludel::loopbench::cheapest_setting [lreverse $rows] {tt_27 ss_m40} {1e-6 1e-3}]
} -result {{c13 {1u c13_s500 1m c13_s500} 2350.0} {c13 {1u c13_s500 1m c13_s500} 2350.0}}

test loopbench-cheapest-step {a t_i may take a finer step than the others where only that is usable} -body {
    set rows {
        {tt_27 1u c13_s500 off 0.15 3 2300 5 -} {tt_27 1u c13_s1000 right 0.05 3 3300 7 -}
        {tt_27 1m c13_s500 right 0.01 1 2300 5 -} {tt_27 1m c13_s1000 right 0.01 1 3300 7 -}
    }
    list [ludel::loopbench::cheapest_setting $rows tt_27 {1e-6 1e-3}] \
        [ludel::loopbench::cheapest_setting [lreverse $rows] tt_27 {1e-6 1e-3}]
} -result {{c13 {1u c13_s1000 1m c13_s500} 2800.0} {c13 {1u c13_s1000 1m c13_s500} 2800.0}}

test loopbench-cheapest-none {no setting is chosen where a lost run leaves a t_i without one} -body {
    ludel::loopbench::cheapest_setting {{tt_27 1u c13_s500 lost - - - - msg} {tt_27 1m c13_s500 right 0.01 1 2300 5 -}} \
        tt_27 {1e-6 1e-3}
} -result {}

test loopbench-autozero {the shortest autozero right at every point wins, in either order} -body {
    set rows {
        {tt_27 1u a0p5 right 0.003 0 5700 9 -} {tt_27 1m a0p5 right 0.06 0 4900 8 -}
        {tt_27 1u a1 right 0.003 0 6000 9 -} {tt_27 1m a1 off 0.14 0 5000 8 -}
        {tt_27 1u a2 right 0.004 0 6500 9 -} {tt_27 1m a2 right 0.09 0 5300 8 -}
    }
    list [ludel::loopbench::shortest_autozero $rows tt_27 {1e-6 1e-3}] \
        [ludel::loopbench::shortest_autozero [lreverse [lrange $rows 0 1]] tt_27 {1e-6 1e-3}] \
        [ludel::loopbench::shortest_autozero [lrange $rows 2 end] tt_27 {1e-6 1e-3}]
} -result {{0.5 t_i} {0.5 t_i} {2 t_i}}

# PICTURE
test loopbench-errors {the log of a lock run gives its t_i and each start's errors} -body {
    lassign [ludel::loopbench::read_errors [bench_case command_10u.txt]] label starts
    list $label [dict keys $starts] [lindex [dict get $starts high] 0] [llength [dict get $starts low]]
} -result {10u {high low} +10.7620 10}

test loopbench-errors-garbled {a garbled error names the file and line} -body {
    ludel::loopbench::read_errors [bench_case command_garbled.txt]
} -returnCodes error -match glob -result "*command_garbled.txt:5: not a line of errors: *"

test loopbench-errors-none {a log without errors fails} -body {
    ludel::loopbench::read_errors [bench_case command_no_errors.txt]
} -returnCodes error -match glob -result "*command_no_errors.txt: no lock bench run with the errors of its periods"

test loopbench-picture {the picture is gnuplot's SVG, its first line naming its generator} -body {
    set svg [file join [temporaryDirectory] lock.svg]
    ludel::loopbench::picture $svg [bench_case command_10u.txt]
    set lines [split [viewFile $svg] \n]
    list [lindex $lines 0] [string match "<svg*" [lindex $lines 1]] [regexp -all {<title>ti = 10 us, start at (1\.1|0\.9) ti</title>} [viewFile $svg]]
} -output "lockpicture: *" -match glob -result {{<!-- made by bin/ludel lockpicture from the lock bench's runs loopbench -->} 1 2}

test loopbench-same-run {a stored run is taken again only when its corner, t_i, start, periods, autozero and options are the job's} -body {
    set result {td {1e-6} ti 1e-06 periods 10 autozero 5e-07 corner tt_27 vd_start 0.92 options {method euler steps 1000 chgtol 1e-13 klu 1 bypass 1}}
    set words {s_tt_27_1u_c13_s1000 tt_27 1e-6 0.92 10 5e-07 -steps 1000 -chgtol 1e-13}
    list [ludel::loopbench::same_run $result $words] \
        [ludel::loopbench::same_run $result [lreplace $words end end 1e-14]] \
        [ludel::loopbench::same_run $result [lreplace $words 3 3 0.93]] \
        [ludel::loopbench::same_run $result [lreplace $words 1 1 ss_m40]] \
        [ludel::loopbench::same_run {td {1e-6}} $words]
} -result {1 0 0 0 0}

# RAW FILE OF A RUN
test loopbench-run-deck-raw {with a raw file the run saves every node and writes it right after the tran line} -body {
    set found {}
    foreach raw {"" run.raw} {
        set text [lindex [ludel::loopbench::run_deck title {} loop.spice 1.8 1.1 1e-5 2 5e-6 \
            $ludel::loopbench::setting {xq4} 2 $raw] 0]
        set lines [split $text \n]
        lappend found [lsearch -inline -glob $lines save*] [lindex $lines [lsearch -glob $lines "tran *"]+1]
    }
    set found
} -result {{save v(p1) v(dp1) v(vd) i(vdd)} {let end_time = time[length(time) - 1]} {save all} {write run.raw}}

test loopbench-benchrun-raw {benchrun takes -raw 0 or 1 and refuses 2} -body {
    set root [file join [temporaryDirectory] benchrun_raw]
    file mkdir $root
    set saved $ludel::root
    set ludel::root $root
    set answers {}
    foreach value {1 2} {
        catch {ludel::loopbench::benchrun probe tt_27 10u 1.0 10 5u -raw $value} message
        lappend answers $message
    }
    set ludel::root $saved
    list [string match "*ludel_loop.spice: no extracted loop*" [lindex $answers 0]] [lindex $answers 1]
} -result {1 {benchrun: -raw '2' is not 0 or 1}}
