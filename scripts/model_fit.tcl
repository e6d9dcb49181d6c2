# Model parameters from block runs

source [file join [file dirname [info script]] loop_margin.tcl]

namespace eval model_fit {}

proc model_fit::degrees {radians} { expr {$radians * 180.0 / acos(-1)} }
proc model_fit::radians {degrees} { expr {$degrees * acos(-1) / 180.0} }

# Return frequencies, magnitudes and unwrapped phases of the complex column pair
proc model_fit::response {path real imag} {
    set table [wave::read $path]
    set frequencies [lindex [dict values $table] 0]
    set magnitudes {}
    set phases {}
    set previous ""
    set turns 0
    foreach re [wave::column $table $real $path] im [wave::column $table $imag $path] {
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [degrees [expr {atan2($im, $re)}]]
        if {$previous ne ""} {
            while {$phase + 360 * $turns - $previous > 180} { incr turns -1 }
            while {$phase + 360 * $turns - $previous < -180} { incr turns }
        }
        set previous [expr {$phase + 360 * $turns}]
        lappend phases $previous
    }
    if {[lindex $magnitudes 0] == 0} { error "$path: no response at the first frequency" }
    list $frequencies $magnitudes $phases
}

# Return the log-interpolated frequency where values first fall through level
proc model_fit::falls_through {frequencies values level what} {
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set p0 [expr {[lindex $values $k-1] - $level}]
        set p1 [expr {[lindex $values $k] - $level}]
        if {$p0 > 0 && $p1 <= 0} {
            set f0 [lindex $frequencies $k-1]
            set f1 [lindex $frequencies $k]
            set share [expr {$p0 / ($p0 - $p1)}]
            return [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        }
    }
    error "$what never falls through [format %g $level]"
}

# Return the magnitude at frequency, interpolated on log scales
proc model_fit::magnitude_at {frequencies magnitudes frequency} {
    set last [expr {[llength $frequencies] - 1}]
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies $last]} {
        error "[format %g $frequency] Hz lies outside the sweep"
    }
    for {set k 1} {$k <= $last} {incr k} {
        set f1 [lindex $frequencies $k]
        if {$f1 >= $frequency} {
            set f0 [lindex $frequencies $k-1]
            set m0 [lindex $magnitudes $k-1]
            set m1 [lindex $magnitudes $k]
            set share [expr {log($frequency / $f0) / log($f1 / $f0)}]
            return [expr {exp(log($m0) + $share * (log($m1) - log($m0)))}]
        }
    }
}

# Fit the loop as two poles that keep its DC gain, crossover and margin
# The dominant pole is read where the phase passes -45 deg, then set so that
# the two-pole loop crosses 1 where the measured one does.
proc model_fit::loop {dir} {
    lassign [loop::gain blocks "" $dir] frequencies magnitudes phases
    lassign [loop::margin loop $frequencies $magnitudes $phases] margin crossover
    set pole1 [falls_through $frequencies $phases -45 "loop gain phase (deg)"]
    set first [lindex $frequencies 0]
    set dc [expr {[lindex $magnitudes 0] * hypot(1.0, $first / $pole1)}]

    for {set pass 0} {$pass < 4} {incr pass} {
        set rest [expr {180.0 - $margin - [degrees [expr {atan($crossover / $pole1)}]]}]
        if {$rest <= 0 || $rest >= 90} {
            error "loop gain: a margin of [format %.1f $margin] deg fits no two-pole loop"
        }
        set pole2 [expr {$crossover / tan([radians $rest])}]
        set pole1 [expr {$crossover / sqrt(($dc / hypot(1.0, $crossover / $pole2))**2 - 1.0)}]
    }

    # First stage's own gain, below the dominant pole
    set path [file join $dir blocks_v.txt]
    lassign [response $path stage_r stage_i] - stage_magnitudes
    set stage [expr {[lindex $stage_magnitudes 0] * hypot(1.0, $first / $pole1)}]
    dict create loop_gain $dc pole1_hz $pole1 pole2_hz $pole2 crossover_hz $crossover \
        margin_deg $margin stage_gain $stage
}

