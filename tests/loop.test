# Tests of the loop bench's netlist opening, deck assembly and worst margin
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches loop.tcl]

set cell {* cell, extracted
.subckt amp vdd vss in out
X0 out shunt vss vss sg13_lv_nmos w=3u l=0.13u
X1 shunt in
+ out out sg13_lv_nmos w=4u l=0.3u
X2 vss shunt out vss sg13_lv_nmos w=3u l=0.13u
X3 shunt zero vss rppd w=1u l=20u
C0 shunt out 1f
.ends
}

# opening the loop
test open-1 {every gate on the net moves, and nothing else} -body {
    set opened [loop::open_cell $cell amp shunt]
    set copy [lrange [split $opened \n] [lsearch [split $opened \n] {.subckt amp_open*}] end]
    list [llength [lsearch -all $copy {X* shunt_open *}]] [llength [lsearch -all $copy {X1 shunt in out out *}]] \
        [llength [lsearch -all $copy {X3 shunt zero *}]] [llength [lsearch -all $copy {C0 shunt out *}]]
} -result {2 1 1 1}
test open-2 {the copy has both sides of the break as ports and keeps the original} -body {
    set opened [loop::open_cell $cell amp shunt]
    list [regexp -line {^\.subckt amp_open vdd vss in out shunt shunt_open$} $opened] \
        [regexp -line {^\.subckt amp vdd vss in out$} $opened] [regexp -line {^\.ends amp_open$} $opened]
} -result {1 1 1}
test open-3 {a net with no gate on it fails} -body {
    loop::open_cell $cell amp zero
} -returnCodes error -match glob -result {*no gate of amp on zero*}
test open-4 {a missing cell fails} -body {
    loop::open_cell $cell follower shunt
} -returnCodes error -match glob -result {*no subcircuit follower*}
test open-5 {a port cannot be opened} -body {
    loop::open_cell $cell amp out
} -returnCodes error -match glob -result {*out is a port*}
test open-6 {a cell cut short fails} -body {
    loop::open_cell [string map {.ends {}} $cell] amp shunt
} -returnCodes error -match glob -result {*no .ends*}

# deck assembly
test deck-1 {the includes follow the title line} -setup {
    set ::env(SIGNOFF_HEADER) /run/header.spice
} -body {
    lrange [split [loop::deck "* title\nV1 a 0 1\n.end" /run/open.spice] \n] 0 3
} -cleanup {
    unset ::env(SIGNOFF_HEADER)
} -result {{* title} {.include /run/header.spice} {.include /run/open.spice} {V1 a 0 1}}
test deck-2 {a deck without a title line fails} -setup {
    set ::env(SIGNOFF_HEADER) /run/header.spice
} -body {
    loop::deck "V1 a 0 1\n.end" /run/open.spice
} -cleanup {
    unset ::env(SIGNOFF_HEADER)
} -returnCodes error -match glob -result {*title*}

# figures of loops written as wrdata files
proc write_loop {dir name rows} {
    set out [open [file join $dir loop_$name.dat] w]
    puts $out "frequency gain_db phase_deg"
    foreach row $rows { puts $out $row }
    close $out
}
# 40 dB at 1 MHz falling 20 dB a decade, crossing at 100 MHz with the phase given there
proc crossing_at {phase} {
    list {1e6 40 -5} {1e7 20 -60} [list 1e8 0.0001 $phase] [list 1e9 -20 [expr {$phase - 40}]]
}

