#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

source scripts/text_files.tcl

set params model/umbra_drive_model.tt.params
set views {rtl rtl/umbra_seq.sv gate build/seq/umbra_seq.v}

proc fail {message} {
    puts "logic: $message"
    exit 1
}

# one Icarus run; its output, or a failure when it does not compile or finish
proc simulate {name sources defines} {
    global out_dir cell_models
    set image $out_dir/$name.vvp
    set log $out_dir/$name.log
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 {*}$defines -o $image {*}$sources {*}$cell_models 2>@1} message]} {
        fail "$name does not compile\n$message"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    write_text $log $output
    if {$status} {
        fail "$name did not finish, see [file normalize $log]"
    }
    return $output
}

# the closing "N passed, M failed" line, exactly once
proc summary {name output} {
    set lines [lsearch -regexp -inline -all [split $output \n] {^[0-9]+ passed, [0-9]+ failed$}]
    if {[llength $lines] != 1} {
        fail "$name printed no single summary line"
    }
    scan [lindex $lines 0] "%d passed, %d failed" passed failed
    if {$passed == 0} {
        fail "$name passed no check"
    }
    foreach line [split $output \n] {
        if {[string match FAIL* $line]} {
            puts "$name: $line"
        }
    }
    return $failed
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set out_dir $::env(SIGNOFF_DIR)
} else {
    set out_dir build/logic
}
file mkdir $out_dir
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set verilog_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set cell_models [list $verilog_dir/primitives.v $verilog_dir/sky130_fd_sc_hd.v]
foreach path [concat $cell_models [dict values $views] $params model/umbra_drive_model.sv \
        tests/umbra_seq_model_tb.sv tests/umbra_seq_reset_tb.sv] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}
puts "model parameters: $params, [lindex [split [read_text $params] \n] 0]"

# the RTL sequencer driving the model
set output [simulate umbra_seq_model_tb [list tests/umbra_seq_model_tb.sv rtl/umbra_seq.sv model/umbra_drive_model.sv] \
    [list -Pumbra_seq_model_tb.PARAMS="[file normalize $params]"]]
set failures [summary umbra_seq_model_tb $output]

# the reset test on the RTL and on the synthesised netlist
set unknowns 0
dict for {view design} $views {
    set name ${view}_umbra_seq_reset_tb
    set output [simulate $name [list tests/umbra_seq_reset_tb.sv $design] {}]
    set reset_failures [summary $name $output]
    if {![regexp -line {^([0-9]+) unknown outputs$} $output -> count]} {
        fail "$name printed no count of unknown outputs"
    }
    incr unknowns $count
    incr failures [expr {$reset_failures - $count}]
}

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
