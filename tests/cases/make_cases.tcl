# Test waveforms for the measurement scripts
#
# Writes the files in this folder that the script tests read. Run it from
# this folder after changing a case: tclsh make_cases.tcl

set pi [expr {acos(-1)}]

# Write a wrdata-style table
proc table {path names rows} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9e $value}] " "]
    }
    close $channel
    puts "wrote $path"
}

# 5 mV at 100 Hz on 1 mV DC with a 4 kHz square ripple, 10 us steps
set rows {}
for {set i 0} {$i <= 1500} {incr i} {
    set t [expr {$i * 1e-5}]
    set square [expr {fmod($t + 1e-9, 250e-6) < 125e-6 ? 2e-3 : -2e-3}]
    lappend rows [list $t [expr {1e-3 + 5e-3 * sin(2 * $pi * 100 * $t + 0.3) + $square}] [expr {-2.5e-3 * cos(2 * $pi * 100 * $t)}]]
}
table sine_100hz.txt {time amp out} $rows

# Chopped square of +-10 mV around +30 uV, 4 kHz, with a decaying start
set rows {}
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * 1e-6}]
    set square [expr {fmod($t + 1e-9, 250e-6) < 125e-6 ? 10e-3 : -10e-3}]
    lappend rows [list $t [expr {30e-6 + $square + 0.05 * exp(-$t / 20e-6)}]]
}
table square_offset.txt {time amp} $rows

# Square of +-1 mV at 4 kHz whose mean steps up by 0.5 mV every 2 ms: its
# span over 6 ms is 3.5 mV, while each chop period spans 2 mV
set rows {}
for {set i 0} {$i <= 6000} {incr i} {
    set t [expr {$i * 1e-6}]
    set square [expr {fmod($t + 1e-9, 250e-6) < 125e-6 ? 1e-3 : -1e-3}]
    lappend rows [list $t [expr {$square + 0.5e-3 * floor(($t + 1e-9) / 2e-3)}]]
}
table square_steps.txt {time amp} $rows

# A table with a broken row
set channel [open garbled_wave.txt w]
puts $channel "time amp"
puts $channel "0 1e-3"
puts $channel "1e-6 nan?"
puts $channel "2e-6 1e-3"
close $channel
puts "wrote garbled_wave.txt"

# Noise plots: a chopped device, a later device and a resistor
# Output noise is given in V/rtHz at 1, 10, 4000 and 10000 Hz; the gain is 10
# at 1 and 10 Hz and 8 at 4000 and 10000 Hz.
proc raw {path chopped later resistor} {
    set freqs {1 10 4000 10000}
    set gains {10 10 8 8}
    set names [list frequency inoise_spectrum onoise_n.xdut.xamp.xstage.xpair.xm1.nsg13_hv_pmos \
        onoise_n.xdut.xamp.xstage.xpair.xm1.nsg13_hv_pmos_flicker onoise_n.xdut.xamp.xstage.xload.xp1.nsg13_hv_pmos \
        onoise_n.xdut.xamp.xfb.xrin.nr1 "onoise_n.xdut.xamp.xfb.xrin.nr1_body thermal noise" onoise_spectrum]
    set channel [open $path w]
    puts $channel "Title: noise case"
    puts $channel "Plotname: Noise Spectral Density Curves"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [llength $names]"
    puts $channel "No. Points: [llength $freqs]"
    puts $channel "Variables:"
    set k 0
    foreach name $names {
        puts $channel "\t$k\t$name\tvoltage-density"
        incr k
    }
    puts $channel "Values:"
    set p 0
    foreach f $freqs gain $gains {
        set a [lindex $chopped $p]
        set b [lindex $later $p]
        set c [lindex $resistor $p]
        set total [expr {sqrt($a * $a + $b * $b + $c * $c)}]
        set values [list $f [expr {$total / $gain}] $a [expr {0.5 * $a}] $b $c $c $total]
        puts $channel " $p\t[format %.9e [lindex $values 0]]"
        foreach value [lrange $values 1 end] {
            puts $channel "\t[format %.9e $value]"
        }
        incr p
    }
    close $channel
    puts "wrote $path"
}

