# Waveform file reader
#
# Reads the table that ngspice's wrdata writes with wr_singlescale and
# wr_vecnames set: a header line of names, then one row of numbers a point.

namespace eval wave {}

# Return a dict of name -> list of values, time first
proc wave::read {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "$path: no header of vector names"
    }
    set table [dict create]
    foreach name $names { dict set table $name {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$path: line $row has [llength $words] fields, not [llength $names]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                error "$path: line $row: '$word' is not a number"
            }
            dict lappend table $name $word
        }
    }
    return $table
}

# Return one column, or fail naming what the file holds
proc wave::column {table name path} {
    if {![dict exists $table $name]} {
        error "$path has no vector $name (it has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# Return the window of whole periods that ends at the last point, and their count
# The window is a copy of the table that starts exactly at the window start,
# with its first row interpolated between the simulator's own points, so that
# no peak or edge is lost to a resampling grid.
proc wave::window {table period from} {
    set times [lindex [dict values $table] 0]
    set end [lindex $times end]
    set count [expr {int(floor(($end - $from) / $period + 1e-6))}]
    if {$count < 1} {
        error "no whole period of [format %g $period] s between [format %g $from] s and the end at [format %g $end] s"
    }
    set start [expr {$end - $count * $period}]
    list [cut $table $start] $count
}

# Return the table from time start on, its first row interpolated
proc wave::cut {table start} {
    set times [lindex [dict values $table] 0]
    set slack [expr {1e-9 * ([lindex $times end] - [lindex $times 0])}]
    if {$start < [lindex $times 0] - $slack} {
        error "the window start at [format %g $start] s lies before the first sample at [format %g [lindex $times 0]] s"
    }
    set index [lsearch -sorted -real -bisect $times $start]
    if {$index < 0} { set index 0 }
    set t0 [lindex $times $index]
    set window [dict create]
    if {abs($t0 - $start) <= $slack || $index + 1 >= [llength $times]} {
        dict for {name values} $table { dict set window $name [lrange $values $index end] }
        return $window
    }
    set t1 [lindex $times $index+1]
    set share [expr {($start - $t0) / ($t1 - $t0)}]
    dict for {name values} $table {
        set v0 [lindex $values $index]
        set first [expr {$v0 + $share * ([lindex $values $index+1] - $v0)}]
        dict set window $name [linsert [lrange $values $index+1 end] 0 $first]
    }
    return $window
}

# Return the table up to time end, its last row interpolated
proc wave::until {table end} {
    set times [lindex [dict values $table] 0]
    set slack [expr {1e-9 * ([lindex $times end] - [lindex $times 0])}]
    set index [lsearch -sorted -real -bisect $times $end]
    if {$index < 0} { error "the window end at [format %g $end] s lies before the first sample" }
    set window [dict create]
    if {abs([lindex $times $index] - $end) <= $slack || $index + 1 >= [llength $times]} {
        dict for {name values} $table { dict set window $name [lrange $values 0 $index] }
        return $window
    }
    set t0 [lindex $times $index]
    set share [expr {($end - $t0) / ([lindex $times $index+1] - $t0)}]
    dict for {name values} $table {
        set v0 [lindex $values $index]
        dict set window $name [concat [lrange $values 0 $index] [expr {$v0 + $share * ([lindex $values $index+1] - $v0)}]]
    }
    return $window
}

# Return the index of the sample nearest to time, or fail if none lies within slack
proc wave::nearest {times time slack what} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} { set index 0 }
    if {$index + 1 < [llength $times] && [lindex $times $index+1] - $time < $time - [lindex $times $index]} {
        incr index
    }
    if {abs([lindex $times $index] - $time) > $slack} {
        error "no sample near $what [format %g $time] s: linearize the waveform first"
    }
    return $index
}

# Read "name:vector:scale[:reference]" into a list of four
proc wave::figure_spec {text} {
    set parts [split $text :]
    if {[llength $parts] < 3 || [llength $parts] > 4 || ![string is double -strict [lindex $parts 2]]
        || ([llength $parts] == 4 && [lindex $parts 3] eq "")} {
        error "figure '$text' is not name:vector:scale\[:reference\]"
    }
    lassign $parts name vector scale reference
    list $name $vector $scale $reference
}

# Read "vector:expected:share" for a check of an injected source
proc wave::source_spec {text} {
    set parts [split $text :]
    if {[llength $parts] != 3} { error "source check '$text' is not vector:expected:share" }
    lassign $parts vector expected share
    set expected [number $expected]
    set share [number $share]
    if {$expected == 0 || $share <= 0} { error "source check '$text' needs a non-zero value and a positive share" }
    list $vector $expected $share
}