# Return the frequency where magnitudes first fall 3 dB below the first,
# interpolated on log frequency and log magnitude
proc model_fit::fall_3db {frequencies magnitudes what} {
    set decibels [lmap m $magnitudes {expr {20.0 * log10($m)}}]
    falls_through $frequencies $decibels [expr {[lindex $decibels 0] - 20.0 * log10(sqrt(2.0))}] "$what (dB)"
}

# Complex helpers on {re im} pairs
proc model_fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc model_fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# Fit the filter's third pole and its feedthrough above the corner
# The measured response is taken as the biquad behind one more pole (the OTA
# mirrors), plus a high-passed share of AOUT (the OTA inputs' capacitance).
# The pole and the high-pass corner are searched on a log grid, then a finer
# one, and the feedthrough gain is the least-squares fit at each point.
proc model_fit::filter_extra {frequencies reals imags gain corner quality} {
    set pi [expr {acos(-1)}]
    set points {}
    foreach f $frequencies re $reals im $imags {
        if {$f < 2.0 * $corner || $f > 100e3} { continue }
        set x [expr {$f / $corner}]
        set biquad [cdiv [list $gain 0.0] [list [expr {1.0 - $x * $x}] [expr {$x / $quality}]]]
        lappend points [list $f $biquad [list $re $im]]
    }
    if {[llength $points] < 8} { error "filter: too few points above the corner to fit" }

    # Search a coarse grid, then a fine one around its best point
    set best ""
    set centre_pole [expr {log10(30e3)}]
    set centre_high [expr {log10(30e3)}]
    foreach {span count} {1.5 31 0.1 21} {
        set from_pole $centre_pole
        set from_high $centre_high
        for {set i 0} {$i < $count} {incr i} {
            set pole [expr {10 ** ($from_pole - $span + 2.0 * $span * $i / ($count - 1))}]
            for {set j 0} {$j < $count} {incr j} {
                set high [expr {10 ** ($from_high - $span + 2.0 * $span * $j / ($count - 1))}]
                set fit [filter_try $points $pole $high]
                if {$best eq "" || [lindex $fit 0] < [lindex $best 0]} {
                    set best [list [lindex $fit 0] $pole $high [lindex $fit 1] $i $j]
                }
            }
        }
        if {$span > 1} {
            foreach index [lrange $best 4 5] {
                if {$index == 0 || $index == $count - 1} {
                    error "filter: the third pole or the feedthrough corner lies at the edge of the search"
                }
            }
        }
        set centre_pole [expr {log10([lindex $best 1])}]
        set centre_high [expr {log10([lindex $best 2])}]
    }
    lassign $best error pole high feed
    dict create pole_hz $pole high_hz $high feed $feed error $error
}

# Return {error feed} of one pole and high-pass corner
proc model_fit::filter_try {points pole high} {
    set shapes {}
    set rests {}
    set numerator 0.0
    set denominator 0.0
    foreach point $points {
        lassign $point f biquad measured
        set shaped [cdiv $biquad [list 1.0 [expr {$f / $pole}]]]
        set pass [cdiv [list 0.0 [expr {$f / $high}]] [list 1.0 [expr {$f / $high}]]]
        set rest [list [expr {[lindex $measured 0] - [lindex $shaped 0]}] [expr {[lindex $measured 1] - [lindex $shaped 1]}]]
        set numerator [expr {$numerator + [lindex $pass 0] * [lindex $rest 0] + [lindex $pass 1] * [lindex $rest 1]}]
        set denominator [expr {$denominator + [lindex $pass 0] ** 2 + [lindex $pass 1] ** 2}]
        lappend shapes [list $shaped $pass $measured]
    }
    set feed [expr {$numerator / $denominator}]
    set error 0.0
    foreach shape $shapes {
        lassign $shape shaped pass measured
        set model [list [expr {[lindex $shaped 0] + $feed * [lindex $pass 0]}] [expr {[lindex $shaped 1] + $feed * [lindex $pass 1]}]]
        set ratio [cdiv $model $measured]
        set magnitude [expr {hypot([lindex $ratio 0], [lindex $ratio 1])}]
        if {$magnitude <= 0} { return [list 1e300 $feed] }
        set error [expr {$error + log($magnitude) ** 2 + atan2([lindex $ratio 1], [lindex $ratio 0]) ** 2}]
    }
    list $error $feed
}

