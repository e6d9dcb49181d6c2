# Test waveforms for recovery.tcl

set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: tclsh make_recovery_cases.tcl FOLDER"
    exit 1
}
file mkdir $folder
set pi [expr {acos(-1)}]

# Write one case of the step bench's columns
# The output sits at level until the release at 1.2 ms, then decays with tau
# from final + jump to final. A 0.2 mV chop ripple at 4 kHz rides on it, and each
# glitch {from to height} adds a square pulse. The grid alternates 0.3 and
# 0.7 us steps, so that no window edge falls on a sample.
proc write_case {name args} {
    global folder pi
    set options {
        stop 2.2e-3 level 1.5 final 5e-3 jump 1.5 tau 10e-6 glitches {}
        start_error 0 phase_period 250e-6 ripple 0.2e-3
    }
    foreach {key value} $args { dict set options [string trimleft $key -] $value }
    dict with options {}
    set channel [open [file join $folder $name.txt] w]
    puts $channel "time amp ref_error phase"
    set t 0.0
    set k 0
    while {$t <= $stop + 1e-12} {
        if {$t < 1.2e-3} {
            set value $level
        } else {
            set value [expr {$final + $jump * exp(-($t - 1.2e-3) / $tau)}]
        }
        foreach glitch $glitches {
            lassign $glitch from to height
            if {$t >= $from && $t < $to} { set value [expr {$value + $height}] }
        }
        set value [expr {$value + $ripple * sin(2 * $pi * 4000 * $t)}]
        set phase [expr {fmod($t, $phase_period) < 0.5 * $phase_period ? 3.3 : 0.0}]
        set error [expr {$t == 0 ? $start_error : 0.0}]
        puts $channel [format "%.12e %.9e %.9e %.3f" $t $value $error $phase]
        set t [expr {$t + ($k % 2 ? 0.7e-6 : 0.3e-6)}]
        incr k
    }
    close $channel
    puts "wrote [file join $folder $name.txt]"
}

# Decay from 1.5 V with 10 us: without ripple it enters the 1 mV band at
# tau ln(1500) = 73.13 us, and the ripple, +0.115 mV there, moves that to
# tau ln(1.5 V / 0.885 mV) = 74.35 us (66.62 us in a band of 2 mV)
write_case decay

# The same mirrored, with a final value of -5 mV
write_case decay_negative -level -1.5 -final -5e-3 -jump -1.5 -ripple -0.2e-3

# A 30 mV glitch of 20 us at 1.5 ms after the decay, in either sign, and one at
# 1.21 ms inside the decay: the first re-enters the band as the glitch ends,
# 0.32 ms after the event, and the second changes nothing
write_case late_glitch -glitches {{1.5e-3 1.52e-3 30e-3}}
write_case late_dip -glitches {{1.5e-3 1.52e-3 -30e-3}}
write_case early_glitch -glitches {{1.21e-3 1.23e-3 30e-3}}

# A 3 mV glitch that ends 0.1 ms before the end, less than a chop period
write_case end_glitch -glitches {{2.08e-3 2.1e-3 3e-3}}

# A chop ripple of 2 mV, which never lies inside a 1 mV band
write_case wide_ripple -ripple 2e-3

# A decay of 0.3 ms, whose last point lies 85 mV from the mean of the last two
# periods, no overload, and a run that stopped early
write_case never -tau 0.3e-3
write_case no_step -level 5e-3 -jump 0
write_case stopped -stop 1.9e-3

# REF 0.5 V off at t = 0, and a phase line at half the chop rate
write_case bad_start -start_error 0.5
write_case slow_phase -phase_period 500e-6

# A table with a broken row
set channel [open [file join $folder garbled.txt] w]
puts $channel "time amp ref_error phase"
puts $channel "0 1.5 0 3.3"
puts $channel "1e-6 1.5 zero 3.3"
puts $channel "2e-6 1.5 0 3.3"
close $channel
puts "wrote [file join $folder garbled.txt]"