# Fail unless a source's measured value lies within share of its intended value
proc wave::check_source {spec value path} {
    lassign $spec vector expected share
    if {abs($value - $expected) > $share * abs($expected)} {
        error [format "%s reads %.4g mV, not %.4g mV within %.3g %%: the injected source is not there as intended" \
            $vector [expr {$value * 1e3}] [expr {$expected * 1e3}] [expr {$share * 100}]]
    }
    puts [format "note: %s reads %.5g mV (intended %.4g mV)" $vector [expr {$value * 1e3}] [expr {$expected * 1e3}]]
}

# Read "vector:swing" for a check that a chop phase toggled
proc wave::phase_spec {text} {
    set parts [split $text :]
    if {[llength $parts] != 2} { error "phase check '$text' is not vector:swing" }
    lassign $parts vector swing
    list $vector [number $swing]
}

# Fail unless a phase line toggles twice in each of count whole periods
# A boundary may split one edge, so one edge more or less is accepted.
proc wave::check_phase {spec window count path} {
    lassign $spec vector swing
    set values [column $window $vector $path]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < $swing} {
        error [format "%s swings by %.3g V in the window, less than %.3g V: the chop phases did not toggle" \
            $vector [expr {$high - $low}] $swing]
    }
    set level [expr {0.5 * ($high + $low)}]
    set edges 0
    set above [expr {[lindex $values 0] > $level}]
    foreach value [lrange $values 1 end] {
        set now [expr {$value > $level}]
        if {$now != $above} { incr edges }
        set above $now
    }
    if {abs($edges - 2 * $count) > 1} {
        error "$vector has $edges edges in $count chop periods, not [expr {2 * $count}]: the chop phases did not toggle at the chop clock"
    }
    puts "note: $vector has $edges edges in $count chop periods"
}

# Read "vector:clock:delay:tolerance" for a check of each phase edge against its clock edge
proc wave::edges_spec {text} {
    set parts [split $text :]
    if {[llength $parts] != 4} { error "edge check '$text' is not vector:clock:delay:tolerance" }
    lassign $parts vector clock delay tolerance
    set delay [number $delay]
    set tolerance [number $tolerance]
    if {$delay < 0 || $tolerance <= 0} { error "edge check '$text' needs a delay of at least 0 and a positive tolerance" }
    list $vector $clock $delay $tolerance
}

