source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {file period first count out bin} {fullscale 5e-6}]
    set period [measure::positive [dict get $options period] period]
    set first [measure::real [dict get $options first] first]
    set count [measure::whole [dict get $options count] count]
    set bin [measure::whole [dict get $options bin] bin]
    set fullscale [measure::positive [dict get $options fullscale] fullscale]

    set table [measure::read_table [dict get $options file]]
    set times [measure::timebase $table]
    set output [measure::column $table [dict get $options out]]
    set y [measure::sample $times $output $first $period $count]

    set ratio [expr {[measure::amplitude $y $bin] / $fullscale}]
    measure::report [list ripple_dbfs [measure::db20 $ratio "ripple at bin $bin"]]
}
