v {xschem version=3.4.7 file_version=1.2
* sizes written by bin/ludel schematic from specs/ludel_delay.tcl
}
G {}
K {}
V {}
S {}
E {}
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
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=I7P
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
C {lab_pin.sym} 540 30 0 1 {name=l_9 sig_type=std_logic lab=P1BB}
C {lab_pin.sym} 540 -30 0 1 {name=l_10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l_11 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 540 0 0 1 {name=l_12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=I7N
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
C {lab_pin.sym} 800 -30 0 1 {name=l_13 sig_type=std_logic lab=P1BB}
C {lab_pin.sym} 800 30 0 1 {name=l_14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l_15 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 800 0 0 1 {name=l_16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=I8P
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
C {lab_pin.sym} 1060 30 0 1 {name=l_17 sig_type=std_logic lab=P1BD}
C {lab_pin.sym} 1060 -30 0 1 {name=l_18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l_19 sig_type=std_logic lab=P1BB}
C {lab_pin.sym} 1060 0 0 1 {name=l_20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=I8N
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
C {lab_pin.sym} 1320 -30 0 1 {name=l_21 sig_type=std_logic lab=P1BD}
C {lab_pin.sym} 1320 30 0 1 {name=l_22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l_23 sig_type=std_logic lab=P1BB}
C {lab_pin.sym} 1320 0 0 1 {name=l_24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=N1PA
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
C {lab_pin.sym} 1580 30 0 1 {name=l_25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1580 -30 0 1 {name=l_26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 0 0 0 {name=l_27 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1580 0 0 1 {name=l_28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=N1PB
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
C {lab_pin.sym} 1840 30 0 1 {name=l_29 sig_type=std_logic lab=M}
C {lab_pin.sym} 1840 -30 0 1 {name=l_30 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1800 0 0 0 {name=l_31 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1840 0 0 1 {name=l_32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=N1NA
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
C {lab_pin.sym} 20 190 0 1 {name=l_33 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 250 0 1 {name=l_34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 220 0 0 {name=l_35 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 220 0 1 {name=l_36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=N1NB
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
C {lab_pin.sym} 280 190 0 1 {name=l_37 sig_type=std_logic lab=M}
C {lab_pin.sym} 280 250 0 1 {name=l_38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 220 0 0 {name=l_39 sig_type=std_logic lab=MB}
C {lab_pin.sym} 280 220 0 1 {name=l_40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=N2PA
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
C {lab_pin.sym} 540 250 0 1 {name=l_41 sig_type=std_logic lab=n2}
C {lab_pin.sym} 540 190 0 1 {name=l_42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 220 0 0 {name=l_43 sig_type=std_logic lab=P1BD}
C {lab_pin.sym} 540 220 0 1 {name=l_44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=N2PB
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
C {lab_pin.sym} 800 250 0 1 {name=l_45 sig_type=std_logic lab=MB}
C {lab_pin.sym} 800 190 0 1 {name=l_46 sig_type=std_logic lab=n2}
C {lab_pin.sym} 760 220 0 0 {name=l_47 sig_type=std_logic lab=M}
C {lab_pin.sym} 800 220 0 1 {name=l_48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=N2NA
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
C {lab_pin.sym} 1060 190 0 1 {name=l_49 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1060 250 0 1 {name=l_50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 220 0 0 {name=l_51 sig_type=std_logic lab=P1BD}
C {lab_pin.sym} 1060 220 0 1 {name=l_52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=N2NB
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
C {lab_pin.sym} 1320 190 0 1 {name=l_53 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1320 250 0 1 {name=l_54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 220 0 0 {name=l_55 sig_type=std_logic lab=M}
C {lab_pin.sym} 1320 220 0 1 {name=l_56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=N3PA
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
C {lab_pin.sym} 1580 250 0 1 {name=l_57 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1580 190 0 1 {name=l_58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 220 0 0 {name=l_59 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1580 220 0 1 {name=l_60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 220 0 0 {name=N3PB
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
C {lab_pin.sym} 1840 250 0 1 {name=l_61 sig_type=std_logic lab=SS}
C {lab_pin.sym} 1840 190 0 1 {name=l_62 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1800 220 0 0 {name=l_63 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1840 220 0 1 {name=l_64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=N3NA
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
C {lab_pin.sym} 20 410 0 1 {name=l_65 sig_type=std_logic lab=SS}
C {lab_pin.sym} 20 470 0 1 {name=l_66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 440 0 0 {name=l_67 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 20 440 0 1 {name=l_68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=N3NB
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
C {lab_pin.sym} 280 410 0 1 {name=l_69 sig_type=std_logic lab=SS}
C {lab_pin.sym} 280 470 0 1 {name=l_70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 440 0 0 {name=l_71 sig_type=std_logic lab=MB}
C {lab_pin.sym} 280 440 0 1 {name=l_72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=N4PA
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
C {lab_pin.sym} 540 470 0 1 {name=l_73 sig_type=std_logic lab=n4}
C {lab_pin.sym} 540 410 0 1 {name=l_74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 440 0 0 {name=l_75 sig_type=std_logic lab=RST}
C {lab_pin.sym} 540 440 0 1 {name=l_76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 440 0 0 {name=N4PB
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
C {lab_pin.sym} 800 470 0 1 {name=l_77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 410 0 1 {name=l_78 sig_type=std_logic lab=n4}
C {lab_pin.sym} 760 440 0 0 {name=l_79 sig_type=std_logic lab=QB}
C {lab_pin.sym} 800 440 0 1 {name=l_80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=N4NA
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
C {lab_pin.sym} 1060 410 0 1 {name=l_81 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1060 470 0 1 {name=l_82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 440 0 0 {name=l_83 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1060 440 0 1 {name=l_84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=N4NB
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
C {lab_pin.sym} 1320 410 0 1 {name=l_85 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1320 470 0 1 {name=l_86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 440 0 0 {name=l_87 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1320 440 0 1 {name=l_88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=N5PA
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
C {lab_pin.sym} 1580 470 0 1 {name=l_89 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1580 410 0 1 {name=l_90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 440 0 0 {name=l_91 sig_type=std_logic lab=SS}
C {lab_pin.sym} 1580 440 0 1 {name=l_92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 440 0 0 {name=N5PB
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
C {lab_pin.sym} 1840 470 0 1 {name=l_93 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1840 410 0 1 {name=l_94 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1800 440 0 0 {name=l_95 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1840 440 0 1 {name=l_96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=N5NA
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
C {lab_pin.sym} 20 630 0 1 {name=l_97 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 690 0 1 {name=l_98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 660 0 0 {name=l_99 sig_type=std_logic lab=SS}
C {lab_pin.sym} 20 660 0 1 {name=l_100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=N5NB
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
C {lab_pin.sym} 280 630 0 1 {name=l_101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 280 690 0 1 {name=l_102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 660 0 0 {name=l_103 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 660 0 1 {name=l_104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=N6PA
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
C {lab_pin.sym} 540 690 0 1 {name=l_105 sig_type=std_logic lab=n6}
C {lab_pin.sym} 540 630 0 1 {name=l_106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 660 0 0 {name=l_107 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 540 660 0 1 {name=l_108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 660 0 0 {name=N6PB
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
C {lab_pin.sym} 800 690 0 1 {name=l_109 sig_type=std_logic lab=F}
C {lab_pin.sym} 800 630 0 1 {name=l_110 sig_type=std_logic lab=n6}
C {lab_pin.sym} 760 660 0 0 {name=l_111 sig_type=std_logic lab=S1}
C {lab_pin.sym} 800 660 0 1 {name=l_112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=N6NA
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
C {lab_pin.sym} 1060 630 0 1 {name=l_113 sig_type=std_logic lab=F}
C {lab_pin.sym} 1060 690 0 1 {name=l_114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 660 0 0 {name=l_115 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 1060 660 0 1 {name=l_116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=N6NB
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
C {lab_pin.sym} 1320 630 0 1 {name=l_117 sig_type=std_logic lab=F}
C {lab_pin.sym} 1320 690 0 1 {name=l_118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 660 0 0 {name=l_119 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1320 660 0 1 {name=l_120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 660 0 0 {name=W1P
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
C {lab_pin.sym} 1580 690 0 1 {name=l_121 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 1580 630 0 1 {name=l_122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 660 0 0 {name=l_123 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1580 660 0 1 {name=l_124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 660 0 0 {name=W1N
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
C {lab_pin.sym} 1840 630 0 1 {name=l_125 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 1840 690 0 1 {name=l_126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 660 0 0 {name=l_127 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1840 660 0 1 {name=l_128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=W2P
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
C {lab_pin.sym} 20 910 0 1 {name=l_129 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 20 850 0 1 {name=l_130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l_131 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 20 880 0 1 {name=l_132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 880 0 0 {name=W2N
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
C {lab_pin.sym} 280 850 0 1 {name=l_133 sig_type=std_logic lab=QBD}
C {lab_pin.sym} 280 910 0 1 {name=l_134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 880 0 0 {name=l_135 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 280 880 0 1 {name=l_136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 880 0 0 {name=N7PA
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
C {lab_pin.sym} 540 910 0 1 {name=l_137 sig_type=std_logic lab=n7}
C {lab_pin.sym} 540 850 0 1 {name=l_138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 880 0 0 {name=l_139 sig_type=std_logic lab=QB}
C {lab_pin.sym} 540 880 0 1 {name=l_140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 880 0 0 {name=N7PB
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
C {lab_pin.sym} 800 910 0 1 {name=l_141 sig_type=std_logic lab=CH}
C {lab_pin.sym} 800 850 0 1 {name=l_142 sig_type=std_logic lab=n7}
C {lab_pin.sym} 760 880 0 0 {name=l_143 sig_type=std_logic lab=F}
C {lab_pin.sym} 800 880 0 1 {name=l_144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=N7NA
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
C {lab_pin.sym} 1060 850 0 1 {name=l_145 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1060 910 0 1 {name=l_146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 880 0 0 {name=l_147 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 880 0 1 {name=l_148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 880 0 0 {name=N7NB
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
C {lab_pin.sym} 1320 850 0 1 {name=l_149 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1320 910 0 1 {name=l_150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 880 0 0 {name=l_151 sig_type=std_logic lab=F}
C {lab_pin.sym} 1320 880 0 1 {name=l_152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 880 0 0 {name=I2P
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
C {lab_pin.sym} 1580 910 0 1 {name=l_153 sig_type=std_logic lab=X}
C {lab_pin.sym} 1580 850 0 1 {name=l_154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 880 0 0 {name=l_155 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1580 880 0 1 {name=l_156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 880 0 0 {name=I2N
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
C {lab_pin.sym} 1840 850 0 1 {name=l_157 sig_type=std_logic lab=X}
C {lab_pin.sym} 1840 910 0 1 {name=l_158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 880 0 0 {name=l_159 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1840 880 0 1 {name=l_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=I3P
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
C {lab_pin.sym} 20 1130 0 1 {name=l_161 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 20 1070 0 1 {name=l_162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l_163 sig_type=std_logic lab=F}
C {lab_pin.sym} 20 1100 0 1 {name=l_164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1100 0 0 {name=I3N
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
C {lab_pin.sym} 280 1070 0 1 {name=l_165 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 280 1130 0 1 {name=l_166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1100 0 0 {name=l_167 sig_type=std_logic lab=F}
C {lab_pin.sym} 280 1100 0 1 {name=l_168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=I4P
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
C {lab_pin.sym} 540 1130 0 1 {name=l_169 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 540 1070 0 1 {name=l_170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1100 0 0 {name=l_171 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 540 1100 0 1 {name=l_172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=I4N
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
C {lab_pin.sym} 800 1070 0 1 {name=l_173 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 800 1130 0 1 {name=l_174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 1100 0 0 {name=l_175 sig_type=std_logic lab=DPB}
C {lab_pin.sym} 800 1100 0 1 {name=l_176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1100 0 0 {name=I5P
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
C {lab_pin.sym} 1060 1130 0 1 {name=l_177 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1060 1070 0 1 {name=l_178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1100 0 0 {name=l_179 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 1100 0 1 {name=l_180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=I5N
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
C {lab_pin.sym} 1320 1070 0 1 {name=l_181 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1320 1130 0 1 {name=l_182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1100 0 0 {name=l_183 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1320 1100 0 1 {name=l_184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1100 0 0 {name=S1P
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
C {lab_pin.sym} 1580 1130 0 1 {name=l_185 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1580 1070 0 1 {name=l_186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1100 0 0 {name=l_187 sig_type=std_logic lab=VI}
C {lab_pin.sym} 1580 1100 0 1 {name=l_188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1100 0 0 {name=S1N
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
C {lab_pin.sym} 1840 1070 0 1 {name=l_189 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1840 1130 0 1 {name=l_190 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1800 1100 0 0 {name=l_191 sig_type=std_logic lab=VI}
C {lab_pin.sym} 1840 1100 0 1 {name=l_192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=TAIL1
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
C {lab_pin.sym} 20 1290 0 1 {name=l_193 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 1350 0 1 {name=l_194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1320 0 0 {name=l_195 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 1320 0 1 {name=l_196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1320 0 0 {name=TAIL2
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
C {lab_pin.sym} 280 1290 0 1 {name=l_197 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 1350 0 1 {name=l_198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1320 0 0 {name=l_199 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 1320 0 1 {name=l_200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=TAIL3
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
C {lab_pin.sym} 540 1290 0 1 {name=l_201 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 540 1350 0 1 {name=l_202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1320 0 0 {name=l_203 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 1320 0 1 {name=l_204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1320 0 0 {name=TAIL4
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
C {lab_pin.sym} 800 1290 0 1 {name=l_205 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 1350 0 1 {name=l_206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 1320 0 0 {name=l_207 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 800 1320 0 1 {name=l_208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1320 0 0 {name=TAIL5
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
C {lab_pin.sym} 1060 1290 0 1 {name=l_209 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 1350 0 1 {name=l_210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1320 0 0 {name=l_211 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 1320 0 1 {name=l_212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1320 0 0 {name=TAIL6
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
C {lab_pin.sym} 1320 1290 0 1 {name=l_213 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1320 1350 0 1 {name=l_214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1320 0 0 {name=l_215 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1320 1320 0 1 {name=l_216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=TAIL7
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
C {lab_pin.sym} 1580 1290 0 1 {name=l_217 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1580 1350 0 1 {name=l_218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1320 0 0 {name=l_219 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1580 1320 0 1 {name=l_220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1320 0 0 {name=TAIL8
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
C {lab_pin.sym} 1840 1290 0 1 {name=l_221 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1840 1350 0 1 {name=l_222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 1320 0 0 {name=l_223 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1840 1320 0 1 {name=l_224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=BIAS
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
C {lab_pin.sym} 20 1510 0 1 {name=l_225 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 1570 0 1 {name=l_226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1540 0 0 {name=l_227 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 1540 0 1 {name=l_228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1540 0 0 {name=AZN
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
C {lab_pin.sym} 280 1510 0 1 {name=l_229 sig_type=std_logic lab=VI}
C {lab_pin.sym} 280 1570 0 1 {name=l_230 sig_type=std_logic lab=S1}
C {lab_pin.sym} 240 1540 0 0 {name=l_231 sig_type=std_logic lab=QB}
C {lab_pin.sym} 280 1540 0 1 {name=l_232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1540 0 0 {name=RS1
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
C {lab_pin.sym} 540 1510 0 1 {name=l_233 sig_type=std_logic lab=VI}
C {lab_pin.sym} 540 1570 0 1 {name=l_234 sig_type=std_logic lab=RSM}
C {lab_pin.sym} 500 1540 0 0 {name=l_235 sig_type=std_logic lab=RST}
C {lab_pin.sym} 540 1540 0 1 {name=l_236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1540 0 0 {name=RS2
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
C {lab_pin.sym} 800 1510 0 1 {name=l_237 sig_type=std_logic lab=RSM}
C {lab_pin.sym} 800 1570 0 1 {name=l_238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 1540 0 0 {name=l_239 sig_type=std_logic lab=RST}
C {lab_pin.sym} 800 1540 0 1 {name=l_240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1540 0 0 {name=SWI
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
C {lab_pin.sym} 1060 1570 0 1 {name=l_241 sig_type=std_logic lab=VI}
C {lab_pin.sym} 1060 1510 0 1 {name=l_242 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1020 1540 0 0 {name=l_243 sig_type=std_logic lab=X}
C {lab_pin.sym} 1060 1540 0 1 {name=l_244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1540 0 0 {name=SWD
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
C {lab_pin.sym} 1320 1570 0 1 {name=l_245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1510 0 1 {name=l_246 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1280 1540 0 0 {name=l_247 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1320 1540 0 1 {name=l_248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1540 0 0 {name=A1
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
C {lab_pin.sym} 1580 1570 0 1 {name=l_249 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1580 1510 0 1 {name=l_250 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1540 0 0 {name=l_251 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1580 1540 0 1 {name=l_252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1540 0 0 {name=A2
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
C {lab_pin.sym} 1840 1570 0 1 {name=l_253 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1840 1510 0 1 {name=l_254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1540 0 0 {name=l_255 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1840 1540 0 1 {name=l_256 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=B1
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
C {lab_pin.sym} 20 1790 0 1 {name=l_257 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 20 1730 0 1 {name=l_258 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=l_259 sig_type=std_logic lab=VD}
C {lab_pin.sym} 20 1760 0 1 {name=l_260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1760 0 0 {name=B2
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
C {lab_pin.sym} 280 1790 0 1 {name=l_261 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 280 1730 0 1 {name=l_262 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1760 0 0 {name=l_263 sig_type=std_logic lab=VD}
C {lab_pin.sym} 280 1760 0 1 {name=l_264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 1760 0 0 {name=D1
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
C {lab_pin.sym} 540 1790 0 1 {name=l_265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1730 0 1 {name=l_266 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1760 0 0 {name=l_267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1760 0 1 {name=l_268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 1760 0 0 {name=D2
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
C {lab_pin.sym} 800 1790 0 1 {name=l_269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1730 0 1 {name=l_270 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1760 0 0 {name=l_271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1760 0 1 {name=l_272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1760 0 0 {name=CA model=cap_mim_m3_1 W=6.69 L=6.69 MF=1 spiceprefix=X ludel_role=ca}
C {lab_pin.sym} 1040 1730 0 0 {name=l_273 sig_type=std_logic lab=VI}
C {lab_pin.sym} 1040 1790 0 0 {name=l_274 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1760 0 0 {name=C1 model=cap_mim_m3_1 W=10.8 L=10.8 MF=1 spiceprefix=X ludel_role=c1}
C {lab_pin.sym} 1300 1730 0 0 {name=l_275 sig_type=std_logic lab=VI}
C {lab_pin.sym} 1300 1790 0 0 {name=l_276 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=P1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=RST}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=IBIAS}
C {opin.sym} -300 240 0 0 {name=p7 lab=IQ4}
C {opin.sym} -300 280 0 0 {name=p8 lab=DP1}
C {opin.sym} -300 320 0 0 {name=p9 lab=ARM}
