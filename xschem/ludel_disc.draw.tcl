#!/usr/bin/env tclsh
# Draws xschem/ludel_disc.sch from the gate list below, with the sizes of
# specs/ludel_disc.tcl: tclsh xschem/ludel_disc.draw.tcl > xschem/ludel_disc.sch
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require ludel
set ludel::root $root

# GATES
# Each gate is a name, a kind, its inputs in order, its output and the roles of
# its PMOS and NMOS devices.
set gates {
    {DB   inv  {DP1}           DB   logic}
    {DBB  inv  {DB}            DBB  logic}
    {DA   nor2 {DP1 DBB}       DA   logic}
    {PB   inv  {P2}            PB   logic}
    {PBB  inv  {PB}            PBB  logic}
    {PA   nor2 {P2 PBB}        PA   logic}
    {CB   inv  {P1}            CB   logic}
    {CBB  inv  {CB}            CBB  logic}
    {CA   nor2 {P1 CBB}        CA   logic}
    {AB   inv  {ARM}           ARMB logic}

    {MB1  nor2 {DA M1}         MB1  logic}
    {M1   nor2 {RD MB1}        M1   logic}
    {S1   nor2 {DB MB1}        S1   logic}
    {Q1   nor2 {RD Q1B}        Q1   logic}
    {Q1B  nor2 {S1 Q1}         Q1B  logic}

    {MB2  nor2 {PA M2}         MB2  logic}
    {M2   nor3 {RD ARMB MB2}   M2   logic}
    {S2   nor2 {PB MB2}        S2   logic}
    {Q2   nor2 {RD Q2B}        Q2   logic}
    {Q2B  nor2 {S2 Q2}         Q2B  logic}

    {MBC  nor2 {CA MC}         MBC  logic}
    {MC   nor3 {RD DB MBC}     MC   logic}
    {SC   nor2 {CB MBC}        SC   logic}
    {QC   nor2 {RD QCB}        QC   logic}
    {QCB  nor2 {SC QC}         QCB  logic}

    {MBF  nor2 {CA MF}         MBF  logic}
    {QLB  nand2 {Q2 Q1B}       QLB  logic}
    {MF   nor3 {DP1 QLB MBF}   MF   logic}
    {SF   nor2 {CB MBF}        SF   logic}
    {F    nor2 {DP1 FB}        F    logic}
    {FB   nor2 {SF F}          FB   logic}

    {RB   aoi21 {Q1 Q2 QC}     RB   logic}
    {RS   inv  {RB}            RST  logic}
    {H1   inv  {RB}            RX   hold}
    {H2   inv  {RX}            RXB  hold}
    {RD   inv  {RXB}           RD   logic}
    {RDB  inv  {RD}            RDB  logic}

    {LDB  nand4 {Q1 Q2B FB RDB} LEADB logic}
    {LD   inv  {LEADB}         LEAD logic}
    {LGB  lagb {RDB Q2 Q1B F}  LAGB logic}
    {LG   inv  {LAGB}          LAG  logic}
    {MS   inv  {FB}            MISS logic}
}

# Transistors of each kind of gate: {suffix type drain gate source}, with the
# inputs as a b c d, the output as y and inner nodes as 1 2 3.
set kinds {
    inv   {{P p y a VDD} {N n y a VSS}}
    nor2  {{PA p 1 a VDD} {PB p y b 1} {NA n y a VSS} {NB n y b VSS}}
    nor3  {{PA p 1 a VDD} {PB p 2 b 1} {PC p y c 2} {NA n y a VSS} {NB n y b VSS} {NC n y c VSS}}
    nand2 {{PA p y a VDD} {PB p y b VDD} {NA n y a 1} {NB n 1 b VSS}}
    nand4 {{PA p y a VDD} {PB p y b VDD} {PC p y c VDD} {PD p y d VDD}
           {NA n y a 1} {NB n 1 b 2} {NC n 2 c 3} {ND n 3 d VSS}}
    aoi21 {{PA p 1 a VDD} {PB p 1 b VDD} {PC p y c 1} {NA n y a 2} {NB n 2 b VSS} {NC n y c VSS}}
    lagb  {{PA p y a VDD} {PD p y d 1} {PB p 1 b VDD} {PC p 1 c VDD}
           {NA n y a 2} {NB n 2 b 3} {NC n 3 c VSS} {ND n 2 d VSS}}
}

