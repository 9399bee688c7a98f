# SUPPLY DATA
# Two measured periods as benches/cells_supply.sp writes them
proc supply_line {period delay disc pump {dp1 1} {rst 1} {td 1.05e-05}} {
    return "period $period vd 1.04072 dp1 $dp1 rst $rst td $td iq4 1.8E-08 delay $delay disc $disc pump $pump bias 5E-08"
}

set supply_made [list \
    [supply_line 3 3.9E-07 1.75E-07 3.8E-08 1 1 1.09E-05] \
    [supply_line 4 3.8E-07 1.65E-07 3.6E-08 1 1 1.11E-05]]

proc supply_file {name lines} {
    return [makeFile [join $lines \n] $name]
}

proc supply_run {path} {
    set status [catch {exec tclsh [file join $ludel::root bin ludel] supply $path} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code [string map {\n " "} [string trim $output]]]
}

# Expected sums: delay (390 + 380) / 2 = 385 nA, disc (175 + 165) / 2 = 170 nA,
# pump (38 + 36) / 2 = 37 nA, so the cells draw 0.592 uA; t_d is 11 us.
test supply-hand {the means over both periods and the sum of the three cells, against a hand sum} -body {
    supply_run [supply_file made.dat $supply_made]
} -result {0 {idd_delay_na = 385 idd_disc_na = 170 idd_pump_na = 37 idd_bias_na = 50 idd_cells_ua = 0.592 td_us = 11}}

test supply-order {the periods may come in either order} -body {
    supply_run [supply_file reversed.dat [lreverse $supply_made]]
} -match glob -result {0 {* idd_cells_ua = 0.592 *}}

# BAD DATA
test supply-missing {a missing data file fails and names the file} -body {
    supply_run [file join [temporaryDirectory] no_supply.dat]
} -match glob -result {1 {ludel: *no_supply.dat: cannot read the supply data}}

test supply-empty {an empty data file fails} -body {
    supply_run [supply_file empty_supply.dat {}]
} -match glob -result {1 {ludel: *empty_supply.dat: no period lines}}

test supply-short {a file with one period fails} -body {
    supply_run [supply_file short_supply.dat [lrange $supply_made 0 0]]
} -match glob -result {1 {ludel: *short_supply.dat: period 4 is missing}}

test supply-cut {a line cut short, as by a run that stopped while writing, fails} -body {
    set lines [list [lindex $supply_made 0] [string range [lindex $supply_made 1] 0 end-14]]
    supply_run [supply_file cut_supply.dat $lines]
} -match glob -result {1 {ludel: *cut_supply.dat:2: not a period line: *}}

test supply-garbled {a word where a current belongs fails} -body {
    set lines [lreplace $supply_made 1 1 [supply_line 4 3.8E-07 nan 3.6E-08]]
    supply_run [supply_file garbled_supply.dat $lines]
} -match glob -result {1 {ludel: *garbled_supply.dat:2: disc 'nan' is not a number}}

test supply-key {a field out of place fails} -body {
    set lines [lreplace $supply_made 0 0 [string map {" disc " " dsc "} [lindex $supply_made 0]]]
    supply_run [supply_file key_supply.dat $lines]
} -match glob -result {1 {ludel: *key_supply.dat:1: expected 'disc', found 'dsc'}}

test supply-twice {a period given twice fails} -body {
    supply_run [supply_file twice_supply.dat [concat $supply_made [lrange $supply_made 0 0]]]
} -match glob -result {1 {ludel: *twice_supply.dat:3: period 3 given twice}}

test supply-no-dp1 {a period without DP1 fails and is never read as a current} -body {
    set lines [lreplace $supply_made 1 1 [supply_line 4 2.6E-07 0.9E-07 3.6E-08 0 1 -1.1E-04]]
    supply_run [supply_file no_dp1.dat $lines]
} -match glob -result {1 {ludel: *no_dp1.dat:2: period 4 has 0 DP1 edges, not one}}

test supply-two-dp1 {a period with two DP1 edges fails} -body {
    set lines [lreplace $supply_made 0 0 [supply_line 3 3.9E-07 1.75E-07 3.8E-08 2.000000e+00]]
    supply_run [supply_file two_dp1.dat $lines]
} -match glob -result {1 {ludel: *two_dp1.dat:1: period 3 has 2 DP1 edges, not one}}

test supply-no-reset {a period without a reset fails} -body {
    set lines [lreplace $supply_made 0 0 [supply_line 3 2.7E-07 0.9E-07 3.7E-08 1 0]]
    supply_run [supply_file no_reset.dat $lines]
} -match glob -result {1 {ludel: *no_reset.dat:1: period 3 has 0 resets, not one}}
