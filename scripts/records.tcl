source [file join [file dirname [info script]] measure.tcl]

namespace eval records {}

# tones at 250 Hz x (code + 1) over whole periods, and the late output of a kick at code 0
measure::run {
    set options [measure::arguments $argv {tones settle amplitude} {fs 256e3 step 250 tail 4096}]
    set fs [measure::positive [dict get $options fs] fs]
    set base [measure::positive [dict get $options step] step]
    set amplitude [measure::positive [dict get $options amplitude] amplitude]
    set tail [measure::whole [dict get $options tail] tail 16]

    set figures {}
    dict for {code samples} [measure::code_responses [dict get $options tones]] {
        set size [llength $samples]
        set cycles [expr {$base * ($code + 1) * $size / $fs}]
        set bin [expr {round($cycles)}]
        if {abs($cycles - $bin) > 1e-9} {
            error "code $code has [llength $samples] samples, not a whole number of its tone's periods"
        }
        set harmonics [expr {min(15, ($size / 2 - 1) / $bin)}]
        set gain [measure::db20 [expr {[measure::amplitude $samples $bin] / $amplitude}] "the tone at code $code"]
        lappend figures gain_c${code}_db $gain thd_c${code}_db [measure::thd_db $samples $bin $harmonics]
    }

    set runs [measure::code_responses [dict get $options settle]]
    if {[dict keys $runs] ne "0"} {
        error "the settling run is not one of code 0 alone"
    }
    set samples [dict get $runs 0]
    if {[llength $samples] < 2 * $tail} {
        error "the settling run has [llength $samples] samples, fewer than twice the tail of $tail"
    }
    set late [lrange $samples end-[expr {$tail - 1}] end]
    set before [lrange $samples end-[expr {2 * $tail - 1}] end-$tail]
    set mean 0.0
    foreach value $late {
        set mean [expr {$mean + $value / $tail}]
    }
    set swing 0.0
    set earlier 0.0
    foreach value $late previous $before {
        set swing [expr {max($swing, abs($value - $mean))}]
        set earlier [expr {max($earlier, abs($previous - $mean))}]
    }
    lappend figures late_mean_ua [expr {1e6 * $mean}] late_swing_na [expr {1e9 * $swing}] \
        earlier_swing_na [expr {1e9 * $earlier}]
    measure::report $figures
}
