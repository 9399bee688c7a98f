# SCRATCH PROJECTS
# Each case works on a copy of the sources in the temporary folder, so the
# project's own build is never touched.

proc scratch_root {name} {
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    file mkdir $root
    foreach folder {specs xschem layout benches signoff} {
        file copy [file join $ludel::root $folder] [file join $root $folder]
    }
    return $root
}

proc with_root {root script} {
    set saved $ludel::root
    set ludel::root $root
    set status [catch {uplevel 1 $script} result options]
    set ludel::root $saved
    return -options $options $result
}

proc edit_file {path pattern replacement} {
    set text [viewFile $path]
    set changed [regsub $pattern $text $replacement]
    if {$changed eq $text} {
        error "edit_file $path: pattern '$pattern' matched nothing"
    }
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
}

proc built_netlist {} {
    set path [file join $ludel::root build spice ludel_delay.spice]
    if {![file exists $path]} {
        error "$path is missing; the flow tests need 'make build' first"
    }
    return $path
}

# SCHEMATIC WRITER
test flow-schematic-sizes {the writer puts the spec's sizes into the netlist} -body {
    set root [scratch_root schematic_good]
    with_root $root {ludel::schematic::run ludel_delay}
    set text [viewFile [file join $root build spice ludel_delay.spice]]
    list [regexp -line {^XA1 CN VD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 } $text] \
        [regexp -line {^XCA VI X sky130_fd_pr__cap_mim_m3_1 W=6.69 L=6.69 } $text]
} -output {schematic ludel_delay: *} -match glob -result {1 1}

test flow-schematic-bad-spec {a spec past a limit stops the writer before it writes anything} -body {
    set root [scratch_root schematic_bad]
    edit_file [file join $root specs ludel_delay.tcl] {(source\s+.w) 8 } {\1 7.9 }
    set status [catch {with_root $root {ludel::schematic::run ludel_delay}} message]
    list $status [string match "*total W/L of 2 units is 15.8*" $message] \
        [file exists [file join $root build xschem]] [file exists [file join $root build spice]]
} -result {1 1 0 0}

test flow-schematic-unknown-role {an instance whose role the spec does not size is an error} -body {
    set root [scratch_root schematic_role]
    edit_file [file join $root xschem ludel_delay.sch] {ludel_role=tail} {ludel_role=tails}
    set status [catch {with_root $root {ludel::schematic::run ludel_delay}} message]
    list $status [string match "*has role 'tails', which the spec does not size" $message] \
        [file exists [file join $root build spice ludel_delay.spice]]
} -result {1 1 0}

# LAYOUT
test flow-layout-unplaced {an instance missing from the placement stops the layout} -body {
    set root [scratch_root layout_unplaced]
    file mkdir [file join $root build spice]
    file copy [built_netlist] [file join $root build spice ludel_delay.spice]
    edit_file [file join $root layout ludel_delay.place.tcl] {XSWD XTC1 XA1 XB1} "XSWD XTC1 XB1"
    set status [catch {with_root $root {ludel::layout::run ludel_delay}} message]
    list $status [string match "*instance XA1 is not placed*" $message] \
        [file exists [file join $root build gds ludel_delay.gds]]
} -result {1 1 0}

# DELAY LAW AGAINST A HAND CALCULATION
# The current source and its replica are replaced by the same forced current,
# I = 100 nA exp((1 - V_D) / 50 mV). The deck must find each target current
# and measure t_d = Ca Vdd / I, where the schematic's Ca is the MIM's area term
# alone, 2 fF/um2 (6.69 + 0.15)^2 = 93.57 fF, so kd = 93.57 / 99.91 = 0.937.
test flow-delay-law-hand {the delay-law bench on forced currents agrees with the hand calculation} -body {
    set folder [file join [temporaryDirectory] delay_law_hand]
    file delete -force $folder
    file mkdir $folder
    set netlist [viewFile [built_netlist]]
    set netlist [regsub -all -line {^X[AB][12] .*\n(\+.*\n)*} $netlist {}]
    set forced "min(1e-5, 0.5e-7*exp((1.0 - v(VD))/0.05))"
    set netlist [string map [list .ends "BA1 VDD CN I=$forced\nBA2 VDD CN I=$forced\nBB1 VDD IQ4 I=$forced\nBB2 VDD IQ4 I=$forced\n.ends"] $netlist]
    set deck [lrange [split [viewFile [file join $ludel::root benches delay_law.sp]] \n] 1 end]
    set channel [open [file join $folder run.sp] w]
    puts $channel "* delay law on forced currents"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $channel ".temp 27\n.param vdd=1.8"
    puts $channel $netlist
    puts $channel [join $deck \n]
    close $channel
    exec sh -c "cd '$folder' && timeout 300 ngspice -b run.sp > run.log 2>&1"

    set result [ludel::bench::delay_law [file join $folder delay_law.dat] [ludel::spec::mim_ff 6.69 tt_27 sky130A]]
    set hand [expr {2.0 * (6.69 + 0.15) ** 2 / [ludel::spec::mim_ff 6.69 tt_27 sky130A]}]
    set rows {}
    foreach point {1u 100u 1m} target {1.8e-7 1.8e-9 1.8e-10} {
        set kd [dict get $result $point kd]
        set td [dict get $result $point td]
        lappend rows [expr {abs($kd / $hand - 1) < 0.1}] \
            [expr {abs($td * $target / (93.57e-15 * 1.8) - 1) < 0.1}]
    }
    set rows
} -result {1 1 1 1 1 1}

# DESIGN FIGURES
proc figures_root {name kd} {
    set root [scratch_root $name]
    set folder [file join $root build signoff ludel-ci spec delay_law tt_27]
    file mkdir $folder [file join $root build spice]
    file copy [built_netlist] [file join $root build spice ludel_delay.spice]
    set channel [open [file join $folder post.log] w]
    puts $channel [join [lmap value $kd {string cat "kd = " $value}] \n]
    puts $channel "fires_late = 1\nsingle_fire = 1"
    close $channel
    return $root
}

test flow-figures-short-corner {a corner with fewer kd values than points in signoff's post log is an error} -body {
    set root [figures_root figures_short {1.08 1.03}]
    set status [catch {with_root $root {ludel::delay::figures ludel_delay}} message]
    list $status [string match "*tt_27/post.log: 2 kd values*" $message]
} -result {1 1}

test flow-figures-equal-points {two points with the same kd at a corner both count} -body {
    set root [figures_root figures_equal {1.1 1.05 1.05}]
    with_root $root {ludel::delay::figures ludel_delay}
} -match glob -output "*100u*1.05..1.05 (1 corners)*1m*1.05..1.05 (1 corners)*"
