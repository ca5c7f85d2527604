# Magic prints nothing about a violation unless antennacheck runs in debug mode, and it
# exits 0 even when a step fails, so every line that Magic prints is captured and read,
# and a line that is not understood stops the check with exit 2.
# Exit status: 0 no violation, 1 violations, 2 the check did not run.

namespace eval antenna {
    variable stdout_text ""
    variable stderr_text ""
}

# OUTPUT CAPTURE

# Magic prints through the Tcl command "puts", so wrapping it gives us
# every message, errors included.
rename ::puts ::antenna::tcl_puts

proc ::puts {args} {
    set words $args
    set newline "\n"
    if {[lindex $words 0] eq "-nonewline"} {
        set newline ""
        set words [lrange $words 1 end]
    }
    if {[llength $words] == 1} {
        set channel stdout
    } else {
        set channel [lindex $words 0]
    }
    if {$channel in {stdout stderr}} {
        append ::antenna::${channel}_text [lindex $words end] $newline
    }
    ::antenna::tcl_puts {*}$args
}

proc antenna::restart_capture {} {
    variable stdout_text ""
    variable stderr_text ""
}

proc antenna::lines {channel} {
    variable ${channel}_text
    set kept {}
    foreach line [split [set ${channel}_text] "\n"] {
        set line [string trim $line]
        if {$line ne ""} {lappend kept $line}
    }
    return $kept
}

# FAILURE AND LOGGING

proc antenna::note {message} {
    antenna::tcl_puts stdout "antenna: $message"
    flush stdout
}

proc antenna::fail {message} {
    antenna::tcl_puts stderr "antenna: ERROR: $message"
    flush stderr
    exit 2
}

# Inside Magic the "clock" ensemble is gone, its subcommands remain
proc antenna::now {} {
    return [::tcl::clock::milliseconds]
}

proc antenna::elapsed {since} {
    return [format "%.1f s" [expr {([antenna::now] - $since) / 1000.0}]]
}

# Messages that mean a step did not do its work, whichever channel
proc antenna::check_errors {step} {
    set pattern {(?i)\merror\M|cannot|can't|couldn't|could not|not found|no such|unknown|aborted}
    foreach channel {stderr stdout} {
        foreach line [antenna::lines $channel] {
            if {[regexp $pattern $line]} {
                antenna::fail "$step: Magic said \"$line\""
            }
        }
    }
}

# SETTINGS

proc antenna::settings {} {
    foreach name {ANTENNA_GDS ANTENNA_CELL} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            antenna::fail "$name is not set"
        }
    }
    set gds [file normalize $::env(ANTENNA_GDS)]
    set cell $::env(ANTENNA_CELL)
    set workdir [pwd]
    if {[info exists ::env(ANTENNA_WORKDIR)] && $::env(ANTENNA_WORKDIR) ne ""} {
        set workdir $::env(ANTENNA_WORKDIR)
    }
    set workdir [file normalize $workdir]
    if {![file isfile $gds] || ![file readable $gds]} {
        antenna::fail "cannot read GDS file $gds"
    }
    file mkdir $workdir
    if {![file writable $workdir]} {
        antenna::fail "cannot write to $workdir"
    }
    return [list $gds $cell $workdir]
}

# READ LAYOUT

proc antenna::read_layout {gds cell} {
    set since [antenna::now]
    antenna::restart_capture
    gds read $gds
    antenna::check_errors "gds read"
    # "load" of an unknown name makes a new empty cell without complaint
    if {$cell ni [cellname list allcells]} {
        antenna::fail "cell $cell is not in $gds"
    }
    load $cell -dereference
    select top cell
    antenna::check_errors "load"
    antenna::note "read $gds in [antenna::elapsed $since]"

    # flatten hierarchy
    set children [cellname list children $cell]
    if {[llength $children] == 0} {
        return $cell
    }
    set since [antenna::now]
    set flat ${cell}_antenna_flat
    if {$flat in [cellname list allcells]} {
        antenna::fail "cell name $flat is already taken"
    }
    antenna::restart_capture
    flatten $flat
    load $flat
    select top cell
    antenna::check_errors "flatten"
    if {[llength [cellname list children $flat]] != 0} {
        antenna::fail "flatten left subcells in $flat"
    }
    antenna::note "flattened [llength $children] subcell(s) into $flat in [antenna::elapsed $since]"
    return $flat
}

