set cell ludel_disc
source layout/cell.tcl
