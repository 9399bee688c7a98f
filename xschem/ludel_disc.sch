v {xschem version=3.4.7 file_version=1.2
* drawn by xschem/ludel_disc.draw.tcl; sizes written by bin/ludel schematic from specs/ludel_disc.tcl
}
G {}
K {}
V {}
S {}
E {}
T {clock of P2: PB = not P2, PA high once P2 has been low for two gate delays} -120 -95 0 0 0.4 0.4 {}
T {P2 flip-flop: master M2 armed while PA and ARM and cleared by RST, slave Q2 set by PBB and M2 and cleared by SN} -120 145 0 0 0.4 0.4 {}
T {reset: RST set by DP1 while Q2, held until Q2 clears; SN rises slowly from RSTB and clears Q2} -120 505 0 0 0.4 0.4 {}
T {outputs: LEAD = DP1 and not Q2; LAG = Q2 and not DP1, held off by RST} -120 745 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=PBP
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
C {lab_pin.sym} 20 -30 0 1 {name=l_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l_2 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 0 0 0 {name=l_3 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 0 0 1 {name=l_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=PBN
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
C {lab_pin.sym} 280 -30 0 1 {name=l_5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 280 30 0 1 {name=l_6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l_7 sig_type=std_logic lab=P2}
C {lab_pin.sym} 280 0 0 1 {name=l_8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=PBBP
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
C {lab_pin.sym} 540 -30 0 1 {name=l_9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=l_10 sig_type=std_logic lab=PBB}
C {lab_pin.sym} 500 0 0 0 {name=l_11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 0 0 1 {name=l_12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=PBBN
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
C {lab_pin.sym} 800 -30 0 1 {name=l_13 sig_type=std_logic lab=PBB}
C {lab_pin.sym} 800 30 0 1 {name=l_14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l_15 sig_type=std_logic lab=PB}
C {lab_pin.sym} 800 0 0 1 {name=l_16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=PAPA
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
C {lab_pin.sym} 1060 -30 0 1 {name=l_17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 30 0 1 {name=l_18 sig_type=std_logic lab=pa_1}
C {lab_pin.sym} 1020 0 0 0 {name=l_19 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1060 0 0 1 {name=l_20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=PAPB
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
C {lab_pin.sym} 1320 -30 0 1 {name=l_21 sig_type=std_logic lab=pa_1}
C {lab_pin.sym} 1320 30 0 1 {name=l_22 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1280 0 0 0 {name=l_23 sig_type=std_logic lab=PBB}
C {lab_pin.sym} 1320 0 0 1 {name=l_24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=PANA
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
C {lab_pin.sym} 1580 -30 0 1 {name=l_25 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1580 30 0 1 {name=l_26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l_27 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1580 0 0 1 {name=l_28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=PANB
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
C {lab_pin.sym} 1840 -30 0 1 {name=l_29 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1840 30 0 1 {name=l_30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 0 0 0 {name=l_31 sig_type=std_logic lab=PBB}
C {lab_pin.sym} 1840 0 0 1 {name=l_32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MB2PA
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
C {lab_pin.sym} 20 210 0 1 {name=l_33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 270 0 1 {name=l_34 sig_type=std_logic lab=mb2_1}
C {lab_pin.sym} -20 240 0 0 {name=l_35 sig_type=std_logic lab=PA}
C {lab_pin.sym} 20 240 0 1 {name=l_36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=MB2PB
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
C {lab_pin.sym} 280 210 0 1 {name=l_37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 270 0 1 {name=l_38 sig_type=std_logic lab=mb2_1}
C {lab_pin.sym} 240 240 0 0 {name=l_39 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 280 240 0 1 {name=l_40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MB2PC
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
C {lab_pin.sym} 540 210 0 1 {name=l_41 sig_type=std_logic lab=mb2_1}
C {lab_pin.sym} 540 270 0 1 {name=l_42 sig_type=std_logic lab=MB2}
C {lab_pin.sym} 500 240 0 0 {name=l_43 sig_type=std_logic lab=M2}
C {lab_pin.sym} 540 240 0 1 {name=l_44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=MB2NA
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
C {lab_pin.sym} 800 210 0 1 {name=l_45 sig_type=std_logic lab=MB2}
C {lab_pin.sym} 800 270 0 1 {name=l_46 sig_type=std_logic lab=mb2_2}
C {lab_pin.sym} 760 240 0 0 {name=l_47 sig_type=std_logic lab=PA}
C {lab_pin.sym} 800 240 0 1 {name=l_48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=MB2NB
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
C {lab_pin.sym} 1060 210 0 1 {name=l_49 sig_type=std_logic lab=mb2_2}
C {lab_pin.sym} 1060 270 0 1 {name=l_50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 240 0 0 {name=l_51 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1060 240 0 1 {name=l_52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=MB2NC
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
C {lab_pin.sym} 1320 210 0 1 {name=l_53 sig_type=std_logic lab=MB2}
C {lab_pin.sym} 1320 270 0 1 {name=l_54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 240 0 0 {name=l_55 sig_type=std_logic lab=M2}
C {lab_pin.sym} 1320 240 0 1 {name=l_56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 240 0 0 {name=M2PA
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
C {lab_pin.sym} 1580 210 0 1 {name=l_57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 270 0 1 {name=l_58 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 1540 240 0 0 {name=l_59 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1580 240 0 1 {name=l_60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 240 0 0 {name=M2PB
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
C {lab_pin.sym} 1840 210 0 1 {name=l_61 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 1840 270 0 1 {name=l_62 sig_type=std_logic lab=M2}
C {lab_pin.sym} 1800 240 0 0 {name=l_63 sig_type=std_logic lab=MB2}
C {lab_pin.sym} 1840 240 0 1 {name=l_64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 240 0 0 {name=M2NA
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
C {lab_pin.sym} 2100 210 0 1 {name=l_65 sig_type=std_logic lab=M2}
C {lab_pin.sym} 2100 270 0 1 {name=l_66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 240 0 0 {name=l_67 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2100 240 0 1 {name=l_68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 240 0 0 {name=M2NB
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
C {lab_pin.sym} 2360 210 0 1 {name=l_69 sig_type=std_logic lab=M2}
C {lab_pin.sym} 2360 270 0 1 {name=l_70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 240 0 0 {name=l_71 sig_type=std_logic lab=MB2}
C {lab_pin.sym} 2360 240 0 1 {name=l_72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 240 0 0 {name=Q2BPA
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
C {lab_pin.sym} 2620 210 0 1 {name=l_73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 270 0 1 {name=l_74 sig_type=std_logic lab=q2b_1}
C {lab_pin.sym} 2580 240 0 0 {name=l_75 sig_type=std_logic lab=PBB}
C {lab_pin.sym} 2620 240 0 1 {name=l_76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2860 240 0 0 {name=Q2BPB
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
C {lab_pin.sym} 2880 210 0 1 {name=l_77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 270 0 1 {name=l_78 sig_type=std_logic lab=q2b_1}
C {lab_pin.sym} 2840 240 0 0 {name=l_79 sig_type=std_logic lab=M2}
C {lab_pin.sym} 2880 240 0 1 {name=l_80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3120 240 0 0 {name=Q2BPC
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
C {lab_pin.sym} 3140 210 0 1 {name=l_81 sig_type=std_logic lab=q2b_1}
C {lab_pin.sym} 3140 270 0 1 {name=l_82 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 3100 240 0 0 {name=l_83 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 3140 240 0 1 {name=l_84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3380 240 0 0 {name=Q2BNA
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
C {lab_pin.sym} 3400 210 0 1 {name=l_85 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 3400 270 0 1 {name=l_86 sig_type=std_logic lab=q2b_2}
C {lab_pin.sym} 3360 240 0 0 {name=l_87 sig_type=std_logic lab=PBB}
C {lab_pin.sym} 3400 240 0 1 {name=l_88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=Q2BNB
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
C {lab_pin.sym} 20 330 0 1 {name=l_89 sig_type=std_logic lab=q2b_2}
C {lab_pin.sym} 20 390 0 1 {name=l_90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 360 0 0 {name=l_91 sig_type=std_logic lab=M2}
C {lab_pin.sym} 20 360 0 1 {name=l_92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 360 0 0 {name=Q2BNC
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
C {lab_pin.sym} 280 330 0 1 {name=l_93 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 280 390 0 1 {name=l_94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 360 0 0 {name=l_95 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 280 360 0 1 {name=l_96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 360 0 0 {name=Q2PA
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
C {lab_pin.sym} 540 330 0 1 {name=l_97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 390 0 1 {name=l_98 sig_type=std_logic lab=q2_1}
C {lab_pin.sym} 500 360 0 0 {name=l_99 sig_type=std_logic lab=SN}
C {lab_pin.sym} 540 360 0 1 {name=l_100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 360 0 0 {name=Q2PB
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
C {lab_pin.sym} 800 330 0 1 {name=l_101 sig_type=std_logic lab=q2_1}
C {lab_pin.sym} 800 390 0 1 {name=l_102 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 760 360 0 0 {name=l_103 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 800 360 0 1 {name=l_104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 360 0 0 {name=Q2NA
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
C {lab_pin.sym} 1060 330 0 1 {name=l_105 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1060 390 0 1 {name=l_106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 360 0 0 {name=l_107 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1060 360 0 1 {name=l_108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 360 0 0 {name=Q2NB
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
C {lab_pin.sym} 1320 330 0 1 {name=l_109 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1320 390 0 1 {name=l_110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 360 0 0 {name=l_111 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 1320 360 0 1 {name=l_112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=RBPA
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
C {lab_pin.sym} 20 570 0 1 {name=l_113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l_114 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} -20 600 0 0 {name=l_115 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 20 600 0 1 {name=l_116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=RBPB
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
C {lab_pin.sym} 280 570 0 1 {name=l_117 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 280 630 0 1 {name=l_118 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 240 600 0 0 {name=l_119 sig_type=std_logic lab=RST}
C {lab_pin.sym} 280 600 0 1 {name=l_120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=RBPC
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
C {lab_pin.sym} 540 570 0 1 {name=l_121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 630 0 1 {name=l_122 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 500 600 0 0 {name=l_123 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 540 600 0 1 {name=l_124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=RBNC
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
C {lab_pin.sym} 800 570 0 1 {name=l_125 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 800 630 0 1 {name=l_126 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 760 600 0 0 {name=l_127 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 800 600 0 1 {name=l_128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=RBNA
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
C {lab_pin.sym} 1060 570 0 1 {name=l_129 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 1060 630 0 1 {name=l_130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l_131 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 1060 600 0 1 {name=l_132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=RBNB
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
C {lab_pin.sym} 1320 570 0 1 {name=l_133 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 1320 630 0 1 {name=l_134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l_135 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1320 600 0 1 {name=l_136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=RSP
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
C {lab_pin.sym} 1580 570 0 1 {name=l_137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 630 0 1 {name=l_138 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1540 600 0 0 {name=l_139 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1580 600 0 1 {name=l_140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=RSN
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
C {lab_pin.sym} 1840 570 0 1 {name=l_141 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1840 630 0 1 {name=l_142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 600 0 0 {name=l_143 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1840 600 0 1 {name=l_144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 600 0 0 {name=H1P
W=0.42
L=6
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
ludel_role=slow_p}
C {lab_pin.sym} 2100 570 0 1 {name=l_145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 630 0 1 {name=l_146 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2060 600 0 0 {name=l_147 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2100 600 0 1 {name=l_148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=H1N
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
ludel_role=drop_n}
C {lab_pin.sym} 2360 570 0 1 {name=l_149 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2360 630 0 1 {name=l_150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 600 0 0 {name=l_151 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2360 600 0 1 {name=l_152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=H1C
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
model=nfet_01v8
spiceprefix=X
ludel_role=load_n}
C {lab_pin.sym} 2620 570 0 1 {name=l_153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 630 0 1 {name=l_154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 600 0 0 {name=l_155 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2620 600 0 1 {name=l_156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=LDBPA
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
C {lab_pin.sym} 20 810 0 1 {name=l_157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 870 0 1 {name=l_158 sig_type=std_logic lab=LEADB}
C {lab_pin.sym} -20 840 0 0 {name=l_159 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 20 840 0 1 {name=l_160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 840 0 0 {name=LDBPB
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
C {lab_pin.sym} 280 810 0 1 {name=l_161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 870 0 1 {name=l_162 sig_type=std_logic lab=LEADB}
C {lab_pin.sym} 240 840 0 0 {name=l_163 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 280 840 0 1 {name=l_164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=LDBNA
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
C {lab_pin.sym} 540 810 0 1 {name=l_165 sig_type=std_logic lab=LEADB}
C {lab_pin.sym} 540 870 0 1 {name=l_166 sig_type=std_logic lab=ldb_1}
C {lab_pin.sym} 500 840 0 0 {name=l_167 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 540 840 0 1 {name=l_168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 840 0 0 {name=LDBNB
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
C {lab_pin.sym} 800 810 0 1 {name=l_169 sig_type=std_logic lab=ldb_1}
C {lab_pin.sym} 800 870 0 1 {name=l_170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 840 0 0 {name=l_171 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 800 840 0 1 {name=l_172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 840 0 0 {name=LDP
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
C {lab_pin.sym} 1060 810 0 1 {name=l_173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 870 0 1 {name=l_174 sig_type=std_logic lab=LEAD}
C {lab_pin.sym} 1020 840 0 0 {name=l_175 sig_type=std_logic lab=LEADB}
C {lab_pin.sym} 1060 840 0 1 {name=l_176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 840 0 0 {name=LDN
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
C {lab_pin.sym} 1320 810 0 1 {name=l_177 sig_type=std_logic lab=LEAD}
C {lab_pin.sym} 1320 870 0 1 {name=l_178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 840 0 0 {name=l_179 sig_type=std_logic lab=LEADB}
C {lab_pin.sym} 1320 840 0 1 {name=l_180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 840 0 0 {name=LGPA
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
C {lab_pin.sym} 1580 810 0 1 {name=l_181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 870 0 1 {name=l_182 sig_type=std_logic lab=lg_1}
C {lab_pin.sym} 1540 840 0 0 {name=l_183 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 1580 840 0 1 {name=l_184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 840 0 0 {name=LGPB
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
C {lab_pin.sym} 1840 810 0 1 {name=l_185 sig_type=std_logic lab=lg_1}
C {lab_pin.sym} 1840 870 0 1 {name=l_186 sig_type=std_logic lab=lg_2}
C {lab_pin.sym} 1800 840 0 0 {name=l_187 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 1840 840 0 1 {name=l_188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 840 0 0 {name=LGPC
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
C {lab_pin.sym} 2100 810 0 1 {name=l_189 sig_type=std_logic lab=lg_2}
C {lab_pin.sym} 2100 870 0 1 {name=l_190 sig_type=std_logic lab=LAG}
C {lab_pin.sym} 2060 840 0 0 {name=l_191 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2100 840 0 1 {name=l_192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 840 0 0 {name=LGNA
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
C {lab_pin.sym} 2360 810 0 1 {name=l_193 sig_type=std_logic lab=LAG}
C {lab_pin.sym} 2360 870 0 1 {name=l_194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 840 0 0 {name=l_195 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 2360 840 0 1 {name=l_196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 840 0 0 {name=LGNB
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
C {lab_pin.sym} 2620 810 0 1 {name=l_197 sig_type=std_logic lab=LAG}
C {lab_pin.sym} 2620 870 0 1 {name=l_198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 840 0 0 {name=l_199 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 2620 840 0 1 {name=l_200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2860 840 0 0 {name=LGNC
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
C {lab_pin.sym} 2880 810 0 1 {name=l_201 sig_type=std_logic lab=LAG}
C {lab_pin.sym} 2880 870 0 1 {name=l_202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 840 0 0 {name=l_203 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2880 840 0 1 {name=l_204 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=P2}
C {ipin.sym} -300 120 0 0 {name=p4 lab=DP1}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ARM}
C {opin.sym} -300 200 0 0 {name=p6 lab=RST}
C {opin.sym} -300 240 0 0 {name=p7 lab=LEAD}
C {opin.sym} -300 280 0 0 {name=p8 lab=LAG}
