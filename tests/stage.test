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
    set lines [split [stage::initial_state 0.2 steady {vtop 0.54 vgp 0.31 vgn 0.63}] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 5] [lindex $lines end-1]
} -result {{.ic v(xstage.xbootinp.top)={0.66+vdig}} {.ic v(xstage.xbootinn.top)={0.46+vdig}} {.ic v(xstage.xboottop.top)={0.54+vdig}} {.ic v(xstage.gtop)={0.54+vdig}} {.ic v(xstage.xota.cmfb)=0.56}}
test start-6 {the power-up timers start run out, so the filters are in and the loops free} -body {
    set lines [split [stage::initial_state 0.2 steady {vtop 0.54 vgp 0.31 vgn 0.63}] \n]
    lsearch -inline $lines {*tmra*}
} -result {.ic v(xstage.xrefbias.tmra)={vdd} v(xstage.xrefbias.tmrb)={vdd}}
test start-2 {the input common mode moves both input boosts} -body {
    stage::input_offset -0.02
    set lines [split [stage::initial_state 0.0 steady {vtop 0.54 vgp 0.31 vgn 0.63}] \n]
    stage::input_offset 0.0
    lrange $lines 0 1
} -result {{.ic v(xstage.xbootinp.top)={0.54+vdig}} {.ic v(xstage.xbootinn.top)={0.54+vdig}}}
test start-3 {from a supply ramp no level is stated} -body {
    stage::initial_state 0.3 unpowered {}
} -result {}
test start-5 {a supply ramp starts the transient from 0 V everywhere} -body {
    set ::env(SIGNOFF_HEADER) [info script]
    set ::env(SIGNOFF_NETLIST) [info script]
    stage::clocking {50e-9}
    set deck [stage::conversion_deck ramp {0.3} 0 "Vdda vdda 0 pwl(0 0 1u {vdd})" unpowered]
    list [regexp -line {^tran .* uic$} $deck] [regexp {\.ic } $deck]
} -result {1 0}
test start-4 {an unknown start fails} -body {
    stage::initial_state 0.0 warm {vtop 0.54 vgp 0.31 vgn 0.63}
} -returnCodes error -match glob -result {*unknown start*}
test start-7 {the bias-loop gates start at their own levels, and nothing is a nodeset} -body {
    set lines [split [stage::initial_state 0.2 steady {vtop 0.54 vgp 0.31 vgn 0.63}] \n]
    list [lindex $lines end] [llength [lsearch -all $lines {.nodeset*}]]
} -result {{.ic v(xstage.vgp)=0.31 v(xstage.vgn)=0.63} 0}
test bias-1 {the top-plate level is read from its log line} -body {
    stage::top_from_log "op done\nvtop_level 0.627276\n" 1.08
} -result 0.627276
test bias-2 {a log without the top-plate level fails} -body {
    stage::top_from_log "op done\nvgp_level 0.31\n" 1.08
} -returnCodes error -match glob -result {*no vtop_level*}
test bias-3 {a garbled top-plate level fails} -body {
    stage::top_from_log "vtop_level nan\n" 1.08
} -returnCodes error -match glob -result {*not a number*}
test bias-4 {a top-plate level outside the supply fails, and so does one at ground} -body {
    list [catch {stage::top_from_log "vtop_level 1.5\n" 1.08} one] $one [catch {stage::top_from_log "vtop_level 0\n" 1.08} two] $two
} -result {1 {bias levels: vtop at 1.5 V lies outside the supply} 1 {bias levels: vtop at 0 V lies outside the supply}}
test bias-5 {the gate level is where the current falls through zero, interpolated} -body {
    format %.4f [stage::crossing vgp {0.0 0.1 0.2 0.3 0.4} {2e-6 1.5e-6 1e-6 -1e-6 -2e-6}]
} -result 0.2500
test bias-6 {a crossing off the middle of its step lands where the line puts it} -body {
    format %.4f [stage::crossing vgn {0.5 0.6 0.7} {3e-7 1e-7 -3e-7}]
} -result 0.6250
test bias-7 {a current that rises through zero is an unstable state and fails} -body {
    stage::crossing vgp {0.0 0.1 0.2} {-1e-6 -1e-7 1e-6}
} -returnCodes error -match glob -result {*unstable*}
test bias-8 {two stable crossings and the unstable one between them fail} -body {
    stage::crossing vgp {0.0 0.1 0.2 0.3 0.4 0.5} {1e-6 -1e-6 -1e-6 1e-6 1e-6 -1e-6}
} -returnCodes error -match glob -result {*unstable*}
test bias-9 {a sweep without a crossing fails} -body {
    stage::crossing vgp {0.0 0.1 0.2} {1e-6 5e-7 1e-7}
} -returnCodes error -match glob -result {*0 times*}
test bias-10 {a garbled or short sweep fails} -body {
    list [catch {stage::crossing vgp {0.0 0.1} {1e-6 nan}} one] $one [catch {stage::crossing vgp {0.0 0.1 0.2} {1e-6 -1e-6}} two] $two
} -result {1 {vgp: not a number: 'nan'} 1 {vgp: 3 inputs against 2 results}}
test solver-1 {decks run on KLU unless the default solver is asked for} -body {
    set ::env(SIGNOFF_HEADER) [info script]
    set ::env(SIGNOFF_NETLIST) [info script]
    stage::clocking {50e-9}
    set klu [stage::conversion_deck solver {0.3} 0 "Vdda vdda 0 pwl(0 0 1u {vdd})" unpowered]
    stage::solver sparse
    set sparse [stage::conversion_deck solver {0.3} 0 "Vdda vdda 0 pwl(0 0 1u {vdd})" unpowered]
    stage::solver klu
    list {*}[regexp -line -inline {^\.option .*$} $klu] {*}[regexp -line -inline {^\.option .*$} $sparse]
} -result {{.option method=trap reltol=1e-4 klu} {.option method=trap reltol=1e-4 sparse}}
test precision-1 {gear and its tolerance reach the deck, and an unknown method fails} -body {
    stage::clocking {50e-9}
    stage::precision 1e-3 1e-9 gear
    set deck [stage::conversion_deck precision {0.3} 0 "Vdda vdda 0 pwl(0 0 1u {vdd})" unpowered]
    stage::precision 1e-4
    list {*}[regexp -line -inline {^\.option .*$} $deck] {*}[regexp -line -inline {^tran .*$} $deck] \
        [catch {stage::precision 1e-4 1e-9 euler}]
} -result {{.option method=gear reltol=1e-3 klu} {tran 20p 76n 0 1n uic} 1}
test solver-2 {an unknown solver fails} -body {
    stage::solver umfpack
} -returnCodes error -match glob -result {*unknown solver*}
test warmup-1 {warm-up alternates the full-scale codes and ends on the negative one} -body {
    list [stage::warmup 4] [catch {stage::warmup 3}] [catch {stage::warmup 2}]
} -result {{0.3975 -0.3975 0.3975 -0.3975} 1 1}
set warm "conversion 0 0.3031 0 0 0 0 0 0\nconversion 1 -0.3052 0 0 0 0 0 0\nconversion 2 0.30047 0 0 0 0 0 0\nconversion 3 -0.30049 0 0 0 0 0 0\nconversion 4 0.30049 1 1 1 1 1 1\nconversion 5 -0.30052 0 0 0 0 0 0\nconversion 6 0.3 1 1 1 1 1 1\n"
test warmup-2 {each conversion is compared with the last one of its own code} -body {
    stage::warmup_cycles test $warm 6
} -output "warm-up of test repeats after 5 of 6 conversions\n" -result 5
test warmup-3 {a residue still moving at the last warm-up conversion of either code fails} -body {
    list [catch {stage::warmup_cycles test [string map {-0.30052 -0.30065} $warm] 6} one] \
        [catch {stage::warmup_cycles test [string map {"4 0.30049" "4 0.30060"} $warm] 6} other] \
        [string match {*warm-up of test*moves by 0.1600 mV*} $one] [string match {*moves by 0.1300 mV*} $other]
} -result {1 1 1 1}
test warmup-4 {a missing warm-up conversion fails} -body {
    stage::warmup_cycles test [string map {"conversion 1 " "conv 1 "} $warm] 6
} -returnCodes error -match glob -result {*5 of 6 conversions*}
test warmup-6 {a warm-up later in the run is read from its own first conversion} -body {
    stage::warmup_cycles test $warm 4 2
} -output "warm-up of test repeats after 3 of 4 conversions\n" -result 3
test warmup-5 {a deck counts its conversions after the warm-up} -body {
    stage::clocking {50e-9}
    set deck [stage::conversion_deck warm [concat [stage::warmup 4] {0.3}] 4 "Vdda vdda 0 {vdd}" unpowered]
    regexp -line -inline {^meas tran current_vdda .*$} $deck
} -result {{meas tran current_vdda avg i(vdda) from=225n to=275n}}
test offsets-1 {each conversion takes its own input common mode, changed with its input} -body {
    stage::clocking {50e-9}
    stage::input_offsets {0.0 0.02}
    set lines [split [stage::input_sources {0.2 -0.2}] \n]
    stage::input_offset 0.0
    set lines
} -result {{Vinp inp_source 0 pwl(0 0.66 35n 0.66 35.1n 0.48)} {Vinn inn_source 0 pwl(0 0.46 35n 0.46 35.1n 0.68)}}
test offsets-2 {a garbled common mode fails} -body {
    stage::input_offsets {0.0 high}
} -returnCodes error -match glob -result {*not a number*}
test pause-1 {a paused transient stops at each time, runs its lines and resumes to the end} -body {
    stage::clocking {50e-9}
    stage::pause_at {35e-9 {{let a = 1}} 85e-9 {{let b = 2}}}
    set deck [stage::conversion_deck pause {0.1 0.2} 0 "Vdda vdda 0 {vdd}" unpowered]
    set sources [regexp -all -line -inline {^Vsearch.*$} $deck]
    stage::pause_at {}
    set start [string first "stop when" $deck]
    list $sources [string range $deck $start [expr {[string first "\nlet held" $deck] - 1}]]
} -result {{{Vsearchp inp_source inp_stimulus dc 0} {Vsearchn inn_source inn_stimulus dc 0}} {stop when time = 35n
stop when time = 85n
tran 20p 126n 0 1n uic
let a = 1
resume
let b = 2
resume}}
test pause-2 {pauses out of order fail} -body {
    stage::pause_at {85e-9 {} 35e-9 {}}
} -returnCodes error -match glob -result {*does not follow*}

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

