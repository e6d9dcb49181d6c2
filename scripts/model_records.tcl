# Long records on the model
#
# Reads the model bench's fitted parameters and the noise bench's figures
# from a signoff sim folder, then runs the records in Icarus. Usage:
#   tclsh scripts/model_records.tcl build/runs/model_records

source [file join [file dirname [info script]] model_bench.tcl]
source [file join [file dirname [info script]] fourier.tcl]

namespace eval model_records {
    variable root $model_bench::root
    variable gain_frequencies {0.05 0.1 0.5 1 5 10 50 100 200 350 500 1000 2000 5000}
}

# Read "NAME value" lines of the bench's parameter file
proc model_records::parameters {path} {
    if {![file readable $path]} { error "parameter file $path is missing" }
    set channel [open $path r]
    set parameters [dict create]
    foreach line [split [string trim [read $channel]] "\n"] {
        if {![regexp {^([A-Za-z_0-9]+) (\S+)$} $line - name value] || ![string is double -strict $value]} {
            close $channel
            error "$path: '$line' is not a parameter line"
        }
        dict set parameters $name $value
    }
    close $channel
    return $parameters
}

# Return the DC gain from INP to FOUT in a mode, from the block runs' fit
proc model_records::gain {parameters mode} {
    foreach name [list check_closed_gain FILTER_GAIN_$mode] {
        if {![dict exists $parameters $name]} { error "the model parameters hold no $name" }
    }
    set gain [expr {[dict get $parameters check_closed_gain] * [dict get $parameters FILTER_GAIN_$mode]}]
    if {$gain <= 0} { error "the block runs give a gain of [format %g $gain] in mode $mode" }
    return $gain
}

# Read one figure that a bench's post script printed
proc model_records::figure {path name} {
    if {![file readable $path]} { error "bench log $path is missing" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)$" $text - value] || ![string is double -strict $value]} {
        error "$path: no $name"
    }
    return $value
}

# Run records_tb once in its own folder and return its table
proc model_records::run {dir parameters settings} {
    file mkdir $dir
    set generated [file join $dir model_parameters.sv]
    model_bench::defparams $generated records_tb.dut $parameters
    set defines {}
    dict for {name value} $settings { lappend defines -Precords_tb.$name=$value }
    model_bench::icarus $dir records_tb $generated $defines model.log
    wave::read [file join $dir record.txt]
}

# Apply a bilinear second-order section given by its analogue prototype
# kind is low or high, at corner Hz with quality q, on samples every step s
proc model_records::section {values step kind corner quality} {
    set k [expr {tan(acos(-1) * $corner * $step)}]
    set norm [expr {1.0 / (1.0 + $k / $quality + $k * $k)}]
    if {$kind eq "low"} {
        set b0 [expr {$k * $k * $norm}]
        set b1 [expr {2.0 * $b0}]
        set b2 $b0
    } else {
        set b0 $norm
        set b1 [expr {-2.0 * $norm}]
        set b2 $norm
    }
    set a1 [expr {2.0 * ($k * $k - 1.0) * $norm}]
    set a2 [expr {(1.0 - $k / $quality + $k * $k) * $norm}]
    set x1 0.0; set x2 0.0; set y1 0.0; set y2 0.0
    set out {}
    foreach x $values {
        set y [expr {$b0 * $x + $b1 * $x1 + $b2 * $x2 - $a1 * $y1 - $a2 * $y2}]
        set x2 $x1; set x1 $x; set y2 $y1; set y1 $y
        lappend out $y
    }
    return $out
}

# Return {rms pp} of values from index on
proc model_records::spread {values index} {
    set window [lrange $values $index end]
    set sum 0.0
    foreach value $window { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / [llength $window]}]
    set squares 0.0
    foreach value $window { set squares [expr {$squares + ($value - $mean) ** 2}] }
    list [expr {sqrt($squares / [llength $window])}] \
        [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]
}

