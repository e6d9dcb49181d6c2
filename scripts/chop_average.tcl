# Average over whole chop periods
#
# Averages each named vector over the largest whole number of chop periods
# that fits between -from and the end of the run, or takes its peak-to-peak
# span there with -statistic pp, or the mean of each chop period's own span
# with -statistic period_pp, on the simulator's own points, and prints it
# times its scale. -source fails the run unless a vector's window mean is the
# one intended, and -phase unless a chop phase toggled in every period. The
# checks of wave.tcl (start, drift, chop edges, bias, follow) come first. Usage:
#   tclsh scripts/chop_average.tcl -file offset.txt -period 250u,100u -from 1m \
#       -figure vos_uv:amp:1e5

source [file join [file dirname [info script]] wave.tcl]

namespace eval chop_average {}

# Return the trapezoid mean of values over samples index..end
proc chop_average::mean {times values index} {
    wave::mean [lrange $times $index end] [lrange $values $index end]
}

# Return the peak-to-peak span of values over samples index..end
proc chop_average::span {values index} {
    set window [lrange $values $index end]
    expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}
}

# Return the mean of the peak-to-peak spans of each whole period from index on
# A sample on a boundary opens the next period, so the last one is left out.
proc chop_average::period_span {times values index count period} {
    set start [lindex $times $index]
    set spans {}
    for {set k 0} {$k < $count} {incr k} { lappend spans {} }
    for {set i $index} {$i < [llength $times]} {incr i} {
        set k [expr {int(floor(([lindex $times $i] - $start) / $period + 1e-6))}]
        if {$k >= $count} { break }
        lset spans $k [concat [lindex $spans $k] [lindex $values $i]]
    }
    set total 0.0
    foreach window $spans {
        if {[llength $window] < 2} { error "a chop period holds fewer than two samples" }
        set total [expr {$total + [tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]
    }
    return [expr {$total / $count}]
}

proc chop_average::main {argv} {
    set options [wave::options $argv {-file "" -period "" -from 0 -dir "" -statistic mean}]
    set statistic [dict get $options -statistic]
    if {$statistic ni {mean pp period_pp}} { error "-statistic '$statistic' is not mean, pp or period_pp" }
    set path [file join [dict get $options -dir] [dict get $options -file]]
    set period [wave::seconds [wave::by_mode [dict get $options -period]]]
    set from [wave::seconds [wave::by_mode [dict get $options -from]]]
    set table [wave::read $path]
    lassign [wave::window $table $period $from] window count
    set times [lindex [dict values $window] 0]
    puts "note: $statistic over $count whole chop periods of [format %g $period] s, on [llength $times] points"
    wave::check_start $table $path $options
    wave::check_drift $window $path 0 $options
    wave::check_window $table $window $path $options
    foreach spec [dict get $options phases] {
        wave::check_phase $spec $window $count $path
    }
    foreach spec [dict get $options sources] {
        wave::check_source $spec [mean $times [wave::column $window [lindex $spec 0] $path] 0] $path
    }
    foreach figure [dict get $options figures] {
        lassign $figure name vector scale reference
        if {$reference ne ""} { error "figure $name: a reference vector needs fourier.tcl" }
        set values [wave::column $window $vector $path]
        if {$statistic eq "mean"} {
            set value [mean $times $values 0]
        } elseif {$statistic eq "pp"} {
            set value [span $values 0]
        } else {
            set value [period_span $times $values 0 $count $period]
        }
        puts [format "%s = %.6g" $name [expr {$value * $scale}]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {chop_average::main $argv} message]} {
        puts stderr "chop_average: $message"
        exit 1
    }
}
