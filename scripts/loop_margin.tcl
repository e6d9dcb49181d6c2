# Loop margin from Tian's two injections
#
# Each case has two tables from the loop bench, NAME_v.txt (voltage injected
# in the probe) and NAME_i.txt (current injected at its node), with the node
# voltage and the probe current as real and imaginary columns vr vi ir ii.
# The loop gain is T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2)), positive
# at low frequency for negative feedback. The worst margin over every 0 dB
# crossing of every case is printed with its crossover. Usage:
#   tclsh scripts/loop_margin.tcl -cases 1_1,1_1k,0_1,0_1k [-prefix loop_]
#     [-closed 1] [-op loop_op.txt -vdd 3.3]

source [file join [file dirname [info script]] wave.tcl]

namespace eval loop {}

# Complex arithmetic on {re im} pairs
proc loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loop::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc loop::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc loop::inv {a} {
    lassign $a ar ai
    set norm [expr {$ar * $ar + $ai * $ai}]
    if {$norm == 0} { error "division by zero in the loop gain" }
    list [expr {$ar / $norm}] [expr {-$ai / $norm}]
}

# Return the loop gain of one point from both injections
proc loop::tian {v1 i1 v2 i2} {
    set cross [sub [mul $i1 $v2] [mul $v1 $i2]]
    set denominator [add [add [mul {2 0} $cross] $v1] $i2]
    set t [inv [sub {1 0} [inv $denominator]]]
    list [expr {-[lindex $t 0]}] [expr {-[lindex $t 1]}]
}

# Read one case's two tables into lists of frequency, magnitude and phase
proc loop::gain {prefix name dir} {
    set tables {}
    foreach kind {v i} {
        set path [file join $dir ${prefix}${name}_$kind.txt]
        set table [wave::read $path]
        foreach column {vr vi ir ii} { wave::column $table $column $path }
        lappend tables $table
    }
    lassign $tables first second
    set frequencies [lindex [dict values $first] 0]
    if {$frequencies ne [lindex [dict values $second] 0]} {
        error "case $name: the two injections have different frequencies"
    }

    set magnitudes {}
    set phases {}
    set previous ""
    set turns 0
    foreach v1r [dict get $first vr] v1i [dict get $first vi] i1r [dict get $first ir] i1i [dict get $first ii] \
            v2r [dict get $second vr] v2i [dict get $second vi] i2r [dict get $second ir] i2i [dict get $second ii] {
        set t [tian [list $v1r $v1i] [list $i1r $i1i] [list $v2r $v2i] [list $i2r $i2i]]
        lappend magnitudes [expr {hypot([lindex $t 0], [lindex $t 1])}]

        # Unwrap the phase from the first point
        set phase [expr {atan2([lindex $t 1], [lindex $t 0]) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase + 360 * $turns - $previous > 180} { incr turns -1 }
            while {$phase + 360 * $turns - $previous < -180} { incr turns }
        }
        set previous [expr {$phase + 360 * $turns}]
        lappend phases $previous
    }
    list $frequencies $magnitudes $phases
}

# Return {margin crossover} of the worst 0 dB crossing of one case
proc loop::margin {name frequencies magnitudes phases} {
    if {[lindex $magnitudes 0] <= 1.0} {
        error "case $name: the loop gain is below 1 at the first frequency"
    }
    if {abs([lindex $phases 0]) > 90} {
        error "case $name: the loop is not negative feedback at the first frequency (phase [format %.1f [lindex $phases 0]] deg)"
    }
    set worst ""
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set m0 [lindex $magnitudes $k-1]
        set m1 [lindex $magnitudes $k]
        if {($m0 - 1.0) * ($m1 - 1.0) > 0 || $m0 == $m1} { continue }

        # Interpolate on log frequency and log magnitude
        set f0 [lindex $frequencies $k-1]
        set f1 [lindex $frequencies $k]
        set share [expr {log($m0) / (log($m0) - log($m1))}]
        set crossover [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        set phase [expr {[lindex $phases $k-1] + $share * ([lindex $phases $k] - [lindex $phases $k-1])}]
        set margin [expr {180.0 + $phase}]
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $crossover]
        }
    }
    if {$worst eq ""} {
        error "case $name: the loop gain never crosses 1"
    }
    return $worst
}

