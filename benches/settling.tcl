# settling: worst difference between fast and settled conversions, % of full scale
source [file join [file dirname [info script]] .. scripts measure.tcl]

set log [measure::read_log run.log]
set fast {}
set settled {}
foreach polarity {plus minus} {
    lassign [measure::fields $log settling $polarity 2] f s
    lappend fast $f
    lappend settled $s
}
foreach f $fast s $settled {
    if {abs($s) < 0.3} { error "settled residue $s V is not a full-scale step" }
}
puts [format "error_pct = %.5f" [measure::settling_error_pct $fast $settled]]
