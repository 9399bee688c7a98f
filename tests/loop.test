# HELPERS
# A failure as "ERRORCODE: message", so a case sees that it came from ludel::fail
proc loop_error {script} {
    set status [catch {uplevel 1 $script} message options]
    if {$status != 1} {
        return "no error: $message"
    }
    return "[dict get $options -errorcode]: $message"
}

proc within {value target share} {
    return [expr {abs($value - $target) <= $share * abs($target)}]
}

# Entries off by more than a share
proc differences {found wanted share} {
    set wrong {}
    set n 0
    foreach a $found b $wanted {
        if {![within $a $b $share]} {
            lappend wrong [format "period %d: %.6g against %.6g" $n $a $b]
        }
        incr n
    }
    return $wrong
}

# LAWS AGAINST SYNTHETIC SEQUENCES
test loop-lead-law {the LEAD law shrinks the error by 1 - gamma a period} -body {
    lmap error [ludel::loop::lead_law 0.3 -10e-6 4] {format %.6g $error}
} -result {-1e-05 -7e-06 -4.9e-06 -3.43e-06}

test loop-lag-law-paper {the paper's LAG law divides the error by 1 + gamma a period} -body {
    lmap error [ludel::loop::lag_law_paper 0.25 10e-6 3] {format %.6g $error}
} -result {1e-05 8e-06 6.4e-06}

# t_d = 130 us: tau = (130 us / 0.3)(1 - exp(-0.3 x 30/130)) = 28.985 us, and
# the next error is 30 - 0.3 x 28.985 = 21.304 us
test loop-lag-law-element-hand {the element's first LAG pulse and the next error against their closed form} -body {
    set taus [ludel::loop::lag_law_element 0.3 100e-6 30e-6 2]
    set tau [expr {(130e-6 / 0.3) * (1 - exp(-0.3 * 30.0 / 130))}]
    set next [expr {30e-6 - 0.3 * $tau}]
    set second [expr {((100e-6 + $next) / 0.3) * (1 - exp(-0.3 * $next / (100e-6 + $next)))}]
    list [format %.5g [lindex $taus 0]] [within [lindex $taus 0] $tau 1e-9] [within [lindex $taus 1] $second 1e-9]
} -result {2.8985e-05 1 1}

test loop-predict-step-sign {a short start takes the LEAD law and a long one the element's LAG law} -body {
    list [expr {[ludel::loop::predict_step 0.3 100e-6 -20e-6 5] eq [ludel::loop::lead_law 0.3 -20e-6 5]}] \
        [expr {[ludel::loop::predict_step 0.3 100e-6 20e-6 5] eq [ludel::loop::lag_law_element 0.3 100e-6 20e-6 5]}]
} -result {1 1}

# The element and the pump by fixed steps, free of the laws: a PMOS current
# I = I0 exp(kappa (VDD - V_D)/UT) fills kd Ca Vdd from P1; LAG sinks m I on
# Cb from P2 to DP1 and LEAD sources m I from DP1 to P2. Returns t_d - t_i of
# each period.
proc integrate_loop {gamma ti start periods} {
    set vdd 1.8
    set kappa 0.7
    set ut 0.0259
    set i0 1e-18
    set charge [expr {1.05 * 100e-15 * $vdd}]
    set m 1.0
    set cb [expr {$m * $charge * $kappa / ($gamma * $ut)}]
    set vd [expr {$vdd - ($ut / $kappa) * log($charge / (($ti + $start) * $i0))}]
    set steps 20000
    set half [expr {$steps / 2}]
    set h [expr {2.0 * $ti / $steps}]
    set rate [expr {$m / $cb}]
    set errors {}
    for {set n 0} {$n < $periods} {incr n} {
        set filled 0.0
        set fired 0
        for {set k 0} {$k < $steps} {incr k} {
            set current [expr {$i0 * exp($kappa * ($vdd - $vd) / $ut)}]
            # time of this step before DP1
            set before $h
            if {$fired} {
                set before 0.0
            } elseif {$filled + $current * $h >= $charge} {
                set share [expr {($charge - $filled) / ($current * $h)}]
                lappend errors [expr {($k + $share) * $h - $ti}]
                set fired 1
                set before [expr {$share * $h}]
            } else {
                set filled [expr {$filled + $current * $h}]
            }
            if {$k >= $half} {
                set vd [expr {$vd - $rate * $current * $before}]
            } else {
                set vd [expr {$vd + $rate * $current * ($h - $before)}]
            }
            if {$fired && $k + 1 >= $half} {
                break
            }
        }
    }
    return $errors
}

