# Tusra measurements: figures from simulated samples
package require Tcl 8.6

namespace eval measure {
    variable full_scale 0.8
    variable gain 4.0
    variable step 0.4
    variable thresholds {-0.25 -0.15 -0.05 0.05 0.15 0.25}
}

# input checks
proc measure::numbers {name values {least 1}} {
    if {[llength $values] < $least} {
        error "$name: expected at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name: not a number: '$value'"
        }
    }
    return $values
}

proc measure::pairs {name first second} {
    numbers $name $first
    numbers $name $second
    if {[llength $first] != [llength $second]} {
        error "$name: [llength $first] inputs against [llength $second] results"
    }
}

# ideal sub-ADC and residue
proc measure::ideal_code {vin} {
    variable thresholds
    set code 0
    foreach threshold $thresholds {
        if {$vin > $threshold} { incr code }
    }
    return $code
}

proc measure::ideal_residue {vin code} {
    variable gain
    variable step
    return [expr {$gain * $vin - ($code - 3) * $step}]
}

# worst residue error at code centres, in mV
proc measure::residue_error_mv {vins residues} {
    pairs residue_error $vins $residues
    set worst 0.0
    foreach vin $vins residue $residues {
        set error [expr {abs($residue - [ideal_residue $vin [ideal_code $vin]])}]
        if {$error > $worst} { set worst $error }
    }
    return [expr {1000.0 * $worst}]
}

# largest residue magnitude, in mV
proc measure::peak_residue_mv {residues} {
    numbers peak_residue $residues
    set worst 0.0
    foreach residue $residues {
        if {abs($residue) > $worst} { set worst [expr {abs($residue)}] }
    }
    return [expr {1000.0 * $worst}]
}

# code from the thermometer bits, which must be a thermometer
proc measure::thermometer_code {bits} {
    numbers thermometer $bits 6
    set code 0
    set seen_low 0
    foreach bit $bits {
        if {$bit} {
            if {$seen_low} { error "thermometer: bubble in '$bits'" }
            incr code
        } else {
            set seen_low 1
        }
    }
    return $code
}

# bisection step on one code edge: returns the new bracket {below above}
proc measure::bisect {below above midpoint code_at_midpoint code_below} {
    if {$code_at_midpoint == $code_below} {
        return [list $midpoint $above]
    }
    return [list $below $midpoint]
}

