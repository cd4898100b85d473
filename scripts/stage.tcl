# Tusra benches: conversions of the whole stage in one transient
package require Tcl 8.6

namespace eval stage {
    variable tracking 25e-9
    variable periods {}
    variable period 50e-9
    variable vcm 0.56
    variable vrefp 0.96
    variable vrefm 0.16
    variable input_cm 0.0
    variable input_cms {}
    variable reltol 1e-4
    variable max_step 1e-9
    variable method trap
    variable solver klu
    variable full_scale_input 0.3975
    variable pauses {}
}

proc stage::ns {seconds} { format %.6gn [expr {$seconds * 1e9}] }
proc stage::volts {value} { format %.7g $value }

# clock period of every conversion (the last one repeats), clk high while tracking
proc stage::clocking {periods {tracking 25e-9}} {
    foreach value $periods {
        if {$value <= $tracking + 5e-9} { error "clock period $value too short for $tracking of tracking" }
    }
    set ::stage::periods $periods
    set ::stage::tracking $tracking
}

# integration method, tolerance and largest time step of the following decks
# Trap at reltol 1e-4 with 1 ns steps stays within 5 uV of a reltol 1e-5 run on the
# drawn stage and costs a quarter less than gear with 200 ps; gear serves the decks
# at 1e-3, where trap's ringing is not damped by a tight tolerance.
proc stage::precision {reltol {max_step 1e-9} {method trap}} {
    if {$method ni {trap gear}} { error "precision: unknown method '$method'" }
    set ::stage::reltol $reltol
    set ::stage::max_step $max_step
    set ::stage::method $method
}

# matrix solver of the following decks: klu, or sparse (ngspice's default)
proc stage::solver {name} {
    if {$name ni {klu sparse}} { error "solver: unknown solver '$name'" }
    set ::stage::solver $name
}

# input common mode against vcm, for every conversion
proc stage::input_offset {offset} {
    set ::stage::input_cm $offset
    set ::stage::input_cms {}
}

# input common mode against vcm, one for each conversion (the last one repeats)
proc stage::input_offsets {offsets} {
    measure::numbers "input offsets" $offsets
    set ::stage::input_cms $offsets
}

# one conversion's entry of a per-conversion list, the last one repeating; the default
# where the list is empty
proc stage::entry {values index default} {
    if {![llength $values]} { return $default }
    if {$index >= [llength $values]} { return [lindex $values end] }
    return [lindex $values $index]
}

proc stage::offset_of {index} {
    return [entry $::stage::input_cms $index $::stage::input_cm]
}

proc stage::period_of {index} {
    return [entry $::stage::periods $index $::stage::period]
}

# clk falls at the start of each conversion
proc stage::sample_time {index} {
    variable tracking
    set time $tracking
    for {set k 0} {$k < $index} {incr k} {
        set time [expr {$time + [period_of $k]}]
    }
    return $time
}

proc stage::clock_source {count} {
    variable tracking
    set points [list 0 {{vdig}}]
    for {set index 0} {$index < $count} {incr index} {
        set fall [sample_time $index]
        set rise [sample_time [expr {$index + 1}]]
        lappend points [ns $fall] {{vdig}} [ns [expr {$fall + 100e-12}]] 0
        lappend points [ns [expr {$rise - $tracking}]] 0 [ns [expr {$rise - $tracking + 100e-12}]] {{vdig}}
    }
    return "Vclk clk_source 0 pwl([join $points])"
}

# each new input arrives 10 ns into the previous charge transfer, while the input switches are open
proc stage::input_sources {vins} {
    variable vcm
    set centre [expr {$vcm + [offset_of 0]}]
    set plus [list 0 [volts [expr {$centre + [lindex $vins 0] / 2.0}]]]
    set minus [list 0 [volts [expr {$centre - [lindex $vins 0] / 2.0}]]]
    for {set index 1} {$index < [llength $vins]} {incr index} {
        set change [expr {[sample_time [expr {$index - 1}]] + 10e-9}]
        set before [expr {$vcm + [offset_of [expr {$index - 1}]]}]
        set after [expr {$vcm + [offset_of $index]}]
        set vin [lindex $vins $index]
        set previous [lindex $vins [expr {$index - 1}]]
        foreach {time centre value} [list $change $before $previous [expr {$change + 100e-12}] $after $vin] {
            lappend plus [ns $time] [volts [expr {$centre + $value / 2.0}]]
            lappend minus [ns $time] [volts [expr {$centre - $value / 2.0}]]
        }
    }
    if {![llength $::stage::pauses]} {
        return "Vinp inp_source 0 pwl([join $plus])\nVinn inn_source 0 pwl([join $minus])"
    }
    return [join [list "Vinp inp_stimulus 0 pwl([join $plus])" "Vinn inn_stimulus 0 pwl([join $minus])" \
        "Vsearchp inp_source inp_stimulus dc 0" "Vsearchn inn_source inn_stimulus dc 0"] \n]
}

