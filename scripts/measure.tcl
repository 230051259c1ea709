namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# command line

proc measure::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}

proc measure::arguments {words required {defaults {}} {repeatable {}}} {
    set given $defaults
    foreach name $repeatable {
        dict set given $name {}
    }
    set seen {}
    foreach word $words {
        if {![regexp {^(\w+)=(.*)$} $word -> key value]} {
            error "malformed argument \"$word\""
        }
        if {$key in $repeatable} {
            dict lappend given $key $value
            continue
        }
        if {$key ni $required && ![dict exists $defaults $key]} {
            error "unknown argument \"$key\""
        }
        if {$key in $seen} {
            error "argument \"$key\" given twice"
        }
        lappend seen $key
        dict set given $key $value
    }
    foreach name $required {
        if {![dict exists $given $name]} {
            error "missing argument \"$name\""
        }
    }
    return $given
}

proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value)) < Inf}} bounded]} {
        return 0
    }
    return $bounded
}

proc measure::real {value name} {
    if {![finite $value]} {
        error "$name is not a finite number: \"$value\""
    }
    expr {double($value)}
}

proc measure::positive {value name} {
    set value [real $value $name]
    if {$value <= 0} {
        error "$name must be positive: $value"
    }
    return $value
}

proc measure::whole {value name {minimum 1}} {
    if {![regexp {^\+?[0-9]+$} $value] || [scan $value %d] < $minimum} {
        error "$name must be an integer of at least $minimum: \"$value\""
    }
    scan $value %d
}

proc measure::report {figures} {
    foreach {name value} $figures {
        if {![finite $value]} {
            error "$name is not finite: $value"
        }
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# waveform files

proc measure::locate {name} {
    if {[file pathtype $name] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}

proc measure::read_table {name} {
    set path [locate $name]
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0 || [string is double -strict [lindex $names 0]]} {
        error "$path has no header of column names"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path repeats a column name"
    }
    set width [llength $names]

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }

        # refuse letters first, so that nan and inf never reach expr
        if {[regexp {[^-+.0-9eE \t\r]} $line]} {
            error "$path line $number does not parse"
        }
        if {[llength $line] != $width} {
            error "$path line $number has [llength $line] fields, not $width"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field] || abs($field) == Inf} {
                error "$path line $number does not parse"
            }
            lappend column($index) $field
            incr index
        }
    }
    if {![info exists column(0)]} {
        error "$path has no data rows"
    }

    set table [dict create path $path]
    set index 0
    foreach name $names {
        dict set table columns $name $column($index)
        incr index
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table columns $name]} {
        error "[dict get $table path] has no column \"$name\""
    }
    dict get $table columns $name
}

proc measure::timebase {table} {
    set times [column $table time]
    if {[llength $times] < 2} {
        error "[dict get $table path] needs at least two rows"
    }
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t <= $previous} {
            error "[dict get $table path] time does not increase at $t"
        }
        set previous $t
    }
    return $times
}

# sampling

proc measure::interpolate {times values t} {
    set start [lindex $times 0]
    set end [lindex $times end]

    # allow for rounding of first + k*period at the file ends, because a
    # bench may stop the transient exactly on its last sample
    set slack [expr {1e-9 * ($end - $start)}]
    if {$t < $start - $slack || $t > $end + $slack} {
        error "sample time $t lies outside the file's time range $start to $end"
    }
    set t [expr {min(max($t, $start), $end)}]

    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set y0 [lindex $values $low]
    set y1 [lindex $values $high]
    expr {$y0 + ($y1 - $y0) * double($t - $t0) / ($t1 - $t0)}
}

# one line "name = value" a figure, as ngspice prints a noise summary
proc measure::read_pairs {name required} {
    set path [locate $name]
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] || ![finite $value]} {
            error "$path line $number is not \"name = value\": \"$line\""
        }
        dict set values $key [expr {double($value)}]
    }
    if {![dict exists $values $required]} {
        error "$path has no $required"
    }
    return $values
}

# drain and current columns of a slow drain sweep of a replica device, its drain rising throughout
proc measure::replica {path} {
    set sweep [measure::read_table $path]
    set drains [measure::column $sweep drain]
    set currents [measure::column $sweep current]
    set previous -Inf
    foreach drain $drains {
        if {!($drain > $previous)} {
            error "[dict get $sweep path] drain does not increase at $drain"
        }
        set previous $drain
    }
    list $drains $currents
}

proc measure::sample {times values first period count} {
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [interpolate $times $values [expr {$first + $k * $period}]]
    }
    return $samples
}

# sequences

proc measure::increments {values} {
    set result {}
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        lappend result [expr {$next - $previous}]
    }
    return $result
}

proc measure::mean_gap {values others} {
    if {[llength $values] == 0 || [llength $values] != [llength $others]} {
        error "mean gap of [llength $values] and [llength $others] values"
    }
    set sum 0.0
    foreach value $values other $others {
        set sum [expr {$sum + $value - $other}]
    }
    expr {$sum / [llength $values]}
}

