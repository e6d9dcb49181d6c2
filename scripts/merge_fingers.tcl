# Parallel finger merge

package require Tcl 8.6

namespace eval merge_fingers {
    variable models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable summed {w ng as ad ps pd}
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# Read a SPICE number with its scale suffix, or fail
proc merge_fingers::number {text where} {
    variable suffixes
    set word [string tolower $text]
    if {[string is double -strict $word]} { return [expr {double($word)}] }
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])[a-z]*$} $word -> mantissa suffix]} {
        return [expr {$mantissa * [dict get $suffixes $suffix]}]
    }
    error "$where: '$text' is no number"
}

# Write a number with the customary suffix
proc merge_fingers::spice_number {value} {
    if {$value == 0} { return 0 }
    foreach {suffix scale} {g 1e9 meg 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($value) >= $scale * 0.9999999995} {
            return [format %.9g [expr {$value / $scale}]]$suffix
        }
    }
    format %.9g $value
}

# Join continuation lines, keeping each card's first line number
proc merge_fingers::cards {text path} {
    set cards {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trimright $line "\r"]
        if {[string match "+*" $line]} {
            if {![llength $cards] || [string match "\\**" [lindex $cards end 1]]} {
                error "$path:$number: a continuation line follows no card"
            }
            lset cards end 1 "[lindex $cards end 1] [string trim [string range $line 1 end]]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Parse a kit MOS card into a dict, or return nothing for any other element
proc merge_fingers::mos {line where} {
    variable models
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]]} { return {} }
    set kit 0
    foreach word [lrange $words 1 end] {
        if {[lsearch -exact -nocase $models $word] >= 0} { set kit 1 }
    }
    if {!$kit} { return {} }
    if {[lsearch -exact -nocase $models [lindex $words 5]] < 0} {
        error "$where: a kit MOS card needs four nodes before its model"
    }
    set device [dict create name [lindex $words 0] nodes [lrange $words 1 4] model [string tolower [lindex $words 5]] values {}]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
            error "$where: '$word' is no parameter"
        }
        dict set device values [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $device values $key]} { error "$where: $key is missing" }
        if {[number [dict get $device values $key] $where] <= 0} { error "$where: $key is not positive" }
    }
    foreach key {ng m as ad ps pd} {
        if {[dict exists $device values $key]} { number [dict get $device values $key] $where }
    }
    return $device
}

# Return the merge key of a device and whether its drain and source are exchanged
# A finger with no source area takes the kit's own junction estimate, which
# depends on ng, so it is kept apart. A shorted dummy has no voltage on its
# junctions and is merged all the same. RF devices are never merged.
proc merge_fingers::key {device where} {
    set values [dict get $device values]
    set area [expr {[dict exists $values as] ? [number [dict get $values as] $where] : 0}]
    set rf [expr {[dict exists $values rfmode] ? [number [dict get $values rfmode] $where] : 0}]
    set shorted [expr {[llength [lsort -unique [dict get $device nodes]]] == 1}]
    if {($area <= 1e-50 && !$shorted) || $rf != 0} { return [list {} 0] }

    set ng [expr {[dict exists $values ng] ? [number [dict get $values ng] $where] : 1}]
    if {$ng < 1 || $ng != round($ng)} { error "$where: ng is no whole number" }
    set finger [format %.6g [expr {[number [dict get $values w] $where] / $ng}]]
    set others {}
    foreach key [lsort [dict keys $values]] {
        if {$key in $merge_fingers::summed} continue
        set value [dict get $values $key]
        if {![catch {number $value $where} parsed]} { set value [format %.6g $parsed] }
        lappend others $key=$value
    }

    lassign [dict get $device nodes] drain gate source bulk
    set swapped [expr {[string compare $drain $source] > 0}]
    set ends [lsort [list $drain $source]]
    list [list [dict get $device model] $ends $gate $bulk $finger $others] $swapped
}

# Add a finger into a merged device, exchanging its junctions where it is turned round
proc merge_fingers::add {merged device swapped where} {
    set values [dict get $device values]
    if {$swapped} {
        foreach {one other} {as ad ps pd} {
            set turned($one) $other
            set turned($other) $one
        }
    } else {
        foreach key {as ad ps pd} { set turned($key) $key }
    }
    dict incr merged fingers
    dict set merged w [expr {[dict get $merged w] + [number [dict get $values w] $where]}]
    set ng [expr {[dict exists $values ng] ? [number [dict get $values ng] $where] : 1}]
    dict set merged ng [expr {[dict get $merged ng] + round($ng)}]
    foreach key {as ad ps pd} {
        set value [expr {[dict exists $values $key] ? [number [dict get $values $key] $where] : 0}]
        dict set merged $turned($key) [expr {[dict get $merged $turned($key)] + $value}]
    }
    return $merged
}

