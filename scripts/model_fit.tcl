package require math::linearalgebra

namespace eval model_fit {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # sweeps of the rational fit, a fixed count so that every run does the same work
    variable sweeps 40

    # worst error of an accepted rail fit, 0.17 dB
    variable rail_tolerance 0.02

    # A second rail zero that the data do not show is placed this many times above the
    # window's top, where it moves the transfer by 0.1 % at the top.
    variable far_zero_ratio 1000.0
}

proc model_fit::read_file {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    return [read_text $path]
}

# rows of numbers as ngspice's wrdata writes them, count columns each
proc model_fit::read_columns {path count} {
    variable number
    set text [model_fit::read_file $path]
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path line $line_number: [llength $fields] fields, not $count"
        }
        foreach field $fields {
            if {![regexp "^$number\$" $field] || ![string is double -strict $field]} {
                error "$path line $line_number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

# the named "name = value" figures of an ngspice log, each printed once
proc model_fit::read_figures {path names} {
    variable number
    set text [model_fit::read_file $path]
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} {
            error "$path: $name is printed [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![regexp "^$number\$" $value]} {
            error "$path: $name = $value is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# complex points {f re im} from rows whose first three columns are one wrdata vector
proc model_fit::response {rows {first_hz 0} {last_hz Inf}} {
    set points {}
    foreach row $rows {
        lassign $row frequency real imaginary
        if {$frequency >= $first_hz * 0.999 && $frequency <= $last_hz * 1.001} {
            lappend points [list $frequency $real $imaginary]
        }
    }
    if {[llength $points] < 4} {
        error "[llength $points] points between $first_hz and $last_hz Hz"
    }
    return $points
}

proc model_fit::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model_fit::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# (j w)^power
proc model_fit::jw_power {w power} {
    set magnitude [expr {$w ** $power}]
    switch [expr {$power % 4}] {
        0 {return [list $magnitude 0.0]}
        1 {return [list 0.0 $magnitude]}
        2 {return [list [expr {-$magnitude}] 0.0]}
        3 {return [list 0.0 [expr {-$magnitude}]]}
    }
}

# value of a polynomial with coefficients in rising powers at s = j w
proc model_fit::polynomial {coefficients w} {
    set sum {0.0 0.0}
    set power 0
    foreach coefficient $coefficients {
        lassign [jw_power $w $power] re im
        set sum [list [expr {[lindex $sum 0] + $coefficient * $re}] [expr {[lindex $sum 1] + $coefficient * $im}]]
        incr power
    }
    return $sum
}

# N(s) / D(s) with D(0) = 1, fitted to complex points by Sanathanan-Koerner
# sweeps of Levy's linear least squares. s is normalised to scale_hz.
proc model_fit::rational_fit {points zeros poles scale_hz} {
    variable sweeps
    set denominator [concat 1.0 [lrepeat $poles 0.0]]
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set matrix {}
        set rhs {}
        foreach point $points {
            lassign $point frequency real imaginary
            set w [expr {$frequency / $scale_hz}]
            set h [list $real $imaginary]
            lassign [polynomial $denominator $w] dr di
            set weight [expr {1.0 / hypot($dr, $di)}]
            set row_re {}
            set row_im {}
            for {set power 0} {$power <= $zeros} {incr power} {
                lassign [jw_power $w $power] re im
                lappend row_re [expr {$weight * $re}]
                lappend row_im [expr {$weight * $im}]
            }
            for {set power 1} {$power <= $poles} {incr power} {
                lassign [multiply $h [jw_power $w $power]] re im
                lappend row_re [expr {-$weight * $re}]
                lappend row_im [expr {-$weight * $im}]
            }
            lappend matrix $row_re $row_im
            lappend rhs [expr {$weight * $real}] [expr {$weight * $imaginary}]
        }
        set solution [::math::linearalgebra::leastSquaresSVD $matrix $rhs]
        foreach value $solution {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
                error "the fit diverged"
            }
        }
        set numerator [lrange $solution 0 $zeros]
        set denominator [concat 1.0 [lrange $solution [expr {$zeros + 1}] end]]
    }
    return [list $numerator $denominator]
}

# worst relative error of a fitted ratio over the points
proc model_fit::worst_error {points numerator denominator scale_hz} {
    set worst 0.0
    foreach point $points {
        lassign $point frequency real imaginary
        set w [expr {$frequency / $scale_hz}]
        lassign [divide [polynomial $numerator $w] [polynomial $denominator $w]] fr fi
        set deviation [expr {hypot($fr - $real, $fi - $imaginary) / hypot($real, $imaginary)}]
        set worst [expr {max($worst, $deviation)}]
    }
    return $worst
}

# closed-loop gain, natural frequency, damping and zero of a fit with two poles
proc model_fit::second_order {numerator denominator scale_hz} {
    lassign $denominator one a1 a2
    if {[llength $denominator] != 3 || $a2 <= 0 || $a1 <= 0} {
        error "the fitted poles are not a stable pair (a1 $a1, a2 $a2)"
    }
    set gain [lindex $numerator 0]
    if {$gain <= 0} {
        error "the fitted gain $gain is not positive"
    }
    set result [dict create gain $gain \
        pole_hz [expr {$scale_hz / sqrt($a2)}] \
        damping [expr {$a1 / (2.0 * sqrt($a2))}]]
    if {[llength $numerator] > 1} {
        set b1 [lindex $numerator 1]
        if {$b1 == 0} {
            error "the fitted zero is at infinity"
        }
        dict set result zero_hz [expr {$scale_hz * $gain / $b1}]
    }
    return $result
}

# the two pole frequencies, in rising order, of a real pair
proc model_fit::real_poles {pole_hz damping} {
    if {$damping < 1} {
        return {}
    }
    set root [expr {sqrt($damping * $damping - 1.0)}]
    return [list [expr {$pole_hz * ($damping - $root)}] [expr {$pole_hz * ($damping + $root)}]]
}

# value of a fitted section gain (1 + s/wz)(1 + s/wz2) / (1 + 2 zeta s/wn + s^2/wn^2)
# at one frequency, either zero left out when its key is absent
proc model_fit::section_value {parameters frequency} {
    set value [list [dict get $parameters gain] 0.0]
    foreach name {zero_hz zero2_hz} {
        if {[dict exists $parameters $name]} {
            set value [multiply $value [list 1.0 [expr {$frequency / [dict get $parameters $name]}]]]
        }
    }
    set x [expr {$frequency / [dict get $parameters pole_hz]}]
    return [divide $value [list [expr {1.0 - $x * $x}] [expr {2.0 * [dict get $parameters damping] * $x}]]]
}

proc model_fit::section_magnitude {parameters frequency} {
    lassign [section_value $parameters $frequency] re im
    return [expr {hypot($re, $im)}]
}

# worst relative error of a section over the points
proc model_fit::section_error {points parameters} {
    set worst 0.0
    foreach point $points {
        lassign $point frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "the response is zero at $frequency Hz"
        }
        lassign [section_value $parameters $frequency] fr fi
        set worst [expr {max($worst, hypot($fr - $real, $fi - $imaginary) / $magnitude)}]
    }
    return $worst
}

