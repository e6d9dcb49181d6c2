# Test waveforms for valid_time.tcl

set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: tclsh make_valid_cases.tcl FOLDER"
    exit 1
}
file mkdir $folder
set pi [expr {acos(-1)}]

# Write one case on a 25 us grid
# Each piece is {from to amplitude offset ramp}: over from..to the 100 Hz
# sine has that amplitude and the mean that offset, plus a ramp rising by
# ramp across the piece. A 4 kHz ripple of 0.2 mV rides on every case.
proc write_case {name duration pieces {start_error 1e-3}} {
    global folder pi
    set channel [open [file join $folder $name.txt] w]
    puts $channel "time out ref_error"
    set count [expr {int(round($duration / 25e-6))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 25e-6}]
        set amplitude 50e-3
        set offset 0.0
        foreach piece $pieces {
            lassign $piece from to level shift ramp
            if {$t >= $from - 1e-12 && $t < $to - 1e-12} {
                set amplitude $level
                set offset [expr {$shift + $ramp * ($t - $from) / ($to - $from)}]
            }
        }
        set out [expr {$amplitude * sin(2 * $pi * 100 * $t) + $offset + 0.2e-3 * sin(2 * $pi * 4000 * $t)}]
        puts $channel [format "%.9e %.9e %.9e" $t $out [expr {$i == 0 ? $start_error : 1e-3}]]
    }
    close $channel
    puts "wrote [file join $folder $name.txt]"
}

# Valid from the start, and a mean 1.5 mV off until 12 ms
write_case clean 40e-3 {}
write_case mean_step 40e-3 {{0 12e-3 50e-3 1.5e-3 0}}

# Half the amplitude until a sine peak at 12.5 ms, settling after or before the mean
write_case amplitude_late 40e-3 {{0 12e-3 25e-3 1.5e-3 0} {12e-3 12.5e-3 25e-3 0 0}}
write_case mean_late 40e-3 {{0 12.5e-3 25e-3 1.5e-3 0} {12.5e-3 15e-3 50e-3 1.5e-3 0}}

# A 5 mV glitch of the mean over 20 to 21 ms after the first settling
write_case glitch 40e-3 {{0 12e-3 50e-3 1.5e-3 0} {20e-3 21e-3 50e-3 5e-3 0}}

# Never valid, valid too late to hold, and drifting at the end
write_case never 40e-3 {{0 40e-3 45e-3 0 0}}
write_case short 40e-3 {{0 28e-3 50e-3 1.5e-3 0}}
write_case drifting 40e-3 {{0 12e-3 50e-3 1.5e-3 0} {30e-3 40.1e-3 50e-3 0 0.15e-3}}

# REF 0.7 V off at t = 0, and a run that ends before a whole window
write_case bad_start 40e-3 {{0 12e-3 50e-3 1.5e-3 0}} -0.7
write_case too_short 12e-3 {}

# A table with a broken row
set channel [open [file join $folder garbled.txt] w]
puts $channel "time out ref_error"
puts $channel "0 1e-3 1e-3"
puts $channel "25e-6 1e-3"
puts $channel "50e-6 1e-3 1e-3"
close $channel
puts "wrote [file join $folder garbled.txt]"
