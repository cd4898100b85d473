# Tusra layout: parallel MOS fingers of a flat extracted netlist merged into m copies
# usage: tclsh scripts/merge_fingers.tcl INPUT OUTPUT
package require Tcl 8.6

namespace eval merge {
    # defaults of the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits (z1 and wmin)
    variable mos_models {sg13_lv_nmos sg13_lv_pmos}
    variable z1 0.34e-6
    variable wmin 0.15e-6
    variable mos_parameters {w l ad as pd ps m pre_layout}

    # kit subcircuits copied as they are, with their node counts
    variable kept_models {cap_cmim 2 cap_rfcmim 3 rhigh 3 rppd 3 rsil 3}
}

# SPICE numbers with their scale suffix
proc merge::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12 mil 25.4e-6}
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|mil|[fpnumkgt])?$}
    if {![regexp -nocase $pattern $text -> number suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

proc merge::number {value} { format %.10g $value }

# one line as a dict of its kind (keep, subckt, ends or mos)
proc merge::parse_line {line} {
    variable mos_models
    variable mos_parameters
    variable kept_models
    set fields [regexp -all -inline {\S+} $line]
    set first [string index [lindex $fields 0] 0]

    if {![llength $fields] || $first eq "*"} { return {kind keep} }
    if {[string tolower [lindex $fields 0]] eq ".subckt"} {
        if {[llength $fields] < 2} { error "subcircuit without a name" }
        return {kind subckt}
    }
    if {[string tolower [lindex $fields 0]] eq ".ends"} { return {kind ends} }

    # capacitors and resistors
    if {[string toupper $first] in {C R}} {
        if {[llength $fields] != 4} { error "expected name, two nodes and a value" }
        value [lindex $fields 3]
        return {kind keep}
    }
    if {[string toupper $first] ne "X"} { error "unknown element" }

    # subcircuit instances: nodes, model, then parameters
    set nodes {}
    set parameters {}
    foreach field [lrange $fields 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $field -> key text]} {
            set key [string tolower $key]
            if {[dict exists $parameters $key]} { error "parameter $key given twice" }
            dict set parameters $key $text
        } elseif {[dict size $parameters]} {
            error "node or model after the parameters"
        } else {
            lappend nodes $field
        }
    }
    if {![llength $nodes]} { error "instance without a model" }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]

    if {[dict exists $kept_models $model]} {
        if {[llength $nodes] != [dict get $kept_models $model]} {
            error "$model with [llength $nodes] nodes"
        }
        return {kind keep}
    }
    if {$model ni $mos_models} { error "unknown subcircuit $model" }
    if {[llength $nodes] != 4} { error "$model with [llength $nodes] nodes" }
    dict for {key text} $parameters {
        if {$key ni $mos_parameters} { error "unknown parameter $key of $model" }
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} { error "$model without $key" }
    }
    set sizes {}
    foreach key {w l ad as pd ps} {
        set text [expr {[dict exists $parameters $key] ? [dict get $parameters $key] : 0}]
        dict set sizes $key [value $text]
    }
    if {[dict get $sizes w] <= 0 || [dict get $sizes l] <= 0} { error "$model with w or l not positive" }
    set copies [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
    if {![string is digit -strict $copies] || $copies < 1} { error "$model with m = $copies" }
    return [dict create kind mos name [lindex $fields 0] model $model nodes $nodes \
                parameters $parameters sizes $sizes copies [scan $copies %d]]
}

# Junctions as the kit uses them. Where as is zero the kit computes all four of ad, as, pd
# and ps from w and ignores the given ad and pd, so those are replaced here.
proc merge::junctions {device} {
    variable z1
    variable wmin
    set sizes [dict get $device sizes]
    if {[dict get $sizes as] > 1e-50} {
        return [dict filter $sizes key ad as pd ps]
    }
    set width [expr {max([dict get $sizes w], $wmin)}]
    set area [expr {$width * $z1}]
    set perimeter [expr {2 * ($width + $z1)}]
    return [dict create ad $area as $area pd $perimeter ps $perimeter]
}

# model, w, l, gate, bulk, drain and source in either order, other parameters
proc merge::group_key {device} {
    lassign [dict get $device nodes] drain gate source bulk
    set sizes [dict get $device sizes]
    set parameters [dict get $device parameters]
    set rest [dict remove $parameters w l ad as pd ps m]
    list [dict get $device model] [number [dict get $sizes w]] [number [dict get $sizes l]] \
        $gate $bulk [lsort [list $drain $source]] [lsort -stride 2 $rest]
}