# settling error against the stage's own settled value, % of full scale
proc measure::settling_error_pct {fast settled} {
    variable full_scale
    pairs settling $fast $settled
    set worst 0.0
    foreach f $fast s $settled {
        set error [expr {abs($f - $s)}]
        if {$error > $worst} { set worst $error }
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# residue of one input after a positive and after a negative full-scale conversion, apart in % FS
proc measure::memory_pct {after_plus after_minus} {
    variable full_scale
    numbers memory [list $after_plus $after_minus] 2
    return [expr {100.0 * abs($after_plus - $after_minus) / $full_scale}]
}

# largest difference between two runs of the same inputs, in V
proc measure::worst_difference {name first second} {
    pairs $name $first $second
    set worst 0.0
    foreach a $first b $second {
        set difference [expr {abs($a - $b)}]
        if {$difference > $worst} { set worst $difference }
    }
    return $worst
}

# difference between the two settled references of each input, worst input, % of full scale
proc measure::reference_difference_pct {double quadruple} {
    variable full_scale
    return [expr {100.0 * [worst_difference references $double $quadruple] / $full_scale}]
}

# static gain error from two inputs in each code, worst code, in %
# Worst gain error over groups of inputs, each group in one code; each slope is the
# least-squares fit over its group (two inputs: the plain slope between them).
proc measure::gain_error_pct {vins residues {group 2}} {
    variable gain
    pairs gain $vins $residues
    if {![string is integer -strict $group] || $group < 2} { error "gain: a group needs at least two inputs, not '$group'" }
    if {[llength $vins] % $group} { error "gain: [llength $vins] inputs do not make groups of $group" }
    set worst 0.0
    for {set first 0} {$first < [llength $vins]} {incr first $group} {
        set xs [lrange $vins $first [expr {$first + $group - 1}]]
        set ys [lrange $residues $first [expr {$first + $group - 1}]]
        set code [ideal_code [lindex $xs 0]]
        set xmean 0.0
        set ymean 0.0
        foreach x $xs y $ys {
            if {[ideal_code $x] != $code} { error "gain: [lindex $xs 0] and $x lie in different codes" }
            set xmean [expr {$xmean + $x / $group}]
            set ymean [expr {$ymean + $y / $group}]
        }
        set sxy 0.0
        set sxx 0.0
        foreach x $xs y $ys {
            set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
            set sxx [expr {$sxx + ($x - $xmean) ** 2}]
        }
        if {$sxx == 0.0} { error "gain: equal inputs [lindex $xs 0]" }
        set error [expr {abs($sxy / $sxx / $gain - 1.0)}]
        if {$error > $worst} { set worst $error }
    }
    return [expr {100.0 * $worst}]
}

# amplitude of one DFT bin of a real sequence
proc measure::bin_amplitude {samples bin} {
    numbers dft $samples 4
    set count [llength $samples]
    if {$bin <= 0 || 2 * $bin >= $count} { error "dft: bin $bin outside 1 to [expr {$count / 2 - 1}]" }
    set re 0.0
    set im 0.0
    set index 0
    foreach x $samples {
        set angle [expr {2.0 * acos(-1) * $bin * $index / $count}]
        set re [expr {$re + $x * cos($angle)}]
        set im [expr {$im - $x * sin($angle)}]
        incr index
    }
    return [expr {2.0 * hypot($re, $im) / $count}]
}

# supply rejection referred to the input: worse of the two interleaved codes, in dB
proc measure::rejection_db {supply_amplitude residues bin} {
    variable gain
    numbers rejection $residues 8
    if {[llength $residues] % 2} { error "rejection: odd number of conversions" }
    if {$supply_amplitude <= 0} { error "rejection: supply amplitude must be positive" }
    set even {}
    set odd {}
    foreach {a b} $residues {
        lappend even $a
        lappend odd $b
    }
    set worst {}
    foreach half [list $even $odd] {
        set input [expr {[bin_amplitude $half $bin] / $gain}]
        if {$input <= 0} { set input 1e-12 }
        set db [expr {20.0 * log10($supply_amplitude / $input)}]
        if {$worst eq {} || $db < $worst} { set worst $db }
    }
    return $worst
}

# phase in degrees without jumps of 360
proc measure::unwrap {phases} {
    set unwrapped {}
    set previous {}
    set offset 0.0
    foreach phase $phases {
        if {$previous ne {}} {
            while {$phase + $offset - $previous > 180} { set offset [expr {$offset - 360}] }
            while {$phase + $offset - $previous < -180} { set offset [expr {$offset + 360}] }
        }
        set previous [expr {$phase + $offset}]
        lappend unwrapped $previous
    }
    return $unwrapped
}

# frequency and phase where the gain passes 0 dB between points i - 1 and i
proc measure::crossing {freqs mags unwrapped i} {
    set m0 [lindex $mags [expr {$i - 1}]]
    set m1 [lindex $mags $i]
    set fraction [expr {double($m0) / ($m0 - $m1)}]
    set f0 [lindex $freqs [expr {$i - 1}]]
    set f1 [lindex $freqs $i]
    set p0 [lindex $unwrapped [expr {$i - 1}]]
    set p1 [lindex $unwrapped $i]
    return [list [expr {$f0 * pow(double($f1) / $f0, $fraction)}] [expr {$p0 + $fraction * ($p1 - $p0)}]]
}

# phase margin from a loop gain: frequency, magnitude (dB) and phase (deg) lists
proc measure::phase_margin_deg {freqs mags phases} {
    pairs phase_margin $freqs $mags
    pairs phase_margin $freqs $phases
    if {[lindex $mags 0] <= 0} { error "phase_margin: loop gain below 0 dB at the lowest frequency" }
    set unwrapped [unwrap $phases]
    # reference: the nearest multiple of 180 degrees to the low-frequency phase
    set start [expr {180.0 * round([lindex $unwrapped 0] / 180.0)}]
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set m0 [lindex $mags [expr {$i - 1}]]
        set m1 [lindex $mags $i]
        if {$m0 > 0 && $m1 <= 0} {
            lassign [crossing $freqs $mags $unwrapped $i] frequency phase
            return [expr {180.0 - abs($start - $phase)}]
        }
    }
    error "phase_margin: no unity-gain crossing"
}

# Margins of a loop whose gain exceeds 0 dB only within a band, one at each crossing.
# Where the gain is below 0 dB its phase says nothing about the loop's sense, so the
# reference is the multiple of 180 degrees nearest the phase at the peak, not at the
# lowest frequency as in phase_margin_deg.
proc measure::band_margins {freqs mags phases} {
    pairs band_margins $freqs $mags
    pairs band_margins $freqs $phases
    set unwrapped [unwrap $phases]

    # reference at the peak
    set peak 0
    for {set i 1} {$i < [llength $mags]} {incr i} {
        if {[lindex $mags $i] > [lindex $mags $peak]} { set peak $i }
    }
    set reference [expr {180.0 * round([lindex $unwrapped $peak] / 180.0)}]

    # every crossing, up or down
    set margins {}
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set m0 [lindex $mags [expr {$i - 1}]]
        set m1 [lindex $mags $i]
        if {($m0 > 0) == ($m1 > 0)} { continue }
        lassign [crossing $freqs $mags $unwrapped $i] frequency phase
        lappend margins $frequency [expr {180.0 - abs($reference - $phase)}]
    }
    return $margins
}