# Return feedback factor, closed-loop gain and bandwidth, and the filter's
# DC gain, corner and Q, from one closed-loop sweep
proc model_fit::closed {path} {
    lassign [response $path beta_r beta_i] - betas
    lassign [response $path amp_r amp_i] frequencies gains
    set gain [lindex $gains 0]
    set bandwidth [fall_3db $frequencies $gains "$path closed loop"]

    lassign [response $path filter_r filter_i] - filter_magnitudes filter_phases
    set dc [lindex $filter_magnitudes 0]
    if {abs([lindex $filter_phases 0]) > 5} {
        error "$path: the filter's phase at the first frequency is [format %.1f [lindex $filter_phases 0]] deg"
    }
    # Take the corner where the biquad's own phase is -90 deg, then refit the
    # third pole behind it, three times over
    set table [wave::read $path]
    set pole 1e12
    for {set pass 0} {$pass < 3} {incr pass} {
        set own {}
        foreach f $frequencies phase $filter_phases {
            lappend own [expr {$phase + [degrees [expr {atan($f / $pole)}]]}]
        }
        set corner [falls_through $frequencies $own -90 "$path filter phase (deg)"]
        set quality [expr {[magnitude_at $frequencies $filter_magnitudes $corner] * hypot(1.0, $corner / $pole) / $dc}]
        set extra [filter_extra $frequencies [dict get $table filter_r] [dict get $table filter_i] $dc $corner $quality]
        set pole [dict get $extra pole_hz]
    }
    dict create beta [lindex $betas 0] closed_gain $gain closed_bandwidth_hz $bandwidth \
        filter_gain $dc filter_corner_hz $corner filter_q $quality \
        filter_3db_hz [fall_3db $frequencies $filter_magnitudes "$path filter"] \
        filter_pole_hz [dict get $extra pole_hz] filter_high_hz [dict get $extra high_hz] \
        filter_feed [dict get $extra feed]
}

# Read the "name = value" and "op_N ..." lines that the block deck printed
proc model_fit::log_values {path} {
    if {![file readable $path]} { error "block log $path is missing" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(pair_gain_[01]) = (\S+)$} $line - name value]} {
            dict set values $name [wave::number $value]
        } elseif {[regexp {^(op_[01])((?: \S+ \S+)+)$} $line - name fields]} {
            foreach {key value} $fields { dict set values ${name}_$key [wave::number $value] }
        } elseif {[regexp {^(fsel_[01]) (\S+)$} $line - name value]} {
            dict set values $name [wave::number $value]
        }
    }
    foreach name {pair_gain_0 pair_gain_1 op_0_ref op_0_vdd op_0_aout_mv op_1_aout_mv
                  op_0_filter_mv op_1_filter_mv op_0_ci1 op_1_ci1 fsel_0 fsel_1} {
        if {![dict exists $values $name]} { error "$path: no value of $name" }
    }
    return $values
}

# Fail unless a model's held AOUT (V) is the block run's
# The model run held in Icarus reproduces the block run to rounding. The
# tolerance of 1 uV plus 0.1 % of the larger held value is 0.1 uV at the input,
# and a swap of the two phases or a wrong split between the offsets moves AOUT
# by far more.
proc model_fit::check_held {what phase model high low} {
    set measured [expr {$phase ? $high : $low}]
    set tolerance [expr {1e-6 + 1e-3 * max(abs($high), abs($low))}]
    if {abs($model - $measured) > $tolerance} {
        error [format "%s held with CHOP %s gives %+.4f mV at AOUT, the block run %+.4f mV (%+.4f mV with CHOP %s)" \
            $what [expr {$phase ? "high" : "low"}] [expr {$model * 1e3}] [expr {$measured * 1e3}] \
            [expr {($phase ? $low : $high) * 1e3}] [expr {$phase ? "low" : "high"}]]
    }
}

