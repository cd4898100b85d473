# Tests of the measurement procedures
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# residue
test residue-1 {ideal residue at every code centre is zero} -body {
    set result {}
    foreach vin {-0.3 -0.2 -0.1 0 0.1 0.2 0.3} {
        lappend result [measure::ideal_residue $vin [measure::ideal_code $vin]]
    }
    expr {[measure::peak_residue_mv $result] < 1e-9}
} -result 1
test residue-2 {a code edge gives the residue its full swing with the right sign} -body {
    list [expr {round([measure::ideal_residue 0.0499 3] * 1000)}] [expr {round([measure::ideal_residue 0.0501 4] * 1000)}]
} -result {200 -200}
test residue-3 {error of a residue that is off by 12 mV at one centre} -body {
    measure::residue_error_mv {-0.3 0 0.3} {0.0 0.012 0.0}
} -match glob -result 12.0*
test residue-4 {the worst error is found in either order} -body {
    list [measure::residue_error_mv {0 0.1} {0.005 -0.009}] [measure::residue_error_mv {0.1 0} {-0.009 0.005}]
} -match glob -result {9.0* 9.0*}
test residue-5 {a residue with doubled gain is caught} -body {
    expr {[measure::residue_error_mv {0.02} {0.16}] > 70}
} -result 1
test residue-6 {peak residue keeps the larger magnitude of either sign} -body {
    list [measure::peak_residue_mv {0.1 -0.23 0.2}] [measure::peak_residue_mv {-0.2 0.23 0.1}]
} -match glob -result {230.0* 230.0*}
test residue-7 {garbled residue fails} -body {
    measure::residue_error_mv {0 0.1} {0.0 nan}
} -returnCodes error -match glob -result {*not a number*}
test residue-8 {missing residue fails} -body {
    measure::residue_error_mv {0 0.1} {0.0}
} -returnCodes error -match glob -result {*inputs against*}

# thermometer and search
test code-1 {thermometer code counts the high bits} -body {
    list [measure::thermometer_code {1 1 1 0 0 0}] [measure::thermometer_code {0 0 0 0 0 0}] [measure::thermometer_code {1 1 1 1 1 1}]
} -result {3 0 6}
test code-2 {a bubble fails} -body {
    measure::thermometer_code {1 0 1 0 0 0}
} -returnCodes error -match glob -result {*bubble*}
test code-3 {bisection keeps the edge inside the bracket on both sides} -body {
    list [measure::bisect 0.0 0.1 0.05 3 3] [measure::bisect 0.0 0.1 0.05 4 3]
} -result {{0.05 0.1} {0.0 0.05}}

# settling
test settling-1 {a 0.4 mV miss on the 0.8 V range is 0.05 %} -body {
    measure::settling_error_pct {0.3896} {0.39}
} -match glob -result 0.05*
test settling-2 {worst of both polarities in either order} -body {
    list [measure::settling_error_pct {0.3898 -0.3892} {0.39 -0.39}] [measure::settling_error_pct {-0.3892 0.3898} {-0.39 0.39}]
} -match glob -result {0.1* 0.1*}
test settling-3 {missing settled value fails} -body {
    measure::settling_error_pct {0.39 -0.39} {0.39}
} -returnCodes error -match glob -result {*inputs against*}

test difference-1 {runs 0.2 mV apart at one input, in either order and sign} -body {
    list [format %.4f [expr {1000 * [measure::worst_difference runs {0.1 -0.3 0.0} {0.1 -0.3002 0.00005}]}]] \
        [format %.4f [expr {1000 * [measure::worst_difference runs {0.1 -0.3002 0.00005} {0.1 -0.3 0.0}]}]]
} -result {0.2000 0.2000}
test difference-2 {a missing or garbled run fails} -body {
    list [catch {measure::worst_difference runs {0.1 0.2} {0.1}} message] $message \
        [catch {measure::worst_difference runs {0.1 0.2} {0.1 nan}}]
} -result {1 {runs: 2 inputs against 1 results} 1}
test references-1 {references 0.04 mV apart are 0.005 % FS} -body {
    format %.5f [measure::reference_difference_pct {0.39004 -0.39} {0.39 -0.39}]
} -result 0.00500
test references-2 {worst input in either order} -body {
    list [format %.4f [measure::reference_difference_pct {0.39 -0.38992} {0.39001 -0.39}]] \
        [format %.4f [measure::reference_difference_pct {-0.38992 0.39} {-0.39 0.39001}]]
} -result {0.0100 0.0100}
test references-3 {a missing or garbled reference fails} -body {
    list [catch {measure::reference_difference_pct {0.39 -0.39} {0.39}}] \
        [catch {measure::reference_difference_pct {0.39 nan} {0.39 -0.39}}]
} -result {1 1}

