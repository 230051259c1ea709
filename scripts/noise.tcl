source [file join [file dirname [info script]] measure.tcl]

# the rms output noise of each device: a name with parts of its own below it, such as
# its flicker and channel noise, is one device
proc devices {values} {
    set names [lsort [dict keys $values]]
    set result {}
    foreach name $names {
        if {![string match onoise_total?* $name]} {
            continue
        }
        set children [lsearch -all -inline -glob $names $name.*]
        if {[llength $children] > 0} {
            dict set result [string range $name 13 end] [dict get $values $name]
        }
    }
    if {[dict size $result] == 0} {
        error "no device contributions in the noise summary"
    }
    return $result
}

# a device belongs to the memory under test when its instance path starts with one
# of the memory's instances; the bias and the vx buffer are shared by all of them
proc owner {device instances} {
    set parts [split $device .]
    if {[llength $parts] < 3} {
        error "device \"$device\" has no instance path"
    }
    expr {[lindex $parts 1] in $instances}
}

measure::run {
    set options [measure::arguments $argv {fs alpha a q} \
        {band_lo 100 band_hi 8000 fullscale 5e-6 conductance conductance.txt} {memory}]
    set fs [measure::positive [dict get $options fs] fs]
    set alpha [measure::positive [dict get $options alpha] alpha]
    set q [measure::positive [dict get $options q] q]
    set low [measure::real [dict get $options band_lo] band_lo]
    set high [measure::real [dict get $options band_hi] band_hi]
    set fullscale [measure::positive [dict get $options fullscale] fullscale]

    # the input coefficient does not enter the noise transfer, but it is
    # still checked so that a garbled bench line fails
    measure::real [dict get $options a] a

    set given [measure::read_pairs [dict get $options conductance] conductance]
    set conductance [measure::positive [dict get $given conductance] conductance]

    # memory=NAME:GROUP:FILE:INSTANCE,INSTANCE...
    set power(s1) 0.0
    set power(s2) 0.0
    set power(out) 0.0
    set report {}
    set names {}
    set seen {}
    if {[llength [dict get $options memory]] == 0} {
        error "no memory is given"
    }
    foreach entry [dict get $options memory] {
        set fields [split $entry :]
        if {[llength $fields] != 4} {
            error "memory must be NAME:GROUP:FILE:INSTANCES, got \"$entry\""
        }
        lassign $fields name group file instances
        if {$group ni {s1 s2 out}} {
            error "memory $name has an unknown group \"$group\""
        }
        if {$name in $seen} {
            error "memory $name is given twice"
        }
        lappend seen $name
        set instances [split $instances ,]

        set own {}
        foreach {device volts} [devices [measure::read_pairs $file onoise_total]] {
            if {[owner $device $instances]} {
                dict set own $device [expr {$volts * $volts}]
            }
        }
        if {[dict size $own] == 0} {
            error "memory $name has no device under [join $instances ,]"
        }
        set variance 0.0
        foreach device [dict keys $own] {
            set variance [expr {$variance + [dict get $own $device]}]
        }
        set sampled [expr {$variance * $conductance * $conductance}]
        set band($group) [expr {$group eq "out" ? (2.0 / $fs) * ($high - $low) : \
            [measure::band_power $alpha $q $group $fs $low $high]}]
        set power($group) [expr {$power($group) + $sampled * $band($group)}]
        lappend report ${name}_na [expr {1e9 * sqrt($sampled)}]

        set ranked [lsort -real -decreasing -stride 2 -index 1 $own]
        set rank 0
        foreach {device share} [lrange $ranked 0 5] {
            incr rank
            lappend report ${name}_top${rank}_pct [expr {100.0 * $share / $variance}]
            lappend names "$name $rank $device"
        }
    }

    set total [expr {$power(s1) + $power(s2) + $power(out)}]
    if {!($total > 0)} {
        error "no noise is injected"
    }
    set rms [expr {sqrt($total)}]
    set channel [open [measure::locate contributors.txt] w]
    puts $channel [join $names \n]
    close $channel
    measure::report [list {*}$report \
        noise_na [expr {1e9 * $rms}] \
        dr_db [measure::db20 [expr {$fullscale / sqrt(2.0) / $rms}] "dynamic range"] \
        noise_s1_na [expr {1e9 * sqrt($power(s1))}] \
        noise_s2_na [expr {1e9 * sqrt($power(s2))}] \
        noise_out_na [expr {1e9 * sqrt($power(out))}]]
}