# rows of "code step response" into a dict of code and its samples in step order
proc measure::code_responses {path} {
    set table [read_table $path]
    set result {}
    foreach code [column $table code] step [column $table step] value [column $table response] {
        set whole [expr {round($code)}]
        if {$whole != $code || $whole < 0 || $whole > 31} {
            error "[dict get $table path] holds code $code, not one of 0 to 31"
        }
        set expected [expr {[dict exists $result $whole] ? [llength [dict get $result $whole]] : 0}]
        if {$step != $expected} {
            error "[dict get $table path] gives step $step of code $whole where step $expected is due"
        }
        dict lappend result $whole $value
    }
    return $result
}

# trim DAC output at each of the 32 codes; the bench records the code it applies, so every
# sample finds its own code
proc measure::dac_outputs {path first interval} {
    set table [read_table $path]
    set times [timebase $table]
    set currents [sample $times [column $table dac] $first $interval 32]
    set codes [sample $times [column $table code] $first $interval 32]
    foreach current $currents code $codes {
        set whole [expr {round($code)}]
        if {abs($code - $whole) > 0.01 || $whole < 0 || $whole > 31} {
            error "the code at a sample is $code, not one of 0 to 31"
        }
        if {[info exists output($whole)]} {
            error "code $whole is sampled twice"
        }
        set output($whole) $current
    }
    set result {}
    for {set code 0} {$code < 32} {incr code} {
        lappend result $output($code)
    }
    return $result
}

# spectrum

proc measure::dft {samples bin} {
    variable pi
    set size [llength $samples]
    if {$size == 0} {
        error "no samples for the transform"
    }
    set re 0.0
    set im 0.0
    set n 0
    foreach x $samples {
        set phase [expr {2.0 * $pi * (($bin * $n) % $size) / $size}]
        set re [expr {$re + $x * cos($phase)}]
        set im [expr {$im - $x * sin($phase)}]
        incr n
    }
    list $re $im
}

proc measure::magnitude {samples bin} {
    lassign [dft $samples $bin] re im
    expr {hypot($re, $im)}
}

proc measure::amplitude {samples bin} {
    set size [llength $samples]
    if {$bin < 1 || 2 * $bin >= $size} {
        error "bin $bin is outside 1 to [expr {($size - 1) / 2}] for $size samples"
    }
    expr {2.0 * [magnitude $samples $bin] / $size}
}

# gain of a sampled response at a frequency, its sum of h(n) exp(-j 2 pi f n / fs)
proc measure::response_gain {response f fs} {
    variable pi
    if {[llength $response] == 0} {
        error "no samples for the response"
    }
    if {!($f >= 0 && 2.0 * $f <= $fs)} {
        error "frequency $f is outside 0 to fs/2"
    }
    set re 0.0
    set im 0.0
    set n 0
    foreach h $response {
        set phase [expr {2.0 * $pi * $f * $n / $fs}]
        set re [expr {$re + $h * cos($phase)}]
        set im [expr {$im - $h * sin($phase)}]
        incr n
    }
    expr {hypot($re, $im)}
}

proc measure::db10 {ratio what} {
    if {!($ratio > 0) || ![finite $ratio]} {
        error "$what has no finite level in dB (ratio $ratio)"
    }
    expr {10.0 * log10($ratio)}
}

proc measure::db20 {ratio what} {
    if {!($ratio > 0) || ![finite $ratio]} {
        error "$what has no finite level in dB (ratio $ratio)"
    }
    expr {20.0 * log10($ratio)}
}

proc measure::thd_db {samples bin harmonics} {
    set size [llength $samples]
    if {$harmonics < 2 || 2 * $harmonics * $bin >= $size} {
        error "harmonics 2 to $harmonics of bin $bin do not fit below [expr {$size / 2}]"
    }
    set fundamental [amplitude $samples $bin]
    set power 0.0
    for {set h 2} {$h <= $harmonics} {incr h} {
        set power [expr {$power + [amplitude $samples [expr {$h * $bin}]] ** 2}]
    }
    db10 [expr {$power / $fundamental ** 2}] "harmonic distortion"
}

# pole fit

# least squares y = sum of c_j * x_j, refused where the regressors do not separate
proc measure::fit {ys columns complaint} {
    set size [llength $columns]
    for {set i 0} {$i < $size} {incr i} {
        if {[llength [lindex $columns $i]] != [llength $ys]} {
            error "regressor $i has [llength [lindex $columns $i]] values for [llength $ys] observations"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    for {set i 0} {$i < $size} {incr i} {
        set xi [lindex $columns $i]
        for {set j $i} {$j < $size} {incr j} {
            set sum 0.0
            foreach a $xi b [lindex $columns $j] {
                set sum [expr {$sum + $a * $b}]
            }
            set normal($i,$j) $sum
            set normal($j,$i) $sum
        }
        set sum 0.0
        foreach a $xi y $ys {
            set sum [expr {$sum + $a * $y}]
        }
        set normal($i,$size) $sum
        set diagonal($i) $normal($i,$i)
    }

    # gaussian elimination with partial pivoting; a pivot that falls far below its
    # own diagonal term means two regressors are nearly the same
    for {set k 0} {$k < $size} {incr k} {
        set best $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($normal($i,$k)) > abs($normal($best,$k))} {
                set best $i
            }
        }
        if {$best != $k} {
            for {set j 0} {$j <= $size} {incr j} {
                set swap $normal($k,$j)
                set normal($k,$j) $normal($best,$j)
                set normal($best,$j) $swap
            }
            set swap $diagonal($k)
            set diagonal($k) $diagonal($best)
            set diagonal($best) $swap
        }
        if {!(abs($normal($k,$k)) > 1e-12 * $diagonal($k))} {
            error $complaint
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$normal($i,$k) / $normal($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($k,$j)}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $normal($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $normal($i,$j) * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / $normal($i,$i)}]
    }
    return $result
}

