# Charge pump: Q4's current mirrored to a sink and a source on VD.
# m is the Q5:Q6 ratio; the pull-in current is IBIAS over pullin_units in series.
kit sky130A
vdd 1.8
m 1
ibias_na 50
pullin_units 5
devices {
    mirror_n {w 1.2 l 4.8}
    mirror_p {w 4 l 4}
    switch_n {w 0.42 l 0.15}
    switch_p {w 0.42 l 0.25}
    logic_p  {w 0.84 l 0.25}
    logic_n  {w 0.42 l 0.15}
    bias_n   {w 1 l 4}
    pullin_p {w 1 l 4}
}
