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

proc unit_size {name} {
    global device
    lassign $device($name) kind w l fingers
    return [list [expr {round(double($w) / $fingers * 100) / 100.0}] $l]
}

# ABBA order
proc interleave {count a b} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order [expr {$i % 4 == 0 || $i % 4 == 3 ? $a : $b}]
    }
    return $order
}

proc with_replica {part replica count} {
    return [linsert $part [expr {[llength $part] / 2}] {*}[lrepeat $count $replica]]
}

cellname rename (UNNAMED) umbra_core
load umbra_core
snap internal

set rows {{2 p} {2 n} {1 n} {1 p}}
# Each stage's inputs sit between shields, off its outputs, in an order that reads the same
# mirrored with p and n exchanged, so the input-to-output couplings match on both sides.
set gate_nets {1 {o1n shield in1p vm in1n shield o1p} 2 {outn shield o1p o1n shield outp}}
set drain_nets {1 {o1p vm o1n} 2 {outn outp}}
set supply {n vssa p vcore}
set tap_net {n vss p vcore}
set side_of {o1p left in1p left outp left clamp left o1n right in1n right outn right vm right vcore both vssa both vss both}
set trunks(left) {o1p vcore outp vssa in1p vss clamp}
set trunks(right) {o1n vcore outn vssa in1n vss vm}
# Buses of these one-sided nets run as far beyond the other side's trunks, because they lie
# beside the inputs and would otherwise couple more to one of them.
set balanced {clamp vm}

# Units of each row. Replica units go in the middle of each mirrored part of the pair they
# copy. An odd unit goes on the axis in the signal group, and at a diode-cross boundary in
# the others (left for the diode replica, right for the cross one), so that the two mirror
# each other and the row keeps its axis.
foreach row $rows {
    lassign $row stage kind
    set prefix [string toupper "M$kind$stage"]
    set outer_left {}
    set outer_right {}
    foreach role {"" D C} replica_role {S D C} {
        set a $prefix${role}A
        set b $prefix${role}B
        set fingers [lindex $device($a) 3]
        if {$fingers % 4 || $fingers < 4 || [lindex $device($b) 3] != $fingers} {
            error "$a and $b need one finger count, a multiple of 4"
        }
        set units [expr {$fingers / 2}]
        set replica ${prefix}R$replica_role
        set pairs 0
        set spare 0
        if {[info exists device($replica)]} {
            set replica_fingers [lindex $device($replica) 3]
            if {$replica_fingers % 2 || $replica_fingers < 2} {
                error "$replica needs an even finger count"
            }
            set pairs [expr {$replica_fingers / 4}]
            set spare [expr {$replica_fingers / 2 % 2}]
        }
        if {$role eq ""} {
            set order [interleave [expr {2 * $units}] $a $b]
            set left [with_replica [lrange $order 0 [expr {$units - 1}]] $replica $pairs]
            set right [with_replica [lrange $order $units end] $replica $pairs]
            set centre [concat $left [lrepeat $spare $replica] $right]
            continue
        }
        set left [with_replica [interleave $units $a $b] $replica $pairs]
        set right [lreverse $left]
        if {$spare && $role eq "D"} {
            set left [linsert $left 0 $replica]
        } elseif {$spare} {
            set right [linsert $right 0 $replica]
        }
        set outer_left [concat $left $outer_left]
        set outer_right [concat $outer_right $right]
    }
    set sequence [concat [list dummy] $outer_left $centre $outer_right [list dummy]]
    set units_of($row) {}
    foreach name $sequence index [lsearch -all $sequence *] {
        set source $name
        if {$name eq "dummy"} {
            set source [lindex $sequence [expr {$index == 0 ? 1 : $index - 1}]]
        }
        lappend units_of($row) [list $name {*}[unit_size $source]]
    }
}

