source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {drc slack}]

    # the router writes a "violation type:" line and its sources and box for
    # each violation, and an empty report when there are none
    set path [measure::locate [dict get $options drc]]
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set violations 0
    foreach line [split [read $channel] \n] {
        if {[string match "violation type:*" [string trim $line]]} {
            incr violations
        } elseif {[string trim $line] ne "" && ![regexp {^\s+(srcs:|bbox =)} $line]} {
            error "$path has an unexpected line \"$line\""
        }
    }
    close $channel

    set path [measure::locate [dict get $options slack]]
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line $lines {
        if {[llength $line] != 3} {
            error "$path has an unexpected line \"$line\""
        }
        lassign $line corner check value
        if {$corner ni {slow fast} || $check ni {setup hold}} {
            error "$path has an unexpected line \"$line\""
        }
        if {[info exists slack($corner,$check)]} {
            error "$path gives the $check slack at $corner twice"
        }
        set slack($corner,$check) [measure::real $value "the $check slack at $corner"]
    }
    foreach corner {slow fast} {
        foreach check {setup hold} {
            if {![info exists slack($corner,$check)]} {
                error "$path has no $check slack at $corner"
            }
        }
    }

    measure::report [list \
        drc_violations $violations \
        setup_slack_ns $slack(slow,setup) \
        hold_slack_ns $slack(slow,hold) \
        setup_slack_ns $slack(fast,setup) \
        hold_slack_ns $slack(fast,hold)]
}
