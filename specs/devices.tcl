# Devices whose weak-inversion parameters are extracted at every corner, each
# at the size of its role in a cell's spec or at its own
kit sky130A
devices {
    source      {model pfet_01v8 cell ludel_delay}
    tail        {model nfet_01v8 cell ludel_delay}
    ptat_mirror {model pfet_01v8_lvt w 8 l 4}
}
