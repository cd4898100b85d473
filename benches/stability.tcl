# stability: worst phase margin over every loop the stability deck wrote
source [file join [file dirname [info script]] .. scripts measure.tcl]
measure::enter_run_folder

set loops {}
foreach code {0 1 2 3 4 5 6} { lappend loops differential_code$code }
lappend loops common_mode bias_vgp bias_vgn

set worst {}
foreach loop $loops {
    lassign [measure::loop_gain [measure::read_log loop_$loop.dat]] freqs mags phases
    set peak [tcl::mathfunc::max {*}$mags]
    if {$loop eq "common_mode"} { set cm_gain $peak }
    set margins [measure::loop_margins $loop $freqs $mags $phases]
    if {![llength $margins]} {
        puts [format "loop %s gain stays below 0 dB (peak %.2f dB), no crossover" $loop $peak]
    }
    foreach {frequency margin} $margins {
        if {$frequency eq {}} {
            puts [format "loop %s phase margin %.2f deg" $loop $margin]
            if {$loop eq "common_mode"} { set cm_margin $margin }
        } else {
            puts [format "loop %s phase margin %.2f deg at %.1f MHz, above 0 dB within a band only" $loop $margin [expr {$frequency / 1e6}]]
        }
        if {$worst eq {} || $margin < $worst} { set worst $margin }
    }
}
if {$worst eq {}} { error "no loop reached unity gain" }

# common-mode loop: low-frequency gain and its one crossover
if {![info exists cm_margin]} { error "common-mode loop: no single crossover" }
puts [format "cm_gain_db = %.3f" $cm_gain]
puts [format "cm_margin_deg = %.3f" $cm_margin]
puts [format "phase_margin_deg = %.3f" $worst]
