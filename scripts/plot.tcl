source [file join [file dirname [info script]] measure.tcl]

measure::run {
    lassign $argv wave png title column period first count
    if {$png eq "" || $title eq ""} {
        error "usage: plot.tcl WAVE OUT.png TITLE \[column period first count\]"
    }
    if {$column eq ""} { set column iout }
    if {$period eq ""} { set period 3.90625e-6 }
    if {$first eq ""} { set first 6.2882e-4 }
    if {$count eq ""} { set count 128 }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }

    set table [measure::read_table $wave]
    set samples [measure::sample [measure::timebase $table] [measure::column $table $column] \
        $first $period $count]

    set data [file tempfile data_name]
    set k 0
    foreach value $samples {
        puts $data "[expr {($first + $k * $period) * 1e3}] [expr {$value * 1e6}]"
        incr k
    }
    close $data

    set script [join [list \
        "set terminal pngcairo size 640,320 font ',9'" \
        "set output '$png'" \
        "set title '$title'" \
        "set xlabel 'time (ms)'" \
        "set ylabel '$column (uA)'" \
        "set grid" \
        "plot '$data_name' using 1:2 with linespoints pointtype 7 pointsize 0.4 notitle"] "\n"]
    exec gnuplot << $script
    file delete $data_name
}