# gain
test gain-1 {slope of 3.98 is 0.5 % low} -body {
    measure::gain_error_pct {-0.02 0.02} [list [expr {-0.02 * 3.98}] [expr {0.02 * 3.98}]]
} -match glob -result 0.5*
test gain-2 {a halved gain is caught as 50 %} -body {
    measure::gain_error_pct {-0.02 0.02} {-0.04 0.04}
} -match glob -result 50.0*
test gain-3 {an inverted residue is caught} -body {
    expr {[measure::gain_error_pct {-0.02 0.02} {0.08 -0.08}] > 100}
} -result 1
test gain-4 {worst code in either order} -body {
    set a [measure::gain_error_pct {-0.02 0.02 0.08 0.12} {-0.0796 0.0796 -0.08 0.08}]
    set b [measure::gain_error_pct {0.08 0.12 -0.02 0.02} {-0.08 0.08 -0.0796 0.0796}]
    list [expr {round($a * 100)}] [expr {round($b * 100)}]
} -result {50 50}
test gain-5 {two inputs in different codes fail} -body {
    measure::gain_error_pct {0.04 0.06} {0.16 -0.16}
} -returnCodes error -match glob -result {*different codes*}

test gain-6 {five inputs on a line of slope 3.98 are 0.5 % low, offset or not} -body {
    set vins {0.06 0.08 0.1 0.12 0.14}
    set residues {}
    foreach v $vins { lappend residues [expr {3.98 * ($v - 0.1) + 0.003}] }
    format %.4f [measure::gain_error_pct $vins $residues 5]
} -result 0.5000
test gain-7 {least squares: 2 mV on the end residue moves the slope by 0.002 x 0.04 / 0.004 = 0.02, or 0.5 %} -body {
    set vins {-0.04 -0.02 0.0 0.02 0.04}
    set residues {-0.16 -0.08 0.0 0.08 0.162}
    format %.3f [measure::gain_error_pct $vins $residues 5]
} -result 0.500
test gain-8 {worst group of five in either order} -body {
    set low {0.06 0.08 0.1 0.12 0.14}
    set centre {-0.04 -0.02 0.0 0.02 0.04}
    set good {-0.16 -0.08 0.0 0.08 0.16}
    set halved {-0.08 -0.04 0.0 0.04 0.08}
    list [format %.1f [measure::gain_error_pct [concat $centre $low] [concat $good $halved] 5]] \
         [format %.1f [measure::gain_error_pct [concat $low $centre] [concat $halved $good] 5]]
} -result {50.0 50.0}
test gain-9 {a group across two codes fails} -body {
    measure::gain_error_pct {0.02 0.04 0.06 0.08 0.1} {0.08 0.16 -0.16 -0.08 0.0} 5
} -returnCodes error -match glob -result {*different codes*}
test gain-10 {inputs that do not fill the groups fail} -body {
    measure::gain_error_pct {-0.04 -0.02 0.0 0.02} {-0.16 -0.08 0.0 0.08} 5
} -returnCodes error -match glob -result {*groups of 5*}
test gain-11 {a garbled residue fails} -body {
    measure::gain_error_pct {-0.04 -0.02 0.0 0.02 0.04} {-0.16 -0.08 nan 0.08 0.16} 5
} -returnCodes error -match glob -result {*not a number*}