# Return the times at which values cross the middle of their span, each with
# the spacing of the two samples around it
proc wave::crossings {times values} {
    set level [expr {0.5 * ([tcl::mathfunc::max {*}$values] + [tcl::mathfunc::min {*}$values])}]
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($v0 > $level) != ($v1 > $level)} {
            lappend found [list [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] [expr {$t1 - $t0}]]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Fail unless every phase edge in the window lies delay +- tolerance after a
# clock edge, and every clock edge has its phase edge
# A clock edge whose samples lie further apart than the tolerance was stepped
# over by the simulator, and fails too. Edges whose partner would fall outside
# the window are left out at either end.
proc wave::check_edges {spec window path} {
    lassign $spec vector clock delay tolerance
    set times [lindex [dict values $window] 0]
    set start [lindex $times 0]
    set end [lindex $times end]
    set clock_edges [crossings $times [column $window $clock $path]]
    set phase_edges [crossings $times [column $window $vector $path]]
    if {[llength $clock_edges] < 2} { error "$clock makes [llength $clock_edges] edges in the window: no clock to check $vector against" }
    foreach edge $clock_edges {
        lassign $edge time spacing
        if {$spacing > $tolerance} {
            error [format "the %s edge at %.9g s lies between samples %.3g ns apart: the simulator stepped over it" \
                $clock $time [expr {$spacing * 1e9}]]
        }
    }
    set clock_times [lmap edge $clock_edges { lindex $edge 0 }]
    set phase_times [lmap edge $phase_edges { lindex $edge 0 }]

    # each phase edge against the clock edge before it
    set shortest Inf
    set longest -Inf
    set checked 0
    foreach time $phase_times {
        if {$time - $delay - $tolerance < $start} continue
        set index [lsearch -sorted -real -bisect $clock_times $time]
        set late [expr {$index < 0 ? Inf : $time - [lindex $clock_times $index]}]
        if {abs($late - $delay) > $tolerance} {
            error [format "the %s edge at %.9g s is %.4g ns after its %s edge, not %.4g ns within %.4g ns: a chop edge came late" \
                $vector $time [expr {$late * 1e9}] $clock [expr {$delay * 1e9}] [expr {$tolerance * 1e9}]]
        }
        set shortest [expr {min($shortest, $late)}]
        set longest [expr {max($longest, $late)}]
        incr checked
    }

    # each clock edge against the phase edge after it
    foreach time $clock_times {
        if {$time + $delay + $tolerance > $end} continue
        set index [lsearch -sorted -real -bisect $phase_times [expr {$time + $delay + $tolerance}]]
        set late [expr {$index < 0 ? Inf : [lindex $phase_times $index] - $time}]
        if {abs($late - $delay) > $tolerance} {
            error [format "the %s edge at %.9g s has no %s edge %.4g ns after it within %.4g ns: a chop edge is missing" \
                $clock $time $vector [expr {$delay * 1e9}] [expr {$tolerance * 1e9}]]
        }
    }
    if {$checked == 0} { error "$vector makes no edge in the window" }
    puts [format "note: %s has %d edges in the window, each %.4g to %.4g ns after its %s edge" \
        $vector $checked [expr {$shortest * 1e9}] [expr {$longest * 1e9}] $clock]
}

# Read "vector:low:high" for a bias that must hold at both ends of the run
proc wave::bias_spec {text} {
    set parts [split $text :]
    if {[llength $parts] != 3} { error "bias check '$text' is not vector:low:high" }
    lassign $parts vector low high
    set low [number $low]
    set high [number $high]
    if {$low >= $high} { error "bias check '$text' needs low under high" }
    list $vector $low $high
}

# Fail unless a bias lies inside its range at t = 0 and at the last sample
proc wave::check_bias {spec table path} {
    lassign $spec vector low high
    set times [lindex [dict values $table] 0]
    set values [column $table $vector $path]
    foreach index {0 end} what {"t = 0" "the end"} {
        set value [lindex $values $index]
        if {$value < $low || $value > $high} {
            error [format "%s is %.4g V at %s, outside %.4g to %.4g V: the block is not biased" \
                $vector $value $what $low $high]
        }
    }
    puts [format "note: %s is %.4g V at t = 0 and %.4g V at %.6g s" $vector [lindex $values 0] [lindex $values end] [lindex $times end]]
}

# Read "vector:reference:tolerance" for a mean that must follow another
proc wave::follow_spec {text} {
    set parts [split $text :]
    if {[llength $parts] != 3} { error "follow check '$text' is not vector:reference:tolerance" }
    lassign $parts vector reference tolerance
    set tolerance [number $tolerance]
    if {$tolerance <= 0} { error "follow check '$text' needs a positive tolerance" }
    list $vector $reference $tolerance
}

# Return the trapezoid mean of values over all their samples
proc wave::mean {times values} {
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
    }
    expr {$area / ([lindex $times end] - [lindex $times 0])}
}

# Fail unless the mean of vector over the window's whole chop periods lies
# within tolerance of the reference's mean over the same periods
# A filter of unity gain at DC, once alive, holds its output's mean on its
# input's, while a dead one stays where the operating point left it.
proc wave::check_follow {spec window path} {
    lassign $spec vector reference tolerance
    set times [lindex [dict values $window] 0]
    set mean [mean $times [column $window $vector $path]]
    set base [mean $times [column $window $reference $path]]
    if {abs($mean - $base) > $tolerance} {
        error [format "%s's mean over the window is %.4g mV, %s's %.4g mV, more than %.4g mV apart: the block does not follow its input" \
            $vector [expr {$mean * 1e3}] $reference [expr {$base * 1e3}] [expr {$tolerance * 1e3}]]
    }
    puts [format "note: %s's mean over the window is %.4g mV, %s's %.4g mV" \
        $vector [expr {$mean * 1e3}] $reference [expr {$base * 1e3}]]
}

# Read a time such as 250u or 1e-3
proc wave::seconds {text} {
    set units {m 1e-3 u 1e-6 n 1e-9}
    if {[regexp {^([-+0-9.eE]+)([mun]?)$} $text -> number unit] && [string is double -strict $number]} {
        return [expr {$number * ($unit eq "" ? 1.0 : [dict get $units $unit])}]
    }
    error "'$text' is not a time"
}

