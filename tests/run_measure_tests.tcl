#!/usr/bin/env tclsh

cd [file dirname [file dirname [file normalize [info script]]]]

set case_dir tests/cases
set misses_file tests/measure_misses
set out_dir build/measure_tests
set time_limit 120
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

source scripts/text_files.tcl

# the bench's own .control block, exactly as written
proc control_block {bench} {
    set path benches/$bench.sp
    if {![file exists $path]} {
        error "$path is missing"
    }
    set lines [split [read_text $path] \n]
    set starts [lsearch -regexp -all $lines {(?i)^\s*\.control\s*$}]
    set ends [lsearch -regexp -all $lines {(?i)^\s*\.endc\s*$}]
    if {[llength $starts] != 1 || [llength $ends] != 1 || [lindex $ends 0] < [lindex $starts 0]} {
        error "$path has no single .control block"
    }
    return [join [lrange $lines [lindex $starts 0] [lindex $ends 0]] \n]
}

# header: one bench line, then expect lines
proc read_case {path} {
    global number
    set bench ""
    set fails 0
    set expects {}
    foreach line [split [read_text $path] \n] {
        if {![string match {\**} $line]} {
            break
        }
        if {[regexp {^\*\s*bench:\s*(\w+)\s*$} $line -> name]} {
            if {$bench ne ""} {
                error "two bench lines"
            }
            set bench $name
        } elseif {[regexp {^\*\s*expect:\s*fails\s*$} $line]} {
            set fails 1
        } elseif {[regexp "^\\*\\s*expect:\\s*(\\w+)\\s*=\\s*($number)\\s*\\+-\\s*($number)\\s*\$" $line -> name value tolerance]} {
            lappend expects [list $name $value $tolerance]
        } elseif {[regexp "^\\*\\s*expect:\\s*(\\w+)(?:\\s*=\\s*($number))?\\s*\$" $line -> name value]} {
            lappend expects [list $name $value ""]
        } elseif {[regexp {^\*\s*(bench|expect)\M} $line]} {
            error "unreadable header line: $line"
        }
    }
    if {$bench eq ""} {
        error "no bench line"
    }
    foreach expect $expects {
        lassign $expect name value tolerance
        if {$fails && $tolerance ne ""} {
            error "a failing case names $name with a tolerance"
        }
        if {!$fails && $tolerance eq ""} {
            error "$name has no tolerance"
        }
    }
    if {!$fails && [llength $expects] == 0} {
        error "no expected figure"
    }
    return [list $bench $fails $expects]
}

# every "name = value" line, with meas's trailing at=, from= and to=
proc read_figures {log} {
    global number
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*)$} $line -> name rest]} {
            continue
        }
        if {[regexp "^($number)((?:\\s+(?:at|from|to)=\\s*$number)*)\\s*\$" $rest -> value]} {
            dict lappend figures $name $value
        } elseif {[regexp {(?i)^([-+]?(?:nan|inf)\w*)(?:\s.*)?$} $rest -> value]} {
            dict lappend figures $name $value
        } else {
            error "unparsed line: $line"
        }
    }
    return $figures
}

proc ngspice_errors {log} {
    return [lsearch -regexp -all -inline [split $log \n] {(?i)^\s*error\M|failed!\s*$|aborted}]
}

proc finite {value} {
    global number
    return [regexp "^$number\$" $value]
}

proc within {value expected tolerance} {
    return [expr {[finite $value] && abs($value - $expected) <= $tolerance}]
}

proc judge_values {name values expects} {
    if {[llength $values] == 0} {
        return "$name missing"
    }
    if {[llength $expects] > 1 && [llength $expects] != [llength $values]} {
        return "$name printed [llength $values] times, expected [llength $expects]"
    }
    set problems {}
    set index 0
    foreach value $values {
        lassign [lindex $expects [expr {[llength $expects] > 1 ? $index : 0}]] -> expected tolerance
        if {![within $value $expected $tolerance]} {
            lappend problems "$name = $value, expected $expected +- $tolerance"
        }
        incr index
    }
    return [join $problems "; "]
}

# a failing figure is missing, not a number, or the deck's own failing number
proc failing {values number} {
    foreach value $values {
        if {[finite $value] && ($number eq "" || $value != $number)} {
            return 0
        }
    }
    return 1
}