test loop-lag-law-element-integrated {the element's LAG law follows the integrated element within 0.5 %} -body {
    set wrong {}
    foreach gamma {0.3 0.45} {
        set found [integrate_loop $gamma 100e-6 30e-6 8]
        lappend wrong {*}[differences $found [ludel::loop::lag_law_element $gamma 100e-6 30e-6 8] 0.005]
    }
    set wrong
} -result {}

test loop-lead-law-integrated {the LEAD law follows the integrated element within 0.5 %} -body {
    set wrong {}
    foreach gamma {0.3 0.45} {
        set found [integrate_loop $gamma 100e-6 -30e-6 8]
        lappend wrong {*}[differences $found [ludel::loop::lead_law $gamma -30e-6 8] 0.005]
    }
    set wrong
} -result {}

# The integration must tell the two LAG laws apart, or the case above proves nothing
test loop-lag-law-paper-integrated {the paper's LAG law misses the integrated element by the second period} -body {
    set found [integrate_loop 0.3 100e-6 30e-6 3]
    set paper [ludel::loop::lag_law_paper 0.3 30e-6 3]
    list [within [lindex $found 1] [lindex $paper 1] 0.005] [within [lindex $found 2] [lindex $paper 2] 0.005]
} -result {0 0}

# V_D of a delay
proc vd_of {delay} {
    set charge [expr {1.05 * 100e-15 * 1.8}]
    return [expr {1.8 - (0.0259 / 0.7) * log($charge / ($delay * 1e-18))}]
}

# Periods off by more than 1 uV
proc vd_differences {procedure errors ti gamma} {
    set vd0 [vd_of [expr {$ti + [lindex $errors 0]}]]
    set vdf [vd_of $ti]
    set wrong {}
    set n 0
    foreach error $errors {
        set wanted [vd_of [expr {$ti + $error}]]
        set found [ludel::loop::$procedure $vd0 $vdf $gamma [expr {0.0259 / 0.7}] $n]
        if {abs($found - $wanted) > 1e-6} {
            lappend wrong [format "period %d: %.4f mV off" $n [expr {($found - $wanted) * 1e3}]]
        }
        incr n
    }
    return $wrong
}

test loop-vd-lead {vd_lead gives V_D of the LEAD law's delays} -body {
    vd_differences vd_lead [ludel::loop::lead_law 0.3 -30e-6 11] 100e-6 0.3
} -result {}

test loop-vd-lag {vd_lag gives V_D of the paper's LAG law's delays} -body {
    vd_differences vd_lag [ludel::loop::lag_law_paper 0.3 30e-6 11] 100e-6 0.3
} -result {}

# FITS
test loop-fit-lead {fit_lead gives back the gamma of a LEAD sequence} -body {
    lmap gamma {0.1 0.3 0.45} {
        within [ludel::loop::fit_lead [ludel::loop::lead_law $gamma -30e-6 8]] $gamma 1e-4
    }
} -result {1 1 1}

test loop-fit-lag {fit_lag gives back the gamma of the element's LAG sequence} -body {
    lmap gamma {0.1 0.3 0.45} {
        within [ludel::loop::fit_lag [ludel::loop::lag_law_element $gamma 100e-6 30e-6 8] 100e-6] $gamma 1e-4
    }
} -result {1 1 1}

test loop-fit-lead-sign {a LEAD fit of delays past t_i is refused} -body {
    loop_error {ludel::loop::fit_lead [ludel::loop::lag_law_paper 0.3 30e-6 5]}
} -match glob -result "LUDEL: a LEAD fit takes delays short of t_i, but one error is 3e-05 s"

test loop-fit-lag-sign {a LAG fit of delays short of t_i is refused} -body {
    loop_error {ludel::loop::fit_lag [ludel::loop::lead_law 0.3 -30e-6 5] 100e-6}
} -match glob -result "LUDEL: a LAG fit takes delays past t_i, but one error is -3e-05 s"

