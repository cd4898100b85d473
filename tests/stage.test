# Tests of the stage bench stimulus and log reading
package require tcltest
namespace import ::tcltest::*
set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts spice.tcl]
source [file join $here .. scripts stage.tcl]

test timing-1 {sample instants follow the periods, the last one repeating} -body {
    stage::clocking {50e-9 550e-9}
    list [stage::ns [stage::sample_time 0]] [stage::ns [stage::sample_time 1]] [stage::ns [stage::sample_time 2]] [stage::ns [stage::sample_time 3]]
} -result {25n 75n 625n 1175n}
test timing-2 {a period too short to track fails} -body {
    stage::clocking {20e-9}
} -returnCodes error -match glob -result {*too short*}
test clock-1 {clk falls at each sample and rises a tracking time before the next} -body {
    stage::clocking {50e-9}
    stage::clock_source 1
} -result {Vclk clk_source 0 pwl(0 {vdig} 25n {vdig} 25.1n 0 50n 0 50.1n {vdig})}
test input-1 {inputs split about vcm, plus side up for a positive input} -body {
    stage::clocking {50e-9}
    stage::input_offset 0.0
    lindex [split [stage::input_sources {0.2 -0.2}] \n] 0
} -result {Vinp inp_source 0 pwl(0 0.66 35n 0.66 35.1n 0.46)}
test input-2 {the common-mode offset moves both inputs the same way} -body {
    stage::input_offset 0.02
    set lines [split [stage::input_sources {0.0}] \n]
    stage::input_offset 0.0
    set lines
} -result {{Vinp inp_source 0 pwl(0 0.58)} {Vinn inn_source 0 pwl(0 0.58)}}
test results-1 {conversion lines become input, residue and code} -body {
    set ::env(SIGNOFF_VDIG) 1.2
    stage::results "conversion 0 0.01 1.2 1.2 1.2 1.19 0.01 0.0\nconversion 1 -0.02 0 0 0 0 0 0\n" {0.1 -0.3}
} -result {{0.1 0.01 4} {-0.3 -0.02 0}}
test results-2 {a missing conversion fails} -body {
    set ::env(SIGNOFF_VDIG) 1.2
    stage::results "conversion 0 0.01 1.2 1.2 1.2 0 0 0\n" {0.0 0.1}
} -returnCodes error -match glob -result {*1 conversions for 2 inputs*}
test results-3 {a garbled residue fails} -body {
    stage::results "conversion 0 nan 1.2 1.2 1.2 0 0 0\n" {0.0}
} -returnCodes error -match glob -result {*not a number*}
test power-1 {power adds every source, drawn current negative} -body {
    set ::env(SIGNOFF_VDD) 1.2
    set ::env(SIGNOFF_VDIG) 1.2
    set log "supply vdda -1e-3\nsupply vddd -0.5e-3\nsupply vrefp 0\nsupply vrefm 0\nsupply vcm 1e-6\n"
    format %.4f [stage::power_mw $log]
} -result 1.7994
test power-2 {a missing supply fails} -body {
    stage::power_mw "supply vdda -1e-3\n"
} -returnCodes error -match glob -result {*1 of 5*}
test start-1 {tracking starts with the boost capacitors charged above each input} -body {
    stage::input_offset 0.0
    set lines [split [stage::initial_state 0.2 steady 0.78] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines end]
} -result {{.ic v(xstage.xbootinp.top)={0.66+vdig}} {.ic v(xstage.xbootinn.top)={0.46+vdig}} {.ic v(xstage.xboottop.top)={0.56+vdig}} {.ic v(xstage.xota.cmfb)=0.78}}
test start-6 {the power-up timers start run out, so the filters are in and the loops free} -body {
    set lines [split [stage::initial_state 0.2 steady 0.78] \n]
    lsearch -inline $lines {*tmra*}
} -result {.ic v(xstage.xrefbias.tmra)={vdd} v(xstage.xrefbias.tmrb)={vdd}}
test start-2 {the input common mode moves both input boosts} -body {
    stage::input_offset -0.02
    set lines [split [stage::initial_state 0.0 steady 0.7] \n]
    stage::input_offset 0.0
    lrange $lines 0 1
} -result {{.ic v(xstage.xbootinp.top)={0.54+vdig}} {.ic v(xstage.xbootinn.top)={0.54+vdig}}}
test start-3 {from a supply ramp no level is stated} -body {
    stage::initial_state 0.3 unpowered 0
} -result {}
test start-5 {a supply ramp starts the transient from 0 V everywhere} -body {
    set ::env(SIGNOFF_HEADER) [info script]
    set ::env(SIGNOFF_NETLIST) [info script]
    stage::clocking {50e-9}
    set deck [stage::conversion_deck ramp {0.3} 0 "Vdda vdda 0 pwl(0 0 1u {vdd})" unpowered]
    list [regexp -line {^tran .* uic$} $deck] [regexp {\.ic } $deck]
} -result {1 0}
test start-4 {an unknown start fails} -body {
    stage::initial_state 0.0 warm 0.7
} -returnCodes error -match glob -result {*unknown start*}
test cmref-1 {the replica level is read from its log line} -body {
    stage::cmref_from_log "op done\ncmref_level 0.778084\n" 1.2
} -result 0.778084
test cmref-2 {a missing level fails} -body {
    stage::cmref_from_log "op done\n" 1.2
} -returnCodes error -match glob -result {*no cmref_level*}
test cmref-3 {a garbled level fails} -body {
    stage::cmref_from_log "cmref_level nan\n" 1.2
} -returnCodes error -match glob -result {*not a number*}
test cmref-4 {a level beyond the supply fails} -body {
    stage::cmref_from_log "cmref_level 1.25\n" 1.2
} -returnCodes error -match glob -result {*outside the supply*}
test log-1 {a transient operating point fails the run} -body {
    spice::check_log transfer "Note: Transient op started\nNote: Transient op finished successfully\n"
} -returnCodes error -match glob -result {*Transient op started*}
test log-2 {a converged start passes} -body {
    spice::check_log transfer "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
test env-1 {a bench outside signoff fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    spice::env SIGNOFF_DIR
} -returnCodes error -match glob -result {*not set*}

cleanupTests