proc model_records::main {argv} {
    variable gain_frequencies
    if {[llength $argv] != 1} { error "usage: tclsh scripts/model_records.tcl FOLDER" }
    set folder [file normalize [lindex $argv 0]]
    set parameters [parameters [file join $folder sim spec model tt_mode_0.0 model_parameters.txt]]
    puts "note: model parameters from the model bench at tt, all figures below come from the model"
    foreach mode {0 1} {
        set gains($mode) [gain $parameters $mode]
        puts [format "note: gain from INP to FOUT in mode %d from the block runs: %.5g" $mode $gains($mode)]
    }

    # ECG-shaped record, 1 mV R waves for 10 s in ECG mode
    puts "records: ECG shape, 10 s"
    set table [run [file join $folder ecg] [dict merge $parameters {STEP_NS 2000.0}] \
        {MODE 0 KIND 0 AMPLITUDE 1.0e-3 STOP_NS 10.0e9 SAMPLE_NS 200000.0}]
    set times [dict get $table time]
    set index [lsearch -sorted -real -bisect $times 1.0]
    set inputs [lrange [dict get $table input] $index end]
    set outputs [lrange [dict get $table out] $index end]
    set peak [tcl::mathfunc::max {*}$outputs]
    set error 0.0
    foreach x $inputs y $outputs { set error [expr {$error + ($y - $gains(0) * $x) ** 2}] }
    set error [expr {sqrt($error / [llength $inputs])}]
    puts [format "ecg_r_peak_mv = %.4f" [expr {$peak * 1e3}]]
    puts [format "ecg_rms_error_pct = %.3f" [expr {100.0 * $error / ($gains(0) * [tcl::mathfunc::max {*}$inputs])}]]

    # Output noise over 0.05 to 150 Hz, with the noise bench's densities as white
    foreach mode {0 1} {
        set log [file join $folder sim spec noise tt_mode_$mode.0 post.log]
        set amplifier [expr {[figure $log in_nv] * 1e-9}]
        set filter [expr {[figure $log filter_nv] * 1e-9}]
        puts "records: noise in mode $mode, 60 s, amplifier [format %.4g [expr {$amplifier * 1e9}]] and filter [format %.4g [expr {$filter * 1e9}]] nV/rtHz"
        set table [run [file join $folder noise_$mode] \
            [dict merge $parameters [list NOISE_INPUT $amplifier NOISE_FILTER $filter NOISE_SEED [expr {11 + $mode}] STEP_NS 10000.0]] \
            [list MODE $mode KIND 2 STOP_NS 60.0e9 SAMPLE_NS 500000.0]]
        set values [dict get $table out]
        set step 0.5e-3
        set values [section $values $step high 0.05 0.7071]
        set values [section $values $step low 150 0.5412]
        set values [section $values $step low 150 1.3066]
        lassign [spread $values [expr {int(20.0 / $step)}]] rms pp
        puts [format "noise_%d_rms_uv = %.4g" $mode [expr {$rms / $gains($mode) * 1e6}]]
        puts [format "noise_%d_uvpp = %.4g" $mode [expr {6.6 * $rms / $gains($mode) * 1e6}]]
        puts [format "noise_%d_observed_uvpp = %.4g" $mode [expr {$pp / $gains($mode) * 1e6}]]
    }

    # Gain from 0.05 Hz to 5 kHz in each mode, 5 mV sine, after 20 ms of settling
    foreach mode {0 1} {
        foreach frequency $gain_frequencies {
            set period [expr {1.0 / $frequency}]
            set settle 20e-3
            set count [expr {$period < 10e-3 ? int(ceil(10e-3 / $period)) : 1}]
            set stop [expr {$settle + $count * $period}]
            set step [expr {min(10000.0, 1.0e9 * $period / 200.0)}]
            set table [run [file join $folder gain_$mode] [dict merge $parameters [list STEP_NS $step]] \
                [list MODE $mode KIND 1 AMPLITUDE 5.0e-3 FREQUENCY $frequency STOP_NS [expr {$stop * 1e9}] \
                    SAMPLE_NS [expr {1.0e9 * $period / 100.0}] INPUT_NS [expr {min(10000.0, $step)}]]]
            set times [dict get $table time]
            set index [lsearch -sorted -real -bisect $times [expr {$stop - $count * $period}]]
            set input [fourier::amplitude $times [dict get $table input] $index $frequency]
            set output [fourier::amplitude $times [dict get $table out] $index $frequency]
            puts [format "gain_%d_%g_hz = %.5g" $mode $frequency [expr {$output / $input}]]
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model_records::main $argv} message]} {
        puts stderr "model_records: $message"
        exit 1
    }
}
