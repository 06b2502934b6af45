#!/usr/bin/env tclsh
# Writes xschem/umbra_core.sch (or the path given) from scripts/umbra_core_table.tcl,
# which the layout script reads too. Edit the table, not the .sch.

source [file join [file dirname [info script]] umbra_core_table.tcl]

set lvt_n {sky130_fd_pr/nfet_01v8_lvt.sym nfet_01v8_lvt}
set lvt_p {sky130_fd_pr/pfet_01v8_lvt.sym pfet_01v8_lvt}

set ports {
    {in1p ipin} {in1n ipin} {outp opin} {outn opin} {vcore iopin} {vssa iopin} {vss iopin} {clamp ipin} {vm opin} {vdda iopin}
}

# one finger a device, multiplied, so that the models bin on the finger width as drawn
proc fet_attributes {name model w l fingers} {
    set w [expr {round(double($w) / $fingers * 100) / 100.0}]
    set area {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"}
    return "name=$name L=$l W=$w nf=1 mult=$fingers $area sa=0 sb=0 sd=0 model=$model spiceprefix=X"
}

set path [expr {$argc > 0 ? [lindex $argv 0] : "xschem/umbra_core.sch"}]
set out [open $path w]
puts $out "v {xschem version=3.4.5 file_version=1.2}"
foreach record {G K V S E} {
    puts $out "$record {}"
}
puts $out "T {written by scripts/umbra_core_sch.tcl from scripts/umbra_core_table.tcl, not drawn by hand} -400 -480 0 0 0.2 0.2 {}"
set label 0
proc pin {out x y net} {
    global label
    incr label
    puts $out "C {lab_pin.sym} $x $y 0 0 {name=l$label lab=$net}"
}

# ports
set x -400
set y -400
foreach port $ports {
    lassign $port net symbol
    incr label
    puts $out "C {$symbol.sym} $x $y 0 0 {name=p$label lab=$net}"
    incr y 40
}

# transistors, pfets in the upper row and nfets in the lower
set row_column(p) 0
set row_column(n) 0
foreach device $devices {
    lassign $device name kind w l fingers drain gate source bulk reason
    lassign [set lvt_$kind] symbol model
    set x [expr {$row_column($kind) * 260}]
    set y [expr {$kind eq "p" ? 0 : 200}]
    incr row_column($kind)
    puts $out "C {$symbol} $x $y 0 0 {[fet_attributes $name $model $w $l $fingers]}"
    if {$kind eq "p"} {
        pin $out [expr {$x + 20}] [expr {$y - 30}] $source
        pin $out [expr {$x + 20}] [expr {$y + 30}] $drain
    } else {
        pin $out [expr {$x + 20}] [expr {$y - 30}] $drain
        pin $out [expr {$x + 20}] [expr {$y + 30}] $source
    }
    pin $out [expr {$x - 20}] $y $gate
    pin $out [expr {$x + 20}] $y $bulk
    puts $out "T {$reason} [expr {$x - 40}] [expr {$y + 50}] 0 0 0.12 0.12 {}"
}
set column [expr {max($row_column(p), $row_column(n))}]

# stage 1 short switch
set x [expr {$column * 260}]
lassign $switch name kind w l fingers drain gate source bulk reason
puts $out "C {[lindex $lvt_n 0]} $x 200 0 0 {[fet_attributes $name [lindex $lvt_n 1] $w $l $fingers]}"
pin $out [expr {$x + 20}] 170 $drain
pin $out [expr {$x + 20}] 230 $source
pin $out [expr {$x - 20}] 200 $gate
pin $out [expr {$x + 20}] 200 $bulk
puts $out "T {$reason} [expr {$x - 40}] 250 0 0 0.12 0.12 {}"

# capacitors
set x 0
set y 500
foreach capacitor $capacitors {
    lassign $capacitor name w l top bottom reason
    puts $out "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X}"
    pin $out $x [expr {$y - 30}] $top
    pin $out $x [expr {$y + 30}] $bottom
    puts $out "T {$reason} [expr {$x - 40}] [expr {$y + 50}] 0 0 0.12 0.12 {}"
    incr x 300
}

close $out
