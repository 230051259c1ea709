source [file join [file dirname [info script]] measure.tcl]

# plots of the datasheet from the folders of one signoff run, drawn by gnuplot
measure::run {
    set options [measure::arguments $argv {spec out work}]
    set spec [dict get $options spec]
    set out [dict get $options out]
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set period 3.90625e-6
    set fs 256e3
    set corners {tt ss_cold ff_hot}

    proc plot {script} {
        set channel [open "|gnuplot 2>@1" w]
        puts $channel "set terminal pngcairo size 640,360 font ',9' noenhanced"
        puts $channel $script
        close $channel
    }

    proc data {name rows} {
        set channel [open $name w]
        foreach row $rows {
            puts $channel [join $row " "]
        }
        close $channel
    }

    set work [dict get $options work]
    file mkdir $work

    # model responses at tt, from the impulse responses of the model bench
    set responses {}
    set table [measure::read_table [file join $spec model tt response.txt]]
    foreach code {0 3 7 15 31} {
        set response {}
        foreach c [measure::column $table code] h [measure::column $table response] {
            if {$c == $code} {
                lappend response $h
            }
        }
        if {[llength $response] < 256} {
            error "the model bench gave [llength $response] samples at code $code"
        }
        set rows {}
        for {set k 0} {$k <= 200} {incr k} {
            set f [expr {100.0 * 200.0 ** ($k / 200.0)}]
            lappend rows [list $f [measure::db20 [measure::response_gain $response $f $fs] "gain at $f Hz"]]
        }
        data [file join $work response_c$code.txt] $rows
        lappend responses "'[file join $work response_c$code.txt]' with lines title 'code $code'"
    }
    plot [join [list \
        "set output '[file join $out model_response.png]'" \
        "set logscale x" "set grid" "set xrange \[100:20000\]" "set yrange \[-40:5\]" \
        "set xlabel 'frequency (Hz)'" "set ylabel 'gain (dB)'" "set key bottom right" \
        "plot [join $responses ", "]"] \n]

    # centre frequency error of the model at every code and corner
    set curves {}
    foreach corner $corners {
        set rows {}
        set name [file join $spec model $corner table.txt]
        if {![file exists $name]} {
            puts "datasheet.tcl: no model table at $corner, the corner is left out of the f0 plot"
            continue
        }
        set channel [open $name]
        gets $channel header
        if {[lrange $header 0 2] ne {code f0_hz err_pct}} {
            error "the model table at $corner starts with \"$header\""
        }
        while {[gets $channel line] >= 0} {
            lassign $line code f0 error
            lappend rows [list [measure::whole $code code 0] [measure::real $error "error at code $code"]]
        }
        close $channel
        if {[llength $rows] != 32} {
            error "the model table at $corner has [llength $rows] codes"
        }
        data [file join $work f0_$corner.txt] $rows
        lappend curves "'[file join $work f0_$corner.txt]' with linespoints title '$corner'"
    }
    if {[llength $curves] == 0} {
        error "no model table at any corner"
    }
    plot [join [list \
        "set output '[file join $out model_f0_error.png]'" \
        "set grid" "set xrange \[0:31\]" "set yrange \[-10:30\]" \
        "set xlabel 'code'" "set ylabel 'centre frequency error (%)'" \
        "set arrow from 0,5 to 31,5 nohead dt 2" "set arrow from 0,-5 to 31,-5 nohead dt 2" \
        "plot [join $curves ", "]"] \n]

    # spectrum of the thd bench at tt, 128 periods after 160, in dB of full scale
    set table [measure::read_table [file join $spec thd tt wave.txt]]
    set samples [measure::sample [measure::timebase $table] [measure::column $table iout] \
        6.2882e-4 $period 128]
    set rows {}
    for {set bin 1} {$bin < 64} {incr bin} {
        set level [expr {[measure::amplitude $samples $bin] / 5e-6}]
        lappend rows [list [expr {$bin * $fs / 128.0}] [expr {$level > 1e-9 ? 20.0 * log10($level) : -180.0}]]
    }
    data [file join $work thd_tt.txt] $rows
    plot [join [list \
        "set output '[file join $out thd_spectrum.png]'" \
        "set grid" "set xrange \[0:128000\]" "set yrange \[-120:0\]" \
        "set xlabel 'frequency (Hz)'" "set ylabel 'output (dBFS)'" "unset key" \
        "plot '[file join $work thd_tt.txt]' using 1:(-120):(0):(\$2 + 120) with vectors nohead lw 2"] \n]

    # offset before and after trim over the seeds, from the cal bench's rows
    set before {}
    set after {}
    set channel [open [file join $spec values.csv]]
    gets $channel header
    while {[gets $channel line] >= 0} {
        lassign [split $line ,] row where value
        if {![regexp {^(\S+) sample (\d+)$} $where -> corner sample]} continue
        if {$row eq "offset_untrimmed"} {
            lappend before [list $corner $sample [measure::real $value "offset before trim"]]
        } elseif {$row eq "offset_trimmed"} {
            lappend after [list $corner $sample [measure::real $value "offset after trim"]]
        }
    }
    close $channel
    if {[llength $before] != 60 || [llength $after] != 60} {
        error "the cal rows hold [llength $before] and [llength $after] of 60 seeds"
    }
    set curves {}
    set offset 0
    foreach corner $corners {
        foreach name {before after} {
            set rows {}
            foreach entry [set $name] {
                lassign $entry c sample value
                if {$c eq $corner} {
                    lappend rows [list [expr {$sample + $offset}] $value]
                }
            }
            data [file join $work cal_${name}_$corner.txt] $rows
            lappend curves "'[file join $work cal_${name}_$corner.txt]' with points title '$corner $name'"
        }
        incr offset 21
    }
    plot [join [list \
        "set output '[file join $out cal_offset.png]'" \
        "set grid" "set xrange \[0:63\]" \
        "set xlabel 'seed (tt 1-20, ss_cold 22-41, ff_hot 43-62)'" \
        "set ylabel 'output offset (% of full scale)'" \
        "set arrow from 0,2 to 63,2 nohead dt 2" "set arrow from 0,-2 to 63,-2 nohead dt 2" \
        "plot [join $curves ", "]"] \n]
}