# Turn the block figures into the model's parameters
# Each held phase gives aout = G (pair_gain_N / G * vos_pair + vos_out), where
# the pair's offset sits at the test source's gate and so shares its transfer.
proc model_fit::parameters {dir} {
    set loop [loop $dir]
    set ecg [closed [file join $dir blocks_closed_0.txt]]
    set emg [closed [file join $dir blocks_closed_1.txt]]
    set log [log_values [file join $dir blocks.log]]

    set vdd [dict get $log op_0_vdd]
    foreach {name expected} {op_0_ci1 0 op_1_ci1 1 fsel_0 0 fsel_1 1} {
        if {abs([dict get $log $name] - $expected * $vdd) > 0.1 * $vdd} {
            error "block run: $name is [format %.3f [dict get $log $name]] V, not [expr {$expected * $vdd}] V"
        }
    }
    set pair0 [dict get $log pair_gain_0]
    set pair1 [dict get $log pair_gain_1]
    if {$pair0 * $pair1 >= 0} {
        error "block run: the pair's transfer does not change sign with the phase ($pair0, $pair1)"
    }

    set beta [dict get $ecg beta]
    set open [expr {[dict get $loop loop_gain] / $beta}]
    set stage [dict get $loop stage_gain]
    set pair [expr {$open / (1.0 + $open * $beta)}]
    set high [expr {[dict get $log op_1_aout_mv] * 1e-3}]
    set low [expr {[dict get $log op_0_aout_mv] * 1e-3}]
    set sign [expr {$pair1 > 0 ? 1 : -1}]

    set parameters [dict create \
        STAGE_GAIN $stage \
        OUTPUT_GAIN [expr {$open / $stage}] \
        POLE1_HZ [dict get $loop pole1_hz] \
        POLE2_HZ [dict get $loop pole2_hz] \
        BETA $beta \
        PAIR_SIGN $sign \
        VOS_PAIR [expr {$sign * ($high - $low) / (2.0 * $pair)}] \
        VOS_OUT [expr {($high + $low) / (2.0 * $pair)}] \
        REF_RATIO [expr {[dict get $log op_0_ref] / $vdd}] \
        FILTER_GAIN_0 [dict get $ecg filter_gain] \
        FILTER_HZ_0 [dict get $ecg filter_corner_hz] \
        FILTER_Q_0 [dict get $ecg filter_q] \
        FILTER_GAIN_1 [dict get $emg filter_gain] \
        FILTER_HZ_1 [dict get $emg filter_corner_hz] \
        FILTER_Q_1 [dict get $emg filter_q] \
        FILTER_POLE_HZ_0 [dict get $ecg filter_pole_hz] \
        FILTER_POLE_HZ_1 [dict get $emg filter_pole_hz] \
        FEED_HZ_0 [dict get $ecg filter_high_hz] \
        FEED_HZ_1 [dict get $emg filter_high_hz] \
        FEED_0 [dict get $ecg filter_feed] \
        FEED_1 [dict get $emg filter_feed] \
        FILTER_OFFSET [expr {0.5e-3 * ([dict get $log op_0_filter_mv] + [dict get $log op_1_filter_mv])}] \
        check_pair_gain [expr {0.5 * (abs($pair0) + abs($pair1))}] \
        check_model_pair_gain $pair \
        check_crossover_hz [dict get $loop crossover_hz] \
        check_margin_deg [dict get $loop margin_deg] \
        check_closed_gain [dict get $ecg closed_gain] \
        check_closed_bandwidth_hz [dict get $ecg closed_bandwidth_hz] \
        check_filter_3db_hz_0 [dict get $ecg filter_3db_hz] \
        check_filter_3db_hz_1 [dict get $emg filter_3db_hz] \
        check_aout_mv_0 [expr {$low * 1e3}] \
        check_aout_mv_1 [expr {$high * 1e3}]]
    return $parameters
}

# Print the parameters of one folder of block results
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/model_fit.tcl FOLDER"
        exit 2
    }
    if {[catch {model_fit::parameters [lindex $argv 0]} parameters]} {
        puts stderr "model_fit: $parameters"
        exit 1
    }
    dict for {name value} $parameters { puts [format "%s = %.6g" $name $value] }
}
