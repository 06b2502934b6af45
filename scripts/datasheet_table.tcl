#!/usr/bin/env tclsh
# usage: tclsh scripts/datasheet_table.tcl VALUES_CSV RUN_LABEL ?CONFIG? ?OUTPUT?
# writes the characteristics table of a sign-off run's spec/values.csv as reStructuredText

set arguments [lmap argument $argv {file normalize $argument}]
cd [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] < 2 || [llength $argv] > 4} {
    puts stderr "usage: tclsh scripts/datasheet_table.tcl VALUES_CSV RUN_LABEL ?CONFIG? ?OUTPUT?"
    exit 2
}
set values [lindex $arguments 0]
set label [lindex $argv 1]
set config [expr {[llength $argv] > 2 ? [lindex $arguments 2] : "signoff/umbra_drive.toml"}]
set output [expr {[llength $argv] > 3 ? [lindex $arguments 3] : "doc/datasheet_table.rst"}]
set pending signoff/pending

source scripts/text_files.tcl

foreach path [list $values $config $pending] {
    if {![file exists $path]} {
        error "$path is missing"
    }
}
if {[string trim $label] eq ""} {
    error "the run needs a label"
}

# toml value: string, number, boolean or a list of strings
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[regexp {^\[(.*)\]$} $text -> items]} {
        set list {}
        foreach item [split $items ,] {
            if {[string trim $item] ne ""} {
                lappend list [toml_value $item]
            }
        }
        return $list
    }
    return $text
}

# corners and rows of a configuration and the files it includes, in their order
proc read_config {path} {
    global corners rows row_keys extracted
    set section ""
    set name ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> section]} {
            set name ""
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            error "unread line in $path: $line"
        }
        set value [toml_value $text]
        if {$section eq "" && $key eq "include"} {
            read_config $value
        } elseif {$key eq "name" && $section in {corner spec cell}} {
            set name $value
            if {$section eq "corner"} {
                lappend corners $name
            } elseif {$section eq "spec"} {
                lappend rows $name
                dict set row_keys $name [dict create]
            }
        } elseif {$section eq "spec" && $name ne ""} {
            dict set row_keys $name $key $value
        } elseif {$section eq "cell" && $name ne "" && $key eq "parasitics"} {
            dict set extracted $name $value
        }
    }
}

set corners {}
set rows {}
set row_keys [dict create]
set extracted [dict create]
read_config $config
set design [file rootname [file tail $config]]

# open rows of this design and their reasons
set open [dict create]
foreach line [split [read_text $pending] \n] {
    if {[regexp {^(\S+):spec:(\S+)\s+(\S.*)$} $line -> key row reason] && [string match $key $design]} {
        foreach name $rows {
            if {[string match $row $name]} {
                dict set open $name $reason
            }
        }
    }
}

# figures: row, where, value, unit, netlist
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set lines [split [string trim [read_text $values]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "unread header in $values: [lindex $lines 0]"
}
set figures [dict create]
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        error "unread line in $values: $line"
    }
    lassign $fields row where value unit netlist
    if {![dict exists $row_keys $row]} {
        error "unread line in $values, $row is no row of $config: $line"
    }
    if {![regexp {^(\w+)(?: sample (\d+))?$} $where -> corner sample] || $corner ni $corners} {
        error "unread line in $values, $where is no corner of $config: $line"
    }
    if {![regexp $number $value]} {
        error "unread line in $values, $value is no number: $line"
    }
    if {[dict exists $row_keys $row unit] && $unit ne [dict get $row_keys $row unit]} {
        error "unread line in $values, $row is in [dict get $row_keys $row unit]: $line"
    }
    if {$netlist ni {schematic extracted model configured}} {
        error "unread line in $values, $netlist is no netlist: $line"
    }
    dict lappend figures $row [list $corner $sample $value $netlist]
}

# sign-off status of each row, from the run's own table
set table [file join [file dirname $values] table.md]
if {![file exists $table]} {
    error "$table is missing"
}
set status [dict create]
foreach line [split [read_text $table] \n] {
    set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
    if {[llength $cells] == 8 && [lindex $cells 0] ni {Row ---}} {
        dict set status [lindex $cells 0] [lindex $cells 7]
    }
}

