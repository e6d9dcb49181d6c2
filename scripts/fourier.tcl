# Amplitude at one frequency
#
# Takes the Fourier coefficient of each named vector at -freq over the largest
# whole number of its periods between -from and the end of the run, on the
# simulator's own points, and prints the amplitude times its scale, or with a
# reference vector the ratio of the two amplitudes times the scale. -source
# fails the run unless a vector's amplitude is the one intended. Usage:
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

proc fourier::main {argv} {
    set options [wave::options $argv {-file "" -freq "" -from 0 -dir ""}]
    set path [file join [dict get $options -dir] [dict get $options -file]]
    set frequency [wave::by_mode [dict get $options -freq]]
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "-freq '$frequency' is not a frequency"
    }
    set from [wave::seconds [wave::by_mode [dict get $options -from]]]
    set table [wave::read $path]
    lassign [wave::window $table [expr {1.0 / $frequency}] $from] window count
    set times [lindex [dict values $window] 0]
    puts "note: Fourier amplitude at $frequency Hz over $count whole periods, on [llength $times] points"
    wave::check_start $table $path $options
    wave::check_drift $window $path 0 $options
    foreach spec [dict get $options sources] {
        wave::check_source $spec [amplitude $times [wave::column $window [lindex $spec 0] $path] 0 $frequency] $path
    }
    if {[llength [dict get $options phases]]} { error "-phase needs chop periods: use chop_average.tcl" }
    foreach figure [dict get $options figures] {
        lassign $figure name vector scale reference
        set value [amplitude $times [wave::column $window $vector $path] 0 $frequency]
        if {$reference ne ""} {
            set base [amplitude $times [wave::column $window $reference $path] 0 $frequency]
            if {$base <= 0} { error "$reference has no amplitude at $frequency Hz to divide by" }
            set value [expr {$value / $base}]
        }
        puts [format "%s = %.6g" $name [expr {$value * $scale}]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {fourier::main $argv} message]} {
        puts stderr "fourier: $message"
        exit 1
    }
}
