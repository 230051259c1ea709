source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {file first interval} {} {code}]
    set first [measure::real [dict get $options first] first]
    set interval [measure::positive [dict get $options interval] interval]
    set codes {}
    foreach code [dict get $options code] {
        set code [measure::whole $code code 0]
        if {$code > 31} {
            error "code must lie between 0 and 31: $code"
        }
        if {$code in $codes} {
            error "code $code given twice"
        }
        lappend codes $code
    }
    if {[llength $codes] == 0} {
        error "missing argument \"code\""
    }

    set table [measure::read_table [dict get $options file]]
    set times [measure::timebase $table]
    set count [expr {2 * [llength $codes]}]
    foreach name {top fwd damp input inout} {
        set samples($name) [measure::sample $times [measure::column $table $name] $first $interval $count]
    }

    # each code holds the plus state and then the minus state
    set figures {}
    set index 0
    foreach code $codes {
        foreach name {top fwd damp input inout} {
            lassign [lrange $samples($name) $index [expr {$index + 1}]] plus minus
            set swing($name) [expr {$plus - $minus}]
        }
        incr index 2
        if {!($swing(top) > 0)} {
            error "the ladder top current does not follow the signal at code $code"
        }
        if {!($swing(input) > 0)} {
            error "the input current does not follow the signal at code $code"
        }

        set share [expr {($code + 1) / 32.0}]
        lappend figures \
            err_c${code}_pct [expr {100.0 * ($swing(fwd) / $swing(top) / $share - 1.0)}] \
            damp_err_c${code}_pct [expr {100.0 * ($swing(damp) / $swing(top) / ($share / 2.0) - 1.0)}] \
            input_err_c${code}_pct [expr {100.0 * ($swing(inout) / $swing(input) / ($share / 11.0) - 1.0)}]
    }
    measure::report $figures
}
