# CASES
# Raw files are waveforms, so none is committed. ngspice writes pulses.raw and
# pulses_ascii.raw from pulses.sp, and make_cases.tcl writes the hand-made
# cases and cuts its two binary ones from pulses.raw, into this run's folder.
set transitions_folder [file join [temporaryDirectory] transitions_cases]
file delete -force $transitions_folder
file mkdir $transitions_folder
file copy [file join $ludel::root tests cases transitions pulses.sp] $transitions_folder
exec sh -c "cd '$transitions_folder' && ngspice -b pulses.sp > pulses.out 2>&1"
exec [info nameofexecutable] [file join $ludel::root tests cases transitions make_cases.tcl] $transitions_folder

proc transitions_case {name} {
    return [file join $::transitions_folder $name]
}

proc transitions_report {name args} {
    return [ludel::transitions::report [transitions_case $name] {*}$args]
}

# The cases of make_cases.tcl have 61 points 0.1 us apart at VDD 1.8 V;
# P1 reaches VDD/2 at points 10, 30 and 50, so window 1 is points 10 to 29
# and window 2 (the last) points 30 to 49: 20 timepoints each. With band 0.1
# a node is low below 0.72 V and high above 1.08 V.

# NAMES
test transitions-cell {a node's cell from its hierarchical or flat name, the nets between the cells and the ports to the loop} -body {
    lmap name {v(xloop.xdelay.q) xloop.xdelay_q V(XLOOP.XDISC.Q1) v(xloop.xdisc_q1) xloop.xpump.up
            xloop.xpump_sp v(xloop.rst) xloop.lead v(dp1) vd ibias} {
        ludel::transitions::cell_of $name
    }
} -result {ludel_delay ludel_delay ludel_disc ludel_disc ludel_pump ludel_pump ludel_loop ludel_loop ludel_loop ludel_loop ludel_loop}

test transitions-counted {the time, supplies, bench inputs, currents and model nodes are not counted} -body {
    lmap {name type} {time time v(vdd) voltage VSS voltage v(p1) voltage P2 voltage i(vdd) current
            vdd#branch current i(v.xloop.vlead) voltage v(m.xloop.xdelay.xa1.msky130_fd_pr__pfet_01v8#body) voltage
            v(xloop.xdisc.q1) voltage v(dp1) voltage v(vd) voltage} {
        ludel::transitions::is_counted $name $type
    }
} -result {0 0 0 0 0 0 0 0 0 1 1 1}

# COUNTS
test transitions-three {a delay node switching three times each way in the last window counts 6} -body {
    # q rises at points 33, 39, 45 and falls at 36, 42, 48: 6 transitions in
    # 20 timepoints, 3.3 a transition; the current, the branch and the model
    # node beside it switch alike and are left out, and so is P2
    transitions_report three.raw
} -result [list "period 2 from 3e-06 to 5e-06 s, vdd 1.8 V, band 0.1" \
    "cell ludel_delay transitions 6 nodes 1" "cell ludel_disc transitions 0 nodes 0" \
    "cell ludel_pump transitions 0 nodes 0" "cell ludel_loop transitions 0 nodes 0" \
    "node ludel_delay xloop.xdelay.q 6" \
    "total transitions 6 nodes 1 timepoints 20 timepoints_a_transition 3.3"]

test transitions-period-one {-period 1 counts the first window, 2 where the last has 6} -body {
    # Window 1: q rises at point 13 and falls at 21; its rise at 53 lies
    # after both windows
    list [lindex [transitions_report three.raw] end] [lindex [transitions_report three.raw -period 1] 0] \
        [lindex [transitions_report three.raw -period 1] end]
} -result [list "total transitions 6 nodes 1 timepoints 20 timepoints_a_transition 3.3" \
    "period 1 from 1e-06 to 3e-06 s, vdd 1.8 V, band 0.1" \
    "total transitions 2 nodes 1 timepoints 20 timepoints_a_transition 10.0"]

test transitions-hover {a node hovering about VDD/2 inside the band counts 0, one excursion past it after hovering counts 1} -body {
    # hover: 0.8 V and 1.0 V in turn from point 8; excursion: the same, but
    # 1.8 V at point 41 (past 1.08 V from point 40, coming from 0 V), then
    # hovering again from point 43
    lrange [transitions_report hover.raw] 1 end
} -result [list "cell ludel_delay transitions 0 nodes 0" "cell ludel_disc transitions 1 nodes 1" \
    "cell ludel_pump transitions 0 nodes 0" "cell ludel_loop transitions 0 nodes 0" \
    "node ludel_disc xloop.xdisc.excursion 1" \
    "total transitions 1 nodes 1 timepoints 20 timepoints_a_transition 20.0"]