test loop-fit-short {fits of two periods are refused} -body {
    list [loop_error {ludel::loop::fit_lead {-3e-05 -2.1e-05}}] \
        [loop_error {ludel::loop::fit_lag {3e-05 2.1e-05} 100e-6}]
} -result {{LUDEL: a LEAD fit needs three periods or more, not 2} {LUDEL: a LAG fit needs three periods or more, not 2}}

# STEP FLOOR
test loop-step-floor {the down step's 29.1/67.9 start error under 2 % in the 40th period needs gamma 0.082} -body {
    set floor [ludel::loop::step_floor [expr {29.1 / 67.9}] 0.02 40]
    list [format %.3f $floor] [format %.3g $floor]
} -result {0.082 0.0818}

test loop-step-left {gamma 0.075 leaves more than 2 % of the down step, 0.09 less} -body {
    lmap gamma {0.075 0.09} {
        expr {[ludel::loop::step_left $gamma [expr {29.1 / 67.9}] 40] > 0.02}
    }
} -result {1 0}

test loop-step-floor-met {a start error already under the limit needs no gamma} -body {
    ludel::loop::step_floor 0.015 0.02 40
} -result 0.0

# WINDOW
proc window_of {gamma {low 0.2} {high 0.5} {floor 0.082}} {
    lassign [ludel::loop::window_failures [dict create {tt_27 step lead} $gamma] $low $high $floor] failures
    return $failures
}

test loop-window-low {gamma 0.19 is refused as below the window} -body {
    window_of 0.19
} -result {{gamma 0.19 at tt_27 step lead is below 0.2, which the lock reading needs}}

test loop-window-inside {gamma 0.21 and 0.49 are accepted} -body {
    list [window_of 0.21] [window_of 0.49]
} -result {{} {}}

test loop-window-high {gamma 0.5 is refused} -body {
    window_of 0.5
} -result {{gamma 0.5 at tt_27 step lead is 0.5 or more}}

test loop-window-floor {gamma at the floor is refused, just above it accepted, where the window reaches below} -body {
    list [window_of 0.082] [window_of 0.082 0.05] [window_of 0.083 0.05]
} -result {{{gamma 0.082 at tt_27 step lead is below 0.2, which the lock reading needs} {gamma 0.082 at tt_27 step lead is at or below the step floor 0.082}} {{gamma 0.082 at tt_27 step lead is at or below the step floor 0.082}} {}}

test loop-window-extremes {the largest and the least of several gammas are named} -body {
    set window [dict create {tt_27 1u lead} 0.31 {ss_85 1u lead} 0.22 {ss_m40 1m lag} 0.45]
    lrange [ludel::loop::window_failures $window 0.2 0.5 0.082] 1 2
} -result {{{ss_m40 1m lag} 0.45} {{ss_85 1u lead} 0.22}}

# WORST
test loop-worst-order {the largest and the least are found in either order} -body {
    list [ludel::loop::worst {a 1 b 2 c 0.5} max] [ludel::loop::worst {c 0.5 b 2 a 1} max] \
        [ludel::loop::worst {a 1 b 2 c 0.5} min] [ludel::loop::worst {c 0.5 b 2 a 1} min]
} -result {{b 2} {b 2} {c 0.5} {c 0.5}}

test loop-worst-tie {the first of equal values wins} -body {
    list [ludel::loop::worst {a 2 b 2} max] [ludel::loop::worst {b 1 a 1} min]
} -result {{a 2} {b 1}}

test loop-worst-empty {an empty dict is refused} -body {
    loop_error {ludel::loop::worst {}}
} -result {LUDEL: no values to pick the worst from}

# TABLE
proc source_table {corner} {
    set tables [ludel::loop::read_table [file join $ludel::root build design idvg.tsv] source]
    return [dict get $tables $corner]
}

proc source_devices {corner} {
    set devices [ludel::loop::read_devices [file join $ludel::root build design devices.tsv] source]
    return [dict get $devices $corner]
}

test loop-table-dropped {every other point of the tt_27 table is found from its neighbours within 1 mV} -body {
    set pairs [source_table tt_27]
    set here [source_devices tt_27]
    set kept {}
    set dropped {}
    set n 0
    foreach {id vsg} $pairs {
        if {$n % 2 == 0} {
            lappend kept $id $vsg
        } else {
            lappend dropped $id $vsg
        }
        incr n
    }
    set wrong {}
    foreach {id vsg} $dropped {
        set found [ludel::loop::table_vsg $kept $id [dict get $here kappa] [dict get $here ut]]
        if {abs($found - $vsg) > 1e-3} {
            lappend wrong [format "%.4g A: %.4f V against %.4f V" $id $found $vsg]
        }
    }
    list [expr {[llength $dropped] / 2}] $wrong
} -result {20 {}}

