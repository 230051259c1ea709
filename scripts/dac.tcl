source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {file first interval}]
    set first [measure::real [dict get $options first] first]
    set interval [measure::positive [dict get $options interval] interval]

    set table [measure::read_table [dict get $options file]]
    set times [measure::timebase $table]
    set currents [measure::sample $times [measure::column $table dac] $first $interval 32]
    set codes [measure::sample $times [measure::column $table code] $first $interval 32]

    # the bench records the code it applies, so every sample finds its own code
    foreach current $currents code $codes {
        set whole [expr {round($code)}]
        if {abs($code - $whole) > 0.01 || $whole < 0 || $whole > 31} {
            error "the code at a sample is $code, not one of 0 to 31"
        }
        if {[info exists output($whole)]} {
            error "code $whole is sampled twice"
        }
        set output($whole) $current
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