# Pauses of the following decks' transient, each a time and the control lines run
# there before it resumes; with pauses, each input side has a dc source vsearchp or
# vsearchn in series that those lines may alter.
proc stage::pause_at {pauses} {
    set previous 0.0
    foreach {time lines} $pauses {
        measure::numbers pause [list $time]
        if {$time <= $previous} { error "pauses: time $time does not follow $previous" }
        set previous $time
    }
    set ::stage::pauses $pauses
}

# the transient with its pauses
proc stage::transient {stop start} {
    variable pauses
    set tran "tran 20p $stop 0 [ns $::stage::max_step][expr {$start eq "unpowered" ? " uic" : ""}]"
    if {![llength $pauses]} { return $tran }
    set lines {}
    foreach {time actions} $pauses { lappend lines "stop when time = [ns $time]" }
    foreach {time actions} $pauses {
        lappend lines $tran {*}$actions
        set tran resume
    }
    lappend lines resume
    return [join $lines \n]
}

# residue held on the next stage, bits during charge transfer, average supply currents
proc stage::measures {count first_counted} {
    variable tracking
    set lines [list "let held = v(loadp) - v(loadn)"]
    for {set index 0} {$index < $count} {incr index} {
        set start [sample_time $index]
        set end [sample_time [expr {$index + 1}]]
        set read [ns [expr {$end - $tracking + 10e-9}]]
        set decided [ns [expr {$start + 15e-9}]]
        lappend lines "meas tran residue$index find held at=$read"
        set echo "echo \"conversion $index \$&residue$index"
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend lines "meas tran bit${bit}_$index find v(d$bit) at=$decided"
            append echo " \$&bit${bit}_$index"
        }
        lappend lines "$echo\""
    }
    set from [ns [sample_time $first_counted]]
    set to [ns [sample_time $count]]
    foreach source {vdda vddd vrefp vrefm vcm} {
        lappend lines "meas tran current_$source avg i($source) from=$from to=$to"
        lappend lines "echo \"supply $source \$&current_$source\""
    }
    return [join $lines \n]
}

# Levels of the charge-transfer loop 2 ns before clk rises, just ahead of phi2e:
# vx's common mode, the OTA's tail, vtop, the four follower outputs and the output
# common mode. The tail is named as in the extracted OTA.
namespace eval stage {
    variable probes {vx_cm {(v(xstage.vxp)+v(xstage.vxn))/2} tail {v(xstage.xota.xcore_tail)} vtop {v(xstage.vtop)}
        refup_p {v(xstage.refup_p)} refdn_p {v(xstage.refdn_p)} refup_n {v(xstage.refup_n)} refdn_n {v(xstage.refdn_n)}
        out_cm {(v(outp)+v(outn))/2}}
}
# the vectors the probes read, for the deck's save list
proc stage::probe_nodes {} {
    variable probes
    set nodes {}
    foreach {name expression} $probes {
        foreach node [regexp -all -inline {v\([^)]+\)} $expression] {
            if {$node ni $nodes} { lappend nodes $node }
        }
    }
    return [join $nodes]
}
proc stage::levels {index label} {
    variable tracking
    variable probes
    set read [ns [expr {[sample_time [expr {$index + 1}]] - $tracking - 2e-9}]]
    set lines {}
    set echo "echo \"levels $label"
    foreach {name expression} $probes {
        lappend lines "let probe_$name = $expression" "meas tran ${label}_$name find probe_$name at=$read"
        append echo " \$&${label}_$name"
    }
    lappend lines "$echo\""
    return [join $lines \n]
}

# the levels of one label from a log, as a dict of volts
proc stage::levels_from_log {log label} {
    variable probes
    set values [measure::fields $log levels $label [expr {[llength $probes] / 2}]]
    set levels [dict create]
    foreach {name expression} $probes value $values { dict set levels $name $value }
    return $levels
}

