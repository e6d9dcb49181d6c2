# Amplitude at one frequency
#
# Takes the Fourier coefficient of each named vector at -freq over the largest
# whole number of its periods between -from and the end of the run (or -to),
# on the simulator's own points, and prints the amplitude times its scale, or
# with a reference vector the ratio of the two amplitudes times the scale.
# -source fails the run unless a vector's amplitude is the one intended, and
# -agree unless each figure read over every whole period agrees with the next.
# The checks of wave.tcl (start, drift, chop edges, bias, follow) come first.
# Usage:
#   tclsh scripts/fourier.tcl -file gain.txt -freq 100 -from 5m -figure amp:amp:200
#   tclsh scripts/fourier.tcl -file tone.txt -freq 100 -figure leak_pct:out:10:dist -source dist:1m:0.01

source [file join [file dirname [info script]] wave.tcl]

namespace eval fourier {}

# Return the amplitude of values at frequency over samples index..end
proc fourier::amplitude {times values index frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set last [expr {[llength $times] - 1}]
    for {set i $index} {$i < $last} {incr i} {
        set t0 [lindex $times $i]
        set t1 [lindex $times $i+1]
        set x0 [lindex $values $i]
        set x1 [lindex $values $i+1]
        set step [expr {$t1 - $t0}]
        set real [expr {$real + 0.5 * $step * ($x0 * cos($omega * $t0) + $x1 * cos($omega * $t1))}]
        set imaginary [expr {$imaginary + 0.5 * $step * ($x0 * sin($omega * $t0) + $x1 * sin($omega * $t1))}]
    }
    set span [expr {[lindex $times end] - [lindex $times $index]}]
    return [expr {2.0 * hypot($real, $imaginary) / $span}]
}

# Return a figure's value over one window
proc fourier::figure {window figure frequency path} {
    lassign $figure name vector scale reference
    set times [lindex [dict values $window] 0]
    set value [amplitude $times [wave::column $window $vector $path] 0 $frequency]
    if {$reference ne ""} {
        set base [amplitude $times [wave::column $window $reference $path] 0 $frequency]
        if {$base <= 0} { error "$reference has no amplitude at $frequency Hz to divide by" }
        set value [expr {$value / $base}]
    }
    expr {$value * $scale}
}

# Fail unless a figure read over each whole period agrees with the next
# The larger of share times the larger reading and floor is allowed.
proc fourier::check_agree {window count frequency figure agree path} {
    lassign [split $agree :] share floor
    set period [expr {1.0 / $frequency}]
    set start [lindex [dict values $window] 0 0]
    set readings {}
    for {set k 0} {$k < $count} {incr k} {
        set piece [wave::until [wave::cut $window [expr {$start + $k * $period}]] [expr {$start + ($k + 1) * $period}]]
        lappend readings [figure $piece $figure $frequency $path]
    }
    foreach previous [lrange $readings 0 end-1] next [lrange $readings 1 end] {
        set allowed [expr {max($share * max(abs($previous), abs($next)), $floor)}]
        if {abs($next - $previous) > $allowed} {
            error [format "%s reads %.4g and %.4g over two consecutive periods, more than %.3g apart: not steady" \
                [lindex $figure 0] $previous $next $allowed]
        }
    }
    puts "note: [lindex $figure 0] over each period: [lmap value $readings {format %.4g $value}]"
}

proc fourier::main {argv} {
    set options [wave::options $argv {-file "" -freq "" -from 0 -to "" -dir "" -agree ""}]
    set agree [dict get $options -agree]
    if {$agree ne ""} {
        set parts [split $agree :]
        if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]]
            || ![string is double -strict [lindex $parts 1]] || [lindex $parts 0] <= 0 || [lindex $parts 1] < 0} {
            error "-agree '$agree' is not share:floor"
        }
    }
    set path [file join [dict get $options -dir] [dict get $options -file]]
    set frequency [wave::by_mode [dict get $options -freq]]
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "-freq '$frequency' is not a frequency"
    }
    set from [wave::seconds [wave::by_mode [dict get $options -from]]]
    set table [wave::read $path]
    if {[dict get $options -to] ne ""} {
        set to [wave::seconds [dict get $options -to]]
        if {$to > [lindex [dict values $table] 0 end]} { error "-to [format %g $to] s lies after the end of the run" }
        set table [wave::until $table $to]
    }
    lassign [wave::window $table [expr {1.0 / $frequency}] $from] window count
    set times [lindex [dict values $window] 0]
    puts "note: Fourier amplitude at $frequency Hz over $count whole periods, on [llength $times] points"
    wave::check_start $table $path $options
    wave::check_drift $window $path 0 $options
    wave::check_window $table $window $path $options
    foreach spec [dict get $options sources] {
        wave::check_source $spec [amplitude $times [wave::column $window [lindex $spec 0] $path] 0 $frequency] $path
    }
    if {[llength [dict get $options phases]]} { error "-phase needs chop periods: use chop_average.tcl" }
    set values {}
    foreach figure [dict get $options figures] {
        if {$agree ne ""} {
            if {$count < 2} { error "-agree needs at least two whole periods in the window" }
            check_agree $window $count $frequency $figure $agree $path
        }
        lappend values [figure $window $figure $frequency $path]
    }
    foreach figure [dict get $options figures] value $values {
        puts [format "%s = %.6g" [lindex $figure 0] $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {fourier::main $argv} message]} {
        puts stderr "fourier: $message"
        exit 1
    }
}
