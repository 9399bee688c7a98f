# SYNTHETIC SWEEPS

proc sweep_file {name voltages currents} {
    set lines [lmap voltage $voltages current $currents {format "%.8e %.8e" $voltage $current}]
    return [makeFile [join $lines \n] $name]
}

proc gate_voltages {} {
    set result {}
    for {set i 0} {$i <= 1000} {incr i} {
        lappend result [expr {-0.2 + 0.002 * $i}]
    }
    return $result
}

proc drain_voltages {} {
    set result {}
    for {set i 1} {$i <= 100} {incr i} {
        lappend result [expr {0.002 * $i}]
    }
    return $result
}

# EKV in saturation, Is ln^2(1 + exp((kappa Vg - Vt) / 2 UT)), which is
# I0 exp(kappa Vg / UT) in weak inversion with I0 = Is exp(-Vt / UT), over a
# floor of 0.9 pA as gmin leaves at |Vds| = 0.9 V
proc ekv_currents {voltages kappa ut vt specific {floor 0.9e-12}} {
    lmap voltage $voltages {
        expr {$specific * log(1 + exp(($kappa * $voltage - $vt) / (2 * $ut))) ** 2 + $floor}
    }
}

proc drain_currents {voltages ut saturation dibl} {
    lmap voltage $voltages {expr {$saturation * (1 - exp(-$voltage / $ut)) * exp($dibl * $voltage)}}
}

# Piecewise exponential: ln Id rises by each slope (1/V) over its run of steps
proc piecewise_currents {voltages runs} {
    set log [expr {log(1e-12)}]
    set result [list [expr {exp($log)}]]
    set steps {}
    foreach {count slope} $runs {
        lappend steps {*}[lrepeat $count $slope]
    }
    for {set i 1} {$i < [llength $voltages]} {incr i} {
        set slope [lindex $steps [expr {min($i - 1, [llength $steps] - 1)}]]
        set log [expr {$log + $slope * ([lindex $voltages $i] - [lindex $voltages $i-1])}]
        lappend result [expr {exp($log)}]
    }
    return $result
}

proc near {value expected share} {
    expr {abs($value / $expected - 1) < $share}
}

# RECOVERY OF KNOWN PARAMETERS
test extract-exponential {a pure exponential gives back kappa/UT, I0 and UT} -body {
    set gate_v [lrange [gate_voltages] 0 300]
    set gate_a [lmap voltage $gate_v {expr {2e-14 * exp(0.7 * $voltage / 0.02586)}}]
    set drain_v [drain_voltages]
    set drain_a [drain_currents $drain_v 0.02586 1e-10 0.1]
    set gate [ludel::extract::fit_gate test $gate_v $gate_a]
    set drain [ludel::extract::fit_drain test $drain_v $drain_a]
    list [near [expr {[dict get $gate slope] * [dict get $drain ut]}] 0.7 1e-4] \
        [near [expr {exp([dict get $gate intercept])}] 2e-14 1e-4] \
        [near [dict get $drain ut] 0.02586 1e-4] [near [dict get $drain dibl] 0.1 1e-3] \
        [dict get $gate points]
} -result {1 1 1 1 299}

# An EKV slope reaches kappa/UT only far below the specific current, so over a
# 0.9 pA floor the steepest run (13 pA to 2.3 nA here) reads kappa 3.4 % low.
test extract-ekv {an EKV device over a gmin floor gives back UT, kappa 2 to 5 % low, I0 within 30 %} -body {
    set kappa 0.7
    set ut 0.025865
    set gate_v [gate_voltages]
    set gate_a [ekv_currents $gate_v $kappa $ut 0.35 1e-7]
    set drain_v [drain_voltages]
    set drain_a [drain_currents $drain_v $ut 2e-10 0.0]
    set sweeps [dict create gate [list $gate_v $gate_a] drain [list $drain_v $drain_a] bias 0.2]
    set figures [ludel::extract::device_figures test 27 $sweeps]
    set i0 [expr {1e-7 * exp(-0.35 / $ut)}]
    set low [expr {1 - [dict get $figures kappa] / $kappa}]
    list [expr {$low > 0.02 && $low < 0.05}] [near [dict get $figures ut] $ut 1e-3] \
        [near [dict get $figures i0] $i0 0.3] \
        [expr {[dict get $figures from_a] > 10 * 0.9e-12 && [dict get $figures to_a] < 1e-7 / 10}]
} -result {1 1 1 1}