# EXTRACT

proc antenna::extract_cell {name workdir} {
    set since [antenna::now]
    cd $workdir
    set ext [file join $workdir $name.ext]
    file delete -force $ext
    antenna::restart_capture
    extract do local
    extract no all
    extract all
    antenna::check_errors "extract"
    if {![file isfile $ext] || [file size $ext] == 0} {
        antenna::fail "extraction wrote no $ext"
    }
    set warnings 0
    foreach line [antenna::lines stdout] {
        regexp {: (\d+) warnings?$} $line -> warnings
    }
    antenna::note "extracted $name in [antenna::elapsed $since], $warnings extraction warning(s)"
    return $ext
}

# Devices that antennacheck visits, with gate net and l, w in internal units
proc antenna::read_devices {ext} {
    set devices {}
    set channel [open $ext r]
    while {[gets $channel line] >= 0} {
        if {![regexp {^device (mosfet|msubckt|asymmetric|fet) (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (.*)$} \
                $line -> class model x y rest]} {
            continue
        }
        set names [regexp -all -inline {"[^"]*"} $rest]
        if {[llength $names] < 2} {
            close $channel
            antenna::fail "cannot parse device line in $ext: $line"
        }
        set gate [string trim [lindex $names 1] {"}]
        set length 0
        set width 0
        regexp {(?:^| )l=(\d+)} $rest -> length
        regexp {(?:^| )w=(\d+)} $rest -> width
        lappend devices [list $x $y $gate $length $width $model]
    }
    close $channel
    return $devices
}

# ANTENNA CHECK

proc antenna::run_check {} {
    set since [antenna::now]
    set feedback_before [feedback count]
    antenna::restart_capture
    antennacheck debug
    set result [antennacheck]
    if {$result ne ""} {
        antenna::fail "antennacheck: $result"
    }
    set feedback_added [expr {[feedback count] - $feedback_before}]

    # progress lines
    set expected [list "Reading extract file." "Building flattened netlist." \
        "Running antenna checks." "antennacheck finished."]
    set seen {}
    foreach line [antenna::lines stdout] {
        if {$line in $expected} {
            lappend seen $line
        } elseif {![regexp {^\d+ gates analyzed\.$} $line]} {
            antenna::fail "antennacheck printed a line we cannot parse: $line"
        }
    }
    if {[join $seen "\n"] ne [join $expected "\n"]} {
        antenna::fail "antennacheck did not run through, it printed: [join $seen { / }]"
    }

    # violation records
    set violations {}
    set record {}
    foreach line [antenna::lines stderr] {
        if {[regexp {^Cell: (.*)$} $line -> owner]} {
            continue
        } elseif {[regexp {^Antenna violation detected at plane (\S+)$} $line -> plane]} {
            if {[llength $record] != 0} {
                antenna::fail "incomplete violation record before: $line"
            }
            set record [list plane $plane]
        } elseif {[regexp {^Effective antenna ratio (\S+) > limit (\S+)$} $line -> ratio limit]} {
            lappend record ratio $ratio limit $limit
        } elseif {[regexp {^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$} $line -> x1 y1 x2 y2]} {
            lappend record gate [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$} $line -> x1 y1 x2 y2]} {
            lappend record antenna [list $x1 $y1 $x2 $y2]
            if {[llength $record] != 10} {
                antenna::fail "incomplete violation record ending with: $line"
            }
            lappend violations $record
            set record {}
        } else {
            antenna::fail "antennacheck printed a line we cannot parse: $line"
        }
    }
    if {[llength $record] != 0} {
        antenna::fail "output ended inside a violation record"
    }

    # Every violation marks its gate and metal as feedback, so the two
    # counts must agree on whether anything was found.
    if {([llength $violations] == 0) != ($feedback_added == 0)} {
        antenna::fail "[llength $violations] violation(s) printed but $feedback_added feedback area(s) added"
    }
    antenna::note "antennacheck ran in [antenna::elapsed $since]"
    return $violations
}

# NAMING

# Net of the gate: the .ext device whose corner point lies in the gate rect
proc antenna::gate_net {devices gate} {
    lassign $gate x1 y1 x2 y2
    foreach device $devices {
        lassign $device x y net
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return $net
        }
    }
    return ""
}

# Fallback: ask Magic for the node under the middle of the antenna rect
proc antenna::antenna_net {plane rect} {
    set layers {locali li metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5 active poly}
    if {![dict exists $layers $plane]} {
        return ""
    }
    lassign $rect x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    box values $x $y [expr {$x + 1}] [expr {$y + 1}]
    select clear
    select area [dict get $layers $plane]
    set net [join [getnode]]
    select clear
    return $net
}

proc antenna::layer_of {plane} {
    set layers {active poly locali li metal1 met1 metal2 met2 metal3 met3 metal4 met4 metal5 met5}
    if {[dict exists $layers $plane]} {
        return [dict get $layers $plane]
    }
    return $plane
}

# REPORT

proc antenna::report {cell gds name workdir devices violations} {
    set micron [cif scale out]
    set gate_area [dict create]
    foreach device $devices {
        lassign $device x y net length width
        dict incr gate_area $net 0
        dict set gate_area $net [expr {[dict get $gate_area $net] + $length * $width}]
    }

    set rows {}
    set nets {}
    foreach violation $violations {
        set plane [dict get $violation plane]
        set net [antenna::gate_net $devices [dict get $violation gate]]
        set source ext
        if {$net eq ""} {
            set net [antenna::antenna_net $plane [dict get $violation antenna]]
            set source getnode
        }
        if {$net eq ""} {
            set net "?"
        }
        if {$net ni $nets} {lappend nets $net}
        set area "-"
        if {[dict exists $gate_area $net]} {
            set area [format %.4f [expr {[dict get $gate_area $net] * $micron * $micron}]]
        }
        set gate {}
        foreach value [dict get $violation gate] {lappend gate [format %.3f [expr {$value * $micron}]]}
        set metal {}
        foreach value [dict get $violation antenna] {lappend metal [format %.3f [expr {$value * $micron}]]}
        lappend rows [list $net $plane [antenna::layer_of $plane] \
            [dict get $violation ratio] [dict get $violation limit] $area \
            [join $gate ,] [join $metal ,] $source]
    }

    set text "cell\t$cell\n"
    append text "gds\t$gds\n"
    append text "checked_cell\t$name\n"
    append text "devices\t[llength $devices]\n"
    append text "gate_nets\t[dict size $gate_area]\n"
    append text "violations\t[llength $rows]\n"
    append text "violating_nets\t[llength $nets]\n"
    append text "# net\tplane\tlayer\tratio\tlimit\tgate_area_um2\tgate_rect_um\tantenna_rect_um\tnamed_by\n"
    foreach row $rows {
        append text "[join $row \t]\n"
    }
    set path [file join $workdir $cell.antenna.txt]
    set channel [open $path w]
    antenna::tcl_puts -nonewline $channel $text
    close $channel

    antenna::tcl_puts stdout "ANTENNA RESULT cell=$cell devices=[llength $devices] gate_nets=[dict size $gate_area] violations=[llength $rows] nets=[llength $nets]"
    foreach row $rows {
        lassign $row net plane layer ratio limit area
        antenna::tcl_puts stdout "ANTENNA VIOLATION net=$net layer=$layer ratio=$ratio limit=$limit gate_area_um2=$area"
    }
    antenna::tcl_puts stdout "antenna: report in $path"
    return [llength $rows]
}

# MAIN

proc antenna::main {} {
    set started [antenna::now]
    crashbackups stop
    drc off
    snap internal
    lassign [antenna::settings] gds cell workdir
    set name [antenna::read_layout $gds $cell]
    set ext [antenna::extract_cell $name $workdir]
    set devices [antenna::read_devices $ext]
    if {[llength $devices] == 0} {
        antenna::fail "$ext holds no MOS devices, so there is no gate to check"
    }
    set violations [antenna::run_check]
    set count [antenna::report $cell $gds $name $workdir $devices $violations]
    antenna::note "total [antenna::elapsed $started]"
    return $count
}

if {[catch {antenna::main} count]} {
    antenna::fail "script error: $count"
}
flush stdout
if {$count > 0} {
    exit 1
}
quit -noprompt
