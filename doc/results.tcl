#!/usr/bin/env tclsh
# Usage: tclsh doc/results.tcl RUN
# Writes the results tables of README.md and doc/datasheet.rst from the last `signoff run`
# of each configuration (build/signoff/NAME/spec/table.md and report.json). RUN names the
# run in the text, for example "commit 1a2b3c4, make check". The sections between the
# results markers are generated; edit this script, not them.

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 1} {
    puts stderr "usage: results.tcl RUN"
    exit 2
}
set run [lindex $argv 0]

proc fail {message} {
    puts stderr "results: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} { fail "no $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Cells of a markdown table row, split on the bars that are not escaped
proc split_row {line} {
    set cells {}
    set cell ""
    set escaped 0
    foreach char [split [string trim $line] ""] {
        if {$escaped} {
            append cell $char
            set escaped 0
        } elseif {$char eq "\\"} {
            append cell $char
            set escaped 1
        } elseif {$char eq "|"} {
            lappend cells [string trim $cell]
            set cell ""
        } else {
            append cell $char
        }
    }
    return [lrange $cells 1 end]
}

# INPUTS
# Each configuration's verdict and table rows, as lists of cells

set configurations {opatrak opatrak_core opatrak_skewed}
foreach name $configurations {
    set report [json::json2dict [read_file $root/build/signoff/$name/report.json]]
    if {![dict exists $report verdict]} { fail "build/signoff/$name/report.json has no verdict" }
    set verdict($name) [dict get $report verdict]
    if {[dict get $report not_run] ne ""} {
        fail "the run of $name left checks out ([dict get $report not_run]); only a whole run is tabled"
    }
    set rows($name) {}
    set lines [split [string trim [read_file $root/build/signoff/$name/spec/table.md]] \n]
    if {[llength $lines] < 3 || ![string match "| Row | Limit |*" [lindex $lines 0]]} {
        fail "build/signoff/$name/spec/table.md has no table"
    }
    foreach line [lrange $lines 2 end] {
        set cells [split_row $line]
        if {[llength $cells] != 8} { fail "$name: cannot read the table row '$line'" }
        lappend rows($name) $cells
    }
}

# Each configuration's figures by row and corner, from spec/values.csv: the least and the
# greatest value at each corner, over its output positions (or the one figure there)
set corners {tt ss_cold ff_hot}
set skewed_corners {sf fs}
foreach name $configurations {
    set allowed [expr {$name eq "opatrak_skewed" ? $skewed_corners : $corners}]
    set lines [split [string trim [read_file $root/build/signoff/$name/spec/values.csv]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "build/signoff/$name/spec/values.csv has no header" }
    set order($name) {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> key where value unit netlist]} {
            fail "$name: cannot read the figure '$line'"
        }
        set corner [lindex [split [string trim $where {"}] { ,}] 0]
        if {$corner ni $allowed} { fail "$name: the figure '$line' is at no corner of $allowed" }
        if {![string is double -strict $value]} { fail "$name: the figure '$line' has no number" }
        if {$key ni $order($name)} { lappend order($name) $key }
        set units($name,$key) $unit
        lappend figures($name,$key,$corner) $value
    }
}

# The charge bench's pin-to-current delays at each corner of both configurations, OUT at
# VDD/2, and the dc bench's IREF pin voltage, from their logs
proc configuration_of {corner} {
    return [expr {$corner in $::skewed_corners ? "opatrak_skewed" : "opatrak"}]
}
foreach corner [concat $corners $skewed_corners] {
    set log $root/build/signoff/[configuration_of $corner]/spec/dc/$corner/post.log
    foreach line [split [read_file $log] \n] {
        if {[regexp {^iref_v = (\S+)} $line -> value]} { set iref($corner) $value }
    }
    if {![info exists iref($corner)] || ![string is double -strict $iref($corner)]} { fail "$log has no iref_v" }
}
foreach corner [concat $corners $skewed_corners] {
    set log $root/build/signoff/[configuration_of $corner]/spec/charge/${corner}_vpos_0.5/post.log
    foreach line [split [read_file $log] \n] {
        if {[regexp {^(delay_(up|dn)_(on|off)_ps|skew_signed_ps) = (\S+)} $line -> key - - value]} {
            set delay($corner,$key) $value
        }
    }
    foreach key {delay_up_on_ps delay_up_off_ps delay_dn_on_ps delay_dn_off_ps skew_signed_ps} {
        if {![info exists delay($corner,$key)]} { fail "$log has no $key" }
    }
}

proc iref_table {} {
    upvar corners corners skewed_corners skewed_corners iref iref
    set rule "=======  ============"
    set text "$rule\ncorner   IREF pin, V\n$rule\n"
    foreach corner [concat $corners $skewed_corners] {
        append text "[format %-7s $corner]  [format %.3f $iref($corner)]\n"
    }
    return "$text$rule\n"
}

proc delay_table {} {
    upvar corners corners skewed_corners skewed_corners delay delay
    set rule "=======  =====  ======  =====  ======  =============="
    set text "$rule\ncorner   UP on  UP off  DN on  DN off  turn-off skew\n$rule\n"
    foreach corner [concat $corners $skewed_corners] {
        set cells [list [format %-7s $corner]]
        foreach key {delay_up_on_ps delay_up_off_ps delay_dn_on_ps delay_dn_off_ps} width {5 6 5 6} {
            lappend cells [format %-${width}s [format %.0f $delay($corner,$key)]]
        }
        lappend cells [format {%+.1f ps} $delay($corner,skew_signed_ps)]
        append text "[join $cells {  }]\n"
    }
    return "$text$rule\n"
}

# The noise bench's figures by block at 1 MHz, tt, and its five largest devices
set noise_folder $root/build/signoff/opatrak/spec/noise/tt
foreach line [split [read_file $noise_folder/post.log] \n] {
    if {[regexp {^(\w+)_pa = (\S+)} $line -> block value]} { set noise($block) $value }
}
foreach block {core bias filter amp buffer driver bench sum} {
    if {![info exists noise($block)]} { fail "$noise_folder/post.log has no ${block}_pa" }
}
set noise_devices {}
foreach line [lrange [split [string trim [read_file $noise_folder/noise_devices.dat]] \n] 1 5] {
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} { fail "noise_devices.dat: cannot read '$line'" }
    lappend noise_devices $line
}

proc noise_table {} {
    upvar noise noise noise_devices noise_devices
    set rule "==============================  =========="
    set text "$rule\nblock                           pA/rtHz\n$rule\n"
    foreach block {core bias filter amp buffer driver bench sum} name {
        opatrak_core opatrak_bias opatrak_filter opatrak_replica_amp opatrak_buffer opatrak_driver
        "the testbench's resistors" "all devices"
    } {
        append text "[format %-30s $name]  [format %.3g $noise($block)]\n"
    }
    append text "$rule\n\nThe five largest devices:\n\n"
    set rule "==================================================  ========  =========="
    append text "$rule\ndevice                                              block     pA/rtHz\n$rule\n"
    foreach device $noise_devices {
        lassign $device name block density
        regsub {^m\.xdut\.xpump\.} $name {} name
        regsub {^r\.xdut\.xpump\.} $name {} name
        regsub {\.msky130.*$} $name {} name
        append text "[format %-50s $name]  [format %-8s $block]  [format %.2f [expr {1e12 * sqrt($density)}]]\n"
    }
    return "$text$rule\n"
}

# The model bench's characterisation at each corner, OUT at VDD/2, from its log
set model_keys {up_current_ua dn_current_ua up_delay_on_ps up_delay_off_ps dn_delay_on_ps dn_delay_off_ps
    up_switching_fc dn_switching_fc output_ff up_current_half_ua dn_current_half_ua}
foreach corner $corners {
    set log $root/build/signoff/opatrak/spec/model/${corner}_vpos_0.5/command.log
    foreach line [split [read_file $log] \n] {
        if {[regexp {^(\w+) = (\S+)} $line -> key value]} { set model($corner,$key) $value }
    }
    foreach key $model_keys {
        if {![info exists model($corner,$key)]} { fail "$log has no $key" }
    }
}

proc model_table {} {
    upvar corners corners model model
    set rule "===================================================  ========  ========  ========"
    set text "$rule\nparameter, OUT at VDD/2                              tt        ss_cold   ff_hot\n$rule\n"
    foreach key {up_current_ua dn_current_ua up_current_half_ua dn_current_half_ua up_delay_on_ps up_delay_off_ps
            dn_delay_on_ps dn_delay_off_ps up_switching_fc dn_switching_fc output_ff} name {
        "UP current, uA" "DN current, uA" "UP current, SEL high, uA" "DN current, SEL high, uA"
        "UP turn-on delay, ps" "UP turn-off delay, ps" "DN turn-on delay, ps" "DN turn-off delay, ps"
        "UP switching charge of a 300 ps pulse, fC" "DN switching charge of a 300 ps pulse, fC"
        "capacitance on OUT, fF"
    } {
        set cells [list [format %-51s $name]]
        foreach corner $corners { lappend cells [format %-8s [format %.4g $model($corner,$key)]] }
        append text "[join $cells {  }]\n"
    }
    return "$text$rule\n"
}

proc figure_text {value} { return [format %.4g $value] }

proc corner_table {names corners} {
    upvar order order units units figures figures
    set widths [expr {[llength $corners] == 3 ? "28 18 18 18 8" : "36 24 24 8"}]
    set text ".. list-table::\n   :header-rows: 1\n   :widths: $widths\n\n   * - row\n"
    foreach corner $corners { append text "     - $corner\n" }
    append text "     - unit\n"
    foreach name $names {
        foreach key $order($name) {
            set label [expr {$name eq "opatrak_core" ? "$name: $key" : $key}]
            append text "   * - $label\n"
            foreach corner $corners {
                if {![info exists figures($name,$key,$corner)]} { append text "     - not set here\n"; continue }
                set values [lsort -real $figures($name,$key,$corner)]
                set low [figure_text [lindex $values 0]]
                set high [figure_text [lindex $values end]]
                append text "     - [expr {$low eq $high ? $low : "$low to $high"}]\n"
            }
            append text "     - $units($name,$key)\n"
        }
    }
    return $text
}

# TEXT
set intro "From `signoff run` on signoff/opatrak.toml (verdict SIGNOFF $verdict(opatrak)),\
signoff/opatrak_core.toml (verdict SIGNOFF $verdict(opatrak_core)) and\
signoff/opatrak_skewed.toml (verdict SIGNOFF $verdict(opatrak_skewed)), $run, at the corners\
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V,\
125 C, low), and in the skewed configuration at sf (1.62 V, -40 C, high) and fs (1.98 V,\
125 C, low), at output positions vpos 0, 0.5 and 1 (OUT at 0.5 V, VDD/2 and VDD - 0.5 V)\
where a row runs them. Every row simulates the extracted core (Magic, capacitance only)\
with the other blocks as schematics, which the status column calls the schematic. The\
core's own row, core_mismatch, runs in the same way in the second configuration. Rows\
named opatrak_skewed are those of the skewed configuration."

proc markdown_table {rows} {
    set text "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    foreach cells $rows {
        append text "| [join $cells { | }] |\n"
    }
    return $text
}

proc rst_table {rows} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: 40 14 10 8 16 8\n\n"
    append text "   * - characteristic\n     - limit\n     - worst\n     - unit\n     - where\n     - status\n"
    foreach cells $rows {
        lassign $cells row limit worst unit where least greatest status
        if {$worst eq ""} { set worst "not measured" }
        append text "   * - $row\n     - $limit\n     - $worst\n     - $unit\n     - $where\n     - $status\n"
    }
    return $text
}

# Status lines: the verdicts, what ran extracted, and the pending list's keys
set pending {}
foreach line [split [read_file $root/signoff/pending] \n] {
    if {[regexp {^(\S+)\s} $line -> key]} { lappend pending $key }
}
set status "Verdict: SIGNOFF $verdict(opatrak) on signoff/opatrak.toml, SIGNOFF\
$verdict(opatrak_core) on signoff/opatrak_core.toml and SIGNOFF $verdict(opatrak_skewed) on\
signoff/opatrak_skewed.toml ($run); only SIGNOFF PASS is signed off.  \n"
append status "Extracted: the core (opatrak_core, Magic, capacitance only), in every row; the other\
blocks run as schematics.  \n"
append status "Pending (signoff/pending): [expr {[llength $pending] ? [join $pending {, }] : {none}}]."

# Replaces what lies between the begin marker and the end marker of a file, keeping both
proc replace_section {path begin end body} {
    set text [read_file $path]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} { fail "$path has no markers '$begin' and '$end'" }
    write_file $path "[string range $text 0 $first-1]$begin\n$body[string range $text $last end]"
}

