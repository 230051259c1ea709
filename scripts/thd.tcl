source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {file period first count out bin} {harmonics 15}]
    set period [measure::positive [dict get $options period] period]
    set first [measure::real [dict get $options first] first]
    set count [measure::whole [dict get $options count] count]
    set bin [measure::whole [dict get $options bin] bin]
    set harmonics [measure::whole [dict get $options harmonics] harmonics 2]

    set table [measure::read_table [dict get $options file]]
    set times [measure::timebase $table]
    set output [measure::column $table [dict get $options out]]
    set y [measure::sample $times $output $first $period $count]

    measure::report [list \
        thd_db [measure::thd_db $y $bin $harmonics] \
        fund_ua [expr {1e6 * [measure::amplitude $y $bin]}]]
}