proc run_case {path} {
    global out_dir time_limit
    set name [file rootname [file tail $path]]
    lassign [read_case $path] bench fails expects
    set control [control_block $bench]

    set run_dir $out_dir/$name
    file delete -force $run_dir
    file mkdir $run_dir
    write_text $run_dir/.spiceinit "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
    write_text $run_dir/run.sp [join [list \
        "umbra_drive $bench measurement, known-answer case $name" \
        ".param vdd=1.8 vref=0.9 vmid=0.7" \
        [string trimright [read_text $path]] \
        $control \
        ".end" ""] \n]

    set here [pwd]
    cd $run_dir
    set status [catch {exec timeout $time_limit ngspice -b run.sp >& run.log} message options]
    cd $here
    # errors in the control block leave the exit status at zero, so any
    # other status is a netlist that did not load, a crash or a time-out
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice did not finish ($message), see $run_dir/run.log"
        } elseif {[lindex $code 2] == 124} {
            error "ngspice timed out after $time_limit s, see $run_dir/run.log"
        }
        error "ngspice stopped with exit status [lindex $code 2], see $run_dir/run.log"
    }
    set log [read_text $run_dir/run.log]
    set errors [ngspice_errors $log]
    set figures [read_figures $log]

    # expectations grouped by figure, in their order
    set wanted [dict create]
    foreach expect $expects {
        dict lappend wanted [lindex $expect 0] $expect
    }
    set problems {}
    set notes {}
    dict for {figure list} $wanted {
        set values {}
        if {[dict exists $figures $figure]} {
            set values [dict get $figures $figure]
        }
        if {!$fails} {
            set problem [judge_values $figure $values $list]
            if {$problem ne ""} {
                lappend problems $problem
            }
        } elseif {[failing $values [lindex $list 0 1]]} {
            lappend notes [expr {[llength $values] ? "$figure = [join $values ", "]" : "$figure missing"}]
        } else {
            lappend problems "$figure = [join $values ", "] does not fail"
        }
    }

    if {$fails && [llength $errors] > 0} {
        return [list "" "ngspice error: [string trim [lindex $errors 0]]"]
    }
    if {$fails && [dict size $wanted] == 0} {
        lappend problems "no ngspice error"
    }
    if {!$fails} {
        foreach line $errors {
            lappend problems "ngspice error: [string trim $line]"
        }
    }
    return [list [join $problems "; "] [join $notes "; "]]
}

# listed misses, one case name and its reason per line
set passed 0
set failed 0
set misses [dict create]
if {[file exists $misses_file]} {
    foreach line [split [read_text $misses_file] \n] {
        if {[regexp {^\s*(\S+)\s+(\S.*?)\s*$} $line -> name reason]} {
            dict set misses $name $reason
        } elseif {[string trim $line] ne ""} {
            puts "FAIL: $misses_file has a line without a reason: $line"
            incr failed
        }
    }
}

set cases [lsort [glob -nocomplain $case_dir/*.sp]]
if {[llength $cases] == 0} {
    puts "FAIL: no cases in $case_dir"
    incr failed
}
set tools_found [expr {[auto_execok ngspice] ne "" && [auto_execok timeout] ne ""}]

foreach path $cases {
    set name [file rootname [file tail $path]]
    set listed [dict exists $misses $name]
    dict unset misses $name

    # a case that cannot run fails, listed or not
    if {!$tools_found} {
        puts "FAIL: $name (ngspice or timeout not found)"
        incr failed
        continue
    }
    if {[catch {run_case $path} result]} {
        puts "FAIL: $name ($result)"
        incr failed
        continue
    }

    lassign $result problem note
    if {$problem eq "" && $listed} {
        puts "FAIL: $name passes but is listed in $misses_file"
        incr failed
    } elseif {$problem eq ""} {
        puts [expr {$note eq "" ? "pass: $name" : "pass: $name ($note)"}]
        incr passed
    } elseif {$listed} {
        puts "listed miss: $name ($problem)"
    } else {
        puts "FAIL: $name ($problem)"
        incr failed
    }
}
foreach name [dict keys $misses] {
    puts "FAIL: $misses_file lists $name, which has no case"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
