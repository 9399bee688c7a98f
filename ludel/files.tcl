namespace eval ludel::files {}

# READING
# A spec is a Tcl dict with # comment lines. The schema maps each key to a
# type: number, positive, nonnegative, string, {dict SCHEMA}, or table (a dict
# whose keys the caller checks).
proc ludel::files::read_text {path {what "the file"}} {
    if {![file readable $path]} {
        ludel::fail "$path: cannot read $what"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The lines of a data file as {number line words}, numbered from 1
proc ludel::files::read_records {path what} {
    set records {}
    set number 0
    foreach line [split [string trim [read_text $path $what]] \n] {
        incr number
        lappend records [list $number $line [regexp -all -inline {\S+} $line]]
    }
    return $records
}

proc ludel::files::read_dict {path schema} {
    return [check_dict $path "" [read_body $path] $schema]
}

# A dict file without its comment lines
proc ludel::files::read_body {path {what "the file"}} {
    set text [read_text $path $what]
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            append body $line \n
        }
    }
    if {[catch {dict size $body}]} {
        ludel::fail "$path: not a dict of key and value (unbalanced braces or an odd number of words)"
    }
    return $body
}

proc ludel::files::check_dict {path prefix value schema} {
    if {[catch {dict size $value}]} {
        ludel::fail "$path: $prefix: expected a dict of key and value"
    }
    dict for {key item} $value {
        if {![dict exists $schema $key]} {
            ludel::fail "$path: [join [concat $prefix $key] .]: unknown key"
        }
    }
    dict for {key type} $schema {
        set name [join [concat $prefix $key] .]
        if {![dict exists $value $key]} {
            ludel::fail "$path: $name: missing value"
        }
        set item [dict get $value $key]
        switch -- [lindex $type 0] {
            number - positive - nonnegative {
                if {![ludel::files::is_number $item]} {
                    ludel::fail "$path: $name: '$item' is not a number"
                }
                if {$type eq "positive" && $item <= 0} {
                    ludel::fail "$path: $name: $item must be above zero"
                }
                if {$type eq "nonnegative" && $item < 0} {
                    ludel::fail "$path: $name: $item must not be negative"
                }
            }
            string {
                if {[string trim $item] eq ""} {
                    ludel::fail "$path: $name: missing value"
                }
            }
            dict {
                dict set value $key [check_dict $path [concat $prefix $key] $item [lindex $type 1]]
            }
            table {
                if {[catch {dict size $item}]} {
                    ludel::fail "$path: $name: expected a dict of key and value"
                }
            }
            default {
                error "unknown schema type $type"
            }
        }
    }
    return $value
}

# WRITING
# Outputs go to a temporary name first, so an interrupted run keeps the old file.
proc ludel::files::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# A finite decimal number; Tcl's own test also takes nan and inf
proc ludel::files::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc ludel::files::round4 {value} {
    return [format %.4g $value]
}
