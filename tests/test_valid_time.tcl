# Time-to-valid script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root build valid_cases]
source [file join [file dirname [info script]] check.tcl]

# Write the cases afresh, so that no stale file is tested
file delete -force $cases
puts "writing the cases into $cases"
if {[catch {exec tclsh [file join $root tests cases make_valid_cases.tcl] $cases} output]} {
    puts "FAIL: the cases could not be written ($output)"
    exit 1
}

# Run valid_time.tcl on a case, returning {exit_code output}
proc run {case arguments {mode ""}} {
    global cases
    set common [list -dir $cases -file $case -freq 100 -amplitude 50m -error 2 -mean 0.1m -event 5m -hold 5m -figure valid_ms:out:1e3]
    run_script valid_time.tcl [concat $common $arguments] $mode
}

set step {-step 250u}
set checks {-start ref_error:0:10m -drift out:0.1m:100:250u}

puts "testing valid_time.tcl"
lassign [run clean.txt [concat $step $checks]] code output
check "a clean output is valid at the event" [expr {$code == 0 && [near [figure $output valid_ms] 0 1e-6]}] $output
lassign [run mean_step.txt [concat $step $checks]] code output
check "a mean 1.5 mV off until 12 ms is valid 6.5 ms after the event" [expr {$code == 0 && [near [figure $output valid_ms] 6.5 0.01]}] $output
lassign [run mean_step.txt [concat $step $checks -figure valid_us:out:1e6]] code output
check "the scale gives microseconds" [near [figure $output valid_us] 6500 10] $output
lassign [run mean_step.txt [concat {-step 250u,100u} $checks] 1] code output
check "mode 1 slides by 100 us and reads 6.4 ms" [expr {$code == 0 && [near [figure $output valid_ms] 6.4 0.01]}] $output
lassign [run mean_step.txt [concat {-step 250u,100u} $checks] 0] code output
check "mode 0 slides by 250 us and reads 6.5 ms" [near [figure $output valid_ms] 6.5 0.01] $output
lassign [run mean_step.txt {-step 250u,100u}] code output
check "a mode-dependent step without a mode fails" [expr {$code != 0 && [figure $output valid_ms] eq ""}] $output

lassign [run amplitude_late.txt [concat $step $checks]] code output
check "an amplitude settling after the mean reads 7.5 ms" [expr {$code == 0 && [near [figure $output valid_ms] 7.5 0.01]}] $output
lassign [run mean_late.txt [concat $step $checks]] code output
check "a mean settling after the amplitude reads 9.5 ms" [expr {$code == 0 && [near [figure $output valid_ms] 9.5 0.01]}] $output
lassign [run glitch.txt [concat $step $checks]] code output
check "a glitch after the first settling moves the time to 16 ms" [expr {$code == 0 && [near [figure $output valid_ms] 16.0 0.01]}] $output

lassign [run never.txt [concat $step $checks]] code output
check "an output 10 % low is never valid and prints nothing" [expr {$code != 0 && [figure $output valid_ms] eq ""}] $output
lassign [run short.txt [concat $step $checks]] code output
check "an output valid for under 5 ms before the last window fails" [expr {$code != 0 && [figure $output valid_ms] eq ""}] $output
lassign [run drifting.txt [concat $step $checks]] code output
check "an output drifting by 0.15 mV in its last window fails" [expr {$code != 0 && [figure $output valid_ms] eq ""}] $output
lassign [run drifting.txt $step] code output
check "without the drift check its settled mean of 0.074 mV gives 6.0 ms" [expr {$code == 0 && [near [figure $output valid_ms] 6.0 0.01]}] $output
lassign [run bad_start.txt [concat $step $checks]] code output
check "REF 0.7 V off at t = 0 fails" [expr {$code != 0 && [figure $output valid_ms] eq ""}] $output
lassign [run too_short.txt [concat $step $checks]] code output
check "a run shorter than a window after the event fails" [expr {$code != 0 && [figure $output valid_ms] eq ""}] $output

lassign [run missing.txt [concat $step $checks]] code output
check "a missing file fails" [expr {$code != 0 && [figure $output valid_ms] eq ""}] $output
lassign [run garbled.txt [concat $step $checks]] code output
check "a garbled file fails" [expr {$code != 0 && [figure $output valid_ms] eq ""}] $output
lassign [run mean_step.txt [concat $step -figure valid_ms:nothing:1e3]] code output
check "a missing vector fails" [expr {$code != 0 && [figure $output valid_ms] eq ""}] $output
lassign [run mean_step.txt {}] code output
check "a missing -step fails" [expr {$code != 0 && [figure $output valid_ms] eq ""}] $output
lassign [run mean_step.txt {-step 250u -error two}] code output
check "a garbled -error fails" [expr {$code != 0 && [figure $output valid_ms] eq ""}] $output

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
