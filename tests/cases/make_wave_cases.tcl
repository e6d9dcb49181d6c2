# Waveform cases for the disturbance and window tests
#
# Writes ngspice wrdata tables into the folder it is given, on points spaced
# as a simulator spaces them: coarse between events, dense after each edge.
#   tclsh tests/cases/make_wave_cases.tcl build/wave_cases

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/cases/make_wave_cases.tcl FOLDER"
    exit 2
}
set folder [lindex $argv 0]
file mkdir $folder

# Write one table from a list of times and a command giving a row for a time
proc table {name names times row} {
    global folder
    set channel [open [file join $folder $name] w]
    puts $channel [join [concat time $names] " "]
    foreach t $times {
        puts $channel [join [concat [format %.12e $t] [lmap value [{*}$row $t] {format %.9e $value}]] " "]
    }
    close $channel
    puts "wrote $name"
}

# Return the times of a chopping run: a 5 us grid, and around each chop edge
# the edge, 10 ns before the spike, the spike and 10 ns after it
proc chop_times {stop period} {
    set times {}
    set steps [expr {int(round($stop / 5e-6))}]
    for {set k 0} {$k <= $steps} {incr k} { lappend times [expr {$k * 5e-6}] }
    set edges [expr {int(round(2 * $stop / $period))}]
    for {set k 1} {$k < $edges} {incr k} {
        set edge [expr {$k * $period / 2}]
        foreach offset {10e-9 19e-9 20e-9 30e-9 40e-9 41e-9 60e-9 200e-9} {
            lappend times [expr {$edge + $offset}]
        }
    }
    lsort -real -unique $times
}

# Return the chop level (+1 or -1) at time t, edges 20 ns after the clock
proc level {t period {rate 1}} {
    set phase [expr {fmod(($t - 20e-9) * $rate, $period)}]
    if {$t < 20e-9} { return 1 }
    expr {$phase < $period / 2 ? 1 : -1}
}

# Return 1 inside the 20 ns feedthrough spike after each edge
proc spike {t period} {
    set since [expr {fmod($t, $period / 2)}]
    expr {$t > $period / 4 && $since >= 20e-9 && $since <= 40e-9}
}

# Ripple rows: 0.1 mVpp square, 0.5 mV spikes, a 1 mV source and a phase line
# kind: good, dead (no source), stuck (no phase edges) or slow (half-rate phase)
proc ripple_row {kind t} {
    set period 100e-6
    set square [expr {0.05e-3 * [level $t $period]}]
    set out [expr {$square + 0.5e-3 * [spike $t $period]}]
    set rate [expr {$kind eq "slow" ? 0.5 : 1}]
    set phase [expr {$kind eq "stuck" ? 3.3 : 1.65 + 1.65 * [level $t $period $rate]}]
    set dist [expr {$kind eq "dead" ? 0.0 : 1e-3}]
    list [expr {10 * $out}] $out 0.0 0.0 0.0 $phase $dist
}

set names {amp out ref_error amp_error out_error phase dist}
set raw [chop_times 2e-3 100e-6]
foreach kind {good dead stuck slow} {
    table ripple_$kind.txt $names $raw [list ripple_row $kind]
}

# The same good run resampled on the 5 us grid, as linearize did
set grid {}
for {set k 0} {$k <= 400} {incr k} { lappend grid [expr {$k * 5e-6}] }
table ripple_grid.txt $names $grid [list ripple_row good]

# Tone rows: 50 uV at FOUT from a source of the given amplitude, on uneven points
proc tone_row {source t} {
    set s [expr {sin(2 * acos(-1) * 100 * $t)}]
    list [expr {0.5e-3 * $s}] [expr {50e-6 * $s}] 0.0 0.0 0.0 [expr {$source * $s}]
}
set uneven {}
set t 0.0
set k 0
while {$t < 40e-3} {
    lappend uneven $t
    set t [expr {$t + (3 + 2 * ($k % 3)) * 1e-6}]
    incr k
}
lappend uneven 40e-3
foreach {kind source} {tone 1e-3 dead 0.0 double 2e-3} {
    table tone_$kind.txt {amp out ref_error amp_error out_error dist} $uneven [list tone_row $source]
}

