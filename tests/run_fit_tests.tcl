#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

source scripts/text_files.tcl
source scripts/model_fit.tcl

set out_dir build/fit_tests
set passed 0
set failed 0

proc check {condition what} {
    global passed failed
    if {$condition} {
        incr passed
    } else {
        incr failed
        puts "FAIL: $what"
    }
}

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc must_fail {script what} {
    check [catch {uplevel 1 $script}] "$what must fail"
}

# gain times the product of (1 + s/wz) over the given zeros, over the product of
# (1 + s/wp) over the given poles, or over a pair of natural frequency and damping
proc synthetic {gain zeros poles frequencies} {
    set points {}
    foreach frequency $frequencies {
        set value [list $gain 0.0]
        foreach zero $zeros {
            set value [model_fit::multiply $value [list 1.0 [expr {$frequency / $zero}]]]
        }
        foreach pole $poles {
            if {[llength $pole] == 2} {
                lassign $pole natural damping
                set x [expr {$frequency / $natural}]
                set value [model_fit::divide $value [list [expr {1.0 - $x * $x}] [expr {2.0 * $damping * $x}]]]
            } else {
                set value [model_fit::divide $value [list 1.0 [expr {$frequency / $pole}]]]
            }
        }
        lappend points [list $frequency {*}$value]
    }
    return $points
}

proc decades {first last per_decade} {
    set frequencies {}
    set count [expr {round(log10(double($last) / $first) * $per_decade)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$first * 10 ** (double($i) / $per_decade)}]
    }
    return $frequencies
}

proc fit_pair {points scale_hz} {
    lassign [model_fit::rational_fit $points 1 2 $scale_hz] numerator denominator
    return [model_fit::second_order $numerator $denominator $scale_hz]
}

file delete -force $out_dir
file mkdir $out_dir

# complex pair and a right-half-plane zero, as the closed loop shows them
set grid [decades 10e3 24e6 50]
set fit [fit_pair [synthetic 4.03 -100e6 {{18.5e6 0.486}} $grid] 24e6]
check [near [dict get $fit gain] 4.03 1e-4] "complex pair: gain [dict get $fit gain], not 4.03"
check [near [dict get $fit pole_hz] 18.5e6 1e-4] "complex pair: natural frequency [dict get $fit pole_hz], not 18.5 MHz"
check [near [dict get $fit damping] 0.486 1e-4] "complex pair: damping [dict get $fit damping], not 0.486"
check [near [dict get $fit zero_hz] -100e6 1e-3] "complex pair: zero [dict get $fit zero_hz], not -100 MHz"

# two real poles in both orders, and the points in both orders
set grid [decades 10e3 10e6 50]
set forward [fit_pair [synthetic 4.0 300e6 {5e6 40e6} $grid] 10e6]
set backward [fit_pair [synthetic 4.0 300e6 {40e6 5e6} [lreverse $grid]] 10e6]
foreach fit [list $forward $backward] order {"5 then 40 MHz" "40 then 5 MHz, points falling"} {
    set poles [model_fit::real_poles [dict get $fit pole_hz] [dict get $fit damping]]
    check [expr {[llength $poles] == 2 && [near [lindex $poles 0] 5e6 1e-4] && [near [lindex $poles 1] 40e6 1e-4]}] \
        "real poles given $order: $poles, not 5 and 40 MHz"
    check [near [dict get $fit zero_hz] 300e6 1e-3] "real poles given $order: zero [dict get $fit zero_hz], not +300 MHz"
    check [near [dict get $fit gain] 4.0 1e-4] "real poles given $order: gain [dict get $fit gain], not 4"
}

# rail transfer: small DC gain, a low zero and a pole pair above it
set grid [decades 10e3 3e6 50]
set fit [fit_pair [synthetic 0.0093 121e3 {{24e6 3.6}} $grid] 1e6]
check [near [dict get $fit gain] 0.0093 1e-4] "rail: gain [dict get $fit gain], not 0.0093"
check [near [dict get $fit zero_hz] 121e3 1e-4] "rail: zero [dict get $fit zero_hz], not 121 kHz"
check [near [dict get $fit pole_hz] 24e6 1e-2] "rail: natural frequency [dict get $fit pole_hz], not 24 MHz"

# rail fit: the fewest zeros and poles that follow the points within 2 %
proc rail_case {name points expected tolerance} {
    if {[catch {model_fit::rail_fit $points 1e6 3e6} fit]} {
        check 0 "$name: $fit"
        return {}
    }
    foreach {key value} $expected {
        set fitted [dict get $fit $key]
        if {$key in {zeros poles}} {
            check [expr {$fitted == $value}] "$name: $key $fitted, not $value"
        } else {
            check [near $fitted $value $tolerance] "$name: $key $fitted, not $value"
        }
    }
    return $fit
}
set grid [decades 10e3 3e6 50]
set fit [rail_case "rail, one zero and one pole" [synthetic 0.0124 160e3 {3.2e6} $grid] \
    {zeros 1 poles 1 gain 0.0124 zero_hz 160e3 pole_hz 3.2e6 damping 1.0 zero2_hz 3.2e6} 1e-4]