# Phase 1: chopped 800 nV at 4 kHz (100 nV in), later 300 nV at 10 Hz (30 nV in),
# resistor 400 nV at 10 Hz (40 nV in): 130 nV/rtHz from the two, sqrt(100^2+30^2+40^2) = 111.8 nV
raw noise_a/noise_phase1.raw {4e-6 2e-6 800e-9 640e-9} {1e-6 300e-9 50e-9 40e-9} {400e-9 400e-9 320e-9 320e-9}
# Phase 2: chopped 400 nV at 4 kHz (50 nV in), same others: sqrt(50^2+30^2+40^2) = 70.71 nV
raw noise_a/noise_phase2.raw {4e-6 2e-6 400e-9 320e-9} {1e-6 300e-9 50e-9 40e-9} {400e-9 400e-9 320e-9 320e-9}
# The same two phases in the other order
raw noise_b/noise_phase1.raw {4e-6 2e-6 400e-9 320e-9} {1e-6 300e-9 50e-9 40e-9} {400e-9 400e-9 320e-9 320e-9}
raw noise_b/noise_phase2.raw {4e-6 2e-6 800e-9 640e-9} {1e-6 300e-9 50e-9 40e-9} {400e-9 400e-9 320e-9 320e-9}

# A noise plot with a broken value and a second plot cut short
file mkdir noise_garbled
set channel [open noise_a/noise_phase1.raw r]
set text [read $channel]
close $channel
set channel [open noise_garbled/noise_phase1.raw w]
puts -nonewline $channel [regsub {\t3\.0+e-07} $text "\t3.0e-07x"]
close $channel
set channel [open noise_garbled/noise_phase2.raw w]
puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
close $channel
puts "wrote noise_garbled"

# Loop gain cases for Tian's method
# A driver E = -A vf behind 1 Ohm feeds the probe, and the return side loads
# it with 1 Ohm, so the true loop gain is A / 2. With A / 2 = 1000 and poles at
# 100 Hz and p2, the margin is 60.07 deg at 86.60 kHz (p2 = 150 kHz) and
# 47.12 deg at 73.19 kHz (p2 = 78.6 kHz).
proc tian_case {path gain p1 p2 probe_v probe_i} {
    set rows {}
    for {set k 0} {$k <= 140} {incr k} {
        set f [expr {10.0 * 10 ** ($k / 20.0)}]

        # A = gain / ((1 + j f/p1) (1 + j f/p2))
        set dr [expr {1.0 - $f * $f / ($p1 * $p2)}]
        set di [expr {$f / $p1 + $f / $p2}]
        set norm [expr {$dr * $dr + $di * $di}]
        set ar [expr {$gain * $dr / $norm}]
        set ai [expr {-$gain * $di / $norm}]

        # vf = (Ii - Vi) / (2 + A), V at the driver side = vf + Vi, I = vf
        set br [expr {2.0 + $ar}]
        set bi $ai
        set bnorm [expr {$br * $br + $bi * $bi}]
        set nr [expr {$probe_i - $probe_v}]
        set vfr [expr {$nr * $br / $bnorm}]
        set vfi [expr {-$nr * $bi / $bnorm}]
        lappend rows [list $f [expr {$vfr + $probe_v}] $vfi $vfr $vfi]
    }
    table $path {frequency vr vi ir ii} $rows
}

file mkdir loop
tian_case loop/a_v.txt 2000 100 150e3 1 0
tian_case loop/a_i.txt 2000 100 150e3 0 1
tian_case loop/b_v.txt 2000 100 78.6e3 1 0
tian_case loop/b_i.txt 2000 100 78.6e3 0 1
tian_case loop/positive_v.txt -2000 100 150e3 1 0
tian_case loop/positive_i.txt -2000 100 150e3 0 1
tian_case loop/low_v.txt 1.0 100 150e3 1 0
tian_case loop/low_i.txt 1.0 100 150e3 0 1

