# Recovery time after an overload
#
# Prints the time from the event after which a vector, on the simulator's own
# points, stays within -band of its final value, times its scale. The final
# value is the mean over the last -final chop periods. The crossing into the
# band is placed on the straight line between the last point outside it and
# the next. The run fails unless it reaches -end, unless the mean over the
# chop period before the event lies at least -moved away from the final value,
# so that a step that never arrived reads as no figure, and unless the vector
# holds the band for a chop period before the end. Usage:
#   tclsh scripts/recovery.tcl -file step.txt -period 250u,100u -event 1.2m \
#       -end 2.2m -band 1m -moved 1 -figure aout_recovery_ms:amp:1e3

source [file join [file dirname [info script]] wave.tcl]

namespace eval recovery {}

# Return the mean over from..to, its ends interpolated between the samples
proc recovery::mean {times values from to} {
    set piece [wave::until [wave::cut [dict create time $times value $values] $from] $to]
    wave::mean [dict get $piece time] [dict get $piece value]
}

# Return the recovery time after the event, with notes on the search
proc recovery::search {times values settings} {
    dict with settings {}
    set stop [lindex $times end]

    # Take the final value from the last chop periods
    set settled_from [expr {$stop - $final * $period}]
    if {$settled_from < $event + $period} {
        error [format "the run ends %.4g ms after the event, too short for one chop period and %g final ones" \
            [expr {($stop - $event) * 1e3}] $final]
    }
    set settled [mean $times $values $settled_from $stop]

    # Check that the overload reached the vector before the event
    if {$event - $period < [lindex $times 0]} {
        error "no whole chop period before the event at [format %g $event] s"
    }
    set before [mean $times $values [expr {$event - $period}] $event]
    if {abs($before - $settled) < $moved} {
        error [format "the chop period before the event reads %.4g mV from the final value, less than %.4g mV: the overload did not reach the output" \
            [expr {($before - $settled) * 1e3}] [expr {$moved * 1e3}]]
    }
    puts [format "note: final value %.5g mV over the last %g chop periods, %.5g mV in the chop period before the event" \
        [expr {$settled * 1e3}] $final [expr {$before * 1e3}]]

    # Find the last point after the event that lies outside the band
    set first [lsearch -sorted -real -bisect $times $event]
    if {$first < 0 || [lindex $times $first] < $event} { incr first }
    set outside -1
    for {set index [expr {[llength $times] - 1}]} {$index >= $first} {incr index -1} {
        if {abs([lindex $values $index] - $settled) > $band} {
            set outside $index
            break
        }
    }
    if {$outside == [llength $times] - 1} {
        error [format "the output never settles: the last point reads %.4g mV from the final value, more than %.4g mV" \
            [expr {([lindex $values end] - $settled) * 1e3}] [expr {$band * 1e3}]]
    }

    # Place the entry into the band between that point and the next
    if {$outside < 0} {
        set recovered $event
    } else {
        set t0 [lindex $times $outside]
        set t1 [lindex $times $outside+1]
        set v0 [expr {[lindex $values $outside] - $settled}]
        set v1 [expr {[lindex $values $outside+1] - $settled}]
        set edge [expr {$v0 > 0 ? $band : -$band}]
        set recovered [expr {$t1 > $t0 && $v0 != $v1 ? $t0 + ($t1 - $t0) * ($v0 - $edge) / ($v0 - $v1) : $t1}]
        puts [format "note: the last point outside the band lies %.4g ms after the event at %.4g mV from the final value" \
            [expr {($t0 - $event) * 1e3}] [expr {$v0 * 1e3}]]
    }

    # Require the band held for a chop period before the end
    if {$stop - $recovered < $period * (1 - 1e-9)} {
        error [format "the output last leaves the band %.4g ms after the event, less than one chop period before the end: it does not hold the band" \
            [expr {($recovered - $event) * 1e3}]]
    }
    return [expr {$recovered - $event}]
}

proc recovery::main {argv} {
    set options [wave::options $argv {-file "" -period "" -event "" -end "" -band "" -moved "" -final 2 -dir ""}]
    foreach key {-file -period -event -end -band -moved} {
        if {[dict get $options $key] eq ""} { error "no $key given" }
    }
    foreach key {drifts sources} {
        if {[llength [dict get $options $key]] > 0} { error "recovery.tcl takes no -[string range $key 0 end-1] check" }
    }
    set settings [dict create]
    foreach key {period event end band moved} {
        dict set settings $key [wave::number [wave::by_mode [dict get $options -$key]]]
    }
    set final [wave::by_mode [dict get $options -final]]
    if {![string is double -strict $final] || $final < 1} { error "-final '$final' is not a count of at least 1" }
    dict set settings final $final
    foreach key {period band moved} {
        if {[dict get $settings $key] <= 0} { error "-$key must be positive" }
    }
    if {[dict get $settings end] <= [dict get $settings event]} { error "-end must lie after -event" }

    # Read the run and check that it reached its end
    set path [file join [dict get $options -dir] [dict get $options -file]]
    set table [wave::read $path]
    set times [lindex [dict values $table] 0]
    set end [dict get $settings end]
    if {[lindex $times end] < $end * (1 - 1e-9)} {
        error [format "the run stops at %.6g ms, short of its end at %.6g ms" [expr {[lindex $times end] * 1e3}] [expr {$end * 1e3}]]
    }

    # Check the start and the chop phases after the event
    wave::check_start $table $path $options
    set period [dict get $settings period]
    lassign [wave::window $table $period [dict get $settings event]] window count
    foreach spec [dict get $options phases] {
        wave::check_phase $spec $window $count $path
    }
    wave::check_window $table $window $path $options

    # Search every figure before printing any
    set results {}
    foreach figure [dict get $options figures] {
        lassign $figure name vector scale reference
        if {$reference ne ""} { error "figure $name: recovery.tcl takes no reference vector" }
        puts "note: searching $vector for its recovery"
        lappend results $name [expr {[search $times [wave::column $table $vector $path] $settings] * $scale}]
    }
    foreach {name value} $results {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {recovery::main $argv} message]} {
        puts stderr "recovery: $message"
        exit 1
    }
}