check [expr {$fit ne "" && [dict get $fit error] < 1e-4}] "rail, one zero and one pole: error not under 0.01 %"

# the slow corner's shape, where a zero and a pole above the window nearly cancel and the
# pair fit finds no stable pair
set points [synthetic 0.012353 {157.1e3 10.31e6} {3.107e6 10.787e6} $grid]
must_fail {fit_pair $points 1e6} "a pair fit of the slow corner's rail"
set fit [rail_case "rail, the slow corner's shape" $points {zeros 1 poles 1 gain 0.012353 zero_hz 157.1e3 pole_hz 3.107e6} 3e-2]
check [expr {$fit ne "" && [dict get $fit error] < 0.005}] "rail, the slow corner's shape: error not under 0.5 %"

set points [synthetic 0.0100 120e3 {{7e6 0.63}} $grid]
rail_case "rail, one zero and a pair" $points {zeros 1 poles 2 gain 0.0100 zero_hz 120e3 pole_hz 7e6 damping 0.63} 1e-3
set fit [rail_case "rail, one zero and a pair" $points {zero2_hz 3e9} 1e-9]
check [expr {$fit ne "" && [dict get $fit error] <= 0.0011}] "rail, one zero and a pair: the far zero adds more than 0.1 %"

foreach order {rising falling} {
    set frequencies [expr {$order eq "rising" ? $grid : [lreverse $grid]}]
    rail_case "rail, two zeros and a pair, points $order" [synthetic 0.0094 {1.33e6 123e3} {{2e6 0.87}} $frequencies] \
        {zeros 2 poles 2 gain 0.0094 zero_hz 123e3 zero2_hz 1.33e6 pole_hz 2e6 damping 0.87} 1e-3
}
rail_case "rail, a right-half-plane zero" [synthetic 0.0094 {123e3 -5e6} {{2e6 0.87}} $grid] \
    {zeros 2 poles 2 zero_hz 123e3 zero2_hz -5e6 pole_hz 2e6} 1e-3

# rail transfers that no fit of the model's shape follows
must_fail {model_fit::rail_fit [synthetic 0.0094 123e3 {{300e3 0.05} {2e6 0.05}} $grid] 1e6 3e6} \
    "a rail with two sharp resonances"
must_fail {model_fit::rail_fit [synthetic -0.0094 {123e3 1.33e6} {{2e6 0.87}} $grid] 1e6 3e6} \
    "a rail of the opposite sign"
must_fail {model_fit::rail_fit [lmap point [synthetic 0.0094 123e3 {3e6} $grid] {lreplace $point 1 2 0.0 0.0}] 1e6 3e6} \
    "a rail with no response"
set index 0
must_fail {model_fit::rail_fit [lmap point [synthetic 0.0094 123e3 {3e6} $grid] {
    lreplace $point 1 1 [expr {([incr index] % 2 ? -1.0 : 1.0) * [lindex $point 1]}]
}] 1e6 3e6} "a rail whose real part flips sign at every point"

# -3 dB point of a known transfer: a pair at damping 1/sqrt(2) falls 3 dB at its natural frequency
set bandwidth [model_fit::fitted_bandwidth [dict create gain 4.0 pole_hz 10e6 damping [expr {sqrt(0.5)}]] 10e3]
check [near $bandwidth 10e6 1e-4] "fitted bandwidth [format %.6g $bandwidth], not 10 MHz"

# a run folder of known waveforms
set timing [dict create vdd 1.8 vref 0.9 vmid 0.7 ldo_on_ns 200.0 release_ns 800.0 sleep_ns 1700.0 \
    footer_off_ns 1800.0 stop_ns 2000.0 reference_hz 10e3 ripple_hz 1e6]
set rail [dict create gain 0.0094 zero_hz 123e3 zero2_hz 1.33e6 pole_hz 2e6 damping 0.87]

proc write_columns {path points} {
    set text ""
    foreach point $points {
        append text [join [lmap value $point {format %.10e $value}] " "] "\n"
    }
    write_text $path $text
}

