source [file join [file dirname [info script]] measure.tcl]

# largest current that a memory device carries at the ends of both phases over the window, read
# from its terminal against its node through the replica sweep
proc peak_current {table times terminal node first shift period count drains currents} {
    set largest 0.0
    foreach start [list $first [expr {$first - $shift}]] {
        foreach held [measure::sample $times [measure::column $table $terminal] $start $period $count] \
                sum [measure::sample $times [measure::column $table $node] $start $period $count] {
            set largest [expr {max($largest, abs([measure::interpolate $drains $currents [expr {$held - $sum}]]))}]
        }
    }
    return $largest
}

measure::run {
    set options [measure::arguments $argv {file period first count out bin} \
        {harmonics 15 full {} fullfirst {} fullcount 64 replica {} imax imax.txt shift 1.96e-6}]
    set period [measure::positive [dict get $options period] period]
    set first [measure::real [dict get $options first] first]
    set count [measure::whole [dict get $options count] count]
    set bin [measure::whole [dict get $options bin] bin]
    set harmonics [measure::whole [dict get $options harmonics] harmonics 2]
    set shift [measure::positive [dict get $options shift] shift]
    if {!($shift < $period)} {
        error "shift must lie below the period: $shift"
    }

    set table [measure::read_table [dict get $options file]]
    set times [measure::timebase $table]
    set output [measure::column $table [dict get $options out]]
    set y [measure::sample $times $output $first $period $count]
    set figures [list \
        thd_db [measure::thd_db $y $bin $harmonics] \
        fund_ua [expr {1e6 * [measure::amplitude $y $bin]}]]

    # held currents of the four memories against their clipping current, at this tone and at
    # full scale
    if {[dict get $options replica] ne ""} {
        lassign [measure::replica [dict get $options replica]] drains currents
        set imax [measure::positive [dict get [measure::read_pairs [dict get $options imax] imax] imax] imax]
        set full [measure::read_table [dict get $options full]]
        set fulltimes [measure::timebase $full]
        set fullcount [measure::whole [dict get $options fullcount] fullcount]
        set fullfirst [expr {[dict get $options fullfirst] eq "" ? $first : \
            [measure::real [dict get $options fullfirst] fullfirst]}]
        lappend figures imax_ua [expr {1e6 * $imax}]
        foreach {memory terminal node} {a1 va1 n1 b1 vb1 n1 a2 va2 n2 b2 vb2 n2} {
            set tone [peak_current $table $times $terminal $node $first $shift $period $count $drains $currents]
            set top [peak_current $full $fulltimes $terminal $node $fullfirst $shift $period $fullcount $drains $currents]
            lappend figures ${memory}_peak_pct [expr {100.0 * $tone / $imax}] \
                ${memory}_peak_full_pct [expr {100.0 * $top / $imax}]
        }
    }
    measure::report $figures
}
