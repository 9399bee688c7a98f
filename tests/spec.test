# DELAY ELEMENT SPEC

set spec_text [viewFile [file join $ludel::root specs ludel_delay.tcl]]

proc spec_variant {name pattern replacement} {
    set text [regsub -line $pattern $::spec_text $replacement]
    if {$text eq $::spec_text} {
        error "spec_variant $name: pattern '$pattern' matched nothing"
    }
    return [makeFile $text $name]
}

test spec-project {the project's spec is read and its MIM sides derived} -body {
    set spec [ludel::spec::read_delay [file join $ludel::root specs ludel_delay.tcl]]
    list [dict get $spec derived ca_side] [format %.1f [dict get $spec derived ca_ff]]
} -result {6.69 99.9}

test spec-nokit {a kit that is not installed is refused} -body {
    ludel::spec::read_delay [spec_variant nokit.tcl {^kit .*$} {kit nokit}]
} -returnCodes error -match glob -result "*nokit.tcl: kit: 'nokit' is not installed under PDK_ROOT*"

test spec-source-below {a current source of total W/L just under 16 is refused} -body {
    ludel::spec::read_delay [spec_variant wl_low.tcl {^(\s*source\s+.w) 8 } {\1 7.99 }]
} -returnCodes error -match glob -result "*devices.source: total W/L of 2 units is 15.98, below*"

test spec-source-at {a current source of total W/L 16 is accepted} -body {
    set spec [ludel::spec::read_delay [spec_variant wl_at.tcl {^(\s*source\s+.w) 8 l 1} {\1 4 l 0.5}]]
    dict get $spec devices source
} -result {w 4 l 0.5}

test spec-width-below {a width just under the kit's 0.42 um is refused} -body {
    ludel::spec::read_delay [spec_variant w_low.tcl {^(\s*logic_n\s+.w) 0.42} {\1 0.419}]
} -returnCodes error -match glob -result "*devices.logic_n.w: 0.419 um is below the kit's 0.42 um"

test spec-length-below {a length just under the kit's 0.15 um is refused} -body {
    ludel::spec::read_delay [spec_variant l_low.tcl {^(\s*logic_n\s+.w 0.42 l) 0.15} {\1 0.149}]
} -returnCodes error -match glob -result "*devices.logic_n.l: 0.149 um is below the kit's 0.15 um"

test spec-logic-pmos-short {a logic PMOS just under 0.25 um is refused, by the leakage rule of the loop's logic} -body {
    ludel::spec::read_delay [spec_variant lp_short.tcl {^(\s*logic_p\s+.w 0.84 l) 0.25} {\1 0.24}]
} -returnCodes error -match glob -result "*devices.logic_p.l: 0.24 um is below the 0.25 um of a logic PMOS*"

test spec-logic-pmos-read {the PMOS of the gate that reads S1 is a logic PMOS too} -body {
    ludel::spec::read_delay [spec_variant rp_short.tcl {^(\s*read_p\s+.w 0.84 l) 0.25} {\1 0.2}]
} -returnCodes error -match glob -result "*devices.read_p.l: 0.2 um is below the 0.25 um of a logic PMOS*"

test spec-logic-pmos-at {a logic PMOS of exactly 0.25 um is accepted} -body {
    dict get [ludel::spec::read_delay [spec_variant lp_at.tcl {^(\s*logic_p\s+.w 0.84 l) 0.25} {\1 0.250}]] devices logic_p l
} -result 0.250

test spec-mim-small {a capacitor too small for the MIM generator is refused} -body {
    ludel::spec::read_delay [spec_variant ca_small.tcl {^ca_ff .*$} {ca_ff 10}]
} -returnCodes error -match glob -result "*ca_ff: 10 fF needs a MIM side of * um, outside 2.0 to 30.0 um"

test spec-mim-large {a capacitor too large for one MIM is refused} -body {
    ludel::spec::read_delay [spec_variant c1_large.tcl {^c1_ff .*$} {c1_ff 2000}]
} -returnCodes error -match glob -result "*c1_ff: 2000 fF needs a MIM side of * um, outside 2.0 to 30.0 um"