set intro [join [split $intro \n] { }]
# The core configuration's rows are named as such, since one reads like a row of the whole
set core_rows {}
foreach cells $rows(opatrak_core) { lappend core_rows [lreplace $cells 0 0 "opatrak_core alone: [lindex $cells 0]"] }
set skewed_rows {}
foreach cells $rows(opatrak_skewed) { lappend skewed_rows [lreplace $cells 0 0 "opatrak_skewed: [lindex $cells 0]"] }
set tables [concat $rows(opatrak) $core_rows $skewed_rows]
replace_section $root/README.md "<!-- status: begin -->" "<!-- status: end -->" "$status\n"
replace_section $root/README.md "<!-- results: written by doc/results.tcl -->" "<!-- results end -->" \
    "\n$intro\n\n[markdown_table $tables]\n"
replace_section $root/doc/datasheet.rst ".. results: written by doc/results.tcl" ".. results end" \
    "\n$intro\n\n[rst_table $tables]\n"
replace_section $root/doc/datasheet.rst ".. corners: written by doc/results.tcl" ".. corners end" \
    "\nThe same run, each row's figures at each corner: the least and the greatest over the\
output positions that the row runs, or its one figure there (mismatch: the sigma of the\
samples at tt); \"not set here\" where the specification sets the row at other corners\
only.\n\n[corner_table {opatrak opatrak_core} $corners]\n"
replace_section $root/doc/datasheet.rst ".. skewed: written by doc/results.tcl" ".. skewed end" \
    "\nThe skewed configuration of the same run, each row's figures at sf and fs, as above:\n\n[corner_table opatrak_skewed $skewed_corners]\n"
