source [file join [file dirname [info script]] measure.tcl]

namespace eval seeds {
    variable names {offset_before_pct offset_pct trim}
}

# the figures of one run's log, each printed exactly once
proc seeds::figures {path} {
    variable names
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set result {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "$path gives no single $name"
        }
        dict set result $name [measure::real [lindex $found 1] "$name in $path"]
    }
    set trim [dict get $result trim]
    if {$trim != round($trim) || $trim < 0 || $trim > 31} {
        error "$path gives trim $trim, not a code from 0 to 31"
    }
    return $result
}

# signed value of the largest magnitude and where it stands, the first of equals
proc seeds::worst {values} {
    set chosen 0
    set index 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $chosen])} {
            set chosen $index
        }
        incr index
    }
    list [lindex $values $chosen] $chosen
}

measure::run {
    set options [measure::arguments $argv {folder corner}]
    set folder [dict get $options folder]
    set corner [dict get $options corner]

    set runs {}
    foreach path [glob -nocomplain -directory $folder -types d ${corner}_sample_*] {
        if {[regexp {_sample_([0-9]+)$} $path -> seed]} {
            lappend runs [list [scan $seed %d] $path]
        }
    }
    if {[llength $runs] == 0} {
        error "$folder holds no sample runs at $corner"
    }

    set seeds {}
    set before {}
    set after {}
    puts [format "%-6s %12s %12s %6s" seed "before %" "after %" trim]
    foreach run [lsort -integer -index 0 $runs] {
        lassign $run seed path
        set figures [seeds::figures [file join $path command.log]]
        lappend seeds $seed
        lappend before [dict get $figures offset_before_pct]
        lappend after [dict get $figures offset_pct]
        puts [format "%-6d %+12.3f %+12.3f %6d" $seed [dict get $figures offset_before_pct] \
            [dict get $figures offset_pct] [expr {round([dict get $figures trim])}]]
    }

    lassign [seeds::worst $before] worst_before at_before
    lassign [seeds::worst $after] worst_after at_after
    puts ""
    measure::report [list samples [llength $seeds] \
        worst_offset_before_pct $worst_before worst_before_seed [lindex $seeds $at_before] \
        worst_offset_pct $worst_after worst_seed [lindex $seeds $at_after]]
}