# Pick a value by the bench's mode, from "value" or "value0,value1"
proc wave::by_mode {text} {
    set values [split $text ,]
    if {[llength $values] == 1} { return [lindex $values 0] }
    if {![info exists ::env(SIGNOFF_MODE)]} {
        error "'$text' depends on the mode, and SIGNOFF_MODE is not set"
    }
    set mode $::env(SIGNOFF_MODE)
    if {[string is double -strict $mode] && $mode == round($mode)} {
        set mode [expr {int(round($mode))}]
    }
    if {![string is integer -strict $mode] || $mode < 0 || $mode >= [llength $values]} {
        error "mode $mode has no value in '$text'"
    }
    return [lindex $values $mode]
}

# Read "vector:expected:tolerance" for a start check
proc wave::start_spec {text} {
    set parts [split $text :]
    if {[llength $parts] != 3} { error "start check '$text' is not vector:expected:tolerance" }
    lassign $parts vector expected tolerance
    list $vector [number $expected] [number $tolerance]
}

# Read "vector:limit[:frequency[:period]]" for a drift check
proc wave::drift_spec {text} {
    set parts [split $text :]
    if {[llength $parts] < 2 || [llength $parts] > 4} {
        error "drift check '$text' is not vector:limit\[:frequency\[:period\]\]"
    }
    lassign $parts vector limit frequency period
    if {$frequency eq ""} { set frequency 0 }
    if {$period eq ""} { set period 0 }
    list $vector [number $limit] [number [by_mode $frequency]] [number [by_mode $period]]
}

# Read a number with an optional m, u or n suffix
proc wave::number {text} {
    if {[catch {seconds $text} value]} { error "'$text' is not a number" }
    return $value
}

# Return the means of values over whole periods from sample index on, as
# lists of period centres and means
# Period boundaries fall at whole periods from the first sample, between the
# simulator's points where they will, and the trapezoid is split there.
proc wave::period_means {times values index period} {
    set start [lindex $times $index]
    set count [expr {int(floor(([lindex $times end] - $start) / $period + 1e-6))}]
    set centres {}
    set means {}
    set area 0.0
    set k 1
    set boundary [expr {$start + $period}]
    set last [expr {[llength $times] - 1}]
    for {set i $index} {$i < $last && $k <= $count} {incr i} {
        set t0 [lindex $times $i]
        set t1 [lindex $times $i+1]
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        while {$k <= $count && ($t1 >= $boundary || ($k == $count && $i + 1 == $last))} {
            set tb [expr {min($boundary, $t1)}]
            set vb [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($tb - $t0) / ($t1 - $t0) : $v1}]
            set area [expr {$area + 0.5 * ($tb - $t0) * ($v0 + $vb)}]
            lappend centres [expr {$boundary - 0.5 * $period}]
            lappend means [expr {$area / $period}]
            set area 0.0
            set t0 $tb
            set v0 $vb
            incr k
            set boundary [expr {$start + $k * $period}]
        }
        if {$k <= $count} {
            set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
        }
    }
    list $centres $means
}

# Return the fitted straight-line change of values over samples index..end
# A tone at frequency (none for 0), its harmonics up to the fifth and the mean
# are fitted with the line, so whole periods of a signal do not read as
# drift: over one period a lone harmonic k leans a line by 1.9/k of its
# amplitude. With a chop period the values are first averaged over whole chop
# periods, so the ripple does not read as drift either.
proc wave::drift {times values index frequency {period 0}} {
    set window [expr {[lindex $times end] - [lindex $times $index]}]
    if {$period > 0} {
        lassign [period_means $times $values $index $period] times values
        set index 0
        if {[llength $times] < 4} { error "fewer than four whole chop periods in the drift window" }
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set t0 [lindex $times $index]
    set span [expr {[lindex $times end] - $t0}]
    set harmonics [expr {$frequency > 0 ? 5 : 0}]
    set size [expr {2 + 2 * $harmonics}]
    for {set r 0} {$r < $size} {incr r} {
        for {set c 0} {$c <= $size} {incr c} { set a($r,$c) 0.0 }
    }

    # Accumulate the normal equations
    foreach t [lrange $times $index end] y [lrange $values $index end] {
        set x [expr {($t - $t0) / $span - 0.5}]
        set basis [list 1.0 $x]
        for {set k 1} {$k <= $harmonics} {incr k} {
            lappend basis [expr {cos($k * $omega * $t)}] [expr {sin($k * $omega * $t)}]
        }
        for {set r 0} {$r < $size} {incr r} {
            set br [lindex $basis $r]
            for {set c 0} {$c < $size} {incr c} {
                set a($r,$c) [expr {$a($r,$c) + $br * [lindex $basis $c]}]
            }
            set a($r,$size) [expr {$a($r,$size) + $br * $y}]
        }
    }

    # Solve by Gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            if {abs($a($r,$k)) > abs($a($pivot,$k))} { set pivot $r }
        }
        if {abs($a($pivot,$k)) < 1e-300} { error "the drift fit is singular: too few samples in the window" }
        for {set c 0} {$c <= $size} {incr c} {
            set swap $a($k,$c)
            set a($k,$c) $a($pivot,$c)
            set a($pivot,$c) $swap
        }
        for {set r 0} {$r < $size} {incr r} {
            if {$r == $k} continue
            set factor [expr {$a($r,$k) / $a($k,$k)}]
            for {set c $k} {$c <= $size} {incr c} {
                set a($r,$c) [expr {$a($r,$c) - $factor * $a($k,$c)}]
            }
        }
    }
    return [expr {$a(1,$size) / $a(1,1) * $window / $span}]
}

