source [file join [file dirname [info script]] measure.tcl]

namespace eval parameters {
    variable columns {top memory copy fwd damp input inout saturation resistor drive}
}

proc parameters::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}

# signed value of the largest magnitude
proc parameters::worst {values} {
    set chosen [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($chosen)} {
            set chosen $value
        }
    }
    return $chosen
}

# ladder runs: every code from 0 up, a plus and a minus state each
proc parameters::ladder {path first interval} {
    variable columns
    set table [measure::read_table $path]
    set times [measure::timebase $table]
    foreach name [linsert $columns end code] {
        set samples [measure::sample $times [measure::column $table $name] $first $interval 64]
        set swing($name) {}
        set level($name) {}
        foreach {plus minus} $samples {
            lappend swing($name) [expr {$plus - $minus}]
            lappend level($name) [expr {($plus + $minus) / 2.0}]
        }
    }
    set expected 0
    foreach code $level(code) change $swing(code) {
        if {abs($code - $expected) > 0.01 || abs($change) > 0.01} {
            error "the code of states [expr {2 * $expected}] and [expr {2 * $expected + 1}] reads $code, not $expected"
        }
        incr expected
    }
    foreach name {top memory copy input drive resistor} {
        foreach value $swing($name) {
            if {!($value > 0)} {
                error "the $name current does not follow the signal"
            }
        }
    }

    set ratios {}
    set dampings {}
    set inputs {}
    foreach top $swing(top) memory $swing(memory) input $swing(input) \
        fwd $swing(fwd) damp $swing(damp) inout $swing(inout) {
        lappend ratios [expr {$fwd / $top}]
        lappend dampings [expr {$damp / $memory}]
        lappend inputs [expr {$inout / $input}]
    }
    set top [mean $swing(top)]
    set memory [mean $swing(memory)]

    set k [expr {$top / $memory}]
    set errors {}
    set code 0
    foreach ratio $ratios {
        set deviation [expr {100.0 * ($ratio * 32.0 / ($code + 1) - 1.0)}]
        if {abs($deviation) > 20.0} {
            error "the divider ratio at code $code is $ratio, not near [expr {($code + 1) / 32.0}]"
        }
        lappend errors $deviation
        incr code
    }

    # damping and input coefficient by least squares over the codes
    set damping_sum 0.0
    set input_sum 0.0
    set norm 0.0
    foreach ratio $ratios damping $dampings coefficient $inputs {
        set alpha [expr {$k * $ratio}]
        set damping_sum [expr {$damping_sum + $damping * $ratio}]
        set input_sum [expr {$input_sum + $coefficient * $alpha}]
        set norm [expr {$norm + $ratio * $ratio}]
    }

    set gain_out [expr {[mean $swing(copy)] / $memory}]
    set imax [mean $level(saturation)]
    if {!($imax > 0)} {
        error "the memory device carries no current at the top of its range"
    }
    dict create k $k ratios $ratios errors $errors \
        k_damp [expr {$damping_sum / $norm}] \
        a [expr {$input_sum / ($k * $k * $norm)}] \
        gain_out $gain_out \
        offset_out [expr {[mean $level(copy)] - $gain_out * [mean $level(memory)]}] \
        imax $imax \
        rcal [expr {[mean $swing(drive)] / [mean $swing(resistor)]}]
}

# mean current between start and end after each reading, from the charge
proc parameters::averages {times charges first period count start end} {
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set from [expr {$first + $n * $period + $start}]
        set to [expr {$first + $n * $period + $end}]
        lappend result [expr {([measure::interpolate $times $charges $to] \
            - [measure::interpolate $times $charges $from]) / ($to - $from)}]
    }
    return $result
}

# state(n+1) = state(n) - gain injected(n) - leak state(n) + offset over runs that move the input
# both ways, read as scale state + zero; a current that enters a memory's node lowers its state
# the injected current is read from its charge late in the phase that samples it, because the
# resistor's own capacitance carries spikes at every clock edge and the current of the other
# phase is some 3 % lower
proc parameters::transfer {paths column first period count scale zero window} {
    foreach name {steps currents ones states} {
        set $name {}
    }
    foreach path $paths {
        set table [measure::read_table $path]
        set times [measure::timebase $table]
        set state [measure::sample $times [measure::column $table $column] $first $period $count]
        lappend steps {*}[measure::increments $state]
        lappend states {*}[lrange $state 0 end-1]
        lappend currents {*}[averages $times [measure::column $table charge] $first $period \
            [expr {$count - 1}] {*}$window]
        lappend ones {*}[lrepeat [expr {$count - 1}] 1.0]
    }
    lassign [measure::fit $steps [list $currents $ones $states] \
        "the runs do not separate the input, the offset and the leak"] coefficient offset rate
    set power 0.0
    set drive 0.0
    foreach step $steps current $currents {
        set power [expr {$power + $step * $step}]
        set drive [expr {$drive + $current * $current}]
    }
    if {!(abs($coefficient) * sqrt($drive) > 1e-3 * sqrt($power))} {
        error "the input does not reach the memory in [lindex $paths 0]"
    }
    set gain [expr {-$coefficient / $scale}]
    if {!($gain > 0.5 && $gain < 2.0)} {
        error "the memory in [lindex $paths 0] takes its input with a gain of $gain"
    }
    dict create leak [expr {-$rate}] offset [expr {($offset + $rate * $zero) / $scale}] gain $gain
}

