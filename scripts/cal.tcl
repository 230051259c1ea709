set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]

measure::run {
    set options [measure::arguments $argv {} {out cal.params}]
    cd [spice::environment SIGNOFF_DIR]

    # the seed's memory pair is read on the drawn core alone, and integrator 1 takes its figures
    spice::simulate_together {cal_output.sp cal_core.sp cal_dac.sp cal_comparator.sp cal_stage.sp} \
        blocks {output.txt core_plus.txt core_minus.txt dac.txt stage.txt}

    # sample times follow the decks: the output deck holds a state for 10 us from 20 us and the
    # dac a code for 5 us from 20 us, the core is read late in phase 1 from the fourth period,
    # after the zero state of the first two, taking its input in the next phase, and the stage
    # is read in the second period, where the engine strobes the comparator
    set command [list [info nameofexecutable] [file join $root scripts seed.tcl] \
        output=output.txt output_first=29.9e-6 interval=10e-6 \
        core_plus=core_plus.txt core_minus=core_minus.txt core_first=1.35294e-5 core_count=4 \
        period=3.90625e-6 window_start=1.0e-6 window_end=1.9e-6 \
        dac=dac.txt dac_first=24.9e-6 dac_interval=5e-6 comparator=blocks.log \
        stage=stage.txt stage_first=7.66625e-6 stage_count=1 out=[dict get $options out]]
    puts -nonewline [exec {*}$command]
    puts ""
}