test spec-missing-role {a device role left out is a missing value} -body {
    ludel::spec::read_delay [spec_variant no_tail.tcl {^\s*tail\s+.*$} {}]
} -returnCodes error -match glob -result "*no_tail.tcl: devices.tail: missing value"

# FIRST-STAGE TAIL
test spec-tail-project {the project's tail follows I_in four times over, with IBIAS over two as its floor} -body {
    set spec [ludel::spec::read_delay [file join $ludel::root specs ludel_delay.tcl]]
    list [dict get $spec tail_units] [dict get $spec diode_units] [dict get $spec floor_units] \
        [dict get $spec derived tail_gain] [dict get $spec derived floor_na]
} -result {4 1 2 4.0 25.0}

test spec-tail-half-unit {a tail of 1.5 diode units is refused} -body {
    ludel::spec::read_delay [spec_variant diode_half.tcl {^diode_units 1$} {diode_units 1.5}]
} -returnCodes error -match glob -result "*diode_half.tcl: diode_units: '1.5' is not a whole number of unit devices"

test spec-tail-missing {a spec without floor_units is a missing value} -body {
    ludel::spec::read_delay [spec_variant no_floor.tcl {^floor_units .*$} {}]
} -returnCodes error -match glob -result "*no_floor.tcl: floor_units: missing value"

# The tail's instances of xschem/ludel_delay.sch, as the schematic writer lists them
set delay_tail_instances {TC1 TC2 A1 A2 B1 B2 TAIL1 TAIL2 TAIL3 TAIL4 TD1 BIAS TF1 TF2}

proc delay_unit_lines {names} {
    return [lmap name $names {list $name sky130_fd_pr/nfet_01v8.sym role}]
}

test spec-tail-units-project {the delay element's tail counts agree with the project's spec} -body {
    set spec [ludel::spec::read_delay [file join $ludel::root specs ludel_delay.tcl]]
    ludel::schematic::check_units ludel_delay $spec xschem/ludel_delay.sch [delay_unit_lines $delay_tail_instances]
} -result {}

test spec-tail-units-extra {a fifth tail unit against four in the spec is an error} -body {
    set spec [ludel::spec::read_delay [file join $ludel::root specs ludel_delay.tcl]]
    ludel::schematic::check_units ludel_delay $spec xschem/ludel_delay.sch [delay_unit_lines [concat $delay_tail_instances TAIL5]]
} -returnCodes error -match glob -result "*xschem/ludel_delay.sch: 4 instances named TAIL* expected from specs/ludel_delay.tcl, found 5"

test spec-tail-units-floor {a floor stack of three units against two in the spec is an error} -body {
    set spec [ludel::spec::read_delay [file join $ludel::root specs ludel_delay.tcl]]
    ludel::schematic::check_units ludel_delay $spec xschem/ludel_delay.sch [delay_unit_lines [concat $delay_tail_instances TF3]]
} -returnCodes error -match glob -result "*2 instances named TF* expected from specs/ludel_delay.tcl, found 3"

# MIM CAPACITANCE
test spec-mim-roundtrip {the side found for 100 fF and 250 fF gives them back within 0.5 %} -body {
    lmap farads {100 250} {
        set side [ludel::spec::mim_side test ca_ff $farads]
        expr {abs([ludel::spec::mim_ff $side] / $farads - 1) < 0.005}
    }
} -result {1 1}

test spec-mim-hand {the MIM model against a hand value: 2 fF/um2 x 7.15^2 + 4 x 7 x 0.237 fF} -body {
    format %.2f [ludel::spec::mim_ff 7.0]
} -result 108.88

test spec-corner-caps {corners take the cap setting of the limits file} -body {
    lmap corner {tt_27 ss_m40 ff_85 fs_27} {ludel::spec::corner_cap $corner}
} -result {nom high low nom}

