# Datasheet plots
#
# Draws the datasheet's curves with gnuplot from the runs that
# `make run-model-records` leaves at tt, into doc/img. Usage:
#   tclsh scripts/datasheet_plots.tcl build/runs/model_records

source [file join [file dirname [info script]] noise_split.tcl]
source [file join [file dirname [info script]] model_fit.tcl]

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable chopped {xdut.xamp.xstage.xci xdut.xamp.xstage.xpair xdut.xamp.xstage.xsink xdut.xamp.xstage.xco}
}

# Write columns of numbers to a data file
proc plots::write {path rows} {
    set channel [open $path w]
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
}

# Return {frequency nV/rtHz} rows of the chopped estimate of one noise plot
# Devices ahead of the output chopper count at the chop frequency, the rest at
# their own frequency, as the noise bench takes them at 10 Hz.
proc plots::noise_rows {path fchop {only {}}} {
    variable chopped
    lassign [noise_split::read_raw $path] names columns
    set freqs [lindex $columns [lsearch -exact $names frequency]]
    set out [lindex $columns [lsearch -exact $names onoise_spectrum]]
    set in [lindex $columns [lsearch -exact $names inoise_spectrum]]
    set devices [noise_split::device_totals $names]
    set rows {}
    foreach f $freqs {
        if {$f > $fchop / 2.0} break
        set total 0.0
        foreach device $devices {
            set name [string range $device [expr {[string first . $device] + 1}] end]
            if {[llength $only] && ![noise_split::prefixed $name $only]} continue
            set at [expr {[noise_split::prefixed $name $chopped] ? $fchop : $f}]
            set gain [expr {[noise_split::at $freqs $out $at] / [noise_split::at $freqs $in $at]}]
            set v [expr {[noise_split::at $freqs [lindex $columns [lsearch -exact $names $device]] $at] / $gain}]
            set total [expr {$total + $v * $v}]
        }
        lappend rows [list $f [expr {sqrt($total) * 1e9}]]
    }
    return $rows
}

# Run one gnuplot script
proc plots::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is missing" }
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    close $channel
}

proc plots::main {argv} {
    variable root
    if {[llength $argv] != 1} { error "usage: tclsh scripts/datasheet_plots.tcl FOLDER" }
    set sim [file join [file normalize [lindex $argv 0]] sim spec]
    set data [file join $root build plots]
    set images [file join $root doc img]
    file mkdir $data $images
    set style "set terminal pngcairo size 640,400 font 'Sans,10'\nset grid\nset key top right"

    # Noise ahead of the filter and at FOUT, referred to INP
    foreach mode {0 1} fchop {4000 10000} {
        set dir [file join $sim noise tt_mode_$mode.0]
        write [file join $data noise_amp_$mode.dat] [noise_rows [file join $dir noise_phase1.raw] $fchop]
        write [file join $data noise_fout_$mode.dat] [noise_rows [file join $dir noise_filter.raw] $fchop]
    }
    puts "plots: noise"
    gnuplot "$style
set output '$images/noise.png'
set logscale xy
set xlabel 'Frequency (Hz)'
set ylabel 'Input-referred noise (nV/rtHz)'
set title 'Noise at tt, estimate from .noise with the choppers held'
plot '$data/noise_amp_0.dat' with lines lw 2 title 'AOUT, ECG', \\
     '$data/noise_amp_1.dat' with lines lw 2 title 'AOUT, EMG', \\
     '$data/noise_fout_0.dat' with lines lw 2 title 'FOUT, ECG', \\
     '$data/noise_fout_1.dat' with lines lw 2 title 'FOUT, EMG'"

    # Filter response in both modes
    set dir [file join $sim model tt_mode_0.0]
    foreach mode {0 1} {
        lassign [model_fit::response [file join $dir blocks_closed_$mode.txt] filter_r filter_i] frequencies magnitudes
        set rows {}
        foreach f $frequencies m $magnitudes {
            if {$f >= 10 && $f <= 1e5} { lappend rows [list $f [expr {20.0 * log10($m)}]] }
        }
        write [file join $data filter_$mode.dat] $rows
    }
    puts "plots: filter"
    gnuplot "$style
set output '$images/filter.png'
set logscale x
set xrange \[10:1e5\]
set yrange \[-80:5\]
set xlabel 'Frequency (Hz)'
set ylabel 'FOUT / AOUT (dB)'
set title 'Filter response at tt, schematic with the drawn core extracted'
plot '$data/filter_0.dat' with lines lw 2 title 'ECG', '$data/filter_1.dat' with lines lw 2 title 'EMG'"

    # Loop gain and phase, phase 0, 10 kOhm electrode
    lassign [loop::gain blocks "" $dir] frequencies magnitudes phases
    set rows {}
    foreach f $frequencies m $magnitudes p $phases {
        if {$f >= 10 && $f <= 1e7} { lappend rows [list $f [expr {20.0 * log10($m)}] $p] }
    }
    write [file join $data loop.dat] $rows
    puts "plots: loop"
    gnuplot "$style
set output '$images/loop.png'
set logscale x
set xlabel 'Frequency (Hz)'
set ylabel 'Loop gain (dB)'
set y2label 'Phase (deg)'
set y2tics
set ytics nomirror
set title 'Loop gain at AOUT (Tian), tt, ECG phase 0, 10 kOhm electrode'
plot '$data/loop.dat' using 1:2 with lines lw 2 title 'gain', '$data/loop.dat' using 1:3 axes x1y2 with lines lw 2 title 'phase'"

    # Chopped transient at FOUT with 1 mV at the pair, transistors and model
    foreach file {ripple model_ripple} {
        set table [wave::read [file join $dir $file.txt]]
        set rows {}
        foreach t [dict get $table time] out [dict get $table out] {
            if {$t >= 7e-3} { lappend rows [list [expr {$t * 1e3}] [expr {$out * 1e3}]] }
        }
        write [file join $data $file.dat] $rows
    }
    puts "plots: ripple"
    gnuplot "$style
set output '$images/ripple.png'
set xlabel 'Time (ms)'
set ylabel 'FOUT - REF (mV)'
set title 'Chopping ripple at FOUT with 1 mV DC at the pair, tt, ECG'
plot '$data/ripple.dat' with lines lw 2 title 'transistors', '$data/model_ripple.dat' with lines lw 2 title 'model'"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "datasheet_plots: $message"
        exit 1
    }
}