test loop-table-below {below the table Vsg falls by UT/kappa ln 10 a decade} -body {
    set pairs [source_table tt_27]
    set here [source_devices tt_27]
    set kappa [dict get $here kappa]
    set ut [dict get $here ut]
    set first [lindex $pairs 0]
    set one [ludel::loop::table_vsg $pairs [expr {$first / 10}] $kappa $ut]
    set two [ludel::loop::table_vsg $pairs [expr {$first / 100}] $kappa $ut]
    set decade [expr {($ut / $kappa) * log(10)}]
    list [within [expr {[lindex $pairs 1] - $one}] $decade 1e-9] [within [expr {$one - $two}] $decade 1e-9]
} -result {1 1}

test loop-table-above {a current above the table is refused} -body {
    set pairs [source_table tt_27]
    set here [source_devices tt_27]
    loop_error {ludel::loop::table_vsg $pairs [expr {[lindex $pairs end-1] * 1.5}] [dict get $here kappa] [dict get $here ut]}
} -match glob -result "LUDEL: the current 1.5e-06 A lies above the Id(Vsg) table (1e-06 A)"

test loop-table-gain-low {the local gain at the table's low end is kappa/UT within 2 %} -body {
    set pairs [source_table tt_27]
    set here [source_devices tt_27]
    set kappa [dict get $here kappa]
    set ut [dict get $here ut]
    within [ludel::loop::table_gain $pairs [lindex $pairs 0] $kappa $ut] [expr {$kappa / $ut}] 0.02
} -result 1

test loop-table-gain-falls {the local gain never rises with current and ends below its start} -body {
    set pairs [source_table tt_27]
    set here [source_devices tt_27]
    set gains [lmap {id vsg} $pairs {ludel::loop::table_gain $pairs $id [dict get $here kappa] [dict get $here ut]}]
    set rises {}
    foreach now [lrange $gains 0 end-1] next [lrange $gains 1 end] {
        if {$next > $now * (1 + 1e-9)} {
            lappend rises [format "%.4g to %.4g" $now $next]
        }
    }
    list $rises [expr {[lindex $gains end] < 0.8 * [lindex $gains 0]}]
} -result {{} 1}

# COPIES OF THE INPUTS
# Inputs of size ludel_loop, less omit
proc loop_copy {name {omit {}}} {
    set root [file join [temporaryDirectory] $name]
    foreach path {
        build/design/devices.tsv build/design/idvg.tsv design/cell_figures.tsv
        specs/ludel_loop.tcl specs/ludel_delay.tcl specs/ludel_pump.tcl specs/ludel_disc.tcl
        signoff/ludel.limits.toml
        build/spice/ludel_delay.spice build/spice/ludel_disc.spice build/spice/ludel_pump.spice
        build/run/layout_ludel_delay.out build/run/layout_ludel_disc.out build/run/layout_ludel_pump.out} {
        if {$path in $omit} {
            continue
        }
        file mkdir [file dirname [file join $root $path]]
        file copy -force [file join $ludel::root $path] [file join $root $path]
    }
    return $root
}

proc loop_edit {root path pattern replacement} {
    set file [file join $root $path]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set changed [regsub -line $pattern $text $replacement]
    if {$changed eq $text} {
        error "loop_edit $path: pattern '$pattern' matched nothing"
    }
    set channel [open $file w]
    puts -nonewline $channel $changed
    close $channel
}

# Failure of a copy and its sizing written
proc loop_size {root} {
    set saved $ludel::root
    set ludel::root $root
    try {
        set message [loop_error {ludel::loop::size ludel_loop}]
    } finally {
        set ludel::root $saved
    }
    return [list $message [file exists [file join $root build design ludel_loop.sizing]]]
}

