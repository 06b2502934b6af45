#!/usr/bin/env tclsh

cd [file dirname [file dirname [file normalize [info script]]]]

source scripts/text_files.tcl

set run sky130hd/umbra_seq/base
set reports build/flow/reports/$run
set logs build/flow/logs/$run
set results build/flow/results/$run

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_flow {path} {
    if {![file isfile $path]} {
        fail "$path is missing, run make flow first"
    }
    return [read_text $path]
}

# lines of one section of a report_metrics report, up to the next rule
proc section {report title} {
    set lines [split $report \n]
    set start [lsearch -exact $lines "finish $title"]
    if {$start < 0} {
        fail "6_finish.rpt has no section \"$title\""
    }
    set body {}
    foreach line [lrange $lines $start+2 end] {
        if {[string match ===* $line]} {
            break
        }
        lappend body $line
    }
    return $body
}

proc slacks {lines title} {
    set found {}
    foreach line $lines {
        if {[regexp {^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack]} {
            lappend found $slack
        }
    }
    if {[llength $found] == 0} {
        fail "no slack under \"$title\" in 6_finish.rpt"
    }
    return [tcl::mathfunc::min {*}$found]
}

# the run timed both libraries, in ns, with the 5 % derate
set report_log [read_flow $logs/6_report.log]
foreach corner {slow fast} {
    if {![regexp -line "^read_liberty -corner $corner \\S+\\.lib$" $report_log]} {
        fail "6_report.log read no Liberty for the $corner corner"
    }
}
if {![regexp -line {^\s*time 1ns$} [read_flow $logs/2_1_floorplan.log]]} {
    fail "2_1_floorplan.log does not give the time unit as 1ns"
}
set sdc [read_flow $results/6_final.sdc]
foreach {edge factor} {early 0.95 late 1.05} {
    if {![regexp -line "^set_timing_derate -$edge (\\S+)$" $sdc -> value] || $value != $factor} {
        fail "6_final.sdc has no $edge derate of $factor"
    }
}

# setup and hold, the worst over both corners
set report [read_flow $reports/6_finish.rpt]
set worst [section $report report_worst_slack]
if {![regexp {worst slack max (-?[0-9.]+)} [join $worst \n] -> setup]} {
    fail "unreadable worst setup slack in 6_finish.rpt"
}
set setup [expr {min($setup, [slacks [section $report "report_checks -path_delay max"] "report_checks -path_delay max"])}]
set hold [slacks [section $report "report_checks -path_delay min"] "report_checks -path_delay min"]

# the router's last count, which its report must list
set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} [read_flow $logs/5_2_route.log]]
if {[llength $counts] == 0} {
    fail "5_2_route.log gives no count of violations"
}
set violations [lindex $counts end]
set listed [regexp -all -line {^\s*violation type:} [read_flow $reports/5_route_drc.rpt]]
if {$listed != $violations} {
    fail "5_route_drc.rpt lists $listed violations, the router counted $violations"
}

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "drc_violations = $violations"
