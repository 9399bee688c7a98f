namespace eval ludel::schematic {
    variable kit_symbols {sky130_fd_pr/nfet_01v8.sym sky130_fd_pr/pfet_01v8.sym sky130_fd_pr/cap_mim_m3_1.sym}
}

proc ludel::schematic::paths {cell} {
    set root $ludel::root
    return [dict create \
        spec [file join $root specs $cell.tcl] \
        source [file join $root xschem $cell.sch] \
        sized [file join $root build xschem $cell.sch] \
        netlist [file join $root build spice $cell.spice] \
        run [file join $root build run xschem_$cell]]
}

proc ludel::schematic::read_spec {cell path} {
    if {$cell ne "ludel_delay"} {
        ludel::fail "no spec reader for cell '$cell' (known: ludel_delay)"
    }
    return [ludel::spec::read_delay $path]
}

# XSCHEM
# Every run gets a HOME of its own with a .xschem folder, because xschem exits
# without a netlist where that folder is missing.
proc ludel::schematic::xschem {kit run args} {
    global env
    if {[auto_execok xschem] eq ""} {
        ludel::fail "xschem is not on PATH"
    }
    set rcfile [file join $env(PDK_ROOT) $kit libs.tech xschem xschemrc]
    file mkdir [file join $run home .xschem]
    set saved [array get env HOME]
    set env(HOME) [file join $run home]
    set status [catch {
        exec timeout 300 xschem -q -x --rcfile $rcfile --tcl {set undo_type memory; set top_is_subckt 1} \
            {*}$args >& [file join $run xschem.out]
    } message]
    unset env(HOME)
    array set env $saved
    return [list $status $message]
}

proc ludel::schematic::instances {kit run source} {
    set dump [file join $run instances.txt]
    file delete $dump
    set script [file join $run read.tcl]
    ludel::files::write_atomic $script [string map [list @SOURCE@ $source @DUMP@ $dump] {
xschem load {@SOURCE@}
set channel [open {@DUMP@} w]
for {set i 0} {$i < [xschem get instances]} {incr i} {
    puts $channel [list [xschem getprop instance $i name] [xschem getprop instance $i cell::name] \
        [xschem getprop instance $i ludel_role]]
}
close $channel
exit 0
}]
    lassign [xschem $kit $run --script $script] status message
    if {![file exists $dump]} {
        ludel::fail "$source: xschem did not list the instances ($message); see [file join $run xschem.out]"
    }
    set lines [split [string trim [ludel::files::read_text $dump]] \n]
    return $lines
}

# SIZES
proc ludel::schematic::sizes {cell spec source lines} {
    variable kit_symbols
    set devices [dict get $spec devices]
    set used {}
    set sizes {}
    foreach line $lines {
        lassign $line name symbol role
        if {$symbol ni $kit_symbols} {
            if {[string match sky130_fd_pr/* $symbol]} {
                ludel::fail "$source: instance $name uses $symbol, which LUDEL does not size"
            }
            continue
        }
        if {$role eq ""} {
            ludel::fail "$source: instance $name has no ludel_role"
        }
        if {$symbol eq "sky130_fd_pr/cap_mim_m3_1.sym"} {
            if {$role ni {ca c1}} {
                ludel::fail "$source: capacitor $name has role '$role' (known: ca c1)"
            }
            set side [dict get $spec derived ${role}_side]
            lappend sizes $name W $side $name L $side
        } else {
            if {![dict exists $devices $role]} {
                ludel::fail "$source: instance $name has role '$role', which the spec does not size"
            }
            lappend sizes $name W [dict get $devices $role w] $name L [dict get $devices $role l]
        }
        dict set used $role 1
    }
    foreach role [concat [dict keys $devices] {ca c1}] {
        if {![dict exists $used $role]} {
            ludel::fail "specs/$cell.tcl: $role sizes no instance of $source"
        }
    }
    return $sizes
}

# COMMANDS
proc ludel::schematic::run {cell} {
    set paths [paths $cell]
    dict with paths {}
    set spec [read_spec $cell $spec]
    if {![file readable $source]} {
        ludel::fail "$source: no such schematic"
    }
    file delete -force $run
    file mkdir $run
    ludel::progress "schematic $cell: reading instances"
    set kit [dict get $spec kit]
    set sizes [sizes $cell $spec $source [instances $kit $run $source]]

    ludel::progress "schematic $cell: writing [expr {[llength $sizes] / 3}] sizes"
    set temporary [file join $run $cell.sch]
    set commands [list "xschem load {$source}"]
    foreach {name property value} $sizes {
        lappend commands "xschem setprop instance {$name} $property $value fast"
    }
    lappend commands "xschem saveas {$temporary} schematic" "exit 0"
    set script [file join $run write.tcl]
    ludel::files::write_atomic $script [join $commands \n]\n
    lassign [xschem $kit $run --script $script] status message
    if {![file exists $temporary]} {
        ludel::fail "$source: xschem wrote no sized schematic ($message); see [file join $run xschem.out]"
    }

    ludel::progress "schematic $cell: netlisting"
    set folder [file join $run spice]
    file mkdir $folder
    lassign [xschem $kit $run -n -s -o $folder $temporary] status message
    set written [file join $folder $cell.spice]
    check_netlist $cell $written [file join $run xschem.out]

    file mkdir [file dirname $sized] [file dirname $netlist]
    file rename -force $temporary $sized
    file rename -force $written $netlist
    puts "schematic $cell: $sized, $netlist"
}

proc ludel::schematic::check_netlist {cell path log} {
    if {![file exists $path]} {
        ludel::fail "xschem wrote no netlist for $cell; see $log"
    }
    set text [ludel::files::read_text $path]
    if {![regexp -line "^\\.subckt $cell " $text] || ![regexp -line {^\.ends} $text]} {
        ludel::fail "$path: no .subckt $cell ... .ends; see $log"
    }
    set output [ludel::files::read_text $log]
    if {[regexp -nocase -line {^.*error.*$} $output line]} {
        ludel::fail "xschem reported an error for $cell: $line"
    }
}

proc ludel::schematic::install {cell} {
    set paths [paths $cell]
    if {![file exists [dict get $paths sized]]} {
        ludel::fail "[dict get $paths sized]: not built; run bin/ludel schematic $cell first"
    }
    file copy -force [dict get $paths sized] [dict get $paths source]
    puts "install $cell: [dict get $paths source]"
}
