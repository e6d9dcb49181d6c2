# Time to a valid output

source [file join [file dirname [info script]] wave.tcl]

namespace eval valid_time {}

# Return running trapezoid integrals of values, values cos and values sin
proc valid_time::integrals {times values frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set plain [list 0.0]
    set real [list 0.0]
    set imaginary [list 0.0]
    set sum 0.0
    set sum_real 0.0
    set sum_imaginary 0.0
    set t0 [lindex $times 0]
    set x0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] x1 [lrange $values 1 end] {
        set half [expr {0.5 * ($t1 - $t0)}]
        set sum [expr {$sum + $half * ($x0 + $x1)}]
        set sum_real [expr {$sum_real + $half * ($x0 * cos($omega * $t0) + $x1 * cos($omega * $t1))}]
        set sum_imaginary [expr {$sum_imaginary + $half * ($x0 * sin($omega * $t0) + $x1 * sin($omega * $t1))}]
        lappend plain $sum
        lappend real $sum_real
        lappend imaginary $sum_imaginary
        set t0 $t1
        set x0 $x1
    }
    list $plain $real $imaginary
}

# Return the amplitude and the mean over samples first..last
proc valid_time::window {sums times first last} {
    lassign $sums plain real imaginary
    set span [expr {[lindex $times $last] - [lindex $times $first]}]
    set mean [expr {([lindex $plain $last] - [lindex $plain $first]) / $span}]
    set a [expr {[lindex $real $last] - [lindex $real $first]}]
    set b [expr {[lindex $imaginary $last] - [lindex $imaginary $first]}]
    list [expr {2.0 * hypot($a, $b) / $span}] $mean
}

# Return the time from which every window holds, with notes on the search
# A window holds when its amplitude is within error percent of the target
# and its mean within the mean tolerance of the last window's mean.
proc valid_time::search {times values options} {
    set frequency [dict get $options frequency]
    set length [expr {[dict get $options periods] / $frequency}]
    set event [dict get $options event]
    set step [dict get $options step]
    set target [dict get $options amplitude]
    set allowed [expr {$target * [dict get $options error] / 100.0}]
    set tolerance [dict get $options mean]
    set spacing [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set slack [expr {min(0.5 * $step, 0.001 * $length, 0.51 * $spacing)}]
    set sums [integrals $times $values $frequency]

    # Take the settled mean from the last window of the run
    set end [lindex $times end]
    set last_start [expr {$end - $length}]
    if {$last_start < $event} {
        error [format "the run ends %.4g ms after the event, shorter than one window of %.4g ms" \
            [expr {($end - $event) * 1e3}] [expr {$length * 1e3}]]
    }
    set last_index [wave::nearest $times $last_start $slack "the last window at"]
    lassign [window $sums $times $last_index [expr {[llength $times] - 1}]] settled_amplitude settled_mean

    # Slide the window from the event by whole steps
    set starts {}
    set holds {}
    set readings {}
    for {set k 0} {$event + $k * $step <= $last_start + 1e-9 * $step} {incr k} {
        set start [expr {$event + $k * $step}]
        set first [wave::nearest $times $start $slack "the window start at"]
        set final [wave::nearest $times [expr {$start + $length}] $slack "the window end at"]
        lassign [window $sums $times $first $final] amplitude mean
        lappend starts $start
        lappend holds [expr {abs($amplitude - $target) <= $allowed && abs($mean - $settled_mean) <= $tolerance}]
        lappend readings [list $amplitude $mean]
    }
    puts [format "note: %d windows of %.4g ms from %.4g ms by %.4g ms, settled at %.5g mV amplitude and %.4g mV mean" \
        [llength $starts] [expr {$length * 1e3}] [expr {$event * 1e3}] [expr {$step * 1e3}] \
        [expr {$settled_amplitude * 1e3}] [expr {$settled_mean * 1e3}]]

    # Find the first window after the last one that fails
    set valid [llength $starts]
    while {$valid > 0 && [lindex $holds $valid-1]} { incr valid -1 }
    if {$valid == [llength $starts]} {
        lassign [lindex $readings end] amplitude mean
        error [format "the output never holds: its last window reads %.5g mV amplitude against %.5g +- %.3g mV" \
            [expr {$amplitude * 1e3}] [expr {$target * 1e3}] [expr {$allowed * 1e3}]]
    }
    if {$valid > 0} {
        lassign [lindex $readings $valid-1] amplitude mean
        puts [format "note: the window at %.4g ms is the last that fails, at %.5g mV amplitude and %.4g mV from the settled mean" \
            [expr {[lindex $starts $valid-1] * 1e3}] [expr {$amplitude * 1e3}] [expr {($mean - $settled_mean) * 1e3}]]
    }
    set time [lindex $starts $valid]
    set held [expr {$last_start - $time}]
    if {$held < [dict get $options hold] - 1e-9 * $step} {
        error [format "the output holds only for the last %.4g ms of windows, less than %.4g ms: the run is too short" \
            [expr {$held * 1e3}] [expr {[dict get $options hold] * 1e3}]]
    }
    list $time $last_index
}

proc valid_time::main {argv} {
    set options [wave::options $argv {-file "" -freq "" -amplitude "" -error "" -mean "" -event "" -step "" -hold "" -periods 1 -dir ""}]
    foreach key {-file -freq -amplitude -error -mean -event -step -hold} {
        if {[dict get $options $key] eq ""} { error "no $key given" }
    }
    set settings [dict create]
    dict set settings frequency [wave::number [wave::by_mode [dict get $options -freq]]]
    foreach key {amplitude mean event step hold} {
        dict set settings $key [wave::number [wave::by_mode [dict get $options -$key]]]
    }
    foreach key {error periods} {
        set value [wave::by_mode [dict get $options -$key]]
        if {![string is double -strict $value]} { error "-$key '$value' is not a number" }
        dict set settings $key $value
    }
    foreach key {frequency amplitude error mean step periods} {
        if {[dict get $settings $key] <= 0} { error "-$key must be positive" }
    }
    if {[dict get $settings hold] < 0 || [dict get $settings event] < 0} { error "-hold and -event must not be negative" }

    set path [file join [dict get $options -dir] [dict get $options -file]]
    set table [wave::read $path]
    set times [lindex [dict values $table] 0]
    set results {}
    foreach figure [dict get $options figures] {
        lassign $figure name vector scale
        puts "note: searching $vector for its first valid window"
        lassign [search $times [wave::column $table $vector $path] $settings] time last_index
        lappend results $name [expr {($time - [dict get $settings event]) * $scale}]
    }

    # Check the start and the last window before printing any figure
    wave::check_state $table $path $last_index $options
    foreach {name value} $results {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {valid_time::main $argv} message]} {
        puts stderr "valid_time: $message"
        exit 1
    }
}
