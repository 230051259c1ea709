source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {file period first count in out gain_bin quarter_bin}]
    set period [measure::positive [dict get $options period] period]
    set first [measure::real [dict get $options first] first]
    set count [measure::whole [dict get $options count] count]

    set table [measure::read_table [dict get $options file]]
    set times [measure::timebase $table]
    set input [measure::column $table [dict get $options in]]
    set output [measure::column $table [dict get $options out]]
    set x [measure::sample $times $input $first $period $count]
    set y [measure::sample $times $output $first $period $count]

    set figures {}
    foreach {name key} {gain_db gain_bin quarter_db quarter_bin} {
        set bin [measure::whole [dict get $options $key] $key]
        set ratio [expr {[measure::amplitude $y $bin] / [measure::amplitude $x $bin]}]
        lappend figures $name [measure::db20 $ratio "$key $bin"]
    }
    measure::report $figures
}
