source [file join [file dirname [info script]] parameters.tcl]

namespace eval seed {
    variable columns {top memory copy fwd damp input inout saturation resistor drive code}
}

# one plus and one minus state at code 31 of the output deck
proc seed::output {path first interval} {
    variable columns
    set table [measure::read_table $path]
    set times [measure::timebase $table]
    foreach name $columns {
        lassign [measure::sample $times [measure::column $table $name] $first $interval 2] plus minus
        set swing($name) [expr {$plus - $minus}]
        set level($name) [expr {($plus + $minus) / 2.0}]
    }
    if {abs($level(code) - 31.0) > 0.01 || abs($swing(code)) > 0.01} {
        error "the code reads $level(code), not 31"
    }
    foreach name {top memory copy fwd damp input inout drive resistor} {
        if {!($swing($name) > 0)} {
            error "the $name current does not follow the signal"
        }
    }
    if {!($level(saturation) > 0)} {
        error "the memory device carries no current at the top of its range"
    }

    set k [expr {$swing(top) / $swing(memory)}]
    set ratio [expr {$swing(fwd) / $swing(top)}]
    if {abs($ratio - 1.0) > 0.2} {
        error "the divider ratio at code 31 is $ratio, not near 1"
    }
    set gain_out [expr {$swing(copy) / $swing(memory)}]
    dict create k $k ratio $ratio \
        k_damp [expr {$swing(damp) / $swing(memory) / $ratio}] \
        a [expr {$swing(inout) / $swing(input) / ($k * $ratio)}] \
        gain_out $gain_out \
        offset_out [expr {$level(copy) - $gain_out * $level(memory)}] \
        imax $level(saturation) \
        rcal [expr {$swing(drive) / $swing(resistor)}]
}

# mean of the stage's output against vx at the strobes
proc seed::stage {path first period count} {
    set table [measure::read_table $path]
    set times [measure::timebase $table]
    parameters::mean [measure::sample $times [measure::column $table stage] $first $period $count]
}

measure::run {
    set options [measure::arguments $argv {
        output output_first interval core_plus core_minus core_first core_count period
        window_start window_end dac dac_first dac_interval comparator stage stage_first stage_count out
    } {int1 {} int1_first 0 int1_count 6}]
    foreach name {output_first core_first int1_first dac_first stage_first} {
        set $name [measure::real [dict get $options $name] $name]
    }
    foreach name {interval period dac_interval} {
        set $name [measure::positive [dict get $options $name] $name]
    }
    foreach name {core_count int1_count} {
        set $name [measure::whole [dict get $options $name] $name 4]
    }
    set stage_count [measure::whole [dict get $options stage_count] stage_count]
    set window [parameters::window $options $period]

    set output [seed::output [dict get $options output] $output_first $interval]
    set k [dict get $output k]
    set ratio [dict get $output ratio]
    set gain_out [dict get $output gain_out]
    set rcal [dict get $output rcal]

    # integrator 2 is read in its feedback ladder at code 31, integrator 1 at the output copy
    set core [parameters::transfer [list [dict get $options core_plus] [dict get $options core_minus]] feedback $core_first $period $core_count \
        [expr {$k * $ratio}] 0.0 $window]
    # without a run of its own, integrator 1 takes the figures of the drawn core, whose memory
    # pair is the same circuit
    if {[dict get $options int1] eq ""} {
        set int1 $core
    } else {
        set int1 [parameters::transfer [list [dict get $options int1]] output $int1_first $period $int1_count \
            $gain_out [dict get $output offset_out] $window]
    }
    set dac [measure::dac_outputs [dict get $options dac] $dac_first $dac_interval]

    # the comparator decides on co against vx, and co sits at the stage's own offset with no
    # current, so both refer to the output through the calibration resistor
    set comparator_v [expr {1e-3 * [parameters::comparator [dict get $options comparator]]}]
    set stage_v [seed::stage [dict get $options stage] $stage_first $period $stage_count]
    set comp_offset [expr {($comparator_v - $stage_v) / $rcal}]

    # shares at the other codes scale with the code, because the search runs at code 31 only
    set values [list k1 [expr {$k * [dict get $int1 gain]}] k2 [expr {$k * [dict get $core gain]}] \
        k_damp [dict get $output k_damp] a [dict get $output a] \
        leak1 [dict get $int1 leak] leak2 [dict get $core leak] \
        offset1 [dict get $int1 offset] offset2 [dict get $core offset] \
        gain_out $gain_out offset_out [dict get $output offset_out] \
        imax [dict get $output imax] comp_offset $comp_offset]
    for {set code 0} {$code < 32} {incr code} {
        lappend values ratio_$code [expr {$ratio * ($code + 1) / 32.0}]
    }
    set code 0
    foreach current $dac {
        lappend values dac_$code $current
        incr code
    }
    parameters::write [dict get $options out] $values

    set steps [measure::increments $dac]
    measure::report [list \
        gain1 [dict get $int1 gain] \
        gain2 [dict get $core gain] \
        leak1_pct [expr {100.0 * [dict get $int1 leak]}] \
        leak2_pct [expr {100.0 * [dict get $core leak]}] \
        offset1_na [expr {1e9 * [dict get $int1 offset]}] \
        offset2_na [expr {1e9 * [dict get $core offset]}] \
        offset_out_na [expr {1e9 * [dict get $output offset_out]}] \
        comparator_mv [expr {1e3 * $comparator_v}] \
        stage_mv [expr {1e3 * $stage_v}] \
        comp_offset_na [expr {1e9 * $comp_offset}] \
        dac_step_min_na [expr {1e9 * [tcl::mathfunc::min {*}$steps]}] \
        dac_step_max_na [expr {1e9 * [tcl::mathfunc::max {*}$steps]}]]
}