test transitions-band-edge {a pulse 1 mV past a band edge counts both ways, one 1 mV short of it nothing} -body {
    # 0 V to 1.081 V and back: 2; to 1.079 V: 0; 1.8 V to 0.719 V and
    # back: 2; to 0.721 V: 0
    lsearch -all -inline [transitions_report edge.raw] node*
} -result {{node ludel_pump xloop.xpump.past_high 2} {node ludel_pump xloop.xpump.past_low 2}}

test transitions-band-wider {band 0.2 (0.36 V to 1.44 V) leaves the 1.081 V and 0.719 V pulses uncounted} -body {
    lindex [transitions_report edge.raw -band 0.2] end
} -result "total transitions 0 nodes 0 timepoints 20 timepoints_a_transition -"

set transitions_order [list "period 2 from 3e-06 to 5e-06 s, vdd 1.8 V, band 0.1" \
    "cell ludel_delay transitions 0 nodes 0" "cell ludel_disc transitions 2 nodes 1" \
    "cell ludel_pump transitions 6 nodes 2" "cell ludel_loop transitions 4 nodes 2" \
    "node ludel_disc xloop.xdisc_q1 2" "node ludel_pump xloop.xpump.up 4" "node ludel_pump xloop.xpump.dn 2" \
    "node ludel_loop dp1 2" "node ludel_loop xloop.rst 2" \
    "total transitions 12 nodes 5 timepoints 20 timepoints_a_transition 1.7"]

test transitions-order {nodes sort by cell, by count (up 4 before dn 2) and by name, the cells' unequal totals apart} -body {
    # Pump: up 4, dn 2 = 6; loop: dp1 2, rst 2 = 4, vd none; the flat
    # discriminator node 2; 12 in 20 timepoints, 1.7 a transition
    transitions_report order_ab.raw
} -result $transitions_order

test transitions-order-reversed {the same vectors in the reverse order of the file give the same lines} -body {
    transitions_report order_ba.raw
} -result $transitions_order

test transitions-held {nodes inside the band at the window's start keep the side they came from: 1 each, not 0 or 2} -body {
    # held: 1.8 V until point 27, 0.9 V from 28 to 34 (over the start at
    # 30), 0 V at 35: one fall; rising: 0 V, the same 0.9 V, 1.8 V at 35:
    # one rise
    lsearch -all -inline [transitions_report held.raw] node*
} -result {{node ludel_delay xloop.xdelay.held 1} {node ludel_delay xloop.xdelay.rising 1}}

# NGSPICE'S FILES
test transitions-ngspice-binary {ngspice's binary raw of pulses.sp counts its pulses} -body {
    # Window 2, 1.105 to 2.105 us: q rises at 1.15, 1.40, 1.65, 1.90 us and
    # falls 125 ns after each: 8; q1 rises at 1.3 us and falls at 1.61 us:
    # 2; lead hovers 0.8 V to 1.0 V: 0
    lsearch -all -inline -regexp [transitions_report pulses.raw] {^(period|node|total)}
} -result [list "period 2 from 1.105e-06 to 2.105e-06 s, vdd 1.8 V, band 0.1" \
    "node ludel_delay xloop.xdelay.q 8" "node ludel_disc xloop.xdisc.q1 2" \
    "total transitions 10 nodes 2 timepoints 126 timepoints_a_transition 12.6"]

test transitions-ngspice-first-window {the first window of ngspice's run holds q's 8 only} -body {
    # Window 1, 0.105 to 1.105 us: q rises at 0.15, 0.40, 0.65, 0.90 us and
    # falls 125 ns after each: 8; q1 has not risen yet
    lsearch -all -inline -regexp [transitions_report pulses.raw -period 1] {^(node|total)}
} -result [list "node ludel_delay xloop.xdelay.q 8" \
    "total transitions 8 nodes 1 timepoints 117 timepoints_a_transition 14.6"]

test transitions-ngspice-ascii {the binary raw reads as ngspice's ASCII raw of the same run} -body {
    # The ASCII file holds the voltages and one current of the run
    expr {[transitions_report pulses.raw] eq [transitions_report pulses_ascii.raw]
        && [transitions_report pulses.raw -period 1] eq [transitions_report pulses_ascii.raw -period 1]}
} -result 1

test transitions-cases-written {the run's folder holds the 17 cases of make_cases.tcl and ngspice's two files} -body {
    llength [glob -directory $::transitions_folder *.raw]
} -result 19

# FAILURES
test transitions-missing {a missing raw file is named} -body {
    transitions_report no_such.raw
} -returnCodes error -match glob -result "*no_such.raw: no such raw file"

test transitions-garbled-header {a No. Points that is not a whole number fails} -body {
    transitions_report garbled_header.raw
} -returnCodes error -match glob -result "*garbled_header.raw: No. Points '6l' is not a whole number of 0 or more"

