# Tests of the finger merge of extracted netlists
package require tcltest
namespace import ::tcltest::*
set here [file dirname [info script]]
source [file join $here .. scripts merge_fingers.tcl]

proc read_case {name} {
    set in [open [file join $::here cases $name]]
    set text [string trimright [read $in] \n]
    close $in
    return $text
}

proc instance {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    error "no instance $name"
}

proc parameter {line key} {
    foreach field $line {
        if {[string match $key=* $field]} { return [merge::value [string range $field [string length $key=] end]] }
    }
    error "no $key in $line"
}

proc near {a b} { expr {abs($a - $b) <= 1e-9 * abs($b)} }

# totals the kit sees in the case netlist, worked by hand: X3 has as = 0, so the kit
# gives it 2u x 0.34u = 0.68p and 2 x (2u + 0.34u) = 4.68u on both sides
proc expected_totals {totals} {
    set expected {
        devices 5
        {w x m of sg13_lv_nmos at l = 1.3e-07} 6e-6
        {w x m of sg13_lv_nmos at l = 5e-07} 2e-6
        {w x m of sg13_lv_pmos at l = 1.3e-07} 2e-6
        {ad + as on d} 10.68e-12
        {ad + as on s} 7.68e-12
        {pd + ps on d} 36.68e-6
        {pd + ps on s} 26.68e-6
    }
    if {[lsort [dict keys $totals]] ne [lsort [dict keys $expected]]} {
        return "keys [lsort [dict keys $totals]]"
    }
    set wrong {}
    dict for {name value} $expected {
        if {![near [dict get $totals $name] $value]} { lappend wrong "$name [dict get $totals $name]" }
    }
    return $wrong
}

# fingers
test merge-1 {three fingers on one set of nets become one instance of m = 3} -body {
    set line [instance [merge::netlist [read_case fingers.spice]] X1]
    list [lrange $line 0 5] [lsearch -all -inline -regexp $line {^(w|l|m)=}]
} -result {{X1 d g s b sg13_lv_nmos} {w=2u l=0.13u m=3}}
test merge-2 {merged junctions are the per-finger average, reversed finger swapped, zero as computed} -body {
    set line [instance [merge::netlist [read_case fingers.spice]] X1]
    list [near [parameter $line ad] [expr {8.68e-12 / 3}]] [near [parameter $line as] [expr {5.68e-12 / 3}]] \
        [near [parameter $line pd] [expr {28.68e-6 / 3}]] [near [parameter $line ps] [expr {18.68e-6 / 3}]]
} -result {1 1 1 1}
test merge-3 {a reversed finger first keeps its own orientation} -body {
    set text [read_case fingers.spice]
    set x2 [instance $text X2]
    set text [string map [list "$x2\n" ""] $text]
    set text [string map [list "X1 d g s b" "$x2\nX1 d g s b"] $text]
    set line [instance [merge::netlist $text] X2]
    list [lrange $line 0 4] [near [parameter $line ad] [expr {5.68e-12 / 3}]] [near [parameter $line as] [expr {8.68e-12 / 3}]] \
        [near [parameter $line pd] [expr {18.68e-6 / 3}]] [near [parameter $line ps] [expr {28.68e-6 / 3}]]
} -result {{X2 s g d b} 1 1 1 1}
test merge-4 {fingers of another l or model stay apart and unchanged} -body {
    set text [read_case fingers.spice]
    set merged [merge::netlist $text]
    list [expr {[instance $merged X4] eq [instance $text X4]}] [expr {[instance $merged X5] eq [instance $text X5]}] \
        [catch {instance $merged X2}] [catch {instance $merged X3}]
} -result {1 1 1 1}
test merge-5 {capacitors, resistors and other kit devices are kept as they are} -body {
    set text [read_case fingers.spice]
    set merged [split [merge::netlist $text] \n]
    set missing {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ni {X1 X2 X3} && $line ni $merged} { lappend missing $line }
    }
    list [llength $merged] $missing
} -result {10 {}}

# totals
test totals-1 {totals of the case netlist before the merge} -body {
    expected_totals [merge::totals [read_case fingers.spice]]
} -result {}
test totals-2 {the same totals after the merge} -body {
    expected_totals [merge::totals [merge::netlist [read_case fingers.spice]]]
} -result {}
test totals-3 {a merge that loses a finger's area is caught} -body {
    set text [read_case fingers.spice]
    merge::check_totals $text [string map {as=7p as=6p} $text]
} -returnCodes error -match glob -result {*ad + as on d*}

# input that must fail
test garbled-1 {a line cut short fails with its line number} -body {
    merge::netlist [read_case garbled.spice]
} -returnCodes error -match glob -result {line 6: *}
test garbled-2 {unknown lines fail} -body {
    set text [read_case fingers.spice]
    set result {}
    foreach line {
        {Q1 d g s npn13G2}
        {C2 d s}
        {C2 d s 1.5x}
        {X8 d g s b sg13_lv_nmos w=2u l=0.13u nf=2}
        {X8 d g s sg13_lv_nmos w=2u l=0.13u}
        {X8 d g s b sg13_lv_nmos l=0.13u}
        {X8 d g s b sg13_lv_nmos w=2u l=0.13u m=0}
        {X8 d g s b sg13_hv_nmos w=2u l=0.45u}
        {.include other.spice}
    } {
        lappend result [catch {merge::netlist [string map [list "Rfloat0" "$line\nRfloat0"] $text]}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}
test garbled-3 {a netlist without its .ends fails} -body {
    merge::netlist [string map {".ends fingers" ""} [read_case fingers.spice]]
} -returnCodes error -match glob -result {*one subcircuit*}
test garbled-4 {the command fails and writes nothing} -setup {
    set output [makeFile {} merged.spice]
    file delete $output
} -body {
    list [catch {exec tclsh [file join $here .. scripts merge_fingers.tcl] [file join $here cases garbled.spice] $output}] \
        [file exists $output]
} -result {1 0}

cleanupTests
