source [file join [file dirname [info script]] measure.tcl]

proc increments {values} {
    set result {}
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        lappend result [expr {$next - $previous}]
    }
    return $result
}

proc largest_change {values} {
    set largest 0.0
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        set largest [expr {max($largest, abs($next - $previous))}]
    }
    return $largest
}

proc largest_gap {values others} {
    set largest 0.0
    foreach value $values other $others {
        set largest [expr {max($largest, abs($value - $other))}]
    }
    return $largest
}

measure::run {
    set options [measure::arguments $argv \
        {fileplus fileminus period first step c1 c2 late} {count 64 shift 0}]
    set period [measure::positive [dict get $options period] period]
    set first [measure::real [dict get $options first] first]
    set count [measure::whole [dict get $options count] count 3]
    set step [measure::positive [dict get $options step] step]
    set c1 [measure::positive [dict get $options c1] c1]
    set c2 [measure::positive [dict get $options c2] c2]
    set late [measure::real [dict get $options late] late]
    set shift [measure::real [dict get $options shift] shift]
    if {!($shift >= 0 && $shift < $period)} {
        error "shift must lie between 0 and period: $shift"
    }
    if {!($late < 0 && $late > -$period)} {
        error "late must lie between -period and 0: $late"
    }

    foreach run {plus minus} {
        set table [measure::read_table [dict get $options file$run]]
        set times [measure::timebase $table]
        set s1 [measure::column $table s1]
        set s2 [measure::column $table s2]
        set end1($run) [measure::sample $times $s1 $first $period $count]
        set end2($run) [measure::sample $times $s2 [expr {$first + $shift}] $period $count]
        set early1($run) [measure::sample $times $s1 [expr {$first + $late}] $period $count]
    }

    # the difference of the two runs cancels offsets
    set half {}
    set d1 {}
    set d2 {}
    foreach p1 $end1(plus) m1 $end1(minus) p2 $end2(plus) m2 $end2(minus) {
        lappend half [expr {($p1 - $m1) / 2.0}]
        lappend d1 [expr {$p1 - $m1}]
        lappend d2 [expr {$p2 - $m2}]
    }
    if {[largest_gap $half [lrepeat $count 0.0]] == 0} {
        error "the first state does not move between the runs"
    }

    set increment 0.0
    set moved 0.0
    foreach run {plus minus} {
        set increment [expr {max($increment, [largest_change $end1($run)])}]
        set moved [expr {max($moved, [largest_gap $end1($run) $early1($run)])}]
    }
    if {!($increment > 0)} {
        error "the first state does not change from period to period"
    }

    # a leaky integrator, state(n+1) = state(n) + input - leak * state(n), gives the
    # coefficient and the leak apart, so a leak does not bend the coefficient
    set ones [lrepeat [expr {$count - 1}] 1.0]
    lassign [measure::fit_two [increments $half] $ones [lrange $half 0 end-1] \
        "the states do not separate the coefficient from the leak"] gain1 rate1
    set c1_measured [expr {$gain1 / $step}]
    set leak1 [expr {-$rate1}]

    set minus_d1 {}
    foreach value [lrange $d1 1 end] {
        lappend minus_d1 [expr {-$value}]
    }
    lassign [measure::fit_two [increments $d2] $minus_d1 [lrange $d2 0 end-1] \
        "the states do not separate the coefficient from the leak"] c2_measured rate2
    set leak2 [expr {-$rate2}]

    measure::report [list \
        int1_err_pct [expr {100.0 * ($c1_measured / $c1 - 1.0)}] \
        int2_err_pct [expr {100.0 * ($c2_measured / $c2 - 1.0)}] \
        int1_leak_pct [expr {100.0 * $leak1}] \
        int2_leak_pct [expr {100.0 * $leak2}] \
        settle_pct [expr {100.0 * $moved / $increment}]]
}
