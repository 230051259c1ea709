source [file join [file dirname [info script]] measure.tcl]

# periods after the release until every node stays within the limit at the end of both phases
proc recovery {table nodes release period ends count limit} {
    set times [measure::timebase $table]
    set last 0
    foreach node $nodes {
        set values [measure::column $table $node]
        foreach end $ends {
            set k 0
            foreach value [measure::sample $times $values [expr {$release + $end}] $period $count] {
                incr k
                if {abs($value) > $limit} {
                    set last [expr {max($last, $k)}]
                }
            }
        }
    }
    return $last
}

measure::run {
    set options [measure::arguments $argv {release period count} {limit 1e-3 end1 1.85e-6 end2 3.83e-6} {file}]
    set release [measure::real [dict get $options release] release]
    set period [measure::positive [dict get $options period] period]
    set count [measure::whole [dict get $options count] count]
    set limit [measure::positive [dict get $options limit] limit]
    set ends {}
    foreach name {end1 end2} {
        set end [measure::real [dict get $options $name] $name]
        if {!($end > 0 && $end < $period)} {
            error "$name must lie within a period: $end"
        }
        lappend ends $end
    }
    if {[llength [dict get $options file]] == 0} {
        error "no file is given"
    }

    # a node still outside the limit in the last period has not recovered within the run, and
    # the figure is then the run's own length
    set figures {}
    foreach file [dict get $options file] {
        set table [measure::read_table $file]
        set periods [recovery $table {sum fwd} $release $period $ends $count $limit]
        lappend figures periods $periods
    }
    measure::report $figures
}
