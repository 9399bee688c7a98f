# SPEC FILE READER

set schema {vdd positive count nonnegative kit string devices {dict {source {dict {w positive l positive}}}}}

proc spec_file {name text} {
    return [makeFile $text $name]
}

test files-good {a complete file is read, comments skipped} -body {
    set path [spec_file good.tcl "# comment\nvdd 1.8\ncount 0\nkit sky130A\ndevices {source {w 8 l 1}}\n"]
    dict get [ludel::files::read_dict $path $schema] devices source w
} -result 8

test files-unknown-key {an unknown key names the file and key} -body {
    set path [spec_file unknown.tcl "vdd 1.8\ncount 0\nkit sky130A\nvdd_typo 2\ndevices {source {w 8 l 1}}\n"]
    ludel::files::read_dict $path $schema
} -returnCodes error -match glob -result "*unknown.tcl: vdd_typo: unknown key"

test files-unknown-nested-key {an unknown nested key is named with its path} -body {
    set path [spec_file nested.tcl "vdd 1.8\ncount 0\nkit sky130A\ndevices {source {w 8 l 1 m 2}}\n"]
    ludel::files::read_dict $path $schema
} -returnCodes error -match glob -result "*: devices.source.m: unknown key"

test files-missing-value {a missing key is an error} -body {
    set path [spec_file missing.tcl "vdd 1.8\ncount 0\ndevices {source {w 8 l 1}}\n"]
    ludel::files::read_dict $path $schema
} -returnCodes error -match glob -result "*: kit: missing value"

test files-not-number {a word where a number belongs is an error} -body {
    set path [spec_file word.tcl "vdd high\ncount 0\nkit sky130A\ndevices {source {w 8 l 1}}\n"]
    ludel::files::read_dict $path $schema
} -returnCodes error -match glob -result "*: vdd: 'high' is not a number"

test files-zero-positive {zero is refused where a positive value belongs} -body {
    set path [spec_file zero.tcl "vdd 0\ncount 0\nkit sky130A\ndevices {source {w 8 l 1}}\n"]
    ludel::files::read_dict $path $schema
} -returnCodes error -match glob -result "*: vdd: 0 must be above zero"

test files-negative {a negative value is refused where it must not be negative} -body {
    set path [spec_file negative.tcl "vdd 1.8\ncount -1e-9\nkit sky130A\ndevices {source {w 8 l 1}}\n"]
    ludel::files::read_dict $path $schema
} -returnCodes error -match glob -result "*: count: -1e-9 must not be negative"

test files-garbled {unbalanced braces are an error} -body {
    set path [spec_file garbled.tcl "vdd 1.8\ncount 0\nkit sky130A\ndevices \{source {w 8 l 1}\n"]
    ludel::files::read_dict $path $schema
} -returnCodes error -match glob -result "*garbled.tcl: not a dict*"

test files-no-file {a missing file is an error} -body {
    ludel::files::read_dict [file join [temporaryDirectory] none.tcl] $schema
} -returnCodes error -match glob -result "*none.tcl: cannot read the file"

# OUTPUTS
test files-atomic {write_atomic replaces the file and leaves no temporary} -body {
    set path [file join [temporaryDirectory] out dir result.txt]
    ludel::files::write_atomic $path "first\n"
    ludel::files::write_atomic $path "second\n"
    list [string trim [viewFile $path]] [glob -nocomplain -directory [file dirname $path] *.tmp*]
} -result {second {}}

test files-round4 {numbers are written to four significant digits} -body {
    list [ludel::files::round4 99.91332] [ludel::files::round4 1.8e-7] [ludel::files::round4 1.0]
} -result {99.91 1.8e-07 1}