replace_section $root/doc/datasheet.rst ".. reference: written by doc/results.tcl" ".. reference end" \
    "\nThe IREF pin's voltage with the 20 uA reference flowing, from the dc bench of the same\
run (UP on, OUT at 0.3 V):\n\n[iref_table]\n"
replace_section $root/doc/datasheet.rst ".. delays: written by doc/results.tcl" ".. delays end" \
    "\nPin-to-current delays in ps on 1 ns pulses, OUT at VDD/2, from each pin's 50 % crossing\
to its side's current at half its settled level (the last rise before its fall, so that a\
turn-on spike is not taken for it), and the turn-off skew, UP's current crossing less\
DN's in time, with the benches' drive (100 ps edges through 1 kohm on each pin; charge\
bench of the same run, sf and fs from the skewed configuration):\n\n[delay_table]\n"

replace_section $root/doc/datasheet.rst ".. noise: written by doc/results.tcl" ".. noise end" \
    "\nOutput noise current at 1 MHz by block, both sources on, OUT held at VDD/2, tt: the root\
of the sum of each block's devices' squared densities from the noise bench's .noise run\
of the same run:\n\n[noise_table]\n"
replace_section $root/doc/datasheet.rst ".. model: written by doc/results.tcl" ".. model end" \
    "\nThe model's parameters as the model bench of the same run characterised them (each\
side's current with OUT at VDD/2 and its delays are those of 1 ns pulses or more):\n\n[model_table]\n"

puts "results: README.md and doc/datasheet.rst written from the runs of [join $configurations { and }]"