# one instance line for a group of fingers, the first finger's orientation kept
proc merge::merged_line {fingers} {
    set first [lindex $fingers 0]
    set drain [lindex [dict get $first nodes] 0]
    set count 0
    set totals {ad 0.0 as 0.0 pd 0.0 ps 0.0}
    foreach finger $fingers {
        set copies [dict get $finger copies]
        incr count $copies
        set values [junctions $finger]
        if {[lindex [dict get $finger nodes] 0] ne $drain} {
            set values [dict create ad [dict get $values as] as [dict get $values ad] \
                            pd [dict get $values ps] ps [dict get $values pd]]
        }
        foreach key {ad as pd ps} {
            dict set totals $key [expr {[dict get $totals $key] + $copies * [dict get $values $key]}]
        }
    }

    set words [list [dict get $first name] {*}[dict get $first nodes] [dict get $first model]]
    dict for {key text} [dict get $first parameters] {
        if {$key ni {ad as pd ps m}} { lappend words $key=$text }
    }
    foreach key {ad pd as ps} {
        lappend words $key=[number [expr {[dict get $totals $key] / $count}]]
    }
    # The m copies share one mismatch draw, so this netlist serves no mismatch run.
    lappend words m=$count
    return [join $words " "]
}

# netlist lines with continuations joined, each with its line number
proc merge::lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "line $number: continuation without a line" }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# whole netlist text in, merged text out; every line is understood or the merge fails
proc merge::netlist {text} {
    set items {}
    set groups {}
    set subcircuits 0
    set ended 0
    foreach entry [lines $text] {
        lassign $entry number line
        if {[catch {parse_line $line} item]} {
            error "line $number: $item: $line"
        }
        set kind [dict get $item kind]
        if {$ended && [string index [string trim $line] 0] ni {"" *}} {
            error "line $number: text after .ends: $line"
        }
        switch $kind {
            subckt { incr subcircuits }
            ends { incr ended }
            mos {
                set key [group_key $item]
                dict lappend groups $key $item
                dict set item key $key
            }
        }
        lappend items [list $line $item]
    }
    if {$subcircuits != 1 || $ended != 1} {
        error "expected one subcircuit, found $subcircuits .subckt and $ended .ends lines"
    }

    # each group where its first finger stood
    set out {}
    set written {}
    foreach entry $items {
        lassign $entry line item
        if {[dict get $item kind] ne "mos"} {
            lappend out $line
            continue
        }
        set key [dict get $item key]
        if {[dict exists $written $key]} { continue }
        dict set written $key 1
        set fingers [dict get $groups $key]
        if {[llength $fingers] == 1} {
            lappend out $line
        } else {
            lappend out [merged_line $fingers]
        }
    }
    set merged [join $out \n]
    check_totals $text $merged
    return $merged
}

proc merge::add {totals_name key value} {
    upvar 1 $totals_name totals
    if {![dict exists $totals $key]} { dict set totals $key 0.0 }
    dict set totals $key [expr {[dict get $totals $key] + $value}]
}

# Totals the kit sees: devices, w x m for each model and l, and junction area and
# perimeter on each net.
proc merge::totals {text} {
    set totals {}
    foreach entry [lines $text] {
        set item [parse_line [lindex $entry 1]]
        if {[dict get $item kind] ne "mos"} { continue }
        set copies [dict get $item copies]
        lassign [dict get $item nodes] drain gate source bulk
        set sizes [dict get $item sizes]
        set values [junctions $item]
        add totals devices $copies
        add totals "w x m of [dict get $item model] at l = [number [dict get $sizes l]]" \
            [expr {$copies * [dict get $sizes w]}]
        add totals "ad + as on $drain" [expr {$copies * [dict get $values ad]}]
        add totals "pd + ps on $drain" [expr {$copies * [dict get $values pd]}]
        add totals "ad + as on $source" [expr {$copies * [dict get $values as]}]
        add totals "pd + ps on $source" [expr {$copies * [dict get $values ps]}]
    }
    return $totals
}

proc merge::check_totals {before after} {
    set first [totals $before]
    set second [totals $after]
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        error "merged netlist changed the nets or sizes of its devices"
    }
    dict for {name value} $first {
        set merged [dict get $second $name]
        if {abs($merged - $value) > 1e-9 * abs($value)} {
            error "merged netlist changed $name: $value against $merged"
        }
    }
}

proc merge::convert {input output} {
    set in [open $input]
    set text [string trimright [read $in] \n]
    close $in
    set merged [netlist $text]
    file mkdir [file dirname $output]
    set out [open $output w]
    puts $out $merged
    close $out
    set devices [format %.0f [dict get [totals $text] devices]]
    set instances [llength [lsearch -all -regexp [split $merged \n] {^X.* sg13_lv_[np]mos }]]
    puts "[file tail $output]: $devices MOS fingers in $instances instances"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl INPUT OUTPUT"
        exit 2
    }
    if {[catch {merge::convert {*}$argv} message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
