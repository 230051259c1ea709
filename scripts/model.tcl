source [file join [file dirname [info script]] measure.tcl]

namespace eval model {}

# gain at frequency f of a response that has died away
proc model::settled {response} {
    set size [llength $response]
    set peak 0.0
    foreach value $response {
        set peak [expr {max($peak, abs($value))}]
    }
    set tail 0.0
    foreach value [lrange $response [expr {$size - $size / 16}] end] {
        set tail [expr {max($tail, abs($value))}]
    }
    if {!($peak > 0)} {
        error "the response is zero"
    }
    expr {$tail < 1e-4 * $peak}
}

measure::run {
    set options [measure::arguments $argv {file} {fs 256e3 count 128 skip 1 step 250 table {}}]
    set fs [measure::positive [dict get $options fs] fs]
    set count [measure::whole [dict get $options count] count 6]
    set skip [measure::whole [dict get $options skip] skip 0]
    set base [measure::positive [dict get $options step] step]
    if {$skip + 6 > $count} {
        error "skip $skip leaves too few of $count samples"
    }

    set responses [measure::code_responses [dict get $options file]]
    set figures {}
    set rows {}
    foreach code [lsort -integer [dict keys $responses]] {
        set response [dict get $responses $code]
        if {[llength $response] < $count} {
            error "code $code has [llength $response] samples, fewer than $count"
        }
        if {[catch {measure::resonance [lrange $response $skip [expr {$count - 1}]] $fs 0 1} fit]} {
            error "code $code: $fit"
        }
        set f0 [dict get $fit f0]
        set q [dict get $fit q]

        # the whole response enters the gain, and only once it has died away
        if {![model::settled $response]} {
            error "the response at code $code has not died away in [llength $response] samples"
        }
        set gain [measure::db20 [measure::response_gain $response $f0 $fs] "the gain at code $code"]
        set deviation [expr {100.0 * ($f0 / ($base * ($code + 1)) - 1.0)}]
        lappend figures f0_err_pct $deviation f0_c${code}_hz $f0 gain_c${code}_db $gain q_c${code} $q
        lappend rows [format "%4d %10.2f %8.3f %8.3f %7.3f" $code $f0 $deviation $gain $q]
    }
    measure::report $figures

    if {[dict get $options table] ne ""} {
        set channel [open [measure::locate [dict get $options table]] w]
        puts $channel [format "%4s %10s %8s %8s %7s" code f0_hz err_pct gain_db q]
        puts $channel [join $rows \n]
        close $channel
    }
}
