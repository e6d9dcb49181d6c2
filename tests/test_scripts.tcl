# Measurement script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join [file dirname [info script]] check.tcl]

interp alias {} run {} run_script

puts "testing fourier.tcl"
lassign [run fourier.tcl [list -dir $cases -file sine_100hz.txt -freq 100 -from 5m -figure amp:amp:200 -figure out:out:200]] code output
check "5 mV at 100 Hz reads 1.0 of 5 mV" [expr {$code == 0 && [near [figure $output amp] 1.0 0.005]}] $output
check "2.5 mV cosine reads 0.5" [near [figure $output out] 0.5 0.0025] $output
lassign [run fourier.tcl [list -dir $cases -file sine_100hz.txt -freq 350,100 -from 5m -figure amp:amp:200] 1] code output
check "mode 1 picks the second frequency" [near [figure $output amp] 1.0 0.005] $output
lassign [run fourier.tcl [list -dir $cases -file sine_100hz.txt -freq 100,350 -from 5m -figure amp:amp:200] 0] code output
check "mode 0 picks the first frequency" [expr {$code == 0 && [near [figure $output amp] 1.0 0.005]}] $output
lassign [run fourier.tcl [list -dir $cases -file missing.txt -freq 100 -figure amp:amp:200]] code output
check "a missing file fails" [expr {$code != 0 && [figure $output amp] eq ""}] $output
lassign [run fourier.tcl [list -dir $cases -file garbled_wave.txt -freq 100 -figure amp:amp:200]] code output
check "a garbled file fails" [expr {$code != 0 && [figure $output amp] eq ""}] $output
lassign [run fourier.tcl [list -dir $cases -file sine_100hz.txt -freq 100 -figure amp:nothing:200]] code output
check "a missing vector fails" [expr {$code != 0}] $output
lassign [run fourier.tcl [list -dir $cases -file sine_100hz.txt -freq 100 -from 14m -figure amp:amp:200]] code output
check "a window shorter than a period fails" [expr {$code != 0}] $output

lassign [run fourier.tcl [list -dir $cases -file sine_100hz.txt -freq 350,100 -from 5m -figure amp:amp:200] 1.0] code output
check "a mode written as 1.0 picks the second frequency" [near [figure $output amp] 1.0 0.005] $output
lassign [run fourier.tcl [list -dir $cases -file sine_100hz.txt -freq 350,100 -from 5m -figure amp:amp:200] 0.5] code output
check "a mode of 0.5 fails" [expr {$code != 0}] $output

puts "testing chop_average.tcl"
lassign [run chop_average.tcl [list -dir $cases -file square_offset.txt -period 250u -from 1m -figure vos_uv:amp:1e5]] code output
check "+30 uV under a 10 mV square reads +3.0 uV at the input" [expr {$code == 0 && [near [figure $output vos_uv] 3.0 0.03]}] $output
lassign [run chop_average.tcl [list -dir $cases -file square_offset.txt -period 250u,100u -from 1m -figure vos_uv:amp:-1e5] 0] code output
check "a negative scale turns the sign" [near [figure $output vos_uv] -3.0 0.03] $output
lassign [run chop_average.tcl [list -dir $cases -file garbled_wave.txt -period 1u -figure vos_uv:amp:1]] code output
check "a garbled file fails" [expr {$code != 0 && [figure $output vos_uv] eq ""}] $output
lassign [run chop_average.tcl [list -dir $cases -file missing.txt -period 250u -figure vos_uv:amp:1]] code output
check "a missing file fails" [expr {$code != 0}] $output
lassign [run chop_average.tcl [list -dir $cases -file square_offset.txt -period 250u,100u -figure vos_uv:amp:1]] code output
check "a mode-dependent period without a mode fails" [expr {$code != 0}] $output