# Closed-loop gains: 10 rising to a peak of 11.22 (1 dB), and flat
set rows {}
for {set k 0} {$k <= 140} {incr k} {
    set f [expr {10.0 * 10 ** ($k / 20.0)}]
    lappend rows [list $f [expr {10.0 + 1.22 * exp(-8.0 * (log10($f) - 5) ** 2)}]]
}
table loop/a_closed.txt {frequency gain} $rows
set rows {}
for {set k 0} {$k <= 140} {incr k} {
    lappend rows [list [expr {10.0 * 10 ** ($k / 20.0)}] 10.0]
}
table loop/b_closed.txt {frequency gain} $rows

# A broken table, and operating points good and bad
set channel [open loop/a_v.txt r]
set text [read $channel]
close $channel
file mkdir loop/garbled
set channel [open loop/garbled/a_v.txt w]
puts -nonewline $channel [regsub {\n(\s*\S+\s+\S+)} $text "\n\\1 extra"]
close $channel
file copy -force loop/a_i.txt loop/garbled/a_i.txt
proc op_file {path lines} {
    set channel [open $path w]
    puts $channel "# operating point of each phase"
    foreach line $lines { puts $channel $line }
    close $channel
    puts "wrote $path"
}
op_file loop/op_good.txt {"phase 1 ref 1.65 aout 0.0002 ci1 3.3" "phase 0 ref 1.6502 aout -0.0001 ci1 0.0"}
op_file loop/op_ref_low.txt {"phase 1 ref 1.65 aout 0.0002 ci1 3.3" "phase 0 ref 0.79 aout 0.0003 ci1 0.0"}
op_file loop/op_phase_stuck.txt {"phase 1 ref 1.65 aout 0.0002 ci1 3.3" "phase 0 ref 1.65 aout 0.0002 ci1 3.3"}

# Start and drift cases: 5 mV at 100 Hz with 0.25 mV of second harmonic and a
# 4 kHz square of 2 mV on out, REF 1 mV above VDD/2; the drifting ones add a
# ramp of +-0.5 mV over 5 to 15 ms
proc settle_case {path ramp start_error} {
    global pi
    set rows {}
    for {set i 0} {$i <= 1500} {incr i} {
        set t [expr {$i * 1e-5}]
        set square [expr {fmod($t + 1e-9, 250e-6) < 125e-6 ? 2e-3 : -2e-3}]
        set drift [expr {$t > 5e-3 ? $ramp * ($t - 5e-3) / 10e-3 : 0.0}]
        set out [expr {5e-3 * sin(2 * $pi * 100 * $t) + 0.25e-3 * sin(4 * $pi * 100 * $t) + $square + $drift}]
        lappend rows [list $t $out $out [expr {$i == 0 ? $start_error : 1e-3}]]
    }
    table $path {time amp out ref_error} $rows
}
settle_case settle_good.txt 0 1e-3
settle_case settle_rising.txt 0.5e-3 1e-3
settle_case settle_falling.txt -0.5e-3 1e-3
settle_case settle_bad_start.txt 0 -0.71

