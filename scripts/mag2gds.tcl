# Magic: $MAG_INPUT (CELL.mag) to $GDS_OUTPUT with CELL as top, exit 1 on any fault

namespace eval capture {
    variable text ""
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle data} { variable text; append text $data; return $data }
    namespace export *
    namespace ensemble create
}

proc fail {message} {
    puts stderr "mag2gds: $message"
    exit 1
}

proc rectangles {values} {
    set boxes {}
    foreach {x0 y0 x1 y1} $values {
        lappend boxes [list $x0 $y0 $x1 $y1]
    }
    return [lsort $boxes]
}

proc convert {} {
    if {![info exists ::env(MAG_INPUT)] || ![info exists ::env(GDS_OUTPUT)]} {
        fail "MAG_INPUT and GDS_OUTPUT must be set"
    }
    set input $::env(MAG_INPUT)
    set output $::env(GDS_OUTPUT)
    set cell [file rootname [file tail $input]]

    # Check the file before loading it, because Magic makes an empty cell
    # for a missing or unreadable file and reports no error.
    if {[file extension $input] ne ".mag" || [file extension $output] ne ".gds"} {
        fail "expected CELL.mag in and a .gds out, got $input and $output"
    }
    file delete -force $output
    if {![file isfile $input] || ![file readable $input]} {
        fail "cannot read $input"
    }
    set channel [open $input r]
    set lines [split [read $channel] "\n"]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        fail "$input does not start with the line magic"
    }
    set hints [dict create]
    foreach line $lines {
        if {[regexp {^string (MASKHINTS_\S+) (.*)$} $line -> key value]} {
            dict set hints $key [join $value]
        }
    }

    # Magic only prints a format error and keeps what it read so far, so we
    # capture stderr during the load and fail on any message but the notices.
    chan push stderr capture
    set status [catch {load [file normalize $input]} message]
    chan pop stderr
    if {$status} {
        fail "load of $input: $message"
    }
    set notices {has a zero timestamp|to establish a correct timestamp}
    if {[dict size $hints]} {
        append notices {|^Mask-hint property number of values is not divisible by four}
    }
    foreach line [split [string trim $capture::text] "\n"] {
        if {$line ne "" && ![regexp $notices $line]} {
            fail "load of $input printed: $line"
        }
    }
    if {[cellname list self] ne $cell} {
        fail "loaded [cellname list self], expected $cell"
    }

    # Magic 8.3.629 prints the mask-hint warning once per rectangle of a
    # well-formed MASKHINTS property, its own saved files included, and keeps
    # the rectangles, though not in the file's order. So we pass the warning
    # and compare each property's rectangles, as a set, with the file.
    dict for {key value} $hints {
        if {[llength $value] % 4 || [rectangles [property $key]] ne [rectangles $value]} {
            fail "$key loaded as {[property $key]}, file has {$value}"
        }
    }

    # gds write ignores a file it cannot open
    gds write $output
    if {![file isfile $output] || [file size $output] == 0} {
        fail "no GDS written to $output"
    }
}

if {[catch convert message]} {
    fail $message
}
exit 0
