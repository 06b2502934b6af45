#!/usr/bin/env tclsh
# writes doc/crossings.rst from the last run of signoff/umbra_crossings.toml

cd [file dirname [file dirname [file normalize [info script]]]]

set values build/signoff/umbra_crossings/spec/values.csv
set config signoff/umbra_crossings.toml
set path doc/crossings.rst

if {![file exists $values]} {
    error "$values is missing: run make crossings first"
}

source scripts/text_files.tcl

# corners in the order of the configuration with their conditions, and the limits of the rows
set corners {}
set conditions [dict create]
set limits [dict create]
set extracted {}
set section ""
set name ""
foreach line [split [read_text $config] \n] {
    set line [string trim $line]
    if {[string match {\[*} $line]} {
        set section $line
        set name ""
    } elseif {[regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
        if {$key eq "name"} {
            set name $value
            if {$section eq {[[corner]]}} {
                lappend corners $name
            }
        } elseif {$name ne "" && $section eq {[[corner]]}} {
            dict set conditions $name $key $value
        } elseif {$name ne "" && $section eq {[[cell]]} && $key eq "layout"} {
            lappend extracted $name
        } elseif {$name ne "" && $section eq {[[spec]]} && $key in {min max}} {
            dict set limits $name "[expr {$key eq "min" ? "at least" : "at most"}] $value"
        }
    }
}

# row, corner, value, unit, netlist
set rows {}
set figures [dict create]
set lines [lrange [split [string trim [read_text $values]] \n] 1 end]
if {[llength $lines] == 0} {
    error "$values holds no figures"
}
foreach line $lines {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        error "unread line in $values: $line"
    }
    lassign $fields row where value unit netlist
    if {[lsearch -exact $corners $where] < 0} {
        error "$where in $values is no corner of $config"
    }
    if {![dict exists $limits $row]} {
        error "$row has no limit in $config"
    }
    if {[lsearch -exact $rows $row] < 0} {
        lappend rows $row
    }
    dict set figures $row $where [format %.4g $value]
    dict set figures $row unit $unit
}

set text "Crossings\n=========\n\n"
append text "The short benches run at the crossings of the specification's ranges of process, supply, temperature and passives, beyond the three corners of the sign-off. "
append text "The table was written by scripts/crossings_table.tcl from the figures of ``signoff run $config`` (``make crossings``), with [expr {[llength $extracted] ? "[join $extracted {, }] simulated from its extracted layout and the other blocks from their schematics" : "every block simulated from its schematic"}]. "
append text "Each row's limit is that of the row of the same name in signoff/umbra_drive.toml, and must hold at every crossing.\n\n"

append text ".. list-table::\n   :header-rows: 1\n\n   * - Corner\n     - Process\n     - vdd (V)\n     - Temperature (C)\n     - Resistors and capacitors\n"
foreach corner $corners {
    set condition [dict get $conditions $corner]
    append text "   * - $corner\n     - [dict get $condition process]\n     - [dict get $condition vdd]\n     - [dict get $condition temp]\n     - [dict get $condition res]\n"
}

append text "\n.. list-table::\n   :header-rows: 1\n\n   * - Row\n     - Limit\n     - Unit\n"
foreach corner $corners {
    append text "     - $corner\n"
}
foreach row $rows {
    append text "   * - $row\n     - [dict get $limits $row]\n     - [dict get $figures $row unit]\n"
    foreach corner $corners {
        if {[dict exists $figures $row $corner]} {
            append text "     - [dict get $figures $row $corner]\n"
        } else {
            error "$row has no figure at $corner"
        }
    }
}

set channel [open $path w]
puts -nonewline $channel $text
close $channel
puts "wrote $path"
