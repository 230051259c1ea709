source [file join [file dirname [info script]] measure.tcl]

# the state is read once a period, at first; the two sampling virtual grounds are read at
# first (b) and shift later (a)
measure::run {
    set options [measure::arguments $argv {fileplus fileminus period first shift gain} {count 20 replica {}}]
    set period [measure::positive [dict get $options period] period]
    set first [measure::real [dict get $options first] first]
    set shift [measure::real [dict get $options shift] shift]
    set gain [measure::positive [dict get $options gain] gain]
    set count [measure::whole [dict get $options count] count 4]
    if {!($shift > 0 && $shift < $period)} {
        error "shift must lie between 0 and period: $shift"
    }

    foreach name {steps signs ones states} {
        set $name {}
    }
    set gap 0.0
    foreach run {plus minus} sign {1.0 -1.0} {
        set table [measure::read_table [dict get $options file$run]]
        set times [measure::timebase $table]
        set tables($run) [list $table $times]
        set state [measure::sample $times [measure::column $table state] $first $period $count]
        set ground_b [measure::sample $times [measure::column $table groundb] $first $period $count]
        set ground_a [measure::sample $times [measure::column $table grounda] \
            [expr {$first + $shift}] $period $count]
        lappend steps {*}[measure::increments $state]
        lappend states {*}[lrange $state 0 end-1]
        lappend signs {*}[lrepeat [expr {$count - 1}] $sign]
        lappend ones {*}[lrepeat [expr {$count - 1}] 1.0]
        set gap [expr {$gap + [measure::mean_gap $ground_a $ground_b] / 2.0}]
    }

    # state(n+1) = state(n) + input - leak * state(n) + offset, over both runs
    lassign [measure::fit $steps [list $signs $ones $states] \
        "the runs do not separate the input, the offset and the leak"] input offset rate
    set power 0.0
    foreach step $steps {
        set power [expr {$power + $step * $step}]
    }
    if {!(abs($input) > 1e-3 * sqrt($power / [llength $steps]))} {
        error "the input does not reach the memory"
    }

    # the offset is given in the direction of a positive input, in the memory's own current
    set direction [expr {$input > 0 ? 1.0 : -1.0}]
    set figures [list \
        leak_pct [expr {-100.0 * $rate}] \
        offset_na [expr {1e9 * $direction * $offset / $gain}] \
        input_na [expr {1e9 * abs($input) / $gain}] \
        vground_uv [expr {1e6 * $gap}]]

    # gain of the a-to-b transfer from both devices' terminal voltages at first, where b has
    # just taken what a delivers, read through the replica sweep; the b-to-a transfer is the
    # rest of the period's gain
    if {[dict get $options replica] ne ""} {
        lassign [measure::replica [dict get $options replica]] drains currents
        set delivered {}
        set taken {}
        foreach run {plus minus} {
            lassign $tables($run) table times
            foreach a [measure::sample $times [measure::column $table helda] $first $period $count] \
                    b [measure::sample $times [measure::column $table heldb] $first $period $count] \
                    node [measure::sample $times [measure::column $table node] $first $period $count] {
                lappend delivered [expr {-[measure::interpolate $drains $currents [expr {$a - $node}]]}]
                lappend taken [measure::interpolate $drains $currents [expr {$b - $node}]]
            }
        }
        lassign [measure::fit $taken [list $delivered [lrepeat [llength $taken] 1.0]] \
            "the runs do not separate the transfer's gain from its offset"] forward -
        if {!($forward > 0)} {
            error "the second memory does not take what the first delivers"
        }
        lappend figures gain_ab_pct [expr {100.0 * ($forward - 1.0)}] \
            gain_ba_pct [expr {100.0 * ((1.0 + $rate) / $forward - 1.0)}]
    }
    measure::report $figures
}
