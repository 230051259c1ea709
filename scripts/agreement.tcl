source [file join [file dirname [info script]] measure.tcl]

# the model's response holds no offset and is fitted as a pole pair alone; the transistor run
# is a single one and is fitted with a level
measure::run {
    set options [measure::arguments $argv {model file period first count out fs code} {skip 1}]
    set period [measure::positive [dict get $options period] period]
    set first [measure::real [dict get $options first] first]
    set count [measure::whole [dict get $options count] count 8]
    set fs [measure::positive [dict get $options fs] fs]
    set code [measure::whole [dict get $options code] code 0]
    set skip [measure::whole [dict get $options skip] skip 0]
    if {abs($fs * $period - 1.0) > 1e-6} {
        error "fs $fs and period $period disagree"
    }
    if {$skip + 6 > $count} {
        error "skip $skip leaves too few of $count samples"
    }

    set table [measure::read_table [dict get $options model]]
    set response {}
    foreach row [measure::column $table code] step [measure::column $table step] \
        value [measure::column $table response] {
        if {$row == $code} {
            if {$step != [llength $response]} {
                error "[dict get $table path] gives step $step of code $code out of order"
            }
            lappend response $value
        }
    }
    if {[llength $response] < $count} {
        error "[dict get $table path] has [llength $response] samples of code $code, fewer than $count"
    }
    set model [measure::resonance [lrange $response $skip [expr {$count - 1}]] $fs]

    set table [measure::read_table [dict get $options file]]
    set samples [measure::sample [measure::timebase $table] [measure::column $table [dict get $options out]] \
        $first $period $count]
    set transistors [measure::resonance [lrange $samples $skip end] $fs 1]

    set f0 [dict get $transistors f0]
    measure::report [list \
        f0_diff_pct [expr {100.0 * ([dict get $model f0] / $f0 - 1.0)}] \
        f0_model_hz [dict get $model f0] \
        f0_transistor_hz $f0 \
        q_model [dict get $model q] \
        q_transistor [dict get $transistors q]]
}
