set running 0

proc job_start {key command} {
    global running started
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list job_collect $key $pipe]
    set ::text($key) ""
    set started($key) [clock milliseconds]
    incr running
}

proc job_collect {key pipe} {
    global running started
    append ::text($key) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set ::status($key) [expr {[catch {close $pipe}] ? 1 : 0}]
    set ::seconds($key) [expr {([clock milliseconds] - $started($key)) / 1000.0}]
    incr running -1
    puts "$::job_name: [join $key { }] done in [format %.0f $::seconds($key)] s"
    # the caller's launch starts the next run, or sets ::finished when none is left
    launch
}
