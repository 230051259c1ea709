source [file join [file dirname [info script]] measure.tcl]

proc slope {values} {
    set count [llength $values]
    set mean_k [expr {($count - 1) / 2.0}]
    set mean_y [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    set k 0
    foreach y $values {
        set sxy [expr {$sxy + ($k - $mean_k) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($k - $mean_k) ** 2}]
        incr k
    }
    expr {$sxy / $sxx}
}

proc proportion {xs ys} {
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + $x * $y}]
        set sxx [expr {$sxx + $x * $x}]
    }
    if {!($sxx > 0)} {
        error "the first state does not move between the runs"
    }
    expr {$sxy / $sxx}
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
        {fileplus fileminus period first step c1 c2 late} {count 64}]
    set period [measure::positive [dict get $options period] period]
    set first [measure::real [dict get $options first] first]
    set count [measure::whole [dict get $options count] count 3]
    set step [measure::positive [dict get $options step] step]
    set c1 [measure::positive [dict get $options c1] c1]
    set c2 [measure::positive [dict get $options c2] c2]
    set late [measure::real [dict get $options late] late]
    if {!($late < 0 && $late > -$period)} {
        error "late must lie between -period and 0: $late"
    }

    foreach run {plus minus} {
        set table [measure::read_table [dict get $options file$run]]
        set times [measure::timebase $table]
        set s1 [measure::column $table s1]
        set s2 [measure::column $table s2]
        set end1($run) [measure::sample $times $s1 $first $period $count]
        set end2($run) [measure::sample $times $s2 $first $period $count]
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
    set c1_measured [expr {[slope $half] / $step}]

    set fall {}
    foreach previous [lrange $d2 0 end-1] next [lrange $d2 1 end] {
        lappend fall [expr {$previous - $next}]
    }
    set c2_measured [proportion [lrange $d1 1 end] $fall]

    set increment 0.0
    set moved 0.0
    foreach run {plus minus} {
        set increment [expr {max($increment, [largest_change $end1($run)])}]
        set moved [expr {max($moved, [largest_gap $end1($run) $early1($run)])}]
    }
    if {!($increment > 0)} {
        error "the first state does not change from period to period"
    }

    measure::report [list \
        int1_err_pct [expr {100.0 * ($c1_measured / $c1 - 1.0)}] \
        int2_err_pct [expr {100.0 * ($c2_measured / $c2 - 1.0)}] \
        settle_pct [expr {100.0 * $moved / $increment}]]
}