# READERS AND BAD INPUT
test loop-size-clean {a clean copy sizes and writes its sizing} -body {
    set root [loop_copy clean]
    set saved $ludel::root
    set ludel::root $root
    try {
        ludel::loop::size ludel_loop
        set sizing [ludel::loop::read_sizing [file join $root build design ludel_loop.sizing]]
    } finally {
        set ludel::root $saved
    }
    list [dict get $sizing kit] [dict size [dict get $sizing corners]] [lindex [dict keys [dict get $sizing corners]] 0]
} -match glob -output "size ludel_loop from *\nsize ludel_loop: */clean/build/design/ludel_loop.sizing\n" \
    -result {sky130A 15 tt_27}

test loop-size-lock-range-swapped {a lock range with its ends swapped is refused} -body {
    set root [loop_copy swapped]
    loop_edit $root specs/ludel_loop.tcl {^lock_range_us .*$} {lock_range_us {1000 1}}
    loop_size $root
} -match glob -result {{LUDEL: */swapped/specs/ludel_loop.tcl: lock_range_us: the ends 1000 and 1 are swapped or equal*} 0}

test loop-size-gamma-above {a gamma of 1.2 is refused} -body {
    set root [loop_copy gamma_above]
    loop_edit $root specs/ludel_loop.tcl {^gamma .*$} {gamma 1.2}
    loop_size $root
} -match glob -result {{LUDEL: */gamma_above/specs/ludel_loop.tcl: gamma: 1.2 lies outside (0, 1)*} 0}

test loop-size-gamma-zero {a gamma of 0 is refused} -body {
    set root [loop_copy gamma_zero]
    loop_edit $root specs/ludel_loop.tcl {^gamma .*$} {gamma 0}
    loop_size $root
} -match glob -result {{LUDEL: */gamma_zero/specs/ludel_loop.tcl: gamma: 0 must be above zero} 0}

test loop-size-unknown-key {an unknown key is refused} -body {
    set root [loop_copy unknown_key]
    loop_edit $root specs/ludel_loop.tcl {^gamma .*$} "&\ngamma_lag 0.3"
    loop_size $root
} -match glob -result {{LUDEL: */unknown_key/specs/ludel_loop.tcl: gamma_lag: unknown key} 0}

test loop-size-no-extraction {a copy without build/design/devices.tsv is refused} -body {
    loop_size [loop_copy no_extraction build/design/devices.tsv]
} -match glob -result {{LUDEL: */no_extraction/build/design/devices.tsv: cannot read the device extraction (run bin/ludel extract first)} 0}

test loop-size-nokit {the kit nokit is refused} -body {
    set root [loop_copy nokit]
    loop_edit $root specs/ludel_loop.tcl {^kit .*$} {kit nokit}
    loop_size $root
} -match glob -result {{LUDEL: */nokit/specs/ludel_loop.tcl: kit: 'nokit' is not installed under PDK_ROOT*} 0}

test loop-size-garbled-figure {a garbled kd in design/cell_figures.tsv is refused with its line and column} -body {
    set root [loop_copy garbled_figure]
    loop_edit $root design/cell_figures.tsv {^(ff_27\t[^\t]+\t)[^\t]+} {\11.O48}
    loop_size $root
} -match glob -result {{LUDEL: */garbled_figure/design/cell_figures.tsv:10: kd_100u '1.O48' is not a number} 0}

test loop-size-figures-corner {a corner missing from design/cell_figures.tsv is refused} -body {
    set root [loop_copy figures_corner]
    loop_edit $root design/cell_figures.tsv {^ss_85\t.*\n} {}
    loop_size $root
} -match glob -result {{LUDEL: */figures_corner/design/cell_figures.tsv: no cell bench figures at corner ss_85} 0}

# HAND CALCULATIONS OF REPORTED FIGURES
# Design of a clean copy, once
proc loop_result {} {
    global loop_cache
    if {![info exists loop_cache]} {
        set root [loop_copy hand]
        set saved $ludel::root
        set ludel::root $root
        try {
            set inputs [ludel::loop::inputs]
            set loop_cache [list $root $inputs [ludel::loop::design $inputs]]
        } finally {
            set ludel::root $saved
        }
    }
    return $loop_cache
}