# Figures from the levels: the last counted conversion's in volts, and the output
# common mode's distance from vcm at the first counted conversion in mV
proc stage::level_figures {log} {
    variable vcm
    set last [levels_from_log $log last]
    set first [levels_from_log $log first]
    set figures {}
    foreach name {vx_cm tail vtop refup_p refdn_p refup_n refdn_n out_cm} {
        lappend figures ${name}_v [format %.4f [dict get $last $name]]
    }
    lappend figures outcm_first_error_mv [format %.2f [expr {abs([dict get $first out_cm] - $vcm) * 1000.0}]]
    return $figures
}

# The top plates sample vtop, and the top-plate bootstrap holds its level plus vddd.
# The replica tusra_vtop sets it alone. The same deck finds the gate levels vgp and
# vgn of the followers' bias loop, on the replicas and tusra_refbias alone, in
# tracking as at the start of a conversion deck. Each loop is opened at its gate,
# which a source sweeps over the supply. The amplifier's output current must cross
# zero exactly once, from charging the gate to discharging it, so the loop has one
# stable state, and the crossing is the level.
proc stage::bias_levels {} {
    set supply $::env(SIGNOFF_VDD)
    set deck [join [list \
        "* top-plate level and the followers' bias loop, opened at the gates" \
        [spice::preamble {}] \
        "Vdda vdda 0 {vdd}" "Vssa vssa 0 0" \
        "Vcm vcm 0 [volts $::stage::vcm]" "Vrefp vrefp 0 [volts $::stage::vrefp]" "Vrefm vrefm 0 [volts $::stage::vrefm]" \
        "Vphi1 phi1 0 {vdig}" "Vphi1b phi1_b 0 0" \
        "Ibias ibias 0 20u" "Rbias ibias 0 1meg" \
        "XMbias ibias ibias vdda vdda sg13_lv_pmos w=4u l=1u" \
        "Xvtop vdda vssa ibias vtop tusra_vtop" \
        "Xrepp vdda vssa ibias vtop sensep vgp phi1 phi1_b pup pup_b tusra_follower_p" \
        "Xrepn vdda vssa ibias vtop sensen vgn phi1 phi1_b pup pup_b tusra_follower_n" \
        "Xrefbias vdda vssa ibias vcm vrefp vrefm sensep sensen vgp vgn phi1 phi1_b pup pup_b tusra_refbias" \
        "Vgp vgp 0 [volts [expr {$supply / 3.0}]]" "Vgn vgn 0 [volts [expr {$supply / 2.0}]]" \
        ".option klu" ".control" "set wr_singlescale" "op" \
        "let level = v(vtop)" "echo \"vtop_level \$&level\"" \
        "dc Vgp 0 [volts $supply] 0.002" "wrdata bias_sweep_vgp.txt i(vgp)" \
        "dc Vgn 0 [volts $supply] 0.002" "wrdata bias_sweep_vgn.txt i(vgn)" \
        ".endc" ".end"] \n]
    set log [spice::run bias_levels $deck]
    set levels [dict create vtop [top_from_log $log $supply]]
    foreach name {vgp vgn} {
        set in [open [file join [spice::env SIGNOFF_DIR] bias_sweep_$name.txt]]
        set text [read $in]
        close $in
        set gates {}
        set currents {}
        foreach {gate current} [regexp -all -inline {\S+} $text] {
            lappend gates $gate
            lappend currents $current
        }
        dict set levels $name [crossing $name $gates $currents]
    }
    return $levels
}

proc stage::top_from_log {log supply} {
    if {![regexp -line {^vtop_level\s+(\S+)\s*$} $log -> level]} { error "bias levels: no vtop_level line in the log" }
    measure::numbers vtop_level [list $level]
    if {$level <= 0.0 || $level >= $supply} { error "bias levels: vtop at $level V lies outside the supply" }
    return $level
}