# gain, zeros and pole pair of a rail fit with one or two zeros and one or two poles.
# A single pole becomes a double pole with the second zero on it, so that the two
# cancel exactly. A single zero gets its partner far above the window.
proc model_fit::rail_section {numerator denominator scale_hz top_hz} {
    variable far_zero_ratio
    set gain [lindex $numerator 0]
    if {$gain <= 0} {
        error "gain $gain is not positive"
    }
    set section [dict create gain $gain]

    # zeros, the lower first, negative in the right half-plane
    if {[llength $numerator] == 2} {
        set b1 [lindex $numerator 1]
        if {$b1 == 0} {
            error "the zero is at infinity"
        }
        dict set section zero_hz [expr {$scale_hz * $gain / $b1}]
    } else {
        lassign $numerator b0 b1 b2
        set discriminant [expr {$b1 * $b1 - 4.0 * $b0 * $b2}]
        if {$b2 == 0 || $discriminant < 0} {
            error "the zeros are not a real pair"
        }
        set q [expr {-0.5 * ($b1 + ($b1 < 0 ? -1.0 : 1.0) * sqrt($discriminant))}]
        set low [expr {-$scale_hz * $q / $b2}]
        set high [expr {-$scale_hz * $b0 / $q}]
        if {abs($low) > abs($high)} {
            lassign [list $high $low] low high
        }
        dict set section zero_hz $low
        dict set section zero2_hz $high
    }

    # poles
    if {[llength $denominator] == 2} {
        set a1 [lindex $denominator 1]
        if {$a1 <= 0} {
            error "the pole is not stable (a1 $a1)"
        }
        dict set section pole_hz [expr {$scale_hz / $a1}]
        dict set section damping 1.0
        if {![dict exists $section zero2_hz]} {
            dict set section zero2_hz [dict get $section pole_hz]
        }
    } else {
        lassign $denominator one a1 a2
        if {$a1 <= 0 || $a2 <= 0} {
            error "the poles are not a stable pair (a1 $a1, a2 $a2)"
        }
        dict set section pole_hz [expr {$scale_hz / sqrt($a2)}]
        dict set section damping [expr {$a1 / (2.0 * sqrt($a2))}]
    }
    if {![dict exists $section zero2_hz]} {
        dict set section zero2_hz [expr {$far_zero_ratio * $top_hz}]
    }
    return $section
}

