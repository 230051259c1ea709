set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts measure.tcl]

set pi [expr {acos(-1.0)}]
set fs 256e3
set period [expr {1.0 / $fs}]
set scratch /tmp/measure-tests-[pid]
file mkdir $scratch
set env(SIGNOFF_DIR) $scratch

set passed 0
set failed 0
set known {}
set misses [file join $root tests known_misses.txt]
if {[file exists $misses]} {
    set channel [open $misses r]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne ""} {
            lappend known [string trim $line]
        }
    }
    close $channel
}

# harness

proc test {name body} {
    global passed failed known
    if {[catch {uplevel #0 $body} message]} {
        if {$name in $known} {
            puts "miss $name"
        } else {
            puts "FAIL $name: $message"
            incr failed
        }
    } else {
        puts "ok $name"
        incr passed
    }
}

proc near {actual expected tolerance what} {
    if {![measure::finite $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

proc refuses {body what {pattern *}} {
    if {![catch {uplevel 1 $body} message]} {
        error "$what was accepted"
    }
    if {![string match $pattern $message]} {
        error "$what was refused for another reason: $message"
    }
}

# waveform files

proc write_wave {name columns rows} {
    set channel [open [file join $::scratch $name] w]
    puts $channel " [join $columns {            }]"
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format " % .10e" $value]
        }
        puts $channel $line
    }
    close $channel
}

proc edit_wave {source target script} {
    set lines [split [string trimright [read_text [file join $::scratch $source]] \n] \n]
    set lines [apply [list lines $script] $lines]
    set channel [open [file join $::scratch $target] w]
    puts $channel [join $lines \n]
    close $channel
}

proc rename_column {source target old} {
    set lines [split [read_text [file join $::scratch $source]] \n]
    lset lines 0 [regsub "\\m$old\\M" [lindex $lines 0] ${old}x]
    set channel [open [file join $::scratch $target] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc sine {amplitude frequency phase t} {
    expr {$amplitude * sin(2.0 * $::pi * $frequency * $t + $phase)}
}

# post scripts as child processes

proc post {script args} {
    global root scratch
    set stdout [file join $scratch stdout.txt]
    set stderr [file join $scratch stderr.txt]
    set command [list [info nameofexecutable] [file join $root scripts $script.tcl] {*}$args]
    set status [catch {exec {*}$command >$stdout 2>$stderr} message options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "$script did not run: $message"
        }
        set code [lindex [dict get $options -errorcode] 2]
    }
    dict create code $code stdout [read_text $stdout] stderr [read_text $stderr]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figures {script args} {
    set result [post $script {*}$args]
    if {[dict get $result code] != 0} {
        error "$script exited [dict get $result code]: [string trim [dict get $result stderr]]"
    }
    set values {}
    foreach line [split [string trim [dict get $result stdout]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![measure::finite $value]} {
            error "$script printed \"$line\""
        }
        dict set values $name $value
    }
    return $values
}

proc rejected {script args} {
    rejected_for * $script {*}$args
}

proc rejected_for {pattern script args} {
    set result [post $script {*}$args]
    set message [string trim [dict get $result stderr]]
    if {[dict get $result code] == 0} {
        error "$script exited 0 with \"[string trim [dict get $result stdout]]\""
    }
    if {$message eq ""} {
        error "$script failed without a message"
    }
    if {![string match $pattern $message]} {
        error "$script failed for another reason: $message"
    }
    if {[regexp -line {^\w+ = } [dict get $result stdout]]} {
        error "$script printed a figure while failing"
    }
}

try {

    # library: tables and sampling

    write_wave table.txt {time iout iin} {{0 1 -1} {1e-6 2 -2} {3e-6 0 -4}}

    test table_columns {
        set table [measure::read_table $scratch/table.txt]
        if {[measure::column $table iin] != {-1.0000000000e+00 -2.0000000000e+00 -4.0000000000e+00}} {
            error "iin read as [measure::column $table iin]"
        }
        refuses {measure::column $table iref} "a missing column"
    }

    test interpolation_between_rows {
        set table [measure::read_table $scratch/table.txt]
        set times [measure::timebase $table]
        set iout [measure::column $table iout]
        near [measure::interpolate $times $iout 0.5e-6] 1.5 1e-12 "iout at 0.5 us"
        near [measure::interpolate $times $iout 2.5e-6] 0.5 1e-12 "iout at 2.5 us"
        near [measure::interpolate $times $iout 3e-6] 0.0 1e-12 "iout at the last row"
        set samples [measure::sample $times $iout 0.5e-6 1e-6 3]
        foreach value $samples expected {1.5 1.5 0.5} {
            near $value $expected 1e-12 "sampled iout"
        }
        near [measure::interpolate {0 1 3} {1 2 0} 2] 1.0 1e-12 "integer rows at 2"
    }

    test sample_outside_range {
        set table [measure::read_table $scratch/table.txt]
        set times [measure::timebase $table]
        set iout [measure::column $table iout]
        refuses {measure::interpolate $times $iout -0.1e-6} "a time before the file"
        refuses {measure::interpolate $times $iout 3.01e-6} "a time after the file"
        refuses {measure::sample $times $iout 0 1e-6 5} "a sample count past the file"
    }

    test time_must_increase {
        write_wave backward.txt {time iout} {{0 1} {2e-6 2} {1e-6 3}}
        refuses {measure::timebase [measure::read_table $scratch/backward.txt]} "a decreasing time"
    }

    test table_refuses_bad_files {
        refuses {measure::read_table $scratch/absent.txt} "a missing file"
        set channel [open $scratch/headless.txt w]
        puts $channel " 0.0 1.0\n 1.0 2.0"
        close $channel
        refuses {measure::read_table $scratch/headless.txt} "a file without a header"
        write_wave empty.txt {time iout} {}
        refuses {measure::read_table $scratch/empty.txt} "a header without rows"
        write_wave twice.txt {time iout iout} {{0 1 2}}
        refuses {measure::read_table $scratch/twice.txt} "a repeated column" "*repeats*"
        foreach {name line} {
            word " 1.0e-06  abc"
            exponent " 1.0e-06  3.2e-0.6"
            nan " 1.0e-06  nan"
            infinite " 1.0e-06  -inf"
            overflow " 1.0e-06  1.0e+400"
            short " 1.0e-06"
            long " 1.0e-06  1.0  2.0"
        } {
            set channel [open $scratch/garbled_$name.txt w]
            puts $channel " time iout\n 0.0 1.0\n$line\n 2.0e-06 3.0"
            close $channel
            refuses {measure::read_table $scratch/garbled_$name.txt} "a line \"$line\"" "*line 3*"
        }
    }

    # library: spectrum

    test dft_phase_and_sign {
        set cosine {}
        set sine {}
        for {set n 0} {$n < 32} {incr n} {
            lappend cosine [expr {cos(2.0 * $pi * 3 * $n / 32)}]
            lappend sine [expr {sin(2.0 * $pi * 3 * $n / 32)}]
        }
        lassign [measure::dft $cosine 3] re im
        near $re 16.0 1e-9 "cosine real part"
        near $im 0.0 1e-9 "cosine imaginary part"
        lassign [measure::dft $sine 3] re im
        near $re 0.0 1e-9 "sine real part"
        near $im -16.0 1e-9 "sine imaginary part"
        near [measure::amplitude $sine 3] 1.0 1e-12 "sine amplitude"
        near [measure::amplitude $sine 4] 0.0 1e-12 "amplitude off the tone"
        refuses {measure::amplitude $sine 0} "bin 0"
        refuses {measure::amplitude $sine 16} "bin N/2"
    }

    proc harmonic_tone {size bin levels} {
        set samples {}
        for {set n 0} {$n < $size} {incr n} {
            set value 0.0
            foreach {order level} $levels {
                set value [expr {$value + $level * sin(2.0 * $::pi * $order * $bin * $n / $size + $order)}]
            }
            lappend samples $value
        }
        return $samples
    }

    test response_gain_of_a_pole {
        # h(n) = 0.9^n has the gain 1 / |1 - 0.9 exp(-jw)|: 10 at dc, 1/1.9 at fs/2
        set response {}
        for {set n 0} {$n < 400} {incr n} {
            lappend response [expr {0.9 ** $n}]
        }
        near [measure::response_gain $response 0.0 256e3] 10.0 1e-6 "gain at dc"
        near [measure::response_gain $response 128e3 256e3] [expr {1.0 / 1.9}] 1e-6 "gain at fs/2"
        set w [expr {2.0 * $::pi * 8e3 / 256e3}]
        near [measure::response_gain $response 8e3 256e3] \
            [expr {1.0 / hypot(1.0 - 0.9 * cos($w), 0.9 * sin($w))}] 1e-6 "gain at 8 kHz"
        near [measure::response_gain [lmap h $response {expr {-2.0 * $h}}] 8e3 256e3] \
            [expr {2.0 / hypot(1.0 - 0.9 * cos($w), 0.9 * sin($w))}] 1e-6 "gain of -2 h"
        refuses {measure::response_gain {} 8e3 256e3} "no samples"
        refuses {measure::response_gain $response 130e3 256e3} "above fs/2"
        refuses {measure::response_gain $response -1.0 256e3} "negative frequency"
    }

    test thd_unequal_harmonics {
        set samples [harmonic_tone 128 4 {1 1.0 2 0.01 3 0.003 5 0.002}]
        near [measure::thd_db $samples 4 15] [expr {10.0 * log10(1.13e-4)}] 1e-6 "thd to 15"
        near [measure::thd_db $samples 4 3] [expr {10.0 * log10(1.09e-4)}] 1e-6 "thd to 3"
        refuses {measure::thd_db $samples 5 15} "harmonics past N/2" "harmonics*"
        refuses {measure::thd_db $samples 4 1} "no harmonics" "harmonics*"
        refuses {measure::thd_db [lrepeat 128 0.0] 4 15} "a silent output"
    }

    # library: pole fit

    proc ringing {f0 q fs size {kick {}}} {
        set w [expr {2.0 * $::pi * $f0 / $fs}]
        set decay [expr {$w / (2.0 * $q)}]
        set angle [expr {sqrt($w * $w - $decay * $decay)}]
        set samples $kick
        for {set n 0} {$n < $size} {incr n} {
            lappend samples [expr {1e-6 * exp(-$decay * $n) * cos($angle * $n + 0.4)}]
        }
        return $samples
    }

    test pole_fit_known_pairs {
        foreach {f0 q} {8000 2.0 3000 5.0} {
            set fit [measure::resonance [ringing $f0 $q $fs 60] $fs]
            near [dict get $fit f0] $f0 [expr {1e-6 * $f0}] "f0 of the $f0 Hz pair"
            near [dict get $fit q] $q 1e-6 "q of the $f0 Hz pair"
        }
    }

    test pole_fit_refusals {
        set real {}
        set growing {}
        for {set n 0} {$n < 40} {incr n} {
            lappend real [expr {0.9 ** $n + 0.5 ** $n}]
            lappend growing [expr {1.02 ** $n * cos(0.3 * $n)}]
        }
        refuses {measure::resonance $real $fs} "real poles" "*real*"
        refuses {measure::resonance $growing $fs} "an unstable pair" "*unstable*"
        refuses {measure::resonance {1.0 0.5 0.2 0.0} $fs} "four samples"
        refuses {measure::resonance [lrepeat 20 0.0] $fs} "a silent response" "*pole pair*"
    }

    # library: noise transfer

    proc impulse_energy {alpha q point} {
        set leak [expr {1.0 / (1.0 + $alpha / $q)}]
        set s1 0.0
        set s2 0.0
        set energy 0.0
        for {set n 0} {$n < 5000} {incr n} {
            set e1 [expr {$n == 0 && $point eq "s1" ? 1.0 : 0.0}]
            set e2 [expr {$n == 0 && $point eq "s2" ? 1.0 : 0.0}]
            set s1 [expr {$s1 * $leak + $alpha * $s2 + $e1}]
            set s2 [expr {$s2 - $alpha * $s1 + $e2}]
            set energy [expr {$energy + $s1 * $s1}]
        }
        return $energy
    }

    test noise_transfer_full_band {
        foreach {alpha q} {0.19635 2.0 0.3 4.0} {
            foreach point {s1 s2} {
                set expected [impulse_energy $alpha $q $point]
                set power [measure::band_power $alpha $q $point $fs 0 [expr {$fs / 2}]]
                near [expr {$power / $expected}] 1.0 1e-4 "$point band power over time-domain energy"
            }
        }
    }

    test noise_transfer_refusals {
        refuses {measure::band_power 3.0 2.0 s1 $fs 100 8000} "an unstable loop"
        refuses {measure::band_power 0.2 2.0 s1 $fs 100 200e3} "a band past fs/2"
        refuses {measure::band_power 0.2 2.0 s1 $fs 8000 100} "a reversed band"
        refuses {measure::band_power 0.2 2.0 x $fs 100 8000} "an unknown point"
    }

    # bandpass

    set first [expr {20.5 * $period}]
    set rows {}
    for {set i 0} {$i <= 150 * 8} {incr i} {
        set t [expr {$i * $period / 8}]
        set iin [expr {[sine 2e-6 8000 0 $t] + [sine 2e-6 2000 0.3 $t]}]
        set iout [expr {[sine [expr {2e-6 * 10 ** (-0.4 / 20)}] 8000 -0.7 $t] \
            + [sine [expr {2e-6 * 10 ** (-17.6 / 20)}] 2000 1.2 $t]}]
        if {$t < 10 * $period} {
            set iout [expr {3.0 * $iout}]
        }
        lappend rows [list $t $iout $iin]
    }
    write_wave bandpass.txt {time iout iin} $rows
    set bandpass [list period=$period first=$first count=128 in=iin out=iout gain_bin=4 quarter_bin=1]

    test bandpass_two_tone {
        set result [figures bandpass file=bandpass.txt {*}$bandpass]
        near [dict get $result gain_db] -0.4 0.01 gain_db
        near [dict get $result quarter_db] -17.6 0.01 quarter_db
        if {[dict size $result] != 2} {
            error "printed [dict keys $result]"
        }
    }

    test bandpass_absolute_path {
        set result [figures bandpass file=$scratch/bandpass.txt {*}$bandpass]
        near [dict get $result gain_db] -0.4 0.01 gain_db
    }

    test bandpass_without_signoff_dir {
        set saved $env(SIGNOFF_DIR)
        unset env(SIGNOFF_DIR)
        cd $scratch
        try {
            set result [figures bandpass file=bandpass.txt {*}$bandpass]
        } finally {
            cd $root
            set env(SIGNOFF_DIR) $saved
        }
        near [dict get $result quarter_db] -17.6 0.01 quarter_db
    }

    test bandpass_silent_input {
        edit_wave bandpass.txt silent.txt {
            set edited [list [lindex $lines 0]]
            foreach line [lrange $lines 1 end] {
                lassign $line t iout
                lappend edited " $t $iout 0.0"
            }
            return $edited
        }
        rejected bandpass file=silent.txt {*}$bandpass
    }

    test bandpass_arguments {
        rejected bandpass file=bandpass.txt {*}[lrange $bandpass 0 end-1]
        rejected bandpass file=bandpass.txt {*}$bandpass extra=1
        rejected bandpass file=bandpass.txt {*}$bandpass count=64
        rejected bandpass file=bandpass.txt {*}[lreplace $bandpass 0 0 period=fast]
        rejected bandpass file=bandpass.txt {*}[lreplace $bandpass 2 2 count=12.5]
        rejected bandpass file=bandpass.txt {*}$bandpass stray
    }

    # thd

    set rows {}
    for {set i 0} {$i <= 170 * 4} {incr i} {
        set t [expr {$i * $period / 4}]
        set iout 1e-7
        foreach {order level phase} {1 1.0 0 2 0.01 0.4 3 0.003 1.0 5 0.002 2.0 15 0.001 0.5} {
            set iout [expr {$iout + [sine [expr {3.5e-6 * $level}] [expr {8000 * $order}] $phase $t]}]
        }
        lappend rows [list $t $iout]
    }
    write_wave thd.txt {time iout} $rows
    set thd [list period=$period first=[expr {30 * $period}] count=128 out=iout bin=4]

    test thd_harmonics {
        set result [figures thd file=thd.txt {*}$thd]
        near [dict get $result thd_db] [expr {10.0 * log10(1.14e-4)}] 0.005 thd_db
        near [dict get $result fund_ua] 3.5 0.001 fund_ua
        set result [figures thd file=thd.txt {*}$thd harmonics=4]
        near [dict get $result thd_db] [expr {10.0 * log10(1.09e-4)}] 0.005 "thd_db to 4"
    }

    test thd_refuses_aliased_harmonics {
        rejected thd file=thd.txt {*}[lreplace $thd end end bin=5]
        rejected thd file=thd.txt {*}$thd harmonics=1
    }

    # psr

    set rows {}
    for {set i 0} {$i <= 140 * 4} {incr i} {
        set t [expr {$i * $period / 4}]
        set iout [expr {3e-7 + [sine 1e-6 8000 0 $t] + [sine 20e-9 10000 0.5 $t]}]
        lappend rows [list $t $iout]
    }
    write_wave psr.txt {time iout} $rows
    set psr [list period=$period first=[expr {10 * $period}] count=128 out=iout bin=5]

    test psr_ripple {
        set result [figures psr file=psr.txt {*}$psr]
        near [dict get $result ripple_dbfs] [expr {20.0 * log10(20e-9 / 5e-6)}] 0.01 ripple_dbfs
        set result [figures psr file=psr.txt {*}$psr fullscale=2.5e-6]
        near [dict get $result ripple_dbfs] [expr {20.0 * log10(20e-9 / 2.5e-6)}] 0.01 "ripple_dbfs at 2.5 uA"
    }

    # impulse

    proc impulse_wave {name f0 q} {
        set samples [concat [lrepeat 5 0.0] [ringing $f0 $q $::fs 80 4e-6]]
        set rows {}
        set k 0
        foreach value $samples {
            lappend rows [list [expr {$k * $::period}] $value]
            incr k
        }
        write_wave $name {time iout} $rows
    }
    impulse_wave impulse.txt 8000 2.0
    set impulse [list period=$period first=[expr {5 * $period}] count=64 out=iout fs=$fs]

    test impulse_centre_frequency {
        set result [figures impulse file=impulse.txt {*}$impulse f0=8200]
        near [dict get $result f0_hz] 8000 0.01 f0_hz
        near [dict get $result q] 2.0 1e-5 q
        near [dict get $result f0_err_pct] [expr {100.0 * (8000.0 / 8200 - 1)}] 1e-4 f0_err_pct
    }

    test impulse_skip {
        set result [figures impulse file=impulse.txt {*}$impulse f0=8000 skip=3]
        near [dict get $result f0_err_pct] 0.0 1e-4 "f0_err_pct after 3"
        set result [post impulse file=impulse.txt {*}$impulse f0=8000 skip=0]
        if {[dict get $result code] == 0 && [regexp {f0_err_pct = (\S+)} [dict get $result stdout] -> error]
                && abs($error) < 0.5} {
            error "the fit ignored skip=0 and the kick at the impulse"
        }
    }

    # an offset and a decaying start-up state under the impulse, in both polarities
    proc offset_impulse_wave {name sign f0 q} {
        set samples [concat [lrepeat 5 0.0] [ringing $f0 $q $::fs 80 4e-6]]
        set rows {}
        set k 0
        foreach value $samples {
            set base [expr {150e-9 + 400e-9 * 0.97 ** $k}]
            lappend rows [list [expr {$k * $::period}] [expr {$base + $sign * $value}]]
            incr k
        }
        write_wave $name {time iout} $rows
    }
    offset_impulse_wave impulse_plus.txt 1 3000 2.0
    offset_impulse_wave impulse_minus.txt -1 3000 2.0

    test impulse_turned_over {
        set result [figures impulse file=impulse_plus.txt fileminus=impulse_minus.txt {*}$impulse f0=3000]
        near [dict get $result f0_err_pct] 0.0 1e-4 "f0_err_pct of the difference"
        near [dict get $result q] 2.0 1e-5 "q of the difference"
        set alone [post impulse file=impulse_plus.txt {*}$impulse f0=3000]
        if {[dict get $alone code] == 0 && [regexp {f0_err_pct = (\S+)} [dict get $alone stdout] -> error]
                && abs($error) < 1.0} {
            error "the offset did not move the single-run fit, so the test shows nothing"
        }
        rejected impulse file=impulse_plus.txt fileminus=missing.txt {*}$impulse f0=3000
    }

    # a constant offset under the impulse, read in one run with the level term
    proc level_impulse_wave {name f0 q} {
        set samples [concat [lrepeat 5 0.0] [ringing $f0 $q $::fs 80 4e-6]]
        set rows {}
        set k 0
        foreach value $samples {
            lappend rows [list [expr {$k * $::period}] [expr {-300e-9 + $value}]]
            incr k
        }
        write_wave $name {time iout} $rows
    }
    level_impulse_wave impulse_level.txt 3000 2.0

    test impulse_level {
        set result [figures impulse file=impulse_level.txt {*}$impulse f0=3000 level=1]
        near [dict get $result f0_err_pct] 0.0 1e-4 "f0_err_pct with the level term"
        near [dict get $result q] 2.0 1e-5 "q with the level term"
        set result [figures impulse file=impulse_level.txt {*}$impulse f0=6000 level=1]
        near [dict get $result f0_err_pct] -50.0 1e-4 "f0_err_pct against twice the frequency"
        set alone [post impulse file=impulse_level.txt {*}$impulse f0=3000]
        if {[dict get $alone code] == 0 && [regexp {f0_err_pct = (\S+)} [dict get $alone stdout] -> error]
                && abs($error) < 1.0} {
            error "the offset did not move the fit without the level term, so the test shows nothing"
        }
        rejected_for *level* impulse file=impulse_level.txt {*}$impulse f0=3000 level=2
    }

    test impulse_refusals {
        set channel [open $scratch/decay.txt w]
        puts $channel " time iout"
        for {set k 0} {$k < 80} {incr k} {
            puts $channel [format " %.10e %.10e" [expr {$k * $period}] [expr {0.9 ** $k + 0.5 ** $k}]]
        }
        close $channel
        rejected impulse file=decay.txt {*}$impulse f0=8000
        rejected impulse file=impulse.txt {*}[lreplace $impulse end end fs=128e3] f0=8000
        rejected_for *skip* impulse file=impulse.txt {*}$impulse f0=8000 skip=64
    }

    # coef

    # virtual grounds va1 vb1 va2 vb2, constant; the second state is written as the held and
    # far voltages of a copy of 1 mS, read back through a linear replica sweep
    set grounds {0.17001 0.17 0.169975 0.17}
    set coef_columns {time s1 held far va1 vb1 va2 vb2}
    proc copy {s2} {
        list [expr {0.17 - $s2 / 1e-3}] 0.17
    }
    proc replica {name conductance} {
        set rows {}
        for {set k -30} {$k <= 40} {incr k} {
            set drain [expr {$k * 0.01}]
            lappend rows [list [expr {$k + 30}] $drain [expr {-$conductance * $drain}]]
        }
        write_wave $name {sweep drain current} $rows
    }
    replica replica.txt 1e-3
    replica replica_double.txt 2e-3
    write_wave replica_backward.txt {sweep drain current} {{0 0.1 -1e-4} {1 0.0 0.0} {2 0.2 -2e-4}}

    proc coef_wave {name sign c1 c2 offsets bump moves} {
        set step 1e-6
        set increment [expr {$c1 * $step}]
        lassign $offsets offset1 offset2
        set s1 $offset1
        set s2 $offset2
        set rows [list [list 0.0 $s1 {*}[copy $s2] {*}$::grounds]]
        for {set k 0} {$k < 64} {incr k} {
            set t [expr {(10 + $k) * $::period}]
            set rise [expr {$k == $bump ? 1.5 : 1.0}]
            set s1 [expr {$s1 + $sign * $rise * $increment}]
            set early $s1
            if {[dict exists $moves $k]} {
                set early [expr {$s1 - [dict get $moves $k] * $increment}]
            }
            lappend rows [list [expr {$t - 0.6e-6}] $early {*}[copy $s2] {*}$::grounds]
            set s2 [expr {$s2 - $c2 * $s1}]
            lappend rows [list $t $s1 {*}[copy $s2] {*}$::grounds]
        }
        lappend rows [list [expr {$t + $::period / 2}] $s1 {*}[copy $s2] {*}$::grounds]
        write_wave $name $::coef_columns $rows
    }

    set coef [list period=$period first=[expr {10 * $period}] step=1e-6 c1=0.1 c2=0.3 late=-0.6e-6]
    set even {}
    for {set k 0} {$k < 64} {incr k} {
        dict set even $k 0.01
    }
    coef_wave coef_plus.txt 1 0.102 0.291 {3e-7 -2e-7} -1 $even
    coef_wave coef_minus.txt -1 0.102 0.291 {2.5e-7 1e-7} -1 $even

    test coef_ramp_pair {
        set result [figures coef fileplus=coef_plus.txt fileminus=coef_minus.txt {*}$coef]
        near [dict get $result int1_err_pct] 2.0 1e-4 int1_err_pct
        near [dict get $result int2_err_pct] -3.0 1e-4 int2_err_pct
        near [dict get $result settle_pct] 1.0 1e-4 settle_pct
        near [dict get $result int1_offset_na] 0.0 1e-6 int1_offset_na
        near [dict get $result int2_offset_na] 0.0 1e-6 int2_offset_na
        near [dict get $result int1_vground_uv] 10.0 1e-4 int1_vground_uv
        near [dict get $result int2_vground_uv] -25.0 1e-4 int2_vground_uv
    }

    test coef_runs_swapped {
        set result [figures coef fileplus=coef_minus.txt fileminus=coef_plus.txt {*}$coef count=64]
        near [dict get $result int1_err_pct] -202.0 1e-4 int1_err_pct
        near [dict get $result int2_err_pct] -3.0 1e-4 int2_err_pct
    }

    foreach {order bumped moved} {bump_plus_move_minus plus minus bump_minus_move_plus minus plus} {
        set bumps [dict create plus -1 minus -1]
        dict set bumps $bumped 20
        set moves [dict create plus {30 0.03} minus {30 0.03}]
        dict set moves $moved {40 -0.06 50 0.02}
        foreach run {plus minus} sign {1 -1} {
            coef_wave settle_$order\_$run.txt $sign 0.1 0.3 {0 0} [dict get $bumps $run] [dict get $moves $run]
        }
        test settle_$order [list apply {{order coef} {
            set result [figures coef fileplus=settle_${order}_plus.txt \
                fileminus=settle_${order}_minus.txt {*}$coef]
            near [dict get $result settle_pct] 4.0 1e-4 settle_pct
        }} $order $coef]
    }

    # the second state read half a period after the first
    proc shifted_wave {name sign c1 c2 delay} {
        set s1 0.0
        set s2 0.0
        set rows [list [list 0.0 $s1 {*}[copy $s2] {*}$::grounds]]
        for {set k 0} {$k < 64} {incr k} {
            set t [expr {(10 + $k) * $::period}]
            set s1 [expr {$s1 + $sign * $c1 * 1e-6}]
            lappend rows [list [expr {$t - 0.6e-6}] $s1 {*}[copy $s2] {*}$::grounds]
            lappend rows [list $t $s1 {*}[copy $s2] {*}$::grounds]
            set s2 [expr {$s2 - $c2 * $s1}]
            lappend rows [list [expr {$t + $delay}] $s1 {*}[copy $s2] {*}$::grounds]
        }
        lappend rows [list [expr {$t + $::period * 0.9}] $s1 {*}[copy $s2] {*}$::grounds]
        write_wave $name $::coef_columns $rows
    }
    shifted_wave shifted_plus.txt 1 0.1 0.25 1.95e-6
    shifted_wave shifted_minus.txt -1 0.1 0.25 1.95e-6

    test coef_shift {
        set runs {fileplus=shifted_plus.txt fileminus=shifted_minus.txt}
        set result [figures coef {*}$runs {*}$coef count=63 shift=1.95e-6]
        near [dict get $result int2_err_pct] [expr {100 * (0.25 / 0.3 - 1)}] 1e-4 int2_err_pct
        set unshifted [figures coef {*}$runs {*}$coef count=63]
        if {abs([dict get $unshifted int2_err_pct] - [dict get $result int2_err_pct]) < 1.0} {
            error "the shift made no difference"
        }
        rejected_for *shift* coef {*}$runs {*}$coef shift=-1e-6
        rejected_for *shift* coef {*}$runs {*}$coef shift=4e-6
    }

    # a leak of 0.2 % a period in the first and 0.1 % in the second integrator, and
    # offsets a period of 3 nA and -7 nA
    proc leaky_wave {name sign c1 c2 leak1 leak2 offset1 offset2} {
        set s1 0.0
        set s2 0.0
        set rows [list [list 0.0 $s1 {*}[copy $s2] {*}$::grounds]]
        for {set k 0} {$k < 64} {incr k} {
            set t [expr {(10 + $k) * $::period}]
            set s1 [expr {(1 - $leak1) * $s1 + $sign * $c1 * 1e-6 + $offset1}]
            set s2 [expr {(1 - $leak2) * $s2 - $c2 * $s1 + $offset2}]
            lappend rows [list [expr {$t - 0.6e-6}] $s1 {*}[copy $s2] {*}$::grounds]
            lappend rows [list $t $s1 {*}[copy $s2] {*}$::grounds]
        }
        lappend rows [list [expr {$t + $::period / 2}] $s1 {*}[copy $s2] {*}$::grounds]
        write_wave $name $::coef_columns $rows
    }
    leaky_wave leaky_plus.txt 1 0.1 0.25 0.002 0.001 3e-9 -7e-9
    leaky_wave leaky_minus.txt -1 0.1 0.25 0.002 0.001 3e-9 -7e-9

    test coef_leak {
        set result [figures coef fileplus=leaky_plus.txt fileminus=leaky_minus.txt {*}$coef count=63]
        near [dict get $result int1_err_pct] 0.0 1e-4 int1_err_pct
        near [dict get $result int2_err_pct] [expr {100 * (0.25 / 0.3 - 1)}] 1e-4 int2_err_pct
        near [dict get $result int1_leak_pct] 0.2 1e-4 int1_leak_pct
        near [dict get $result int2_leak_pct] 0.1 1e-4 int2_leak_pct
        near [dict get $result int1_offset_na] 3.0 1e-4 int1_offset_na
        near [dict get $result int2_offset_na] -7.0 1e-4 int2_offset_na
    }

    # an offset that only one run carries is half an offset a period of the pair
    leaky_wave lopsided_plus.txt 1 0.1 0.25 0.0 0.0 4e-9 0.0
    leaky_wave lopsided_minus.txt -1 0.1 0.25 0.0 0.0 0.0 0.0

    test coef_offset_one_run {
        foreach {plus minus} {lopsided_plus.txt lopsided_minus.txt lopsided_minus.txt lopsided_plus.txt} {
            set result [figures coef fileplus=$plus fileminus=$minus {*}$coef count=63]
            near [dict get $result int1_offset_na] 2.0 0.05 "int1_offset_na with $plus first"
        }
    }

    test coef_arguments {
        set runs {fileplus=coef_plus.txt fileminus=coef_minus.txt}
        rejected_for *late* coef {*}$runs {*}[lreplace $coef end end late=0.6e-6]
        rejected_for *late* coef {*}$runs {*}[lreplace $coef end end late=-5e-6]
        rejected_for *fileminus* coef fileplus=coef_plus.txt {*}$coef
        rejected_for "*not finite*" coef {*}$runs {*}[lreplace $coef 2 2 step=1e-320]
        rejected_for *between* coef fileplus=coef_plus.txt fileminus=coef_plus.txt {*}$coef
        coef_wave flat_plus.txt 1 0.0 0.3 {1e-7 0} -1 {}
        coef_wave flat_minus.txt -1 0.0 0.3 {-1e-7 0} -1 {}
        rejected_for "*period to period*" coef fileplus=flat_plus.txt fileminus=flat_minus.txt {*}$coef
    }

    test coef_replica {
        set runs {fileplus=coef_plus.txt fileminus=coef_minus.txt}
        set doubled [figures coef {*}$runs {*}$coef replica=replica_double.txt]
        near [dict get $doubled int2_err_pct] [expr {100 * (2 * 0.291 / 0.3 - 1)}] 1e-3 "int2_err_pct at twice the conductance"
        near [dict get $doubled int1_err_pct] 2.0 1e-4 "int1_err_pct at twice the conductance"
        rejected_for "*cannot read*" coef {*}$runs {*}$coef replica=absent.txt
        rejected_for "*does not increase*" coef {*}$runs {*}$coef replica=replica_backward.txt
    }

    # noise

    proc write_text {name text} {
        set channel [open [file join $::scratch $name] w]
        puts -nonewline $channel $text
        close $channel
    }

    # three devices of the memory (xsa, xha) and one of the shared bias, in volts rms
    proc contributions {name first second} {
        write_text $name [join [list \
            "onoise_total = 1.0e-03" \
            "onoise_total.m.xsa.xota.xm3.msky130_fd_pr__nfet_01v8 = $first" \
            "onoise_total.m.xsa.xota.xm3.msky130_fd_pr__nfet_01v8.1overf = 1.0e-04" \
            "onoise_total.m.xsa.xota.xm1.msky130_fd_pr__pfet_01v8_lvt = $second" \
            "onoise_total.m.xsa.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.id = 2.0e-04" \
            "onoise_total.m.xbias.xma.msky130_fd_pr__nfet_01v8 = 9.0e-04" \
            "onoise_total.m.xbias.xma.msky130_fd_pr__nfet_01v8.1overf = 9.0e-04" \
            "onoise_total.m.xha.xota.xm3.msky130_fd_pr__nfet_01v8 = 1.0e-04" \
            "onoise_total.m.xha.xota.xm3.msky130_fd_pr__nfet_01v8.id = 1.0e-04" \
            "inoise_total = 5.0e-01"] \n]\n
    }
    contributions noise_ab.txt 3.0e-04 4.0e-04
    contributions noise_ba.txt 4.0e-04 3.0e-04
    write_text conductance.txt "conductance = 5.0e-05\n"
    write_text conductance_double.txt "conductance = 1.0e-04\n"
    write_text conductance_none.txt "gain = 5.0e-05\n"

    set noise [list fs=$fs alpha=0.19635 a=1.0 q=2.0]
    set variance [expr {(9e-8 + 16e-8 + 1e-8) * 25e-10}]

    test noise_one_memory {
        set result [figures noise {*}$noise memory=a:s1:noise_ab.txt:xsa,xha]
        near [dict get $result a_na] [expr {1e9 * sqrt($variance)}] 1e-4 a_na
        near [dict get $result a_top1_pct] [expr {1600.0 / 26}] 1e-4 a_top1_pct
        near [dict get $result a_top2_pct] [expr {900.0 / 26}] 1e-4 a_top2_pct
        near [dict get $result a_top3_pct] [expr {100.0 / 26}] 1e-4 a_top3_pct
        set band [measure::band_power 0.19635 2.0 s1 $fs 100 8000]
        set rms [expr {sqrt($variance * $band)}]
        near [dict get $result noise_na] [expr {1e9 * $rms}] 1e-4 noise_na
        near [dict get $result dr_db] [expr {20.0 * log10(5e-6 / sqrt(2.0) / $rms)}] 1e-4 dr_db
        near [dict get $result noise_s2_na] 0.0 1e-12 noise_s2_na
    }

    test noise_largest_first_either_order {
        foreach file {noise_ab.txt noise_ba.txt} {
            set result [figures noise {*}$noise memory=a:s1:$file:xsa,xha]
            near [dict get $result a_top1_pct] [expr {1600.0 / 26}] 1e-4 "a_top1_pct of $file"
        }
    }

    test noise_conductance_scales {
        set result [figures noise {*}$noise conductance=conductance_double.txt \
            memory=a:s1:noise_ab.txt:xsa,xha]
        near [dict get $result a_na] [expr {2e9 * sqrt($variance)}] 1e-4 a_na
    }

    test noise_groups {
        set result [figures noise {*}$noise memory=a:s1:noise_ab.txt:xsa,xha \
            memory=b:s2:noise_ba.txt:xsa memory=c:out:noise_ab.txt:xha]
        set s1 [expr {$variance * [measure::band_power 0.19635 2.0 s1 $fs 100 8000]}]
        set s2 [expr {25e-8 * 2.5e-9 * [measure::band_power 0.19635 2.0 s2 $fs 100 8000]}]
        set out [expr {1e-8 * 2.5e-9 * 2.0 / $fs * 7900}]
        near [dict get $result noise_s1_na] [expr {1e9 * sqrt($s1)}] 1e-3 noise_s1_na
        near [dict get $result noise_s2_na] [expr {1e9 * sqrt($s2)}] 1e-3 noise_s2_na
        near [dict get $result noise_out_na] [expr {1e9 * sqrt($out)}] 1e-3 noise_out_na
        near [dict get $result noise_na] [expr {1e9 * sqrt($s1 + $s2 + $out)}] 1e-3 noise_na
    }

    write_text noise_garbled.txt "onoise_total = 1.0e-03\nonoise_total.m.xsa.xm3 = 3e-0.4\n"
    write_text noise_nototal.txt "onoise_total.m.xsa.xm3.m = 3e-04\nonoise_total.m.xsa.xm3.m.id = 3e-04\n"

    test noise_arguments {
        rejected_for "*no memory*" noise {*}$noise
        rejected_for "*cannot read*" noise {*}$noise memory=a:s1:absent.txt:xsa
        rejected_for "*line 2*" noise {*}$noise memory=a:s1:noise_garbled.txt:xsa
        rejected_for "*onoise_total*" noise {*}$noise memory=a:s1:noise_nototal.txt:xsa
        rejected_for "*no device*" noise {*}$noise memory=a:s1:noise_ab.txt:xsz
        rejected_for "*unknown group*" noise {*}$noise memory=a:s3:noise_ab.txt:xsa
        rejected_for "*twice*" noise {*}$noise memory=a:s1:noise_ab.txt:xsa memory=a:s2:noise_ab.txt:xsa
        rejected_for "*NAME:GROUP*" noise {*}$noise memory=a:s1:noise_ab.txt
        rejected_for "*conductance*" noise {*}$noise conductance=conductance_none.txt \
            memory=a:s1:noise_ab.txt:xsa
        rejected noise {*}[lrange $noise 0 end-1] memory=a:s1:noise_ab.txt:xsa
        rejected noise {*}[lreplace $noise 1 1 alpha=3.0] memory=a:s1:noise_ab.txt:xsa
        rejected noise {*}$noise band_hi=200e3 memory=a:s1:noise_ab.txt:xsa
    }

    # transfer

    # the state read through a ladder of gain 0.2, falling with a positive input
    proc transfer_wave {name sign leak input offset} {
        set state 0.0
        set rows {}
        for {set k 0} {$k < 30} {incr k} {
            set t [expr {$k * $::period}]
            lappend rows [list [expr {$t + 1.0e-6}] [expr {-0.2 * $state}] 0.168 0.16801]
            lappend rows [list [expr {$t + 1.8e-6}] [expr {-0.2 * $state}] 0.168 0.16801]
            lappend rows [list [expr {$t + 3.0e-6}] [expr {-0.2 * $state}] 0.168015 0.16801]
            lappend rows [list [expr {$t + 3.8e-6}] [expr {-0.2 * $state}] 0.168015 0.16801]
            set state [expr {(1.0 - $leak) * $state + $sign * $input + $offset}]
        }
        write_wave $name {time state grounda groundb} $rows
    }
    transfer_wave transfer_plus.txt 1.0 0.001 1e-7 3e-9
    transfer_wave transfer_minus.txt -1.0 0.001 1e-7 3e-9
    set transfer [list period=$period first=1.8e-6 shift=1.2e-6 gain=0.2 count=20]
    set runs_plain {fileplus=transfer_plus.txt fileminus=transfer_minus.txt}

    test transfer_known {
        set result [figures transfer fileplus=transfer_plus.txt fileminus=transfer_minus.txt {*}$transfer]
        near [dict get $result leak_pct] 0.1 1e-4 leak_pct
        near [dict get $result offset_na] 3.0 1e-3 offset_na
        near [dict get $result input_na] 100.0 1e-3 input_na
        near [dict get $result vground_uv] 5.0 1e-3 vground_uv
    }

    test transfer_runs_swapped {
        set result [figures transfer fileplus=transfer_minus.txt fileminus=transfer_plus.txt {*}$transfer]
        near [dict get $result offset_na] -3.0 1e-3 offset_na
        near [dict get $result input_na] 100.0 1e-3 input_na
    }

    test transfer_gain_scales {
        set result [figures transfer fileplus=transfer_plus.txt fileminus=transfer_minus.txt \
            {*}[lreplace $transfer 3 3 gain=0.1]]
        near [dict get $result offset_na] 6.0 1e-3 offset_na
        near [dict get $result input_na] 200.0 1e-3 input_na
    }

    # a linear replica of 50 uS, so a device's current is 50 uS times its terminal below the node;
    # b takes 0.99 of what a delivers, and the period keeps 0.999 of the state
    proc transfer_held {name sign leak input} {
        set state 0.0
        set rows {}
        for {set k 0} {$k < 30} {incr k} {
            set t [expr {$k * $::period}]
            set a [expr {0.168 - $state / 50e-6}]
            set b [expr {0.168 + 0.99 * $state / 50e-6}]
            foreach dt {1.0e-6 1.8e-6 3.0e-6 3.8e-6} {
                lappend rows [list [expr {$t + $dt}] [expr {-0.2 * $state}] 0.168 0.168 $a $b 0.168]
            }
            set state [expr {(1.0 - $leak) * $state + $sign * $input}]
        }
        write_wave $name {time state grounda groundb helda heldb node} $rows
    }
    transfer_held transfer_held_plus.txt 1.0 0.001 1e-7
    transfer_held transfer_held_minus.txt -1.0 0.001 1e-7
    set rows {}
    for {set k -50} {$k <= 50} {incr k} {
        lappend rows [list [expr {$k * 0.01}] [expr {$k * 0.01 * 50e-6}]]
    }
    write_wave transfer_replica.txt {drain current} $rows
    write_wave transfer_replica_falling.txt {drain current} [lreverse $rows]
    set held {fileplus=transfer_held_plus.txt fileminus=transfer_held_minus.txt}

    test transfer_gain_known {
        set result [figures transfer {*}$held {*}$transfer replica=transfer_replica.txt]
        near [dict get $result gain_ab_pct] -1.0 1e-3 gain_ab_pct
        near [dict get $result gain_ba_pct] [expr {100.0 * (0.999 / 0.99 - 1.0)}] 1e-3 gain_ba_pct
        near [dict get $result leak_pct] 0.1 1e-4 leak_pct
        if {[dict exists [figures transfer fileplus=transfer_plus.txt fileminus=transfer_minus.txt {*}$transfer] gain_ab_pct]} {
            error "a gain is printed without a replica"
        }
    }

    test transfer_gain_refusals {
        rejected_for "*drain does not increase*" transfer {*}$held {*}$transfer replica=transfer_replica_falling.txt
        rejected_for "*cannot read*" transfer {*}$held {*}$transfer replica=absent.txt
        rejected_for "*has no column*" transfer {*}$runs_plain {*}$transfer replica=transfer_replica.txt
    }

    edit_wave transfer_minus.txt transfer_garbled.txt {lreplace $lines 12 12 " 1.0e-05  2.0e-0.8  0.168  0.168"}
    rename_column transfer_minus.txt transfer_renamed.txt groundb
    transfer_wave transfer_still_plus.txt 1.0 0.001 0.0 3e-9
    transfer_wave transfer_still_minus.txt -1.0 0.001 0.0 3e-9

    test transfer_refusals {
        set runs {fileplus=transfer_plus.txt fileminus=transfer_minus.txt}
        rejected_for "*cannot read*" transfer fileplus=transfer_plus.txt fileminus=absent.txt {*}$transfer
        rejected_for "*line*" transfer fileplus=transfer_plus.txt fileminus=transfer_garbled.txt {*}$transfer
        rejected_for "*has no column*" transfer fileplus=transfer_plus.txt fileminus=transfer_renamed.txt {*}$transfer
        rejected_for "*shift*" transfer {*}$runs {*}[lreplace $transfer 2 2 shift=5e-6]
        rejected_for "*gain*" transfer {*}$runs {*}[lreplace $transfer 3 3 gain=0]
        rejected_for "*outside*" transfer {*}$runs {*}[lreplace $transfer end end count=40]
        rejected_for "*input*" transfer fileplus=transfer_still_plus.txt fileminus=transfer_still_minus.txt {*}$transfer
    }

    # every reader against bad files

    proc with {arguments key value} {
        set index [lsearch -glob $arguments $key=*]
        if {$index < 0} {
            lappend arguments $key=$value
        } else {
            lset arguments $index $key=$value
        }
        return $arguments
    }

    # recovery: the nodes leave the 1 mV band after the release at 10 periods, sum for 7 periods
    # and again in the 10th, fwd for 12, in either column
    proc recovery_wave {name outs_sum outs_fwd} {
        set rows {}
        for {set i 0} {$i <= 50 * 8} {incr i} {
            set t [expr {$i * $::period / 8}]
            set k [expr {int(floor($t / $::period)) - 9}]
            set sum [expr {$k in $outs_sum ? 2e-3 : 2e-4}]
            set fwd [expr {$k in $outs_fwd ? -3e-3 : -3e-4}]
            lappend rows [list $t $sum $fwd]
        }
        write_wave $name {time sum fwd} $rows
    }
    recovery_wave recovery_a.txt {1 2 3 4 5 6 7 10} {1 2 3 4 5 6 7 8 9 10 11 12}
    recovery_wave recovery_b.txt {1 2 3 4 5 6 7 8 9 10 11 12} {1 2 3 10}
    recovery_wave recovery_still.txt {} {}
    recovery_wave recovery_late.txt {} {30}
    set recovery [list release=[expr {10 * $period}] period=$period count=30]

    test recovery_known {
        set result [figures recovery {*}$recovery file=recovery_a.txt]
        near [dict get $result periods] 12 0 "periods, fwd last"
        set result [figures recovery {*}$recovery file=recovery_b.txt]
        near [dict get $result periods] 12 0 "periods, sum last"
        set result [figures recovery {*}$recovery file=recovery_still.txt]
        near [dict get $result periods] 0 0 "periods, never out"
        set result [figures recovery {*}$recovery file=recovery_late.txt]
        near [dict get $result periods] 30 0 "periods, out in the last period"
        set result [figures recovery {*}$recovery file=recovery_a.txt limit=4e-3]
        near [dict get $result periods] 0 0 "periods, wider limit"
    }

    edit_wave recovery_a.txt recovery_garbled.txt {lreplace $lines 40 40 " 1.0e-05  2.0e-0.3  1e-4"}
    rename_column recovery_a.txt recovery_renamed.txt fwd

    test recovery_refusals {
        rejected_for "*cannot read*" recovery {*}$recovery file=absent.txt
        rejected_for "*line*" recovery {*}$recovery file=recovery_garbled.txt
        rejected_for "*has no column*" recovery {*}$recovery file=recovery_renamed.txt
        rejected_for "*outside*" recovery {*}[lreplace $recovery end end count=60] file=recovery_a.txt
        rejected_for "*end1*" recovery {*}$recovery file=recovery_a.txt end1=5e-6
        rejected_for "*no file*" recovery {*}$recovery
    }

    # held currents: a memory device of 50 uS, each current a sine of its own size and sign, so that
    # a1 peaks positive and a2 negative; n1 and n2 stand at 0.168
    proc held_wave {name scale} {
        set rows {}
        for {set i 0} {$i <= 170 * 4} {incr i} {
            set t [expr {$i * $::period / 4}]
            set wave [sine 1.0 8000 0.3 $t]
            set currents [list [expr {6e-6 * $scale * max($wave, 0.0)}] [expr {-3e-6 * $scale * $wave}] \
                [expr {-8e-6 * $scale * max(-$wave, 0.0)}] [expr {4e-6 * $scale * $wave}]]
            set row [list $t [sine 3.5e-6 8000 0 $t]]
            foreach current $currents {
                lappend row [expr {0.168 - $current / 50e-6}]
            }
            lappend rows [list {*}[lrange $row 0 3] 0.168 {*}[lrange $row 4 5] 0.168]
        }
        write_wave $name {time iout va1 vb1 n1 va2 vb2 n2} $rows
    }
    held_wave held_tone.txt 0.7
    held_wave held_full.txt 1.0
    set rows {}
    for {set k -40} {$k <= 40} {incr k} {
        lappend rows [list [expr {$k * 0.01}] [expr {$k * 0.01 * 50e-6}]]
    }
    write_wave held_replica.txt {drain current} $rows
    write_wave held_replica_falling.txt {drain current} [lreverse $rows]
    write_text held_imax.txt "imax = 10e-6\n"
    write_text held_imax_garbled.txt "imax = ten\n"
    write_text held_imax_none.txt "current = 10e-6\n"
    set held [list file=held_tone.txt full=held_full.txt replica=held_replica.txt imax=held_imax.txt {*}$thd]

    test thd_held_currents {
        set result [figures thd {*}$held]
        near [dict get $result imax_ua] 10.0 1e-6 imax_ua
        foreach {memory peak} {a1 6.0 b1 3.0 a2 8.0 b2 4.0} {
            near [dict get $result ${memory}_peak_full_pct] [expr {10.0 * $peak}] 0.5 "${memory}_peak_full_pct"
            near [dict get $result ${memory}_peak_pct] [expr {7.0 * $peak}] 0.5 "${memory}_peak_pct"
        }
        if {[dict exists [figures thd file=thd.txt {*}$thd] a1_peak_pct]} {
            error "held currents are printed without a replica"
        }
        set result [figures thd {*}$held fullfirst=[expr {10 * $period}] fullcount=32]
        near [dict get $result a2_peak_full_pct] 80.0 0.5 "a2_peak_full_pct from an earlier window"
        rejected_for "*outside*" thd {*}$held fullfirst=[expr {150 * $period}]
    }

    test thd_held_refusals {
        rejected_for "*cannot read*" thd {*}[with $held imax held_absent.txt]
        rejected_for "*not \"name = value\"*" thd {*}[with $held imax held_imax_garbled.txt]
        rejected_for "*has no imax*" thd {*}[with $held imax held_imax_none.txt]
        rejected_for "*has no column*" thd {*}[with $held full thd.txt]
        rejected_for "*drain does not increase*" thd {*}[with $held replica held_replica_falling.txt]
    }


    edit_wave bandpass.txt bandpass_word.txt {lreplace $lines 40 40 " 1.0e-06  abc  1.0e-06"}
    edit_wave bandpass.txt bandpass_short.txt {lreplace $lines 40 40 [lrange [lindex $lines 40] 0 1]}
    edit_wave thd.txt thd_garbled.txt {lreplace $lines 300 300 " 2.9e-04  3.2e-0.6"}
    edit_wave psr.txt psr_garbled.txt {lreplace $lines 50 50 " 1.2e-05  nan"}
    edit_wave impulse.txt impulse_garbled.txt {lreplace $lines 20 20 " 7.4e-05  --1.0e-06"}
    edit_wave coef_minus.txt coef_garbled.txt {lreplace $lines 30 30 " 5.0e-05  1.0e-06  -"}
    foreach {source target old} {
        bandpass.txt bandpass_renamed.txt iin
        thd.txt thd_renamed.txt iout
        psr.txt psr_renamed.txt iout
        impulse.txt impulse_renamed.txt iout
        coef_minus.txt coef_renamed.txt held
    } {
        rename_column $source $target $old
    }

    set after [expr {200 * $period}]
    set cases [list \
        bandpass [with $bandpass file bandpass.txt] file {bandpass_word.txt bandpass_short.txt} \
            [list first -1e-6 first $after] \
        thd [with $thd file thd.txt] file thd_garbled.txt [list first -1e-6 count 1000] \
        psr [with $psr file psr.txt] file psr_garbled.txt [list first $after] \
        impulse [with [with $impulse file impulse.txt] f0 8000] file impulse_garbled.txt [list count 100] \
        coef [with [with $coef fileplus coef_plus.txt] fileminus coef_minus.txt] fileminus coef_garbled.txt \
            [list first 0.3e-6 first $after]]

    foreach {script good key garbled ranges} $cases {
        set renamed ${script}_renamed.txt
        test ${script}_baseline [list figures $script {*}$good]
        test ${script}_missing_file \
            [list rejected_for "*cannot read*" $script {*}[with $good $key absent.txt]]
        test ${script}_missing_column \
            [list rejected_for "*has no column*" $script {*}[with $good $key $renamed]]
        test ${script}_garbled_line [list apply {{script good key garbled} {
            foreach name $garbled {
                rejected_for "*line*" $script {*}[with $good $key $name]
            }
        }} $script $good $key $garbled]
        test ${script}_time_range [list apply {{script good ranges} {
            foreach {option value} $ranges {
                rejected_for "*outside the file's time range*" $script {*}[with $good $option $value]
            }
        }} $script $good $ranges]
    }

    # divider ladder

    # each code holds a plus and then a minus state, and every current carries an offset
    # that only the difference of the two states cancels
    set ladder_interval 10e-6
    proc ladder_wave {name codes errors {signs {1 -1}}} {
        set rows {}
        set k 0
        foreach code $codes error $errors {
            set share [expr {($code + 1) / 32.0}]
            foreach sign $signs {
                set top [expr {$sign * 1e-6 + 3e-9}]
                set fwd [expr {$sign * 1e-6 * $share * (1 + $error) - 2e-9}]
                set damp [expr {$sign * 0.5e-6 * $share * (1 + 2 * $error) + 1e-9}]
                set input [expr {$sign * 3e-6 + 5e-9}]
                set inout [expr {$sign * 3e-6 * $share / 11 * (1 - $error) + 4e-10}]
                foreach fraction {0.1 0.9} {
                    set t [expr {($k + $fraction) * $::ladder_interval}]
                    lappend rows [list $t $top $fwd $damp $input $inout]
                }
                incr k
            }
        }
        write_wave $name {time top fwd damp input inout} $rows
    }
    ladder_wave ladder.txt {0 11 15 31} {0.005 -0.003 0.012 -0.0005}
    ladder_wave ladder_reordered.txt {11 0} {-0.003 0.005}
    ladder_wave ladder_swapped.txt {0 11 15 31} {0.005 -0.003 0.012 -0.0005} {-1 1}
    set ladder [list first=[expr {0.5 * $ladder_interval}] interval=$ladder_interval \
        code=0 code=11 code=15 code=31]

    test ladder_known_ratios {
        set result [figures ladder file=ladder.txt {*}$ladder]
        foreach code {0 11 15 31} error {0.5 -0.3 1.2 -0.05} {
            near [dict get $result err_c${code}_pct] $error 1e-6 err_c${code}_pct
            near [dict get $result damp_err_c${code}_pct] [expr {2 * $error}] 1e-6 damp_err_c${code}_pct
            near [dict get $result input_err_c${code}_pct] [expr {-$error}] 1e-6 input_err_c${code}_pct
        }
        if {[dict size $result] != 12} {
            error "printed [dict keys $result]"
        }
    }

    test ladder_code_order {
        set spacing [lrange $ladder 0 1]
        set result [figures ladder file=ladder_reordered.txt {*}$spacing code=11 code=0]
        near [dict get $result err_c11_pct] -0.3 1e-6 err_c11_pct
        near [dict get $result err_c0_pct] 0.5 1e-6 err_c0_pct
        set result [figures ladder file=ladder_reordered.txt {*}$spacing code=0 code=11]
        if {abs([dict get $result err_c0_pct] - 0.5) < 1.0} {
            error "codes read in the wrong order gave err_c0_pct [dict get $result err_c0_pct]"
        }
    }

    test ladder_states_swapped {
        rejected_for "*does not follow*" ladder file=ladder_swapped.txt {*}$ladder
    }

    test ladder_arguments {
        set spacing [lrange $ladder 0 1]
        rejected_for "*code*" ladder file=ladder.txt {*}$spacing
        rejected_for "*between 0 and 31*" ladder file=ladder.txt {*}$spacing code=32
        rejected_for "*twice*" ladder file=ladder.txt {*}$spacing code=0 code=0
        rejected_for "*integer*" ladder file=ladder.txt {*}$spacing code=1.5
        rejected_for "*positive*" ladder file=ladder.txt first=5e-6 interval=0 code=0
        rejected_for "*time range*" ladder file=ladder.txt {*}$ladder code=1
    }

    edit_wave ladder.txt ladder_garbled.txt {lreplace $lines 5 5 " 2.1e-05  1.0e-06  2.5e-08  -"}
    rename_column ladder.txt ladder_renamed.txt damp

    test ladder_bad_files {
        rejected_for "*cannot read*" ladder file=absent.txt {*}$ladder
        rejected_for "*has no column*" ladder file=ladder_renamed.txt {*}$ladder
        rejected_for "*line*" ladder file=ladder_garbled.txt {*}$ladder
    }

    # trim DAC

    # one code every 10 us; the figures come from the recorded code, whatever the order
    set dac_interval 10e-6
    proc dac_wave {name codes outputs} {
        set rows {}
        set k 0
        foreach code $codes {
            foreach fraction {0.1 0.9} {
                lappend rows [list [expr {($k + $fraction) * $::dac_interval}] [dict get $outputs $code] $code]
            }
            incr k
        }
        write_wave $name {time dac code} $rows
    }

    # 50 nA steps and 1.5 nA at code 16, except one step of 40 nA and one of 62 nA
    proc dac_outputs {small large} {
        set outputs {}
        for {set code 0} {$code < 32} {incr code} {
            set current [expr {($code - 16) * 50e-9 + 1.5e-9}]
            if {$code > $small} {
                set current [expr {$current - 10e-9}]
            }
            if {$code > $large} {
                set current [expr {$current + 12e-9}]
            }
            dict set outputs $code $current
        }
        return $outputs
    }
    set down {}
    for {set code 31} {$code >= 0} {incr code -1} {
        lappend down $code
    }
    set up [lreverse $down]
    dac_wave dac_down.txt $down [dac_outputs 5 20]
    dac_wave dac_up.txt $up [dac_outputs 5 20]
    dac_wave dac_swapped.txt $down [dac_outputs 20 5]
    dac_wave dac_twice.txt [lreplace $down end end 31] [dac_outputs 5 20]
    set dac [list first=[expr {0.5 * $dac_interval}] interval=$dac_interval]

    test dac_known_steps {
        foreach file {dac_down.txt dac_up.txt} {
            set result [figures dac file=$file {*}$dac]
            near [dict get $result step_min_na] 40.0 1e-6 "step_min_na of $file"
            near [dict get $result step_max_na] 62.0 1e-6 "step_max_na of $file"
            near [dict get $result zero_na] -8.5 1e-6 "zero_na of $file"
            near [dict get $result low_na] -798.5 1e-6 "low_na of $file"
            near [dict get $result high_na] 753.5 1e-6 "high_na of $file"
        }
    }

    test dac_steps_swapped {
        set result [figures dac file=dac_swapped.txt {*}$dac]
        near [dict get $result step_min_na] 40.0 1e-6 step_min_na
        near [dict get $result step_max_na] 62.0 1e-6 step_max_na
        near [dict get $result zero_na] 13.5 1e-6 zero_na
    }

    foreach {name code} {dac_high.txt 3.2e+01 dac_fraction.txt 3.05e+01} {
        edit_wave dac_down.txt $name [format {
            lreplace $lines 1 2 " 1.0e-06  7.5e-07  %s" " 9.0e-06  7.5e-07  %s"
        } $code $code]
    }

    test dac_codes {
        rejected_for "*twice*" dac file=dac_twice.txt {*}$dac
        rejected_for "*not one of*" dac file=dac_high.txt {*}$dac
        rejected_for "*not one of*" dac file=dac_fraction.txt {*}$dac
    }

    edit_wave dac_down.txt dac_garbled.txt {lreplace $lines 9 9 " 4.1e-05  7.0e-07  2.8e+O1"}
    rename_column dac_down.txt dac_renamed.txt code

    test dac_bad_files {
        rejected_for "*cannot read*" dac file=absent.txt {*}$dac
        rejected_for "*has no column*" dac file=dac_renamed.txt {*}$dac
        rejected_for "*line*" dac file=dac_garbled.txt {*}$dac
        rejected_for "*time range*" dac file=dac_down.txt first=1e-5 interval=$dac_interval
        rejected_for "*missing*" dac file=dac_down.txt first=5e-6
    }

    # flow figures

    proc write_text {name text} {
        set channel [open [file join $::scratch $name] w]
        puts -nonewline $channel $text
        close $channel
    }

    set violation "  violation type: Short\n\tsrcs: net:_012_ net:_034_ \n    bbox = ( 12.1, 8.4 ) - ( 12.3, 8.6 ) on Layer met1\n"
    write_text drc_three.rpt [string repeat $violation 3]
    write_text drc_none.rpt ""
    write_text drc_garbled.rpt "$violation  unexpected text\n"
    set slack_lines {{slow setup 3704.46} {slow hold 0.756} {fast setup 3705.55} {fast hold -0.103}}
    write_text slack.txt [join $slack_lines \n]\n
    write_text slack_short.txt [join [lrange $slack_lines 0 2] \n]\n
    write_text slack_twice.txt [join [lreplace $slack_lines 3 3 {slow hold 0.5}] \n]\n
    write_text slack_garbled.txt [join [lreplace $slack_lines 1 1 {slow hold 0.7x6}] \n]\n
    write_text slack_corner.txt [join [lreplace $slack_lines 2 2 {typical setup 3705.0}] \n]\n

    # each slack is printed once for each corner, slow first, so the lines are compared in order
    test flow_known_figures {
        foreach {file violations} {drc_three.rpt 3 drc_none.rpt 0} {
            set result [post flow drc=$file slack=slack.txt]
            if {[dict get $result code] != 0} {
                error "flow exited [dict get $result code]: [dict get $result stderr]"
            }
            set expected [list "drc_violations = $violations" "setup_slack_ns = 3704.46" "hold_slack_ns = 0.756" \
                "setup_slack_ns = 3705.55" "hold_slack_ns = -0.103"]
            set printed [split [string trim [dict get $result stdout]] \n]
            if {$printed ne $expected} {
                error "flow printed \"[join $printed {; }]\" for $file"
            }
        }
    }

    test flow_bad_files {
        rejected_for "*cannot read*" flow drc=absent.rpt slack=slack.txt
        rejected_for "*cannot read*" flow drc=drc_none.rpt slack=absent.txt
        rejected_for "*unexpected line*" flow drc=drc_garbled.rpt slack=slack.txt
        rejected_for "*no hold slack at fast*" flow drc=drc_none.rpt slack=slack_short.txt
        rejected_for "*twice*" flow drc=drc_none.rpt slack=slack_twice.txt
        rejected_for "*not a finite number*" flow drc=drc_none.rpt slack=slack_garbled.txt
        rejected_for "*unexpected line*" flow drc=drc_none.rpt slack=slack_corner.txt
        rejected_for "*missing*" flow drc=drc_none.rpt
    }

    # parameter file of the model

    proc run_model {params} {
        global root scratch
        set program [file join $scratch model_probe.vvp]
        if {![file exists $program]} {
            exec iverilog -g2012 -o $program [file join $root model biquad.sv] [file join $root tests logic model_probe.sv]
        }
        set status [catch {exec vvp -n $program +params=$params 2>@1} output]
        list $status $output
    }

    proc model_params {name script} {
        set lines [split [string trim [read_text [file join $::root tests cases model_nominal.params]]] \n]
        set lines [apply [list lines $script] $lines]
        write_text $name [join $lines \n]\n
    }

    test model_known_ringing {
        lassign [run_model [file join $root tests cases model_nominal.params]] status output
        if {$status} {
            error "the model stopped: $output"
        }
        set alpha 0.194
        set damping 0.097
        set s1 0.0
        set s2 0.0
        set x 1e-6
        set expected {}
        for {set n 0} {$n < 8} {incr n} {
            set s1 [expr {$s1 / (1.0 + $damping) + $alpha * (0.468 * $x + $s2)}]
            set s2 [expr {$s2 - $alpha * $s1}]
            lappend expected [expr {$s1 + 100e-9}]
            set x 0.0
        }
        set printed [regexp -all -inline -line {^iout = (\S+)$} $output]
        if {[llength $printed] != 16} {
            error "the model printed \"$output\""
        }
        foreach {line value} $printed reference $expected {
            near $value $reference 1e-15 "iout"
        }
    }

    test model_bad_params {
        model_params params_missing.txt {lsearch -all -inline -not $lines {k_damp *}}
        model_params params_garbled.txt {lreplace $lines 3 3 "a 0.4x68"}
        model_params params_unknown.txt {lreplace $lines 3 3 "alpha 0.468"}
        model_params params_dac.txt {lsearch -all -inline -not $lines {dac_31 *}}
        foreach {file pattern} {
            absent.txt "*cannot read*"
            params_missing.txt "*has no k_damp*"
            params_garbled.txt "*line 4*"
            params_unknown.txt "*unknown parameter alpha*"
            params_dac.txt "*has no dac_31*"
        } {
            lassign [run_model [file join $scratch $file]] status output
            if {!$status || ![string match $pattern $output] || [regexp -line {^iout = } $output]} {
                error "the model ran on $file: $output"
            }
        }
    }

    # block parameters of the model

    # errors holds a relative error of the forward share at some codes, for the worst ratio error
    proc ladder_wave {name {errors {}} {codes {}}} {
        set rows {}
        set index 0
        for {set code 0} {$code < 32} {incr code} {
            set share [expr {($code + 1) / 32.0}]
            if {[dict exists $errors $code]} {
                set share [expr {$share * (1.0 + [dict get $errors $code])}]
            }
            set shown [expr {[dict exists $codes $code] ? [dict get $codes $code] : $code}]
            foreach sign {1.0 -1.0} {
                set t [expr {29.9e-6 + $index * 10e-6}]
                set memory [expr {$sign * 1e-6 + 0.1e-6}]
                set top [expr {0.2 * $sign * 1e-6}]
                set drive [expr {$sign * 0.08}]
                lappend rows [list $t $top $memory [expr {1.01 * $memory + 5e-9}] \
                    [expr {$share * $top}] [expr {($code + 1) / 64.0 * $top}] [expr {$sign * 3e-6}] \
                    [expr {($code + 1) / 32.0 * $sign * 3e-6 / 11.0}] 12e-6 [expr {$drive / 2e6}] $drive $shown]
                incr index
            }
        }
        set first [lindex $rows 0]
        lset first 0 0.0
        write_wave $name {time top memory copy fwd damp input inout saturation resistor drive code} \
            [linsert $rows 0 $first]
    }

    # state(n+1) = state(n) - gain injected - leak state(n) + offset, read as scale state + zero,
    # with the charge of a steady injected current
    proc state_wave {name column first injected gain leak offset scale zero} {
        set rows [list [list 0.0 $zero 0.0]]
        set state 0.0
        for {set n 0} {$n < 11} {incr n} {
            set t [expr {$first + $n * 3.90625e-6}]
            lappend rows [list $t [expr {$scale * $state + $zero}] [expr {$injected * $t}]]
            set state [expr {$state - $gain * $injected - $leak * $state + $offset}]
        }
        write_wave $name [list time $column charge] $rows
    }

    proc dac_wave {name} {
        set rows {}
        for {set index 0} {$index < 32} {incr index} {
            set code [expr {31 - $index}]
            lappend rows [list [expr {29.9e-6 + $index * 10e-6}] [expr {($code - 16) * 50e-9}] $code]
        }
        set first [lindex $rows 0]
        lset first 0 0.0
        write_wave $name {time dac code} [linsert $rows 0 $first]
    }

    proc write_text {name text} {
        set channel [open [file join $::scratch $name] w]
        puts -nonewline $channel $text
        close $channel
    }

    ladder_wave ladder.txt
    state_wave core_plus.txt feedback 3.3060e-5 100e-9 1.04 0.001 3e-9 0.2 0.0
    state_wave core_minus.txt feedback 3.3060e-5 -100e-9 1.04 0.001 3e-9 0.2 0.0
    state_wave int1_plus.txt output 3.5070e-5 100e-9 0.98 0.004 -2e-9 1.01 5e-9
    state_wave int1_minus.txt output 3.5070e-5 -100e-9 0.98 0.004 -2e-9 1.01 5e-9
    dac_wave dac.txt
    write_text comparator.log "Circuit: comparator\noffset_mv = 2.0\nresolution_mv = 0.15625\n"

    set parameter_runs {
        ladder=ladder.txt ladder_first=29.9e-6 interval=10e-6
        core_plus=core_plus.txt core_minus=core_minus.txt core_first=3.3060e-5
        int1_plus=int1_plus.txt int1_minus=int1_minus.txt int1_first=3.5070e-5
        period=3.90625e-6 count=11 window_start=1.0e-6 window_end=1.9e-6 dac=dac.txt dac_first=29.9e-6 comparator=comparator.log
        out=model.params
    }

    proc read_params {name} {
        set values {}
        foreach line [split [string trim [read_text [file join $::scratch $name]]] \n] {
            dict set values {*}$line
        }
        return $values
    }

    test parameters_known {
        set result [figures parameters {*}$parameter_runs]
        near [dict get $result k] 0.2 1e-9 k
        near [dict get $result gain1] 0.98 1e-6 gain1
        near [dict get $result gain2] 1.04 1e-6 gain2
        near [dict get $result k_damp] 0.1 1e-9 k_damp
        near [dict get $result a] [expr {1.0 / 2.2}] 1e-5 a
        near [dict get $result leak1_pct] 0.4 1e-6 leak1_pct
        near [dict get $result leak2_pct] 0.1 1e-6 leak2_pct
        near [dict get $result offset1_na] -2.0 1e-4 offset1_na
        near [dict get $result offset2_na] 3.0 1e-4 offset2_na
        near [dict get $result gain_out] 1.01 1e-9 gain_out
        near [dict get $result offset_out_na] 5.0 1e-4 offset_out_na
        near [dict get $result imax_ua] 12.0 1e-6 imax_ua
        near [dict get $result comp_offset_na] 1.0 1e-6 comp_offset_na
        near [dict get $result ratio_err_pct] 0.0 1e-9 ratio_err_pct

        set params [read_params model.params]
        if {[dict size $params] != 76} {
            error "model.params holds [dict size $params] parameters"
        }
        near [dict get $params ratio_5] [expr {6.0 / 32.0}] 1e-9 ratio_5
        near [dict get $params ratio_31] 1.0 1e-9 ratio_31
        near [dict get $params dac_0] -0.8e-6 1e-15 dac_0
        near [dict get $params dac_31] 0.75e-6 1e-15 dac_31
        near [dict get $params k1] 0.196 1e-9 k1
        near [dict get $params k2] 0.208 1e-9 k2
        near [dict get $params offset2] 3e-9 1e-13 offset2
    }

    test parameters_reading_turned_over {
        state_wave core_plus_turned.txt feedback 3.3060e-5 100e-9 1.04 0.001 3e-9 -0.2 0.0
        state_wave core_minus_turned.txt feedback 3.3060e-5 -100e-9 1.04 0.001 3e-9 -0.2 0.0
        rejected_for "*gain of*" parameters {*}[with [with $parameter_runs core_plus core_plus_turned.txt] \
            core_minus core_minus_turned.txt]
        set result [figures parameters {*}[with [with $parameter_runs core_plus core_minus.txt] \
            core_minus core_plus.txt]]
        near [dict get $result offset2_na] 3.0 1e-4 offset2_na
        near [dict get $result gain2] 1.04 1e-6 gain2
    }

    test parameters_worst_ratio {
        foreach {errors expected} {
            {3 0.02 20 -0.015} 2.0
            {3 -0.01 20 0.03} 3.0
            {3 -0.02 20 0.015} -2.0
            {3 0.01 20 -0.03} -3.0
        } {
            ladder_wave ladder_uneven.txt $errors
            set result [figures parameters {*}[with $parameter_runs ladder ladder_uneven.txt]]
            near [dict get $result ratio_err_pct] $expected 1e-4 "ratio_err_pct with errors $errors"
        }
    }

    test parameters_refusals {
        edit_wave ladder.txt ladder_garbled.txt {lreplace $lines 3 3 " 4.99e-05 2.0e-0.7 1 1 1 1 1 1 1 1 1 1"}
        rename_column ladder.txt ladder_renamed.txt memory
        write_text comparator_none.log "offset_mv = nan\n"
        write_text comparator_twice.log "offset_mv = 1.0\noffset_mv = 2.0\n"
        state_wave core_still_plus.txt feedback 3.3060e-5 100e-9 0.0 0.001 3e-9 0.2 0.0
        state_wave core_still_minus.txt feedback 3.3060e-5 -100e-9 0.0 0.001 3e-9 0.2 0.0
        ladder_wave ladder_stuck.txt {} {17 16}
        rejected_for "*reads 16*" parameters {*}[with $parameter_runs ladder ladder_stuck.txt]
        rejected_for "*cannot read*" parameters {*}[with $parameter_runs ladder absent.txt]
        rejected_for "*line*" parameters {*}[with $parameter_runs ladder ladder_garbled.txt]
        rejected_for "*has no column*" parameters {*}[with $parameter_runs ladder ladder_renamed.txt]
        rejected_for "*offset_mv*" parameters {*}[with $parameter_runs comparator comparator_none.log]
        rejected_for "*offset_mv*" parameters {*}[with $parameter_runs comparator comparator_twice.log]
        rejected_for "*cannot read*" parameters {*}[with $parameter_runs comparator absent.log]
        rejected_for "*input*" parameters {*}[with [with $parameter_runs core_plus core_still_plus.txt] \
            core_minus core_still_minus.txt]
        rejected_for "*missing*" parameters {*}[lrange $parameter_runs 0 end-1]
        rejected_for "*window*" parameters {*}[with $parameter_runs window_end 5e-6]
        rejected_for "*window*" parameters {*}[with $parameter_runs window_start 2e-6]
    }

    # block parameters of one mismatch sample for the cal bench

    # a plus and a minus state at code 31, 10 us apart from 29.9 us
    proc output_wave {name {code 31}} {
        set rows {}
        set index 0
        foreach sign {1.0 -1.0} {
            set t [expr {29.9e-6 + $index * 10e-6}]
            set memory [expr {$sign * 1e-6 + 0.1e-6}]
            set top [expr {0.2 * $sign * 1e-6}]
            set drive [expr {$sign * 0.08}]
            lappend rows [list $t $top $memory [expr {1.01 * $memory + 5e-9}] [expr {0.98 * $top}] \
                [expr {0.1 * 0.98 * $sign * 1e-6}] [expr {$sign * 3e-6}] [expr {0.45 * 0.2 * 0.98 * $sign * 3e-6}] \
                12e-6 [expr {$drive / 4e5}] $drive $code]
            incr index
        }
        set first [lindex $rows 0]
        lset first 0 0.0
        write_wave $name {time top memory copy fwd damp input inout saturation resistor drive code} \
            [linsert $rows 0 $first]
    }

    # one run whose input turns from the first current to the second after reading turn, with
    # the charge of the current that holds over each period
    proc turning_wave {name column first count turn currents gain leak offset scale zero} {
        set rows [list [list 0.0 [expr {$scale * 0.0 + $zero}] 0.0]]
        set state 0.0
        set charge [expr {[lindex $currents 0] * $first}]
        for {set n 0} {$n < $count} {incr n} {
            set t [expr {$first + $n * 3.90625e-6}]
            lappend rows [list $t [expr {$scale * $state + $zero}] $charge]
            set injected [lindex $currents [expr {$n < $turn ? 0 : 1}]]
            set state [expr {$state - $gain * $injected - $leak * $state + $offset}]
            set charge [expr {$charge + $injected * 3.90625e-6}]
        }
        write_wave $name [list time $column charge] $rows
    }

    # one code every 5 us from 24.9 us, counting down; steps at the codes in odd are off
    proc short_dac_wave {name odd} {
        set rows {}
        for {set index 0} {$index < 32} {incr index} {
            set code [expr {31 - $index}]
            set current [expr {($code - 16) * 50e-9 + 1.5e-9}]
            foreach {from step} $odd {
                if {$code >= $from} {
                    set current [expr {$current + $step}]
                }
            }
            lappend rows [list [expr {24.9e-6 + $index * 5e-6}] $current $code]
        }
        set first [lindex $rows 0]
        lset first 0 0.0
        write_wave $name {time dac code} [linsert $rows 0 $first]
    }

    proc stage_wave {name level} {
        write_wave $name {time stage} [list {0.0 0.0} [list 7.66625e-6 $level] [list 11.5725e-6 $level]]
    }

    output_wave output.txt
    state_wave cal_core_plus.txt feedback 9.6231e-6 100e-9 1.04 -0.01 3e-9 0.196 0.0
    state_wave cal_core_minus.txt feedback 9.6231e-6 -100e-9 1.04 -0.01 3e-9 0.196 0.0
    turning_wave cal_int1.txt output 3.82e-6 6 3 {100e-9 -100e-9} 0.98 0.004 -2e-9 1.01 5e-9
    short_dac_wave cal_dac.txt {20 -10e-9 21 10e-9 9 12e-9}
    short_dac_wave cal_dac_swapped.txt {20 12e-9 9 -10e-9 10 10e-9}
    stage_wave stage.txt 4e-3
    write_text blocks.log "Circuit: comparator\noffset_mv = 2.0\nresolution_mv = 1.25\n"

    set seed_runs {
        output=output.txt output_first=29.9e-6 interval=10e-6
        core_plus=cal_core_plus.txt core_minus=cal_core_minus.txt core_first=9.6231e-6 core_count=4
        int1=cal_int1.txt int1_first=3.82e-6 int1_count=6
        period=3.90625e-6 window_start=1.0e-6 window_end=1.9e-6
        dac=cal_dac.txt dac_first=24.9e-6 dac_interval=5e-6 comparator=blocks.log
        stage=stage.txt stage_first=7.66625e-6 stage_count=2 out=cal.params
    }

    test seed_core_only {
        # without a run of integrator 1, it takes the core's gain, leak and offset
        set runs [lsearch -all -inline -not -glob $seed_runs int1*]
        set result [figures seed {*}$runs]
        near [dict get $result gain1] 1.04 1e-6 "gain1 from the core"
        near [dict get $result leak1_pct] -1.0 1e-6 "leak1_pct from the core"
        near [dict get $result offset1_na] 3.0 1e-4 "offset1_na from the core"
        near [dict get $result gain2] 1.04 1e-6 gain2
    }

    test seed_known {
        set result [figures seed {*}$seed_runs]
        near [dict get $result gain1] 0.98 1e-6 gain1
        near [dict get $result gain2] 1.04 1e-6 gain2
        near [dict get $result leak1_pct] 0.4 1e-6 leak1_pct
        near [dict get $result leak2_pct] -1.0 1e-6 leak2_pct
        near [dict get $result offset1_na] -2.0 1e-4 offset1_na
        near [dict get $result offset2_na] 3.0 1e-4 offset2_na
        near [dict get $result offset_out_na] 5.0 1e-4 offset_out_na
        near [dict get $result comparator_mv] 2.0 1e-9 comparator_mv
        near [dict get $result stage_mv] 4.0 1e-9 stage_mv
        near [dict get $result comp_offset_na] -5.0 1e-6 comp_offset_na
        near [dict get $result dac_step_min_na] 40.0 1e-4 dac_step_min_na
        near [dict get $result dac_step_max_na] 62.0 1e-4 dac_step_max_na

        set params [read_params cal.params]
        if {[dict size $params] != 76} {
            error "cal.params holds [dict size $params] parameters"
        }
        near [dict get $params k1] 0.196 1e-9 k1
        near [dict get $params k2] 0.208 1e-9 k2
        near [dict get $params k_damp] 0.1 1e-9 k_damp
        near [dict get $params a] 0.45 1e-9 a
        near [dict get $params gain_out] 1.01 1e-9 gain_out
        near [dict get $params offset_out] 5e-9 1e-13 offset_out
        near [dict get $params imax] 12e-6 1e-12 imax
        near [dict get $params comp_offset] -5e-9 1e-15 comp_offset
        near [dict get $params ratio_31] 0.98 1e-9 ratio_31
        near [dict get $params ratio_15] 0.49 1e-9 ratio_15
        near [dict get $params ratio_0] [expr {0.98 / 32.0}] 1e-9 ratio_0
        near [dict get $params dac_0] [expr {-800e-9 + 1.5e-9}] 1e-15 dac_0
        near [dict get $params dac_9] [expr {-350e-9 + 1.5e-9 + 12e-9}] 1e-15 dac_9
        near [dict get $params dac_31] [expr {750e-9 + 1.5e-9 + 12e-9}] 1e-15 dac_31
    }

    # the largest step before the smallest, and the stage on the other side of the comparator
    test seed_turned_over {
        stage_wave stage_low.txt -1e-3
        set result [figures seed {*}[with [with $seed_runs dac cal_dac_swapped.txt] stage stage_low.txt]]
        near [dict get $result dac_step_min_na] 40.0 1e-4 dac_step_min_na
        near [dict get $result dac_step_max_na] 62.0 1e-4 dac_step_max_na
        near [dict get $result comp_offset_na] 7.5 1e-6 comp_offset_na
    }

    test seed_refusals {
        output_wave output_code30.txt 30
        edit_wave output.txt output_garbled.txt {lreplace $lines 2 2 " 2.99e-05 2.0e-0.7 1 1 1 1 1 1 1 1 1 31"}
        rename_column stage.txt stage_renamed.txt stage
        edit_wave cal_core_minus.txt cal_core_garbled.txt {lreplace $lines 4 4 " 2.1e-05  nan  1.0e-12"}
        write_text blocks_stuck.log "cal_comparator: the decision does not change between -40 and +40 mV\n"
        write_text blocks_twice.log "offset_mv = 1.0\noffset_mv = 2.0\n"
        rejected_for "*not 31*" seed {*}[with $seed_runs output output_code30.txt]
        rejected_for "*line*" seed {*}[with $seed_runs output output_garbled.txt]
        rejected_for "*cannot read*" seed {*}[with $seed_runs output absent.txt]
        rejected_for "*line*" seed {*}[with $seed_runs core_minus cal_core_garbled.txt]
        rejected_for "*cannot read*" seed {*}[with $seed_runs int1 absent.txt]
        rejected_for "*has no column*" seed {*}[with $seed_runs stage stage_renamed.txt]
        rejected_for "*offset_mv*" seed {*}[with $seed_runs comparator blocks_stuck.log]
        rejected_for "*offset_mv*" seed {*}[with $seed_runs comparator blocks_twice.log]
        rejected_for "*missing*" seed {*}[lrange $seed_runs 0 end-1]
        rejected_for "*window*" seed {*}[with $seed_runs window_end 5e-6]
    }

    # table of the cal bench's seeds

    proc cal_logs {folder figures} {
        file delete -force [file join $::scratch $folder]
        foreach {seed text} $figures {
            set path [file join $::scratch $folder tt_sample_$seed]
            file mkdir $path
            write_text [file join $folder tt_sample_$seed command.log] "gain1 = 1.0\n$text"
        }
    }

    proc cal_figure {before after trim} {
        return "offset_pct = $after\noffset_before_pct = $before\nseen_pct = 0.1\ntrim = $trim\n"
    }

    proc seed_table {folder} {
        set result [post seeds folder=[file join $::scratch $folder] corner=tt]
        if {[dict get $result code] != 0} {
            error "seeds exited [dict get $result code]: [string trim [dict get $result stderr]]"
        }
        set rows {}
        set values {}
        foreach line [split [dict get $result stdout] \n] {
            if {[regexp {^(\d+)\s+(\S+)\s+(\S+)\s+(\d+)$} $line -> seed before after trim]} {
                lappend rows [list $seed $before $after $trim]
            } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set values $name $value
            }
        }
        list $rows $values
    }

    test seeds_known {
        cal_logs cal_known [list 2 [cal_figure 6.2 -0.87 9] 10 [cal_figure -3.1 -0.45 19] 1 [cal_figure 0.8 -0.61 15]]
        lassign [seed_table cal_known] rows values
        if {[lmap row $rows {lindex $row 0}] ne {1 2 10}} {
            error "the table lists seeds [lmap row $rows {lindex $row 0}]"
        }
        near [lindex $rows 1 1] 6.2 1e-9 "seed 2 before"
        near [lindex $rows 1 2] -0.87 1e-9 "seed 2 after"
        near [lindex $rows 2 3] 19 0 "seed 10 trim"
        near [dict get $values samples] 3 0 samples
        near [dict get $values worst_offset_pct] -0.87 1e-9 worst_offset_pct
        near [dict get $values worst_seed] 2 0 worst_seed
        near [dict get $values worst_offset_before_pct] 6.2 1e-9 worst_offset_before_pct
        near [dict get $values worst_before_seed] 2 0 worst_before_seed
    }

    test seeds_worst_either_order {
        foreach {first second worst seed} {
            -0.9 1.2 1.2 2
            1.2 -0.9 1.2 1
            0.9 -1.2 -1.2 2
            -1.2 0.9 -1.2 1
        } {
            cal_logs cal_order [list 1 [cal_figure $second 1.0 10] 2 [cal_figure $first 1.0 10] \
                3 [cal_figure 0.1 $first 10] 4 [cal_figure 0.1 $second 10]]
            lassign [seed_table cal_order] rows values
            near [dict get $values worst_offset_pct] $worst 1e-9 "worst of $first and $second"
            near [dict get $values worst_seed] [expr {$seed + 2}] 0 "seed of $first and $second"
            near [dict get $values worst_offset_before_pct] $worst 1e-9 "worst before of $first and $second"
            near [dict get $values worst_before_seed] [expr {3 - $seed}] 0 "seed before of $first and $second"
        }
    }

    test seeds_refusals {
        cal_logs cal_missing [list 1 [cal_figure 1.0 0.5 10] 2 "offset_before_pct = 1.0\ntrim = 10\n"]
        rejected_for "*no single offset_pct*" seeds folder=[file join $scratch cal_missing] corner=tt
        cal_logs cal_garbled [list 1 [cal_figure 1.0 0.5x 10]]
        rejected_for "*not a finite number*" seeds folder=[file join $scratch cal_garbled] corner=tt
        cal_logs cal_twice [list 1 "[cal_figure 1.0 0.5 10]offset_pct = 0.7\n"]
        rejected_for "*no single offset_pct*" seeds folder=[file join $scratch cal_twice] corner=tt
        cal_logs cal_trim [list 1 [cal_figure 1.0 0.5 32]]
        rejected_for "*trim 32*" seeds folder=[file join $scratch cal_trim] corner=tt
        cal_logs cal_known [list 1 [cal_figure 1.0 0.5 10]]
        file delete [file join $scratch cal_known tt_sample_1 command.log]
        rejected_for "*cannot read*" seeds folder=[file join $scratch cal_known] corner=tt
        rejected_for "*no sample runs*" seeds folder=[file join $scratch cal_known] corner=ss_cold
        rejected_for "*missing*" seeds folder=[file join $scratch cal_known]
    }

    # model responses and their fits

    proc pole_pair {f0 q fs} {
        set w [expr {2.0 * $::pi * $f0 / $fs}]
        set decay [expr {$w / (2.0 * $q)}]
        list [expr {exp(-$decay)}] [expr {sqrt($w * $w - $decay * $decay)}]
    }

    # impulse response of 1 / (1 - 2 r cos(angle) / z + r^2 / z^2)
    proc pair_response {f0 q fs size {scale 1.0}} {
        lassign [pole_pair $f0 $q $fs] radius angle
        set samples {}
        for {set n 0} {$n < $size} {incr n} {
            lappend samples [expr {$scale * $radius ** $n * sin($angle * ($n + 1)) / sin($angle)}]
        }
        return $samples
    }

    proc pair_gain_db {f0 q fs} {
        lassign [pole_pair $f0 $q $fs] radius angle
        set w [expr {2.0 * $::pi * $f0 / $fs}]
        set re [expr {1.0 - 2.0 * $radius * cos($angle) * cos($w) + $radius ** 2 * cos(2.0 * $w)}]
        set im [expr {2.0 * $radius * cos($angle) * sin($w) - $radius ** 2 * sin(2.0 * $w)}]
        expr {-20.0 * log10(hypot($re, $im))}
    }

    proc response_file {name codes} {
        set channel [open [file join $::scratch $name] w]
        puts $channel "code step response"
        foreach {code samples} $codes {
            set step 0
            foreach value $samples {
                puts $channel [format "%d %d %.15e" $code $step $value]
                incr step
            }
        }
        close $channel
    }

    response_file response.txt [list \
        3 [pair_response 1020 2.0 $fs 4096] \
        7 [pair_response 1940 1.5 $fs 4096]]

    test model_known {
        set result [figures model file=response.txt table=table.txt]
        near [dict get $result f0_c3_hz] 1020.0 1e-6 f0_c3_hz
        near [dict get $result f0_c7_hz] 1940.0 1e-6 f0_c7_hz
        near [dict get $result q_c3] 2.0 1e-9 q_c3
        near [dict get $result q_c7] 1.5 1e-9 q_c7
        near [dict get $result gain_c3_db] [pair_gain_db 1020 2.0 $fs] 1e-3 gain_c3_db
        near [dict get $result gain_c7_db] [pair_gain_db 1940 1.5 $fs] 1e-3 gain_c7_db
        set printed [regexp -all -inline -line {^f0_err_pct = (\S+)$} [dict get [post model file=response.txt] stdout]]
        if {[llength $printed] != 4} {
            error "f0_err_pct printed [expr {[llength $printed] / 2}] times"
        }
        near [lindex $printed 1] 2.0 1e-6 "f0_err_pct at code 3"
        near [lindex $printed 3] -3.0 1e-6 "f0_err_pct at code 7"
        if {[llength [split [string trim [read_text $scratch/table.txt]] \n]] != 3} {
            error "the table has no row for each code"
        }
    }

    test model_gain_scales {
        response_file response_double.txt [list 3 [pair_response 1020 2.0 $fs 4096 2.0]]
        set result [figures model file=response_double.txt]
        near [dict get $result gain_c3_db] [expr {[pair_gain_db 1020 2.0 $fs] + 20.0 * log10(2.0)}] 1e-3 gain_c3_db
        near [dict get $result f0_c3_hz] 1020.0 1e-6 f0_c3_hz
    }

    test model_overdamped {
        set samples {}
        for {set n 0} {$n < 4096} {incr n} {
            lappend samples [expr {0.99 ** ($n + 1) - 0.97 ** ($n + 1)}]
        }
        response_file response_real.txt [list 0 $samples]
        set result [figures model file=response_real.txt]
        set w [expr {sqrt(log(0.99) * log(0.97))}]
        near [dict get $result f0_c0_hz] [expr {$w * $fs / (2.0 * $pi)}] 1e-3 f0_c0_hz
        near [dict get $result q_c0] [expr {-$w / (log(0.99) + log(0.97))}] 1e-5 q_c0
        refuses {measure::resonance [lrange $samples 0 127] $fs} "a real pair where none is allowed" "*real*"
    }

    test model_refusals {
        response_file response_short.txt [list 3 [pair_response 1020 2.0 $fs 200]]
        response_file response_gap.txt [list 3 [lrange [pair_response 1020 2.0 $fs 4096] 0 99] \
            3 [lrange [pair_response 1020 2.0 $fs 4096] 101 end]]
        edit_wave response.txt response_garbled.txt {lreplace $lines 5 5 "3 4 1.0e-0.3"}
        rejected_for "*died away*" model file=response_short.txt
        rejected_for "*step*" model file=response_gap.txt
        rejected_for "*line*" model file=response_garbled.txt
        rejected_for "*cannot read*" model file=absent.txt
    }

    # model against the transistors at one code

    proc transistor_wave {name f0 q level} {
        lassign [pole_pair $f0 $q $::fs] radius angle
        set rows {}
        for {set n 0} {$n < 132} {incr n} {
            set t [expr {$n * $::period}]
            lappend rows [list $t [expr {$level + 2e-7 * $radius ** $n * cos($angle * $n + 0.3)}]]
        }
        write_wave $name {time iout} $rows
    }

    response_file response_c31.txt [list \
        30 [pair_response 7000 2.0 $fs 600] \
        31 [pair_response 8000 2.0 $fs 600]]
    transistor_wave impulse.txt 7900 1.8 3e-8
    set agreement_runs {model=response_c31.txt file=impulse.txt period=3.90625e-6 first=7.8125e-6
        count=128 out=iout fs=256e3 code=31}

    test agreement_known {
        set result [figures agreement {*}$agreement_runs]
        near [dict get $result f0_diff_pct] [expr {100.0 * (8000.0 / 7900.0 - 1.0)}] 1e-4 f0_diff_pct
        near [dict get $result f0_transistor_hz] 7900.0 1e-6 f0_transistor_hz
        near [dict get $result q_transistor] 1.8 1e-6 q_transistor
        near [dict get $result q_model] 2.0 1e-6 q_model
    }

    test agreement_turned_over {
        transistor_wave impulse_high.txt 8100 2.0 -5e-8
        set result [figures agreement {*}[with $agreement_runs file impulse_high.txt]]
        near [dict get $result f0_diff_pct] [expr {100.0 * (8000.0 / 8100.0 - 1.0)}] 1e-4 f0_diff_pct
        set result [figures agreement {*}[with $agreement_runs code 30]]
        near [dict get $result f0_diff_pct] [expr {100.0 * (7000.0 / 7900.0 - 1.0)}] 1e-4 f0_diff_pct
    }

    test agreement_refusals {
        edit_wave impulse.txt impulse_garbled.txt {lreplace $lines 9 9 " 3.1e-05 x"}
        rejected_for "*fewer than*" agreement {*}[with $agreement_runs code 12]
        rejected_for "*line*" agreement {*}[with $agreement_runs file impulse_garbled.txt]
        rejected_for "*cannot read*" agreement {*}[with $agreement_runs model absent.txt]
        rejected_for "*disagree*" agreement {*}[with $agreement_runs fs 250e3]
    }

    # decks run under a corner's header

    test spice_deck_includes {
        write_text netlist.spice ".subckt bias vdd vss\n.ends\n.subckt OTA a b\n.ends\n"
        set env(SIGNOFF_HEADER) $scratch/header.spice
        set env(SIGNOFF_NETLIST) $scratch/netlist.spice
        source [file join $root scripts spice.tcl]
        spice::deck transfer.sp $scratch/deck.sp
        unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
        set lines [split [read_text $scratch/deck.sp] \n]
        if {[lindex $lines 1] ne ".include \"$scratch/header.spice\"" || [lindex $lines 2] ne ".include \"$scratch/netlist.spice\""} {
            error "the deck opens with [lrange $lines 0 2]"
        }
        set included [lsearch -all -inline $lines .include*]
        foreach expected [list $root/cells/steer.spice $root/cells/code_drive.spice $root/benches/clocks.spice] {
            if {".include \"$expected\"" ni $included} {
                error "the deck does not include $expected: $included"
            }
        }
        if {[lsearch -glob $included *bias.spice*] >= 0 || [lsearch -glob $included *ota.spice*] >= 0} {
            error "the deck keeps its own copy of a cell: $included"
        }
    }

    test spice_needs_signoff {
        rejected_for "*SIGNOFF_HEADER*" spice deck=transfer.sp name=transfer
        rejected_for "*missing*" spice name=transfer
    }

    # model records: tones and the late output at code 0

    proc tone_samples {code size gain harmonic} {
        set bin [expr {$code + 1}]
        set samples {}
        for {set n 0} {$n < $size} {incr n} {
            set phase [expr {2.0 * $::pi * 250.0 * $bin * $n / $::fs}]
            lappend samples [expr {5e-6 * $gain * (cos($phase + 0.2) + $harmonic * sin(3.0 * $phase))}]
        }
        return $samples
    }

    response_file tones.txt [list 0 [tone_samples 0 2048 1.0 0.001] 3 [tone_samples 3 2048 0.5 0.01]]
    set settle [lrepeat 8 0.0]
    lappend settle {*}[lrepeat 16 -1.2e-6] {*}[lrepeat 16 -1.2e-6]
    lset settle 12 [expr {-1.2e-6 + 8e-9}]
    lset settle 30 [expr {-1.2e-6 - 4e-9}]
    response_file settle.txt [list 0 $settle]
    set record_runs {tones=tones.txt settle=settle.txt amplitude=5e-6 tail=16}

    test records_known {
        set result [figures records {*}$record_runs]
        near [dict get $result gain_c0_db] 0.0 1e-4 gain_c0_db
        near [dict get $result gain_c3_db] [expr {20.0 * log10(0.5)}] 1e-4 gain_c3_db
        near [dict get $result thd_c0_db] -60.0 1e-3 thd_c0_db
        near [dict get $result thd_c3_db] -40.0 1e-3 thd_c3_db
        near [dict get $result late_mean_ua] -1.20025 1e-6 late_mean_ua
        near [dict get $result late_swing_na] 3.75 1e-4 late_swing_na
        near [dict get $result earlier_swing_na] 8.25 1e-4 earlier_swing_na
    }

    test records_refusals {
        response_file tones_cut.txt [list 3 [tone_samples 3 2000 1.0 0.01]]
        response_file settle_code1.txt [list 1 $settle]
        rejected_for "*whole number*" records {*}[with $record_runs tones tones_cut.txt]
        rejected_for "*code 0*" records {*}[with $record_runs settle settle_code1.txt]
        rejected_for "*fewer than*" records {*}[with $record_runs tail 32]
        rejected_for "*cannot read*" records {*}[with $record_runs tones absent.txt]
    }

} finally {
    file delete -force $scratch
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
