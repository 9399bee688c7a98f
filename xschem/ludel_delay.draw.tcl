#!/usr/bin/env tclsh
# Draws xschem/ludel_delay.sch from the gate and part lists below, with the
# sizes of specs/ludel_delay.tcl: tclsh xschem/ludel_delay.draw.tcl -sch > xschem/ludel_delay.sch
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require ludel
set ludel::root $root

# GATES
# Each gate is a name, a kind, its inputs in order, its output and the roles of
# its PMOS and NMOS devices (ludel/draw.tcl has the kinds).
set gates {
    {I1  inv      {P1}           P1B   logic}
    {I7  inv      {P1B}          P1BB  logic}
    {I8  nor2     {P1 P1BB}      P1BD  logic}

    {N1  nor2     {RST MB}       M     logic}
    {N2  nor2     {P1BD M}       MB    logic}
    {N5  aoi21    {P1BB M ARM}   QB    logic}
    {N4  nor2     {RST QB}       ARM   logic}

    {W1  slowfall {ARM}          QBD   logic}

    {N6  fire     {S1 CH QBD}    F     logic}
    {N7  nor2     {QB F}         CH    logic}
    {I2  inv      {CH}           X     logic}
    {I3  inv      {F}            DPB   logic}
    {I4  inv      {DPB}          DP1   logic}

    {F1  aoi21    {P1BD CH MF}   MFB   logic}
    {F2  nor2     {X MFB}        MF    logic}
    {F3  aoi21    {P1BB MF MISS} MISSB logic}
    {F4  nor2     {X MISSB}      MISS  logic}
}

# The gate that reads S1: F = not (S1 and CH, or QBD), with its S1 devices
# drawn in roles of their own
set kinds {
    fire {{PA p 1 c VDD} {PB p y a 1 read_p} {PC p y b 1} {NA n y a 2 read_n} {NB n 2 b VSS} {NC n y c VSS}}
}

# PARTS
# {instance type drain gate source role group}; a MIM is {instance cap top
# bottom {} role group}
set parts {
    {S1P   p   S1    VI     VDD   watch_p  stage}
    {S1N   n   S1    VI     TAIL  watch_n  stage}
    {TAIL1 n   TAIL  TB     VSS   tail     stage}
    {TAIL2 n   TAIL  TB     VSS   tail     stage}
    {TAIL3 n   TAIL  TB     VSS   tail     stage}
    {TAIL4 n   TAIL  TB     VSS   tail     stage}
    {TD1   n   TB    TB     VSS   tail     stage}
    {TF1   n   TAIL  IBIAS  TFM   tail     stage}
    {TF2   n   TFM   IBIAS  VSS   tail     stage}
    {BIAS  n   IBIAS IBIAS  VSS   tail     stage}
    {AZN   n   VI    QB     S1    switch_n switch}
    {RS1   n   VI    RST    RSM   switch_n switch}
    {RS2   n   RSM   RST    VSS   switch_n switch}
    {SWI   p   VI    X      CN    steer_p  steer}
    {SWD   p   VSS   CH     CN    steer_p  steer}
    {TC1   p   TB    VD     VDD   source   source}
    {A1    p   CN    VD     VDD   source   source}
    {B1    p   IQ4   VD     VDD   source   source}
    {B2    p   IQ4   VD     VDD   source   source}
    {A2    p   CN    VD     VDD   source   source}
    {TC2   p   TB    VD     VDD   source   source}
    {CA    cap VI    X      {}    ca       caps}
    {C1    cap VI    VSS    {}    c1       caps}
}

set ports {{VDD iopin} {VSS iopin} {P1 ipin} {RST ipin} {VD ipin} {IBIAS iopin}
           {IQ4 opin} {DP1 opin} {ARM opin} {MISS opin}}

# Titles of the schematic's rows, by the first gate or part group of each
set titles {
    I1     {clock of P1: P1B = not P1, P1BD high once P1 has been low for two gate delays}
    N1     {P1 flip-flop: master M armed while P1BD, slave ARM set by P1BB and M, both cleared by RST}
    W1     {enable of the gate that reads S1: QBD falls slowly once ARM is set}
    N6     {fired: F = not (S1 and CH, or QBD); charging CH = NOR(QB, F); X = not CH drives Ca; DP1 = F through two inverters}
    F1     {missing-edge flag: master MF armed while P1 is low and the element charges, MISS set by the next P1 edge, both cleared by X once the element has fired}
    stage  {first stage, starved by a tail that copies I_in, with a floor from IBIAS}
    switch {autozero switch and reset of V_I}
    steer  {steering of the source current}
    source {current source A, replica Q4 (B), tail copies TC}
    caps   {Ca and C1}
}

set mode [lindex $argv 0]
set devices [ludel::draw::devices $gates $parts $kinds]
lassign [ludel::draw::sizes ludel_delay] sizes sides
if {$mode eq "-sch"} {
    puts -nonewline [ludel::draw::schematic ludel_delay $devices $ports $sizes $titles $sides]
    exit 0
}
puts stderr "usage: ludel_delay.draw.tcl -sch ([llength $devices] devices)"
exit 2