# Rows of a tab-separated file
proc raw_rows {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header {}
    set rows {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            set header [split $line \t]
            continue
        }
        set row {}
        foreach name $header value [split $line \t] {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

proc raw_row {path corner} {
    foreach row [raw_rows $path] {
        if {[dict get $row corner] eq $corner && (![dict exists $row role] || [dict get $row role] eq "source")} {
            return $row
        }
    }
    error "raw_row: no $corner in $path"
}

proc raw_table {root corner} {
    set pairs {}
    foreach row [raw_rows [file join $root build design idvg.tsv]] {
        if {[dict get $row role] eq "source" && [dict get $row corner] eq $corner} {
            lappend pairs [dict get $row id_a] [dict get $row vgs_v]
        }
    }
    return $pairs
}

# Vsg inside the table
proc raw_vsg {pairs current} {
    foreach {i0 v0} [lrange $pairs 0 end-2] {i1 v1} [lrange $pairs 2 end] {
        if {$current >= $i0 && $current <= $i1} {
            return [expr {$v0 + ($v1 - $v0) * log($current / $i0) / log($i1 / $i0)}]
        }
    }
    error "raw_vsg: $current A is outside the table"
}

proc raw_value {path key} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$key (\\S+)\$" $text -> value]} {
        error "raw_value: no $key in $path"
    }
    return $value
}

# The local gain is kappa/UT times the table's slope of ln I against Vsg
# over 0.4 decade each side of the current, over its slope across the first
# 0.8 decade.
test loop-hand-gamma-lead {gamma_lead at tt_27 against m slope kd Ca Vdd gain / Cb within 1 %} -body {
    lassign [loop_result] root inputs result
    set figures [raw_row [file join $root design cell_figures.tsv] tt_27]
    set device [raw_row [file join $root build design devices.tsv] tt_27]
    set pairs [raw_table $root tt_27]
    set vdd [raw_value [file join $root specs ludel_loop.tcl] vdd]
    set m [raw_value [file join $root specs ludel_pump.tcl] m]
    set delay [expr {sqrt(97e-6 * 126.1e-6)}]
    set kd [expr {[dict get $figures kd_100u] + ([dict get $figures kd_1m] - [dict get $figures kd_100u]) * log10($delay / 1e-4)}]
    set ca [expr {[ludel::spec::mim_ff [dict get $result ca_side] tt_27 sky130A] * 1e-15}]
    set current [expr {$kd * $ca * $vdd / $delay}]
    # below the pump bench's 1.8 nA, where its slope is held flat
    set slope [dict get $figures lead_slope_1n8]
    set unit [expr {$current / 2}]
    set span [expr {10 ** 0.4}]
    set local [expr {log($span ** 2) / ([raw_vsg $pairs [expr {$unit * $span}]] - [raw_vsg $pairs [expr {$unit / $span}]])}]
    set low [expr {log([lindex $pairs 16] / [lindex $pairs 0]) / ([lindex $pairs 17] - [lindex $pairs 1])}]
    set gain [expr {([dict get $device kappa] / ([dict get $device ut_mv] * 1e-3)) * $local / $low}]
    set cb [expr {[dict get $result corners tt_27 cb_ff] * 1e-15}]
    set hand [expr {$m * $slope * $kd * $ca * $vdd * $gain / $cb}]
    list [expr {$current < 1.8e-9}] [within [dict get $result corners tt_27 gamma_lead] $hand 0.01]
} -result {1 1}

# At 1 us the current lies above the pump bench's 180 nA, so the two
# directions differ by the ratio of its slopes there and by nothing else.
test loop-hand-gamma-directions {at 1 us gamma_lag over gamma_lead is the pump's LAG slope over its LEAD slope} -body {
    lassign [loop_result] root inputs result
    set context [dict create kit [dict get $result kit] vdd [dict get $result vdd] m [dict get $result m] \
        ca_side [dict get $result ca_side] devices [dict get $inputs devices] table [dict get $inputs table] \
        figures [dict get $inputs figures]]
    set saved $ludel::root
    set ludel::root $root
    try {
        set lead [ludel::loop::gamma_at $context tt_27 1e-6 lead 1000.0]
        set lag [ludel::loop::gamma_at $context tt_27 1e-6 lag 1000.0]
    } finally {
        set ludel::root $saved
    }
    set figures [raw_row [file join $root design cell_figures.tsv] tt_27]
    within [expr {$lag / $lead}] [expr {[dict get $figures lag_slope_180n] / [dict get $figures lead_slope_180n]}] 0.001
} -result 1

