set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]

measure::run {
    set options [measure::arguments $argv {} {out model.params}]
    set folder [spice::environment SIGNOFF_DIR]
    cd $folder

    spice::simulate model_ladder.sp ladder {ladder.txt}
    spice::simulate model_core.sp core {core_plus.txt core_minus.txt}
    spice::simulate model_int1.sp int1 {int1_plus.txt int1_minus.txt}
    spice::simulate dac_steps.sp dac {wave.txt}
    spice::simulate comparator_offset.sp comparator {}

    # sample times follow the decks: the ladder and the dac hold a state for 10 us from
    # 20 us, the core is read late in phase 1 and integrator 1 late in phase 2, and each takes
    # its input in the next phase
    set command [list [info nameofexecutable] [file join $root scripts parameters.tcl] \
        ladder=ladder.txt ladder_first=29.9e-6 interval=10e-6 \
        core_plus=core_plus.txt core_minus=core_minus.txt core_first=3.3060e-5 \
        int1_plus=int1_plus.txt int1_minus=int1_minus.txt int1_first=3.5070e-5 \
        period=3.90625e-6 count=11 window_start=1.0e-6 window_end=1.9e-6 \
        dac=wave.txt dac_first=29.9e-6 comparator=comparator.log out=[dict get $options out]]
    puts -nonewline [exec {*}$command]
    puts ""
}
