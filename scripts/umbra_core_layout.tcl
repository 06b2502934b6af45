source scripts/umbra_core_table.tcl

set output build/layout

# pitches and widths in um
set bus_width 0.4
set bus_pitch 0.9
set trunk_width 0.6
set trunk_pitch 1.0
set island_gap 1.2
set strip_break 0.69
set plate_gap 3.0
set plate_clearance 1.0

# The kit generator draws the diffusion centre below the cell origin by the first offset,
# and the gate pads between the other two beyond the gate side of the diffusion.
set generator {n {0.155 0.16 0.39} p {0.18 0.205 0.435}}

foreach record $devices {
    set device([lindex $record 0]) [lrange $record 1 end]
}
lassign $switch switch_name
set device($switch_name) [lrange $switch 1 end]
foreach record $capacitors {
    set capacitor([lindex $record 0]) [lrange $record 1 end]
}

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# stacked vias with landing pads
proc via {x y from to} {
    set layers {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    set sizes {0.26 0.28 0.32}
    set pads {0.32 0.38 0.38}
    for {set level [expr {$from - 1}]} {$level < $to - 1} {incr level} {
        pad [lindex $layers $level] $x $y [lindex $pads $level]
        pad [lindex $layers [expr {$level + 1}]] $x $y [lindex $pads $level]
        pad [lindex $cuts $level] $x $y [lindex $sizes $level]
    }
}

# kit cells, one per parameter set
proc device_cell {gencell args} {
    global cells
    set key [list $gencell {*}$args]
    if {![info exists cells($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$gencell scratch {*}$args
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $cells($key)
}

proc place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc units {name} {
    global device
    set fingers [lindex $device($name) 3]
    if {$fingers % 2 || $fingers < 2} {
        error "$name needs an even finger count, it has $fingers"
    }
    return [expr {$fingers / 2}]
}

# a unit, two kit fingers around a middle strip: name, finger width, length, middle net,
# outer net, gate
proc unit {name {role plain}} {
    global device
    lassign $device($name) kind w l fingers drain gate source
    set size [expr {round(double($w) / $fingers * 100) / 100.0}]
    if {$role eq "lower"} {
        return [list $name $size $l $source $drain $gate]
    }
    return [list $name $size $l $drain $source $gate]
}

# Each unit of a stacked device is turned round, with its drain on the outer strips, so that
# the unit stacked on it shares one of them.
proc piece {name} {
    global stack_of
    if {$name eq ""} {
        return {}
    }
    if {[dict exists $stack_of $name]} {
        return [list [unit $name lower] [unit [dict get $stack_of $name] upper]]
    }
    return [list [unit $name]]
}

proc mirror {pieces} {
    return [lreverse [lmap piece $pieces {lreverse $piece}]]
}

# ABBA order
proc interleave {count a b} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order [expr {$i % 4 == 0 || $i % 4 == 3 ? $a : $b}]
    }
    return $order
}

proc with_replica {part piece count} {
    return [linsert $part [expr {[llength $part] / 2}] {*}[lrepeat $count $piece]]
}

# units of one fold, the first folds taking any remainder
proc share {name fold count} {
    if {$name eq ""} {
        return 0
    }
    set total [units $name]
    return [expr {$total / $count + ($fold < $total % $count ? 1 : 0)}]
}

cellname rename (UNNAMED) umbra_core
load umbra_core
snap internal

# Groups of each row from the axis outward: the signal pair with its replica and the bias
# devices, then the diode pair and the cross pair, each with its replica.
set row_groups {
    2p {{MP2A MP2B} {MP2DA MP2DB} {MP2CA MP2CB}}
    2n {{MN2A MN2B} {MN2DA MN2DB} {MN2CA MN2CB}}
    1n {{MN1A MN1B MN1RS MBS} {MN1DA MN1DB MN1RD} {MN1CA MN1CB MN1RC}}
    1p {{MP1A MP1B MP1RS MBP} {MP1DA MP1DB MP1RD} {MP1CA MP1CB MP1RC}}
}
# The stage-1 pfets would make one row far longer than the others, so they are folded into
# two rows back to back, each with half of every device.
set folds {2p 1 2n 1 1n 1 1p 2}
set stack_of {MN1A MN1KA MN1B MN1KB MN1RS MN1RK MBS MBK}
set switch_row 1n.0

# Gate channels, outward from the row. Each stage's inputs lie between shields with both
# outputs to one side, so that each channel couples both inputs to both outputs alike.
# Successive rows of a stage exchange p and n, which evens out the stubs that cross the
# middle of a channel. Stage 1 has its outputs nearest the row and stage 2 farthest, the
# orders whose extractions matched best.
set gate_nets {1 {o1n o1p shield in1p vm in1n shield} 2 {shield o1p o1n shield outn outp}}
set outputs {1 {o1p o1n} 2 {outp outn}}
set exchanged {in1p in1n in1n in1p o1p o1n o1n o1p outp outn outn outp}
# Drain and source channels, outward to inward, with the internal nets of the stacks and the
# bias column nearest the row. Successive rows take the orders of their stage in turn. Stage 1
# exchanges its outputs from row to row, because the stubs of the outer one cross vm.
set drain_nets {1 {{o1p vm o1n} {o1n vm o1p}} 2 {{outn outp}}}
set inner_nets {vbn xb x1r x1p x1n}
set supply {n vssa p vcore}
set tap_net {n vss p vdda}
set side_of {o1p left in1p left outp left clamp left o1n right in1n right outn right vm right vbn right vcore both vssa both vss both vdda both}
set trunks(left) {o1p vcore outp vssa in1p vss clamp vdda}
set trunks(right) {o1n vcore outn vssa in1n vss vm vbn vdda}
# Buses of these one-sided nets run as far beyond the other side's trunks, because they lie
# beside the inputs and would otherwise couple more to one of them.
set balanced {clamp vm vbn}
# the buses of the two cascode nodes run equally far
set equal_spans {x1n x1p}

# every device of the table drawn once
set drawn [list $switch_name]
foreach {key groups} $row_groups {
    foreach group $groups {
        lappend drawn {*}[lsearch -all -inline -not $group {}]
    }
}
dict for {lower upper} $stack_of {
    lassign $device($lower) - - - - drain
    lassign $device($upper) - - - - - - source
    if {$drain ne $source} {
        error "$upper does not sit on the drain of $lower"
    }
    if {[units $lower] != [units $upper]} {
        error "$lower and $upper need one finger count to be drawn stacked"
    }
    lappend drawn $upper
}
foreach name [array names device] {
    if {[llength [lsearch -all $drawn $name]] != 1} {
        error "$name is not placed exactly once"
    }
}

# Units of each row. Replica units go in the middle of each mirrored part of the pair they
# copy, and the bias devices beside the axis. An odd unit goes on the axis in the signal
# group, and at a diode-cross boundary in the others (left for the diode replica, right for
# the cross one), so that the two mirror each other and the row keeps its axis.
set rows {}
foreach {key groups} $row_groups {
    set kind [string index $key 1]
    set count [dict get $folds $key]
    for {set fold 0} {$fold < $count} {incr fold} {
        set outer_left {}
        set outer_right {}
        foreach group $groups index [lsearch -all $groups *] {
            lassign $group a b replica bias
            if {[units $a] != [units $b] || [units $a] % (2 * $count)} {
                error "$a and $b need one finger count, a multiple of [expr {4 * $count}]"
            }
            set half [expr {[units $a] / $count}]
            set replica_units [share $replica $fold $count]
            set pairs [expr {$replica_units / 2}]
            set spare [expr {$replica_units % 2}]
            set bias_units [share $bias $fold $count]
            if {$index == 0} {
                set order [interleave [expr {2 * $half}] $a $b]
                set left [lmap name [lrange $order 0 [expr {$half - 1}]] {piece $name}]
                set left [with_replica $left [piece $replica] $pairs]
                lappend left {*}[lrepeat [expr {$bias_units / 2}] [piece $bias]]
                set middle [concat [lrepeat $spare [piece $replica]] [lrepeat [expr {$bias_units % 2}] [piece $bias]]]
                set centre [concat $left $middle [mirror $left]]
                continue
            }
            set left [with_replica [lmap name [interleave $half $a $b] {piece $name}] [piece $replica] $pairs]
            set right [mirror $left]
            if {$spare && $index % 2} {
                set left [linsert $left 0 [piece $replica]]
            } elseif {$spare} {
                set right [linsert $right 0 [lreverse [piece $replica]]]
            }
            set outer_left [concat $left $outer_left]
            set outer_right [concat $outer_right $right]
        }
        set sequence [concat {*}$outer_left {*}$centre {*}$outer_right]
        set source [dict get $supply $kind]
        set first [lreplace [lindex $sequence 0] 0 0 dummy]
        set last [lreplace [lindex $sequence end] 0 0 dummy]
        set first [lreplace $first 3 5 $source $source $source]
        set last [lreplace $last 3 5 $source $source $source]
        set row $key.$fold
        set units_of($row) [concat [list $first] $sequence [list $last]]
        lappend rows $row
    }
}

# Positions along a row, centred on the axis. Units of one finger width share an outer strip
# where both put the same net on it. Elsewhere the diffusion is broken, because the two
# cells' contact arrays do not line up where the width changes.
proc arrange {row} {
    global units_of strip_break positions_of shared_of reach_of
    set positions {}
    set shared {}
    set x 0.0
    set previous {}
    foreach unit $units_of($row) {
        lassign $unit name w l middle outer
        set pitch [expr {$l + 0.29}]
        if {$previous ne ""} {
            lassign $previous - before_w before_l - before_outer
            set joined [expr {abs($w - $before_w) < 0.001 && $outer eq $before_outer}]
            lappend shared $joined
            set x [expr {$x + $before_l + 0.29 + $pitch + ($joined ? 0.0 : $strip_break)}]
        }
        lappend positions $x
        set previous $unit
    }
    set first_pitch [expr {[lindex $units_of($row) 0 2] + 0.29}]
    set last_pitch [expr {[lindex $previous 2] + 0.29}]
    set shift [expr {-($x + $last_pitch - $first_pitch) / 2.0}]
    set positions_of($row) [lmap x $positions {expr {$x + $shift}}]
    set shared_of($row) $shared
    set reach_of($row) [expr {$x + $shift + $last_pitch + 0.145}]
}

# A unit whose gate is on an outer strip at a diffusion end is tied to it beside the row,
# as the dummies are, and needs no gate bus.
proc tie_side {row index} {
    global units_of shared_of
    lassign [lindex $units_of($row) $index] name w l middle outer gate
    if {$gate ne $outer} {
        return ""
    }
    set last [expr {[llength $units_of($row)] - 1}]
    if {$index == 0 || ![lindex $shared_of($row) [expr {$index - 1}]]} {
        return left
    }
    if {$index == $last || ![lindex $shared_of($row) $index]} {
        return right
    }
    return ""
}

# channel nets of each row
foreach row $rows {
    arrange $row
    lassign [split $row .] key
    set stage [string index $key 0]
    set kind [string index $key 1]
    set source [dict get $supply $kind]
    set strip_nets {}
    set gates {}
    foreach unit $units_of($row) index [lsearch -all $units_of($row) *] {
        lassign $unit name w l middle outer gate
        lappend strip_nets $middle $outer
        if {[tie_side $row $index] eq ""} {
            lappend gates $gate
        }
    }
    if {$row eq $switch_row} {
        lassign $device($switch_name) - - - - drain gate source_net
        lappend strip_nets $drain $source_net
        lappend gates $gate
    }
    set strip_nets [lsort -unique $strip_nets]
    set gates [lsort -unique $gates]

    # The outputs lie between two source buses, so that both see the supplies alike and the
    # drain channels of the two stages, which face each other across the substrate tap, are
    # shielded from one another.
    set position [incr rows_of_stage($stage)]
    set orders [dict get $drain_nets $stage]
    set sd [list $source]
    foreach net [lindex $orders [expr {($position - 1) % [llength $orders]}]] {
        if {$net in $strip_nets} {
            lappend sd $net
        }
    }
    lappend sd $source
    foreach net [concat $inner_nets [lsort $strip_nets]] {
        if {$net in $strip_nets && $net ni $sd} {
            lappend sd $net
        }
    }
    set sd_nets($row) $sd

    set channel [lmap net [dict get $gate_nets $stage] {expr {$net eq "shield" ? $source : $net}}]
    if {$position % 2 == 0} {
        set channel [lmap net $channel {expr {[dict exists $exchanged $net] ? [dict get $exchanged $net] : $net}}]
    }
    # clamp sits between two vm buses, which keep it off the inputs
    if {$row eq $switch_row} {
        set middle [lsearch $channel vm]
        set channel [lreplace $channel $middle $middle vm clamp vm]
    }
    # Any other gate net (vbn of the cascodes) goes on the row side of the outputs behind a
    # source shield. The stubs of both outputs then cross it alike and neither output runs
    # beside it, where the inner one would take more of it than the outer.
    set extra [lmap net $gates {expr {$net in $channel ? [continue] : $net}}]
    if {$extra ne ""} {
        set at [tcl::mathfunc::min {*}[lmap net [dict get $outputs $stage] {lsearch $channel $net}]]
        set channel [linsert $channel $at {*}$extra $source]
    }
    set gate_list($row) $channel
}

# one transistor row, edge being the gate side of its diffusion
proc draw_row {row edge direction sd_y gate_y} {
    global units_of positions_of reach_of device generator supply switch_name switch_row island_gap bus_stubs
    lassign [split $row .] key
    set stage [string index $key 0]
    set kind [string index $key 1]
    lassign [dict get $generator $kind] offset pad_low pad_high
    set source_net [dict get $supply $kind]
    set d $direction
    set orient [expr {$d > 0 ? 0 : "v"}]
    set right_edge $reach_of($row)

    # cells, gate bars and ties; strips outside, keyed by position
    set strips {}
    set gate_points {}
    foreach unit $units_of($row) position $positions_of($row) index [lsearch -all $units_of($row) *] {
        lassign $unit name w l middle outer gate
        set pitch [expr {$l + 0.29}]
        set cell [device_cell sky130_fd_pr__${kind}fet_01v8_lvt w $w l $l nf 2 guard 0 topc 1 botc 0]
        set label [expr {$name eq "dummy" ? "dummy_${stage}${kind}" : $name}]
        place $cell ${label}_$index $position [expr {$edge - $d * ($w / 2.0 - $offset)}] $orient

        set half [expr {max($l / 2.0 - 0.02, 0.145)}]
        set bar_left [expr {$position - $pitch / 2.0 - $half}]
        set bar_right [expr {$position + $pitch / 2.0 + $half}]
        set tie [tie_side $row $index]
        if {$tie ne ""} {
            set outer_x [expr {$tie eq "left" ? $position - $pitch : $position + $pitch}]
            set bar_left [expr {min($bar_left, $outer_x - 0.115)}]
            set bar_right [expr {max($bar_right, $outer_x + 0.115)}]
            rect metal1 [expr {$outer_x - 0.115}] [expr {$edge - $d * 0.1}] [expr {$outer_x + 0.115}] [expr {$edge + $d * $pad_high}]
        } else {
            lappend gate_points [list $position $gate]
        }
        rect metal1 $bar_left [expr {$edge + $d * $pad_low}] $bar_right [expr {$edge + $d * $pad_high}]
        dict set strips [format %.3f [expr {$position - $pitch}]] $outer
        dict set strips [format %.3f $position] $middle
        dict set strips [format %.3f [expr {$position + $pitch}]] $outer
    }

    # stage 1 short, split in two
    if {$row eq $switch_row} {
        lassign $device($switch_name) k w l fingers drain gate source
        if {$fingers != 2} {
            error "$switch_name is drawn as two halves and needs 2 fingers"
        }
        set w [expr {round($w / 2.0 * 100) / 100.0}]
        set cell [device_cell sky130_fd_pr__nfet_01v8_lvt w $w l $l nf 1 guard 0 topc 1 botc 0]
        set reach [expr {$right_edge + $island_gap + 0.365}]
        set origin_y [expr {$edge - $d * ($w / 2.0 - $offset)}]
        place $cell ${switch_name}_left [expr {-$reach}] $origin_y $orient
        place $cell ${switch_name}_right $reach $origin_y $orient
        set half [expr {($l + 0.29) / 2.0}]
        dict set strips [format %.3f [expr {-$reach - $half}]] $source
        dict set strips [format %.3f [expr {-$reach + $half}]] $drain
        dict set strips [format %.3f [expr {$reach - $half}]] $drain
        dict set strips [format %.3f [expr {$reach + $half}]] $source
        lappend gate_points [list [expr {-$reach}] $gate] [list $reach $gate]
        set right_edge [expr {$reach + 0.365}]
    }

    # strips and gates to their buses
    dict for {x net} $strips {
        set y [bus_y $sd_y $net $edge]
        rect metal1 [expr {$x - 0.115}] [expr {$y - $d * 0.16}] [expr {$x + 0.115}] $edge
        via $x $y 1 2
        dict lappend bus_stubs [format %.3f $y] $x
    }
    foreach point $gate_points {
        lassign $point x net
        set y [bus_y $gate_y $net $edge]
        rect metal1 [expr {$x - 0.13}] [expr {$edge + $d * $pad_low}] [expr {$x + 0.13}] $y
        via $x $y 1 2
        dict lappend bus_stubs [format %.3f $y] $x
    }
    return $right_edge
}

# the bus of a net nearest the row, where a channel holds two
proc bus_y {buses net edge} {
    set nearest {}
    foreach {name y} $buses {
        if {$name eq $net && ($nearest eq "" || abs($y - $edge) < abs($nearest - $edge))} {
            set nearest $y
        }
    }
    if {$nearest eq ""} {
        error "no $net bus beside the row at $edge um"
    }
    return $nearest
}

proc tap {kind y half_width} {
    set left [expr {-$half_width}]
    if {$kind eq "n"} {
        rect psubdiff $left [expr {$y - 0.3}] $half_width [expr {$y + 0.3}]
        rect psubdiffcont [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$half_width - 0.3}] [expr {$y + 0.085}]
    } else {
        rect nsubdiff $left [expr {$y - 0.3}] $half_width [expr {$y + 0.3}]
        rect nsubdiffcont [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$half_width - 0.3}] [expr {$y + 0.085}]
    }
    rect locali [expr {$left + 0.2}] [expr {$y - 0.17}] [expr {$half_width - 0.2}] [expr {$y + 0.17}]
    rect viali [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$half_width - 0.3}] [expr {$y + 0.085}]
}