# Check the state at t = 0 and the drift over the window, or fail
proc wave::check_state {table path index options} {
    check_start $table $path $options
    check_drift $table $path $index $options
}

# Check the chop edges, the biases and the followed means, or fail
proc wave::check_window {table window path options} {
    foreach spec [dict get $options edges] { check_edges $spec $window $path }
    foreach spec [dict get $options biases] { check_bias $spec $table $path }
    foreach spec [dict get $options follows] { check_follow $spec $window $path }
}

# Check the state at t = 0, or fail
proc wave::check_start {table path options} {
    set times [lindex [dict values $table] 0]
    foreach spec [dict get $options starts] {
        lassign $spec vector expected tolerance
        if {abs([lindex $times 0]) > 1e-12} {
            error "$path does not start at t = 0, so its starting state is unknown"
        }
        set value [lindex [column $table $vector $path] 0]
        if {abs($value - $expected) > $tolerance} {
            error [format "%s is %.4g V at t = 0, not %.4g V within %.3g V: the run did not start from the intended operating point" \
                $vector $value $expected $tolerance]
        }
        puts [format "note: %s at t = 0 is %.4g mV (intended %.4g mV)" $vector [expr {$value * 1e3}] [expr {$expected * 1e3}]]
    }
}

# Check the drift over samples index..end, or fail
proc wave::check_drift {table path index options} {
    set times [lindex [dict values $table] 0]
    foreach spec [dict get $options drifts] {
        lassign $spec vector limit frequency period
        set change [drift $times [column $table $vector $path] $index $frequency $period]
        if {abs($change) > $limit} {
            error [format "%s drifts by %.4g mV across the window, more than %.4g mV: not settled" \
                $vector [expr {$change * 1e3}] [expr {$limit * 1e3}]]
        }
        puts [format "note: %s drifts by %.4g mV across the window" $vector [expr {$change * 1e3}]]
    }
}

# Parse -key value options against their defaults
proc wave::options {argv defaults} {
    set options $defaults
    set figures {}
    set starts {}
    set drifts {}
    set sources {}
    set phases {}
    set edges {}
    set biases {}
    set follows {}
    foreach {key value} $argv {
        if {$key eq "-figure"} {
            lappend figures [figure_spec $value]
        } elseif {$key eq "-source"} {
            lappend sources [source_spec $value]
        } elseif {$key eq "-phase"} {
            lappend phases [phase_spec $value]
        } elseif {$key eq "-edges"} {
            lappend edges [edges_spec $value]
        } elseif {$key eq "-bias"} {
            lappend biases [bias_spec $value]
        } elseif {$key eq "-follow"} {
            lappend follows [follow_spec $value]
        } elseif {$key eq "-start"} {
            lappend starts [start_spec $value]
        } elseif {$key eq "-drift"} {
            lappend drifts [drift_spec $value]
        } elseif {[dict exists $options $key]} {
            dict set options $key $value
        } else {
            error "unknown option $key"
        }
    }
    if {[llength $argv] % 2} { error "option [lindex $argv end] has no value" }
    if {[llength $figures] == 0} { error "no -figure given" }
    dict set options figures $figures
    dict set options starts $starts
    dict set options drifts $drifts
    dict set options sources $sources
    dict set options phases $phases
    dict set options edges $edges
    dict set options biases $biases
    dict set options follows $follows
    if {[dict get $options -dir] eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "no -dir and no SIGNOFF_DIR" }
        dict set options -dir $::env(SIGNOFF_DIR)
    }
    return $options
}
