# Lead-lag discriminator: edge-triggered flip-flops of plain CMOS logic.
# slow_p into load_n sets the delay of the reset, and so the width of RST.
kit sky130A
vdd 1.8
devices {
    logic_p {w 0.84 l 0.25}
    logic_n {w 0.42 l 0.15}
    slow_p  {w 0.42 l 6}
    drop_n  {w 0.42 l 1}
    load_n  {w 4 l 4}
}