# Gate level where the current into the gate, rising with the gate, changes from
# positive to negative, by linear interpolation; any other number of sign changes fails
proc stage::crossing {name gates currents} {
    measure::pairs $name $gates $currents
    measure::numbers $name $currents 2
    set found {}
    set changes 0
    for {set k 1} {$k < [llength $gates]} {incr k} {
        set before [lindex $currents [expr {$k - 1}]]
        set after [lindex $currents $k]
        if {($before > 0) == ($after > 0)} { continue }
        incr changes
        if {$before <= 0} { error "$name: the output current rises through zero at [lindex $gates $k] V, so the loop there is unstable" }
        set low [lindex $gates [expr {$k - 1}]]
        set found [expr {$low + ([lindex $gates $k] - $low) * $before / ($before - $after)}]
    }
    if {$changes != 1} { error "$name: the output current changes sign $changes times over the sweep, not once" }
    return $found
}

# Charge-holding nodes in tracking, at the level each holds in steady state: the
# input and top-plate boost capacitors (on, the top plate's at vtop), the next stage's
# capacitors (open), the power-up timers' capacitors (run out to vdda), the CMFB's
# sensing line and the shorted outputs at vcm, and the bias loop's gates on their
# capacitors. With the gates free, Newton's search at ss_cold succeeds or fails
# with small changes to tusra_refbias, although the loop has one stable state
# (bias_levels checks it). So the gates start at the level found on the replicas,
# and the loop takes them on from there.
proc stage::initial_state {vin0 start levels} {
    variable vcm
    if {$start eq "unpowered"} { return "" }
    if {$start ne "steady"} { error "initial state: unknown start '$start'" }
    set plus [volts [expr {$vcm + [offset_of 0] + $vin0 / 2.0}]]
    set minus [volts [expr {$vcm + [offset_of 0] - $vin0 / 2.0}]]
    set lines {}
    set top [volts [dict get $levels vtop]]
    foreach {node level} [list xbootinp.top $plus xbootinn.top $minus xboottop.top $top ginp $plus ginn $minus gtop $top] {
        lappend lines ".ic v(xstage.$node)=\{$level+vdig\}"
    }
    lappend lines ".ic v(loadp)=$vcm v(loadn)=$vcm v(outp)=$vcm v(outn)=$vcm"
    lappend lines ".ic v(xstage.xrefbias.tmra)=\{vdd\} v(xstage.xrefbias.tmrb)=\{vdd\}"
    lappend lines ".ic v(xstage.xota.cmfb)=$vcm"
    lappend lines ".ic v(xstage.vgp)=[volts [dict get $levels vgp]] v(xstage.vgn)=[volts [dict get $levels vgn]]"
    return [join $lines \n]
}

# Whole deck for a list of differential inputs. KLU, because the default solver finds
# no operating point for the whole stage at ss_cold. A deck whose supplies start at zero
# starts with every node at 0 V (uic): that state is exact, while Newton finds no
# solution at all among the unbiased devices.
proc stage::conversion_deck {title vins first_counted {supplies "Vdda vdda 0 {vdd}\nVddd vddd 0 {vdig}"} {start steady} {last_counted {}}} {
    set count [llength $vins]
    if {$last_counted eq {}} { set last_counted [expr {$count - 1}] }
    set stop [ns [expr {[sample_time $count] + 1e-9}]]
    return [join [list \
        "* $title" \
        [spice::preamble] \
        $supplies \
        [clock_source $count] \
        [input_sources $vins] \
        [initial_state [lindex $vins 0] $start [expr {$start eq "steady" ? [bias_levels] : {}}]] \
        ".option method=$::stage::method reltol=$::stage::reltol $::stage::solver" \
        ".control" \
        "set num_threads=1" \
        "save v(loadp) v(loadn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vdda) i(vddd) i(vrefp) i(vrefm) i(vcm) [probe_nodes]" \
        [transient $stop $start] \
        [measures $count $first_counted] \
        [levels $first_counted first] \
        [levels $last_counted last] \
        ".endc" \
        ".end"] \n]
}

# Warm-up conversions ahead of those counted, alternating the positive and negative
# full-scale inputs and ending on the negative one. A run of one code hides a memory
# of the previous conversion that alternating codes show.
proc stage::warmup {count} {
    variable full_scale_input
    if {$count < 4 || $count % 2} { error "warm-up: $count conversions, need an even number from 4 to show a repeat of each code" }
    set vins {}
    for {set index 0} {$index < $count} {incr index 2} {
        lappend vins $full_scale_input [expr {-$full_scale_input}]
    }
    return $vins
}

