set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

namespace eval spice {
    variable failures {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open input file|^Undefined parameter|^Too (few|many) parameters}
}

proc spice::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this under signoff"
    }
    return $::env($name)
}

proc spice::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# a bench deck with the corner's header and the netlist of the cells in place of its own copies
proc spice::deck {source target} {
    global root
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set defined [regexp -all -inline -line {(?i)^\.subckt\s+(\S+)} [read_text $netlist]]
    set cells {}
    foreach {line name} $defined {
        lappend cells [string tolower $name]
    }

    set lines [split [read_text [file join $root benches $source]] \n]
    set text [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    foreach line [lrange $lines 1 end] {
        if {[regexp {(?i)^\.include\s+"?([^"\s]+)"?} $line -> path]} {
            if {[string tolower [file rootname [file tail $path]]] in $cells} {
                continue
            }
            set line ".include \"[file normalize [file join $root benches $path]]\""
        }
        lappend text $line
    }
    set channel [open $target w]
    puts $channel [join $text \n]
    close $channel
}

# ngspice in batch mode, refusing a log that voids the run
proc spice::simulate {source name outputs} {
    set deck [file join [environment SIGNOFF_DIR] $name.sp]
    deck $source $deck
    run $deck $name $outputs
}

proc spice::run {deck name outputs} {
    variable failures
    set folder [environment SIGNOFF_DIR]
    foreach output $outputs {
        file delete [file join $folder $output]
    }
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr ngspice -b $deck >$log 2>@1} message]
    set text [read_text $log]
    if {$status} {
        error "ngspice failed on $name ($message); see $log"
    }
    foreach line [split $text \n] {
        if {[regexp $failures $line]} {
            error "ngspice on $name: [string trim $line]; see $log"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            error "ngspice on $name wrote no $output; see $log"
        }
    }
}

# several decks in one ngspice process, started once; every circuit takes the seed again, so
# each deck draws the same mismatch as on its own
proc spice::simulate_together {sources name outputs} {
    set folder [environment SIGNOFF_DIR]
    set lines [list "* $name: [join $sources {, }]" .control]
    foreach source $sources {
        set deck [file join $folder $source]
        deck $source $deck
        lappend lines "source $deck"
    }
    lappend lines .endc .end
    set driver [file join $folder $name.sp]
    set channel [open $driver w]
    puts $channel [join $lines \n]
    close $channel
    run $driver $name $outputs
}

# one deck on its own, when run rather than sourced
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    measure::run {
        set options [measure::arguments $argv {deck name} {} {output}]
        cd [spice::environment SIGNOFF_DIR]
        spice::simulate [dict get $options deck] [dict get $options name] [dict get $options output]
    }
}
