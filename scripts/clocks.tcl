# Chop clocks written out edge by edge
#
# ngspice steps over the end of a PULSE source's rise in some periods, which
# makes CHOP change a microsecond late there. A PWL that names every corner
# keeps each edge, so the fixture's clocks are written out here. Usage:
#   tclsh scripts/clocks.tcl > benches/clocks.inc

namespace eval clocks {
    # name, frequency, first rising edge at a quarter period, written length
    variable sources {
        {vclk4 clk4k_s 4k 4e3}
        {vclk10 clk10k_s 10k 10e3}
    }
    variable length 50e-3
    variable edge 10e-9
}

# Return one clock's PWL element, a period to a line
# The levels and the falling edges are expressions of the bench's duty,
# vddd and clock stop, so that one file serves every corner and bench.
proc clocks::source {name node label frequency} {
    variable length
    variable edge
    set period [expr {1.0 / $frequency}]
    set delay [expr {0.25 * $period}]
    set count [expr {int(floor(($length - $delay) / $period))}]
    set lines [list "$name $node 0 pwl(0 0"]
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$delay + $k * $period}]
        set level "{$k < ${name}_pulses ? vddd : 0}"
        lappend lines [format "+ %.10g 0 %.10g %s {%.10g+duty/%s} %s {%.10g+duty/%s} 0" \
            $rise [expr {$rise + $edge}] $level $rise $label $level [expr {$rise + $edge}] $label]
    }
    lappend lines "+ )"
    join $lines "\n"
}

proc clocks::main {} {
    variable sources
    variable length
    puts "* Chop clocks written out edge by edge"
    puts "* Written by scripts/clocks.tcl; edit that script, not this file."
    puts "* Each clock rises at a quarter period, with 10 ns edges and duty {duty}, and"
    puts "* runs for [format %g [expr {$length * 1e3}]] ms. With {clock_stop} set, the clock of the starting mode"
    puts "* stays low from the first pulse that would begin at or after then."
    puts ""
    puts ".param vclk4_pulses={clock_stop > 0 && mode < 0.5 ? ceil((clock_stop-0.25/4k)*4k) : 1e9}"
    puts ".param vclk10_pulses={clock_stop > 0 && mode > 0.5 ? ceil((clock_stop-0.25/10k)*10k) : 1e9}"
    foreach spec $sources {
        lassign $spec name node label frequency
        puts ""
        puts [source $name $node $label $frequency]
    }
}

clocks::main
