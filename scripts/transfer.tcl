source [file join [file dirname [info script]] measure.tcl]

# the state is read once a period, at first; the two sampling virtual grounds are read at
# first (b) and shift later (a)
measure::run {
    set options [measure::arguments $argv {fileplus fileminus period first shift gain} {count 20}]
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
        set state [measure::sample $times [measure::column $table feedback] $first $period $count]
        set ground_b [measure::sample $times [measure::column $table vb2] $first $period $count]
        set ground_a [measure::sample $times [measure::column $table va2] \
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
    measure::report [list \
        leak_pct [expr {-100.0 * $rate}] \
        offset_na [expr {1e9 * $direction * $offset / $gain}] \
        input_na [expr {1e9 * abs($input) / $gain}] \
        vground_uv [expr {1e6 * $gap}]]
}
