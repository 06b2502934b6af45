#!/usr/bin/env tclsh
# usage: tclsh scripts/crossings_table.tcl ?-values CSV? ?-config TOML? ?-run LABEL?
#        tclsh scripts/crossings_table.tcl -long -run LABEL ?-out DIR? ?-benches NAMES?
# writes doc/crossings.rst from a run of the grid, or with -long its section on the long benches

set options [dict create -values build/signoff/umbra_crossings/spec/values.csv -config signoff/umbra_crossings.toml \
    -out build/signoff/umbra_long -benches {wake typ psrr noise} -run "" -long 0]
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    if {$option eq "-long"} {
        dict set options -long 1
    } elseif {[dict exists $options $option] && $index + 1 < [llength $argv]} {
        set value [lindex $argv [incr index]]
        dict set options $option [expr {$option in {-values -config -out} ? [file normalize $value] : $value}]
    } else {
        puts stderr "usage: tclsh scripts/crossings_table.tcl ?-values CSV? ?-config TOML? ?-run LABEL?\n       tclsh scripts/crossings_table.tcl -long -run LABEL ?-out DIR? ?-benches NAMES?"
        exit 2
    }
}
cd [file dirname [file dirname [file normalize [info script]]]]
source scripts/text_files.tcl

set page doc/crossings.rst
set long_heading "Long benches at the skewed corners"
set drive_limits signoff/umbra_drive.limits.toml

# toml subset: strings, bare numbers and booleans, arrays and inline tables
proc toml_scan {text} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        \" {
            set end [string first \" $text 1]
            if {$end < 0} {
                error "unclosed string: $text"
            }
            return [list [string range $text 1 [expr {$end - 1}]] [string range $text [expr {$end + 1}] end]]
        }
        \[ {
            set items {}
            set text [string trimleft [string range $text 1 end]]
            while {[string index $text 0] ne "\]"} {
                lassign [toml_scan $text] item text
                lappend items $item
                set text [string trimleft $text]
                if {[string index $text 0] eq ","} {
                    set text [string trimleft [string range $text 1 end]]
                } elseif {[string index $text 0] ne "\]"} {
                    error "unread array at: $text"
                }
            }
            return [list $items [string range $text 1 end]]
        }
        \{ {
            set table [dict create]
            set text [string trimleft [string range $text 1 end]]
            while {[string index $text 0] ne "\}"} {
                if {![regexp {^(\w+)\s*=(.*)$} $text -> key text]} {
                    error "unread inline table at: $text"
                }
                lassign [toml_scan $text] item text
                dict set table $key $item
                set text [string trimleft $text]
                if {[string index $text 0] eq ","} {
                    set text [string trimleft [string range $text 1 end]]
                } elseif {[string index $text 0] ne "\}"} {
                    error "unread inline table at: $text"
                }
            }
            return [list $table [string range $text 1 end]]
        }
        default {
            if {![regexp {^([-+\w.]+)(.*)$} $text -> word rest]} {
                error "unread value: $text"
            }
            return [list $word $rest]
        }
    }
}