proc tallest {row} {
    global units_of
    return [tcl::mathfunc::max {*}[lmap unit $units_of($row) {lindex $unit 1}]]
}

# The stack from the bottom: stage 2 pfets facing stage 2 nfets, the substrate tap, stage 1
# nfets facing the first fold of the stage 1 pfets, and further folds back to back. Rows
# that face each other keep separate gate channels, because their units do not line up.
# Both stage 1 rows have a tap of their own on either side, and so do the folds, because
# their deep drain channels would leave diffusion more than 15 um from a tap.
set stack [list {tap p}]
for {set fold [expr {[dict get $folds 2p] - 1}]} {$fold >= 0} {incr fold -1} {
    lappend stack [list row 2p.$fold [expr {$fold % 2 ? -1 : 1}]]
    if {$fold % 2} {
        lappend stack {tap p}
    }
}
if {[dict get $folds 2n] != 1 || [dict get $folds 1n] != 1} {
    error "only the outer pfet rows can be folded"
}
lappend stack {row 2n.0 -1} {tap n} {row 1n.0 1} {tap n} {tap p}
for {set fold 0} {$fold < [dict get $folds 1p]} {incr fold} {
    if {$fold % 2} {
        lappend stack {tap p}
    }
    lappend stack [list row 1p.$fold [expr {$fold % 2 ? 1 : -1}]]
}
lappend stack {tap p}