test extract-thermal-hand {kT/q at 27 C against a hand calculation, 1.380649e-23 x 300.15 / 1.602176634e-19 = 25.865 mV} -body {
    format %.3f [expr {[ludel::extract::thermal_voltage 27] * 1e3}]
} -result 25.865

# STEEPEST RUN, IN BOTH ORDERS
test extract-steep-first {the steeper of two exponential runs is the fit, when it comes first} -body {
    set voltages [gate_voltages]
    set gate [ludel::extract::fit_gate test $voltages [piecewise_currents $voltages {300 30.0 700 20.0}]]
    list [format %.3f [dict get $gate slope]] [dict get $gate points]
} -result {30.000 299}

test extract-steep-second {the steeper of two exponential runs is the fit, when it comes second} -body {
    set voltages [gate_voltages]
    set gate [ludel::extract::fit_gate test $voltages [piecewise_currents $voltages {300 20.0 700 30.0}]]
    list [format %.3f [dict get $gate slope]] [dict get $gate points]
} -result {30.000 699}

test extract-points-below {19 weak-inversion points are too few} -body {
    set voltages [gate_voltages]
    ludel::extract::fit_gate test $voltages [piecewise_currents $voltages {400 20.0 20 40.0 580 20.0}]
} -returnCodes error -match glob -result "test: 19 weak-inversion points (local slope within 5 % of its peak), fewer than 20"

test extract-points-at {20 weak-inversion points are enough} -body {
    set voltages [gate_voltages]
    dict get [ludel::extract::fit_gate test $voltages [piecewise_currents $voltages {400 20.0 21 40.0 579 20.0}]] points
} -result 20

# CHECKS AGAINST A SECOND SOURCE
# UT within 0.85 to 1.15 of kT/q; the swing read off the sweep within 0.9 to
# 1.1 of ln 10 UT/kappa
proc checked {ut_share swing_share {kappa 0.7}} {
    set thermal 0.025865
    set ut [expr {$ut_share * $thermal}]
    set swing [expr {$swing_share * log(10) * $ut / $kappa}]
    ludel::extract::check_figures test [dict create kappa $kappa ut $ut thermal $thermal swing $swing]
    return ok
}

test extract-ut-below {UT at 0.849 of kT/q is refused} -body {
    checked 0.849 1.0
} -returnCodes error -match glob -result "test: UT is * mV, 0.849 of kT/q (25.86 mV), outside 0.85 to 1.15"

test extract-ut-low-edge {UT at 0.851 of kT/q is accepted} -body {checked 0.851 1.0} -result ok
test extract-ut-high-edge {UT at 1.149 of kT/q is accepted} -body {checked 1.149 1.0} -result ok

test extract-ut-above {UT at 1.151 of kT/q is refused} -body {
    checked 1.151 1.0
} -returnCodes error -match glob -result "*1.151 of kT/q*outside 0.85 to 1.15"

test extract-ut-over-kappa {UT/kappa reported as UT (0.7) is refused} -body {
    checked [expr {1 / 0.7}] 1.0
} -returnCodes error -match glob -result "*1.429 of kT/q*"

test extract-ut-double {twice kT/q is refused} -body {
    checked 2.0 1.0
} -returnCodes error -match glob -result "*2 of kT/q*"

test extract-swing-below {a swing at 0.899 of ln 10 UT/kappa is refused} -body {
    checked 1.0 0.899
} -returnCodes error -match glob -result "test: the swing read off the sweep is * mV a decade, 0.899 of ln 10 UT/kappa*"

test extract-swing-edges {swings at 0.901 and 1.099 of ln 10 UT/kappa are accepted} -body {
    list [checked 1.0 0.901] [checked 1.0 1.099]
} -result {ok ok}

test extract-swing-above {a swing at 1.101 of ln 10 UT/kappa is refused} -body {
    checked 1.0 1.101
} -returnCodes error -match glob -result "*1.101 of ln 10 UT/kappa*"

test extract-swing-half-kappa {a kappa reported at half its value reads a swing at 0.5 and is refused} -body {
    checked 1.0 0.5
} -returnCodes error -match glob -result "*0.5 of ln 10 UT/kappa*"

# DRAIN FIT
test extract-drain-linear {a current linear in Vds has no UT inside the scan} -body {
    set voltages [drain_voltages]
    ludel::extract::fit_drain test $voltages [lmap voltage $voltages {expr {1e-9 * $voltage}}]
} -returnCodes error -match glob -result "test: the drain fit does not converge (best UT * mV is at the end of 0.005 to 0.08 V)"

