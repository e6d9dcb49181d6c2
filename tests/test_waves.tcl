# Disturbance and window tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root build wave_cases]
source [file join [file dirname [info script]] check.tcl]

interp alias {} run {} run_script

# Write the cases
file delete -force $cases
puts "writing the waveform cases into $cases"
puts [exec tclsh [file join $root tests cases make_wave_cases.tcl] $cases]

puts "testing the ripple reading on the simulator's own points"
set ripple [list -dir $cases -statistic pp -period 100u -from 0.5m -figure pp_mv:out:1000]
lassign [run chop_average.tcl [concat $ripple -file ripple_good.txt -source dist:1m:0.01 -phase phase:1]] code output
check "a 0.1 mVpp square with 0.5 mV spikes of 20 ns reads 0.6 mVpp" [expr {$code == 0 && [near [figure $output pp_mv] 0.6 0.001]}] $output
check "the phase line has 30 edges in 15 chop periods" [string match "*phase has 30 edges in 15 chop periods*" $output] $output
lassign [run chop_average.tcl [concat $ripple -file ripple_grid.txt]] code output
check "the same run on a 5 us grid locked to the edges reads 0.1 mVpp, missing every spike" \
    [expr {$code == 0 && [near [figure $output pp_mv] 0.1 0.001]}] $output
lassign [run chop_average.tcl [concat $ripple -file ripple_dead.txt -source dist:1m:0.01 -phase phase:1]] code output
check "a dead source (a flat column) fails" [expr {$code != 0 && [figure $output pp_mv] eq ""}] $output
lassign [run chop_average.tcl [concat $ripple -file ripple_good.txt -source dist:1.05m:0.01]] code output
check "a source 5 % under its intended 1.05 mV fails" [expr {$code != 0 && [figure $output pp_mv] eq ""}] $output
lassign [run chop_average.tcl [concat $ripple -file ripple_stuck.txt -source dist:1m:0.01 -phase phase:1]] code output
check "a phase line that never toggles fails" [expr {$code != 0 && [figure $output pp_mv] eq ""}] $output
lassign [run chop_average.tcl [concat $ripple -file ripple_slow.txt -source dist:1m:0.01 -phase phase:1]] code output
check "a phase line at half the chop rate fails" [expr {$code != 0 && [figure $output pp_mv] eq ""}] $output
lassign [run chop_average.tcl [concat $ripple -file ripple_good.txt -phase phase:4]] code output
check "a phase swing under its limit fails" [expr {$code != 0 && [figure $output pp_mv] eq ""}] $output
lassign [run chop_average.tcl [concat $ripple -file ripple_good.txt -source dist:1m]] code output
check "a garbled source check fails" [expr {$code != 0 && [figure $output pp_mv] eq ""}] $output
lassign [run chop_average.tcl [concat $ripple -file ripple_good.txt -figure leak:out:1:dist]] code output
check "a reference vector on a chop average fails" [expr {$code != 0}] $output

puts "testing the tone leak against its own source"
set tone [list -dir $cases -freq 100 -from 4m -figure leak_pct:out:10:dist]
lassign [run fourier.tcl [concat $tone -file tone_tone.txt -source dist:1m:0.01]] code output
check "50 uV at FOUT from a 1 mV source reads 0.5 %" [expr {$code == 0 && [near [figure $output leak_pct] 0.5 0.002]}] $output
lassign [run fourier.tcl [concat $tone -file tone_double.txt]] code output
check "the same 50 uV from a 2 mV source reads 0.25 %" [expr {$code == 0 && [near [figure $output leak_pct] 0.25 0.001]}] $output
lassign [run fourier.tcl [concat $tone -file tone_double.txt -source dist:1m:0.01]] code output
check "a 2 mV source where 1 mV is intended fails" [expr {$code != 0 && [figure $output leak_pct] eq ""}] $output
lassign [run fourier.tcl [concat $tone -file tone_dead.txt]] code output
check "a dead source fails even without a source check" [expr {$code != 0 && [figure $output leak_pct] eq ""}] $output
lassign [run fourier.tcl [concat $tone -file tone_dead.txt -source dist:1m:0.01]] code output
check "a dead source fails its source check" [expr {$code != 0 && [figure $output leak_pct] eq ""}] $output
lassign [run fourier.tcl [concat $tone -file tone_tone.txt -phase phase:1]] code output
check "a phase check on a Fourier window fails" [expr {$code != 0}] $output

puts "testing window starts between samples"
lassign [run chop_average.tcl [list -dir $cases -file ramp_uneven.txt -period 1m -from 0.5m -figure mean:amp:1]] code output
check "a 1 V/ms ramp averages 2.0 V over 1 to 3 ms with no sample at 1 ms" [expr {$code == 0 && [near [figure $output mean] 2.0 1e-6]}] $output
lassign [run chop_average.tcl [list -dir $cases -file ramp_uneven.txt -period 1m -from 0.5m -figure mean:amp:-1]] code output
check "a negative scale reads -2.0 V" [expr {$code == 0 && [near [figure $output mean] -2.0 1e-6]}] $output
lassign [run chop_average.tcl [list -dir $cases -file ramp_uneven.txt -period 4m -from 0 -figure mean:amp:1]] code output
check "a window longer than the run fails" [expr {$code != 0 && [figure $output mean] eq ""}] $output

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
