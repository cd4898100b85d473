# Tusra benches: deck assembly and ngspice runs for command benches
package require Tcl 8.6

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# models, corner, cells and standard cells (all in signoff's header and netlist), then the
# top level and bench fixtures named (default: the stage on its fixture)
proc spice::preamble {{fixtures {circuits/tusra_stage.spice benches/stage_fixture.spice}}} {
    variable root
    set lines {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set path [env $name]
        if {![file readable $path]} { error "$name: cannot read $path" }
        lappend lines ".include $path"
    }
    foreach fixture $fixtures {
        lappend lines ".include [file join $root $fixture]"
    }
    return [join $lines \n]
}

proc spice::spiceinit {dir} {
    set osdi [file join [env PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $out "osdi [file join $osdi $model.osdi]"
    }
    close $out
}

# run one deck in the bench's folder; any ngspice error fails the bench
proc spice::run {name deck} {
    set dir [env SIGNOFF_DIR]
    spiceinit $dir
    set path [file join $dir $name.sp]
    set out [open $path w]
    puts $out $deck
    close $out
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $path 2>@1} log]
    cd $here
    set logfile [open [file join $dir $name.log] w]
    puts $logfile $log
    close $logfile
    if {$status} { error "ngspice failed on $name (see $name.log)" }
    return [check_log $name $log]
}

# A failed operating point turns silently into a transient start, which no bench may count from.
proc spice::check_log {name log} {
    foreach pattern {{*Error*} {*timestep too small*} {*simulation(s) aborted*} {*no such vector*} {*Transient op started*}} {
        if {[string match -nocase $pattern $log]} {
            error "ngspice reported a problem in $name (see $name.log): [string trim $pattern *]"
        }
    }
    return $log
}

# "conversion index vin residue bits..." lines written by the decks
proc spice::conversions {log} {
    set rows {}
    foreach line [split $log \n] {
        if {[regexp {^conversion\s+(.*)$} [string trim $line] -> rest]} {
            set fields [regexp -all -inline {\S+} $rest]
            measure::numbers conversion $fields 3
            lappend rows $fields
        }
    }
    if {![llength $rows]} { error "no conversion lines in the log" }
    return $rows
}

# run at the deck's tolerance; where the step collapses, once more at reltol 1e-4
proc spice::run_tight_on_failure {name deck} {
    if {![catch {run $name $deck} log]} { return $log }
    set tight [string map {reltol=1e-3 reltol=1e-4} $deck]
    if {$tight eq $deck} { error $log }
    puts "note: $name failed at reltol 1e-3 ($log); run again at reltol 1e-4"
    return [run ${name}_tight $tight]
}
