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

puts "testing the chop edges against their clock"
set edges [list -dir $cases -period 100u -from 0.2m -figure level:phase:1]
lassign [run chop_average.tcl [concat $edges -file edges_good.txt -edges phase:clock:15n:50n]] code output
check "phase edges 14.5 to 15.5 ns after their clock edges pass" \
    [expr {$code == 0 && [string match "*phase has 36 edges in the window, each 14.5 to 15.5 ns*" $output]}] $output
lassign [run chop_average.tcl [concat $edges -file edges_late.txt -edges phase:clock:15n:50n]] code output
check "one phase edge 1 us late fails" [expr {$code != 0 && [string match "*came late*" $output] && [figure $output level] eq ""}] $output
lassign [run chop_average.tcl [concat $edges -file edges_stepped.txt -edges phase:clock:15n:50n]] code output
check "a clock rise between samples 1 us apart fails" \
    [expr {$code != 0 && [string match "*stepped over it*" $output] && [figure $output level] eq ""}] $output
lassign [run chop_average.tcl [concat $edges -file edges_missing.txt -edges phase:clock:15n:50n]] code output
check "a clock period with no phase edges fails" \
    [expr {$code != 0 && [string match "*is missing*" $output] && [figure $output level] eq ""}] $output
lassign [run chop_average.tcl [concat $edges -file edges_good.txt -edges phase:clock:100n:50n]] code output
check "edges 15 ns after the clock fail against a delay of 100 ns" [expr {$code != 0 && [figure $output level] eq ""}] $output
lassign [run chop_average.tcl [concat $edges -file edges_good.txt -edges clock:phase:15n:50n]] code output
check "clock and phase swapped fail" [expr {$code != 0 && [figure $output level] eq ""}] $output
lassign [run chop_average.tcl [concat $edges -file edges_good.txt -edges phase:clock:15n]] code output
check "a garbled edge check fails" [expr {$code != 0 && [figure $output level] eq ""}] $output
lassign [run chop_average.tcl [concat $edges -file ripple_good.txt -edges phase:clock:15n:50n]] code output
check "a file with no clock fails" [expr {$code != 0 && [figure $output level] eq ""}] $output

puts "testing the filter's bias and its mean against AOUT's"
set alive [list -dir $cases -period 100u -from 0.5m -figure mean_mv:out:1000 -bias bias:0.3:0.8 -follow out:amp:1m]
lassign [run chop_average.tcl [concat $alive -file bias_good.txt]] code output
check "a bias of 0.5 V at both ends and FOUT on AOUT's 2 mV pass" \
    [expr {$code == 0 && [near [figure $output mean_mv] 2.0 1e-6]}] $output
lassign [run chop_average.tcl [concat $alive -file bias_dead.txt]] code output
check "a bias dead from the start fails" [expr {$code != 0 && [string match "*at t = 0*" $output] && [figure $output mean_mv] eq ""}] $output
lassign [run chop_average.tcl [concat $alive -file bias_dies.txt]] code output
check "a bias that dies before the end fails" [expr {$code != 0 && [string match "*at the end*" $output] && [figure $output mean_mv] eq ""}] $output
lassign [run chop_average.tcl [concat $alive -file bias_stuck.txt]] code output
check "FOUT 18 mV away from AOUT's mean fails" [expr {$code != 0 && [string match "*does not follow*" $output] && [figure $output mean_mv] eq ""}] $output
lassign [run chop_average.tcl [list -dir $cases -period 100u -from 0.5m -figure mean_mv:out:1000 -follow amp:out:1m -file bias_stuck.txt]] code output
check "the same with the vectors swapped fails" [expr {$code != 0 && [figure $output mean_mv] eq ""}] $output
lassign [run chop_average.tcl [concat $alive -file bias_good.txt -bias bias:0.8:0.3]] code output
check "a bias range upside down fails" [expr {$code != 0 && [figure $output mean_mv] eq ""}] $output
lassign [run chop_average.tcl [concat $alive -file bias_good.txt -follow out:amp]] code output
check "a garbled follow check fails" [expr {$code != 0 && [figure $output mean_mv] eq ""}] $output

puts "testing the leak over consecutive periods"
set steady [list -dir $cases -freq 100 -from 20m -figure leak_pct:out:10:dist]
lassign [run fourier.tcl [concat $steady -file tone_tone.txt -agree 0.1:0.001]] code output
check "a steady 0.5 % leak over two periods reads 0.5 %" [expr {$code == 0 && [near [figure $output leak_pct] 0.5 0.002]}] $output
lassign [run fourier.tcl [concat $steady -file tone_grows.txt -agree 0.1:0.001]] code output
check "a leak that doubles from one period to the next fails" [expr {$code != 0 && [figure $output leak_pct] eq ""}] $output
lassign [run fourier.tcl [concat $steady -file tone_shrinks.txt -agree 0.1:0.001]] code output
check "a leak that halves from one period to the next fails" [expr {$code != 0 && [figure $output leak_pct] eq ""}] $output
lassign [run fourier.tcl [concat $steady -file tone_grows.txt -agree 0.1:1.0]] code output
check "the same change passes under a floor of 1 percentage point" [expr {$code == 0 && [near [figure $output leak_pct] 0.75 0.002]}] $output
lassign [run fourier.tcl [list -dir $cases -freq 100 -from 30m -figure leak_pct:out:10:dist -file tone_tone.txt -agree 0.1:0.001]] code output
check "one whole period cannot be compared and fails" [expr {$code != 0 && [figure $output leak_pct] eq ""}] $output
lassign [run fourier.tcl [concat $steady -file tone_tone.txt -agree 0.1]] code output
check "a garbled agreement check fails" [expr {$code != 0 && [figure $output leak_pct] eq ""}] $output

puts "testing a window that ends before the run"
lassign [run fourier.tcl [list -dir $cases -freq 100 -from 10m -to 30m -figure leak_pct:out:10:dist -file tone_grows.txt -agree 0.1:0.001]] code output
check "the two 50 uV periods before 30 ms read 0.5 %" [expr {$code == 0 && [near [figure $output leak_pct] 0.5 0.002]}] $output
lassign [run fourier.tcl [list -dir $cases -freq 100 -from 10m -to 50m -figure leak_pct:out:10:dist -file tone_tone.txt]] code output
check "a window end after the run fails" [expr {$code != 0 && [figure $output leak_pct] eq ""}] $output

puts "testing the written-out clocks against their script"
set written [exec tclsh [file join $root scripts clocks.tcl]]
set channel [open [file join $root benches clocks.inc] r]
set committed [string trimright [read $channel] "\n"]
close $channel
check "benches/clocks.inc is what scripts/clocks.tcl writes" [expr {$written eq $committed}] "run tclsh scripts/clocks.tcl > benches/clocks.inc"
check "the 4 kHz clock first rises at 62.5 us and the 10 kHz one at 25 us" \
    [expr {[string match "*vclk4 clk4k_s 0 pwl(0 0\n+ 6.25e-05 0 6.251e-05 *" $written]
        && [string match "*vclk10 clk10k_s 0 pwl(0 0\n+ 2.5e-05 0 2.501e-05 *" $written]}] [string range $written 0 600]
check "the 199 periods of 4 kHz and 499 of 10 kHz that fit in 50 ms are written" \
    [expr {[regexp -all -line {^\+ .*/4k\} 0$} $written] == 199 && [regexp -all -line {^\+ .*/10k\} 0$} $written] == 499}] ""

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
