source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {fs alpha a q} \
        {band_lo 100 band_hi 8000 fullscale 5e-6} {s1var s2var outvar}]
    set fs [measure::positive [dict get $options fs] fs]
    set alpha [measure::positive [dict get $options alpha] alpha]
    set q [measure::positive [dict get $options q] q]
    set low [measure::real [dict get $options band_lo] band_lo]
    set high [measure::real [dict get $options band_hi] band_hi]
    set fullscale [measure::positive [dict get $options fullscale] fullscale]

    # the input coefficient does not enter the noise transfer, but it is
    # still checked so that a garbled bench line fails
    measure::real [dict get $options a] a

    foreach point {s1 s2} {
        set band($point) [measure::band_power $alpha $q $point $fs $low $high]
    }
    set band(out) [expr {(2.0 / $fs) * ($high - $low)}]

    set total 0.0
    foreach group {s1 s2 out} {
        set power($group) 0.0
        foreach variance [dict get $options ${group}var] {
            set variance [measure::real $variance ${group}var]
            if {$variance < 0} {
                error "${group}var must not be negative: $variance"
            }
            set power($group) [expr {$power($group) + $variance * $band($group)}]
        }
        set total [expr {$total + $power($group)}]
    }
    if {!($total > 0)} {
        error "no noise is injected"
    }

    set rms [expr {sqrt($total)}]
    measure::report [list \
        noise_na [expr {1e9 * $rms}] \
        dr_db [measure::db20 [expr {$fullscale / sqrt(2.0) / $rms}] "dynamic range"] \
        noise_s1_na [expr {1e9 * sqrt($power(s1))}] \
        noise_s2_na [expr {1e9 * sqrt($power(s2))}] \
        noise_out_na [expr {1e9 * sqrt($power(out))}]]
}
