source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {file period first count out fs f0} {skip 1 fileminus {} level 0}]
    set period [measure::positive [dict get $options period] period]
    set first [measure::real [dict get $options first] first]
    set count [measure::whole [dict get $options count] count]
    set fs [measure::positive [dict get $options fs] fs]
    set f0 [measure::positive [dict get $options f0] f0]
    set skip [measure::whole [dict get $options skip] skip 0]

    # refuse a period that disagrees with fs, because the fitted pole is
    # mapped to hertz through fs alone
    if {abs($fs * $period - 1.0) > 1e-6} {
        error "fs $fs and period $period disagree"
    }
    if {$skip >= $count} {
        error "skip $skip leaves no samples of $count"
    }

    set table [measure::read_table [dict get $options file]]
    set times [measure::timebase $table]
    set output [measure::column $table [dict get $options out]]
    set y [measure::sample $times $output $first $period $count]

    # a run with the impulse turned over takes out the offset and any start-up residue
    if {[dict get $options fileminus] ne ""} {
        set table [measure::read_table [dict get $options fileminus]]
        set other [measure::sample [measure::timebase $table] \
            [measure::column $table [dict get $options out]] $first $period $count]
        set difference {}
        foreach plus $y minus $other {
            lappend difference [expr {($plus - $minus) / 2.0}]
        }
        set y $difference
    }

    # with level=1 the fit takes a constant term, for a single run whose offset stays in
    set level [measure::whole [dict get $options level] level 0]
    if {$level > 1} {
        error "level must be 0 or 1: $level"
    }
    set fit [measure::resonance [lrange $y $skip end] $fs $level]
    set measured [dict get $fit f0]
    measure::report [list \
        f0_hz $measured \
        q [dict get $fit q] \
        f0_err_pct [expr {100.0 * ($measured / $f0 - 1.0)}]]
}
