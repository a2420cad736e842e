# TALLY OF CASES
# A case in known_misses is printed as MISS and does not fail the run.
set passed 0
set failed 0
set unexpected 0

proc report {case problems {detail ""}} {
    global passed failed unexpected known_misses
    if {[llength $problems] == 0} {
        puts [string trimright "PASS $case $detail"]
        incr passed
    } else {
        incr failed
        if {[dict exists $known_misses $case]} {
            puts "MISS $case ([dict get $known_misses $case]): [join $problems {; }]"
        } else {
            puts "FAIL $case: [join $problems {; }]"
            incr unexpected
        }
    }
}

proc finish {} {
    global passed failed unexpected
    puts "$passed passed, $failed failed"
    exit [expr {$unexpected > 0}]
}
