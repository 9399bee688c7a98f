namespace eval ludel::draw {
    # Transistors of each kind of gate: {suffix type drain gate source ?role?},
    # with the inputs as a b c d, the output as y and inner nodes as 1 2 3. A
    # device without a role takes the gate's role and its own type.
    variable kinds {
        inv   {{P p y a VDD} {N n y a VSS}}
        nor2  {{PA p 1 a VDD} {PB p y b 1} {NA n y a VSS} {NB n y b VSS}}
        nor3  {{PA p 1 a VDD} {PB p 2 b 1} {PC p y c 2} {NA n y a VSS} {NB n y b VSS} {NC n y c VSS}}
        nand2 {{PA p y a VDD} {PB p y b VDD} {NA n y a 1} {NB n 1 b VSS}}
        aoi21 {{PA p 1 a VDD} {PB p 1 b VDD} {PC p y c 1} {NA n y a 2} {NB n 2 b VSS} {NC n y c VSS}}
        oai21 {{PA p 1 a VDD} {PB p y b 1} {PC p y c VDD} {NC n y c 2} {NA n 2 a VSS} {NB n 2 b VSS}}
        slowrise {{P p y a VDD slow_p} {N n y a VSS drop_n} {C n VSS y VSS load_n}}
        slowfall {{P p y a VDD} {N n y a VSS slow_n} {C n VSS y VSS load_n}}
    }
}

# DEVICES
# Each gate is {name kind inputs output role}; each part {instance type drain
# gate source role group} of type p or n, or {instance cap top bottom {} role
# group}. EXTRA adds kinds of the cell's own. Returns
# {instance type d g s b role group} for every device, the group being the
# gate's name or the part's title key.
proc ludel::draw::devices {gates {parts {}} {extra {}}} {
    variable kinds
    set all [dict merge $kinds $extra]
    set result {}
    set names {}
    foreach gate $gates {
        lassign $gate name kind inputs output role
        if {![dict exists $all $kind]} {
            error "gate $name: unknown kind $kind"
        }
        set map [list y $output]
        foreach pin {a b c d} input $inputs {
            if {$input ne ""} {
                lappend map $pin $input
            }
        }
        foreach inner {1 2 3} {
            lappend map $inner [string tolower $name]_$inner
        }
        foreach device [dict get $all $kind] {
            lassign $device suffix type drain gate_pin source own_role
            set instance $name$suffix
            set nets [lmap pin [list $drain $gate_pin $source] {
                expr {[dict exists $map $pin] ? [dict get $map $pin] : $pin}
            }]
            set bulk [expr {$type eq "p" ? "VDD" : "VSS"}]
            set device_role [expr {$own_role eq "" ? "${role}_$type" : $own_role}]
            lappend result [list $instance $type {*}$nets $bulk $device_role $name]
        }
    }
    foreach part $parts {
        lassign $part instance type drain gate_pin source role group
        set bulk [dict get {p VDD n VSS cap {}} $type]
        lappend result [list $instance $type $drain $gate_pin $source $bulk $role $group]
    }
    foreach device $result {
        set instance [lindex $device 0]
        if {$instance in $names} {
            error "instance $instance appears twice"
        }
        lappend names $instance
    }
    return $result
}

# XSCHEM
proc ludel::draw::property_block {type role w l} {
    set model [expr {$type eq "p" ? "pfet_01v8" : "nfet_01v8"}]
    return [join [list "W=$w" "L=$l" "nf=1" "mult=1" \
        {ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"} \
        {pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"} \
        {as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"} \
        {ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"} \
        {nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"} \
        "sa=0 sb=0 sd=0" "model=$model" "spiceprefix=X" "ludel_role=$role"] \n]
}

# Each transistor is a kit symbol with a label on each of its four pins, each
# MIM one with a label on its two. The devices of a group sit side by side and
# each titled group starts a new row. SIZES gives {w l} by role; a MIM takes
# its side from SIDES by role.
proc ludel::draw::schematic {cell devices ports sizes titles {sides {}}} {
    # the v record's braces open and close on different lines
    set lines [list "v \x7bxschem version=3.4.7 file_version=1.2" \
        "* drawn by xschem/$cell.draw.tcl; sizes written by bin/ludel schematic from specs/$cell.tcl" \
        "\x7d" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set body {}
    set label 0
    set x 0
    set y -240
    set seen {}
    foreach device $devices {
        lassign $device name type d g s b role group
        if {[dict exists $titles $group] && ![dict exists $seen $group]} {
            dict set seen $group 1
            incr y 240
            set x 0
            lappend lines "T {[dict get $titles $group]} -120 [expr {$y - 95}] 0 0 0.4 0.4 {}"
        }
        if {$x > 3400} {
            incr y 120
            set x 0
        }
        if {$type eq "cap"} {
            set side [dict get $sides $role]
            lappend body "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1\
                W=$side L=$side MF=1 spiceprefix=X ludel_role=$role}"
            foreach {dy net} [list -30 $d 30 $g] {
                incr label
                lappend body "C {lab_pin.sym} $x [expr {$y + $dy}] 0 0 {name=l_$label sig_type=std_logic lab=$net}"
            }
            incr x 260
            continue
        }
        lassign [dict get $sizes $role] w l
        set symbol [expr {$type eq "p" ? "pfet_01v8" : "nfet_01v8"}]
        lappend body "C {sky130_fd_pr/$symbol.sym} $x $y 0 0 {name=$name\n[property_block $type $role $w $l]}"
        foreach {dx dy flip net} [list 20 -30 1 [expr {$type eq "p" ? $s : $d}] 20 30 1 [expr {$type eq "p" ? $d : $s}] \
                -20 0 0 $g 20 0 1 $b] {
            incr label
            lappend body "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l_$label sig_type=std_logic lab=$net}"
        }
        incr x 260
    }
    set index 0
    foreach port $ports {
        lassign $port net symbol
        lappend body "C {$symbol.sym} -300 [expr {$index * 40}] 0 0 {name=p[incr index] lab=$net}"
    }
    return [join [concat $lines $body] \n]\n
}

# The sizes of a cell's spec by role, {w l} each
proc ludel::draw::sizes {cell} {
    set spec [ludel::spec::read $cell [file join $ludel::root specs $cell.tcl]]
    set sizes {}
    dict for {role size} [dict get $spec devices] {
        dict set sizes $role [list [dict get $size w] [dict get $size l]]
    }
    set sides {}
    if {[dict exists $spec derived]} {
        foreach key [dict keys [dict get $spec derived] *_side] {
            dict set sides [string range $key 0 end-5] [dict get $spec derived $key]
        }
    }
    return [list $sizes $sides]
}