# one transistor row, edge being the gate side of its diffusion
proc draw_row {row edge direction sd_y gate_y} {
    global units_of device generator supply switch_name island_gap strip_break
    lassign $row stage kind
    lassign [dict get $generator $kind] offset pad_low pad_high
    set units $units_of($row)
    set source_net [dict get $supply $kind]
    set d $direction
    set orient [expr {$d > 0 ? 0 : "v"}]

    # Units of one size share their source strips. Where the finger width changes, the
    # diffusion is broken, because the two cells' contact arrays do not line up.
    set positions {}
    set x 0.0
    set previous 0.0
    set last_size {}
    foreach unit $units {
        set pitch [expr {[lindex $unit 2] + 0.29}]
        if {[llength $positions] > 0} {
            set x [expr {$x + $previous + $pitch}]
            if {[lrange $unit 1 2] ne $last_size} {
                set x [expr {$x + $strip_break}]
            }
        }
        lappend positions $x
        set previous $pitch
        set last_size [lrange $unit 1 2]
    }
    set first_pitch [expr {[lindex $units 0 2] + 0.29}]
    set shift [expr {-($x + $previous + [lindex $positions 0] - $first_pitch) / 2.0}]
    set positions [lmap x $positions {expr {$x + $shift}}]
    set right_edge [expr {-([lindex $positions 0] - $first_pitch - 0.145)}]

    # source strips outside, drain inside
    set strips {}
    set gate_points {}
    foreach unit $units position $positions index [lsearch -all $units *] {
        lassign $unit name w l
        set pitch [expr {$l + 0.29}]
        set cell [device_cell sky130_fd_pr__${kind}fet_01v8_lvt w $w l $l nf 2 guard 0 topc 1 botc 0]
        set label [expr {$name eq "dummy" ? "dummy_${stage}${kind}" : $name}]
        place $cell ${label}_$index $position [expr {$edge - $d * ($w / 2.0 - $offset)}] $orient

        set half [expr {max($l / 2.0 - 0.02, 0.145)}]
        set bar_left [expr {$position - $pitch / 2.0 - $half}]
        set bar_right [expr {$position + $pitch / 2.0 + $half}]
        if {$name eq "dummy"} {
            set outer [expr {$index == 0 ? $position - $pitch : $position + $pitch}]
            set bar_left [expr {min($bar_left, $outer - 0.115)}]
            set bar_right [expr {max($bar_right, $outer + 0.115)}]
            rect metal1 [expr {$outer - 0.115}] [expr {$edge - $d * 0.1}] [expr {$outer + 0.115}] [expr {$edge + $d * $pad_high}]
            set drain $source_net
        } else {
            lassign $device($name) - - - - drain gate source
            if {$source ne $source_net} {
                error "$name has its source on $source, but its row shares $source_net"
            }
            lappend gate_points [list $position $gate]
        }
        rect metal1 $bar_left [expr {$edge + $d * $pad_low}] $bar_right [expr {$edge + $d * $pad_high}]
        dict set strips [expr {$position - $pitch}] $source_net
        dict set strips $position $drain
        dict set strips [expr {$position + $pitch}] $source_net
    }

    # stage 1 short, split in two
    if {$kind eq "n" && [dict exists $gate_y clamp]} {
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
        dict set strips [expr {-$reach - $half}] $source
        dict set strips [expr {-$reach + $half}] $drain
        dict set strips [expr {$reach - $half}] $drain
        dict set strips [expr {$reach + $half}] $source
        lappend gate_points [list [expr {-$reach}] $gate] [list $reach $gate]
        set right_edge [expr {$reach + 0.365}]
    }

    # strips and gates to their buses
    dict for {x net} $strips {
        set y [bus_y $sd_y $net $edge]
        rect metal1 [expr {$x - 0.115}] [expr {$y - $d * 0.16}] [expr {$x + 0.115}] $edge
        via $x $y 1 2
    }
    foreach point $gate_points {
        lassign $point x net
        set y [bus_y $gate_y $net $edge]
        rect metal1 [expr {$x - 0.13}] [expr {$edge + $d * $pad_low}] [expr {$x + 0.13}] $y
        via $x $y 1 2
    }
    return $right_edge
}