# Margins of one loop of the stability deck as {frequency margin ...}: one crossover
# from a gain above 0 dB at the lowest frequency (frequency {}), or every crossing of
# a loop above 0 dB within a band only. A differential charge-transfer loop that
# never reaches 0 dB is broken, and fails; any other loop below 0 dB cannot ring
# and gives no margin.
proc measure::loop_margins {name freqs mags phases} {
    pairs $name $freqs $mags
    set peak [tcl::mathfunc::max {*}$mags]
    if {$peak < 0} {
        if {[string match differential* $name]} {
            error [format "%s: loop gain never reaches 0 dB (peak %.2f dB)" $name $peak]
        }
        return {}
    }
    if {[lindex $mags 0] > 0} {
        return [list {} [phase_margin_deg $freqs $mags $phases]]
    }
    return [band_margins $freqs $mags $phases]
}

# cycles until every later residue stays within the tolerance of the final one
proc measure::settled_after {residues tolerance} {
    numbers startup $residues 2
    set final [lindex $residues end]
    set count [llength $residues]
    set last_out -1
    for {set i 0} {$i < $count} {incr i} {
        if {abs([lindex $residues $i] - $final) > $tolerance} { set last_out $i }
    }
    return [expr {$last_out + 1}]
}

# Conversions until the held residue repeats within the tolerance and keeps repeating
# to the end, each compared with the one a stride before it (2 where the codes
# alternate). The last pair must repeat, or nothing may be counted after them.
proc measure::warmup_cycles {residues tolerance {stride 1}} {
    if {![string is integer -strict $stride] || $stride < 1} { error "warmup: stride must be a whole number from 1, not '$stride'" }
    numbers warmup $residues [expr {$stride + 1}]
    numbers warmup [list $tolerance]
    if {$tolerance <= 0} { error "warmup: tolerance must be positive, got $tolerance" }
    set count [llength $residues]
    set first {}
    for {set i [expr {$count - 1}]} {$i >= $stride} {incr i -1} {
        set step [expr {abs([lindex $residues $i] - [lindex $residues [expr {$i - $stride}]])}]
        if {$step > $tolerance} { break }
        set first $i
    }
    if {$first eq {} || $first > $count - $stride} {
        error [format "warmup: held residue still moves by %.4f mV between the last two of %d conversions" \
            [expr {1000.0 * $step}] $count]
    }
    return [expr {$first + 1}]
}

# worst threshold error over the comparators, in mV
proc measure::threshold_error_mv {measured} {
    variable thresholds
    numbers thresholds $measured 6
    if {[llength $measured] != 6} { error "thresholds: expected six, got [llength $measured]" }
    set worst 0.0
    foreach value $measured ideal $thresholds {
        set error [expr {abs($value - $ideal)}]
        if {$error > $worst} { set worst $error }
    }
    return [expr {1000.0 * $worst}]
}