# buses from the bottom up, after what lies below
proc lay {nets} {
    global bus_pitch below below_y
    set buses {}
    foreach net $nets {
        set below_y [expr {$below_y + ($below eq "tap" ? 1.0 : $bus_pitch)}]
        set below channel
        lappend buses $net $below_y
    }
    return $buses
}

set channels {}
set bus_stubs {}
set taps {}
set widest 0.0
set below start
set below_y 0.5
foreach item $stack {
    lassign $item what row d
    if {$what eq "tap"} {
        # a substrate tap beside an n-well tap keeps clear of the well around it
        set gap [expr {$below eq "tap" ? 2.0 : 1.0}]
        set below_y [expr {$below eq "start" ? $below_y : $below_y + $gap}]
        lappend taps [list $row $below_y]
        set below tap
        continue
    }
    set kind [string index $row 1]
    lassign [dict get $generator $kind] offset pad_low pad_high
    if {$d > 0} {
        set sd_y [lay $sd_nets($row)]
        set edge [expr {$below_y + 0.93 + [tallest $row]}]
        set below_y [expr {$edge + $pad_high + 0.65 - $bus_pitch}]
        set below channel
        set gate_y [lay $gate_list($row)]
    } else {
        set gate_y [lay [lreverse $gate_list($row)]]
        set edge [expr {$below_y + 0.65 + $pad_high}]
        set below_y [expr {$edge + [tallest $row] + 0.93 - $bus_pitch}]
        set below channel
        set sd_y [lay [lreverse $sd_nets($row)]]
    }
    set reach [draw_row $row $edge $d $sd_y $gate_y]
    set widest [expr {max($widest, $reach)}]
    lappend channels [list $sd_y $reach] [list $gate_y $reach]
    set edge_of($row) $edge
    set direction_of($row) $d
    set sd_of($row) $sd_y
}
set stack_top [expr {$below_y + 0.3}]

