#!/usr/bin/env tclsh

cd [file dirname [file dirname [file normalize [info script]]]]

set out_dir build/seq/tests
set benches {umbra_seq_tb umbra_seq_reset_tb}
set views {
    rtl rtl/umbra_seq.sv
    gate build/seq/umbra_seq.v
    route build/flow/results/sky130hd/umbra_seq/base/6_final.v
}
set time_limit 300
set failures 0

proc fail {message} {
    global failures
    puts "FAIL: $message"
    incr failures
}

# tools and kit models
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
    set cell_models {}
} else {
    set verilog_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set cell_models [list $verilog_dir/primitives.v $verilog_dir/sky130_fd_sc_hd.v]
}
foreach path [concat $cell_models [dict values $views] [lmap bench $benches {string cat tests/$bench.sv}]] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}
if {$failures > 0} {
    puts "$failures failures"
    exit 1
}

file mkdir $out_dir

# each bench on the RTL and on the netlist
dict for {view design} $views {
    foreach bench $benches {
        set name ${view}_$bench
        set image $out_dir/$name.vvp
        set log $out_dir/$name.log

        if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image \
                tests/$bench.sv $design {*}$cell_models 2>@1} output]} {
            fail "$name does not compile\n$output"
            continue
        }

        set status [catch {exec timeout $time_limit vvp -n $image 2>@1} output]
        set channel [open $log w]
        puts $channel $output
        close $channel
        if {$status} {
            fail "$name did not finish (see $log)"
            continue
        }

        set summary [lsearch -regexp -inline -all [split $output \n] {^[0-9]+ passed, [0-9]+ failed$}]
        if {[llength $summary] != 1} {
            fail "$name printed no summary line (see $log)"
            continue
        }
        scan [lindex $summary 0] "%d passed, %d failed" passed failed
        puts "$name: $passed passed, $failed failed"
        if {$failed > 0 || $passed == 0} {
            foreach line [split $output \n] {
                if {[string match FAIL* $line]} {
                    puts "  $line"
                }
            }
            fail "$name"
        }
    }
}

if {$failures > 0} {
    puts "$failures failures"
    exit 1
}
puts "all sequencer tests passed"
