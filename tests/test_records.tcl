# Model record analysis tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases records]
source [file join [file dirname [info script]] check.tcl]
source [file join $root scripts model_records.tcl]

# Sample a sine every 0.5 ms for 20 s
proc sine {frequency} {
    set values {}
    for {set i 0} {$i < 40000} {incr i} {
        lappend values [expr {sin(2.0 * acos(-1) * $frequency * $i * 0.5e-3)}]
    }
    return $values
}

# Band-pass of the noise record
proc band {values} {
    set values [model_records::section $values 0.5e-3 high 0.05 0.7071]
    set values [model_records::section $values 0.5e-3 low 150 0.5412]
    model_records::section $values 0.5e-3 low 150 1.3066
}

puts "testing the band-pass of the noise record"
lassign [model_records::spread [band [sine 10]] 20000] rms pp
check "10 Hz passes at an rms of 0.707" [expr {abs($rms - 0.7071) < 0.01}] $rms
check "its peak-to-peak reads 2" [expr {abs($pp - 2.0) < 0.03}] $pp
# a fourth-order Butterworth, warped by the bilinear map at 2 kHz, passes 0.0487 at 300 Hz
lassign [model_records::spread [band [sine 300]] 20000] rms
check "300 Hz passes 0.0487 of its rms" [expr {abs($rms / 0.7071 / 0.0487 - 1.0) < 0.05}] $rms
lassign [model_records::spread [band [sine 0.005]] 20000] rms
check "0.005 Hz falls by (0.005/0.05)^2" [expr {$rms / 0.7071 < 0.02}] $rms

puts "testing the parameter reader"
set parameters [model_records::parameters [file join $cases good.txt]]
check "a parameter file reads BETA 0.1" [expr {[dict get $parameters BETA] == 0.1}] $parameters
check "a garbled parameter fails" [catch {model_records::parameters [file join $cases garbled.txt]}] ""
check "a missing parameter file fails" [catch {model_records::parameters [file join $cases missing.txt]}] ""
check "a missing figure fails" [catch {model_records::figure [file join $cases good.txt] in_nv}] ""

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
