source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {file first interval}]
    set first [measure::real [dict get $options first] first]
    set interval [measure::positive [dict get $options interval] interval]

    set outputs [measure::dac_outputs [dict get $options file] $first $interval]
    for {set code 0} {$code < 32} {incr code} {
        set output($code) [lindex $outputs $code]
    }

    set steps {}
    for {set code 0} {$code < 31} {incr code} {
        lappend steps [expr {1e9 * ($output([expr {$code + 1}]) - $output($code))}]
    }
    set sorted [lsort -real $steps]

    measure::report [list \
        step_min_na [lindex $sorted 0] \
        step_max_na [lindex $sorted end] \
        zero_na [expr {1e9 * $output(16)}] \
        low_na [expr {1e9 * $output(0)}] \
        high_na [expr {1e9 * $output(31)}]]
}
