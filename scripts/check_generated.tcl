#!/usr/bin/env tclsh
# Fails when a committed generated file differs from what its generator writes now.

cd [file dirname [file dirname [file normalize [info script]]]]

source scripts/text_files.tcl

set generated {xschem/umbra_core.sch scripts/umbra_core_sch.tcl}
set failures 0
file mkdir build/generated
foreach {path generator} $generated {
    set fresh build/generated/[file tail $path]
    exec tclsh $generator $fresh
    if {[read_text $path] ne [read_text $fresh]} {
        puts "FAIL: $path is not what $generator writes"
        incr failures
    }
}
puts "[expr {[llength $generated] / 2 - $failures}] passed, $failures failed"
exit [expr {$failures > 0}]