test extract-drain-flat {a current flat in Vds has no UT inside the scan} -body {
    set voltages [drain_voltages]
    ludel::extract::fit_drain test $voltages [lrepeat [llength $voltages] 1e-9]
} -returnCodes error -match glob -result "test: the drain fit does not converge*"

test extract-drain-scan-ends {UT of 6 mV and 79 mV lie inside the scan and are given back} -body {
    set voltages [drain_voltages]
    lmap ut {0.006 0.079} {
        format %.4f [dict get [ludel::extract::fit_drain test $voltages [drain_currents $voltages $ut 1e-10 0.0]] ut]
    }
} -result {0.0060 0.0790}

test extract-drain-scan-past {UT of 82 mV lies past the scan and is refused} -body {
    set voltages [drain_voltages]
    ludel::extract::fit_drain test $voltages [drain_currents $voltages 0.082 1e-10 0.0]
} -returnCodes error -match glob -result "test: the drain fit does not converge (best UT 80 mV is at the end of 0.005 to 0.08 V)"

test extract-drain-scan-below {UT of 4 mV lies below the scan and is refused} -body {
    set voltages [drain_voltages]
    ludel::extract::fit_drain test $voltages [drain_currents $voltages 0.004 1e-10 0.0]
} -returnCodes error -match glob -result "test: the drain fit does not converge (best UT 5 mV is at the end of 0.005 to 0.08 V)"

test extract-drain-zero {a current of zero in the drain sweep is an error} -body {
    set voltages [drain_voltages]
    ludel::extract::fit_drain test $voltages [lreplace [drain_currents $voltages 0.025 1e-10 0.0] 5 5 0.0]
} -returnCodes error -match glob -result "test: |Vds| 0.012 V with current 0.0 A; both must be above zero"

test extract-drain-repeated {a drain sweep whose voltage does not rise is an error} -body {
    set voltages [lreplace [drain_voltages] 10 10 0.02]
    ludel::extract::fit_drain test $voltages [drain_currents $voltages 0.025 1e-10 0.0]
} -returnCodes error -match glob -result "test: the drain voltage does not rise at |Vds| = 0.02 V"

# TABLE
test extract-table-exact {the table of an exponential, 1 pA x exp(20 Vgs), is ln(I / 1 pA) / 20 at each current} -body {
    set voltages [gate_voltages]
    set currents [lmap voltage $voltages {expr {1e-12 * exp(20 * $voltage)}}]
    set table [ludel::extract::table test $voltages $currents]
    set worst 0
    foreach {current voltage} $table {
        set worst [expr {max($worst, abs($voltage - log($current / 1e-12) / 20))}]
    }
    list [expr {[llength $table] / 2}] [format %.4g [lindex $table 0]] [format %.4g [lindex $table end-1]] [expr {$worst < 1e-9}]
} -result {41 1e-10 1e-06 1}

# An exponential from FIRST at -0.2 V to LAST at 1.8 V
proc span_currents {first last} {
    set voltages [gate_voltages]
    set slope [expr {log($last / $first) / 2.0}]
    return [lmap voltage $voltages {expr {$first * exp($slope * ($voltage + 0.2))}}]
}

test extract-table-ends-inside {a sweep from 99 pA to 1.01 uA gives the whole table} -body {
    llength [ludel::extract::table test [gate_voltages] [span_currents 0.99e-10 1.01e-6]]
} -result 82

test extract-table-start-past {a sweep that starts at 101 pA is refused} -body {
    ludel::extract::table test [gate_voltages] [span_currents 1.01e-10 1e-5]
} -returnCodes error -match glob -result "test: already 1.01e-10 A at |Vgs| = -0.2 V, above the table's 1e-10 A"

test extract-table-end-past {a sweep that ends at 0.99 uA is refused} -body {
    ludel::extract::table test [gate_voltages] [span_currents 1e-12 0.99e-6]
} -returnCodes error -match glob -result "test: the current stays below 1e-06 A up to |Vgs| = 1.8 V"

test extract-table-high-start {a sweep that starts above 100 pA cannot give the table} -body {
    set voltages [gate_voltages]
    ludel::extract::table test $voltages [lmap voltage $voltages {expr {1e-8 * exp(20 * $voltage)}}]
} -returnCodes error -match glob -result "test: already * A at |Vgs| = -0.2 V, above the table's 1e-10 A"

