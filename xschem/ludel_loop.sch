v {xschem version=3.4.7 file_version=1.2
* sizes written by bin/ludel schematic from build/design/ludel_loop.sizing
}
G {}
K {}
V {}
S {}
E {}
T {delay element: IBIAS feeds its NMOS diode, Q4 sources I_in into the pump at IQ4, MISS to the pump's PULLIN} -150 -145 0 0 0.4 0.4 {}
T {lead-lag discriminator: RST back to the element} 450 -145 0 0 0.4 0.4 {}
T {charge pump on VD} 1050 -145 0 0 0.4 0.4 {}
T {Cb, repeated MIM units with the top plate (c0) on VD and the bottom plate (met3, c1) on VDD} 1500 -145 0 0 0.4 0.4 {}
C {ludel_delay.sym} 0 0 0 0 {name=XDELAY}
C {ludel_disc.sym} 600 0 0 0 {name=XDISC}
C {ludel_pump.sym} 1200 0 0 0 {name=XPUMP}
C {lab_pin.sym} -150 -60 0 0 {name=l_1 sig_type=std_logic lab=P1}
C {lab_pin.sym} -150 -40 0 0 {name=l_2 sig_type=std_logic lab=RST}
C {lab_pin.sym} -150 -20 0 0 {name=l_3 sig_type=std_logic lab=VD}
C {lab_pin.sym} 150 -60 0 1 {name=l_4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 150 -40 0 1 {name=l_5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 -20 0 1 {name=l_6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 150 0 0 1 {name=l_7 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 150 20 0 1 {name=l_8 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 150 40 0 1 {name=l_9 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 150 60 0 1 {name=l_10 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 450 -40 0 0 {name=l_11 sig_type=std_logic lab=P2}
C {lab_pin.sym} 450 -20 0 0 {name=l_12 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 450 0 0 0 {name=l_13 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 750 -40 0 1 {name=l_14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 750 -20 0 1 {name=l_15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 0 0 1 {name=l_16 sig_type=std_logic lab=RST}
C {lab_pin.sym} 750 20 0 1 {name=l_17 sig_type=std_logic lab=LEAD}
C {lab_pin.sym} 750 40 0 1 {name=l_18 sig_type=std_logic lab=LAG}
C {lab_pin.sym} 1050 -40 0 0 {name=l_20 sig_type=std_logic lab=IQ4}
C {lab_pin.sym} 1050 -20 0 0 {name=l_21 sig_type=std_logic lab=LEAD}
C {lab_pin.sym} 1050 0 0 0 {name=l_22 sig_type=std_logic lab=LAG}
C {lab_pin.sym} 1050 20 0 0 {name=l_23 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 1050 40 0 0 {name=l_24 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1350 -40 0 1 {name=l_25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 -20 0 1 {name=l_26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1350 0 0 1 {name=l_27 sig_type=std_logic lab=VD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CB[9:1] model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X ludel_role=cb}
C {lab_pin.sym} 1600 -30 0 0 {name=l_28 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1600 30 0 0 {name=l_29 sig_type=std_logic lab=VDD}
C {iopin.sym} -450 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -450 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -450 80 0 0 {name=p3 lab=P1}
C {ipin.sym} -450 120 0 0 {name=p4 lab=P2}
C {opin.sym} -450 160 0 0 {name=p5 lab=DP1}
C {opin.sym} -450 200 0 0 {name=p6 lab=VD}
C {ipin.sym} -450 240 0 0 {name=p7 lab=IBIAS}