# DEVICES
proc devices {gates kinds} {
    set result {}
    set names {}
    foreach gate $gates {
        lassign $gate name kind inputs output role
        set map [list y $output]
        foreach pin {a b c d} input $inputs {
            if {$input ne ""} {
                lappend map $pin $input
            }
        }
        foreach inner {1 2 3} {
            lappend map $inner [string tolower $name]_$inner
        }
        foreach device [dict get $kinds $kind] {
            lassign $device suffix type drain gate_pin source
            set instance $name$suffix
            if {$instance in $names} {
                error "instance $instance appears twice"
            }
            lappend names $instance
            set nets [lmap pin [list $drain $gate_pin $source] {
                expr {[dict exists $map $pin] ? [dict get $map $pin] : $pin}
            }]
            set bulk [expr {$type eq "p" ? "VDD" : "VSS"}]
            lappend result [list $instance $type {*}$nets $bulk ${role}_$type $name]
        }
    }
    return $result
}

set ports {{VDD iopin} {VSS iopin} {P1 ipin} {P2 ipin} {DP1 ipin} {ARM ipin}
           {RST opin} {LEAD opin} {LAG opin} {MISS opin}}
set sizes {}
dict for {role size} [dict get [ludel::spec::read_disc [file join $root specs ludel_disc.tcl]] devices] {
    dict set sizes $role [list [dict get $size w] [dict get $size l]]
}

proc spice {devices ports sizes} {
    set lines [list ".subckt ludel_disc [lmap port $ports {lindex $port 0}]"]
    foreach device $devices {
        lassign $device name type d g s b role
        lassign [dict get $sizes $role] w l
        set model [expr {$type eq "p" ? "pfet_01v8" : "nfet_01v8"}]
        lappend lines "X$name $d $g $s $b sky130_fd_pr__$model L=$l W=$w"
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# Titles of the schematic's rows, by the first gate of each
set titles {
    DB  {clock of DP1: DB = not DP1, DA high once DP1 has been low for two gate delays}
    PB  {clock of P2: PB = not P2, PA high once P2 has been low for two gate delays}
    CB  {clock of P1: CB = not P1, CA high once P1 has been low for two gate delays}
    AB  {ARMB = not ARM}
    MB1 {flip-flop Q1, set by a DP1 edge}
    MB2 {flip-flop Q2, set by a P2 edge while ARM is high}
    MBC {flip-flop QC, set by a P1 edge that finds DP1 high}
    QLB {flip-flop F, the missing-edge flag: set by a P1 edge that finds Q2 set and Q1 clear, cleared by DP1}
    RB  {reset: RST = Q1 and Q2, or QC; RD = RST delayed by two long inverters clears the flip-flops}
    LDB {outputs: LEAD = Q1 and not Q2 and not F, LAG = Q2 and not Q1, or F, both held off by RD; MISS = F}
}

# XSCHEM
# Each transistor is a kit symbol with a label on each of its four pins; the
# devices of a gate sit side by side and each titled group starts a new row.
proc property_block {type role w l} {
    set model [expr {$type eq "p" ? "pfet_01v8" : "nfet_01v8"}]
    return [join [list "W=$w" "L=$l" "nf=1" "mult=1" \
        {ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"} \
        {pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"} \
        {as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"} \
        {ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"} \
        {nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"} \
        "sa=0 sb=0 sd=0" "model=$model" "spiceprefix=X" "ludel_role=$role"] \n]
}

proc schematic {devices ports sizes titles} {
    # the v record's braces open and close on different lines
    set lines [list "v \x7bxschem version=3.4.7 file_version=1.2" \
        "* drawn by xschem/ludel_disc.draw.tcl; sizes written by bin/ludel schematic from specs/ludel_disc.tcl" \
        "\x7d" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set body {}
    set label 0
    set x 0
    set y -240
    foreach device $devices {
        lassign $device name type d g s b role gate
        if {[dict exists $titles $gate] && $x != -1} {
            set first [lindex [lsearch -all -inline -index 7 $devices $gate] 0 0]
            if {$first eq $name} {
                incr y 240
                set x 0
                lappend lines "T {[dict get $titles $gate]} -120 [expr {$y - 95}] 0 0 0.4 0.4 {}"
            }
        }
        if {$x > 3400} {
            incr y 120
            set x 0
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

set mode [lindex $argv 0]
set devices [devices $gates $kinds]
if {$mode eq "-spice"} {
    puts -nonewline [spice $devices $ports $sizes]
    exit 0
}
if {$mode eq "-sch"} {
    puts -nonewline [schematic $devices $ports $sizes $titles]
    exit 0
}
puts stderr "usage: ludel_disc.draw.tcl -sch|-spice ([llength $devices] devices)"
exit 2
