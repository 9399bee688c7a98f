namespace eval ludel::spec {
    variable device {w positive l positive}
    variable delay_schema [dict create \
        kit string vdd positive ca_ff positive c1_ff positive ibias_na positive \
        tail_units positive diode_units positive floor_units positive \
        devices [list dict [dict create \
            source [list dict $device] watch_p [list dict $device] watch_n [list dict $device] \
            tail [list dict $device] switch_n [list dict $device] steer_p [list dict $device] \
            logic_p [list dict $device] logic_n [list dict $device] \
            read_p [list dict $device] read_n [list dict $device] \
            slow_n [list dict $device] load_n [list dict $device]]]]
    variable disc_schema [dict create \
        kit string vdd positive \
        devices [list dict [dict create \
            logic_p [list dict $device] logic_n [list dict $device] \
            slow_p [list dict $device] drop_n [list dict $device] load_n [list dict $device]]]]
    variable pump_schema [dict create \
        kit string vdd positive m positive ibias_na positive pullin_units positive \
        devices [list dict [dict create \
            mirror_n [list dict $device] mirror_p [list dict $device] \
            switch_n [list dict $device] switch_p [list dict $device] \
            logic_p [list dict $device] logic_n [list dict $device] \
            bias_n [list dict $device] pullin_p [list dict $device]]]]

    # Kit limits of the 1.8 V devices and of the MIM generator, in um
    variable min_w 0.42
    variable min_l 0.15
    # The loop's logic rule on leakage: an off pfet_01v8 of W 0.84 um leaks
    # 27 nA at L = 0.15 um and about 5 pA at L = 0.25 um at ff_85
    variable logic_pmos_roles {logic_p read_p switch_p slow_p}
    variable logic_pmos_min_l 0.25
    variable mim_min 2.0
    variable mim_max 30.0
    # MIM model: C = ca (w + dw) (l + dw), nominal corner, plus the fringe from
    # the top plate's edge to the bottom plate that Magic's extraction adds
    variable mim_ca_ff_um2 2.0
    variable mim_dw_um 0.15
    variable mim_fringe_ff_um 0.237
    # Weak-inversion budget of the current source, total W/L
    variable source_min_wl 16.0
    variable source_units 2
    # The end units of the source group, which copy I_in into the tail's diode
    variable copy_units 2
}

# The spec of a cell, by its name
proc ludel::spec::read {cell path} {
    switch -- $cell {
        ludel_delay {return [read_delay $path]}
        ludel_disc {return [read_disc $path]}
        ludel_pump {return [read_pump $path]}
    }
    ludel::fail "no spec reader for cell '$cell' (known: ludel_delay ludel_disc ludel_pump)"
}

# Read against a schema, with the kit installed and every size within its limits
proc ludel::spec::read_cell {path schema} {
    set spec [ludel::files::read_dict $path $schema]
    check_kit $path [dict get $spec kit]
    check_sizes $path [dict get $spec devices]
    return $spec
}

proc ludel::spec::read_disc {path} {
    variable disc_schema
    return [read_cell $path $disc_schema]
}

# The pump's ratios are whole numbers of unit devices
proc ludel::spec::read_pump {path} {
    variable pump_schema
    set spec [read_cell $path $pump_schema]
    foreach key {m pullin_units} {
        set value [dict get $spec $key]
        if {![string is integer -strict $value]} {
            ludel::fail "$path: $key: '$value' is not a whole number of unit devices"
        }
    }
    dict set spec derived pullin_na [expr {[dict get $spec ibias_na] / double([dict get $spec pullin_units])}]

    # The sink and the source are drawn for m = 1
    if {[dict get $spec m] != 1} {
        ludel::fail "$path: m: [dict get $spec m], but the pump is drawn for m = 1 (one sink stack for one diode stack)"
    }
    return $spec
}

proc ludel::spec::read_delay {path} {
    variable delay_schema
    variable source_units
    variable copy_units
    set spec [read_cell $path $delay_schema]
    check_source $path [dict get $spec devices]

    # FIRST-STAGE TAIL
    foreach key {tail_units diode_units floor_units} {
        set value [dict get $spec $key]
        if {![string is integer -strict $value]} {
            ludel::fail "$path: $key: '$value' is not a whole number of unit devices"
        }
    }
    dict set spec derived tail_gain [expr {double($copy_units) / $source_units * [dict get $spec tail_units] / [dict get $spec diode_units]}]
    dict set spec derived floor_na [expr {[dict get $spec ibias_na] / double([dict get $spec floor_units])}]

    # CAPACITORS
    foreach name {ca c1} {
        set side [mim_side $path ${name}_ff [dict get $spec ${name}_ff]]
        dict set spec derived ${name}_side $side
        dict set spec derived ${name}_ff [mim_ff $side]
    }
    return $spec
}

proc ludel::spec::check_kit {path kit} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        ludel::fail "$path: kit: PDK_ROOT is not set, so kit '$kit' cannot be found"
    }
    if {![file isdirectory [file join $env(PDK_ROOT) $kit libs.tech]]} {
        ludel::fail "$path: kit: '$kit' is not installed under PDK_ROOT ($env(PDK_ROOT))"
    }
}

# The current source keeps 180 nA in weak inversion
proc ludel::spec::check_source {path devices} {
    variable source_min_wl
    variable source_units
    set source [dict get $devices source]
    set ratio [expr {$source_units * [dict get $source w] / [dict get $source l]}]
    if {$ratio < $source_min_wl} {
        ludel::fail "$path: devices.source: total W/L of $source_units units is [ludel::files::round4 $ratio],\
            below the weak-inversion budget of $source_min_wl"
    }
}

