# Logic bench log reader tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases logic]
source [file join [file dirname [info script]] check.tcl]
source [file join $root scripts logic_bench.tcl]

puts "testing the logic bench's log reader"
set read [expr {![catch {logic_bench::read_log [file join $cases good.log]} result]}]
check "a whole log is read" $read $result
if {$read} {
    lassign $result figures notes
    check "it reads 5 failures, 3 pair failures and no unknown output" \
        [expr {$figures eq {failures 5 pair_failures 3 unknown_outputs 0}}] $figures
    check "its three timed lines become notes" [expr {[llength $notes] == 3}] $notes
}

foreach {name what} {no_pair "a log without pair_failures" garbled "a garbled pair_failures line"
                     truncated "a log that stops before its summary" missing "a missing log"} {
    set code [catch {logic_bench::read_log [file join $cases $name.log]} message]
    check "$what fails" $code $message
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