test levels-1 {loop levels are read 2 ns before clk rises ahead of the next conversion} -body {
    stage::clocking {50e-9}
    regexp -inline {at=\S+} [lindex [split [stage::levels 0 first] \n] 1]
} -result at=48n
test levels-2 {levels are taken in the order they were measured} -body {
    set log "levels last 0.54 0.12 0.543 0.96 0.16 0.97 0.15 0.561\nlevels first 0.53 0.12 0.543 0.96 0.16 0.97 0.15 0.548\n"
    stage::level_figures $log
} -result {vx_cm_v 0.5400 tail_v 0.1200 vtop_v 0.5430 refup_p_v 0.9600 refdn_p_v 0.1600 refup_n_v 0.9700 refdn_n_v 0.1500 out_cm_v 0.5610 outcm_first_error_mv 12.00}
test levels-3 {the first conversion's common-mode error is a distance, above vcm too} -body {
    set log "levels last 0.54 0.12 0.543 0.96 0.16 0.97 0.15 0.561\nlevels first 0.53 0.12 0.543 0.96 0.16 0.97 0.15 0.5635\n"
    lindex [stage::level_figures $log] end
} -result 3.50
test levels-4 {a log without the first conversion's levels fails} -body {
    stage::level_figures "levels last 0.54 0.12 0.543 0.96 0.16 0.97 0.15 0.561\n"
} -returnCodes error -match glob -result {*levels first*}
test levels-5 {a garbled level fails} -body {
    stage::level_figures "levels last 0.54 0.12 0.543 0.96 0.16 0.97 0.15 0.561\nlevels first 0.53 0.12 nan 0.96 0.16 0.97 0.15 0.548\n"
} -returnCodes error -match glob -result {*not a number*}

