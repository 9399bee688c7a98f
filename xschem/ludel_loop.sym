v {xschem version=3.4.7 file_version=1.2
* made by bin/ludel schematic ludel_loop from xschem/ludel_loop.sch
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -52 0 0 0.2 0.2 {}
P 4 5 130 -40 -130 -40 -130 40 130 40 130 -40 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VDD dir=inout}
L 7 130 -30 150 -30 {}
T {VDD} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=VSS dir=inout}
L 7 130 -10 150 -10 {}
T {VSS} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=P1 dir=in}
L 4 -150 -30 -130 -30 {}
T {P1} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=P2 dir=in}
L 4 -150 -10 -130 -10 {}
T {P2} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=DP1 dir=out}
L 4 130 10 150 10 {}
T {DP1} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=VD dir=out}
L 4 130 30 150 30 {}
T {VD} 125 26 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=IBIAS dir=in}
L 4 -150 10 -130 10 {}
T {IBIAS} -125 6 0 0 0.2 0.2 {}