# taps and n-wells
foreach entry $taps {
    tap {*}$entry $widest
}
set pad_high [lindex [dict get $generator p] 2]
set well_low [expr {[lindex $taps 0 1] - 0.8}]
set well_high [tcl::mathfunc::max {*}[lmap row [array names edge_of 2p.*] {
    expr {$edge_of($row) + ($direction_of($row) > 0 ? $pad_high : [tallest $row]) + 0.3}
}]]
rect nwell [expr {-$widest - 0.6}] $well_low [expr {$widest + 0.6}] $well_high
set well_low [tcl::mathfunc::min {*}[lmap row [array names edge_of 1p.*] {
    expr {$edge_of($row) - ($direction_of($row) < 0 ? $pad_high : [tallest $row]) - 0.3}
}] {*}[lmap entry $taps {
    lassign $entry kind y
    expr {$kind eq "p" && $y > $edge_of(1n.0) ? $y - 0.8 : [continue]}
}]]
set well_high [expr {[lindex $taps end 1] + 0.8}]
rect nwell [expr {-$widest - 0.6}] $well_low [expr {$widest + 0.6}] $well_high

# Nearest distance from the edges of a Cd1 half's bottom plate, which reaches 0.2 um beyond
# its top plate, to a bus of either other pair.
proc clearance {y name} {
    global capacitor channels exchanged bus_width
    lassign $capacitor($name) w l top bottom
    set own [list $bottom [dict get $exchanged $bottom]]
    set nearest 1e9
    foreach entry $channels {
        foreach {net bus} [lindex $entry 0] {
            if {![dict exists $exchanged $net] || $net in $own} {
                continue
            }
            foreach edge [list [expr {$y - $l / 2.0 - 0.2}] [expr {$y + $l / 2.0 + 0.2}]] {
                set nearest [expr {min($nearest, abs($bus - $edge) - $bus_width / 2.0)}]
            }
        }
    }
    return $nearest
}