proc measure::fit_two {ys x1s x2s complaint} {
    fit $ys [list $x1s $x2s] $complaint
}

proc measure::pole_fit {response} {
    if {[llength $response] < 5} {
        error "need at least 5 samples to fit a pole pair, got [llength $response]"
    }
    fit_two [lrange $response 2 end] [lrange $response 1 end-1] [lrange $response 0 end-2] \
        "the response does not determine a pole pair"
}

# the same with a constant term, for a single run whose output settles to an offset
proc measure::pole_fit_level {response} {
    if {[llength $response] < 6} {
        error "need at least 6 samples to fit a pole pair and a level, got [llength $response]"
    }
    fit [lrange $response 2 end] [list [lrange $response 1 end-1] [lrange $response 0 end-2] \
        [lrepeat [expr {[llength $response] - 2}] 1.0]] \
        "the response does not determine a pole pair and a level"
}

# an overdamped pair, where allowed, has the natural frequency sqrt(ln p1 ln p2) fs / 2 pi
proc measure::resonance {response fs {level 0} {overdamped 0}} {
    variable pi
    if {$level} {
        lassign [pole_fit_level $response] c1 c2
    } else {
        lassign [pole_fit $response] c1 c2
    }
    set discriminant [expr {$c1 * $c1 + 4.0 * $c2}]
    if {$discriminant >= 0 && $overdamped} {
        set root [expr {sqrt($discriminant)}]
        set low [expr {($c1 - $root) / 2.0}]
        set high [expr {($c1 + $root) / 2.0}]
        if {!($low > 0 && $high < 1)} {
            error "the fitted real poles $low and $high do not both lie between 0 and 1"
        }
        set w [expr {sqrt(log($low) * log($high))}]
        return [dict create f0 [expr {$w * $fs / (2.0 * $pi)}] q [expr {-$w / (log($low) + log($high))}]]
    }
    if {$discriminant >= 0} {
        error "the fitted poles are real (c1 $c1, c2 $c2)"
    }
    set radius [expr {sqrt(-$c2)}]
    if {$radius >= 1} {
        error "the fitted poles are unstable (radius $radius)"
    }
    set decay [expr {log($radius)}]
    set angle [expr {atan2(sqrt(-$discriminant), $c1)}]
    set w [expr {hypot($decay, $angle)}]
    dict create f0 [expr {$w * $fs / (2.0 * $pi)}] q [expr {$w / (-2.0 * $decay)}]
}

# noise transfer of the biquad

proc measure::check_loop {alpha q} {
    set leak [expr {1.0 / (1.0 + double($alpha) / $q)}]
    if {$alpha ** 2 >= 2.0 * (1.0 + $leak)} {
        error "the biquad is unstable with alpha $alpha and q $q"
    }
}

proc measure::noise_gain {alpha q point f fs} {
    variable pi
    set w [expr {2.0 * $pi * $f / $fs}]
    set leak [expr {1.0 / (1.0 + double($alpha) / $q)}]
    set c [expr {1.0 + $leak - $alpha ** 2}]
    set re [expr {cos(2.0 * $w) - $c * cos($w) + $leak}]
    set im [expr {sin(2.0 * $w) - $c * sin($w)}]
    switch -- $point {
        s1 {set numerator [expr {2.0 - 2.0 * cos($w)}]}
        s2 {set numerator [expr {$alpha ** 2}]}
        default {error "unknown injection point \"$point\""}
    }
    expr {$numerator / ($re * $re + $im * $im)}
}

proc measure::band_power {alpha q point fs low high {intervals 2000}} {
    if {!($low >= 0 && $low < $high && $high <= $fs / 2.0)} {
        error "band $low to $high Hz does not lie within 0 to [expr {$fs / 2.0}] Hz"
    }
    check_loop $alpha $q
    set step [expr {double($high - $low) / $intervals}]
    set sum 0.0
    for {set i 0} {$i <= $intervals} {incr i} {
        if {$i == 0 || $i == $intervals} {
            set weight 1.0
        } elseif {$i % 2} {
            set weight 4.0
        } else {
            set weight 2.0
        }
        set f [expr {$low + $i * $step}]
        set sum [expr {$sum + $weight * [noise_gain $alpha $q $point $f $fs]}]
    }
    expr {(2.0 / $fs) * $sum * $step / 3.0}
}
