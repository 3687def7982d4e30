# The corner's header lines of a dc bench deck (models, temperature, supply), for the
# operating-point probes. Runs the dc bench through signoff sim into RUN on the schematic
# and returns {folder header supply}. signoff sim exits non-zero when a row of the dc
# bench misses; only its deck is used here.

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc corner_header {config corner run} {
    catch {exec signoff sim $config dc --corner $corner --schematic --out $run 2>@1} output
    set bench [file join $run spec dc $corner]
    if {![file exists $bench/run.sp]} { fail "signoff sim wrote no run.sp at $corner: $output" }
    set channel [open $bench/run.sp]
    set header {}
    set supply {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.param vdd=([0-9.]+)} $line -> value] && $supply eq ""} { set supply $value }
        if {[string match ".include cells.spice*" $line]} break
        append header $line\n
    }
    close $channel
    if {$supply eq ""} { fail "no supply in the $corner header" }
    return [list $bench $header $supply]
}