# Cd1 halves, mirrored about the axis
# The generator clamps a MIM side to 2 to 30 um, so each call sets those limits to the
# table's size. The kit's rules allow both (capm.1 is 1 um, with no maximum).
# Its cell is w + 1.86 um wide, with the bottom-plate contacts in a column along one side.
lassign $capacitor(CD1A) w l
set cd_length $l
set reach [expr {($w + 1.86) / 2.0}]
set cd_cell [device_cell sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax $w lmax $l]
set sd_y $sd_of(1n.0)
set plate_y [expr {max($l / 2.0 + 0.5, min($stack_top / 2.0, $stack_top - $l / 2.0 - 0.5))}]
# A smaller plate moves towards the stage 1 drain buses, which its contacts land on, and
# the substrate tap beside them, which its straps run over.
set contacts [lmap name {CD1A CD1B} {dict get $sd_y [lindex $capacitor($name) 3]}]
lappend contacts [lindex [lsearch -inline -index 0 $taps n] 1]
set lowest [expr {max($l / 2.0 + 0.5, [tcl::mathfunc::max {*}$contacts] - $l / 2.0 + 1.0)}]
set highest [expr {[tcl::mathfunc::min {*}$contacts] + $l / 2.0 - 1.0}]
set plate_y [expr {min(max($plate_y, $lowest), $highest)}]

