#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

source scripts/text_files.tcl
source scripts/model_fit.tcl

set period_ns 100.0
set reference_hz 10e3
set ripple_hz 1e6

proc fail {message} {
    puts "model: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# the sequencer's own counts
proc sequencer_count {name} {
    if {![regexp "parameter\\s+int\\s+$name\\s*=\\s*(\[0-9\]+)" [read_text rtl/umbra_seq.sv] -> count]} {
        fail "rtl/umbra_seq.sv has no $name"
    }
    return $count
}

# ngspice in the run folder, failing on any error or lost vector
proc simulate {name} {
    global run_dir
    set log $run_dir/$name.log
    if {[catch {exec ngspice -b $run_dir/$name.sp >$log 2>@1} message]} {
        fail "ngspice failed on $name.sp ($message), see $log"
    }
    set pattern {(?n)^\s*(Error|ERROR|Fatal|FATAL)\M|error:|Timestep too small|simulation\(s\) aborted|Warning from checkvalid|no such vector|Undefined parameter|Unable to open|failed!}
    if {[regexp $pattern [read_text $log] found]} {
        fail "ngspice printed '$found' on $name.sp, see $log"
    }
}

proc deck {name title body} {
    global run_dir header netlist root
    set text "$title\n.include \"$header\"\n.include \"$netlist\"\n"
    append text ".include \"$root/spice/umbra_drive.spice\"\n.include \"$root/benches/fixture.spice\"\n\n$body\n.end\n"
    write_text $run_dir/$name.sp $text
}

set corner [setting CORNER]
set header [setting HEADER]
set netlist [setting NETLIST]
set run_dir [setting DIR]
set vdd [setting VDD]
set vref [setting VREF]
set vmid [setting VMID]
set temp [setting TEMP]
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}

# which view of the core the netlist holds
set cells [read_text $netlist]
if {![regexp -line {^\.subckt umbra_core\M} $cells]} {
    fail "$netlist holds no umbra_core"
}
set core_view [expr {[regexp -line {^\* umbra_core, extracted\M} $cells] ? "extracted layout" : "schematic"}]
puts "transistor figures: umbra_core as its $core_view, $corner ($vdd V, $temp C)"

# wake timing: ldo_en and core_en, clamps released CLAMP_CYCLES later, sleep with
# the footer one period after the clamps
set clamp_cycles [sequencer_count CLAMP_CYCLES]
set ldo_on_ns 200.0
set release_ns [expr {$ldo_on_ns + $clamp_cycles * $period_ns}]
set sleep_ns [expr {$release_ns + 900.0}]
set footer_off_ns [expr {$sleep_ns + $period_ns}]
set stop_ns [expr {$footer_off_ns + 200.0}]
set timing [dict create vdd $vdd vref $vref vmid $vmid ldo_on_ns $ldo_on_ns release_ns $release_ns \
    sleep_ns $sleep_ns footer_off_ns $footer_off_ns stop_ns $stop_ns reference_hz $reference_hz ripple_hz $ripple_hz]

set bench_pins {* supplies and bench pins
vsup vdd_bench 0 dc {vdd} ac 0
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}
}
set ac_source {* 1 kohm source per side
vsp srcp 0 dc {vmid} ac 0.5
vsn srcn 0 dc {vmid} ac 0.5 180
rsp srcp inp 1k
rsn srcn inn 1k
}
set amplifier {xdut vdd 0 vref vmid inp inn outp outn ldo_en core_en clamp umbra_analog
xloadp outp adc_load
xloadn outn adc_load
}

# closed loop as the ac_cl bench runs it, then a ripple on the supply pin
deck model_ac "umbra_drive closed-loop response and rail transfer for the model" "$bench_pins
xtie vdd 0 ldo_en core_en clamp tie_active

$ac_source
$amplifier
.control
set num_threads=1
save outp outn vmid vdd xdut.vdda
op
let out_cm_v = (v(outp) + v(outn)) / 2 - v(vmid)
print out_cm_v

ac dec 50 1k 1g
let gain = vdb(outp, outn)
meas ac gain_db find gain at=10k
meas ac bw_hz when gain=gain_db-3 fall=1
let closed_loop = v(outp) - v(outn)
wrdata closed_loop.txt closed_loop

alter vsp ac = 0
alter vsn ac = 0
alter vsup ac = 1
ac dec 50 10k 10meg
let ldo = v(xdut.vdda) / v(vdd)
let rail_cm = (v(outp) + v(outn)) / 2 / v(xdut.vdda)
wrdata rail.txt ldo rail_cm
.endc"

