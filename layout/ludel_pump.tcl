set cell ludel_pump
source layout/cell.tcl
