v {xschem version=3.4.7 file_version=1.2
* made by bin/ludel schematic ludel_delay from xschem/ludel_delay.sch
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VDD dir=inout}
L 7 130 -50 150 -50 {}
T {VDD} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VSS dir=inout}
L 7 130 -30 150 -30 {}
T {VSS} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=P1 dir=in}
L 4 -150 -50 -130 -50 {}
T {P1} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=RST dir=in}
L 4 -150 -30 -130 -30 {}
T {RST} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=VD dir=in}
L 4 -150 -10 -130 -10 {}
T {VD} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=IBIAS dir=inout}
L 7 130 -10 150 -10 {}
T {IBIAS} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=IQ4 dir=out}
L 4 130 10 150 10 {}
T {IQ4} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=DP1 dir=out}
L 4 130 30 150 30 {}
T {DP1} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=ARM dir=out}
L 4 130 50 150 50 {}
T {ARM} 125 46 0 1 0.2 0.2 {}
