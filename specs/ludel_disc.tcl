# Lead-lag discriminator: plain CMOS logic.
# edge sets the width of the edge pulses, hold the width of RST.
kit sky130A
vdd 1.8
devices {
    logic_p {w 0.84 l 0.15}
    logic_n {w 0.42 l 0.15}
    edge_p  {w 0.84 l 2}
    edge_n  {w 0.42 l 2}
    hold_p  {w 0.84 l 8}
    hold_n  {w 0.42 l 8}
}
