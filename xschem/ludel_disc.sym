v {xschem version=3.4.7 file_version=1.2
* made by bin/ludel schematic ludel_disc from xschem/ludel_disc.sch
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -62 0 0 0.2 0.2 {}
P 4 5 130 -50 -130 -50 -130 50 130 50 130 -50 {}
B 5 147.5 -42.5 152.5 -37.5 {name=VDD dir=inout}
L 7 130 -40 150 -40 {}
T {VDD} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VSS dir=inout}
L 7 130 -20 150 -20 {}
T {VSS} 125 -24 0 1 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=P2 dir=in}
L 4 -150 -40 -130 -40 {}
T {P2} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=DP1 dir=in}
L 4 -150 -20 -130 -20 {}
T {DP1} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=ARM dir=in}
L 4 -150 0 -130 0 {}
T {ARM} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=RST dir=out}
L 4 130 0 150 0 {}
T {RST} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=LEAD dir=out}
L 4 130 20 150 20 {}
T {LEAD} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=LAG dir=out}
L 4 130 40 150 40 {}
T {LAG} 125 36 0 1 0.2 0.2 {}