test levels-6 {the deck saves every vector the probes read, once each} -body {
    stage::probe_nodes
} -result {v(xstage.vxp) v(xstage.vxn) v(xstage.xota.xcore_tail) v(xstage.vtop) v(xstage.refup_p) v(xstage.refdn_p) v(xstage.refup_n) v(xstage.refdn_n) v(outp) v(outn)}

test gain-1 {three inputs a centre, and an error of either sign in the worse code} -body {
    set rows {}
    foreach vin [stage::gain_inputs {-0.3 0.3}] code {0 0 0 6 6 6} {
        set slope [expr {$code ? 3.98 : 4.0}]
        lappend rows [list $vin [expr {$slope * $vin - ($code - 3) * 0.4}] $code]
    }
    list [lmap value [stage::gain_inputs {0.1}] {format %.2f $value}] [format %.3f [stage::gain_error_pct $rows]]
} -result {{0.06 0.10 0.14} 0.500}
test gain-2 {a group split over two codes, or a short group, fails} -body {
    list [catch {stage::gain_error_pct {{0.26 -0.16 6} {0.3 0.0 6} {0.34 0.16 5}}}] \
        [catch {stage::gain_error_pct {{0.26 -0.16 6} {0.3 0.0 6}}}]
} -result {1 1}
test settling-1 {references that agree give the error of the worse fast step} -body {
    set rows {{0.3975 0.3880 6} {-0.3975 -0.3876 0} {0.3975 0.3884 6} {-0.3975 -0.3881 0} {0.3975 0.38841 6} {-0.3975 -0.38812 0}}
    stage::settling_figures $rows 0
} -result {reference_difference_pct 0.00250 error_pct 0.06500}
test settling-2 {references apart by more than 0.005 % FS give no error figure} -body {
    set rows {{0 0 0} {0.3975 0.3880 6} {-0.3975 -0.3876 0} {0.3975 0.3884 6} {-0.3975 -0.3881 0} {0.3975 0.3880 6} {-0.3975 -0.38812 0}}
    stage::settling_figures $rows 1
} -output "references 0.05000 % FS apart, more than 0.005, so no settling figure\n" -result {reference_difference_pct 0.05000}
test settling-3 {a step that did not reach full scale, or a missing step, fails} -body {
    list [catch {stage::settling_figures {{0 0.388 6} {0 -0.388 0} {0 0.388 6} {0 -0.388 0} {0 0.1 6} {0 -0.388 0}} 0}] \
        [catch {stage::settling_figures {{0 0.388 6} {0 -0.388 0} {0 0.388 6} {0 -0.388 0} {0 0.388 6}} 0}] \
        [catch {stage::settling_figures {{0 0.388 6} {0 -0.388 0} {0 0.388 6} {0 -0.388 0} {0 0.388 6} {0 0.388 6}} 0}]
} -result {1 1 1}

cleanupTests
