v {xschem version=3.4.7 file_version=1.2
* made by bin/ludel schematic ludel_delay from xschem/ludel_delay.sch
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VDD dir=inout}
L 7 130 -60 150 -60 {}
T {VDD} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=VSS dir=inout}
L 7 130 -40 150 -40 {}
T {VSS} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=P1 dir=in}
L 4 -150 -60 -130 -60 {}
T {P1} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=RST dir=in}
L 4 -150 -40 -130 -40 {}
T {RST} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VD dir=in}
L 4 -150 -20 -130 -20 {}
T {VD} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=IBIAS dir=inout}
L 7 130 -20 150 -20 {}
T {IBIAS} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=IQ4 dir=out}
L 4 130 0 150 0 {}
T {IQ4} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=DP1 dir=out}
L 4 130 20 150 20 {}
T {DP1} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=ARM dir=out}
L 4 130 40 150 40 {}
T {ARM} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=MISS dir=out}
L 4 130 60 150 60 {}
T {MISS} 125 56 0 1 0.2 0.2 {}
