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

proc layout_scratch {name placement} {
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    file mkdir $root [file join $root build spice] [file join $root build gds]
    foreach folder {specs layout} {
        file copy [file join $ludel::root $folder] [file join $root $folder]
    }
    foreach {path text} [list build/spice/ludel_pump.spice $::small_pump layout/ludel_pump.place.tcl $placement] {
        set channel [open [file join $root $path] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $root
}

# Runs the layout of the stand-in inside root, over a stale GDS that a failed run must remove
proc layout_in {root} {
    set gds [file join $root build gds ludel_pump.gds]
    close [open $gds w]
    set saved $ludel::root
    set ludel::root $root
    set status [catch {ludel::layout::run ludel_pump} message]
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