# warm-up conversions until the held residue repeats within 0.01 % FS, each against
# the conversion of the same code before it; fails if the last two of either code do not
proc stage::warmup_cycles {name log count {first 0}} {
    set residues {}
    foreach row [spice::conversions $log] {
        set index [lindex $row 0]
        if {$index >= $first && $index < $first + $count} { lappend residues [lindex $row 1] }
    }
    if {[llength $residues] != $count} { error "warm-up of $name: [llength $residues] of $count conversions in the log" }
    if {[catch {measure::warmup_cycles $residues [expr {1e-4 * $measure::full_scale}] 2} cycles]} {
        error "warm-up of $name: $cycles"
    }
    puts "warm-up of $name repeats after $cycles of $count conversions"
    return $cycles
}

# conversions as {vin residue code}, bits checked as a thermometer
proc stage::results {log vins} {
    set rows {}
    foreach row [spice::conversions $log] {
        set index [lindex $row 0]
        if {$index >= [llength $vins]} { error "conversion $index beyond the inputs" }
        set bits {}
        foreach level [lrange $row 2 7] { lappend bits [expr {$level > $::env(SIGNOFF_VDIG) / 2.0}] }
        lappend rows [list [lindex $vins $index] [lindex $row 1] [measure::thermometer_code $bits]]
    }
    if {[llength $rows] != [llength $vins]} { error "[llength $rows] conversions for [llength $vins] inputs" }
    return $rows
}

# the gain bench's inputs: three over +-40 mV of each code centre named
proc stage::gain_inputs {centres} {
    measure::numbers "gain centres" $centres
    set vins {}
    foreach centre $centres {
        foreach step {-0.04 0.0 0.04} { lappend vins [expr {$centre + $step}] }
    }
    return $vins
}

# Worst gain error in % from conversions {vin residue code} in groups of three, each
# group one code centre's inputs; a group whose inputs fell in two codes fails.
proc stage::gain_error_pct {rows} {
    if {![llength $rows] || [llength $rows] % 3} { error "gain: [llength $rows] conversions do not make groups of three" }
    set vins {}
    set residues {}
    for {set start 0} {$start < [llength $rows]} {incr start 3} {
        set code [lindex $rows $start 2]
        foreach row [lrange $rows $start [expr {$start + 2}]] {
            lassign $row vin residue chosen
            if {$chosen != $code} { error "gain: inputs [lindex $rows $start 0] and $vin fell in codes $code and $chosen" }
            lappend vins $vin
            lappend residues $residue
        }
    }
    return [measure::gain_error_pct $vins $residues 3]
}

# Settling figures from six full-scale steps from the row first on, each +FS then -FS:
# fast, then with twice and four times the charge-transfer time. The figure
# error_pct is left out where the references are more than 0.005 % FS apart.
proc stage::settling_figures {rows first} {
    set values {}
    foreach row [lrange $rows $first [expr {$first + 5}]] { lappend values [lindex $row 1] }
    if {[llength $values] != 6} { error "settling: [llength $values] of 6 steps" }
    lassign $values fast_plus fast_minus double_plus double_minus quadruple_plus quadruple_minus
    foreach value [list $quadruple_plus [expr {-$quadruple_minus}]] {
        if {$value < 0.3} { error "settling: settled residue $value V is not a full-scale step of its sign" }
    }
    set apart [measure::reference_difference_pct [list $double_plus $double_minus] [list $quadruple_plus $quadruple_minus]]
    set figures [list reference_difference_pct [format %.5f $apart]]
    if {$apart > 0.005} {
        puts [format "references %.5f %% FS apart, more than 0.005, so no settling figure" $apart]
        return $figures
    }
    lappend figures error_pct [format %.5f [measure::settling_error_pct [list $fast_plus $fast_minus] [list $quadruple_plus $quadruple_minus]]]
    return $figures
}

# average power of all supplies and references, in mW
proc stage::power_mw {log} {
    array set volts [list vdda $::env(SIGNOFF_VDD) vddd $::env(SIGNOFF_VDIG) vrefp $::stage::vrefp vrefm $::stage::vrefm vcm $::stage::vcm]
    set total 0.0
    set found 0
    foreach line [split $log \n] {
        if {[regexp {^supply\s+(\S+)\s+(\S+)$} [string trim $line] -> source current]} {
            measure::numbers $source [list $current]
            set total [expr {$total - $current * $volts($source)}]
            incr found
        }
    }
    if {$found != 5} { error "power: $found of 5 supply currents found" }
    return [expr {1000.0 * $total}]
}