puts "testing noise_split.tcl"
set chopped xdut.xamp.xstage.xpair
lassign [run noise_split.tcl [list -dir [file join $cases noise_a] -fchop 4000 -chopped $chopped]] code output
check "phase 1 adds 100, 30 and 40 nV to 111.8 nV" [expr {$code == 0 && [near [figure $output in_nv_phase1] 111.8 0.2]}] $output
check "phase 2 adds 50, 30 and 40 nV to 70.7 nV" [near [figure $output in_nv_phase2] 70.71 0.1] $output
check "the worse phase is printed when it comes first" [near [figure $output in_nv] 111.8 0.2] $output
check "the output says it is an estimate from .noise" [string match "*estimate from .noise*" $output] $output
lassign [run noise_split.tcl [list -dir [file join $cases noise_b] -fchop 4000 -chopped $chopped]] code output
check "the worse phase is printed when it comes second" [expr {$code == 0 && [near [figure $output in_nv] 111.8 0.2]}] $output
lassign [run noise_split.tcl [list -dir [file join $cases noise_a] -fchop 4000 -chopped xdut.xamp.xstage.xload]] code output
check "the pair counted at 10 Hz and the load at 4 kHz read 204.1 nV" [expr {$code == 0 && [near [figure $output in_nv_phase1] [expr {sqrt(200.0**2 + 6.25**2 + 40**2)}] 0.3]}] $output
lassign [run noise_split.tcl [list -dir [file join $cases noise_a] -fchop 4000 -chopped $chopped,xdut.xamp.xstage.xpairs]] code output
check "a chopped instance that matches no device fails" [expr {$code != 0 && [figure $output in_nv] eq ""}] $output
lassign [run noise_split.tcl [list -dir [file join $cases noise_a] -fchop 4000 -chopped xdut.xstage.xpair]] code output
check "a flattened first stage whose prefix matches nothing fails" [expr {$code != 0 && [figure $output in_nv] eq ""}] $output
lassign [run noise_split.tcl [list -dir [file join $cases noise_a] -chopped $chopped] 1] code output
check "mode 1 counts chopped devices at 10 kHz" [near [figure $output in_nv_phase1] [expr {sqrt(80.0**2 + 30**2 + 40**2)}] 0.2] $output
lassign [run noise_split.tcl [list -dir [file join $cases noise_garbled] -fchop 4000 -chopped $chopped]] code output
check "a garbled noise plot fails" [expr {$code != 0 && [figure $output in_nv] eq ""}] $output
lassign [run noise_split.tcl [list -dir [file join $cases nowhere] -fchop 4000 -chopped $chopped]] code output
check "missing noise plots fail" [expr {$code != 0 && [figure $output in_nv] eq ""}] $output

puts "testing loop_margin.tcl"
set loops [file join $cases loop]
lassign [run loop_margin.tcl [list -dir $loops -prefix "" -cases a -op op_good.txt -vdd 3.3]] code output
check "a 60.07 deg loop reads 60.07 deg" [expr {$code == 0 && [near [figure $output pm_deg] 60.07 0.3]}] $output
check "its crossover reads 86.60 kHz" [near [figure $output crossover_hz] 86600 900] $output
lassign [run loop_margin.tcl [list -dir $loops -prefix "" -cases a,b -closed 1]] code output
check "the worse loop is printed when it comes second" [expr {$code == 0 && [near [figure $output pm_deg] 47.12 0.3]}] $output
check "its crossover reads 73.19 kHz" [near [figure $output crossover_hz] 73190 750] $output
check "a 1 dB closed-loop peak reads 1 dB" [near [figure $output peaking_db] 1.0 0.05] $output
lassign [run loop_margin.tcl [list -dir $loops -prefix "" -cases b,a -closed 1]] code output
check "the worse loop is printed when it comes first" [expr {$code == 0 && [near [figure $output pm_deg] 47.12 0.3]}] $output
check "the larger peak is printed in either order" [near [figure $output peaking_db] 1.0 0.05] $output
lassign [run loop_margin.tcl [list -dir $loops -prefix "" -cases positive]] code output
check "a loop of the wrong sign fails" [expr {$code != 0 && [figure $output pm_deg] eq ""}] $output
lassign [run loop_margin.tcl [list -dir $loops -prefix "" -cases low]] code output
check "a loop that never crosses 1 fails" [expr {$code != 0 && [figure $output pm_deg] eq ""}] $output
lassign [run loop_margin.tcl [list -dir [file join $loops garbled] -prefix "" -cases a]] code output
check "a garbled table fails" [expr {$code != 0 && [figure $output pm_deg] eq ""}] $output
lassign [run loop_margin.tcl [list -dir $loops -prefix "" -cases a,missing]] code output
check "a missing case fails" [expr {$code != 0 && [figure $output pm_deg] eq ""}] $output
lassign [run loop_margin.tcl [list -dir $loops -prefix "" -cases a -op op_ref_low.txt -vdd 3.3]] code output
check "REF away from VDD/2 fails" [expr {$code != 0 && [figure $output pm_deg] eq ""}] $output
lassign [run loop_margin.tcl [list -dir $loops -prefix "" -cases a -op op_phase_stuck.txt -vdd 3.3]] code output
check "a chop phase that did not change fails" [expr {$code != 0 && [figure $output pm_deg] eq ""}] $output
lassign [run loop_margin.tcl [list -dir $loops -prefix "" -cases a -op missing.txt -vdd 3.3]] code output
check "a missing operating point fails" [expr {$code != 0 && [figure $output pm_deg] eq ""}] $output

