v {xschem version=3.4.7 file_version=1.2
* sizes written by bin/ludel schematic from specs/ludel_pump.tcl
}
G {}
K {}
V {}
S {}
E {}
T {NMOS mirror, each branch a stack of two units, S at the source and D at the drain: Q5 diode, Q6 sink, Q7 feed of the PMOS mirror at twice the current; Q6D has the only NMOS drain on VD. The end units D, the first with its channel on LAG and the second with one end of it there, take from IQ4 the gate charge that the Q6 stack gives it when it turns on} -120 -95 0 0 0.4 0.4 {}
T {sink switch at the sources of Q6: SN to VSS on LAG, to VDD otherwise} -120 145 0 0 0.4 0.4 {}
T {PMOS mirror: P8 diode (A) at twice the current, P9 source (B) with the only PMOS drain on VD, dummies D. The two D, each with one end of its channel on LEADB, take from PG the gate charge that P9 gives it when it turns on} -120 385 0 0 0.4 0.4 {}
T {source switch at the source of P9: SP to VDD on LEAD, to VSS otherwise} -120 625 0 0 0.4 0.4 {}
T {pull-in: a fifth of IBIAS, on PULLIN, into the Q5 diode} -120 865 0 0 0.4 0.4 {}
T {pull-in mirror: diode (A), output (B), dummies D} -120 1105 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=DUN1
W=1.2
L=4.8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=mirror_n}
C {lab_pin.sym} 20 -30 0 1 {name=l_1 sig_type=std_logic lab=LAG}
C {lab_pin.sym} 20 30 0 1 {name=l_2 sig_type=std_logic lab=LAG}
C {lab_pin.sym} -20 0 0 0 {name=l_3 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 20 0 0 1 {name=l_4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=Q7AD
W=1.2
L=4.8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=mirror_n}
C {lab_pin.sym} 280 -30 0 1 {name=l_5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 280 30 0 1 {name=l_6 sig_type=std_logic lab=N7A}
C {lab_pin.sym} 240 0 0 0 {name=l_7 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 280 0 0 1 {name=l_8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=Q5D
W=1.2
L=4.8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=mirror_n}
C {lab_pin.sym} 540 -30 0 1 {name=l_9 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 540 30 0 1 {name=l_10 sig_type=std_logic lab=N5}
C {lab_pin.sym} 500 0 0 0 {name=l_11 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 540 0 0 1 {name=l_12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=Q6D
W=1.2
L=4.8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=mirror_n}
C {lab_pin.sym} 800 -30 0 1 {name=l_13 sig_type=std_logic lab=VD}
C {lab_pin.sym} 800 30 0 1 {name=l_14 sig_type=std_logic lab=N6}
C {lab_pin.sym} 760 0 0 0 {name=l_15 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 800 0 0 1 {name=l_16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=Q7BD
W=1.2
L=4.8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=mirror_n}
C {lab_pin.sym} 1060 -30 0 1 {name=l_17 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1060 30 0 1 {name=l_18 sig_type=std_logic lab=N7B}
C {lab_pin.sym} 1020 0 0 0 {name=l_19 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 1060 0 0 1 {name=l_20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Q7BS
W=1.2
L=4.8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=mirror_n}
C {lab_pin.sym} 1320 -30 0 1 {name=l_21 sig_type=std_logic lab=N7B}
C {lab_pin.sym} 1320 30 0 1 {name=l_22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l_23 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 1320 0 0 1 {name=l_24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=Q6S
W=1.2
L=4.8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=mirror_n}
C {lab_pin.sym} 1580 -30 0 1 {name=l_25 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1580 30 0 1 {name=l_26 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1540 0 0 0 {name=l_27 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 1580 0 0 1 {name=l_28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=Q5S
W=1.2
L=4.8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=mirror_n}
C {lab_pin.sym} 1840 -30 0 1 {name=l_29 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1840 30 0 1 {name=l_30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 0 0 0 {name=l_31 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 1840 0 0 1 {name=l_32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=Q7AS
W=1.2
L=4.8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=mirror_n}
C {lab_pin.sym} 2100 -30 0 1 {name=l_33 sig_type=std_logic lab=N7A}
C {lab_pin.sym} 2100 30 0 1 {name=l_34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 0 0 0 {name=l_35 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 2100 0 0 1 {name=l_36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=DUN2
W=1.2
L=4.8
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=mirror_n}
C {lab_pin.sym} 2360 -30 0 1 {name=l_37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 30 0 1 {name=l_38 sig_type=std_logic lab=LAG}
C {lab_pin.sym} 2320 0 0 0 {name=l_39 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 2360 0 0 1 {name=l_40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=SWN
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=switch_n}
C {lab_pin.sym} 20 210 0 1 {name=l_41 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 270 0 1 {name=l_42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l_43 sig_type=std_logic lab=LAG}
C {lab_pin.sym} 20 240 0 1 {name=l_44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=PUN
W=0.42
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=switch_p}
C {lab_pin.sym} 280 270 0 1 {name=l_45 sig_type=std_logic lab=SN}
C {lab_pin.sym} 280 210 0 1 {name=l_46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 240 0 0 {name=l_47 sig_type=std_logic lab=LAG}
C {lab_pin.sym} 280 240 0 1 {name=l_48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=DUP1
W=4
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=mirror_p}
C {lab_pin.sym} 20 510 0 1 {name=l_49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 450 0 1 {name=l_50 sig_type=std_logic lab=LEADB}
C {lab_pin.sym} -20 480 0 0 {name=l_51 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 480 0 1 {name=l_52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=P8A
W=4
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=mirror_p}
C {lab_pin.sym} 280 510 0 1 {name=l_53 sig_type=std_logic lab=PG}
C {lab_pin.sym} 280 450 0 1 {name=l_54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 480 0 0 {name=l_55 sig_type=std_logic lab=PG}
C {lab_pin.sym} 280 480 0 1 {name=l_56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=P9
W=4
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=mirror_p}
C {lab_pin.sym} 540 510 0 1 {name=l_57 sig_type=std_logic lab=VD}
C {lab_pin.sym} 540 450 0 1 {name=l_58 sig_type=std_logic lab=SP}
C {lab_pin.sym} 500 480 0 0 {name=l_59 sig_type=std_logic lab=PG}
C {lab_pin.sym} 540 480 0 1 {name=l_60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=P8B
W=4
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=mirror_p}
C {lab_pin.sym} 800 510 0 1 {name=l_61 sig_type=std_logic lab=PG}
C {lab_pin.sym} 800 450 0 1 {name=l_62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 480 0 0 {name=l_63 sig_type=std_logic lab=PG}
C {lab_pin.sym} 800 480 0 1 {name=l_64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=DUP2
W=4
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=mirror_p}
C {lab_pin.sym} 1060 510 0 1 {name=l_65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 450 0 1 {name=l_66 sig_type=std_logic lab=LEADB}
C {lab_pin.sym} 1020 480 0 0 {name=l_67 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1060 480 0 1 {name=l_68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=ILDP
W=0.84
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=logic_p}
C {lab_pin.sym} 20 750 0 1 {name=l_69 sig_type=std_logic lab=LEADB}
C {lab_pin.sym} 20 690 0 1 {name=l_70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l_71 sig_type=std_logic lab=LEAD}
C {lab_pin.sym} 20 720 0 1 {name=l_72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 720 0 0 {name=ILDN
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=logic_n}
C {lab_pin.sym} 280 690 0 1 {name=l_73 sig_type=std_logic lab=LEADB}
C {lab_pin.sym} 280 750 0 1 {name=l_74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 720 0 0 {name=l_75 sig_type=std_logic lab=LEAD}
C {lab_pin.sym} 280 720 0 1 {name=l_76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=SWP
W=0.42
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=switch_p}
C {lab_pin.sym} 540 750 0 1 {name=l_77 sig_type=std_logic lab=SP}
C {lab_pin.sym} 540 690 0 1 {name=l_78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 720 0 0 {name=l_79 sig_type=std_logic lab=LEADB}
C {lab_pin.sym} 540 720 0 1 {name=l_80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 720 0 0 {name=PDP
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=switch_n}
C {lab_pin.sym} 800 690 0 1 {name=l_81 sig_type=std_logic lab=SP}
C {lab_pin.sym} 800 750 0 1 {name=l_82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 720 0 0 {name=l_83 sig_type=std_logic lab=LEADB}
C {lab_pin.sym} 800 720 0 1 {name=l_84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=BP1
W=1
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=bias_n}
C {lab_pin.sym} 20 930 0 1 {name=l_85 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 990 0 1 {name=l_86 sig_type=std_logic lab=B1}
C {lab_pin.sym} -20 960 0 0 {name=l_87 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 960 0 1 {name=l_88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 960 0 0 {name=BP2
W=1
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=bias_n}
C {lab_pin.sym} 280 930 0 1 {name=l_89 sig_type=std_logic lab=B1}
C {lab_pin.sym} 280 990 0 1 {name=l_90 sig_type=std_logic lab=B2}
C {lab_pin.sym} 240 960 0 0 {name=l_91 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 960 0 1 {name=l_92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=BP3
W=1
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=bias_n}
C {lab_pin.sym} 540 930 0 1 {name=l_93 sig_type=std_logic lab=B2}
C {lab_pin.sym} 540 990 0 1 {name=l_94 sig_type=std_logic lab=B3}
C {lab_pin.sym} 500 960 0 0 {name=l_95 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 960 0 1 {name=l_96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=BP4
W=1
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=bias_n}
C {lab_pin.sym} 800 930 0 1 {name=l_97 sig_type=std_logic lab=B3}
C {lab_pin.sym} 800 990 0 1 {name=l_98 sig_type=std_logic lab=B4}
C {lab_pin.sym} 760 960 0 0 {name=l_99 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 800 960 0 1 {name=l_100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 960 0 0 {name=BP5
W=1
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=bias_n}
C {lab_pin.sym} 1060 930 0 1 {name=l_101 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1060 990 0 1 {name=l_102 sig_type=std_logic lab=BE}
C {lab_pin.sym} 1020 960 0 0 {name=l_103 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 960 0 1 {name=l_104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=ENP
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
ludel_role=switch_n}
C {lab_pin.sym} 1320 930 0 1 {name=l_105 sig_type=std_logic lab=BE}
C {lab_pin.sym} 1320 990 0 1 {name=l_106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 960 0 0 {name=l_107 sig_type=std_logic lab=PULLIN}
C {lab_pin.sym} 1320 960 0 1 {name=l_108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 960 0 0 {name=PUP
W=0.42
L=0.25
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=switch_p}
C {lab_pin.sym} 1580 990 0 1 {name=l_109 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1580 930 0 1 {name=l_110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 960 0 0 {name=l_111 sig_type=std_logic lab=PULLIN}
C {lab_pin.sym} 1580 960 0 1 {name=l_112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=DUP3
W=1
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=pullin_p}
C {lab_pin.sym} 20 1230 0 1 {name=l_113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1170 0 1 {name=l_114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l_115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l_116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=PBA
W=1
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=pullin_p}
C {lab_pin.sym} 280 1230 0 1 {name=l_117 sig_type=std_logic lab=PB}
C {lab_pin.sym} 280 1170 0 1 {name=l_118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1200 0 0 {name=l_119 sig_type=std_logic lab=PB}
C {lab_pin.sym} 280 1200 0 1 {name=l_120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=PIA
W=1
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=pullin_p}
C {lab_pin.sym} 540 1230 0 1 {name=l_121 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 540 1170 0 1 {name=l_122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1200 0 0 {name=l_123 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 1200 0 1 {name=l_124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=PIB
W=1
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=pullin_p}
C {lab_pin.sym} 800 1230 0 1 {name=l_125 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 800 1170 0 1 {name=l_126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1200 0 0 {name=l_127 sig_type=std_logic lab=PB}
C {lab_pin.sym} 800 1200 0 1 {name=l_128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=PBB
W=1
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=pullin_p}
C {lab_pin.sym} 1060 1230 0 1 {name=l_129 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1060 1170 0 1 {name=l_130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1200 0 0 {name=l_131 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1060 1200 0 1 {name=l_132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=DUP4
W=1
L=4
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
ludel_role=pullin_p}
C {lab_pin.sym} 1320 1230 0 1 {name=l_133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1170 0 1 {name=l_134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1200 0 0 {name=l_135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1200 0 1 {name=l_136 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=IQ4}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VD}
C {ipin.sym} -300 160 0 0 {name=p5 lab=LEAD}
C {ipin.sym} -300 200 0 0 {name=p6 lab=LAG}
C {ipin.sym} -300 240 0 0 {name=p7 lab=PULLIN}
C {ipin.sym} -300 280 0 0 {name=p8 lab=IBIAS}
