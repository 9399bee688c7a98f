#!/usr/bin/env tclsh
# Draws xschem/ludel_disc.sch from the gate list below, with the sizes of
# specs/ludel_disc.tcl: tclsh xschem/ludel_disc.draw.tcl -sch > xschem/ludel_disc.sch
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require ludel
set ludel::root $root

# GATES
# Each gate is a name, a kind, its inputs in order, its output and the roles of
# its PMOS and NMOS devices (ludel/draw.tcl has the kinds).
set gates {
    {PB   inv      {P2}          PB    logic}
    {PBB  inv      {PB}          PBB   logic}
    {PA   nor2     {P2 PBB}      PA    logic}

    {MB2  aoi21    {PA ARM M2}   MB2   logic}
    {M2   nor2     {RST MB2}     M2    logic}
    {Q2B  aoi21    {PBB M2 Q2}   Q2B   logic}
    {Q2   nor2     {SN Q2B}      Q2    logic}

    {RB   oai21    {DP1 RST Q2}  RSTB  logic}
    {RS   inv      {RSTB}        RST   logic}
    {H1   slowrise {RSTB}        SN    logic}

    {LDB  nand2    {Q2B DP1}     LEADB logic}
    {LD   inv      {LEADB}       LEAD  logic}
    {LG   nor3     {Q2B DP1 RST} LAG   logic}
}

set ports {{VDD iopin} {VSS iopin} {P2 ipin} {DP1 ipin} {ARM ipin}
           {RST opin} {LEAD opin} {LAG opin}}

# Titles of the schematic's rows, by the first gate of each
set titles {
    PB  {clock of P2: PB = not P2, PA high once P2 has been low for two gate delays}
    MB2 {P2 flip-flop: master M2 armed while PA and ARM and cleared by RST, slave Q2 set by PBB and M2 and cleared by SN}
    RB  {reset: RST set by DP1 while Q2, held until Q2 clears; SN rises slowly from RSTB and clears Q2}
    LDB {outputs: LEAD = DP1 and not Q2; LAG = Q2 and not DP1, held off by RST}
}

set mode [lindex $argv 0]
set devices [ludel::draw::devices $gates]
lassign [ludel::draw::sizes ludel_disc] sizes sides
if {$mode eq "-sch"} {
    puts -nonewline [ludel::draw::schematic ludel_disc $devices $ports $sizes $titles $sides]
    exit 0
}
puts stderr "usage: ludel_disc.draw.tcl -sch ([llength $devices] devices)"
exit 2