puts "testing the start and drift checks"
set settle [list -dir $cases -freq 100 -from 5m -figure amp:amp:200 -start ref_error:0:10m -start out:0:5m]
lassign [run fourier.tcl [concat $settle -file settle_good.txt -drift out:0.1m:100:250u]] code output
check "a settled run passes both checks" [expr {$code == 0 && [near [figure $output amp] 1.0 0.005]}] $output
check "a 5 mV tone, its harmonic and a 2 mV chop square read no drift" [regexp {out drifts by (-?[0-9.e-]+) mV} $output -> drift] $output
check "the drift reads under 1 uV" [expr {[info exists drift] && abs($drift) < 0.001}] $output
lassign [run fourier.tcl [concat $settle -file settle_rising.txt -drift out:1m:100:250u]] code output
check "a rise of 0.5 mV reads +0.5 mV" [expr {$code == 0 && [regexp {out drifts by (-?[0-9.e-]+) mV} $output -> drift] && [near $drift 0.5 0.01]}] $output
lassign [run fourier.tcl [concat $settle -file settle_falling.txt -drift out:1m:100:250u]] code output
check "a fall of 0.5 mV reads -0.5 mV" [expr {$code == 0 && [regexp {out drifts by (-?[0-9.e-]+) mV} $output -> drift] && [near $drift -0.5 0.01]}] $output
lassign [run fourier.tcl [concat $settle -file settle_rising.txt -drift out:0.1m:100:250u]] code output
check "a rise over the limit fails" [expr {$code != 0 && [figure $output amp] eq ""}] $output
lassign [run fourier.tcl [concat $settle -file settle_falling.txt -drift out:0.1m:100:250u]] code output
check "a fall over the limit fails" [expr {$code != 0 && [figure $output amp] eq ""}] $output
lassign [run fourier.tcl [concat $settle -file settle_bad_start.txt -drift out:0.1m:100:250u]] code output
check "REF 0.71 V off at t = 0 fails" [expr {$code != 0 && [figure $output amp] eq ""}] $output
lassign [run fourier.tcl [concat $settle -file settle_good.txt -drift out:0.1m:100:250u,100u]] code output
check "a mode-dependent chop period without a mode fails" [expr {$code != 0}] $output
lassign [run fourier.tcl [concat $settle -file settle_good.txt -drift out:0.1m:100:garbled]] code output
check "a garbled drift check fails" [expr {$code != 0}] $output
lassign [run chop_average.tcl [list -dir $cases -file square_offset.txt -statistic pp -period 250u -from 1m -figure pp_mv:amp:1000 -drift amp:0.1m:0:250u]] code output
check "a 20 mV square reads 20 mVpp" [expr {$code == 0 && [near [figure $output pp_mv] 20.0 0.01]}] $output
lassign [run chop_average.tcl [list -dir $cases -file square_steps.txt -statistic pp -period 250u -from 0 -figure pp_mv:amp:1000]] code output
check "a 2 mV square stepping by 0.5 mV spans 3.5 mVpp" [expr {$code == 0 && [near [figure $output pp_mv] 3.5 0.01]}] $output
lassign [run chop_average.tcl [list -dir $cases -file square_steps.txt -statistic period_pp -period 250u -from 0 -figure pp_mv:amp:1000]] code output
check "the same square reads 2 mVpp in each chop period" [expr {$code == 0 && [near [figure $output pp_mv] 2.0 0.01]}] $output
lassign [run chop_average.tcl [list -dir $cases -file square_offset.txt -statistic period_pp -period 250u -from 1m -figure pp_mv:amp:1000]] code output
check "a 20 mV square reads 20 mVpp a chop period" [expr {$code == 0 && [near [figure $output pp_mv] 20.0 0.01]}] $output
lassign [run chop_average.tcl [list -dir $cases -file garbled_wave.txt -statistic period_pp -period 250u -figure pp_mv:amp:1000]] code output
check "a garbled file fails the per-period span" [expr {$code != 0 && [figure $output pp_mv] eq ""}] $output
lassign [run chop_average.tcl [list -dir $cases -file square_offset.txt -statistic rms -period 250u -figure pp_mv:amp:1000]] code output
check "an unknown statistic fails" [expr {$code != 0 && [figure $output pp_mv] eq ""}] $output

