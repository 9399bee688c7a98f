# SMALL PUMP
# Each case draws a seven-device stand-in for the pump in a copy of the sources:
# two dummies on each rail, a PMOS pair between its dummies and an NMOS series
# stack, with no MIM. The project's own build is never touched.

set small_pump {.subckt ludel_pump VDD VSS A Y
XDP1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1
XDP2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1
XDN1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1
XN1 Y A S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1
XN2 S A VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1
.ends
}

set small_place {
set pmos_row {XDP1 XP1 XP2 XDP2}
set nmos_row {XDN1 XN1 XN2}
set matched_groups {{XDP1 XP1 XP2 XDP2} {XN1 XN2}}
set cap_left {}
set cap_tracks {}
}

proc layout_scratch {name placement {cell ludel_pump} {netlist ""}} {
    if {$netlist eq ""} {
        set netlist $::small_pump
    }
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    file mkdir $root [file join $root build spice] [file join $root build gds]
    foreach folder {specs layout} {
        file copy [file join $ludel::root $folder] [file join $root $folder]
    }
    foreach {path text} [list build/spice/$cell.spice $netlist layout/$cell.place.tcl $placement] {
        set channel [open [file join $root $path] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $root
}

# Runs the layout of a cell inside root, over a stale GDS that a failed run must remove
proc layout_in {root {cell ludel_pump}} {
    set gds [file join $root build gds $cell.gds]
    close [open $gds w]
    set saved $ludel::root
    set ludel::root $root
    set status [catch {ludel::layout::run $cell} message]
    set ludel::root $saved
    return [list $status $message [file exists $gds]]
}

# LAYOUT OF THE STAND-IN
test layout-small-pump {dummies, a series stack, an NMOS group and no MIM give a clean layout} -body {
    lassign [layout_in [layout_scratch layout_good $small_place]] status message gds
    list $status $gds
} -output {layout ludel_pump: ludel_pump: * um x * um, 0 DRC errors*} -match glob -result {0 1}

# PLACEMENT ERRORS
test layout-placed-twice {an instance named twice stops the layout and leaves no GDS} -body {
    set place [string map {{XDN1 XN1 XN2} {XDN1 XN1 XN2 XN1}} $small_place]
    lassign [layout_in [layout_scratch layout_twice $place]] status message gds
    list $status [string match "*ludel_pump.place.tcl: XN1 is placed twice*" $message] $gds
} -result {1 1 0}

test layout-unplaced {an instance left out stops the layout and leaves no GDS} -body {
    set place [string map {{XDN1 XN1 XN2} {XDN1 XN1}} $small_place]
    lassign [layout_in [layout_scratch layout_unplaced $place]] status message gds
    list $status [string match "*ludel_pump.place.tcl: instance XN2 is not placed*" $message] $gds
} -result {1 1 0}

test layout-group-apart {a matched group split in the NMOS row is refused} -body {
    set place [string map {{XDN1 XN1 XN2} {XN1 XDN1 XN2}} $small_place]
    lassign [layout_in [layout_scratch layout_apart $place]] status message gds
    list $status [string match "*the NMOS row does not hold 'XN1 XN2' in this order and adjacent*" $message] $gds
} -result {1 1 0}

test layout-group-order {a matched group out of order in the PMOS row is refused} -body {
    set place [string map {{pmos_row {XDP1 XP1 XP2 XDP2}} {pmos_row {XDP1 XP2 XP1 XDP2}}} $small_place]
    lassign [layout_in [layout_scratch layout_order $place]] status message gds
    list $status [string match "*the PMOS row does not hold 'XDP1 XP1 XP2 XDP2' in this order and adjacent*" $message] $gds
} -result {1 1 0}

# TRACK ORDER
test layout-track-order {a track order that lists every channel net once is drawn in that order} -body {
    set place "$small_place\nset track_order {S A Y}\n"
    set root [layout_scratch layout_tracks $place]
    lassign [layout_in $root] status message gds
    set log [viewFile [file join $root build run layout_ludel_pump.out]]
    list $status $gds [string match "*tracks of ludel_pump, top to bottom: S A Y*" $log]
} -output {layout ludel_pump: ludel_pump: * um x * um, 0 DRC errors*} -match glob -result {0 1 1}

test layout-track-order-short {a track order that leaves out a channel net is refused} -body {
    set place "$small_place\nset track_order {A Y}\n"
    lassign [layout_in [layout_scratch layout_tracks_short $place]] status message gds
    list $status [string match "*track_order must list the channel nets 'A S Y' once each*" $message] $gds
} -result {1 1 0}

# ROW PAIRS
# The same stand-in folded into several row pairs; every net but the supplies
# crosses between pairs.
set two_pairs {
set row_pairs {
    {pmos {XDP1 XP1} nmos {XDN1 XN1}}
    {pmos {XP2 XDP2} nmos {XN2}}
}
set matched_groups {{XP2 XDP2}}
}

set three_pairs {
set row_pairs {
    {pmos {XDP1 XP1} nmos {XN1}}
    {pmos {XP2} nmos {XN2} track_order {S Y A}}
    {pmos {XDP2} nmos {XDN1}}
}
}

test layout-two-pairs {two row pairs share a rail, join their nets on risers and draw clean} -body {
    set root [layout_scratch layout_two_pairs $two_pairs]
    lassign [layout_in $root] status message gds
    set log [viewFile [file join $root build run layout_ludel_pump.out]]
    list $status $gds [string match "*nets between pairs of ludel_pump: 3 (A S Y)*" $log]
} -output {layout ludel_pump: ludel_pump: * um x * um, 0 DRC errors*} -match glob -result {0 1 1}

test layout-three-pairs {three row pairs, one of them with no channel net, draw clean with the track order of their own} -body {
    set root [layout_scratch layout_three_pairs $three_pairs]
    lassign [layout_in $root] status message gds
    set log [viewFile [file join $root build run layout_ludel_pump.out]]
    list $status $gds [string match "*tracks of ludel_pump, pair 2, top to bottom: S Y A*" $log]
} -output {layout ludel_pump: ludel_pump: * um x * um, 0 DRC errors*} -match glob -result {0 1 1}

test layout-pairs-twice {an instance in two pairs stops the layout and leaves no GDS} -body {
    set place [string map {{nmos {XN2}} {nmos {XN2 XN1}}} $two_pairs]
    lassign [layout_in [layout_scratch layout_pairs_twice $place]] status message gds
    list $status [string match "*ludel_pump.place.tcl: XN1 is placed twice, in row pairs 1 and 2*" $message] $gds
} -result {1 1 0}

test layout-pairs-empty-row {a pair with an empty NMOS row stops the layout and leaves no GDS} -body {
    set place [string map {{nmos {XN2}} {nmos {}}} $two_pairs]
    lassign [layout_in [layout_scratch layout_pairs_empty_row $place]] status message gds
    list $status [string match "*ludel_pump.place.tcl: row pair 2 has no nmos row*" $message] $gds
} -result {1 1 0}

test layout-pairs-missing {an instance left out of every pair stops the layout and leaves no GDS} -body {
    set place [string map {{nmos {XDN1 XN1}} {nmos {XN1}}} $two_pairs]
    lassign [layout_in [layout_scratch layout_pairs_missing $place]] status message gds
    list $status [string match "*ludel_pump.place.tcl: instance XDN1 is not placed*" $message] $gds
} -result {1 1 0}

test layout-pairs-no-row {a pair with no PMOS row stops the layout and leaves no GDS} -body {
    set place [string map {{pmos {XP2 XDP2} nmos} {nmos}} $two_pairs]
    set place [string map {{{XP2 XDP2}} {}} $place]
    lassign [layout_in [layout_scratch layout_pairs_no_row $place]] status message gds
    list $status [string match "*ludel_pump.place.tcl: row pair 2 has no pmos row*" $message] $gds
} -result {1 1 0}

test layout-pairs-track-order {a track order that does not list its own pair's nets stops the layout} -body {
    set place [string map {{track_order {S Y A}} {track_order {A Y}}} $three_pairs]
    lassign [layout_in [layout_scratch layout_pairs_order $place]] status message gds
    list $status [string match "*ludel_pump.place.tcl: row pair 2: track_order must list the channel nets 'A S Y' once each*" $message] $gds
} -result {1 1 0}

test layout-pairs-both-forms {row_pairs beside pmos_row stops the layout and leaves no GDS} -body {
    set place "$two_pairs\nset pmos_row {XDP1 XP1 XP2 XDP2}\n"
    lassign [layout_in [layout_scratch layout_pairs_both $place]] status message gds
    list $status [string match "*ludel_pump.place.tcl: 'pmos_row' belongs to the single-pair form*" $message] $gds
} -result {1 1 0}

# SHARED TRACKS
# A chain of three inverters, in which nets that lie apart can share a track
set chain {.subckt ludel_pump VDD VSS A Y
XP1 B A VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XP2 C B VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XN1 B A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN2 C B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN3 Y C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
}

set chain_place {
set pmos_row {XP1 XP2 XP3}
set nmos_row {XN1 XN2 XN3}
set matched_groups {}
set cap_left {}
set cap_tracks {}
set share_tracks 1
}

test layout-shared-tracks {nets that lie apart share a track, and the layout draws clean} -body {
    set root [layout_scratch layout_shared $chain_place ludel_pump $chain]
    lassign [layout_in $root] status message gds
    set log [viewFile [file join $root build run layout_ludel_pump.out]]
    regexp -line {^tracks of ludel_pump, top to bottom: (.*)$} $log -> levels
    list $status $gds [expr {[llength $levels] < 4}] [lsort [concat {*}$levels]]
} -output {layout ludel_pump: ludel_pump: * um x * um, 0 DRC errors*} -match glob -result {0 1 1 {A B C Y}}

test layout-shared-tracks-value {a share_tracks other than 0 or 1 stops the layout} -body {
    set place [string map {{share_tracks 1} {share_tracks yes}} $chain_place]
    lassign [layout_in [layout_scratch layout_shared_value $place ludel_pump $chain]] status message gds
    list $status [string match "*ludel_pump.place.tcl: share_tracks is 'yes' (known: 0 1)*" $message] $gds
} -result {1 1 0}

test layout-shared-tracks-caps {shared tracks in a pair with a MIM cap stop the layout} -body {
    set netlist [string map {.ends "XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5\n.ends"} $chain]
    set place [string map {{cap_left {}} {cap_left {XC1 5.0}} {cap_tracks {}} {cap_tracks {Y VSS}}} $chain_place]
    lassign [layout_in [layout_scratch layout_shared_caps $place ludel_pump $netlist]] status message gds
    list $status [string match "*ludel_pump.place.tcl: share_tracks cannot pack the tracks of a pair with MIM caps*" $message] $gds
} -result {1 1 0}

test layout-shared-tracks-supply {a track of VSS with shared tracks stops the layout, as its strap would cross them} -body {
    set netlist [string map {{XP2 C B VDD VDD} {XP2 C VSS VDD VDD}} $chain]
    lassign [layout_in [layout_scratch layout_shared_supply $chain_place ludel_pump $netlist]] status message gds
    list $status [string match "*ludel_pump.place.tcl: share_tracks cannot draw a track of VSS*" $message] $gds
} -result {1 1 0}

# ALIGNED PARTNERS
# The ports A and Y both run to the left edge, so they cannot share a track,
# and the chain takes three ({A C}, Y and B).
test layout-aligned-partners {each NMOS inverter under its PMOS partner, stubs of one net joined, packs the chain in three tracks} -body {
    set root [layout_scratch layout_aligned "$chain_place\nset align_partners 1\n" ludel_pump $chain]
    lassign [layout_in $root] status message gds
    set log [viewFile [file join $root build run layout_ludel_pump.out]]
    regexp -line {^tracks of ludel_pump, top to bottom: (.*)$} $log -> levels
    list $status $gds [llength $levels] [lsort [concat {*}$levels]]
} -output {layout ludel_pump: ludel_pump: * um x * um, 0 DRC errors*} -match glob -result {0 1 3 {A B C Y}}

test layout-aligned-partners-value {an align_partners other than 0 or 1 stops the layout} -body {
    set place "$chain_place\nset align_partners on\n"
    lassign [layout_in [layout_scratch layout_aligned_value $place ludel_pump $chain]] status message gds
    list $status [string match "*ludel_pump.place.tcl: align_partners is 'on' (known: 0 1)*" $message] $gds
} -result {1 1 0}

# FIRST DISCRIMINATOR FOLDED
# The first discriminator (132 devices, netlist at 43f1880) in two and in three row
# pairs, each signal path kept in one pair: a track for each net, shared tracks, and
# shared tracks with aligned partners.
foreach {pairs crossing} {two 10 three 12} {
    foreach {share align} {0 0 1 0 1 1} {
        test layout-first-disc-$pairs-$share$align "the first discriminator in $pairs row pairs, share_tracks $share, align_partners $align, draws clean with $crossing nets between pairs" -body {
            set cases [file join $ludel::root tests cases disc_fold]
            set place "[viewFile [file join $cases $pairs.place.tcl]]\nset share_tracks $share\nset align_partners $align\n"
            set root [layout_scratch layout_disc_$pairs$share$align $place ludel_disc [viewFile [file join $cases first_disc.spice]]]
            lassign [layout_in $root ludel_disc] status message gds
            set log [viewFile [file join $root build run layout_ludel_disc.out]]
            list $status $gds [regexp -line "^nets between pairs of ludel_disc: $crossing \\(" $log]
        } -output {layout ludel_disc: ludel_disc: * um x * um, 0 DRC errors*} -match glob -result {0 1 1}
    }
}

# PORTS AT THE EDGE
test layout-ports-at-edge {a signal port's track reaches the cell's left edge, where its label sits} -body {
    set root [layout_scratch layout_edge $small_place]
    lassign [layout_in $root] status message gds
    set mag [viewFile [file join $root build mag ludel_pump.mag]]
    list $status [regexp -line {^rlabel metal2 0 -?[0-9]+ [0-9]+ -?[0-9]+ 0 A$} $mag]
} -output {layout ludel_pump: ludel_pump: * um x * um, 0 DRC errors*} -match glob -result {0 1}

# LOOP TOP
# Each case copies the built cells, the loop's netlist and its sizing into a
# scratch root and edits them there; the project's own build is never touched.
proc loop_scratch {name {sizing {}} {netlist {}} {place {}}} {
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    file mkdir [file join $root build]
    foreach folder {specs layout} {
        file copy [file join $ludel::root $folder] [file join $root $folder]
    }
    foreach folder {mag spice design} {
        file copy [file join $ludel::root build $folder] [file join $root build $folder]
    }
    file mkdir [file join $root build gds]
    foreach {path map} [list build/design/ludel_loop.sizing $sizing build/spice/ludel_loop.spice $netlist \
            layout/ludel_loop.place.tcl $place] {
        set text [string map $map [viewFile [file join $root $path]]]
        set channel [open [file join $root $path] w]
        puts $channel $text
        close $channel
    }
    return $root
}

proc loop_ring_check {root} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    catch {exec $python [file join $ludel::root layout check_guard_ring] \
        [file join $root build gds ludel_loop.gds] ludel_loop 2>@1} output
    return $output
}

# Six units of 20 um in place of the sizing's nine of 28.7 um
proc six_units {} {
    set lines {}
    foreach k {1 2 3 4 5 6} {
        lappend lines "XCB\[$k\] VD VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1"
    }
    return [join $lines \n]
}

# The generator's unit of 28.7 um is 30.56 x 29.10 um with its bottom plate
# contact, so four columns at 30.86 um and three rows at 30.30 um, less one
# gap each, span 123.14 x 89.70 um, 11,046 um2.
test layout-loop-built {the loop as built draws clean, with its Cb array of the hand figure, and its ring passes the rule script} -body {
    set root [loop_scratch layout_loop]
    lassign [layout_in $root ludel_loop] status message gds
    set log [viewFile [file join $root build run layout_ludel_loop.out]]
    list $status $gds [regexp {ludel_loop parts: cells [0-9]+ um2, Cb array 11046 um2 \(9 units of 28.7 um in 4 x 3 slots, 123.14 x 89.70 um\)} $log] \
        [string match "guard ring of ludel_loop: closed p-tap, li and met1 ring on VSS around 182 devices (171 MOS, 11 MIM)*" [loop_ring_check $root]]
} -output {layout ludel_loop: ludel_loop: * um x * um, 0 DRC errors*} -match glob -result {0 1 1 1}

test layout-loop-follows-sizing {a sizing of six 20 um units redraws the array with six, clean and inside the ring} -body {
    set netlist [viewFile [file join $ludel::root build spice ludel_loop.spice]]
    regexp {(?:XCB\[[0-9]+\][^\n]*\n)+} $netlist units
    set root [loop_scratch layout_loop_six {{cb {units 9 side 28.7}} {cb {units 6 side 20}}} [list $units "[six_units]\n"]]
    lassign [layout_in $root ludel_loop] status message gds
    set log [viewFile [file join $root build run layout_ludel_loop.out]]
    list $status $gds [regexp {Cb array [0-9]+ um2 \(6 units of 20 um} $log] \
        [string match "guard ring of ludel_loop: * around 179 devices (171 MOS, 8 MIM)*" [loop_ring_check $root]]
} -output {layout ludel_loop: ludel_loop: * um x * um, 0 DRC errors*} -match glob -result {0 1 1 1}

test layout-loop-count-differs {a netlist with more Cb units than the sizing stops the layout and leaves no GDS} -body {
    set root [loop_scratch layout_loop_count {{cb {units 9 side 28.7}} {cb {units 8 side 28.7}}}]
    lassign [layout_in $root ludel_loop] status message gds
    list $status [string match "*ludel_loop.spice has 9 Cb units, the sizing 8*" $message] $gds
} -result {1 1 0}

test layout-loop-side-differs {a Cb unit of another size than the sizing's stops the layout} -body {
    set root [loop_scratch layout_loop_side {{cb {units 9 side 28.7}} {cb {units 9 side 28.69}}}]
    lassign [layout_in $root ludel_loop] status message gds
    list $status [string match "*XCB\\\[9\\\] is 28.7 x 28.7 um, the sizing's Cb unit 28.69 um*" $message] $gds
} -result {1 1 0}

test layout-loop-no-sizing {a sizing without its Cb line stops the layout} -body {
    set root [loop_scratch layout_loop_no_cb {{cb {units 9 side 28.7}} {}}]
    lassign [layout_in $root ludel_loop] status message gds
    list $status [string match "*ludel_loop.sizing: no line 'cb {units N side S}'*" $message] $gds
} -result {1 1 0}

test layout-loop-column-missing {a floorplan whose channel leaves out a net stops the layout} -body {
    set root [loop_scratch layout_loop_columns {} {} {{P1 P2 IBIAS} {P1 IBIAS}}]
    lassign [layout_in $root ludel_loop] status message gds
    list $status [string match "*columns '* must list the nets '*P2*' once each*" $message] $gds
} -result {1 1 0}

test layout-loop-vd-inner {a floorplan with VD inside the channel stops the layout} -body {
    set root [loop_scratch layout_loop_vd {} {} {{IQ4 VD} {VD IQ4}}]
    lassign [layout_in $root ludel_loop] status message gds
    list $status [string match "*VD must be the outermost column*" $message] $gds
} -result {1 1 0}
