source [file join [file dirname [info script]] measure.tcl]

# a is read at first, while its copy feeds b; b is read shift later, while its copy feeds a
measure::run {
    set options [measure::arguments $argv {fileplus fileminus period first shift} {count 24}]
    set period [measure::positive [dict get $options period] period]
    set first [measure::real [dict get $options first] first]
    set shift [measure::real [dict get $options shift] shift]
    set count [measure::whole [dict get $options count] count 4]
    if {!($shift > 0 && $shift < $period)} {
        error "shift must lie between 0 and period: $shift"
    }

    foreach run {plus minus} {
        set table [measure::read_table [dict get $options file$run]]
        set times [measure::timebase $table]
        set a($run) [measure::sample $times [measure::column $table a2] $first $period $count]
        set b($run) [measure::sample $times [measure::column $table b2] \
            [expr {$first + $shift}] $period $count]
        set ground_b($run) [measure::sample $times [measure::column $table vb2] $first $period $count]
        set ground_a($run) [measure::sample $times [measure::column $table va2] \
            [expr {$first + $shift}] $period $count]
    }

    # b holds the negative of what a gave it, and a gets the negative of b back with the input,
    # each transfer with a gain and an offset of its own
    foreach name {ys_b xs_a ys_a xs_b signs ones steps states} {
        set $name {}
    }
    foreach run {plus minus} sign {1.0 -1.0} {
        foreach value $a($run) {
            lappend xs_a [expr {-$value}]
        }
        lappend ys_b {*}$b($run)
        foreach value [lrange $b($run) 0 end-1] {
            lappend xs_b [expr {-$value}]
        }
        lappend ys_a {*}[lrange $a($run) 1 end]
        lappend signs {*}[lrepeat [expr {$count - 1}] $sign]
        lappend ones {*}[lrepeat [expr {$count - 1}] 1.0]
        lappend steps {*}[measure::increments $a($run)]
        lappend states {*}[lrange $a($run) 0 end-1]
    }
    set complaint "the runs do not separate the gain from the offset"
    lassign [measure::fit $ys_b [list $xs_a [lrepeat [llength $xs_a] 1.0]] $complaint] gain_ab offset_ab
    lassign [measure::fit $ys_a [list $xs_b $signs $ones] $complaint] gain_ba input offset_ba
    lassign [measure::fit $steps [list $signs $ones $states] $complaint] increment offset rate
    if {!(abs($input) > 0)} {
        error "the input does not reach memory a"
    }

    set gap [expr {([measure::mean_gap $ground_a(plus) $ground_b(plus)] + \
        [measure::mean_gap $ground_a(minus) $ground_b(minus)]) / 2.0}]

    measure::report [list \
        gain_ab_err_pct [expr {100.0 * ($gain_ab - 1.0)}] \
        gain_ba_err_pct [expr {100.0 * ($gain_ba - 1.0)}] \
        offset_ab_na [expr {1e9 * $offset_ab}] \
        offset_ba_na [expr {1e9 * $offset_ba}] \
        leak_pct [expr {-100.0 * $rate}] \
        offset_na [expr {1e9 * $offset}] \
        input_na [expr {1e9 * $increment}] \
        vground_uv [expr {1e6 * $gap}]]
}