# The rail is fitted with one zero and one pole, then one zero and two poles, then two
# of each, and the first fit that is stable, has real zeros and follows the points within
# the tolerance is kept, so that no pole or zero is fitted that the data do not show.
proc model_fit::rail_fit {points scale_hz top_hz} {
    variable rail_tolerance
    set tried {}
    foreach {zeros poles} {1 1 1 2 2 2} {
        set order "$zeros zero[expr {$zeros > 1 ? "s" : ""}] and $poles pole[expr {$poles > 1 ? "s" : ""}]"
        if {[catch {
            lassign [rational_fit $points $zeros $poles $scale_hz] numerator denominator
            set section [rail_section $numerator $denominator $scale_hz $top_hz]
            set deviation [section_error $points $section]
        } message]} {
            lappend tried "$order: $message"
            continue
        }
        if {$deviation <= $rail_tolerance} {
            return [dict merge $section [dict create zeros $zeros poles $poles error $deviation]]
        }
        lappend tried [format "%s: %.1f %%" $order [expr {100.0 * $deviation}]]
    }
    error "the rail transfer follows no fit within [expr {100.0 * $rail_tolerance}] % ([join $tried {; }])"
}

# -3 dB frequency of the fitted transfer against its gain at reference_hz, by
# a fixed count of bisections between reference_hz and 100 times the pole
proc model_fit::fitted_bandwidth {parameters reference_hz} {
    set target [expr {[section_magnitude $parameters $reference_hz] / sqrt(2.0)}]
    set low $reference_hz
    set high [expr {100.0 * [dict get $parameters pole_hz]}]
    if {[section_magnitude $parameters $high] >= $target} {
        error "the fitted transfer does not fall 3 dB below [format %.3g $high] Hz"
    }
    # the first fall: step up in tenths of a decade to the first point below
    set step [expr {10 ** 0.1}]
    set frequency $low
    while {[section_magnitude $parameters $frequency] >= $target} {
        set low $frequency
        set frequency [expr {$frequency * $step}]
    }
    set high $frequency
    for {set bisection 0} {$bisection < 40} {incr bisection} {
        set middle [expr {sqrt($low * $high)}]
        if {[section_magnitude $parameters $middle] >= $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# value of a complex response at one of its frequencies, as a signed magnitude
# with the sign of its real part
proc model_fit::signed_magnitude {points frequency} {
    foreach point $points {
        lassign $point at real imaginary
        if {abs($at / $frequency - 1.0) < 1e-6} {
            set magnitude [expr {hypot($real, $imaginary)}]
            return [expr {$real < 0 ? -$magnitude : $magnitude}]
        }
    }
    error "no point at $frequency Hz"
}

# time at which a sampled waveform first crosses level in the given direction after start
proc model_fit::crossing {times values level direction start} {
    set previous_time ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$previous_time ne ""} {
            set below_before [expr {$previous_value < $level}]
            set below_now [expr {$value < $level}]
            if {($direction eq "rise" && $below_before && !$below_now) || ($direction eq "fall" && !$below_before && $below_now)} {
                return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $direction through $level after $start s"
}

# mean of a waveform over a window, trapezoidal on its own time points
proc model_fit::window_mean {times values start stop} {
    set area 0.0
    set span 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            if {$previous_time ne ""} {
                set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
                set span [expr {$span + $time - $previous_time}]
            }
            set previous_time $time
            set previous_value $value
        }
    }
    if {$span < 0.5 * ($stop - $start)} {
        error "the waveform does not cover $start to $stop s"
    }
    return [expr {$area / $span}]
}

# last exit from a band of relative width around final, between start and stop
proc model_fit::last_exit {times values final width start stop} {
    set exit $start
    foreach time $times value $values {
        if {$time > $start && $time < $stop && abs($value - $final) > $width * abs($final)} {
            set exit $time
        }
    }
    return $exit
}

# every parameter and figure of one run folder of the model bench
proc model_fit::fit_folder {folder timing} {
    dict with timing {}
    set ns 1e-9
    set figures [read_figures $folder/model_ac.log {out_cm_v gain_db bw_hz}]
    set transistor_bw_hz [dict get $figures bw_hz]

    # closed loop up to the transistors' bandwidth: two poles and a zero
    set points [response [read_columns $folder/closed_loop.txt 3] $reference_hz $transistor_bw_hz]
    lassign [rational_fit $points 1 2 $transistor_bw_hz] numerator denominator
    set closed_loop [second_order $numerator $denominator $transistor_bw_hz]
    set closed_loop_error [worst_error $points $numerator $denominator $transistor_bw_hz]
    if {![dict exists $closed_loop zero_hz]} {
        error "the closed-loop fit has no zero"
    }

    # LDO from the supply pin to vdda, 10 kHz to 3 MHz around the ripple
    set rail_top_hz 3e6
    set rail_rows [read_columns $folder/rail.txt 6]
    set points [response $rail_rows 10e3 $rail_top_hz]
    set ldo [rail_fit $points $ripple_hz $rail_top_hz]
    set ldo_error [dict get $ldo error]
    set rail_cm [signed_magnitude [response [lmap row $rail_rows {lrange $row 3 5}]] $ripple_hz]

    # conversion of a vdda ripple to a differential output, on the mismatch draw
    set draw_rows [read_columns $folder/draw_rail.txt 6]
    set rail_dm [signed_magnitude [response $draw_rows] $ripple_hz]
    set supply_dm [expr {abs([signed_magnitude [response [lmap row $draw_rows {lrange $row 3 5}]] $ripple_hz])}]
    set draw_gain [expr {abs([signed_magnitude [response [read_columns $folder/draw_closed_loop.txt 3]] $ripple_hz])}]
    if {$supply_dm == 0} {
        error "the draw shows no differential ripple"
    }

    # wake: rail start and drain, settled output and its last exit from the 0.5 % band
    set wake_rows [read_columns $folder/wake.txt 4]
    set times [lmap row $wake_rows {lindex $row 0}]
    set out [lmap row $wake_rows {lindex $row 1}]
    set rail [lmap row $wake_rows {lindex $row 3}]
    # the sleeping level is taken after the drain, because the operating point that
    # starts the run leaves the floating rail wherever the leakage puts it
    set vdda_sleep [window_mean $times $rail [expr {($stop_ns - 100) * $ns}] [expr {$stop_ns * $ns}]]
    set vdda_active [window_mean $times $rail [expr {($sleep_ns - 200) * $ns}] [expr {$sleep_ns * $ns}]]
    set swing [expr {$vdda_active - $vdda_sleep}]
    if {$swing < 0.5} {
        error "vdda rises by [format %.3f $swing] V only"
    }
    set start [expr {$ldo_on_ns * $ns}]
    set rise_10 [crossing $times $rail [expr {$vdda_sleep + 0.1 * $swing}] rise $start]
    set rise_90 [crossing $times $rail [expr {$vdda_sleep + 0.9 * $swing}] rise $start]
    set ldo_tau_ns [expr {($rise_90 - $rise_10) / log(9.0) / $ns}]
    set ldo_delay_ns [expr {($rise_10 - $start) / $ns - $ldo_tau_ns * log(10.0 / 9.0)}]
    set drained [crossing $times $rail [expr {$vdda_sleep + exp(-1.0) * $swing}] fall [expr {$sleep_ns * $ns}]]
    set drain_tau_ns [expr {$drained / $ns - $sleep_ns}]
    set final_v [window_mean $times $out [expr {($sleep_ns - 200) * $ns}] [expr {$sleep_ns * $ns}]]
    set exit [last_exit $times $out $final_v 0.005 [expr {$release_ns * $ns}] [expr {$sleep_ns * $ns}]]

    set params [dict create \
        vdd_nominal $vdd vref_nominal $vref vdda_active $vdda_active vdda_sleep $vdda_sleep \
        ldo_delay_ns $ldo_delay_ns ldo_tau_ns $ldo_tau_ns drain_tau_ns $drain_tau_ns \
        gain [dict get $closed_loop gain] pole_hz [dict get $closed_loop pole_hz] \
        damping [dict get $closed_loop damping] zero_hz [dict get $closed_loop zero_hz] \
        ldo_gain [dict get $ldo gain] ldo_pole_hz [dict get $ldo pole_hz] \
        ldo_damping [dict get $ldo damping] ldo_zero_hz [dict get $ldo zero_hz] \
        ldo_zero2_hz [dict get $ldo zero2_hz] \
        rail_cm_gain $rail_cm rail_dm_gain $rail_dm out_cm_offset [dict get $figures out_cm_v]]
    set shown [dict create \
        transistor_gain_db [dict get $figures gain_db] \
        transistor_bw_mhz [expr {$transistor_bw_hz / 1e6}] \
        transistor_final_v $final_v \
        transistor_settle_ns [expr {$exit / $ns - $release_ns}] \
        transistor_draw_psrr_db [expr {20.0 * log10($draw_gain / $supply_dm)}] \
        fit_gain [dict get $closed_loop gain] \
        fit_pole_mhz [expr {[dict get $closed_loop pole_hz] / 1e6}] \
        fit_damping [dict get $closed_loop damping] \
        fit_zero_mhz [expr {[dict get $closed_loop zero_hz] / 1e6}] \
        fit_error_pct [expr {100.0 * $closed_loop_error}] \
        fit_bw_mhz [expr {[fitted_bandwidth $closed_loop $reference_hz] / 1e6}] \
        fit_ldo_zeros [dict get $ldo zeros] \
        fit_ldo_poles [dict get $ldo poles] \
        fit_ldo_gain [dict get $ldo gain] \
        fit_ldo_zero_khz [expr {[dict get $ldo zero_hz] / 1e3}] \
        fit_ldo_zero2_mhz [expr {[dict get $ldo zero2_hz] / 1e6}] \
        fit_ldo_pole_mhz [expr {[dict get $ldo pole_hz] / 1e6}] \
        fit_ldo_damping [dict get $ldo damping] \
        fit_ldo_error_pct [expr {100.0 * $ldo_error}] \
        fit_rail_cm_gain $rail_cm \
        fit_rail_dm_gain $rail_dm \
        fit_out_cm_mv [expr {1e3 * [dict get $figures out_cm_v]}] \
        fit_vdda_active_v $vdda_active \
        fit_vdda_sleep_v $vdda_sleep \
        fit_ldo_delay_ns $ldo_delay_ns \
        fit_ldo_tau_ns $ldo_tau_ns \
        fit_drain_tau_ns $drain_tau_ns]
    return [dict create params $params figures $shown]
}

# the parameter file's lines, in the model's order
proc model_fit::params_text {params} {
    set text ""
    dict for {name value} $params {
        if {![string is double -strict $value] || $value != $value} {
            error "$name = $value is not a number"
        }
        append text [format "%-14s %.8g\n" $name $value]
    }
    return $text
}

# benches/model.sv on a parameter file; the model's figures, or an error
proc model_fit::run_model {root folder params timing} {
    dict with timing {}
    set image $folder/model_bench.vvp
    set log $folder/model_bench.log
    if {[catch {exec iverilog -g2012 -o $image -P model_bench.PARAMS="[file normalize $params]" \
            $root/model/umbra_drive_model.sv $root/benches/model.sv 2>@1} message]} {
        error "iverilog: $message"
    }
    set status [catch {exec vvp -n $image +vdd=$vdd +vref=$vref +vmid=$vmid +ldo_on_ns=$ldo_on_ns \
            +release_ns=$release_ns +sleep_ns=$sleep_ns +footer_off_ns=$footer_off_ns 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status || [regexp {(?n)^(FATAL|ERROR|Error)} $output]} {
        error "the model bench failed, see [file normalize $log]"
    }
    set model [dict create]
    foreach name {model_final_v model_settle_ns model_gain_db model_bw_hz model_gain_1mhz model_psrr_db} {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $output]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "the model bench printed no single $name, see [file normalize $log]"
        }
        dict set model $name [lindex $found 1]
    }
    return $model
}