# spectrum and rejection
proc tone {count bin amplitude {offset 0.0}} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$offset + $amplitude * sin(2 * acos(-1) * $bin * $n / $count + 0.3)}]
    }
    return $samples
}
test dft-1 {amplitude of a tone in its bin, offset ignored} -body {
    expr {round([measure::bin_amplitude [tone 32 4 0.002 0.39] 4] * 1e6)}
} -result 2000
test dft-2 {nothing in another bin} -body {
    expr {[measure::bin_amplitude [tone 32 4 0.002] 5] < 1e-9}
} -result 1
test rejection-1 {5 mV on the supply and 25 uV at the input is 46.02 dB} -body {
    set even [tone 32 4 [expr {4 * 25e-6}] -0.3]
    set odd [tone 32 4 [expr {4 * 10e-6}] 0.3]
    set mixed {}
    foreach a $even b $odd { lappend mixed $a $b }
    format %.2f [measure::rejection_db 0.005 $mixed 4]
} -result 46.02
test rejection-2 {the worse code is kept in either order} -body {
    set loud [tone 32 4 [expr {4 * 25e-6}]]
    set quiet [tone 32 4 [expr {4 * 10e-6}]]
    set first {}
    set second {}
    foreach a $loud b $quiet { lappend first $a $b; lappend second $b $a }
    list [format %.1f [measure::rejection_db 0.005 $first 4]] [format %.1f [measure::rejection_db 0.005 $second 4]]
} -result {46.0 46.0}
test rejection-3 {a garbled conversion fails} -body {
    measure::rejection_db 0.005 [lreplace [tone 64 8 0.001] 3 3 x] 4
} -returnCodes error -match glob -result {*not a number*}