# the part of a period over which a transfer is read, from window_start and window_end
proc parameters::window {options period} {
    set window [list [measure::real [dict get $options window_start] window_start] \
        [measure::real [dict get $options window_end] window_end]]
    if {!([lindex $window 0] >= 0 && [lindex $window 0] < [lindex $window 1] && [lindex $window 1] <= $period)} {
        error "the window $window does not lie within a period"
    }
    return $window
}

proc parameters::comparator {path} {
    set path [measure::locate $path]
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^offset_mv = (\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "$path gives no single offset_mv"
    }
    measure::real [lindex $found 1] offset_mv
}

proc parameters::write {path values} {
    set path [measure::locate $path]
    set channel [open $path w]
    foreach {name value} $values {
        if {![measure::finite $value]} {
            close $channel
            file delete $path
            error "$name is not finite: $value"
        }
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel
}

# the procedures alone, when sourced
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

measure::run {
    set options [measure::arguments $argv {
        ladder ladder_first interval
        core_plus core_minus core_first int1_plus int1_minus int1_first period count window_start window_end
        dac dac_first comparator out
    }]
    foreach name {ladder_first core_first int1_first dac_first} {
        set $name [measure::real [dict get $options $name] $name]
    }
    set interval [measure::positive [dict get $options interval] interval]
    set period [measure::positive [dict get $options period] period]
    set count [measure::whole [dict get $options count] count 4]
    set window [parameters::window $options $period]

    set ladder [parameters::ladder [dict get $options ladder] $ladder_first $interval]
    set k [dict get $ladder k]
    set gain_out [dict get $ladder gain_out]

    # integrator 2 is read in its feedback ladder at code 31, integrator 1 at the output copy
    set alpha [expr {$k * [lindex [dict get $ladder ratios] 31]}]
    set core [parameters::transfer [list [dict get $options core_plus] [dict get $options core_minus]] \
        feedback $core_first $period $count $alpha 0.0 $window]
    set int1 [parameters::transfer [list [dict get $options int1_plus] [dict get $options int1_minus]] \
        output $int1_first $period $count $gain_out [dict get $ladder offset_out] $window]

    set dac [measure::dac_outputs [dict get $options dac] $dac_first $interval]
    set comp_offset [expr {1e-3 * [parameters::comparator [dict get $options comparator]] / [dict get $ladder rcal]}]

    # each integrator's coefficient is its ladder's share times the gain of its memory pair
    set k1 [expr {$k * [dict get $int1 gain]}]
    set k2 [expr {$k * [dict get $core gain]}]
    set values [list k1 $k1 k2 $k2 k_damp [dict get $ladder k_damp] a [dict get $ladder a] \
        leak1 [dict get $int1 leak] leak2 [dict get $core leak] \
        offset1 [dict get $int1 offset] offset2 [dict get $core offset] \
        gain_out $gain_out offset_out [dict get $ladder offset_out] \
        imax [dict get $ladder imax] comp_offset $comp_offset]
    set code 0
    foreach ratio [dict get $ladder ratios] {
        lappend values ratio_$code $ratio
        incr code
    }
    set code 0
    foreach current $dac {
        lappend values dac_$code $current
        incr code
    }
    parameters::write [dict get $options out] $values

    measure::report [list \
        k $k \
        gain1 [dict get $int1 gain] \
        gain2 [dict get $core gain] \
        k_damp [dict get $ladder k_damp] \
        a [dict get $ladder a] \
        leak1_pct [expr {100.0 * [dict get $int1 leak]}] \
        leak2_pct [expr {100.0 * [dict get $core leak]}] \
        offset1_na [expr {1e9 * [dict get $int1 offset]}] \
        offset2_na [expr {1e9 * [dict get $core offset]}] \
        gain_out $gain_out \
        offset_out_na [expr {1e9 * [dict get $ladder offset_out]}] \
        imax_ua [expr {1e6 * [dict get $ladder imax]}] \
        comp_offset_na [expr {1e9 * $comp_offset}] \
        ratio_err_pct [parameters::worst [dict get $ladder errors]]]
}