# A ramp of 1 V/ms on points that miss every window start
proc ramp_row {t} { list [expr {$t * 1e3}] }
table ramp_uneven.txt {amp} {0 0.3e-3 0.7e-3 1.2e-3 1.9e-3 2.6e-3 3.0e-3} ramp_row

# Clock and phase rows for the edge check: a 10 kHz clock with 10 ns edges
# that rises at 25 us, and a phase line that follows each clock edge 15 ns
# after its middle
# kind: good, late (one phase edge 1 us late), stepped (one clock rise between
# samples 1 us apart, its phase edge late) or missing (one clock period with no
# phase edges)
set clock_period 100e-6
set clock_start 25e-6
proc clock_edge {k} {
    global clock_period clock_start
    expr {$clock_start + $k * $clock_period / 2}
}
proc clock_row {kind t} {
    global clock_period clock_start
    set since [expr {$t - $clock_start}]
    if {$since < 0} { return [list 0.0 0.0] }
    set k [expr {int(floor($since / ($clock_period / 2)))}]
    set into [expr {$since - $k * $clock_period / 2}]
    set rising [expr {$k % 2 == 0}]
    set ramp [expr {min(1.0, $into / 10e-9)}]
    set clock [expr {1.2 * ($rising ? $ramp : 1.0 - $ramp)}]
    set delay 20e-9
    if {($kind eq "late" || $kind eq "stepped") && $k == 24} { set delay 1.0e-6 }
    set switched [expr {$into >= $delay}]
    set high [expr {$rising ? $switched : !$switched}]
    if {$kind eq "missing" && ($k == 30 || $k == 31)} { set high 0 }
    list $clock [expr {3.3 * $high}]
}
proc clock_times {kind} {
    set times {}
    for {set k 0} {$k <= 400} {incr k} { lappend times [expr {$k * 5e-6}] }
    for {set k 0} {$k < 40} {incr k} {
        set edge [clock_edge $k]
        if {$kind eq "stepped" && $k == 24} {
            lappend times [expr {$edge - 0.4e-6}] [expr {$edge + 0.6e-6}] [expr {$edge + 1.0e-6}] [expr {$edge + 1.001e-6}]
            continue
        }
        foreach offset {0 5e-9 10e-9 19e-9 20e-9 21e-9 1e-6 1.001e-6} {
            lappend times [expr {$edge + $offset}]
        }
    }
    lsort -real -unique $times
}
foreach kind {good late stepped missing} {
    table edges_$kind.txt {clock phase} [clock_times $kind] [list clock_row $kind]
}

# Bias and follow rows: a bias that holds, one that is dead from the start and
# one that dies, and FOUT that follows AOUT's mean or stays 20 mV away
proc bias_row {kind t} {
    set bias [expr {$kind eq "dead" ? 0.0 : ($kind eq "dies" && $t > 1.5e-3 ? 0.02 : 0.5)}]
    set square [expr {1e-3 * [level $t 100e-6]}]
    set out [expr {$kind eq "stuck" ? 20e-3 : 2e-3}]
    list $bias [expr {2e-3 + $square}] $out
}
foreach kind {good dead dies stuck} {
    table bias_$kind.txt {bias amp out} $raw [list bias_row $kind]
}

# Tone rows whose amplitude at FOUT changes from one 100 Hz period to the next
# kind: grows (50 uV, then 100 uV from 30 ms) or shrinks (100 uV, then 50 uV)
proc tone_step_row {kind t} {
    set s [expr {sin(2 * acos(-1) * 100 * $t)}]
    set late [expr {$t >= 30e-3}]
    set size [expr {($kind eq "grows") == $late ? 100e-6 : 50e-6}]
    list [expr {$size * $s}] [expr {1e-3 * $s}]
}
foreach kind {grows shrinks} {
    table tone_$kind.txt {out dist} $uneven [list tone_step_row $kind]
}