test transitions-missing-line {a header without No. Points fails} -body {
    transitions_report missing_points.raw
} -returnCodes error -match glob -result "*missing_points.raw: no 'No. Points' line in the header"

test transitions-short-ascii {No. Points 70 over 61 points of values fails} -body {
    transitions_report short_data.raw
} -returnCodes error -match glob -result "*short_data.raw: No. Points says 70 points, the values hold 61 whole points"

test transitions-short-binary {ngspice's binary raw cut to 100 of its 275 points fails} -body {
    # 275 points of 11 vectors are 24,200 bytes; 100 points are 8,800
    transitions_report cut_binary.raw
} -returnCodes error -match glob \
    -result "*cut_binary.raw: No. Points says 275 points of 11 vectors (24200 bytes), the data holds 8800 bytes (100 whole points)"

test transitions-not-number {a value with a letter in it is named with its point and vector} -body {
    transitions_report not_number.raw
} -returnCodes error -match glob \
    -result "*not_number.raw: point 33: the value '1.8000000000O0000e+00' of v(xloop.xdelay.q) is not a number"

test transitions-nan-binary {a NaN in a binary raw fails at its point} -body {
    transitions_report nan_binary.raw
} -returnCodes error -match glob -result "*nan_binary.raw: point 150: the value of v(xloop.xdelay.q) is not a number"

test transitions-complex {a complex plot is refused} -body {
    transitions_report complex.raw
} -returnCodes error -match glob -result "*complex.raw: a complex plot (Flags: complex); only real plots are read"

test transitions-no-p1 {a run without p1 fails} -body {
    transitions_report no_p1.raw
} -returnCodes error -match glob -result "*no_p1.raw: no 'p1' vector"

test transitions-no-vdd {a run without vdd fails} -body {
    transitions_report no_vdd.raw
} -returnCodes error -match glob -result "*no_vdd.raw: no 'vdd' vector"

test transitions-no-time {a run whose scale is not named time fails} -body {
    transitions_report no_time.raw
} -returnCodes error -match glob -result "*no_time.raw: no 'time' vector"

test transitions-no-window {P1 rising once leaves no complete window} -body {
    transitions_report one_rise.raw
} -returnCodes error -match glob -result "*one_rise.raw: no complete period: v(p1) rises through VDD/2 1 time(s), a period needs 2"

test transitions-period-range {-period 3 of two windows, and -period 0, fail} -body {
    list [catch {transitions_report three.raw -period 3} message] [string match "transitions: -period 3 is out of range: *three.raw holds 2 complete periods" $message] \
        [catch {transitions_report three.raw -period 0} message] $message
} -result {1 1 1 {transitions: -period '0' is not a whole number of 1 or more}}

test transitions-unknown-option {an unknown option is named with the known ones} -body {
    transitions_report three.raw -window 1
} -returnCodes error -result "transitions: unknown option '-window' (known: -period, -band)"

test transitions-band-range {bands of 0, 0.5, -0.1 and x are refused, 0.49 taken} -body {
    set results [lmap band {0 0.5 -0.1 x} {
        catch {transitions_report three.raw -band $band} message
        set message
    }]
    lappend results [lindex [transitions_report three.raw -band 0.49] 0]
} -result [list "transitions: -band '0' is not a fraction of VDD above 0 and below 0.5" \
    "transitions: -band '0.5' is not a fraction of VDD above 0 and below 0.5" \
    "transitions: -band '-0.1' is not a fraction of VDD above 0 and below 0.5" \
    "transitions: -band 'x' is not a fraction of VDD above 0 and below 0.5" \
    "period 2 from 3e-06 to 5e-06 s, vdd 1.8 V, band 0.49"]

test transitions-command {bin/ludel transitions prints the lines; an option without its value gives the usage} -body {
    set out [exec [info nameofexecutable] [file join $ludel::root bin ludel] transitions [transitions_case three.raw] -period 1]
    set status [catch {exec [info nameofexecutable] [file join $ludel::root bin ludel] transitions [transitions_case three.raw] -band} message]
    list [lindex [split $out \n] end] $status [lindex [split $message \n] 0]
} -result [list "total transitions 2 nodes 1 timepoints 20 timepoints_a_transition 10.0" 1 \
    "ludel: transitions takes 1 or 3 or 5 argument(s)"]

test transitions-command-failure {a failure prints the file's message and ends with status 1} -body {
    set status [catch {exec [info nameofexecutable] [file join $ludel::root bin ludel] transitions [transitions_case no_p1.raw]} message options]
    list $status [lindex [dict get $options -errorcode] end] [string match "ludel: *no_p1.raw: no 'p1' vector" $message]
} -result {1 1 1}
