# loop: phase margin of a drawn cell's own feedback loop, extracted
#   tclsh benches/loop.tcl DECK CELL NET
# A loop that closes inside the cell has no port to break it at, so the gates on
# NET are moved to NET_open in a copy of the extracted netlist (CELL_open, with
# NET and NET_open as two more ports) and the deck puts its probe between them.
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]

namespace eval loop {}

# the netlist with CELL copied as CELL_open, every MOS gate on NET moved to NET_open
proc loop::open_cell {text cell net} {
    set lines [split [string map [list "\n+" " "] $text] \n]
    set copy {}
    set inside 0
    set found 0
    set moved 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            if {$found} { error "open_cell: $cell defined twice" }
            if {$net in [lrange $words 2 end]} { error "open_cell: $net is a port of $cell" }
            set inside 1
            set found 1
            lappend copy [join [concat .subckt ${cell}_open [lrange $words 2 end] $net ${net}_open]]
            continue
        }
        if {$inside} {
            if {[string tolower [lindex $words 0]] eq ".ends"} {
                set inside 0
                lappend copy ".ends ${cell}_open"
                continue
            }
            if {[string match -nocase x* [lindex $words 0]] && [regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $words 5]]
                    && [lindex $words 2] eq $net} {
                set words [lreplace $words 2 2 ${net}_open]
                incr moved
            }
            lappend copy [join $words]
        }
    }
    if {!$found} { error "open_cell: no subcircuit $cell" }
    if {$inside} { error "open_cell: $cell has no .ends" }
    if {!$moved} { error "open_cell: no gate of $cell on $net" }
    return "$text\n[join $copy \n]\n"
}

# the deck's own lines behind its title, with the models and the opened cell included
proc loop::deck {text netlist} {
    set lines [split $text \n]
    if {![string match {\**} [lindex $lines 0]]} { error "deck: the first line must be a title" }
    return [join [concat [list [lindex $lines 0] ".include [spice::env SIGNOFF_HEADER]" ".include $netlist"] \
                      [lrange $lines 1 end]] \n]
}

# the loops a deck wrote, from its "written loop_NAME.dat" lines
proc loop::written {log} {
    set loops {}
    foreach {line name} [regexp -all -inline -line {^written loop_(\w+)\.dat$} $log] {
        if {$name ni $loops} { lappend loops $name }
    }
    if {![llength $loops]} { error "written: the deck wrote no loop" }
    return $loops
}

# Each loop's margin and largest gain over the sweep (NAME_margin_deg, NAME_gain_db), and the
# worst margin of all (phase_margin_deg). Every loop must cross 0 dB.
proc loop::figures {names} {
    if {![llength $names]} { error "figures: no loops" }
    set figures [dict create]
    set worst {}
    foreach name $names {
        lassign [measure::loop_gain [measure::read_log loop_$name.dat]] freqs mags phases
        set margin [measure::phase_margin_deg $freqs $mags $phases]
        dict set figures ${name}_gain_db [tcl::mathfunc::max {*}$mags]
        dict set figures ${name}_margin_deg $margin
        if {$worst eq {} || $margin < $worst} { set worst $margin }
    }
    dict set figures phase_margin_deg $worst
    return $figures
}

proc loop::main {deck cell net} {
    set dir [spice::env SIGNOFF_DIR]
    set netlist [file join $dir ${cell}_open.spice]
    set out [open $netlist w]
    puts $out [open_cell [measure::read_log [spice::env SIGNOFF_NETLIST]] $cell $net]
    close $out

    set log [spice::run [file rootname [file tail $deck]] [deck [measure::read_log $deck] $netlist]]
    set loops [written $log]
    set values [measure::read_values $log]
    foreach name [lsort [dict keys $values]] {
        puts "$name = [measure::value $values $name]"
    }
    set here [pwd]
    cd $dir
    set figures [figures $loops]
    cd $here
    dict for {name value} $figures {
        puts [format "%s = %.3f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} { error "usage: tclsh benches/loop.tcl DECK CELL NET" }
    loop::main {*}$argv
}
