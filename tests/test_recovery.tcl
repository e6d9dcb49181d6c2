# Recovery script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root build recovery_cases]
source [file join [file dirname [info script]] check.tcl]

# Write the cases afresh, so that no stale file is tested
file delete -force $cases
puts "writing the cases into $cases"
if {[catch {exec tclsh [file join $root tests cases make_recovery_cases.tcl] $cases} output]} {
    puts "FAIL: the cases could not be written ($output)"
    exit 1
}

# Run recovery.tcl on a case, returning {exit_code output}
proc run {case arguments {mode ""}} {
    global cases
    set common [list -dir $cases -file $case -event 1.2m -end 2.2m -band 1m -moved 1 -figure recovery_ms:amp:1e3]
    run_script recovery.tcl [concat $common $arguments] $mode
}

set period {-period 250u}
set checks {-start ref_error:0:10m -phase phase:1}

puts "testing recovery.tcl"
lassign [run decay.txt [concat $period $checks]] code output
check "a 10 us decay from 1.5 V enters the 1 mV band after 0.07435 ms" [expr {$code == 0 && [near [figure $output recovery_ms] 0.07435 0.0002]}] $output
lassign [run decay.txt [concat $period -figure recovery_us:amp:1e6]] code output
check "the scale gives microseconds" [near [figure $output recovery_us] 74.35 0.2] $output
lassign [run decay_negative.txt [concat $period $checks]] code output
check "the mirrored decay to -5 mV reads the same" [expr {$code == 0 && [near [figure $output recovery_ms] 0.07435 0.0002]}] $output
lassign [run decay.txt [concat $period -band 2m]] code output
check "a band of 2 mV reads 0.06662 ms" [expr {$code == 0 && [near [figure $output recovery_ms] 0.06662 0.0002]}] $output
lassign [run decay.txt {-period 250u,100u} 0] code output
check "mode 0 takes the 250 us chop period" [near [figure $output recovery_ms] 0.07435 0.0002] $output
lassign [run decay.txt {-period 250u,100u}] code output
check "a mode-dependent period without a mode fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output

lassign [run late_glitch.txt [concat $period $checks]] code output
check "a 30 mV glitch ending at 1.52 ms moves the recovery to 0.32 ms" [expr {$code == 0 && [near [figure $output recovery_ms] 0.32 0.001]}] $output
lassign [run late_dip.txt [concat $period $checks]] code output
check "a 30 mV dip there reads the same" [expr {$code == 0 && [near [figure $output recovery_ms] 0.32 0.001]}] $output
lassign [run early_glitch.txt [concat $period $checks]] code output
check "the same glitch inside the decay changes nothing" [expr {$code == 0 && [near [figure $output recovery_ms] 0.07435 0.0002]}] $output
lassign [run end_glitch.txt [concat $period $checks]] code output
check "a band held for less than a chop period before the end fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run wide_ripple.txt [concat $period $checks]] code output
check "a 2 mV ripple, which no point holds inside 1 mV, fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output

lassign [run never.txt [concat $period $checks]] code output
check "a decay of 0.3 ms never settles and prints nothing" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run no_step.txt [concat $period $checks]] code output
check "an output the overload never reached fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run stopped.txt [concat $period $checks]] code output
check "a run that stopped at 1.9 ms fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run decay.txt [concat $period $checks -end 2.5m]] code output
check "a run short of a later end fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run bad_start.txt [concat $period $checks]] code output
check "REF 0.5 V off at t = 0 fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run slow_phase.txt [concat $period $checks]] code output
check "a phase line at half the chop rate fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run decay.txt [concat $period -final 4]] code output
check "final periods reaching back before the event fail" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output

lassign [run missing.txt [concat $period $checks]] code output
check "a missing file fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run garbled.txt [concat $period $checks]] code output
check "a garbled file fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run decay.txt [concat $period -figure recovery_ms:nothing:1e3]] code output
check "a missing vector fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run decay.txt {}] code output
check "a missing -period fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run decay.txt [concat $period -band one]] code output
check "a garbled -band fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run decay.txt [concat $period -bias phase:1:2]] code output
check "a bias outside its range at the end fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output
lassign [run decay.txt [concat $period -drift amp:0.1m]] code output
check "a drift check, which the script does not make, fails" [expr {$code != 0 && [figure $output recovery_ms] eq ""}] $output

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