# the cells that each bench simulated from their layout
proc bench_extracted {bench} {
    global values
    set folders [glob -nocomplain -type d [file join [file dirname $values] $bench *]]
    if {[llength $folders] == 0} {
        error "no run folder of $bench beside $values"
    }
    set cells {}
    foreach folder $folders {
        set path [file join $folder cells.spice]
        if {![file exists $path]} {
            error "$path is missing"
        }
        foreach line [split [read_text $path] \n] {
            if {[regexp {^\* (\w+), extracted\M} $line -> cell] && $cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    return [lsort $cells]
}

# what the command benches without a cell netlist simulate or read
set command_netlists {
    logic "RTL and synthesised sequencer in Icarus"
    flow "routed sequencer, the flow's reports"
}

proc figure {value} {
    return [format %.5g $value]
}

proc place {corner sample} {
    return [expr {$sample eq "" ? $corner : "$corner, draw $sample"}]
}

proc limit {keys} {
    set parts {}
    if {[dict exists $keys min]} {
        lappend parts "at least [dict get $keys min]"
    }
    if {[dict exists $keys max]} {
        lappend parts "at most [dict get $keys max]"
    }
    if {[dict exists $keys stretch] && [dict get $keys stretch] eq "true"} {
        lappend parts "stretch"
    }
    return [join $parts ", "]
}

set text "This table was written by scripts/datasheet_table.tcl from the figures of $label, read from its spec/values.csv and spec/table.md. "
append text "Min and max are the least and greatest figure over the corners and draws, with the place of each in parentheses. "
append text "Typ is the figure at tt with no mismatch, or the mean of the draws at tt where the row has draws only. "
if {[dict size $extracted]} {
    set drawn [join [dict keys $extracted] ", "]
    append text "Where a bench simulated $drawn from its layout (extracted with [expr {[lsort -unique [dict values $extracted]] eq "c" ? "capacitance only" : "parasitics [join [lsort -unique [dict values $extracted]] ", "]"}]), the netlist says so, and the other blocks of that bench are schematics. "
}
append text "A row that the run left open says so in place of its figures, with the reason from signoff/pending.\n\n"

append text ".. list-table::\n   :header-rows: 1\n\n"
foreach heading {Row Parameter Min Typ Max Unit Limit Corners Netlist Sign-off} {
    append text [expr {$heading eq "Row" ? "   * - " : "     - "}]$heading\n
}

foreach row $rows {
    set keys [dict get $row_keys $row]
    set unit [expr {[dict exists $keys unit] ? [dict get $keys unit] : ""}]
    set about [expr {[dict exists $keys about] ? [dict get $keys about] : $row}]
    lassign [split [dict get $keys figure] .] bench
    set result [expr {[dict exists $status $about] ? [dict get $status $about] : ""}]

    if {![dict exists $figures $row]} {
        if {[dict exists $open $row]} {
            set words "open"
            set result "not measured, pending: [dict get $open $row]"
        } else {
            set words "not measured"
            if {$result eq ""} {
                set result "not in this run"
            }
        }
        set where [expr {[dict exists $keys corners] ? [dict get $keys corners] : $corners}]
        append text "   * - $row\n     - $about\n     - $words\n     - $words\n     - $words\n     - $unit\n     - [limit $keys]\n     - [join $where {, }]\n     - $bench\n     - $result\n"
        continue
    }
    if {$result eq ""} {
        error "$row has figures but no status in $table"
    }

    # least, greatest and typical
    set entries [dict get $figures $row]
    set least [lindex [lsort -real -index 2 $entries] 0]
    set greatest [lindex [lsort -real -index 2 $entries] end]
    set typical "-"
    set draws {}
    set places {}
    foreach entry $entries {
        lassign $entry corner sample value
        if {$corner eq "tt" && $sample eq ""} {
            set typical [figure $value]
        } elseif {$corner eq "tt"} {
            lappend draws $value
        }
        if {$corner ni $places} {
            lappend places $corner
        }
    }
    if {$typical eq "-" && [llength $draws]} {
        set typical "[figure [expr {[tcl::mathop::+ {*}$draws] / [llength $draws]}]] (mean)"
    }
    if {[llength $entries] == 1 && $typical ne "-"} {
        set low "-"
        set high "-"
    } else {
        set low "[figure [lindex $least 2]] ([place {*}[lrange $least 0 1]])"
        set high "[figure [lindex $greatest 2]] ([place {*}[lrange $greatest 0 1]])"
    }
    set samples [expr {[dict exists $keys samples] ? [dict get $keys samples] : 0}]
    set where [join $places ", "]
    if {$samples} {
        append where ", $samples draws each"
    }

    set netlists [lsort -unique [lmap entry $entries {lindex $entry 3}]]
    if {[llength $netlists] != 1} {
        error "$row mixes the netlists $netlists"
    }
    set netlist [lindex $netlists 0]
    if {$netlist eq "schematic"} {
        set cells [bench_extracted $bench]
        if {[llength $cells]} {
            set netlist "[join $cells {, }] extracted"
        }
    }

    # command benches name what they ran themselves
    if {$bench eq "model"} {
        set netlist "real-number model fitted to $netlist"
    } elseif {$netlist eq "configured"} {
        if {![dict exists $command_netlists $bench]} {
            error "$row comes from the command bench $bench, whose netlist this script does not know"
        }
        set netlist [dict get $command_netlists $bench]
    }
    append text "   * - $row\n     - $about\n     - $low\n     - $typical\n     - $high\n     - $unit\n     - [limit $keys]\n     - $where\n     - $bench, $netlist\n     - $result\n"
}

write_text $output $text
puts "wrote $output"