# The plates then move to the nearest position where neither edge lies within
# plate_clearance of an input or output bus. An edge between the two buses of a pair
# would couple both halves of Cd1 to one side of that pair only.
set start $plate_y
set plate_y ""
for {set step 0} {$plate_y eq "" && $step * 0.05 <= $highest - $lowest} {incr step} {
    foreach y [list [expr {$start + $step * 0.05}] [expr {$start - $step * 0.05}]] {
        if {$y >= $lowest && $y <= $highest && [clearance $y CD1A] >= $plate_clearance} {
            set plate_y $y
            break
        }
    }
}
if {$plate_y eq ""} {
    error "no position of Cd1 keeps its edges $plate_clearance um from the input and output buses"
}
set plate_x [expr {$plate_gap / 2.0 + $reach}]
place $cd_cell CD1A [expr {-$plate_x}] $plate_y
place $cd_cell CD1B $plate_x $plate_y h
foreach name {CD1A CD1B} sign {-1 1} {
    lassign $capacitor($name) w l top bottom
    set edge [expr {$sign * $plate_gap / 2.0}]
    set tab [expr {$edge - $sign * 0.6}]
    set y [dict get $sd_y $bottom]
    if {abs($y - $plate_y) > $l / 2.0} {
        error "the $bottom bus at $y um is not under $name"
    }
    rect metal3 $edge [expr {$y - 0.3}] $tab [expr {$y + 0.3}]
    via [expr {($edge + $tab) / 2.0}] $y 2 3
}
set trunk_start [expr {max($widest + 1.0, $plate_x + $reach + 2.0)}]

