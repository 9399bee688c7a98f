namespace eval ludel::schematic {
    variable kit_symbols {sky130_fd_pr/nfet_01v8.sym sky130_fd_pr/pfet_01v8.sym sky130_fd_pr/cap_mim_m3_1.sym}
    variable loop_cells {ludel_delay ludel_disc ludel_pump}
    variable loop_ports {VDD VSS P1 P2 DP1 VD IBIAS}
}

# The loop takes its sizes from the sizing that bin/ludel size writes, the
# cells from their specs.
proc ludel::schematic::paths {cell} {
    set root $ludel::root
    set spec [file join $root specs $cell.tcl]
    if {$cell eq "ludel_loop"} {
        set spec [file join $root build design ludel_loop.sizing]
    }
    return [dict create \
        spec $spec \
        source [file join $root xschem $cell.sch] \
        sized [file join $root build xschem $cell.sch] \
        committed_symbol [file join $root xschem $cell.sym] \
        built_symbol [file join $root build xschem $cell.sym] \
        netlist [file join $root build spice $cell.spice] \
        run [file join $root build run xschem_$cell]]
}

proc ludel::schematic::read_spec {cell path} {
    if {$cell eq "ludel_loop"} {
        return [read_loop_sizing $path]
    }
    return [ludel::spec::read $cell $path]
}

# LOOP SIZING
# Only kit, vdd and cb are read; bin/ludel size writes more keys, which are
# left alone here.
proc ludel::schematic::read_loop_sizing {path} {
    set body [ludel::files::read_body $path "the loop sizing"]
    foreach key {kit vdd cb} {
        if {![dict exists $body $key] || [string trim [dict get $body $key]] eq ""} {
            ludel::fail "$path: $key: missing value"
        }
    }
    set kit [dict get $body kit]
    if {[llength $kit] != 1} {
        ludel::fail "$path: kit: '$kit' is not a kit name"
    }
    ludel::spec::check_kit $path $kit
    set vdd [dict get $body vdd]
    if {![ludel::files::is_number $vdd] || $vdd <= 0} {
        ludel::fail "$path: vdd: '$vdd' is not a supply above zero"
    }

    set cb [dict get $body cb]
    if {[catch {dict size $cb}]} {
        ludel::fail "$path: cb: '$cb' is not a dict of key and value"
    }
    foreach key {units side} {
        if {![dict exists $cb $key]} {
            ludel::fail "$path: cb.$key: missing value"
        }
    }
    set units [dict get $cb units]
    if {![string is integer -strict $units] || $units < 1} {
        ludel::fail "$path: cb.units: '$units' is not a whole number of units above zero"
    }
    set side [dict get $cb side]
    if {![ludel::files::is_number $side]} {
        ludel::fail "$path: cb.side: '$side' is not a number"
    }
    if {$side < $ludel::spec::mim_min || $side > $ludel::spec::mim_max} {
        ludel::fail "$path: cb.side: $side um is outside the MIM generator's\
            $ludel::spec::mim_min to $ludel::spec::mim_max um"
    }
    return [dict create kit $kit vdd $vdd cb [dict create units [expr {int($units)}] side $side]]
}

