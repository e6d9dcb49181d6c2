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

puts "testing the records' gain"
check "mode 0 reads 9.8 by 1.02" [expr {abs([model_records::gain $parameters 0] - 9.996) < 1e-9}] $parameters
check "mode 1 reads 9.8 by 0.97" [expr {abs([model_records::gain $parameters 1] - 9.506) < 1e-9}] $parameters
check "parameters without the closed-loop gain fail" [catch {model_records::gain [dict remove $parameters check_closed_gain] 0}] ""
check "parameters without the mode's filter gain fail" [catch {model_records::gain [dict remove $parameters FILTER_GAIN_1] 1}] ""
check "a negative gain fails" [catch {model_records::gain [dict replace $parameters check_closed_gain -9.8] 0}] ""

puts "testing the held-phase check of the model run in Icarus"
check "a model within 1 uV of the block run passes" [expr {![catch {model_fit::check_held model 1 -2.9005e-3 -2.9e-3 3.1e-3}]}] ""
check "a model 10 uV off fails" [catch {model_fit::check_held model 1 -2.91e-3 -2.9e-3 3.1e-3}] ""
check "swapped phases fail with CHOP high" [catch {model_fit::check_held model 1 3.1e-3 -2.9e-3 3.1e-3}] ""
check "swapped phases fail with CHOP low" [catch {model_fit::check_held model 0 -2.9e-3 -2.9e-3 3.1e-3}] ""

# Compile the model from a root, optionally patched, for the Icarus runs below
set scratch [file join $root build test_records]
file delete -force $scratch
proc model_copy {name patch} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir [file join $copy model] [file join $copy rtl]
    foreach file [glob [file join $root model *]] { file copy $file [file join $copy model] }
    file copy [file join $root rtl chop_ctrl.sv] [file join $copy rtl]
    if {$patch ne ""} {
        set applied [expr {![catch {exec patch -s -p1 -d $copy -i [file join $root tests cases model $patch]} message]}]
        check "$patch applies to a copy of the model" $applied [expr {$applied ? "" : $message}]
        if {!$applied} { return "" }
    }
    return $copy
}

# Return the fitted parameters of a model case
proc fitted {name} {
    global root
    model_fit::parameters [file join $root tests cases model $name]
}

puts "testing the model held in each phase in Icarus"
foreach {name patch} {product "" offset_unsigned offset_unsigned.patch} {
    set model_bench::root [model_copy $name $patch]
    if {$model_bench::root eq ""} { continue }
    foreach case {good pair_offset pair_offset_plus} {
        set parameters [fitted $case]
        set code [catch {model_bench::model_held [file join $scratch $name $case] $parameters 3.3 1.2 0} held]
        set measured [list [expr {[dict get $parameters check_aout_mv_0] * 1e-3}] [expr {[dict get $parameters check_aout_mv_1] * 1e-3}]]
        if {$name eq "product"} {
            check "$case: the model holds the block run's AOUT in both phases" \
                [expr {$code == 0 && [near [lindex $held 0] [lindex $measured 0] 1e-6] && [near [lindex $held 1] [lindex $measured 1] 1e-6]}] $held
        } elseif {[dict get $parameters PAIR_SIGN] < 0} {
            check "$case: an unsigned pair offset fails the held check" [expr {$code != 0 && [string match "*held with CHOP*" $held]}] $held
        } else {
            check "$case: an unsigned pair offset with a positive sign still holds" [expr {$code == 0}] $held
        }
    }
}

# Return AOUT - REF 10 us before and 20 us after a 300 mV step at INP ends
# The step lasts 1 ms of a 2 ms record, at the model's own solver step.
proc overload {name} {
    global scratch
    set table [model_records::run [file join $scratch $name overload] [fitted good] \
        {MODE 0 KIND 3 AMPLITUDE 0.3 STOP_NS 2.0e6 SAMPLE_NS 1000.0 INPUT_NS 1000.0}]
    set times [dict get $table time]
    set amp [dict get $table amp]
    list [lindex $amp [lsearch -sorted -real -bisect $times 0.99e-3]] [lindex $amp [lsearch -sorted -real -bisect $times 1.02e-3]]
}

puts "testing the model's recovery from overload"
set model_bench::root [file join $scratch product]
lassign [overload product] clipped recovered
check "AOUT clips at VDD under 300 mV at INP" [near $clipped 1.65 1e-6] $clipped
check "AOUT is back within 1 mV of REF 20 us after" [expr {abs($recovered) < 1e-3}] $recovered
set model_bench::root [model_copy stage_windup stage_windup.patch]
if {$model_bench::root ne ""} {
    lassign [overload stage_windup] clipped recovered
    check "a stage that winds up is still clipped 20 us after" [expr {abs($recovered) > 1e-3}] $recovered
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