proc make_folder {folder} {
    file delete -force $folder
    file mkdir $folder
    write_text $folder/model_ac.log "Circuit: synthetic\nout_cm_v = -7.000000e-03\ngain_db             =  1.210000e+01\nbw_hz               =  2.400000e+07 at=  2.400000e+07\n"

    set grid [decades 1e3 1e9 50]
    write_columns $folder/closed_loop.txt [synthetic 4.03 -100e6 {{18.5e6 0.486}} $grid]

    set grid [decades 10e3 10e6 50]
    set ldo [synthetic 0.0094 {123e3 1.33e6} {{2e6 0.87}} $grid]
    set rail_cm [synthetic -0.13 "" {} $grid]
    write_columns $folder/rail.txt [lmap a $ldo b $rail_cm {concat $a $b}]

    set grid [decades 100e3 10e6 50]
    set rail_dm [synthetic 0.0027 "" {} $grid]
    set supply_dm [lmap point [synthetic 0.0027 "" {} $grid] ldo_point [synthetic 0.0094 {123e3 1.33e6} {{2e6 0.87}} $grid] {
        list [lindex $point 0] {*}[model_fit::multiply [lrange $point 1 2] [lrange $ldo_point 1 2]]
    }]
    write_columns $folder/draw_rail.txt [lmap a $rail_dm b $supply_dm {concat $a $b}]
    write_columns $folder/draw_closed_loop.txt [synthetic 4.03 "" {} $grid]

    # rail: 250 ns delay and 20 ns rise, 15 ns drain; output settling with 10 ns
    set rows {}
    for {set step 0} {$step <= 4000} {incr step} {
        set t [expr {$step * 0.5}]
        set rail 0.70
        if {$t > 450.0} {
            set rail [expr {0.70 + 0.69 * (1.0 - exp(-($t - 450.0) / 20.0))}]
        }
        if {$t > 1700.0} {
            set top [expr {0.70 + 0.69 * (1.0 - exp(-(1700.0 - 450.0) / 20.0))}]
            set rail [expr {0.70 + ($top - 0.70) * exp(-($t - 1700.0) / 15.0)}]
        }
        set out 0.0
        if {$t > 800.0 && $t <= 1700.0} {
            set out [expr {0.4 * (1.0 - exp(-($t - 800.0) / 10.0))}]
        }
        lappend rows [list [expr {$t * 1e-9}] $out [expr {$t * 1e-9}] $rail]
    }
    write_columns $folder/wake.txt $rows
}

set folder $out_dir/known
make_folder $folder
if {[catch {model_fit::fit_folder $folder $timing} fit]} {
    check 0 "known folder: $fit"
} else {
    set params [dict get $fit params]
    set figures [dict get $fit figures]
    foreach {name expected tolerance} {
        gain 4.03 1e-4 pole_hz 18.5e6 1e-4 damping 0.486 1e-4 zero_hz -100e6 1e-3
        ldo_gain 0.0094 1e-3 ldo_zero_hz 123e3 1e-3 ldo_zero2_hz 1.33e6 1e-3 ldo_pole_hz 2e6 1e-3
        ldo_damping 0.87 1e-3 rail_cm_gain -0.13 1e-6 rail_dm_gain 0.0027 1e-6
        out_cm_offset -0.007 1e-6 vdda_sleep 0.70 1e-4 vdda_active 1.39 1e-4
        ldo_delay_ns 250.0 4e-3 ldo_tau_ns 20.0 1e-2 drain_tau_ns 15.0 1e-2
    } {
        check [near [dict get $params $name] $expected $tolerance] "known folder: $name [dict get $params $name], not $expected"
    }
    set settle [expr {10.0 * log(200.0)}]
    check [near [dict get $figures transistor_settle_ns] $settle 0.01] \
        "known folder: settling [dict get $figures transistor_settle_ns] ns, not [format %.2f $settle]"
    check [near [dict get $figures transistor_draw_psrr_db] [expr {20.0 * log10(4.03 / 0.0027 / [model_fit::section_magnitude $rail 1e6])}] 1e-4] \
        "known folder: draw rejection [dict get $figures transistor_draw_psrr_db] dB"
    check [near [dict get $figures transistor_bw_mhz] 24.0 1e-6] "known folder: transistor bandwidth [dict get $figures transistor_bw_mhz] MHz, not 24"
}

# missing or garbled simulation output
foreach file {model_ac.log closed_loop.txt rail.txt draw_rail.txt draw_closed_loop.txt wake.txt} {
    set folder $out_dir/missing
    make_folder $folder
    file delete $folder/$file
    must_fail {model_fit::fit_folder $folder $timing} "a folder without $file"

    set folder $out_dir/garbled
    make_folder $folder
    set lines [split [read_text $folder/$file] \n]
    set middle [expr {[llength $lines] / 2}]
    if {$file eq "model_ac.log"} {
        set lines [lreplace $lines end-1 end-1 "bw_hz = failed"]
    } else {
        set lines [lreplace $lines $middle $middle [regsub {^(\S+\s+)\S+} [lindex $lines $middle] {\1x}]]
    }
    write_text $folder/$file [join $lines \n]
    must_fail {model_fit::fit_folder $folder $timing} "a garbled $file"
}
set folder $out_dir/cut
make_folder $folder
set lines [split [read_text $folder/wake.txt] \n]
write_text $folder/wake.txt [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]
must_fail {model_fit::fit_folder $folder $timing} "a wake run cut at half its length"
set folder $out_dir/twice
make_folder $folder
write_text $folder/model_ac.log "[read_text $folder/model_ac.log]bw_hz = 2.5e7\n"
must_fail {model_fit::fit_folder $folder $timing} "a log that prints bw_hz twice"
set folder $out_dir/columns
make_folder $folder
write_text $folder/rail.txt [string map {"\n" " 0\n"} [read_text $folder/rail.txt]]
must_fail {model_fit::fit_folder $folder $timing} "a rail file with a column too many"
set folder $out_dir/resonant
make_folder $folder
set grid [decades 10e3 10e6 50]
write_columns $folder/rail.txt [lmap a [synthetic 0.0094 123e3 {{300e3 0.05} {2e6 0.05}} $grid] \
    b [synthetic -0.13 "" {} $grid] {concat $a $b}]
