source scripts/text_files.tcl

set platform $::env(FLOW_HOME)/platforms/sky130hd
set results build/flow/results/sky130hd/umbra_seq/base
set spice build/seq/umbra_seq.spice
set ports {clk en rst_n ldo_en core_en clamp ready}

# routed design, with the supplies named as the macro's
read_db $results/6_final.odb
set block [ord::get_db_block]
foreach {name supply} {VDD vdd VSS vss} {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        error "6_final.odb has no net $name"
    }
    $net rename $supply
    foreach pin [$net getBTerms] {
        $pin rename $supply
    }
}

# Filler cells are left out, because the kit's netlists of them hold no
# devices. The tap cells stay, empty as the kit gives them.
write_cdl -masters $platform/cdl/sky130hd.cdl $spice

# The header is rewritten in the macro's pin order, because write_cdl lists
# the ports alphabetically.
set lines [split [read_text $spice] \n]
set start [lsearch -regexp $lines {^\.SUBCKT umbra_seq( |$)}]
if {$start < 0} {
    error "$spice has no umbra_seq subcircuit"
}
set header [lindex $lines $start]
set end $start
while {[string match +* [lindex $lines $end+1]]} {
    incr end
    append header " " [string range [lindex $lines $end] 1 end]
}
if {[lsort [lrange $header 2 end]] ne [lsort [concat $ports vdd vss]]} {
    error "unexpected ports in $spice: [lrange $header 2 end]"
}
set lines [lreplace $lines $start $end ".subckt umbra_seq $ports vdd vss"]
set lines [lmap line $lines {regsub {^\.ENDS umbra_seq$} $line {.ends umbra_seq}}]

# every instance is a kit cell with its supplies on vdd and vss
set cards {}
foreach line $lines {
    if {[string match +* $line]} {
        lset cards end "[lindex $cards end] [string range $line 1 end]"
    } else {
        lappend cards $line
    }
}
set pins {}
foreach card $cards {
    if {![string match X* $card]} {
        continue
    }
    set master [lindex $card end]
    if {$master eq "sky130_fd_sc_hd__tapvpwrvgnd_1"} {
        if {[lrange $card 1 end-1] ne {vss vdd}} {
            error "unexpected tap cell in $spice: $card"
        }
        continue
    }
    if {!([string match sky130_fd_sc_hd__* $master] && [string match "* vss vss vdd vdd *" $card])} {
        error "unexpected instance in $spice: $card"
    }
    lappend pins {*}[lrange $card 1 end-1]
}
set nets [lsort -unique $pins]
foreach port $ports {
    if {$port ni $nets} {
        error "port $port reaches no cell in $spice"
    }
}

# wiring capacitance
# Each net's total from the flow's own extraction (OpenRCX, 6_final.spef) is
# lumped to vss, coupling capacitance included, so that a switching net sees
# its whole wire as load.
set spef $results/6_final.spef
set names {}
set wires {}
set units ""
foreach line [split [read_text $spef] \n] {
    if {[regexp {^\*C_UNIT\s+1\s+(PF|FF)\s*$} $line -> units]} {
        continue
    }
    if {[regexp {^(\*[0-9]+)\s+(\S+)\s*$} $line -> index name]} {
        dict set names $index [string map {\\ {}} $name]
        continue
    }
    if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $line -> name total]} {
        set name [string map {\\ {}} [expr {[dict exists $names $name] ? [dict get $names $name] : $name}]]
        if {![string is double -strict $total]} {
            error "unreadable capacitance in $spef: $line"
        }
        lappend wires $name [expr {$units eq "PF" ? 1e3 * $total : $total}]
    }
}
if {$units eq ""} {
    error "$spef has no *C_UNIT of PF or FF"
}
# a net on a single cell pin, such as an unused output, has no wire
set extracted [lsort [dict keys $wires]]
foreach net [lsearch -all -inline -not -regexp $nets {^(vdd|vss)$}] {
    if {$net ni $extracted && ($net in $ports || [llength [lsearch -all -exact $pins $net]] > 1)} {
        error "net $net has no capacitance in $spef"
    }
}
set capacitors {}
set index 0
foreach {net femtofarads} $wires {
    if {$net ni $nets} {
        error "net $net of $spef is not in $spice"
    }
    lappend capacitors [format "cwire%d %s vss %.4gf" [incr index] $net $femtofarads]
}
set end [lsearch -exact $lines {.ends umbra_seq}]
set lines [linsert $lines $end {*}$capacitors]

write_text $spice [join $lines \n]
puts "$spice: [llength [lsearch -all $cards X*]] instances, [llength $capacitors] wires of [format %.1f [tcl::mathop::+ 0 {*}[dict values $wires]]] fF"
