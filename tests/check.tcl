# Test tally

set passed 0
set failed 0

# Count one check and print its result
proc check {label ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass: $label"
    } else {
        incr failed
        puts "FAIL: $label ($detail)"
    }
}
