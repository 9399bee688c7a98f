v {xschem version=3.4.7 file_version=1.2
* sizes written by bin/ludel schematic from specs/ludel_delay.tcl
}
G {}
K {}
V {}
S {}
E {}
T {P1B = not P1} -120 -95 0 0 0.4 0.4 {}
T {P1BD = P1B delayed by two inverters} -120 145 0 0 0.4 0.4 {}
T {master latch: M = NOR(RST, MB)} -120 385 0 0 0.4 0.4 {}
T {master latch: MB = NOR(P1BD, M)} -120 625 0 0 0.4 0.4 {}
T {slave set: SS = NOR(P1B, MB)} -120 865 0 0 0.4 0.4 {}
T {slave latch: Q = NOR(RST, QB)} -120 1105 0 0 0.4 0.4 {}
T {slave latch: QB = NOR(SS, Q)} -120 1345 0 0 0.4 0.4 {}
T {fired: F = NOR(S1, QBD)} -120 1585 0 0 0.4 0.4 {}
T {QBD = QB delayed by two long inverters} -120 1825 0 0 0.4 0.4 {}
T {charging: CH = NOR(QB, F)} -120 2065 0 0 0.4 0.4 {}
T {X = not CH, drives Ca} -120 2305 0 0 0.4 0.4 {}
T {outputs DP1 and ARM} -120 2545 0 0 0.4 0.4 {}
T {first stage, starved by a tail that copies I_in, with a floor from IBIAS} -120 2785 0 0 0.4 0.4 {}
T {autozero switch and reset of V_I} -120 3265 0 0 0.4 0.4 {}
T {steering of the source current} -120 3505 0 0 0.4 0.4 {}
T {current source A, replica Q4 (B), tail copies TC} -120 3745 0 0 0.4 0.4 {}
T {Ca and C1} -120 3985 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=I1P
W=0.84
L=0.15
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
C {lab_pin.sym} 20 30 0 1 {name=l_1 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 20 -30 0 1 {name=l_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l_3 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 0 0 1 {name=l_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=I1N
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
C {lab_pin.sym} 280 -30 0 1 {name=l_5 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 280 30 0 1 {name=l_6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l_7 sig_type=std_logic lab=P1}
C {lab_pin.sym} 280 0 0 1 {name=l_8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=I7P
W=0.84
L=0.15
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
C {lab_pin.sym} 20 270 0 1 {name=l_9 sig_type=std_logic lab=P1BB}
C {lab_pin.sym} 20 210 0 1 {name=l_10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l_11 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 20 240 0 1 {name=l_12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=I7N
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
C {lab_pin.sym} 280 210 0 1 {name=l_13 sig_type=std_logic lab=P1BB}
C {lab_pin.sym} 280 270 0 1 {name=l_14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 240 0 0 {name=l_15 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 280 240 0 1 {name=l_16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=I8P
W=0.84
L=0.15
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
C {lab_pin.sym} 540 270 0 1 {name=l_17 sig_type=std_logic lab=P1BD}
C {lab_pin.sym} 540 210 0 1 {name=l_18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 240 0 0 {name=l_19 sig_type=std_logic lab=P1BB}
C {lab_pin.sym} 540 240 0 1 {name=l_20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=I8N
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
C {lab_pin.sym} 800 210 0 1 {name=l_21 sig_type=std_logic lab=P1BD}
C {lab_pin.sym} 800 270 0 1 {name=l_22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 240 0 0 {name=l_23 sig_type=std_logic lab=P1BB}
C {lab_pin.sym} 800 240 0 1 {name=l_24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=N1PA
W=0.84
L=0.15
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
C {lab_pin.sym} 20 510 0 1 {name=l_25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 450 0 1 {name=l_26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l_27 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 480 0 1 {name=l_28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=N1PB
W=0.84
L=0.15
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
C {lab_pin.sym} 280 510 0 1 {name=l_29 sig_type=std_logic lab=M}
C {lab_pin.sym} 280 450 0 1 {name=l_30 sig_type=std_logic lab=n1}
C {lab_pin.sym} 240 480 0 0 {name=l_31 sig_type=std_logic lab=MB}
C {lab_pin.sym} 280 480 0 1 {name=l_32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=N1NA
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
C {lab_pin.sym} 540 450 0 1 {name=l_33 sig_type=std_logic lab=M}
C {lab_pin.sym} 540 510 0 1 {name=l_34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 480 0 0 {name=l_35 sig_type=std_logic lab=RST}
C {lab_pin.sym} 540 480 0 1 {name=l_36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=N1NB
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
C {lab_pin.sym} 800 450 0 1 {name=l_37 sig_type=std_logic lab=M}
C {lab_pin.sym} 800 510 0 1 {name=l_38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 480 0 0 {name=l_39 sig_type=std_logic lab=MB}
C {lab_pin.sym} 800 480 0 1 {name=l_40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=N2PA
W=0.84
L=0.15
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
C {lab_pin.sym} 20 750 0 1 {name=l_41 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 690 0 1 {name=l_42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l_43 sig_type=std_logic lab=P1BD}
C {lab_pin.sym} 20 720 0 1 {name=l_44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 720 0 0 {name=N2PB
W=0.84
L=0.15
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
C {lab_pin.sym} 280 750 0 1 {name=l_45 sig_type=std_logic lab=MB}
C {lab_pin.sym} 280 690 0 1 {name=l_46 sig_type=std_logic lab=n2}
C {lab_pin.sym} 240 720 0 0 {name=l_47 sig_type=std_logic lab=M}
C {lab_pin.sym} 280 720 0 1 {name=l_48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 720 0 0 {name=N2NA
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
C {lab_pin.sym} 540 690 0 1 {name=l_49 sig_type=std_logic lab=MB}
C {lab_pin.sym} 540 750 0 1 {name=l_50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 720 0 0 {name=l_51 sig_type=std_logic lab=P1BD}
C {lab_pin.sym} 540 720 0 1 {name=l_52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 720 0 0 {name=N2NB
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
C {lab_pin.sym} 800 690 0 1 {name=l_53 sig_type=std_logic lab=MB}
C {lab_pin.sym} 800 750 0 1 {name=l_54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 720 0 0 {name=l_55 sig_type=std_logic lab=M}
C {lab_pin.sym} 800 720 0 1 {name=l_56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=N3PA
W=0.84
L=0.15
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
C {lab_pin.sym} 20 990 0 1 {name=l_57 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 930 0 1 {name=l_58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l_59 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 20 960 0 1 {name=l_60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 960 0 0 {name=N3PB
W=0.84
L=0.15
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
C {lab_pin.sym} 280 990 0 1 {name=l_61 sig_type=std_logic lab=SS}
C {lab_pin.sym} 280 930 0 1 {name=l_62 sig_type=std_logic lab=n3}
C {lab_pin.sym} 240 960 0 0 {name=l_63 sig_type=std_logic lab=MB}
C {lab_pin.sym} 280 960 0 1 {name=l_64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=N3NA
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
C {lab_pin.sym} 540 930 0 1 {name=l_65 sig_type=std_logic lab=SS}
C {lab_pin.sym} 540 990 0 1 {name=l_66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 960 0 0 {name=l_67 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 540 960 0 1 {name=l_68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=N3NB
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
C {lab_pin.sym} 800 930 0 1 {name=l_69 sig_type=std_logic lab=SS}
C {lab_pin.sym} 800 990 0 1 {name=l_70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 960 0 0 {name=l_71 sig_type=std_logic lab=MB}
C {lab_pin.sym} 800 960 0 1 {name=l_72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=N4PA
W=0.84
L=0.15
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
C {lab_pin.sym} 20 1230 0 1 {name=l_73 sig_type=std_logic lab=n4}
C {lab_pin.sym} 20 1170 0 1 {name=l_74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l_75 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 1200 0 1 {name=l_76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=N4PB
W=0.84
L=0.15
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
C {lab_pin.sym} 280 1230 0 1 {name=l_77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 1170 0 1 {name=l_78 sig_type=std_logic lab=n4}
C {lab_pin.sym} 240 1200 0 0 {name=l_79 sig_type=std_logic lab=QB}
C {lab_pin.sym} 280 1200 0 1 {name=l_80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=N4NA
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
C {lab_pin.sym} 540 1170 0 1 {name=l_81 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 1230 0 1 {name=l_82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1200 0 0 {name=l_83 sig_type=std_logic lab=RST}
C {lab_pin.sym} 540 1200 0 1 {name=l_84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=N4NB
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
C {lab_pin.sym} 800 1170 0 1 {name=l_85 sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 1230 0 1 {name=l_86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 1200 0 0 {name=l_87 sig_type=std_logic lab=QB}
C {lab_pin.sym} 800 1200 0 1 {name=l_88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=N5PA
W=0.84
L=0.15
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
C {lab_pin.sym} 20 1470 0 1 {name=l_89 sig_type=std_logic lab=n5}
C {lab_pin.sym} 20 1410 0 1 {name=l_90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1440 0 0 {name=l_91 sig_type=std_logic lab=SS}
C {lab_pin.sym} 20 1440 0 1 {name=l_92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1440 0 0 {name=N5PB
W=0.84
L=0.15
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
C {lab_pin.sym} 280 1470 0 1 {name=l_93 sig_type=std_logic lab=QB}
C {lab_pin.sym} 280 1410 0 1 {name=l_94 sig_type=std_logic lab=n5}
C {lab_pin.sym} 240 1440 0 0 {name=l_95 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 1440 0 1 {name=l_96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=N5NA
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
C {lab_pin.sym} 540 1410 0 1 {name=l_97 sig_type=std_logic lab=QB}
C {lab_pin.sym} 540 1470 0 1 {name=l_98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1440 0 0 {name=l_99 sig_type=std_logic lab=SS}
C {lab_pin.sym} 540 1440 0 1 {name=l_100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1440 0 0 {name=N5NB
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
C {lab_pin.sym} 800 1410 0 1 {name=l_101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 800 1470 0 1 {name=l_102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 1440 0 0 {name=l_103 sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 1440 0 1 {name=l_104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=N6PA
W=0.84
L=0.15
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
C {lab_pin.sym} 20 1710 0 1 {name=l_105 sig_type=std_logic lab=n6}
C {lab_pin.sym} 20 1650 0 1 {name=l_106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1680 0 0 {name=l_107 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 20 1680 0 1 {name=l_108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1680 0 0 {name=N6PB
W=0.84
L=0.2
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
ludel_role=read_p}
C {lab_pin.sym} 280 1710 0 1 {name=l_109 sig_type=std_logic lab=F}
C {lab_pin.sym} 280 1650 0 1 {name=l_110 sig_type=std_logic lab=n6}
C {lab_pin.sym} 240 1680 0 0 {name=l_111 sig_type=std_logic lab=S1}
C {lab_pin.sym} 280 1680 0 1 {name=l_112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1680 0 0 {name=N6NA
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
C {lab_pin.sym} 540 1650 0 1 {name=l_113 sig_type=std_logic lab=F}
C {lab_pin.sym} 540 1710 0 1 {name=l_114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1680 0 0 {name=l_115 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 540 1680 0 1 {name=l_116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1680 0 0 {name=N6NB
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
ludel_role=read_n}
C {lab_pin.sym} 800 1650 0 1 {name=l_117 sig_type=std_logic lab=F}
C {lab_pin.sym} 800 1710 0 1 {name=l_118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 1680 0 0 {name=l_119 sig_type=std_logic lab=S1}
C {lab_pin.sym} 800 1680 0 1 {name=l_120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=W1P
W=0.84
L=2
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
ludel_role=delay_p}
C {lab_pin.sym} 20 1950 0 1 {name=l_121 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 20 1890 0 1 {name=l_122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1920 0 0 {name=l_123 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 1920 0 1 {name=l_124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1920 0 0 {name=W1N
W=0.42
L=2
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
ludel_role=delay_n}
C {lab_pin.sym} 280 1890 0 1 {name=l_125 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 280 1950 0 1 {name=l_126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1920 0 0 {name=l_127 sig_type=std_logic lab=QB}
C {lab_pin.sym} 280 1920 0 1 {name=l_128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 1920 0 0 {name=W2P
W=0.84
L=2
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
ludel_role=delay_p}
C {lab_pin.sym} 540 1950 0 1 {name=l_129 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 540 1890 0 1 {name=l_130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1920 0 0 {name=l_131 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 540 1920 0 1 {name=l_132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 1920 0 0 {name=W2N
W=0.42
L=2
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
ludel_role=delay_n}
C {lab_pin.sym} 800 1890 0 1 {name=l_133 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 800 1950 0 1 {name=l_134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 1920 0 0 {name=l_135 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 800 1920 0 1 {name=l_136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=N7PA
W=0.84
L=0.15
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
C {lab_pin.sym} 20 2190 0 1 {name=l_137 sig_type=std_logic lab=n7}
C {lab_pin.sym} 20 2130 0 1 {name=l_138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2160 0 0 {name=l_139 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 2160 0 1 {name=l_140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 2160 0 0 {name=N7PB
W=0.84
L=0.15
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
C {lab_pin.sym} 280 2190 0 1 {name=l_141 sig_type=std_logic lab=CH}
C {lab_pin.sym} 280 2130 0 1 {name=l_142 sig_type=std_logic lab=n7}
C {lab_pin.sym} 240 2160 0 0 {name=l_143 sig_type=std_logic lab=F}
C {lab_pin.sym} 280 2160 0 1 {name=l_144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 2160 0 0 {name=N7NA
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
C {lab_pin.sym} 540 2130 0 1 {name=l_145 sig_type=std_logic lab=CH}
C {lab_pin.sym} 540 2190 0 1 {name=l_146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2160 0 0 {name=l_147 sig_type=std_logic lab=QB}
C {lab_pin.sym} 540 2160 0 1 {name=l_148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 2160 0 0 {name=N7NB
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
C {lab_pin.sym} 800 2130 0 1 {name=l_149 sig_type=std_logic lab=CH}
C {lab_pin.sym} 800 2190 0 1 {name=l_150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 2160 0 0 {name=l_151 sig_type=std_logic lab=F}
C {lab_pin.sym} 800 2160 0 1 {name=l_152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=I2P
W=0.84
L=0.15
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
C {lab_pin.sym} 20 2430 0 1 {name=l_153 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 2370 0 1 {name=l_154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l_155 sig_type=std_logic lab=CH}
C {lab_pin.sym} 20 2400 0 1 {name=l_156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2400 0 0 {name=I2N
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
C {lab_pin.sym} 280 2370 0 1 {name=l_157 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 2430 0 1 {name=l_158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 2400 0 0 {name=l_159 sig_type=std_logic lab=CH}
C {lab_pin.sym} 280 2400 0 1 {name=l_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=I3P
W=0.84
L=0.15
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
C {lab_pin.sym} 20 2670 0 1 {name=l_161 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 20 2610 0 1 {name=l_162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2640 0 0 {name=l_163 sig_type=std_logic lab=F}
C {lab_pin.sym} 20 2640 0 1 {name=l_164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2640 0 0 {name=I3N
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
C {lab_pin.sym} 280 2610 0 1 {name=l_165 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 280 2670 0 1 {name=l_166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 2640 0 0 {name=l_167 sig_type=std_logic lab=F}
C {lab_pin.sym} 280 2640 0 1 {name=l_168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 2640 0 0 {name=I4P
W=0.84
L=0.15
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
C {lab_pin.sym} 540 2670 0 1 {name=l_169 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 540 2610 0 1 {name=l_170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 2640 0 0 {name=l_171 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 540 2640 0 1 {name=l_172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 2640 0 0 {name=I4N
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
C {lab_pin.sym} 800 2610 0 1 {name=l_173 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 800 2670 0 1 {name=l_174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 2640 0 0 {name=l_175 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 800 2640 0 1 {name=l_176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2640 0 0 {name=I5P
W=0.84
L=0.15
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
C {lab_pin.sym} 1060 2670 0 1 {name=l_177 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1060 2610 0 1 {name=l_178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2640 0 0 {name=l_179 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 2640 0 1 {name=l_180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2640 0 0 {name=I5N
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
C {lab_pin.sym} 1320 2610 0 1 {name=l_181 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1320 2670 0 1 {name=l_182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2640 0 0 {name=l_183 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1320 2640 0 1 {name=l_184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=S1P
W=0.42
L=1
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
ludel_role=watch_p}
C {lab_pin.sym} 20 2910 0 1 {name=l_185 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 2850 0 1 {name=l_186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2880 0 0 {name=l_187 sig_type=std_logic lab=VI}
C {lab_pin.sym} 20 2880 0 1 {name=l_188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2880 0 0 {name=S1N
W=0.42
L=1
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
ludel_role=watch_n}
C {lab_pin.sym} 280 2850 0 1 {name=l_189 sig_type=std_logic lab=S1}
C {lab_pin.sym} 280 2910 0 1 {name=l_190 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 240 2880 0 0 {name=l_191 sig_type=std_logic lab=VI}
C {lab_pin.sym} 280 2880 0 1 {name=l_192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2880 0 0 {name=TAIL1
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
ludel_role=tail}
C {lab_pin.sym} 540 2850 0 1 {name=l_193 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 540 2910 0 1 {name=l_194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2880 0 0 {name=l_195 sig_type=std_logic lab=TB}
C {lab_pin.sym} 540 2880 0 1 {name=l_196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 2880 0 0 {name=TAIL2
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
ludel_role=tail}
C {lab_pin.sym} 800 2850 0 1 {name=l_197 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 2910 0 1 {name=l_198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 2880 0 0 {name=l_199 sig_type=std_logic lab=TB}
C {lab_pin.sym} 800 2880 0 1 {name=l_200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2880 0 0 {name=TAIL3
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
ludel_role=tail}
C {lab_pin.sym} 1060 2850 0 1 {name=l_201 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 2910 0 1 {name=l_202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2880 0 0 {name=l_203 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1060 2880 0 1 {name=l_204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2880 0 0 {name=TAIL4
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
ludel_role=tail}
C {lab_pin.sym} 1320 2850 0 1 {name=l_205 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1320 2910 0 1 {name=l_206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2880 0 0 {name=l_207 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1320 2880 0 1 {name=l_208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 3120 0 0 {name=BIAS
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
ludel_role=tail}
C {lab_pin.sym} 20 3090 0 1 {name=l_225 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 3150 0 1 {name=l_226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 3120 0 0 {name=l_227 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 3120 0 1 {name=l_228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2880 0 0 {name=TD1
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
ludel_role=tail}
C {lab_pin.sym} 1580 2850 0 1 {name=l_277 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1580 2910 0 1 {name=l_278 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 2880 0 0 {name=l_279 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1580 2880 0 1 {name=l_280 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 3120 0 0 {name=TF1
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
ludel_role=tail}
C {lab_pin.sym} 280 3090 0 1 {name=l_285 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 3150 0 1 {name=l_286 sig_type=std_logic lab=TFM}
C {lab_pin.sym} 240 3120 0 0 {name=l_287 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 3120 0 1 {name=l_288 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 3120 0 0 {name=TF2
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
ludel_role=tail}
C {lab_pin.sym} 540 3090 0 1 {name=l_289 sig_type=std_logic lab=TFM}
C {lab_pin.sym} 540 3150 0 1 {name=l_290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 3120 0 0 {name=l_291 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 3120 0 1 {name=l_292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 3360 0 0 {name=AZN
W=0.42
L=0.5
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
C {lab_pin.sym} 20 3330 0 1 {name=l_229 sig_type=std_logic lab=VI}
C {lab_pin.sym} 20 3390 0 1 {name=l_230 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 3360 0 0 {name=l_231 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 3360 0 1 {name=l_232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 3360 0 0 {name=RS1
W=0.42
L=0.5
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
C {lab_pin.sym} 280 3330 0 1 {name=l_233 sig_type=std_logic lab=VI}
C {lab_pin.sym} 280 3390 0 1 {name=l_234 sig_type=std_logic lab=RSM}
C {lab_pin.sym} 240 3360 0 0 {name=l_235 sig_type=std_logic lab=RST}
C {lab_pin.sym} 280 3360 0 1 {name=l_236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 3360 0 0 {name=RS2
W=0.42
L=0.5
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
C {lab_pin.sym} 540 3330 0 1 {name=l_237 sig_type=std_logic lab=RSM}
C {lab_pin.sym} 540 3390 0 1 {name=l_238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 3360 0 0 {name=l_239 sig_type=std_logic lab=RST}
C {lab_pin.sym} 540 3360 0 1 {name=l_240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=SWI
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
model=pfet_01v8
spiceprefix=X
ludel_role=steer_p}
C {lab_pin.sym} 20 3630 0 1 {name=l_241 sig_type=std_logic lab=VI}
C {lab_pin.sym} 20 3570 0 1 {name=l_242 sig_type=std_logic lab=CN}
C {lab_pin.sym} -20 3600 0 0 {name=l_243 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 3600 0 1 {name=l_244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 3600 0 0 {name=SWD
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
model=pfet_01v8
spiceprefix=X
ludel_role=steer_p}
C {lab_pin.sym} 280 3630 0 1 {name=l_245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 3570 0 1 {name=l_246 sig_type=std_logic lab=CN}
C {lab_pin.sym} 240 3600 0 0 {name=l_247 sig_type=std_logic lab=CH}
C {lab_pin.sym} 280 3600 0 1 {name=l_248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3840 0 0 {name=A1
W=8
L=1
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
ludel_role=source}
C {lab_pin.sym} 20 3870 0 1 {name=l_249 sig_type=std_logic lab=CN}
C {lab_pin.sym} 20 3810 0 1 {name=l_250 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3840 0 0 {name=l_251 sig_type=std_logic lab=VD}
C {lab_pin.sym} 20 3840 0 1 {name=l_252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 3840 0 0 {name=A2
W=8
L=1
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
ludel_role=source}
C {lab_pin.sym} 280 3870 0 1 {name=l_253 sig_type=std_logic lab=CN}
C {lab_pin.sym} 280 3810 0 1 {name=l_254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 3840 0 0 {name=l_255 sig_type=std_logic lab=VD}
C {lab_pin.sym} 280 3840 0 1 {name=l_256 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 3840 0 0 {name=B1
W=8
L=1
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
ludel_role=source}
C {lab_pin.sym} 540 3870 0 1 {name=l_257 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 540 3810 0 1 {name=l_258 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 3840 0 0 {name=l_259 sig_type=std_logic lab=VD}
C {lab_pin.sym} 540 3840 0 1 {name=l_260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 3840 0 0 {name=B2
W=8
L=1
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
ludel_role=source}
C {lab_pin.sym} 800 3870 0 1 {name=l_261 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 800 3810 0 1 {name=l_262 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 3840 0 0 {name=l_263 sig_type=std_logic lab=VD}
C {lab_pin.sym} 800 3840 0 1 {name=l_264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3840 0 0 {name=TC1
W=8
L=1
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
ludel_role=source}
C {lab_pin.sym} 1060 3870 0 1 {name=l_265 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1060 3810 0 1 {name=l_266 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3840 0 0 {name=l_267 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1060 3840 0 1 {name=l_268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3840 0 0 {name=TC2
W=8
L=1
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
ludel_role=source}
C {lab_pin.sym} 1320 3870 0 1 {name=l_269 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1320 3810 0 1 {name=l_270 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 3840 0 0 {name=l_271 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1320 3840 0 1 {name=l_272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4080 0 0 {name=CA model=cap_mim_m3_1 W=6.69 L=6.69 MF=1 spiceprefix=X ludel_role=ca}
C {lab_pin.sym} 0 4050 0 0 {name=l_273 sig_type=std_logic lab=VI}
C {lab_pin.sym} 0 4110 0 0 {name=l_274 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 4080 0 0 {name=C1 model=cap_mim_m3_1 W=10.8 L=10.8 MF=1 spiceprefix=X ludel_role=c1}
C {lab_pin.sym} 260 4050 0 0 {name=l_275 sig_type=std_logic lab=VI}
C {lab_pin.sym} 260 4110 0 0 {name=l_276 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=P1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=RST}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=IBIAS}
C {opin.sym} -300 240 0 0 {name=p7 lab=IQ4}
C {opin.sym} -300 280 0 0 {name=p8 lab=DP1}
C {opin.sym} -300 320 0 0 {name=p9 lab=ARM}