# channel buses as net and y pairs
proc channel {nets y direction} {
    global bus_pitch
    set buses {}
    foreach net $nets {
        lappend buses $net $y
        set y [expr {$y + $direction * $bus_pitch}]
    }
    return $buses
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

proc last_bus {buses} {
    return [lindex $buses end]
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

# Stage 2 pfets and nfets, then stage 1 nfets and pfets, each pair of rows facing its gate
# channels. The two rows of a stage keep separate gate channels, because their units do not
# line up and stubs from both sides would meet.
set channels {}
set taps {}
set widest 0.0
set y 0.5
lappend taps [list p $y]
set y [expr {$y + 1.0}]
foreach {lower upper} {{2 p} {2 n} {1 n} {1 p}} {
    lassign $lower stage kind
    lassign $upper - upper_kind
    set source [dict get $supply $kind]
    set drains [dict get $drain_nets $stage]
    set spread [expr {[llength $drains] * $bus_pitch}]
    set sd_lower [channel [concat $drains $source] $y 1]
    set edge_lower [expr {$y + $spread + 0.93 + [tallest $lower]}]
    set gates [dict get $gate_nets $stage]
    set lower_gates [lmap net $gates {expr {$net eq "shield" ? $source : $net}}]
    # clamp sits between two vm buses, which keep it off the inputs
    set middle [lsearch $lower_gates vm]
    if {$middle >= 0} {
        set lower_gates [lreplace $lower_gates $middle $middle vm clamp vm]
    }
    set upper_source [dict get $supply $upper_kind]
    set upper_gates [lmap net $gates {expr {$net eq "shield" ? $upper_source : $net}}]
    set pad_high [lindex [dict get $generator $kind] 2]
    set gate_lower [channel $lower_gates [expr {$edge_lower + $pad_high + 0.65}] 1]
    set gate_upper [channel $upper_gates [expr {[last_bus $gate_lower] + $bus_pitch}] 1]
    set top_gate [last_bus $gate_upper]
    set pad_high [lindex [dict get $generator $upper_kind] 2]
    set edge_upper [expr {$top_gate + 0.65 + $pad_high}]
    set y [expr {$edge_upper + [tallest $upper] + 0.93 + $spread}]
    set sd_upper [channel [concat $drains $upper_source] $y -1]

    set reach_lower [draw_row $lower $edge_lower 1 $sd_lower $gate_lower]
    set reach_upper [draw_row $upper $edge_upper -1 $sd_upper $gate_upper]
    set widest [expr {max($widest, $reach_lower, $reach_upper)}]
    lappend channels [list $sd_lower $reach_lower] [list $gate_lower $reach_lower] [list $gate_upper $reach_upper] [list $sd_upper $reach_upper]
    set edge_of($stage$kind) $edge_lower
    set edge_of($stage$upper_kind) $edge_upper
    set sd_of($stage$kind) $sd_lower
    set sd_of($stage$upper_kind) $sd_upper

    set y [expr {$y + 1.0}]
    lappend taps [list $upper_kind $y]
    set y [expr {$y + 1.0}]
}
set stack_top [expr {$y - 0.7}]

# taps and n-wells
foreach entry $taps {
    tap {*}$entry $widest
}
set well_low [expr {[lindex $taps 0 1] - 0.8}]
set well_high [expr {$edge_of(2p) + [lindex [dict get $generator p] 2] + 0.3}]
rect nwell [expr {-$widest - 0.6}] $well_low [expr {$widest + 0.6}] $well_high
set well_low [expr {$edge_of(1p) - [lindex [dict get $generator p] 2] - 0.3}]
set well_high [expr {[lindex $taps end 1] + 0.8}]
rect nwell [expr {-$widest - 0.6}] $well_low [expr {$widest + 0.6}] $well_high

# Cd1 halves, mirrored about the axis
# The generator clamps a MIM side to 2 to 30 um, so each call sets those limits to the
# table's size. The kit's rules allow both (capm.1 is 1 um, with no maximum).
# Its cell is w + 1.86 um wide, with the bottom-plate contacts in a column along one side.
lassign $capacitor(CD1A) w l
set cd_length $l
set reach [expr {($w + 1.86) / 2.0}]
set cd_cell [device_cell sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax $w lmax $l]
set sd_y $sd_of(1n)
set plate_y [expr {max($l / 2.0 + 0.5, min($stack_top / 2.0, $stack_top - $l / 2.0 - 0.5))}]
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

# buses and tap rails to the trunks
foreach entry $channels {
    lassign $entry buses span
    foreach {net y} $buses {
        set ends [list [expr {-$span}] $span]
        foreach side {left right} {
            if {[dict get $side_of $net] in [list $side both]} {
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

# Cd1 top plates to the trunks
foreach name {CD1A CD1B} side {left right} sign {-1 1} {
    lassign $capacitor($name) w l top bottom
    set inner [expr {$sign * ($plate_x + $reach - 0.6)}]
    set x $trunk_x($side,$top)
    rect metal4 $inner [expr {$plate_y - 0.5}] $x [expr {$plate_y + 0.5}]
    via $x $plate_y 3 4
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
foreach net {in1p in1n outp outn vcore vssa vss clamp vm} {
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