test worst-1 {a crossing at -120 deg leaves 60 deg} -setup {
    set dir [makeDirectory loops]
    write_loop $dir a [crossing_at -120]
} -body {
    cd $dir
    format %.1f [dict get [loop::figures {a}] phase_margin_deg]
} -cleanup {
    cd [temporaryDirectory]
    removeDirectory loops
} -result 60.0
test worst-2 {the worst of two loops in either order} -setup {
    set dir [makeDirectory loops]
    write_loop $dir a [crossing_at -120]
    write_loop $dir b [crossing_at -150]
} -body {
    cd $dir
    list [format %.1f [dict get [loop::figures {a b}] phase_margin_deg]] \
        [format %.1f [dict get [loop::figures {b a}] phase_margin_deg]]
} -cleanup {
    cd [temporaryDirectory]
    removeDirectory loops
} -result {30.0 30.0}
test worst-3 {a loop with the inverted sign is referred to 180 deg} -setup {
    set dir [makeDirectory loops]
    write_loop $dir a {{1e6 40 175} {1e7 20 120} {1e8 0.0001 60} {1e9 -20 20}}
} -body {
    cd $dir
    format %.1f [dict get [loop::figures {a}] phase_margin_deg]
} -cleanup {
    cd [temporaryDirectory]
    removeDirectory loops
} -result 60.0
test worst-4 {a loop file that was not written fails} -setup {
    set dir [makeDirectory loops]
    write_loop $dir a [crossing_at -120]
} -body {
    cd $dir
    loop::figures {a missing}
} -cleanup {
    cd [temporaryDirectory]
    removeDirectory loops
} -returnCodes error -match glob -result {*cannot read loop_missing.dat*}
test worst-5 {a loop that never reaches 0 dB fails} -setup {
    set dir [makeDirectory loops]
    write_loop $dir a {{1e6 -3 0} {1e7 -10 -45}}
} -body {
    cd $dir
    loop::figures {a}
} -cleanup {
    cd [temporaryDirectory]
    removeDirectory loops
} -returnCodes error -match glob -result {*below 0 dB*}
test worst-6 {a garbled loop file fails} -setup {
    set dir [makeDirectory loops]
    write_loop $dir a {{1e6 40 -5} {1e7 nan -60} {1e8 -1 -120}}
} -body {
    cd $dir
    loop::figures {a}
} -cleanup {
    cd [temporaryDirectory]
    removeDirectory loops
} -returnCodes error -match glob -result {*not a number*}
test figures-1 {each loop gives its largest gain and its margin} -setup {
    set dir [makeDirectory loops]
    write_loop $dir cm {{1e5 12 -2} {1e6 52 -10} {1e7 20 -60} {1e8 0.0001 -130} {1e9 -20 -170}}
    write_loop $dir differential [crossing_at -100]
} -body {
    cd $dir
    set figures [loop::figures {cm differential}]
    lmap name {cm_gain_db cm_margin_deg differential_gain_db differential_margin_deg phase_margin_deg} {
        format %.1f [dict get $figures $name]
    }
} -cleanup {
    cd [temporaryDirectory]
    removeDirectory loops
} -result {52.0 50.0 40.0 80.0 50.0}
test figures-2 {the figures do not depend on the order of the loops} -setup {
    set dir [makeDirectory loops]
    write_loop $dir cm [crossing_at -150]
    write_loop $dir differential {{1e6 55 -5} {1e7 35 -60} {1e8 0.0001 -110} {1e9 -20 -150}}
} -body {
    cd $dir
    set first [loop::figures {cm differential}]
    set second [loop::figures {differential cm}]
    list [expr {[dict get $first cm_gain_db] == [dict get $second cm_gain_db]}] \
        [format %.1f [dict get $second cm_gain_db]] [format %.1f [dict get $second differential_gain_db]] \
        [format %.1f [dict get $first phase_margin_deg]] [format %.1f [dict get $second phase_margin_deg]]
} -cleanup {
    cd [temporaryDirectory]
    removeDirectory loops
} -result {1 40.0 55.0 30.0 30.0}
test worst-7 {no loop at all fails} -body {
    loop::figures {}
} -returnCodes error -match glob -result {*no loops*}

# the loops a deck reports, from its log
test names-1 {loops are read from the deck's own lines, once each} -body {
    loop::written "x\nwritten loop_differential.dat\nwritten loop_common_mode.dat\nwritten loop_differential.dat\n"
} -result {differential common_mode}
test names-2 {a log that names no loop fails} -body {
    loop::written "phase_margin_deg = 60\n"
} -returnCodes error -match glob -result {*no loop*}

cleanupTests