test spec-corner-order {high and low corners bracket the nominal MIM, in either order of asking} -body {
    set high [ludel::spec::mim_ff 6.69 ss_27 sky130A]
    set low [ludel::spec::mim_ff 6.69 ff_27 sky130A]
    set nominal [ludel::spec::mim_ff 6.69 tt_27 sky130A]
    list [expr {$high > $nominal && $nominal > $low}] [format %.3f [expr {$high / $nominal}]] \
        [format %.3f [expr {$low / $nominal}]]
} -result {1 1.137 0.874}

test spec-corner-unknown {an unknown corner is an error} -body {
    ludel::spec::corner_cap nokit_27
} -returnCodes error -match glob -result "*no corner named 'nokit_27'"

test spec-corner-garbled {a garbled corner line in the limits file is an error} -setup {
    set saved $ludel::root
    set ludel::root [file join [temporaryDirectory] garbled_root]
    file mkdir [file join $ludel::root signoff]
    set channel [open [file join $ludel::root signoff ludel.limits.toml] w]
    puts $channel "\[\[corner\]\]\nname = \"tt_27\"\ncap high\n"
    close $channel
} -body {
    ludel::spec::corner_cap tt_27
} -cleanup {
    set ludel::root $saved
} -returnCodes error -match glob -result "*ludel.limits.toml:3: not a key = value line in a corner: cap high"

test spec-corner-cap-first {a cap line before the name of its corner still counts} -setup {
    set saved $ludel::root
    set ludel::root [file join [temporaryDirectory] cap_first_root]
    file mkdir [file join $ludel::root signoff]
    set channel [open [file join $ludel::root signoff ludel.limits.toml] w]
    puts $channel [join {
        {kind = "analog"} {[[corner]]} {cap = "high"} {name = "ss_27"} {process = "ss"} {vdd = 1.8} {temp = 27}
        {[[corner]]} {name = "tt_27"} {process = "tt"} {vdd = 1.8} {temp = 27} {[[spec]]} {name = "row"}} \n]
    close $channel
} -body {
    list [ludel::spec::corner_cap ss_27] [ludel::spec::corner_cap tt_27]
} -cleanup {
    set ludel::root $saved
} -result {high nom}

test spec-corner-no-name {a corner block without a name is an error} -setup {
    set saved $ludel::root
    set ludel::root [file join [temporaryDirectory] no_name_root]
    file mkdir [file join $ludel::root signoff]
    set channel [open [file join $ludel::root signoff ludel.limits.toml] w]
    puts $channel "\[\[corner\]\]\ncap = \"high\"\n"
    close $channel
} -body {
    ludel::spec::corner_cap ss_27
} -cleanup {
    set ludel::root $saved
} -returnCodes error -match glob -result "*a corner ending before line * has no name"

proc limits_root {name text} {
    set root [file join [temporaryDirectory] $name]
    file mkdir [file join $root signoff]
    set channel [open [file join $root signoff ludel.limits.toml] w]
    puts $channel $text
    close $channel
    return $root
}

test spec-corners-locked {the locked limits give 15 corners, tt_27 first, with process and temperature} -body {
    set corners [ludel::spec::corners]
    list [dict size $corners] [lindex [dict keys $corners] 0] [dict get $corners ss_m40 process] \
        [dict get $corners ss_m40 temp] [dict get $corners ff_85 res]
} -result {15 tt_27 ss -40 low}

test spec-corner-no-temp {a corner without a temperature is an error} -setup {
    set saved $ludel::root
    set ludel::root [limits_root no_temp_root "\[\[corner\]\]\nname = \"tt_27\"\nprocess = \"tt\"\nvdd = 1.8\n"]
} -body {
    ludel::spec::corners
} -cleanup {
    set ludel::root $saved
} -returnCodes error -match glob -result "*ludel.limits.toml: corner tt_27: temp: missing value"

test spec-corner-word-temp {a temperature that is not a number is an error} -setup {
    set saved $ludel::root
    set ludel::root [limits_root word_temp_root "\[\[corner\]\]\nname = \"tt_27\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = \"warm\"\n"]
} -body {
    ludel::spec::corners
} -cleanup {
    set ludel::root $saved
} -returnCodes error -match glob -result "*corner tt_27: temp 'warm' is not a number"