# trunk positions
set trunk_bottom 0.0
set trunk_top [expr {max($stack_top, $plate_y + $l / 2.0 + 0.3) + 0.5}]
foreach side {left right} sign {-1 1} {
    foreach net $trunks($side) index [lsearch -all $trunks($side) *] {
        set x [expr {$sign * ($trunk_start + $index * $trunk_pitch)}]
        set trunk_x($side,$net) $x
    }
}

# Buses and tap rails to the trunks. The buses of internal nets span their own stubs.
foreach net $equal_spans {
    set span_of($net) {}
}
dict for {y xs} $bus_stubs {
    set stub_x($y) $xs
}
foreach entry $channels {
    foreach {net y} [lindex $entry 0] {
        if {[info exists span_of($net)]} {
            lappend span_of($net) {*}$stub_x([format %.3f $y])
        }
    }
}
foreach entry $channels {
    lassign $entry buses span
    foreach {net y} $buses {
        if {![dict exists $side_of $net]} {
            set ends [expr {[info exists span_of($net)] ? $span_of($net) : $stub_x([format %.3f $y])}]
            set ends [list [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] [expr {[tcl::mathfunc::max {*}$ends] + 0.2}]]
        } else {
            set ends [list [expr {-$span}] $span]
        }
        foreach side {left right} {
            if {[dict exists $side_of $net] && [dict get $side_of $net] in [list $side both]} {
                lappend ends $trunk_x($side,$net)
                via $trunk_x($side,$net) $y 2 3
                if {$net in $balanced} {
                    lappend ends [expr {-$trunk_x($side,$net)}]
                }
            }
        }
        rect metal2 [tcl::mathfunc::min {*}$ends] [expr {$y - $bus_width / 2.0}] [tcl::mathfunc::max {*}$ends] [expr {$y + $bus_width / 2.0}]
    }
}
foreach entry $taps {
    lassign $entry kind y
    set net [dict get $tap_net $kind]
    rect metal1 $trunk_x(left,$net) [expr {$y - 0.17}] $trunk_x(right,$net) [expr {$y + 0.17}]
    via $trunk_x(left,$net) $y 1 3
    via $trunk_x(right,$net) $y 1 3
}

