#!/usr/bin/env tclsh
# usage: tclsh scripts/datasheet_plots.tcl ?-datasheet SPEC_DIR? ?-wake WAKE_DAT? ?-values VALUES_CSV?
# draws the datasheet's curves from the data that the benches wrote with wrdata

set options [dict create \
    -datasheet build/signoff/umbra_datasheet/spec \
    -wake build/signoff/umbra_drive/spec/wake/tt/wake.dat \
    -values build/signoff/umbra_drive/spec/values.csv]
set here [pwd]
cd [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl ?-datasheet SPEC_DIR? ?-wake WAKE_DAT? ?-values VALUES_CSV?"
    exit 2
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "unknown option $key"
        exit 2
    }
    dict set options $key [file join $here $value]
}
set spec [dict get $options -datasheet]
set corners {tt slow fast}
set colours {tt "#1f77b4" slow "#2ca02c" fast "#d62728"}
set work build/plots
file mkdir $work

source scripts/text_files.tcl

if {[auto_execok gnuplot] eq ""} {
    error "gnuplot is missing: run make plots, which installs it"
}

# a data file of wrdata, with the columns it must hold
proc data {path columns} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set rows 0
    foreach line [split [string trim [read_text $path]] \n] {
        if {[llength $line] != $columns} {
            error "unread line in $path: $line"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "unread line in $path: $line"
            }
        }
        incr rows
    }
    if {$rows < 10} {
        error "$path holds $rows points"
    }
    return [file normalize $path]
}

proc plot {name script {size 640,400}} {
    global work
    set png [file normalize doc/$name.png]
    set path $work/$name.gp
    write_text $path "set terminal pngcairo size $size font \"sans,10\"\nset output \"$png\"\nset grid\nset key top right\n$script\n"
    exec gnuplot $path
    puts "wrote doc/$name.png"
}

proc curves {bench file columns using {folder_suffix ""}} {
    global spec corners colours
    set lines {}
    foreach corner $corners {
        set path [data [file join $spec $bench $corner$folder_suffix $file] $columns]
        lappend lines "\"$path\" using $using with lines linewidth 1.5 linecolor rgb \"[dict get $colours $corner]\" title \"$corner\""
    }
    return [join $lines ", \\\n     "]
}

# closed-loop response
plot datasheet_ac_cl "set logscale x
set format x \"10^{%L}\"
set xrange \[1e3:1e9\]
set yrange \[-30:20\]
set xlabel \"Frequency (Hz)\"
set ylabel \"Differential gain (dB)\"
plot [curves ac_cl ac_cl.dat 2 1:2]"

# loop gain and phase, one draw of every corner above the other
set gain_lines [curves stb stb.dat 4 1:2]
set phase_lines [curves stb stb.dat 4 3:4]
plot datasheet_stb "set multiplot layout 2,1
set logscale x
set format x \"10^{%L}\"
set xrange \[1e3:2e9\]
set ylabel \"Loop gain (dB)\"
set format x \"\"
plot $gain_lines, 0 with lines linecolor rgb \"black\" dashtype 2 notitle
set format x \"10^{%L}\"
set xlabel \"Frequency (Hz)\"
set ylabel \"Loop phase (deg)\"
set yrange \[-270:0\]
set ytics 45
plot $phase_lines, -180 with lines linecolor rgb \"black\" dashtype 2 notitle
unset multiplot" 640,480

# supply rejection, small signal on draw 1, with the transient figure of the same draw
set values [dict get $options -values]
if {![file exists $values]} {
    error "$values is missing"
}
set points {}
foreach line [split [read_text $values] \n] {
    if {[regexp {^psrr,(\w+) sample 1,([^,]+),dB,} $line -> corner value]} {
        dict set points $corner $value
    }
}
set marks {}
foreach corner $corners {
    if {![dict exists $points $corner]} {
        error "$values has no psrr figure of $corner sample 1"
    }
    lappend marks "'-' using 1:2 with points pointtype 7 pointsize 1.2 linecolor rgb \"[dict get $colours $corner]\" title \"$corner, transient\""
}
set inline [join [lmap corner $corners {string cat "1e6 [dict get $points $corner]\ne"}] \n]
plot datasheet_psrr "set logscale x
set format x \"10^{%L}\"
set xrange \[1e3:1e8\]
set xlabel \"Ripple frequency (Hz)\"
set ylabel \"Input-referred rejection (dB)\"
set key bottom left
plot [curves psrr_ac psrr_ac.dat 2 1:2 _sample_1], \\
     [join $marks {, }]
$inline"

# wake at tt: output and the sequencer's outputs on the first wake
set wake [data [dict get $options -wake] 8]
plot datasheet_wake "set xrange \[0.8:2.6\]
set yrange \[-0.1:0.5\]
set y2range \[-0.2:2.0\]
set ytics nomirror
set y2tics 0.6
set xlabel \"Time (us)\"
set ylabel \"Differential output (V)\"
set y2label \"Sequencer outputs (V)\"
set key center right
plot \"$wake\" using (\$1*1e6):2 with lines linewidth 1.5 linecolor rgb \"#1f77b4\" title \"outp - outn\", \\
     \"$wake\" using (\$5*1e6):6 axes x1y2 with lines linecolor rgb \"#7f7f7f\" title \"clamp\", \\
     \"$wake\" using (\$7*1e6):8 axes x1y2 with lines linecolor rgb \"#2ca02c\" dashtype 2 title 'ldo\\_en', \\
     \"$wake\" using (\$3*1e6):4 axes x1y2 with lines linewidth 1.5 linecolor rgb \"#d62728\" title \"ready\""