# Write a merged device in the first finger's orientation
proc merge_fingers::card {merged} {
    if {[dict get $merged fingers] == 1} { return [dict get $merged line] }
    set device [dict get $merged first]
    set values [dict get $device values]
    foreach key {w ng as ad ps pd} {
        dict set values $key [expr {$key eq "ng" ? [dict get $merged ng] : [spice_number [dict get $merged $key]]}]
    }
    set words [list [dict get $device name] {*}[dict get $device nodes] [dict get $device model]]
    foreach {key value} $values { lappend words $key=$value }
    join $words
}

# Add a device's total width to its model's sum
proc merge_fingers::width {totals device where} {
    set model [dict get $device model]
    set values [dict get $device values]
    set m [expr {[dict exists $values m] ? [number [dict get $values m] $where] : 1}]
    set sum [expr {[dict exists $totals $model] ? [dict get $totals $model] : 0.0}]
    dict set totals $model [expr {$sum + $m * [number [dict get $values w] $where]}]
    return $totals
}

# Return the merged netlist text and the counts of MOS cards and capacitors
proc merge_fingers::merge {text path} {
    set opened 0
    set closed 0
    set out {}
    set groups [dict create]
    set totals_in [dict create]
    set devices_in 0
    set capacitors_in 0
    foreach card [cards [string trimright $text "\n"] $path] {
        lassign $card number line
        set where "$path:$number"
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".subckt"} { incr opened }
        if {$word eq ".ends"} { incr closed }
        if {[string match c* $word]} { incr capacitors_in }
        if {$number == 1 && [regexp {^\* \S+, extracted by Magic$} $line]} {
            lappend out [list line "$line, parallel fingers merged"]
            continue
        }
        set device [mos $line $where]
        if {![llength $device]} {
            lappend out [list line $line]
            continue
        }
        incr devices_in
        set totals_in [width $totals_in $device $where]
        lassign [key $device $where] group swapped
        if {$group eq ""} {
            lappend out [list line $line]
            continue
        }
        if {![dict exists $groups $group]} {
            dict set groups $group [dict create first $device line $line swapped $swapped \
                fingers 0 w 0.0 ng 0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
            lappend out [list group $group]
        }
        set merged [dict get $groups $group]
        dict set groups $group [add $merged $device [expr {$swapped != [dict get $merged swapped]}] $where]
    }
    if {$opened != 1 || $closed != 1} {
        error "$path: expected one .subckt and one .ends, found $opened and $closed"
    }

    # Write the cards back in their order
    set lines {}
    foreach entry $out {
        lassign $entry kind value
        lappend lines [expr {$kind eq "line" ? $value : [card [dict get $groups $value]]}]
    }
    set result "[join $lines \n]\n"

    # Check the written text against what was read
    set devices_out 0
    set capacitors_out 0
    set totals_out [dict create]
    foreach card [cards $result "$path (merged)"] {
        set line [lindex $card 1]
        if {[string match -nocase c* [lindex [regexp -all -inline {\S+} $line] 0]]} { incr capacitors_out }
        set device [mos $line "$path (merged)"]
        if {[llength $device]} {
            incr devices_out
            set totals_out [width $totals_out $device "$path (merged)"]
        }
    }
    if {$capacitors_out != $capacitors_in} {
        error "$path: $capacitors_in capacitors were read but $capacitors_out written"
    }
    dict for {model total} $totals_in {
        if {![dict exists $totals_out $model] || abs([dict get $totals_out $model] - $total) > 1e-9 * $total} {
            error "$path: the total width of $model changed"
        }
    }
    list $result $devices_in $devices_out $capacitors_in
}

proc merge_fingers::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh merge_fingers.tcl EXTRACTED.spice MERGED.spice"
    }
    lassign $argv source target

    # Remove the old output first, so that a failed merge leaves none behind
    file delete $target
    if {![file readable $source]} { error "$source is missing" }
    set channel [open $source r]
    set text [read $channel]
    close $channel

    lassign [merge $text $source] result devices_in devices_out capacitors
    file mkdir [file dirname $target]
    set partial $target.partial
    set channel [open $partial w]
    puts -nonewline $channel $result
    close $channel
    file rename -force $partial $target
    puts "merge_fingers: $source to $target, $devices_in MOS cards into $devices_out, $capacitors capacitors kept"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {merge_fingers::main $argv} message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