# Cd1 top plates to the trunks, over the tap nearest the middle of the plate. Each strap
# runs over one side only, so over a channel it would couple its output to one input alone.
set tap_y {}
foreach entry $taps {
    set y [lindex $entry 1]
    if {$tap_y eq "" || abs($y - $plate_y) < abs($tap_y - $plate_y)} {
        set tap_y $y
    }
}
if {abs($tap_y - $plate_y) > $cd_length / 2.0 - 0.5} {
    error "no tap lies under Cd1 for its top-plate straps"
}
foreach name {CD1A CD1B} side {left right} sign {-1 1} {
    lassign $capacitor($name) w l top bottom
    set inner [expr {$sign * ($plate_x + $reach - 0.6)}]
    set x $trunk_x($side,$top)
    rect metal4 $inner [expr {$tap_y - 0.5}] $x [expr {$tap_y + 0.5}]
    via $x $tap_y 3 4
}

# Cx1 above Cd1, Cx2 below
set inner_trunk [expr {$trunk_start - $trunk_width / 2.0}]
foreach pair {{CX1A CX1B} {CX2B CX2A}} vertical {1 -1} {
    lassign $capacitor([lindex $pair 0]) w l
    set reach [expr {($w + 1.86) / 2.0}]
    set cell [device_cell sky130_fd_pr__cap_mim_m3_1 w $w l $l wmin $w lmin $l]
    set plate_edge [expr {$plate_y + $vertical * ($cd_length / 2.0 + 0.2)}]
    set y [expr {$plate_edge + $vertical * (1.6 + $l / 2.0)}]
    set strap_y [expr {$y + $vertical * ($l / 2.0 + 1.0)}]
    foreach name $pair side {left right} sign {-1 1} {
        lassign $capacitor($name) w l top bottom
        set centre [expr {$sign * ($inner_trunk - 1.6 - $reach)}]
        place $cell $name $centre $y [expr {$sign > 0 ? 0 : "h"}]
        set column [expr {$centre + $sign * ($reach - 0.26)}]
        rect metal4 $column [expr {$y - 0.25}] $trunk_x($side,$bottom) [expr {$y + 0.25}]
        via $trunk_x($side,$bottom) $y 3 4
        set plate_outer [expr {$centre - $sign * ($reach - 0.4)}]
        set plate_inner [expr {$plate_outer + $sign * ($w - 0.4)}]
        rect metal4 $plate_outer $y $plate_inner [expr {$strap_y + $vertical * 0.25}]
        rect metal4 $plate_outer [expr {$strap_y - 0.25}] $trunk_x($side,$top) [expr {$strap_y + 0.25}]
        via $trunk_x($side,$top) $strap_y 3 4
    }
    set trunk_bottom [expr {min($trunk_bottom, $strap_y - 0.5)}]
    set trunk_top [expr {max($trunk_top, $strap_y + 0.5)}]
}

# trunks, as long as the capacitors need
foreach side {left right} {
    foreach net $trunks($side) {
        set x $trunk_x($side,$net)
        rect metal3 [expr {$x - $trunk_width / 2.0}] $trunk_bottom [expr {$x + $trunk_width / 2.0}] $trunk_top
    }
}

# ports, in the order of the schematic
set index 0
foreach net {in1p in1n outp outn vcore vssa vss clamp vm vdda} {
    set side [expr {[dict get $side_of $net] eq "right" ? "right" : "left"}]
    set x $trunk_x($side,$net)
    box [um [expr {$x - $trunk_width / 2.0}]] [um [expr {$trunk_top - 1.0}]] [um [expr {$x + $trunk_width / 2.0}]] [um $trunk_top]
    label $net n metal3
    port make [incr index]
}

select top cell
file mkdir $output
cd $output
writeall force
gds write umbra_core.gds
quit -noprompt