test loop-hand-leakage {the leakage share at 1 ms at ff_85 against 2 I_leak t_i / (m kd Ca Vdd) within 1 %} -body {
    lassign [loop_result] root inputs result
    set figures [raw_row [file join $root design cell_figures.tsv] ff_85]
    set device [raw_row [file join $root build design devices.tsv] ff_85]
    set pairs [raw_table $root ff_85]
    set vdd [raw_value [file join $root specs ludel_loop.tcl] vdd]
    set m [raw_value [file join $root specs ludel_pump.tcl] m]
    set kd [dict get $figures kd_1m]
    set ca [expr {[ludel::spec::mim_ff [dict get $result ca_side] ff_85 sky130A] * 1e-15}]
    set unit [expr {$kd * $ca * $vdd / 1e-3 / 2}]
    # one unit at 1 ms lies below the table
    set first [lindex $pairs 0]
    set ut_over_kappa [expr {[dict get $device ut_mv] * 1e-3 / [dict get $device kappa]}]
    set vd [expr {$vdd - ([lindex $pairs 1] - $ut_over_kappa * log($first / $unit))}]
    set low [dict get $figures off_0v9_pa]
    set high [dict get $figures off_1v4_pa]
    set leak [expr {($low + ($high - $low) * ($vd - 0.9) / 0.5) * 1e-12}]
    set hand [expr {2 * $leak * 1e-3 / ($m * $kd * $ca * $vdd)}]
    list [expr {$unit < $first && $vd > 0.9 && $vd < 1.4}] [within [dict get $result corners ff_85 static 1m leakage] $hand 0.01]
} -result {1 1}

# IBIAS at ff_85 is 50 nA scaled by kT/q and by res_xhigh_po against tt_27:
# R = (1 + var_mult)(1 + tc1 dT + tc2 dT^2) with dT from 30 C
test loop-hand-supply {the tail and the source and Q4 terms at ff_85 within 1 %} -body {
    lassign [loop_result] root inputs result
    set figures [raw_row [file join $root design cell_figures.tsv] ff_85]
    set vdd [raw_value [file join $root specs ludel_loop.tcl] vdd]
    set kit [file join $::env(PDK_ROOT) sky130A]
    set channel [open [file join $kit libs.ref sky130_fd_pr spice sky130_fd_pr__res_xhigh_po__base.model.spice] r]
    set model [read $channel]
    close $channel
    regexp -line {^\+\s*tc1\s*=\s*(\S+)} $model -> tc1
    regexp -line {^\+\s*tc2\s*=\s*(\S+)} $model -> tc2
    set channel [open [file join $kit libs.tech ngspice r+c res_low__cap_low__lin.spice] r]
    regexp {sky130_fd_pr__res_xhigh_po__var_mult\s*=\s*(\S+)} [read $channel] -> spread
    close $channel
    set hot [expr {(1 + $spread) * (1 + $tc1 * 55 + $tc2 * 55 ** 2)}]
    set nominal [expr {1 + $tc1 * -3 + $tc2 * 9}]
    set bias [expr {50e-9 * (358.15 / 300.15) * $nominal / $hot}]
    # kd at 10 us, halfway in log t between the 1 us and 100 us points
    set kd [expr {([dict get $figures kd_1u] + [dict get $figures kd_100u]) / 2}]
    set ca [expr {[ludel::spec::mim_ff [dict get $result ca_side] ff_85 sky130A] * 1e-15}]
    set current [expr {$kd * $ca * $vdd / 10e-6}]
    # the tail: four times the copy of I_in from the group's two end units
    # into one diode unit, and IBIAS over two units in series beside it
    set tail [expr {4 * $current + $bias / 2}]
    set source_q4 [expr {2 * $current}]
    set parts [dict get $result corners ff_85 supply parts]
    list [within [dict get $parts tail] $tail 0.01] [within [dict get $parts source_q4] $source_q4 0.01]
} -result {1 1}

# The supply at 10 us is the bias, the PTAT core (two branches and a 5 nA
# start-up) and the three cells' currents of the supply bench
test loop-hand-supply-total {the supply total at ff_85 against the bias, the PTAT core and the bench's cells within 1 %} -body {
    lassign [loop_result] root inputs result
    set figures [raw_row [file join $root design cell_figures.tsv] ff_85]
    set supply [dict get $result corners ff_85 supply]
    set bias [dict get $supply bias]
    set cells [expr {([dict get $figures idd_delay_na] + [dict get $figures idd_disc_na] + [dict get $figures idd_pump_na]) * 1e-9}]
    set total [expr {$bias + 2 * $bias + 5e-9 + $cells}]
    list [within [dict get $supply total] $total 0.01] [expr {[dict get $supply total] > $cells + 3 * $bias}]
} -result {1 1}