test extract-table-short {a sweep that never reaches 1 uA cannot give the table} -body {
    set voltages [gate_voltages]
    ludel::extract::table test $voltages [lmap voltage $voltages {expr {1e-13 * exp(5 * $voltage)}}]
} -returnCodes error -match glob -result "test: the current stays below * A up to |Vgs| = 1.8 V"

test extract-table-fold {a current that falls inside the table's range is an error} -body {
    set voltages [gate_voltages]
    set currents [lmap voltage $voltages {expr {1e-12 * exp(20 * $voltage)}}]
    set currents [lreplace $currents 350 350 [expr {[lindex $currents 349] * 0.9}]]
    ludel::extract::table test $voltages $currents
} -returnCodes error -match glob -result "test: the current falls at |Vgs| = 0.5 V inside the table's range"

# GARBLED OR CUT OUTPUT
test extract-sweep-cut {a sweep file with fewer points than the sweep is refused} -body {
    set path [sweep_file cut.dat [lrange [drain_voltages] 0 49] [lrepeat 50 1e-9]]
    ludel::extract::read_sweep $path 100
} -returnCodes error -match glob -result "*cut.dat: 50 points, not 100, so the sweep is cut short or garbled"

test extract-sweep-garbled {a sweep line that is not two numbers is refused} -body {
    set lines [lmap voltage [drain_voltages] {format "%.6e 1e-9" $voltage}]
    set path [makeFile [join [lreplace $lines 7 7 "1.6e-02 nan"] \n] garbled.dat]
    ludel::extract::read_sweep $path 100
} -returnCodes error -match glob -result "*garbled.dat:8: not a voltage and a current: 1.6e-02 nan"

test extract-sweep-missing {a missing sweep file is refused} -body {
    ludel::extract::read_sweep [file join [temporaryDirectory] no_such_sweep.dat] 100
} -returnCodes error -match glob -result "*no_such_sweep.dat: cannot read a sweep"

test extract-bias-no-end {a bias file without its end line means the run stopped early} -body {
    ludel::extract::read_biases [makeFile "bias source tt_27 0.56\n" bias_cut.txt] tt
} -returnCodes error -match glob -result "*bias_cut.txt: no end line, so the run of tt stopped early"

test extract-bias-garbled {a garbled bias line is refused} -body {
    ludel::extract::read_biases [makeFile "bias source tt_27\nend tt\n" bias_garbled.txt] tt
} -returnCodes error -match glob -result "*bias_garbled.txt:1: not a bias line: bias source tt_27"

proc failed_run {name status output} {
    set folder [file join [temporaryDirectory] runs_$name]
    file delete -force $folder
    file mkdir [file join $folder tt]
    makeFile $status status [file join $folder tt]
    makeFile $output extract.out [file join $folder tt]
    return $folder
}

test extract-ngspice-no-model {ngspice finding no model for a size is an error naming the run} -body {
    set folder [failed_run no_model 1 "Error on line 12 or its substitute:\ncould not find a valid modelname\n"]
    ludel::extract::read_job $folder tt {tt_27} {} {}
} -returnCodes error -match glob -result "extract tt: ngspice found no model for a device size (see *extract.out)"

test extract-ngspice-timeout {a run that timed out is an error} -body {
    ludel::extract::read_job [failed_run timeout 124 ""] tt {tt_27} {} {}
} -returnCodes error -match glob -result "extract tt: ngspice timed out after 900 s*"

test extract-ngspice-error-line {an ngspice error line fails a run that ended with status 0} -body {
    ludel::extract::read_job [failed_run error_line 0 "Error: bias: no such vector.\n"] tt {tt_27} {} {}
} -returnCodes error -match glob -result "extract tt: ngspice reported 'Error: bias: no such vector.'*"

# DEVICE SPEC
proc devices_spec {name text} {
    return [makeFile "kit sky130A\ndevices {\n$text\n}\n" $name]
}

test extract-spec-project {the project's device list is read with the sizes of its cells} -body {
    set devices [dict get [ludel::extract::read_spec [file join $ludel::root specs devices.tcl]] devices]
    lmap role {source tail ptat_mirror} {
        list [dict get $devices $role model] [dict get $devices $role polarity] [dict get $devices $role w] [dict get $devices $role l]
    }
} -result {{pfet_01v8 p 8 1} {nfet_01v8 n 1 4} {pfet_01v8_lvt p 8 4}}

test extract-spec-unknown-device {a device LUDEL does not extract is refused} -body {
    ludel::extract::read_spec [devices_spec unknown_device.tcl "q1 {model pnp_05v5 w 1 l 1}"]
} -returnCodes error -match glob -result "*unknown_device.tcl: devices.q1.model: unknown device 'pnp_05v5' (known: *)"

