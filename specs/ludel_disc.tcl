# Lead-lag discriminator: edge-triggered flip-flops of plain CMOS logic.
# hold sets the delay of the reset chain, and so the width of RST.
kit sky130A
vdd 1.8
devices {
    logic_p {w 0.84 l 0.25}
    logic_n {w 0.42 l 0.15}
    hold_p  {w 0.42 l 5.5}
    hold_n  {w 0.42 l 5.5}
}
