# Input noise split by chop position
#
# Reads the noise plots that benches/noise.sp writes (ngspice ASCII raw files)
# and refers each device's output noise to the input at the frequency where it
# counts: devices ahead of the output chopper at the chop frequency, all others
# at 10 Hz. The result is an estimate from .noise with the choppers held in one
# phase, because ngspice has no periodic noise analysis.

package require Tcl 8.6

namespace eval noise_split {
    variable low_hz 10.0
}

# Read an ASCII raw file into {names columns}
proc noise_split::read_raw {path} {
    if {![file readable $path]} {
        error "noise file $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set count -1
    set points -1
    set names {}
    set index 0
    set total [llength $lines]
    while {$index < $total} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[string match "Variables:*" $line]} {
            for {set k 0} {$k < $count} {incr k} {
                set fields [split [string trim [lindex $lines $index] "\t "] "\t"]
                incr index
                if {[llength $fields] < 3 || [lindex $fields 0] != $k} {
                    error "$path: variable line $k is garbled"
                }
                lappend names [lindex $fields 1]
            }
            continue
        }
        if {[string match "Values:*" $line]} break
    }
    if {$count < 2 || $points < 1 || [llength $names] != $count} {
        error "$path: no raw-file header"
    }

    set values {}
    while {$index < $total} {
        set line [string trim [lindex $lines $index]]
        incr index
        if {$line eq ""} continue
        foreach word [split $line " \t"] {
            if {$word ne ""} { lappend values $word }
        }
    }
    if {[llength $values] != $points * ($count + 1)} {
        error "$path: expected $points points of $count variables"
    }
    set columns [lrepeat $count {}]
    for {set p 0} {$p < $points} {incr p} {
        set base [expr {$p * ($count + 1)}]
        if {[lindex $values $base] != $p} {
            error "$path: point $p is out of order"
        }
        for {set k 0} {$k < $count} {incr k} {
            set word [lindex $values [expr {$base + 1 + $k}]]
            if {![string is double -strict $word]} {
                error "$path: '$word' is not a number"
            }
            lset columns $k [concat [lindex $columns $k] $word]
        }
    }
    return [list $names $columns]
}

# Interpolate a spectrum in log-log at one frequency
proc noise_split::at {freqs values f} {
    set n [llength $freqs]
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "$f Hz lies outside the simulated span"
    }
    for {set i 1} {$i < $n} {incr i} {
        set f1 [lindex $freqs $i]
        if {$f1 >= $f} {
            set f0 [lindex $freqs [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$f1 == $f || $v0 <= 0 || $v1 <= 0} { return $v1 }
            set share [expr {log($f / $f0) / log($f1 / $f0)}]
            return [expr {exp(log($v0) + $share * (log($v1) - log($v0)))}]
        }
    }
    return [lindex $values 0]
}

# Keep the per-device totals, dropping their parts
proc noise_split::device_totals {names} {
    set devices {}
    foreach name $names {
        if {![string match "onoise_*.*" $name]} continue
        set part 0
        foreach other $names {
            if {$other ne $name && [string match "onoise_*" $other] && [string first "${other}_" $name] == 0} {
                set part 1
                break
            }
        }
        if {!$part} { lappend devices $name }
    }
    return $devices
}

# Return {in_nv counted_nv} for one plot
proc noise_split::input_noise {path fchop chopped {only {}}} {
    variable low_hz
    lassign [read_raw $path] names columns
    set freqs [lindex $columns [lsearch -exact $names frequency]]
    set out_index [lsearch -exact $names onoise_spectrum]
    set in_index [lsearch -exact $names inoise_spectrum]
    if {$out_index < 0 || $in_index < 0 || [llength $freqs] == 0} {
        error "$path: no onoise_spectrum, inoise_spectrum or frequency"
    }
    set out [lindex $columns $out_index]
    set in [lindex $columns $in_index]

    set devices [device_totals $names]
    if {[llength $devices] == 0} {
        error "$path: no per-device noise"
    }

    # Check that the devices add up to the total
    set sum 0.0
    foreach device $devices {
        set v [at $freqs [lindex $columns [lsearch -exact $names $device]] $low_hz]
        set sum [expr {$sum + $v * $v}]
    }
    set whole [at $freqs $out $low_hz]
    if {abs(sqrt($sum) - $whole) > 0.02 * $whole} {
        error "$path: device noise adds to [expr {sqrt($sum)}] V/rtHz, not $whole"
    }

    # Refer each device at its own frequency
    # A chopped prefix that matches no device would leave its devices counted at
    # 10 Hz under another name, so every prefix must match.
    set total 0.0
    set hits 0
    foreach prefix $chopped { set matched($prefix) 0 }
    foreach device $devices {
        set path_name [string range $device [expr {[string first . $device] + 1}] end]
        foreach prefix $chopped {
            if {[prefixed $path_name [list $prefix]]} { incr matched($prefix) }
        }
        if {[llength $only] && ![prefixed $path_name $only]} continue
        set f [expr {[prefixed $path_name $chopped] ? $fchop : $low_hz}]
        set gain [expr {[at $freqs $out $f] / [at $freqs $in $f]}]
        set v [expr {[at $freqs [lindex $columns [lsearch -exact $names $device]] $f] / $gain}]
        set total [expr {$total + $v * $v}]
        incr hits
    }
    foreach prefix $chopped {
        if {$matched($prefix) == 0} {
            error "$path: the chopped instance $prefix matches no device, so it would be counted at 10 Hz"
        }
    }
    if {[llength $only] && $hits == 0} {
        error "$path: no device under [join $only {, }]"
    }
    return [expr {sqrt($total) * 1e9}]
}

proc noise_split::prefixed {name prefixes} {
    foreach prefix $prefixes {
        if {[string first "$prefix." $name] == 0} { return 1 }
    }
    return 0
}

# Print the worse phase and the filter's share
proc noise_split::main {argv} {
    set options [dict create -chopped {} -filter {} -fchop {} -dir {}]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key [split $value ,]
    }
    set dir [dict get $options -dir]
    if {$dir eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "no -dir and no SIGNOFF_DIR" }
        set dir $::env(SIGNOFF_DIR)
    }
    set fchop [dict get $options -fchop]
    if {$fchop eq ""} {
        if {![info exists ::env(SIGNOFF_MODE)]} { error "no -fchop and no SIGNOFF_MODE" }
        set fchop [expr {$::env(SIGNOFF_MODE) ? 10000.0 : 4000.0}]
    }
    set chopped [dict get $options -chopped]
    if {[llength $chopped] == 0} { error "no chopped instances given" }

    puts "note: noise is an estimate from .noise with the choppers held in one phase"
    puts "note: chopped devices counted at $fchop Hz, all others at 10 Hz"
    set phases {}
    foreach phase {1 2} {
        set value [input_noise [file join $dir noise_phase$phase.raw] $fchop $chopped]
        puts [format "in_nv_phase%d = %.4g" $phase $value]
        lappend phases $value
    }
    puts [format "in_nv = %.4g" [tcl::mathfunc::max {*}$phases]]

    set filter [dict get $options -filter]
    if {[llength $filter]} {
        set value [input_noise [file join $dir noise_filter.raw] $fchop $chopped $filter]
        puts [format "filter_nv = %.4g" $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {noise_split::main $argv} message]} {
        puts stderr "noise_split: $message"
        exit 1
    }
}