proc ludel::spec::check_sizes {path devices} {
    variable min_w
    variable min_l
    variable logic_pmos_roles
    variable logic_pmos_min_l
    dict for {role size} $devices {
        if {$role in $logic_pmos_roles && [dict get $size l] < $logic_pmos_min_l} {
            ludel::fail "$path: devices.$role.l: [dict get $size l] um is below the $logic_pmos_min_l um of a logic PMOS, which leaks at the hot fast corners"
        }
        if {[dict get $size w] < $min_w} {
            ludel::fail "$path: devices.$role.w: [dict get $size w] um is below the kit's $min_w um"
        }
        if {[dict get $size l] < $min_l} {
            ludel::fail "$path: devices.$role.l: [dict get $size l] um is below the kit's $min_l um"
        }
    }
}

# Square MIM side for a capacitance, on a 0.01 um grid
proc ludel::spec::mim_side {path key farads_ff} {
    variable mim_ca_ff_um2
    variable mim_dw_um
    variable mim_fringe_ff_um
    variable mim_min
    variable mim_max
    set a $mim_ca_ff_um2
    set b [expr {2 * $a * $mim_dw_um + 4 * $mim_fringe_ff_um}]
    set c [expr {$a * $mim_dw_um ** 2 - $farads_ff}]
    set side [expr {(-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    set side [expr {round($side * 100) / 100.0}]
    if {$side < $mim_min || $side > $mim_max} {
        ludel::fail "$path: $key: $farads_ff fF needs a MIM side of $side um, outside $mim_min to $mim_max um"
    }
    return $side
}

# MIM capacitance of a square side. Without a corner it is the nominal model;
# with one, the kit's area and edge terms at that corner's cap setting.
proc ludel::spec::mim_ff {side {corner ""} {kit ""}} {
    variable mim_ca_ff_um2
    variable mim_dw_um
    variable mim_fringe_ff_um
    set area $mim_ca_ff_um2
    set dw $mim_dw_um
    if {$corner ne ""} {
        lassign [mim_corner $kit [corner_cap $corner]] area dw
    }
    return [expr {$area * ($side + $dw) ** 2 + 4 * $mim_fringe_ff_um * $side}]
}

# CORNERS
# Every corner of the locked limits file, in its order, as a dict name ->
# {process temp vdd cap res}; cap and res are nom where the block gives none.
proc ludel::spec::corners {} {
    set path [file join $ludel::root signoff ludel.limits.toml]
    set lines [split [ludel::files::read_text $path "the corners"] \n]
    # Keys of a block may come in any order, so each block is kept whole
    # until the next header.
    set corners {}
    set block none
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$block ne "none"} {
                dict set corners {*}[corner_block $path $number $block]
            }
            set block [expr {$line eq {[[corner]]} ? {} : "none"}]
            continue
        }
        if {$block eq "none" || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            ludel::fail "$path:$number: not a key = value line in a corner: $line"
        }
        dict set block $key [string trim $value \"]
    }
    if {[dict size $corners] == 0} {
        ludel::fail "$path: no corners"
    }
    return $corners
}

proc ludel::spec::corner_block {path number block} {
    if {![dict exists $block name]} {
        ludel::fail "$path: a corner ending before line $number has no name"
    }
    set name [dict get $block name]
    set corner {}
    foreach key {process temp vdd} {
        if {![dict exists $block $key]} {
            ludel::fail "$path: corner $name: $key: missing value"
        }
        dict set corner $key [dict get $block $key]
    }
    foreach key {temp vdd} {
        if {![ludel::files::is_number [dict get $corner $key]]} {
            ludel::fail "$path: corner $name: $key '[dict get $corner $key]' is not a number"
        }
    }
    foreach key {cap res} {
        set value [expr {[dict exists $block $key] ? [dict get $block $key] : "nom"}]
        if {$value ni {nom high low}} {
            ludel::fail "$path: corner $name: $key '$value' is not nom, high or low"
        }
        dict set corner $key $value
    }
    return [list $name $corner]
}

# The cap setting of a corner
proc ludel::spec::corner_cap {corner} {
    set corners [corners]
    if {![dict exists $corners $corner]} {
        ludel::fail "[file join $ludel::root signoff ludel.limits.toml]: no corner named '$corner'"
    }
    return [dict get $corners $corner cap]
}

# The MIM area capacitance (fF/um2) and width bias (um) of the kit at a cap setting
proc ludel::spec::mim_corner {kit cap} {
    global env
    if {$kit eq ""} {
        ludel::fail "the MIM at a corner needs the spec's kit"
    }
    set path [file join $env(PDK_ROOT) $kit libs.tech combined continuous parameters_cap_$cap.spice]
    set text [ludel::files::read_text $path "the kit's MIM parameters"]
    set values {}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        set pattern "\\.param\\s+$name\\s*=\\s*\\{(\[-+0-9.eE\]+)(?:\\+corner_factor\\*(\[-+0-9.eE\]+))?\\}"
        if {![regexp $pattern $text -> base step]} {
            ludel::fail "$path: no value of $name in the form {BASE+corner_factor*STEP}"
        }
        if {$step eq ""} {
            set step 0
        }
        # the kit's corner files set corner_factor to 1
        lappend values [expr {$base + $step}]
    }
    lassign $values area dw
    return [list [expr {$area * 1e15}] [expr {$dw * 1e6}]]
}