# XSCHEM
# Every run gets a HOME of its own with a .xschem folder, because xschem exits
# without a netlist where that folder is missing. The loop's cell symbols are
# found in build/xschem, after the kit's libraries.
proc ludel::schematic::xschem {kit run args} {
    global env
    if {[auto_execok xschem] eq ""} {
        ludel::fail "xschem is not on PATH"
    }
    set rcfile [file join $env(PDK_ROOT) $kit libs.tech xschem xschemrc]
    file mkdir [file join $run home .xschem]
    set saved [array get env HOME]
    set env(HOME) [file join $run home]
    set setup [join [list {set undo_type memory} {set top_is_subckt 1} \
        [list append XSCHEM_LIBRARY_PATH :[file join $ludel::root build xschem]]] "; "]
    set status [catch {
        exec timeout 300 xschem -q -x --rcfile $rcfile --tcl $setup {*}$args >& [file join $run xschem.out]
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
    set cap_roles {}
    if {[dict exists $spec derived]} {
        foreach key [dict keys [dict get $spec derived] *_side] {
            lappend cap_roles [string range $key 0 end-5]
        }
    }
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
            if {$role ni $cap_roles} {
                ludel::fail "$source: capacitor $name has role '$role' (known: [join $cap_roles { }])"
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
    foreach role [concat [dict keys $devices] $cap_roles] {
        if {![dict exists $used $role]} {
            ludel::fail "specs/$cell.tcl: $role sizes no instance of $source"
        }
    }
    check_units $cell $spec $source $lines
    return $sizes
}

# The pump's ratios are counts of unit devices: each NMOS branch is a stack of
# two units, with one sink stack (Q6) for one diode stack (Q5) at m = 1 and two
# feed stacks (Q7) for the two units of the PMOS diode (P8) and the one of its
# output (P9), and pullin_units devices in the pull-in stack (BP).
# The delay element's tail is counted the same way: the copy units (TC) of the
# source group, the tail's diode (TD), the tail (TAIL) and the floor stack (TF).
proc ludel::schematic::check_units {cell spec source lines} {
    switch -- $cell {
        ludel_pump {
            set pattern {[A-Z0-9]*}
            set expected [dict create Q5 2 Q6 2 Q7 4 P8 2 P9 1 BP [dict get $spec pullin_units]]
        }
        ludel_delay {
            set pattern {[0-9]+}
            set expected [dict create TC $ludel::spec::copy_units TD [dict get $spec diode_units] \
                TAIL [dict get $spec tail_units] TF [dict get $spec floor_units]]
        }
        default {
            return
        }
    }
    set names [lmap line $lines {lindex $line 0}]
    dict for {prefix count} $expected {
        set found [llength [lsearch -all -regexp $names "^$prefix$pattern\$"]]
        if {$found != $count} {
            ludel::fail "$source: $count instances named $prefix* expected from specs/$cell.tcl, found $found"
        }
    }
}

# Cb is one instance array of MIM units, CB[N:1], so the count is its name and
# no instance carries a multiplier. The cells are placed once each.
proc ludel::schematic::loop_sizes {sizing source lines} {
    variable loop_cells
    set cells {}
    set arrays {}
    foreach line $lines {
        lassign $line name symbol role
        set cell [file rootname [file tail $symbol]]
        if {$cell in $loop_cells} {
            dict lappend cells $cell $name
        } elseif {$symbol eq "sky130_fd_pr/cap_mim_m3_1.sym" && $role eq "cb"} {
            lappend arrays $name
        } elseif {[string match sky130_fd_pr/* $symbol]} {
            ludel::fail "$source: instance $name uses $symbol with role '$role', which the loop sizing does not size"
        }
    }
    foreach cell $loop_cells {
        set names [expr {[dict exists $cells $cell] ? [dict get $cells $cell] : {}}]
        if {[llength $names] != 1} {
            ludel::fail "$source: one instance of $cell.sym expected, found [llength $names]"
        }
    }
    if {[llength $arrays] != 1} {
        ludel::fail "$source: one MIM instance with ludel_role=cb expected, found [llength $arrays]"
    }
    set name [lindex $arrays 0]
    set side [dict get $sizing cb side]
    return [list $name W $side $name L $side $name name "CB\[[dict get $sizing cb units]:1\]"]
}

# The cells' symbols are taken from build/xschem, so the loop needs them built
proc ludel::schematic::check_loop_cells {} {
    variable loop_cells
    foreach cell $loop_cells {
        set paths [paths $cell]
        foreach key {built_symbol netlist} {
            if {![file exists [dict get $paths $key]]} {
                ludel::fail "[dict get $paths $key]: not built; run bin/ludel schematic $cell before ludel_loop"
            }
        }
    }
}

# SYMBOL
# xschem make_symbol saves the loaded schematic over its own file before it
# runs make_sym.awk, so it is only given the run folder's copy. In batch it
# silently keeps a symbol that is already there, so that one is deleted first.
proc ludel::schematic::symbol {cell kit run sized} {
    set made [file rootname $sized].sym
    file delete $made
    set script [file join $run symbol.tcl]
    ludel::files::write_atomic $script [string map [list @SIZED@ $sized] {
xschem load {@SIZED@}
xschem make_symbol
exit 0
}]
    lassign [xschem $kit $run --script $script] status message
    if {![file exists $made]} {
        ludel::fail "$sized: xschem made no symbol ($message); see [file join $run xschem.out]"
    }

    # Generated-file line inside the v record
    set text [ludel::files::read_text $made]
    set line "* made by bin/ludel schematic $cell from xschem/$cell.sch"
    if {![regsub {^v \{([^\n\}]*)\}\n} $text "v {\\1\n$line\n}\n" text]} {
        ludel::fail "$made: no v {...} record on the first line"
    }
    ludel::files::write_atomic $made $text
    return $made
}

proc ludel::schematic::symbol_pins {path} {
    set pins {}
    foreach line [split [ludel::files::read_text $path] \n] {
        if {[regexp {^B 5 [^\{]*\{(?:[^\}]*\s)?name=([^\s\}]+)} $line -> name]} {
            lappend pins $name
        }
    }
    return $pins
}

proc ludel::schematic::subckt_ports {cell path} {
    set text [string map [list "\n+" " "] [ludel::files::read_text $path]]
    if {![regexp -line "^\\.subckt $cell\\s+(.*)\$" $text -> words]} {
        ludel::fail "$path: no .subckt $cell line"
    }
    return [lmap word $words {expr {[string match *=* $word] ? [continue] : $word}}]
}

# An instance line takes its nodes in the symbol's pin order, so that order
# must be the one of the .subckt line.
proc ludel::schematic::check_symbol {cell symbol netlist} {
    set ports [subckt_ports $cell $netlist]
    set pins [symbol_pins $symbol]
    foreach port $ports {
        if {$port ni $pins} {
            ludel::fail "$symbol: no pin for port $port of .subckt $cell"
        }
    }
    foreach pin $pins {
        if {$pin ni $ports} {
            ludel::fail "$symbol: pin $pin is not a port of .subckt $cell"
        }
    }
    if {$pins ne $ports} {
        ludel::fail "$symbol: pins in the order $pins, but .subckt $cell has $ports"
    }
}

# COMMANDS
proc ludel::schematic::run {cell} {
    set paths [paths $cell]
    dict with paths {}
    set spec [read_spec $cell $spec]
    if {![file readable $source]} {
        ludel::fail "$source: no such schematic"
    }
    if {$cell eq "ludel_loop"} {
        check_loop_cells
    }
    file delete -force $run
    file mkdir $run
    ludel::progress "schematic $cell: reading instances"
    set kit [dict get $spec kit]
    if {$cell eq "ludel_loop"} {
        set sizes [loop_sizes $spec $source [instances $kit $run $source]]
    } else {
        set sizes [sizes $cell $spec $source [instances $kit $run $source]]
    }

    ludel::progress "schematic $cell: writing [expr {[llength $sizes] / 3}] sizes"
    set temporary [file join $run $cell.sch]
    set commands [list "xschem load {$source}"]
    foreach {name property value} $sizes {
        lappend commands [list xschem setprop instance $name $property $value fast]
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
    if {$cell eq "ludel_loop"} {
        loop_netlist $written $spec
    }

    ludel::progress "schematic $cell: making the symbol"
    set made [symbol $cell $kit $run $temporary]
    check_symbol $cell $made $written

    file mkdir [file dirname $sized] [file dirname $netlist]
    file rename -force $temporary $sized
    file rename -force $made $built_symbol
    file rename -force $written $netlist
    puts "schematic $cell: $sized, $built_symbol, $netlist"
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

# xschem writes the cells' .subckt bodies from build/xschem after the loop's
# own. They are dropped, so that a simulation includes the cells' netlists of
# build/spice and nothing else defines them.
proc ludel::schematic::loop_netlist {path sizing} {
    variable loop_cells
    variable loop_ports
    set text [ludel::files::read_text $path]
    if {[regexp -line {^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING} $text -> name symbol]} {
        ludel::fail "$path: xschem found no symbol $symbol for instance $name"
    }
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\.subckt ludel_loop\s}]
    set end [lsearch -start $start -regexp $lines {^\.ends}]
    set kept [lrange $lines 0 $end]
    set dropped [lmap line [lrange $lines $end+1 end] {
        expr {[regexp {^\.subckt\s+(\S+)} $line -> name] ? $name : [continue]}
    }]
    foreach name $dropped {
        if {$name ni $loop_cells} {
            ludel::fail "$path: unexpected .subckt $name after ludel_loop"
        }
    }
    ludel::files::write_atomic $path [join $kept \n]\n

    set ports [subckt_ports ludel_loop $path]
    if {$ports ne $loop_ports} {
        ludel::fail "$path: .subckt ludel_loop has the ports $ports, expected $loop_ports"
    }

    # Cb units and multipliers
    set units [dict get $sizing cb units]
    set side [dict get $sizing cb side]
    set found {}
    foreach line [split [string map [list "\n+" " "] [join $kept \n]] \n] {
        foreach {-> key value} [regexp -all -inline {\m(m|mult|MF)=(\S+)} $line] {
            if {$value ne "1"} {
                ludel::fail "$path: $key=$value on [lindex [split $line] 0]; units are repeated, never multiplied"
            }
        }
        if {[regexp {^XCB\[(\d+)\]\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)} $line \
                -> index top bottom width length]} {
            if {$top ne "VD" || $bottom ne "VDD"} {
                ludel::fail "$path: Cb unit $index has its top plate on $top and its bottom plate on $bottom, expected VD and VDD"
            }
            if {$width != $side || $length != $side} {
                ludel::fail "$path: Cb unit $index is $width by $length um, expected $side"
            }
            lappend found $index
        }
    }
    if {[llength [lsort -unique $found]] != $units || [llength $found] != $units} {
        ludel::fail "$path: [llength $found] Cb units in the netlist, expected $units"
    }
}

proc ludel::schematic::install {cell} {
    set paths [paths $cell]
    foreach key {sized built_symbol} {
        if {![file exists [dict get $paths $key]]} {
            ludel::fail "[dict get $paths $key]: not built; run bin/ludel schematic $cell first"
        }
    }
    file copy -force [dict get $paths sized] [dict get $paths source]
    file copy -force [dict get $paths built_symbol] [dict get $paths committed_symbol]
    puts "install $cell: [dict get $paths source], [dict get $paths committed_symbol]"
}