# Cb units on a square grid at a pitch of the side and 0.84 um, against the
# cells' boxes with a quarter for routing
test loop-hand-area {the area against the Cb grid and the cells' boxes within 1 %} -body {
    lassign [loop_result] root inputs result
    set units [dict get $result units]
    set side [dict get $result side]
    set columns [expr {int(ceil(sqrt($units)))}]
    set rows [expr {int(ceil(double($units) / $columns))}]
    set pitch [expr {$side + 0.84}]
    set array [expr {($columns * $pitch + 0.84) * ($rows * $pitch + 0.84)}]
    set cells 0.0
    foreach cell {ludel_delay ludel_disc ludel_pump} {
        set channel [open [file join $root build run layout_$cell.out] r]
        regexp -line "^$cell: (\\S+) um x (\\S+) um" [read $channel] -> width height
        close $channel
        set cells [expr {$cells + $width * $height}]
    }
    set area [dict get $result area]
    list [within [dict get $area array] $array 0.01] [within [dict get $area cells] [expr {1.25 * $cells}] 0.01] \
        [within [dict get $area total] [expr {max($array, 1.25 * $cells)}] 0.01]
} -result {1 1 1}

# sqrt(q / (Ca Vdd)) and kappa sqrt(kT / Cb) / UT, root-summed and scaled by
# the loop factor 1 + gamma / (2 - gamma) on the variance
test loop-hand-jitter {the shot and Cb jitter terms at tt_27 within 1 %} -body {
    lassign [loop_result] root inputs result
    set device [raw_row [file join $root build design devices.tsv] tt_27]
    set kappa [dict get $device kappa]
    set ut [expr {[dict get $device ut_mv] * 1e-3}]
    set row [dict get $result corners tt_27]
    set ca [expr {[ludel::spec::mim_ff [dict get $result ca_side] tt_27 sky130A] * 1e-15}]
    set cb [expr {[dict get $row cb_ff] * 1e-15}]
    set shot [expr {sqrt(1.602176634e-19 / ($ca * 1.8))}]
    set plate [expr {$kappa * sqrt(1.380649e-23 * 300.15 / $cb) / $ut}]
    set gamma [dict get $row gamma_lead]
    set total [expr {sqrt(($shot ** 2 + $plate ** 2) * (1 + $gamma / (2 - $gamma)))}]
    set jitter [dict get $row jitter]
    list [within [dict get $jitter shot] $shot 0.01] [within [dict get $jitter cb] $plate 0.01] \
        [within [dict get $jitter total] $total 0.01]
} -result {1 1 1}

# CELL FIGURES READER
proc figures_variant {name pattern replacement} {
    set original [viewFile [file join $ludel::root design cell_figures.tsv]]
    set text [regsub -line $pattern $original $replacement]
    if {$text eq $original} {
        error "figures_variant $name: pattern '$pattern' matched nothing"
    }
    return [makeFile $text $name]
}

test loop-figures-project {the project's cell figures read with 15 corners} -body {
    set figures [ludel::loop::read_cell_figures [file join $ludel::root design cell_figures.tsv]]
    list [dict size $figures] [lindex [dict keys $figures] 0] [dict exists $figures tt_27 kd_1u]
} -result {15 tt_27 1}

test loop-figures-missing {a missing cell figures file is refused} -body {
    loop_error {ludel::loop::read_cell_figures [file join [temporaryDirectory] none_figures.tsv]}
} -match glob -result "LUDEL: *none_figures.tsv: cannot read the cell bench figures*"

test loop-figures-column {a header without lag_extra_ns is refused} -body {
    loop_error {ludel::loop::read_cell_figures [figures_variant no_column.tsv {\tlag_extra_ns\t} "\t"]}
} -match glob -result "LUDEL: *no_column.tsv:2: no column lag_extra_ns in the header"

test loop-figures-twice {a corner given twice is refused} -body {
    loop_error {ludel::loop::read_cell_figures [figures_variant twice.tsv {^(tt_m40\t.*)$} "\\1\n\\1"]}
} -match glob -result "LUDEL: *twice.tsv: corner tt_m40 given twice"