puts "testing model_fit.tcl"
set models [file join $cases model]
lassign [run model_fit.tcl [list [file join $models good]]] code output
check "a loop gain of 1000 over 50 in the first stage gives 200 after it" [expr {$code == 0 && [near [figure $output OUTPUT_GAIN] 200 2]}] $output
check "the first stage reads 50" [near [figure $output STAGE_GAIN] 50 0.5] $output
check "the poles read 100 Hz and 150 kHz" [expr {[near [figure $output POLE1_HZ] 100 2] && [near [figure $output POLE2_HZ] 150e3 3e3]}] $output
check "the closed loop falls 3 dB at 80 kHz" [near [figure $output check_closed_bandwidth_hz] 80e3 2e3] $output
check "the feedback factor reads 0.1" [near [figure $output BETA] 0.1 0.001] $output
check "the corners read 350 Hz and 1 kHz" [expr {[near [figure $output FILTER_HZ_0] 350 3.5] && [near [figure $output FILTER_HZ_1] 1000 10]}] $output
check "the Q reads 0.8 and 0.9" [expr {[near [figure $output FILTER_Q_0] 0.8 0.01] && [near [figure $output FILTER_Q_1] 0.9 0.01]}] $output
check "the third poles read 3 kHz and 5 kHz" [expr {[near [figure $output FILTER_POLE_HZ_0] 3e3 60] && [near [figure $output FILTER_POLE_HZ_1] 5e3 100]}] $output
check "the feedthrough reads -0.005 above 40 kHz" [expr {[near [figure $output FEED_0] -0.005 0.0002] && [near [figure $output FEED_HZ_0] 40e3 2e3]}] $output
check "the pair's sign with CHOP high reads negative" [expr {[figure $output PAIR_SIGN] == -1}] $output
check "the held phases split into 15.0 uV at the pair and 5 uV after" [expr {[near [figure $output VOS_PAIR] 15.015e-6 0.1e-6] && [near [figure $output VOS_OUT] 5e-6 0.1e-6]}] $output
foreach {name sign offset} {pair_offset -1 300.3e-6 pair_offset_plus 1 -300.3e-6} {
    lassign [run model_fit.tcl [list [file join $models $name]]] code output
    check "$name: +3.1 and -2.9 mV held with a pair sign of $sign give [format %+.1f [expr {$offset * 1e6}]] uV at the pair" \
        [expr {$code == 0 && [figure $output PAIR_SIGN] == $sign && [near [figure $output VOS_PAIR] $offset 0.1e-6]
               && [near [figure $output VOS_OUT] 10.01e-6 0.05e-6]}] $output
}
foreach {name what} {same_sign "a pair transfer that keeps its sign" stuck "a chop phase that did not change"
                     inverted "an inverting filter" garbled "a garbled block log" missing "a missing folder"} {
    lassign [run model_fit.tcl [list [file join $models $name]]] code output
    check "$what fails" [expr {$code != 0 && [figure $output BETA] eq ""}] $output
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