# the same circuit at one fixed-seed mismatch draw, for the rail's differential part
set draw_header $run_dir/draw_header.spice
set text [read_text $header]
if {[regsub -all -line {^\.param MC_MM_SWITCH=0$} $text {.param MC_MM_SWITCH=1} text] != 1} {
    fail "$header does not set MC_MM_SWITCH=0 exactly once"
}
if {![regexp -line {^\.option seed=[0-9]+} $text]} {
    fail "$header sets no seed"
}
write_text $draw_header $text
set header $draw_header
deck model_draw "umbra_drive supply ripple on one mismatch draw for the model" "$bench_pins
xtie vdd 0 ldo_en core_en clamp tie_active

$ac_source
$amplifier
.control
set num_threads=1
save outp outn vdd xdut.vdda
ac dec 50 100k 10meg
let closed_loop = v(outp) - v(outn)
wrdata draw_closed_loop.txt closed_loop

alter vsp ac = 0
alter vsn ac = 0
alter vsup ac = 1
ac dec 50 100k 10meg
let rail_dm = (v(outp) - v(outn)) / v(xdut.vdda)
let supply_dm = (v(outp) - v(outn)) / v(vdd)
wrdata draw_rail.txt rail_dm supply_dm
.endc"
set header [setting HEADER]

# wake of the analog part, the enables stepped at the sequencer's timing
set edge 0.3
proc at {ns} {
    return [format %gn $ns]
}
proc after_edge {ns} {
    global edge
    return [format %gn [expr {$ns + $edge}]]
}
deck model_wake "umbra_drive wake of the analog part for the model" "$bench_pins
* the sequencer's outputs without its flops and clock
vldo ldo_en 0 pwl(0 0 [at $ldo_on_ns] 0 [after_edge $ldo_on_ns] {vdd} [at $sleep_ns] {vdd} [after_edge $sleep_ns] 0)
vcore core_en 0 pwl(0 0 [at $ldo_on_ns] 0 [after_edge $ldo_on_ns] {vdd} [at $footer_off_ns] {vdd} [after_edge $footer_off_ns] 0)
vclamp clamp 0 pwl(0 {vdd} [at $release_ns] {vdd} [after_edge $release_ns] 0 [at $sleep_ns] 0 [after_edge $sleep_ns] {vdd})

* 100 mV differential through 1 kohm per side
vsp srcp 0 {vmid + 0.05}
vsn srcn 0 {vmid - 0.05}
rsp srcp inp 1k
rsn srcn inn 1k

$amplifier

* The rails float in power-down, and the kit's models hold no n-well diode that would keep
* them above vss, so the operating point can land on vdda near -1 V. It starts from 0.7 V.
.nodeset v(xdut.vdda)=0.7 v(xdut.vcore)=0.7
.control
set num_threads=1
save outp outn xdut.vdda
tran 1n [at $stop_ns]
let out = v(outp) - v(outn)
wrdata wake.txt out xdut.vdda
.endc"

cd $run_dir
foreach name {model_ac model_draw model_wake} {
    simulate $name
}

if {[catch {model_fit::fit_folder . $timing} fit]} {
    fail "fit: $fit"
}
set text "# umbra_drive_model parameters at $corner ($vdd V, $temp C), umbra_core as its $core_view\n"
append text "# written by scripts/model_bench.tcl\n"
append text [model_fit::params_text [dict get $fit params]]
write_text umbra_drive_model.params $text
set params_dir $root/build/model/$corner
file mkdir $params_dir
write_text $params_dir/umbra_drive_model.params $text

# the model in Icarus
if {[catch {model_fit::run_model $root . umbra_drive_model.params $timing} model]} {
    fail $model
}

# figures: transistors, fit, model
set model_bw_hz [dict get $model model_bw_hz]
set transistor_bw_hz [expr {[dict get $fit figures transistor_bw_mhz] * 1e6}]
set lines [concat [dict get $fit figures] [list \
    model_gain_db [dict get $model model_gain_db] \
    model_final_v [dict get $model model_final_v] \
    model_settle_ns [dict get $model model_settle_ns] \
    model_psrr_db [dict get $model model_psrr_db] \
    bw_mhz [expr {$model_bw_hz / 1e6}] \
    bw_error_pct [expr {100.0 * abs($model_bw_hz - $transistor_bw_hz) / $transistor_bw_hz}]]]
foreach {name value} $lines {
    puts [format "%s = %.6g" $name $value]
}