test extract-spec-no-model-size {a length the kit has no lvt PMOS model for is refused before any run} -body {
    ludel::extract::read_spec [devices_spec short_lvt.tcl "ptat_mirror {model pfet_01v8_lvt w 8 l 0.15}"]
} -returnCodes error -match glob -result "*devices.ptat_mirror: the kit has no pfet_01v8_lvt model for W=8 L=0.15 (L 0.35 to 20.2 um, W 0.42 to 1010 um)"

test extract-spec-nokit {a kit that is not installed is refused} -body {
    ludel::extract::read_spec [makeFile "kit nokit\ndevices {tail {model nfet_01v8 w 1 l 4}}\n" nokit_devices.tcl]
} -returnCodes error -match glob -result "*nokit_devices.tcl: kit: 'nokit' is not installed under PDK_ROOT*"

test extract-spec-wrong-model {a cell role drawn with another model is refused} -body {
    ludel::extract::read_spec [devices_spec wrong_model.tcl "source {model nfet_01v8 cell ludel_delay}"]
} -returnCodes error -match glob -result "*devices.source: xschem/ludel_delay.sch draws 'source' as pfet_01v8, not nfet_01v8"

test extract-spec-cell-and-size {a role with both a cell and its own size is refused} -body {
    ludel::extract::read_spec [devices_spec both.tcl "tail {model nfet_01v8 cell ludel_delay w 1 l 4}"]
} -returnCodes error -match glob -result "*devices.tail: give either cell or w and l"

test extract-spec-unknown-role {a cell that does not size the role is refused} -body {
    ludel::extract::read_spec [devices_spec no_role.tcl "pump_n {model nfet_01v8 cell ludel_delay}"]
} -returnCodes error -match glob -result "*devices.pump_n: specs/ludel_delay.tcl sizes no role 'pump_n'"

test extract-spec-unknown-key {an unknown key of a device is refused} -body {
    ludel::extract::read_spec [devices_spec bad_key.tcl "tail {model nfet_01v8 w 1 l 4 m 2}"]
} -returnCodes error -match glob -result "*devices.tail.m: unknown key"

# COMMAND: NOTHING WRITTEN ON A FAILURE
proc extract_root {name} {
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    file mkdir $root
    foreach folder {specs xschem signoff} {
        file copy [file join $ludel::root $folder] [file join $root $folder]
    }
    return $root
}

proc extract_in {root args} {
    set saved $ludel::root
    set ludel::root $root
    set status [catch {ludel::extract::run {*}$args} result options]
    set ludel::root $saved
    return -options $options $result
}

test extract-command-bad-size {a size with no model stops the command before any run and writes nothing} -body {
    set root [extract_root bad_size]
    makeFile "kit sky130A\ndevices {tail {model nfet_01v8 w 0.3 l 4}}\n" devices.tcl [file join $root specs]
    set status [catch {extract_in $root} message]
    list $status [string match "*the kit has no nfet_01v8 model for W=0.3 L=4*" $message] \
        [file exists [file join $root build run extract]] [file exists [file join $root build design]]
} -result {1 1 0 0}

# A stand-in ngspice on PATH writes every sweep three points long
test extract-command-cut-sweeps {cut sweeps stop the command and nothing is written} -setup {
    set saved_path $::env(PATH)
    set bin [file join [temporaryDirectory] fake_ngspice]
    file mkdir $bin
    file copy -force [file join $ludel::root tests cases fake_ngspice] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set ::env(PATH) $bin:$saved_path
} -body {
    set root [extract_root cut_sweeps]
    set status [catch {extract_in $root} message]
    list $status [string match "*gate_source_tt_27.dat: 3 points, not 1001, so the sweep is cut short or garbled" $message] \
        [file exists [file join $root build design devices.tsv]] [file exists [file join $root build design idvg.tsv]]
} -cleanup {
    set ::env(PATH) $saved_path
} -result {1 1 0 0}

test extract-command-arguments {an unknown argument is refused} -body {
    ludel::extract::run --runs temperature
} -returnCodes error -result "extract takes no argument, or --runs process|corner"