# A bisection that never turned back ends one final step inside its window's edge:
# such a threshold lies beyond the window and was not measured.
proc measure::thresholds_inside {measured window steps} {
    variable thresholds
    numbers thresholds $measured 6
    if {[llength $measured] != 6} { error "thresholds: expected six, got [llength $measured]" }
    set edge [expr {$window * (1.0 - 1.5 / 2 ** $steps)}]
    foreach value $measured ideal $thresholds k {0 1 2 3 4 5} {
        if {abs($value - $ideal) > $edge} {
            error [format "comparator %d: threshold %.4f V at the edge of the search, %.0f mV either side of %.2f V" \
                $k $value [expr {1000.0 * $window}] $ideal]
        }
    }
    return $measured
}

# "name = value" lines of an ngspice log
proc measure::read_values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc measure::value {values name} {
    if {![dict exists $values $name]} { error "missing value '$name'" }
    set value [dict get $values $name]
    numbers $name [list $value]
    return $value
}

# a bench's log, which must exist
proc measure::read_log {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# the numbers after "keyword label" on its one line
proc measure::fields {text keyword label count} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $keyword && [lindex $words 1] eq $label} {
            if {[llength $found]} { error "$keyword $label: more than one line" }
            set found [lrange $words 2 end]
            if {[llength $found] != $count} { error "$keyword $label: expected $count numbers, got '$found'" }
            numbers "$keyword $label" $found
        }
    }
    if {![llength $found]} { error "$keyword $label: no line" }
    return $found
}

# the numbers after "keyword" on every line that starts with it, in order
proc measure::rows {text keyword count} {
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $keyword} {
            set row [lrange $words 1 end]
            if {[llength $row] != $count} { error "$keyword: expected $count numbers, got '$row'" }
            numbers $keyword $row
            lappend rows $row
        }
    }
    if {![llength $rows]} { error "$keyword: no line" }
    return $rows
}

# loop gain written by wrdata with single scale and names: frequency, gain in dB, phase in degrees
proc measure::loop_gain {text} {
    set freqs {}
    set mags {}
    set phases {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || ![string is double -strict [lindex $words 0]]} { continue }
        if {[llength $words] != 3} { error "loop gain: expected frequency, gain and phase, got '$line'" }
        numbers "loop gain" $words
        lassign $words f m p
        lappend freqs $f
        lappend mags $m
        lappend phases $p
    }
    if {[llength $freqs] < 2} { error "loop gain: no data" }
    return [list $freqs $mags $phases]
}

# input-referred noise estimate of one conversion, in Vrms (differential)
#   charge transfer: the output noise of the held phi2 loop, divided by the gain
#   sampling: kT/C of the 16 units on each side, 2kT/C differential
#   battery capacitors: kT/C of each follower's 1 pF gate node, reaching the output
#   through the units on that follower (9, 3, 3 and 9 of 60 fF against C2 = 240 fF at code 6)
proc measure::input_noise {output_rms kelvin} {
    variable gain
    numbers noise [list $output_rms $kelvin]
    if {$output_rms < 0 || $kelvin <= 0} { error "noise: output $output_rms V, temperature $kelvin K" }
    set boltzmann 1.380649e-23
    set sampling [expr {2.0 * $boltzmann * $kelvin / (16 * 60e-15)}]
    set units 0.0
    foreach count {9 3 3 9} { set units [expr {$units + pow($count * 60e-15 / 240e-15, 2)}] }
    set battery [expr {$units * $boltzmann * $kelvin / 1.05e-12 / ($gain * $gain)}]
    set transfer [expr {pow($output_rms / $gain, 2)}]
    return [expr {sqrt($transfer + $sampling + $battery)}]
}

# worst ratio of two feedback factors over the codes: {ratio index}
proc measure::worst_ratio {numerators denominators} {
    pairs ratio $numerators $denominators
    set worst {}
    set where -1
    set index 0
    foreach a $numerators b $denominators {
        if {$b <= 0 || $a <= 0} { error "ratio: feedback factors must be positive, got $a and $b" }
        set ratio [expr {double($a) / $b}]
        if {$worst eq {} || $ratio < $worst} {
            set worst $ratio
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}

# a post script works in the run's folder, which signoff names
proc measure::enter_run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not a folder; run this script through signoff"
    }
    cd $::env(SIGNOFF_DIR)
}