# Return the peaking in dB of a closed-loop table above its first point
proc loop::peaking {path} {
    set table [wave::read $path]
    set gains [wave::column $table gain $path]
    set low [lindex $gains 0]
    if {$low <= 0} { error "$path: no gain at the first frequency" }
    set high [tcl::mathfunc::max {*}$gains]
    expr {20.0 * log10($high / $low)}
}

# Check the operating point lines that the bench wrote
proc loop::check_op {path vdd} {
    if {![file readable $path]} { error "operating point file $path is missing" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] == 0} { error "$path is empty" }
    set lines [lsearch -all -inline -not -glob $lines "#*"]
    if {[llength $lines] == 0} { error "$path holds no operating point" }
    foreach line $lines {
        if {![regexp {^phase (\S+) ref (\S+) aout (\S+) ci1 (\S+)$} $line -> phase ref aout chop]
                || ![string is double -strict $ref] || ![string is double -strict $aout]
                || ![string is double -strict $chop] || $phase ni {0 1}} {
            error "$path: cannot read '$line'"
        }
        if {abs($chop - $phase * $vdd) > 0.1 * $vdd} {
            error "phase $phase holds ci1 at [format %.3f $chop] V, so the choppers are not in that phase"
        }
        if {abs($ref - $vdd / 2.0) > 0.01 || abs($aout) > 0.005} {
            error "phase $phase started from REF at [format %.4f $ref] V and AOUT - REF at [format %.4f $aout] V, not the intended operating point"
        }
        puts "note: phase $phase starts with REF at [format %.4f $ref] V and AOUT - REF at [format %.2f [expr {$aout * 1e3}]] mV"
    }
}

proc loop::main {argv} {
    set options {-cases "" -prefix loop_ -closed 0 -op "" -vdd "" -dir ""}
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error "unknown option $key" }
        dict set options $key $value
    }
    if {[llength $argv] % 2} { error "option [lindex $argv end] has no value" }
    set dir [dict get $options -dir]
    if {$dir eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "no -dir and no SIGNOFF_DIR" }
        set dir $::env(SIGNOFF_DIR)
    }
    set cases [split [dict get $options -cases] ,]
    if {[llength $cases] == 0} { error "no -cases given" }
    set prefix [dict get $options -prefix]

    if {[dict get $options -op] ne ""} {
        set vdd [dict get $options -vdd]
        if {$vdd eq "" && [info exists ::env(SIGNOFF_VDD)]} { set vdd $::env(SIGNOFF_VDD) }
        if {![string is double -strict $vdd]} { error "-op needs -vdd or SIGNOFF_VDD" }
        check_op [file join $dir [dict get $options -op]] $vdd
    }

    set worst ""
    set worst_peaking ""
    foreach name $cases {
        lassign [gain $prefix $name $dir] frequencies magnitudes phases
        lassign [margin $name $frequencies $magnitudes $phases] margin crossover
        set line [format "case %s: %.1f deg at %.4g Hz" $name $margin $crossover]
        if {[dict get $options -closed]} {
            set peak [peaking [file join $dir ${prefix}${name}_closed.txt]]
            append line [format ", closed-loop peaking %.2f dB" $peak]
            if {$worst_peaking eq "" || $peak > $worst_peaking} { set worst_peaking $peak }
        }
        puts $line
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $crossover $name]
        }
    }
    lassign $worst margin crossover name
    puts "note: worst case $name, loop broken at AOUT by Tian's method"
    if {$worst_peaking ne ""} {
        puts [format "note: worst closed-loop peaking from the signal electrode to AOUT - REF is %.2f dB" $worst_peaking]
        puts [format "peaking_db = %.4g" $worst_peaking]
    }
    puts [format "pm_deg = %.4g" $margin]
    puts [format "crossover_hz = %.6g" $crossover]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {loop::main $argv} message]} {
        puts stderr "loop_margin: $message"
        exit 1
    }
}
