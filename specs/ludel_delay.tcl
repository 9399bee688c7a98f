# Edge-triggered delay element with its Q4 replica.
# Ca gives t_d = Ca Vdd / I_in; C1 sets the swing of V_I to Ca Vdd / (Ca + C1).
kit sky130A
vdd 1.8
ca_ff 100
c1_ff 250
ibias_na 50
# The first-stage tail follows I_in: the two end units of the source group copy
# I_in into diode_units, which tail_units mirror, and IBIAS over floor_units in
# series adds a floor beside them.
tail_units 4
diode_units 1
floor_units 2
# S1 falls slowly through the trip of the gate that reads it, which then
# conducts from VDD to ground. Its devices on S1 have roles of their own, so
# the PMOS can be drawn longer than the logic to cut that current.
devices {
    source   {w 8 l 1}
    watch_p  {w 0.42 l 1}
    watch_n  {w 0.42 l 1}
    tail     {w 1 l 4}
    switch_n {w 0.42 l 0.5}
    steer_p  {w 0.42 l 0.15}
    logic_p  {w 0.84 l 0.25}
    logic_n  {w 0.42 l 0.15}
    read_p   {w 0.84 l 0.25}
    read_n   {w 0.42 l 0.15}
    slow_n   {w 0.42 l 15}
    load_n   {w 1 l 1}
}