# brackets left open outside strings
proc open_brackets {text} {
    set depth 0
    foreach {-> quoted bracket} [regexp -all -inline {("[^"]*")|([][{}])} $text] {
        if {$bracket in {[ \{}} {
            incr depth
        } elseif {$bracket ne ""} {
            incr depth -1
        }
    }
    return $depth
}

# entries of each table of a configuration and the files it includes, in their order
proc read_config {path} {
    global entries included
    if {![file exists $path]} {
        error "$path is missing"
    }
    set section ""
    set entry [dict create]
    set held ""
    foreach line [concat [split [read_text $path] \n] {{[end]}}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # an array over several lines
        if {$held ne ""} {
            set line "$held $line"
            set held ""
        }
        if {[regexp {^\w+\s*=} $line] && [open_brackets $line] > 0} {
            set held $line
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> next]} {
            if {$section ne ""} {
                dict lappend entries $section $entry
            }
            set section $next
            set entry [dict create]
            continue
        }
        if {![regexp {^(\w+)\s*=(.*)$} $line -> key text]} {
            error "unread line in $path: $line"
        }
        lassign [toml_scan $text] value rest
        if {![regexp {^\s*(#.*)?$} $rest]} {
            error "unread line in $path: $line"
        }
        if {$section eq "" && $key eq "include"} {
            lappend included $value
            read_config $value
        } else {
            dict set entry $key $value
        }
    }
    if {$held ne ""} {
        error "unclosed array in $path: $held"
    }
}

proc shown {path} {
    set root [pwd]/
    return [expr {[string first $root $path] == 0 ? [string range $path [string length $root] end] : $path}]
}

proc entries_of {section} {
    global entries
    return [expr {[dict exists $entries $section] ? [dict get $entries $section] : {}}]
}

proc key {entry name {default ""}} {
    return [expr {[dict exists $entry $name] ? [dict get $entry $name] : $default}]
}

proc limit_text {row} {
    set parts {}
    foreach {name word} {min "at least" max "at most"} {
        if {[dict exists $row $name]} {
            lappend parts "$word [dict get $row $name]"
        }
    }
    set text [expr {[llength $parts] ? [join $parts ", "] : "no limit"}]
    if {[key $row stretch false]} {
        append text " (stretch)"
    }
    return $text
}

# distance inside the limits, negative beyond them, as signoff judges a row
proc margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [expr {[llength $margins] ? [tcl::mathfunc::min {*}$margins] : 0}]
}

proc figure {value} {
    return [format %.4g $value]
}

proc words {items} {
    if {[llength $items] < 3} {
        return [join $items " and "]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# a row's corners, where draws with no corners of their own run at the typical corner alone
proc row_corners {row corners} {
    if {[dict exists $row corners]} {
        return [dict get $row corners]
    }
    set names [lmap corner $corners {dict get $corner name}]
    if {[key $row samples 0]} {
        foreach corner $corners {
            if {[dict get $corner process] eq "tt" && [key $corner res typ] eq "typ" && [key $corner cap typ] eq "typ" && [key $corner hbt typ] eq "typ"} {
                return [list [dict get $corner name]]
            }
        }
        return [lrange $names 0 0]
    }
    return $names
}

# the grid points of a row: corner, temperature and supply
proc points_of {row corners} {
    set at [key $row at]
    if {![dict exists $at temp] || ![dict exists $at vdd]} {
        error "[dict get $row name] sets no temperature and supply of its own"
    }
    set points {}
    foreach corner [row_corners $row $corners] {
        foreach temp [dict get $at temp] {
            foreach vdd [dict get $at vdd] {
                lappend points [list $corner [format %g $temp] [format %g $vdd]]
            }
        }
    }
    return $points
}

# worst value of each point and of the row, from {point {value draw} ...}
proc judge {row points figures} {
    set name [dict get $row name]
    set draws [key $row samples 0]
    set result [dict create worst {} points [dict create]]
    foreach point $points {
        if {![dict exists $figures $point]} {
            error "$name has no figure at [join $point { }]"
        }
        set found [dict get $figures $point]
        set numbers [lsort -unique [lmap pair $found {lindex $pair 1}]]
        if {$draws && ([llength $numbers] != $draws || "" in $numbers)} {
            error "$name has [llength $numbers] draws at [join $point { }], where its row asks for $draws"
        }
        if {!$draws && $numbers ne [list ""]} {
            error "$name has draws at [join $point { }], where its row asks for none"
        }
        set worst [lindex $found 0]
        foreach pair $found {
            if {[margin $row [lindex $pair 0]] < [margin $row [lindex $worst 0]]} {
                set worst $pair
            }
        }
        dict set result points $point $worst
        if {[dict get $result worst] eq "" || [margin $row [lindex $worst 0]] < [margin $row [lindex [dict get $result worst] 0]]} {
            dict set result worst [list {*}$worst $point]
        }
    }
    foreach point [dict keys $figures] {
        if {$point ni $points} {
            error "$name has a figure at [join $point { }], which is no point of its row"
        }
    }
    dict set result holds [expr {[margin $row [lindex [dict get $result worst] 0]] >= 0}]
    return $result
}

proc table_head {headings {title ""}} {
    set text "\n.. list-table::[expr {$title eq "" ? "" : " $title"}]\n   :header-rows: 1\n\n"
    append text [table_line $headings]
    return $text
}

proc table_line {cells} {
    set text "   * - [lindex $cells 0]\n"
    foreach cell [lrange $cells 1 end] {
        append text "     - $cell\n"
    }
    return $text
}

proc summary_table {rows results {with_figure 0}} {
    set headings [list Row Limit Worst Unit Corner "Temperature (C)" "Supply (V)" Holds]
    if {$with_figure} {
        set headings [linsert $headings 1 Figure]
    }
    set text [table_head $headings]
    foreach row $rows {
        set name [dict get $row name]
        set result [dict get $results $name]
        lassign [dict get $result worst] value draw point
        lassign $point corner temp vdd
        if {$draw ne ""} {
            append corner " (draw $draw)"
        }
        set holds [expr {[dict get $result holds] ? "yes" : [dict exists $row out_of_reach] ? "no, recorded as out of reach" : "no"}]
        set cells [list $name [limit_text $row] [figure $value] [key $row unit] $corner $temp $vdd $holds]
        if {$with_figure} {
            set cells [linsert $cells 1 [dict get $row figure]]
        }
        append text [table_line $cells]
    }
    return $text
}

# a row's figure at every point: corners down, temperature and supply across
proc point_table {row result} {
    set points [dict keys [dict get $result points]]
    set corners {}
    set pairs {}
    foreach point $points {
        lassign $point corner temp vdd
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {[list $temp $vdd] ni $pairs} {
            lappend pairs [list $temp $vdd]
        }
    }
    set title "[dict get $row name]"
    if {[key $row unit] ne ""} {
        append title " ([key $row unit])"
    }
    if {[key $row samples 0]} {
        append title ", worst of [key $row samples] draws"
    }
    set text [table_head [concat Corner [lmap pair $pairs {format "%s C, %s V" {*}$pair}]] $title]
    foreach corner $corners {
        set cells [list $corner]
        foreach pair $pairs {
            set point [list $corner {*}$pair]
            if {![dict exists $result points $point]} {
                error "[dict get $row name] has no figure at [join $point { }]"
            }
            lappend cells [figure [lindex [dict get $result points $point] 0]]
        }
        append text [table_line $cells]
    }
    return $text
}

proc parasitics_of_cells {} {
    set parasitics [dict create]
    foreach entry [entries_of cell] {
        dict set parasitics [dict get $entry name] [key $entry parasitics]
    }
    return $parasitics
}

# cells that the runs in these folders simulated from their layout, and how
proc netlist_text {folders cells parasitics} {
    set extracted [dict create]
    set drawn {}
    set plain {}
    foreach folder $folders {
        set path [file join $folder cells.spice]
        if {![file exists $path]} {
            error "$path is missing"
        }
        foreach {-> cell how} [regexp -all -line -inline {^\* (\w+)(?:, (extracted .*))?$} [read_text $path]] {
            if {$cell ni $cells} {
                continue
            }
            if {$how ne ""} {
                lappend drawn $cell
                dict set extracted $cell $how
            } else {
                lappend plain $cell
            }
        }
    }
    set drawn [lsort -unique $drawn]
    set plain [lsort -unique $plain]
    foreach cell $drawn {
        if {$cell in $plain} {
            error "$cell is extracted in some runs and from its schematic in others"
        }
    }
    set plain [lmap cell $cells {expr {$cell in $plain ? $cell : [continue]}}]
    if {[llength $drawn] == 0} {
        return "Every block was simulated from its schematic."
    }
    set parts {}
    foreach cell $drawn {
        set how [dict get $extracted $cell]
        switch -- [key $parasitics $cell] {
            c {append how " with capacitances only"}
            rc {append how " with resistances and capacitances"}
        }
        lappend parts "$cell from its layout, $how"
    }
    set text [words $parts]
    if {[llength $plain]} {
        append text ", and [words $plain] from [expr {[llength $plain] > 1 ? "their schematics" : "its schematic"}]"
    }
    return "The benches simulated $text."
}

# the page up to the long benches' section, and that section
proc split_page {text} {
    global long_heading
    set start [string first "\n$long_heading\n[string repeat - [string length $long_heading]]\n" $text]
    if {$start < 0} {
        return [list $text ""]
    }
    return [list [string range $text 0 $start] [string range $text [expr {$start + 1}] end]]
}

proc grid_page {options} {
    global entries included page
    set entries [dict create]
    set included {}
    set config [dict get $options -config]
    set values [dict get $options -values]
    set label [dict get $options -run]
    if {$label eq ""} {
        set label "``signoff run [shown $config]``"
    }
    read_config $config
    foreach path [list $values [file join [file dirname $values] table.md]] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }

    set corners [lmap corner [entries_of corner] {dict get $corner name}]
    set rows [entries_of spec]
    set cells [key [lindex [entries_of library] 0] cells]
    if {[llength $corners] == 0 || [llength $rows] == 0} {
        error "$config names no corners or no rows"
    }

    # figures: row, where, value, unit, netlist
    set lines [split [string trim [read_text $values]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "unread header in $values: [lindex $lines 0]"
    }
    set units [dict create]
    foreach row $rows {
        dict set units [dict get $row name] [key $row unit]
    }
    set benches {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,"]*),([^,"]*),([^,"]*),([^,"]*),([^,"]*)$} $line -> name where value unit netlist]} {
            error "unread line in $values: $line"
        }
        if {![dict exists $units $name]} {
            error "unread line in $values, $name is no row of $config: $line"
        }
        if {![regexp {^(\w+) temp=(\S+) vdd=(\S+)(?: sample (\d+))?$} $where -> corner temp vdd draw]
                || $corner ni $corners || ![string is double -strict $temp] || ![string is double -strict $vdd]} {
            error "unread line in $values, $where is no point of $config: $line"
        }
        if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf}} {
            error "unread line in $values, $value is no number: $line"
        }
        if {$unit ne [dict get $units $name]} {
            error "unread line in $values, $name is in [dict get $units $name]: $line"
        }
        if {$netlist ni {schematic layout configured}} {
            error "unread line in $values, $netlist is no netlist: $line"
        }
        dict lappend figures($name) [list $corner [format %g $temp] [format %g $vdd]] [list $value $draw]
    }

    set results [dict create]
    foreach row $rows {
        set name [dict get $row name]
        if {![info exists figures($name)]} {
            error "$name has no figures in $values"
        }
        dict set results $name [judge $row [points_of $row [entries_of corner]] $figures($name)]
        lappend benches [lindex [split [dict get $row figure] .] 0]
    }

    # the run's own verdict of each row must agree
    foreach line [split [read_text [file join [file dirname $values] table.md]] \n] {
        set columns [split [string map {\\| \x1e} [string trim $line |]] |]
        set columns [lmap column $columns {string trim [string map {\x1e |} $column]}]
        set verdicts([lindex $columns 0]) [lindex $columns end]
    }
    foreach row $rows {
        set about [key $row about [dict get $row name]]
        if {![info exists verdicts($about)]} {
            error "[dict get $row name] is not in the run's table.md"
        }
        set met [string match met* $verdicts($about)]
        if {$met != [dict get $results [dict get $row name] holds]} {
            error "[dict get $row name] is $verdicts($about) in the run's table.md, and [expr {$met ? "missed" : "met"}] here"
        }
    }

    # conditions and draws over the rows
    set temps {}
    set vdds {}
    foreach row $rows {
        foreach point [points_of $row [entries_of corner]] {
            lassign $point corner temp vdd
            lappend temps $temp
            lappend vdds $vdd
        }
    }
    set temps [lsort -real -unique $temps]
    set vdds [lsort -real -unique $vdds]
    set folders {}
    foreach bench [lsort -unique $benches] {
        set found [glob -nocomplain -type d [file join [file dirname $values] $bench *]]
        if {[llength $found] == 0} {
            error "no run folder of $bench beside $values"
        }
        lappend folders {*}$found
    }

    set text "Crossings\n=========\n\n"
    append text "The rows that short benches judge are run over the whole range of process, supply and temperature, beyond the three corners of the sign-off. "
    append text "The corners and most rows are those of the locked [words $included], and [shown $config] adds the project's own rows. "
    append text "Every row runs at each corner below at supplies of [words $vdds] V and at [words $temps] C, [expr {[llength $corners] * [llength $temps] * [llength $vdds]}] points in all, unless the table of rows names fewer. "
    append text "Each row sets the supply and temperature itself, so the corners' own are not used.\n"
    set parameters {}
    foreach corner [entries_of corner] {
        foreach parameter [dict keys [key $corner params]] {
            if {$parameter ni $parameters} {
                lappend parameters $parameter
            }
        }
    }
    set skewed [lmap corner [entries_of corner] {expr {[dict get $corner name] ne [dict get $corner process] ? 1 : [continue]}}]
    append text [table_head [concat Corner [expr {[llength $skewed] ? "Process" : ""}] Resistors Capacitors [lmap parameter $parameters {format "%s (V)" $parameter}]]]
    foreach corner [entries_of corner] {
        set cells_of_line [list [dict get $corner name] {*}[expr {[llength $skewed] ? [list [dict get $corner process]] : ""}] [key $corner res typical] [key $corner cap typical]]
        foreach parameter $parameters {
            lappend cells_of_line [key [key $corner params] $parameter -]
        }
        append text [table_line $cells_of_line]
    }

    append text "\n[netlist_text $folders $cells [parasitics_of_cells]] "
    append text "A row with mismatch runs its draws with fixed seeds at every point, and the worst draw stands for the point.\n"
    append text [table_head [list Row Figure Corners "Temperature (C)" "Supply (V)" Draws]]
    foreach row $rows {
        set at [key $row at]
        set own [row_corners $row [entries_of corner]]
        append text [table_line [list [dict get $row name] [dict get $row figure] [expr {$own eq $corners ? "all" : [join $own {, }]}] \
            [join [lmap temp [dict get $at temp] {format %g $temp}] {, }] [join [lmap vdd [dict get $at vdd] {format %g $vdd}] {, }] [key $row samples none]]]
    }

    append text "\nResults\n-------\n\n"
    append text "scripts/crossings_table.tcl wrote this page from the spec/values.csv of $label. "
    set report [file join [file dirname [file dirname $values]] report.json]
    if {[file exists $report]} {
        if {![regexp {"verdict":\s*"(\w+)"} [read_text $report] -> verdict]} {
            error "$report holds no verdict"
        }
        append text "That run ended SIGNOFF $verdict. "
    }
    append text "A row's worst figure is the one nearest its limit, or furthest beyond it, over every point and draw, and the row holds where that figure is within the limit.\n"
    append text [summary_table $rows $results]

    append text "\nFigures at every point\n----------------------\n\n"
    append text "Each table gives one row at every point that it runs, with its description from the configuration.\n"
    foreach row $rows {
        append text "\n[string trimright [key $row about] .].\n"
        append text [point_table $row [dict get $results [dict get $row name]]]
    }

    # keep the long benches' section, which names its own run
    if {[file exists $page]} {
        set kept [lindex [split_page [read_text $page]] 1]
        if {$kept ne ""} {
            append text "\n$kept"
        }
    }
    return $text
}

proc long_section {options} {
    global entries page long_heading drive_limits
    set entries [dict create]
    set out [dict get $options -out]
    set benches [dict get $options -benches]
    set label [dict get $options -run]
    if {$label eq ""} {
        error "-long needs -run, the command that made $out"
    }
    if {![file exists $page]} {
        error "$page is missing: write it from the crossings grid first"
    }
    read_config [dict get $options -config]
    set cells [key [lindex [entries_of library] 0] cells]
    set parasitics [parasitics_of_cells]
    set entries [dict create]
    read_config $drive_limits

    # rows of these benches that hold at every corner
    set all_corners [lmap corner [entries_of corner] {dict get $corner name}]
    set rows {}
    foreach row [entries_of spec] {
        set bench [lindex [split [key $row figure] .] 0]
        if {$bench in $benches && [lsort [row_corners $row [entries_of corner]]] eq [lsort $all_corners]} {
            lappend rows $row
        }
    }
    foreach bench $benches {
        if {$bench ni [lmap row $rows {lindex [split [dict get $row figure] .] 0}]} {
            error "no row of $drive_limits judges $bench at every corner"
        }
    }

    # the same points for every bench, a whole grid of them
    set points {}
    set folders [dict create]
    foreach bench $benches {
        set found {}
        foreach folder [lsort [glob -nocomplain -type d [file join $out spec $bench *]]] {
            if {![regexp {^(\w+?)_temp_([-+0-9.eE]+)_vdd_([-+0-9.eE]+)$} [file tail $folder] -> corner temp vdd]} {
                error "$folder is no run of one corner, temperature and supply"
            }
            set point [list $corner [format %g $temp] [format %g $vdd]]
            lappend found $point
            dict set folders $bench $point $folder
        }
        if {[llength $found] == 0} {
            error "$out holds no run of $bench"
        }
        if {$points eq ""} {
            set points $found
        } elseif {[lsort $found] ne [lsort $points]} {
            error "$bench ran at other points than [lindex $benches 0] in $out"
        }
    }
    foreach index {0 1 2} {
        set [lindex {corners temps vdds} $index] [lsort -unique [lmap point $points {lindex $point $index}]]
    }
    set temps [lsort -real $temps]
    set vdds [lsort -real $vdds]
    set grid {}
    foreach corner $corners {
        foreach temp $temps {
            foreach vdd $vdds {
                lappend grid [list $corner $temp $vdd]
            }
        }
    }
    if {[lsort $grid] ne [lsort $points]} {
        error "the runs in $out leave points of their grid out"
    }

    # figures as the decks print them, name = value
    set results [dict create]
    foreach row $rows {
        lassign [split [dict get $row figure] .] bench quantity
        set figures [dict create]
        foreach point $grid {
            set log [file join [dict get $folders $bench $point] run.log]
            if {![file exists $log]} {
                error "$log is missing"
            }
            set found 0
            foreach {-> value} [regexp -all -line -inline -nocase "^\\s*(?:(?:const|\[a-z\]+\\d+)\\.)?$quantity\\s*=\\s*(\\S*)" [read_text $log]] {
                if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf}} {
                    error "$quantity is $value in $log"
                }
                dict lappend figures $point [list $value ""]
                set found 1
            }
            if {!$found} {
                error "$log prints no $quantity"
            }
        }
        dict set results [dict get $row name] [judge [dict remove $row samples] $grid $figures]
    }

    set text "$long_heading\n[string repeat - [string length $long_heading]]\n\n"
    append text "The long benches ([words $benches]) take too long for the whole grid, so they run at [words $corners] alone, at supplies of [words $vdds] V and at [words $temps] C, without mismatch. "
    append text "Without --schematic, signoff sim simulates a cell from its extracted layout where it has one, as signoff run does. [netlist_text [concat {*}[lmap bench $benches {dict values [dict get $folders $bench]}]] $cells $parasitics] "
    append text "scripts/crossings_table.tcl -long added this section from the run logs of $label. "
    append text "Each figure is judged against the row of $drive_limits that takes it, and rows held at the typical corner alone are left out. "
    set drawn [lmap row $rows {expr {[key $row samples 0] ? "[dict get $row name] ([dict get $row samples] draws)" : [continue]}}]
    if {[llength $drawn]} {
        append text "The sign-off draws mismatch for [words $drawn], and these runs draw none, so those figures are of a perfectly matched circuit. "
    }
    set text "[string trimright $text]\n"
    set judged [lmap row $rows {dict remove $row samples}]
    append text [summary_table $judged $results 1]
    foreach row $judged {
        append text "\n[string trimright [key $row about] .].\n"
        append text [point_table $row [dict get $results [dict get $row name]]]
    }
    return [string cat [lindex [split_page [read_text $page]] 0] "\n" $text]
}

if {[dict get $options -long]} {
    set text [long_section $options]
} else {
    set text [grid_page $options]
}
write_text $page [regsub -all {\n{3,}} $text "\n\n"]
puts "wrote $page"