# phase margin
proc two_pole {gain p1 p2} {
    set freqs {}
    set mags {}
    set phases {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {1e3 * pow(10, $k / 15.0)}]
        set mag [expr {$gain / sqrt((1 + pow($f / $p1, 2)) * (1 + pow($f / $p2, 2)))}]
        lappend freqs $f
        lappend mags [expr {20 * log10($mag)}]
        lappend phases [expr {-(atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
    }
    list $freqs $mags $phases
}
test pm-1 {poles at 100 kHz and 100 MHz with a gain of 1000 give 51.8 degrees} -body {
    lassign [two_pole 1000 1e5 1e8] f m p
    expr {abs([measure::phase_margin_deg $f $m $p] - 51.8) < 1.0}
} -result 1
test pm-2 {phase given as 180 at DC (inverting probe) reads the same} -body {
    lassign [two_pole 1000 1e5 1e8] f m p
    set shifted {}
    foreach x $p { lappend shifted [expr {$x + 180}] }
    expr {abs([measure::phase_margin_deg $f $m $shifted] - [measure::phase_margin_deg $f $m $p]) < 0.01}
} -result 1
test pm-5 {a low-frequency phase bump of 39 degrees leaves the reference at 0} -body {
    lassign [two_pole 1000 1e5 1e8] f m p
    set bumped [lreplace $p 0 0 39.0]
    expr {abs([measure::phase_margin_deg $f $m $bumped] - 51.8) < 1.0}
} -result 1
test pm-3 {a loop below 0 dB fails} -body {
    measure::phase_margin_deg {1 10} {-3 -10} {0 -10}
} -returnCodes error -match glob -result {*below 0 dB*}
test pm-4 {no crossing fails} -body {
    measure::phase_margin_deg {1 10} {30 20} {0 -10}
} -returnCodes error -match glob -result {*no unity-gain crossing*}

test unwrap-1 {a jump through 180 degrees is taken out} -body {
    measure::unwrap {170 -170 -150 170}
} -result {170.0 190.0 210.0 170.0}
test loops-1 {a differential loop that never reaches 0 dB fails, either code} -body {
    list [catch {measure::loop_margins differential_code0 {1e6 1e7 1e8} {-2 -5 -20} {0 -45 -90}} message] $message \
        [catch {measure::loop_margins differential_code6 {1e6 1e7 1e8} {-0.5 -5 -20} {0 -45 -90}}]
} -result {1 {differential_code0: loop gain never reaches 0 dB (peak -2.00 dB)} 1}
test loops-2 {a bias loop below 0 dB gives no margin and does not fail} -body {
    measure::loop_margins bias_vgp {1e6 1e7 1e8} {-2 -5 -20} {0 -45 -90}
} -result {}
test loops-3 {a loop above 0 dB at low frequency gives its one crossover} -body {
    lassign [measure::loop_margins differential_code3 {1e6 1e7 1e8} {20 0.5 -20} {0 -120 -170}] frequency margin
    list $frequency [expr {$margin > 55 && $margin < 62}]
} -result {{} 1}
test loops-4 {a loop above 0 dB within a band gives each crossing} -body {
    llength [measure::loop_margins bias_vgn {1e6 2e6 4e6 8e6 16e6} {-3 -1 1 -1 -3} {60 40 0 -50 -60}]
} -result 4
test loops-5 {garbled or unequal data fail} -body {
    list [catch {measure::loop_margins differential_code0 {1e6 1e7} {20 x} {0 -45}}] \
        [catch {measure::loop_margins differential_code0 {1e6 1e7} {20} {0 -45}}]
} -result {1 1}
test band-1 {a loop above 0 dB within a band gets a margin at each crossing} -body {
    set margins [measure::band_margins {1e6 2e6 4e6 8e6 16e6} {-3 -1 1 -1 -3} {60 40 0 -50 -60}]
    lmap value $margins { format %.4g $value }
} -result {2.828e+06 160 5.657e+06 155}
test band-2 {an inverting probe reads the same margins} -body {
    set margins [measure::band_margins {1e6 2e6 4e6 8e6 16e6} {-3 -1 1 -1 -3} {240 220 180 130 120}]
    lmap value $margins { format %.4g $value }
} -result {2.828e+06 160 5.657e+06 155}
test band-3 {a garbled phase fails} -body {
    measure::band_margins {1e6 2e6 4e6} {-1 1 -1} {0 nan 0}
} -returnCodes error -match glob -result {*not a number*}
test band-4 {lists of unequal length fail} -body {
    measure::band_margins {1e6 2e6 4e6} {-1 1} {0 0 0}
} -returnCodes error -match glob -result {*inputs against*}

# start-up and thresholds
test startup-1 {cycles until the residue stays settled} -body {
    measure::settled_after {0 0.1 0.38 0.3899 0.39 0.39} 0.0004
} -result 3
test startup-2 {a late excursion counts} -body {
    measure::settled_after {0.39 0.39 0.2 0.39 0.39} 0.0004
} -result 3
test warmup-1 {a residue repeating within 0.08 mV from the fourth conversion} -body {
    measure::warmup_cycles {0.0021 0.0009 0.00035 0.00031 0.00028 0.00029} 0.00008
} -result 4
test warmup-2 {a step of twice the tolerance between the last two fails} -body {
    measure::warmup_cycles {0.001 0.0004 0.0004 0.00024} 0.00008
} -returnCodes error -match glob -result {*moves by 0.1600 mV between the last two of 4*}
test warmup-3 {a repeat that does not last is not counted, either sign} -body {
    list [measure::warmup_cycles {0.001 0.001 0.0005 0.00045 0.00044} 0.00008] \
        [measure::warmup_cycles {-0.001 -0.001 -0.0005 -0.00045 -0.00044} 0.00008]
} -result {4 4}
test warmup-5 {alternating codes repeat against the conversion two before} -body {
    list [measure::warmup_cycles {0.31 -0.31 0.3001 -0.3002 0.30005 -0.30025 0.30008 -0.3003} 0.00008 2] \
        [catch {measure::warmup_cycles {0.31 -0.31 0.3001 -0.3002} 0.00008 1}]
} -result {5 1}
test warmup-6 {a stride of zero or fewer residues than a stride and one fail} -body {
    list [catch {measure::warmup_cycles {0.1 0.1 0.1} 0.00008 0}] [catch {measure::warmup_cycles {0.1 0.1} 0.00008 2}]
} -result {1 1}
test memory-1 {memory in % FS, either order, factor of 2 visible} -body {
    list [format %.4f [measure::memory_pct 0.0012 -0.0004]] [format %.4f [measure::memory_pct -0.0004 0.0012]] \
        [measure::memory_pct 0.0004 0.0004]
} -result {0.2000 0.2000 0.0}
test memory-2 {a missing or garbled residue fails} -body {
    list [catch {measure::memory_pct 0.001}] [catch {measure::memory_pct 0.001 nan}]
} -result {1 1}
test warmup-4 {a single, missing or garbled residue fails} -body {
    list [catch {measure::warmup_cycles {0.1} 0.00008}] [catch {measure::warmup_cycles {0.1 x} 0.00008}] \
        [catch {measure::warmup_cycles {0.1 0.1} 0}]
} -result {1 1 1}
test thresholds-1 {worst threshold error in mV, either sign} -body {
    list [measure::threshold_error_mv {-0.25 -0.15 -0.05 0.05 0.15 0.262}] [measure::threshold_error_mv {-0.262 -0.15 -0.05 0.05 0.15 0.25}]
} -match glob -result {12.0* 12.0*}
test thresholds-4 {thresholds well inside a 128 mV search pass} -body {
    measure::thresholds_inside {-0.313 -0.15 -0.05 0.05 0.15 0.25} 0.128 8
} -result {-0.313 -0.15 -0.05 0.05 0.15 0.25}
test thresholds-5 {a bisection stuck at the upper edge fails} -body {
    measure::thresholds_inside {-0.25 -0.15 -0.05 0.05 0.15 0.3775} 0.128 8
} -returnCodes error -match glob -result {comparator 5: *edge*}
test thresholds-6 {a bisection stuck at the lower edge fails, on any comparator} -body {
    measure::thresholds_inside {-0.25 -0.15 -0.1775 0.05 0.15 0.25} 0.128 8
} -returnCodes error -match glob -result {comparator 2: *edge*}
test thresholds-7 {the edge follows the window and the step count: 63 mV off is the edge of a 64 mV, six-step search} -body {
    measure::thresholds_inside {-0.313 -0.15 -0.05 0.05 0.15 0.25} 0.064 6
} -returnCodes error -match glob -result {comparator 0: *}
test thresholds-8 {a garbled threshold fails} -body {
    measure::thresholds_inside {-0.25 -0.15 nan 0.05 0.15 0.25} 0.128 8
} -returnCodes error -match glob -result {*not a number*}
test thresholds-2 {five thresholds fail} -body {
    measure::threshold_error_mv {-0.25 -0.15 -0.05 0.05 0.15}
} -returnCodes error -match glob -result {*at least 6*}

# log values
test values-1 {reads name = value lines} -body {
    set values [measure::read_values "x = 1.5e-3\nnoise\nbeta_ratio = 2.1\n"]
    list [measure::value $values x] [measure::value $values beta_ratio]
} -result {1.5e-3 2.1}
test values-2 {a missing value fails} -body {
    measure::value [measure::read_values "x = 1\n"] y
} -returnCodes error -match glob -result {*missing value*}

# noise estimate
test noise-1 {no transfer noise leaves the kT/C terms: 101.5 uV sampled and 57.5 uV battery at 85 C} -body {
    format %.1f [expr {1e6 * [measure::input_noise 0.0 358.15]}]
} -result 116.7
test noise-2 {400 uV at the output adds 100 uV at the input} -body {
    set quiet [measure::input_noise 0.0 358.15]
    set loud [measure::input_noise 400e-6 358.15]
    format %.1f [expr {1e6 * sqrt($loud * $loud - $quiet * $quiet)}]
} -result 100.0
test noise-3 {a garbled or negative noise fails} -body {
    list [catch {measure::input_noise nan 300}] [catch {measure::input_noise -1e-6 300}] [catch {measure::input_noise 1e-6 0}]
} -result {1 1 1}

# feedback factor ratio
test ratio-1 {worst ratio and its code, in either order} -body {
    list [measure::worst_ratio {0.44 0.40 0.45} {0.2 0.2 0.2}] [measure::worst_ratio {0.45 0.40 0.44} {0.2 0.2 0.2}]
} -result {{2.0 1} {2.0 1}}
test ratio-2 {a halved feedback factor halves the ratio} -body {
    lindex [measure::worst_ratio {0.22} {0.22}] 0
} -result 1.0
test ratio-3 {a negative or missing factor fails} -body {
    list [catch {measure::worst_ratio {0.4} {-0.2}}] [catch {measure::worst_ratio {0.4 0.4} {0.2}}]
} -result {1 1}

# log lines
test fields-1 {numbers after a keyword and a label} -body {
    measure::fields "x\nsettling plus 0.3899 0.39\nsettling minus -0.38 -0.39\n" settling minus 2
} -result {-0.38 -0.39}
test fields-2 {a missing line fails} -body {
    measure::fields "settling plus 0.3899 0.39\n" settling minus 2
} -returnCodes error -match glob -result {*no line*}
test fields-3 {a short or garbled line fails} -body {
    list [catch {measure::fields "settling plus 0.39\n" settling plus 2}] [catch {measure::fields "settling plus 0.39 abc\n" settling plus 2}]
} -result {1 1}
test rows-1 {every line of a keyword in order} -body {
    measure::rows "conversion 0 0.1\nfoo\nconversion 1 0.2\n" conversion 2
} -result {{0 0.1} {1 0.2}}
test log-1 {a missing log fails} -body {
    measure::read_log /nonexistent/run.log
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
