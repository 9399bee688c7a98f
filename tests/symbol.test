# SCRATCH PROJECTS
proc symbol_scratch {name} {
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    file mkdir $root
    foreach folder {specs xschem signoff} {
        file copy [file join $ludel::root $folder] [file join $root $folder]
    }
    return $root
}

proc symbol_in_root {root script} {
    set saved $ludel::root
    set ludel::root $root
    set status [catch {uplevel 1 $script} result options]
    set ludel::root $saved
    return -options $options $result
}

proc symbol_edit {path pattern replacement} {
    set text [viewFile $path]
    set changed [regsub $pattern $text $replacement]
    if {$changed eq $text} {
        error "symbol_edit $path: pattern '$pattern' matched nothing"
    }
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
}

# SYMBOL OF THE SIZED SCHEMATIC
test symbol-ports-in-order {the symbol has the ports of the .subckt line, in its order} -body {
    set root [symbol_scratch symbol_order]
    symbol_in_root $root {ludel::schematic::run ludel_pump}
    set symbol [file join $root build xschem ludel_pump.sym]
    set ports [ludel::schematic::subckt_ports ludel_pump [file join $root build spice ludel_pump.spice]]
    set lines [split [viewFile $symbol] \n]
    list [string match {v \{xschem version=*} [lindex $lines 0]] [lindex $lines 1] \
        [expr {[lindex $lines 2] eq "\}"}] [ludel::schematic::symbol_pins $symbol] \
        [expr {[ludel::schematic::symbol_pins $symbol] eq $ports}]
} -output {schematic ludel_pump: *} -match glob \
    -result {1 {* made by bin/ludel schematic ludel_pump from xschem/ludel_pump.sch} 1 {VDD VSS IQ4 VD LEAD LAG PULLIN IBIAS} 1}

# The LAG pin is taken out of xschem's symbol before the check reads it.
test symbol-pin-removed {a symbol without a port's pin fails the check, and nothing is written} -setup {
    rename ludel::schematic::symbol ludel::schematic::symbol_made
    proc ludel::schematic::symbol {args} {
        set made [ludel::schematic::symbol_made {*}$args]
        symbol_edit $made {(?n)^B 5 .*name=LAG .*\n.*\n.*\n} {}
        return $made
    }
} -body {
    set root [symbol_scratch symbol_removed]
    set status [catch {symbol_in_root $root {ludel::schematic::run ludel_pump}} message]
    list $status [string match "*ludel_pump.sym: no pin for port LAG of .subckt ludel_pump" $message] \
        [file exists [file join $root build xschem]] [file exists [file join $root build spice]]
} -cleanup {
    rename ludel::schematic::symbol {}
    rename ludel::schematic::symbol_made ludel::schematic::symbol
} -result {1 1 0 0}

test symbol-pins-swapped {pins out of the .subckt order fail the check} -body {
    set folder [file join [temporaryDirectory] symbol_swapped]
    file delete -force $folder
    file mkdir $folder
    set symbol [file join $folder ludel_pump.sym]
    file copy [file join $ludel::root xschem ludel_pump.sym] $symbol
    symbol_edit $symbol {name=LEAD } {name=SWAP }
    symbol_edit $symbol {name=LAG } {name=LEAD }
    symbol_edit $symbol {name=SWAP } {name=LAG }
    set netlist [file join $folder ludel_pump.spice]
    set channel [open $netlist w]
    puts $channel ".subckt ludel_pump VDD VSS IQ4 VD LEAD LAG PULLIN IBIAS\n.ends"
    close $channel
    set status [catch {ludel::schematic::check_symbol ludel_pump $symbol $netlist} message]
    list $status $message
} -match glob -result {1 {*ludel_pump.sym: pins in the order VDD VSS IQ4 VD LAG LEAD PULLIN IBIAS, but .subckt ludel_pump has VDD VSS IQ4 VD LEAD LAG PULLIN IBIAS}}
