#!/usr/bin/env tclsh
# writes doc/cx_sweep.rst, or the path given

cd [file dirname [file dirname [file normalize [info script]]]]

set cx1_sides {1.0 1.2 1.6 2.2 3.0 6.0}
set cx2_sides {1.2 1.75 2.2 2.8 4.0}
set corners {tt slow fast}
set config signoff/umbra_drive.toml
set sweep_dir build/cx_sweep
set path [expr {$argc > 0 ? [lindex $argv 0] : "doc/cx_sweep.rst"}]

source scripts/text_files.tcl

# table side of one capacitor pair, as the table holds it
proc table_side {table pair} {
    foreach line [split $table \n] {
        if {[regexp "^\\s*\\x7b${pair}A\\s+(\\S+)\\s+(\\S+)\\s" $line -> width length]} {
            return $width
        }
    }
    error "$pair is not in the device table"
}

# a copy of the project with both halves of a pair at one side
proc make_copy {name edits} {
    global sweep_dir
    set copy $sweep_dir/$name
    file delete -force $copy
    file mkdir $copy
    foreach file [split [exec git ls-files] \n] {
        file mkdir [file dirname $copy/$file]
        file copy $file $copy/$file
    }
    set table [read_text $copy/scripts/umbra_core_table.tcl]
    foreach {pair side} $edits {
        set count 0
        foreach half {A B} {
            incr count [regsub "(\\x7b$pair$half\\s+)\\S+(\\s+)\\S+" $table "\\1$side\\2$side" table]
        }
        if {$count != 2} {
            error "$pair has no two halves in the device table"
        }
    }
    write_text $copy/scripts/umbra_core_table.tcl $table
    exec tclsh $copy/scripts/umbra_core_sch.tcl $copy/xschem/umbra_core.sch
    return $copy
}

# figures that signoff sim prints as "bench corner: name=value, ..."
proc run_benches {copy benches} {
    global config corners
    set here [pwd]
    cd $copy
    set status [catch {
        exec make netlist seq layout 2>@1
        exec signoff sim $config {*}$benches --samples 0 2>@1
    } output]
    cd $here
    write_text $copy/sweep.log $output
    if {$status} {
        error "a run failed in $copy (see $copy/sweep.log)"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) (\w+): (.*)$} $line -> bench corner fields]} {
            foreach field [split $fields ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $field -> name value]} {
                    dict set figures $bench.$name.$corner $value
                }
            }
        }
    }
    foreach bench $benches {
        foreach corner $corners {
            if {![dict exists $figures $bench.[lindex [bench_figures $bench] 0].$corner]} {
                error "$bench printed nothing at $corner in $copy (see $copy/sweep.log)"
            }
        }
    }
    return $figures
}

proc bench_figures {bench} {
    return [dict get {stb {pm_deg crossover_mhz overshoot_pct} ac_cl {bw_mhz peaking_db}} $bench]
}

proc table_rows {figures bench} {
    global corners
    set cells {}
    foreach name [bench_figures $bench] {
        foreach corner $corners {
            lappend cells [format %.3g [dict get $figures $bench.$name.$corner]]
        }
    }
    return $cells
}

proc rst_table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

set table [read_text scripts/umbra_core_table.tcl]
set cx1_drawn [table_side $table CX1]
set cx2_drawn [table_side $table CX2]
set cx1_sides [lsort -real -unique [concat $cx1_sides $cx1_drawn]]
set cx2_sides [lsort -real -unique [concat $cx2_sides $cx2_drawn]]
file mkdir $sweep_dir

# one capacitor pair over its sides with the other pair as drawn
proc sweep {pair sides other other_side bench} {
    set rows {}
    foreach side $sides {
        set name [string tolower $pair]_$side
        set copy [make_copy $name [list $pair $side $other $other_side]]
        set figures [run_benches $copy $bench]
        lappend rows [concat [list "$side x $side"] [table_rows $figures $bench]]
        puts "$name done"
    }
    return $rows
}

set cx1_rows [sweep CX1 $cx1_sides CX2 $cx2_drawn stb]
set cx2_rows [sweep CX2 $cx2_sides CX1 $cx1_drawn ac_cl]

set corner_names [join $corners ", "]
set text "Neutralization capacitor sweep\n==============================\n\n"
append text "Written by scripts/cx_sweep.tcl (``make cx-sweep``), which redraws and extracts the core for each value and runs ``signoff sim $config`` at $corner_names with no mismatch draw. The drawn values are Cx1 $cx1_drawn x $cx1_drawn um and Cx2 $cx2_drawn x $cx2_drawn um (cap_mim_m3_1, each side of the pair).\n\n"
append text "Cx1\n---\n\nCx2 is held at its drawn value. Phase margin and crossover come from the Tian probe of stb, the overshoot from its closed-loop step.\n\n"
append text [rst_table [list "Cx1 (um)" "PM tt (deg)" "PM slow" "PM fast" "Crossover tt (MHz)" "Crossover slow" "Crossover fast" "Overshoot tt (%)" "Overshoot slow" "Overshoot fast"] $cx1_rows]
append text "\nCx2\n---\n\nCx1 is held at its drawn value. Bandwidth and peaking come from ac_cl.\n\n"
append text [rst_table [list "Cx2 (um)" "Bandwidth tt (MHz)" "Bandwidth slow" "Bandwidth fast" "Peaking tt (dB)" "Peaking slow" "Peaking fast"] $cx2_rows]
write_text $path $text
puts "wrote $path"