must_fail {model_fit::fit_folder $folder $timing} "a rail file with two sharp resonances"

# the bench exits non-zero when its simulation fails
set folder [file normalize $out_dir/bench]
file mkdir $folder
write_text $folder/header.spice ".param MC_MM_SWITCH=0\n.option seed=1\n.param vdd=1.8\n.param vref=0.9\n.param vmid=0.7\n"
write_text $folder/cells.spice "* umbra_core, extracted by Magic\n.subckt umbra_core a b\n.ends umbra_core\n"
set environment [dict create SIGNOFF_CORNER tt SIGNOFF_HEADER $folder/header.spice SIGNOFF_NETLIST $folder/cells.spice \
    SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 SIGNOFF_VREF 0.9 SIGNOFF_VMID 0.7 SIGNOFF_TEMP 27]
set saved [array get ::env]
array set ::env $environment
set status [catch {exec tclsh scripts/model_bench.tcl 2>@1} output]
array unset ::env
array set ::env $saved
check [expr {$status != 0 && [string match "*model: ngspice*" $output]}] "the bench on a broken netlist must exit non-zero"
set status [catch {exec env -u SIGNOFF_HEADER tclsh scripts/model_bench.tcl 2>@1} output]
check [expr {$status != 0}] "the bench without SIGNOFF_HEADER must exit non-zero"

# the model in Icarus: known transfer, then missing and garbled parameter files
set params [dict create vdd_nominal 1.8 vref_nominal 0.9 vdda_active 1.39 vdda_sleep 0.70 \
    ldo_delay_ns 250 ldo_tau_ns 20 drain_tau_ns 15 gain 4.0 pole_hz 20e6 damping [expr {sqrt(0.5)}] zero_hz 1e15 \
    ldo_gain 0.0094 ldo_pole_hz 2e6 ldo_damping 0.87 ldo_zero_hz 123e3 ldo_zero2_hz 1.33e6 rail_cm_gain -0.13 rail_dm_gain 0.0027 \
    out_cm_offset -0.007]
set folder [file normalize $out_dir/model]
file mkdir $folder
write_text $folder/known.params "# known transfer\n[model_fit::params_text $params]"
if {[catch {model_fit::run_model $root $folder $folder/known.params $timing} model]} {
    check 0 "known model: $model"
} else {
    check [near [dict get $model model_bw_hz] 20e6 5e-3] "known model: bandwidth [dict get $model model_bw_hz], not 20 MHz"
    check [near [dict get $model model_gain_db] [expr {20.0 * log10(4.0)}] 1e-4] "known model: gain [dict get $model model_gain_db] dB, not 12.04"
    check [near [dict get $model model_final_v] 0.4 1e-4] "known model: final value [dict get $model model_final_v], not 0.4 V"
    set expected [expr {20.0 * log10([model_fit::section_magnitude $params 1e6] / 0.0027 /
        [model_fit::section_magnitude $rail 1e6])}]
    check [expr {abs([dict get $model model_psrr_db] - $expected) < 0.1}] "known model: rejection [dict get $model model_psrr_db] dB, not [format %.2f $expected]"
}
must_fail {model_fit::run_model $root $folder $folder/absent.params $timing} "the model without its parameter file"
set text [read_text $folder/known.params]
foreach {name garbled} [list "a garbled number" [string map {"damping        0.7" "damping        0,7"} $text] \
        "a missing parameter" [regsub -line {^ldo_tau_ns .*$} $text ""] \
        "no second rail zero, as in the former format" [regsub -line {^ldo_zero2_hz .*$} $text ""] \
        "an unknown parameter" "${text}gain_trim 1.0\n" \
        "a parameter given twice" "${text}gain 4.0\n"] {
    write_text $folder/garbled.params $garbled
    must_fail {model_fit::run_model $root $folder $folder/garbled.params $timing} "the model with $name in its file"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