# SECOND SIMULATION
# The kit's devices are replaced by behavioural ones with a known law,
# Is ln^2(1 + exp((kappa |Vgs| - Vt) / 2 UT)) (1 - exp(-|Vds|/UT)), and a
# 1 TOhm drain leak as ngspice's gmin gives, through the same deck and fits.
# From the EKV case above, kappa reads 2 to 5 % low.
test extract-second-simulation {the deck and fits give back UT and kappa of behavioural NMOS and PMOS} -body {
    set folder [file join [temporaryDirectory] behavioural]
    file delete -force $folder
    file mkdir [file join $folder tt]
    set corners [dict create tt_27 {process tt temp 27 vdd 1.8 cap nom res nom}]
    set devices [dict create \
        nmos {model nfet_01v8 polarity n w 1 l 4} \
        pmos {model pfet_01v8 polarity p w 8 l 1}]
    set deck [ludel::extract::deck sky130A tt {tt_27} $corners $devices]
    set law {1e-7*ln(1+exp((KAPPA*VG-0.35)/(2*0.025865)))**2*(1-exp(-VD/0.025865))}
    set nlaw [string map {KAPPA 0.6 VG v(g,s) VD v(d,s)} $law]
    set plaw [string map {KAPPA 0.75 VG v(s,g) VD v(s,d)} $law]
    set models ".subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1\nB1 d s I=$nlaw\nR1 d s 1e12\n.ends\n"
    append models ".subckt sky130_fd_pr__pfet_01v8 d g s b W=1 L=1\nB1 s d I=$plaw\nR1 s d 1e12\n.ends"
    set deck [regsub -line {^\.lib .*$} $deck $models]
    set channel [open [file join $folder tt extract.sp] w]
    puts -nonewline $channel $deck
    close $channel
    ludel::extract::run_jobs $folder {tt tt_27}
    set sweeps [ludel::extract::read_job $folder tt {tt_27} $corners $devices]
    set n [ludel::extract::device_figures nmos 27 [dict get $sweeps tt_27 nmos]]
    set p [ludel::extract::device_figures pmos 27 [dict get $sweeps tt_27 pmos]]
    set n_low [expr {1 - [dict get $n kappa] / 0.6}]
    set p_low [expr {1 - [dict get $p kappa] / 0.75}]
    list [expr {$n_low > 0.02 && $n_low < 0.05}] [near [dict get $n ut] 0.025865 0.005] \
        [expr {$p_low > 0.02 && $p_low < 0.05}] [near [dict get $p ut] 0.025865 0.005]
} -errorOutput * -match glob -result {1 1 1 1}

# THE BUILT EXTRACTION
# Every device at every corner, UT against kT/q worked out here from the
# corner's temperature, the swing against ln 10 UT/kappa
proc built_devices {} {
    set path [file join $ludel::root build design devices.tsv]
    if {![file exists $path]} {
        error "$path is missing; the extraction tests need 'make build' first"
    }
    set lines [split [string trim [viewFile $path]] \n]
    set header [split [lindex $lines 1] \t]
    return [lmap line [lrange $lines 2 end] {
        set row {}
        foreach key $header value [split $line \t] {
            dict set row $key $value
        }
        set row
    }]
}

test extract-built-complete {the built extraction holds every device at every corner} -body {
    set rows [built_devices]
    set corners [dict keys [ludel::spec::corners]]
    set roles [lsort -unique [lmap row $rows {dict get $row role}]]
    set missing {}
    foreach role $roles {
        foreach corner $corners {
            if {[llength [lsearch -all -inline -exact [lmap row $rows {list [dict get $row role] [dict get $row corner]}] [list $role $corner]]] != 1} {
                lappend missing $role/$corner
            }
        }
    }
    list $roles [llength $corners] $missing
} -result {{ptat_mirror source tail} 15 {}}

test extract-built-ut {every built UT lies within 15 % of kT/q at its corner's temperature} -body {
    set outside {}
    foreach row [built_devices] {
        set thermal_mv [expr {1.380649e-23 * ([dict get $row temp_c] + 273.15) / 1.602176634e-19 * 1e3}]
        set share [expr {[dict get $row ut_mv] / $thermal_mv}]
        if {$share < 0.85 || $share > 1.15} {
            lappend outside "[dict get $row role]/[dict get $row corner] $share"
        }
    }
    set outside
} -result {}

test extract-built-swing {every built swing lies within 10 % of ln 10 UT/kappa} -body {
    set outside {}
    foreach row [built_devices] {
        set share [expr {[dict get $row swing_mv] / (log(10) * [dict get $row ut_mv] / [dict get $row kappa])}]
        if {$share < 0.9 || $share > 1.1} {
            lappend outside "[dict get $row role]/[dict get $row corner] $share"
        }
    }
    set outside
} -result {}
