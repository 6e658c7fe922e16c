# One test result, counted in the caller's passed and failed

proc report {name problem} {
    global passed failed
    if {$problem eq ""} {
        puts "pass $name"
        incr passed
    } else {
        puts "FAIL $name: $problem"
        incr failed
    }
}
