source [file join [file dirname [info script]] measure.tcl]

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
        {fileplus fileminus period first step c1 c2 late} {count 64 shift 0 replica replica.txt}]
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

    # the second state is the current of the replica sweep at the copy's own vds
    lassign [measure::replica [dict get $options replica]] drains currents

    # the first state and the memories that sample with it are read at first, the
    # second state and its memories shift later, at the end of the other phase
    set second [expr {$first + $shift}]
    foreach run {plus minus} {
        set table [measure::read_table [dict get $options file$run]]
        set times [measure::timebase $table]
        set end1($run) [measure::sample $times [measure::column $table s1] $first $period $count]
        set end2($run) {}
        foreach held [measure::sample $times [measure::column $table held] $second $period $count] \
                far [measure::sample $times [measure::column $table far] $second $period $count] {
            lappend end2($run) [measure::interpolate $drains $currents [expr {$held - $far}]]
        }
        set early1($run) [measure::sample $times [measure::column $table s1] \
            [expr {$first + $late}] $period $count]
        foreach node {va1 vb2} {
            set ground($node,$run) [measure::sample $times [measure::column $table $node] \
                $second $period $count]
        }
        foreach node {vb1 va2} {
            set ground($node,$run) [measure::sample $times [measure::column $table $node] \
                $first $period $count]
        }
    }

    set half {}
    foreach p1 $end1(plus) m1 $end1(minus) {
        lappend half [expr {($p1 - $m1) / 2.0}]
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

    # each integrator as state(n+1) = state(n) + coefficient * input + offset - leak * state(n),
    # fitted over both runs at once, so that the step, the offset and the leak come apart
    foreach name {y1 input1 state1 y2 input2 state2 ones} {
        set $name {}
    }
    foreach run {plus minus} sign {1.0 -1.0} {
        lappend y1 {*}[measure::increments $end1($run)]
        lappend input1 {*}[lrepeat [expr {$count - 1}] $sign]
        lappend state1 {*}[lrange $end1($run) 0 end-1]
        lappend y2 {*}[measure::increments $end2($run)]
        foreach value [lrange $end1($run) 1 end] {
            lappend input2 [expr {-$value}]
        }
        lappend state2 {*}[lrange $end2($run) 0 end-1]
        lappend ones {*}[lrepeat [expr {$count - 1}] 1.0]
    }
    set complaint "the states do not separate the coefficient, the offset and the leak"
    lassign [measure::fit $y1 [list $input1 $ones $state1] $complaint] gain1 offset1 rate1
    lassign [measure::fit $y2 [list $input2 $ones $state2] $complaint] c2_measured offset2 rate2
    set c1_measured [expr {$gain1 / $step}]

    foreach integrator {1 2} {
        set gap($integrator) 0.0
        foreach run {plus minus} {
            set gap($integrator) [expr {$gap($integrator) + [measure::mean_gap \
                $ground(va$integrator,$run) $ground(vb$integrator,$run)] / 2.0}]
        }
    }

    measure::report [list \
        int1_err_pct [expr {100.0 * ($c1_measured / $c1 - 1.0)}] \
        int2_err_pct [expr {100.0 * ($c2_measured / $c2 - 1.0)}] \
        int1_leak_pct [expr {-100.0 * $rate1}] \
        int2_leak_pct [expr {-100.0 * $rate2}] \
        int1_offset_na [expr {1e9 * $offset1}] \
        int2_offset_na [expr {1e9 * $offset2}] \
        int1_vground_uv [expr {1e6 * $gap(1)}] \
        int2_vground_uv [expr {1e6 * $gap(2)}] \
        settle_pct [expr {100.0 * $moved / $increment}]]
}