# Block results for the model's fit
# The loop is tian_case's with a loop gain of 1000 and poles at 100 Hz and
# 150 kHz, with a first stage of 50 behind the first pole. The closed loop is
# 10 with a 80 kHz pole and a feedback factor of 0.1. The filters are biquads
# of 350 Hz (Q 0.8) and 1 kHz (Q 0.9) at a gain of 0.99, behind a third pole
# of 3 kHz and 5 kHz, plus -0.005 of AOUT high-passed at 40 kHz.
proc model_loop {dir} {
    file mkdir $dir
    tian_case $dir/blocks_i.txt 2000 100 150e3 0 1
    tian_case $dir/blocks_v.txt 2000 100 150e3 1 0
    set channel [open $dir/blocks_v.txt r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set rows {}
    foreach line [lrange $lines 1 end] {
        set f [lindex $line 0]
        set norm [expr {1.0 + ($f / 100.0) ** 2}]
        lappend rows [concat $line [expr {50.0 / $norm}] [expr {-50.0 * $f / 100.0 / $norm}]]
    }
    table $dir/blocks_v.txt {frequency vr vi ir ii stage_r stage_i} $rows
}
proc model_closed {path corner quality pole sign} {
    set rows {}
    for {set k 0} {$k <= 140} {incr k} {
        set f [expr {10.0 * 10 ** ($k / 20.0)}]
        set norm [expr {1.0 + ($f / 80e3) ** 2}]
        set ar [expr {10.0 / $norm}]
        set ai [expr {-10.0 * $f / 80e3 / $norm}]

        # biquad times the third pole: 0.99 / ((1 - x^2 + j x/Q) (1 + j f/pole))
        set x [expr {$f / $corner}]
        set dr [expr {1.0 - $x * $x}]
        set di [expr {$x / $quality}]
        set y [expr {$f / $pole}]
        set er [expr {$dr - $di * $y}]
        set ei [expr {$di + $dr * $y}]
        set enorm [expr {$er * $er + $ei * $ei}]
        set hr [expr {$sign * 0.99 * $er / $enorm}]
        set hi [expr {-$sign * 0.99 * $ei / $enorm}]

        # feedthrough: -0.005 j z / (1 + j z), z = f / 40 kHz
        set z [expr {$f / 40e3}]
        set hr [expr {$hr - 0.005 * $z * $z / (1.0 + $z * $z)}]
        set hi [expr {$hi - 0.005 * $z / (1.0 + $z * $z)}]
        lappend rows [list $f $ar $ai 0.1 0.0 $hr $hi]
    }
    table $path {frequency amp_r amp_i beta_r beta_i filter_r filter_i} $rows
}
proc model_log {path pair1 ci1 {aout0 0.2} {aout1 -0.1} {pair0 9.99}} {
    set channel [open $path w]
    puts $channel "op_0 ref 1.65 vdd 3.3 aout_mv $aout0 filter_mv 0.3 ci1 0"
    puts $channel "pair_gain_0 = $pair0"
    puts $channel "op_1 ref 1.65 vdd 3.3 aout_mv $aout1 filter_mv 0.1 ci1 $ci1"
    puts $channel "pair_gain_1 = $pair1"
    puts $channel "fsel_0 0"
    puts $channel "fsel_1 3.3"
    close $channel
}
foreach {name pair1 ci1 sign} {good -9.99 3.3 1 same_sign 9.99 3.3 1 stuck -9.99 0 1 inverted -9.99 3.3 -1} {
    model_loop model/$name
    model_closed model/$name/blocks_closed_0.txt 350 0.8 3e3 $sign
    model_closed model/$name/blocks_closed_1.txt 1000 0.9 5e3 $sign
    model_log model/$name/blocks.log $pair1 $ci1
}

# A pair offset of about 300 uV, held phases of +3.1 mV (CHOP low) and -2.9 mV
# (CHOP high), with the pair's transfer negative and positive with CHOP high
foreach {name pair0 pair1} {pair_offset 9.99 -9.99 pair_offset_plus -9.99 9.99} {
    model_loop model/$name
    model_closed model/$name/blocks_closed_0.txt 350 0.8 3e3 1
    model_closed model/$name/blocks_closed_1.txt 1000 0.9 5e3 1
    model_log model/$name/blocks.log $pair1 3.3 3.1 -2.9 $pair0
}
file mkdir model/garbled
foreach file {blocks_v.txt blocks_i.txt blocks_closed_0.txt blocks_closed_1.txt} {
    file copy -force model/good/$file model/garbled/$file
}
set channel [open model/good/blocks.log r]
set text [read $channel]
close $channel
set channel [open model/garbled/blocks.log w]
puts -nonewline $channel [string map {"pair_gain_1 = -9.99" "pair_gain_1 = -9.9x"} $text]
close $channel
puts "wrote model"
