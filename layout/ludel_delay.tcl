set cell ludel_delay
source layout/cell.tcl
