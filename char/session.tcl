# Characteriser: the ngspice session and its measurements

namespace eval char {
    variable marker @@char_done
}

# Session
# One ngspice process in pipe mode, which loads the deck and then reads
# commands from us. Both directions are non-blocking and served by the event
# loop, because a large batch of commands can fill the pipe while ngspice is
# still writing its answers to the previous ones.

proc char::session_open {directory deck} {
    file mkdir $directory
    char::write_text [file join $directory deck.sp] $deck
    set origin [string range [lindex [split $deck \n] 0] 2 end]
    char::write_text [file join $directory .spiceinit] \
        "* $origin\nset ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"
    char::write_text [file join $directory commands.txt] "# Commands sent to ngspice: $origin\n"

    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $directory
    try {
        set channel [open |[list ngspice -p deck.sp 2>@1] r+]
    } on error message {
        error "ngspice did not start: $message"
    } finally {
        cd $here
        unset ::env(OMP_NUM_THREADS)
        array set ::env $saved
    }
    fconfigure $channel -blocking 0 -buffering full -translation lf
    set log [open [file join $directory ngspice.log] w]
    puts $log "# ngspice output: $origin"
    set session [dict create channel $channel log $log directory $directory count 0]
    char::session_exchange session {}
    return $session
}

# Sends commands and returns ngspice's output up to our own marker
proc char::session_exchange {sessionName commands} {
    upvar 1 $sessionName session
    variable marker
    dict incr session count
    set end "$marker [dict get $session count]"
    set channel [dict get $session channel]

    set record [open [file join [dict get $session directory] commands.txt] a]
    puts $record [join [list {*}$commands "echo $end"] \n]
    close $record

    set ::char::reply [dict create lines {} done 0]
    fileevent $channel readable [list char::session_read $channel [dict get $session log] $end]
    puts $channel [join [list {*}$commands "echo $end"] \n]
    flush $channel
    while {![dict get $::char::reply done]} {
        vwait ::char::reply
    }
    fileevent $channel readable {}
    if {[dict get $::char::reply done] eq "eof"} {
        error "ngspice ended before answering, see [file join [dict get $session directory] ngspice.log]"
    }
    return [join [dict get $::char::reply lines] \n]\n
}

proc char::session_read {channel log end} {
    while {[gets $channel line] >= 0} {
        puts $log $line
        dict lappend ::char::reply lines $line
        if {$line eq $end} {
            dict set ::char::reply done 1
            return
        }
    }
    if {[eof $channel]} {
        dict set ::char::reply done eof
    }
}

# After an error: closing ngspice's input ends it
proc char::session_abandon {sessionName} {
    upvar 1 $sessionName session
    fileevent [dict get $session channel] readable {}
    catch {close [dict get $session log]}
    catch {
        fconfigure [dict get $session channel] -blocking 1
        close [dict get $session channel]
    }
}

proc char::session_close {sessionName} {
    upvar 1 $sessionName session
    set channel [dict get $session channel]
    fconfigure $channel -blocking 1
    puts $channel quit
    flush $channel
    while {[gets $channel line] >= 0} {
        puts [dict get $session log] $line
    }
    close [dict get $session log]
    try {
        close $channel
    } trap CHILDSTATUS {- options} {
        error "ngspice exited with status [lindex [dict get $options -errorcode] 2]"
    }
}

# Measurements
# A reply is read into the values printed as "name = number" for the names we
# asked for, and the lines where ngspice reports a problem: an error, a failed
# measure or an aborted analysis. A reply that does not end with our marker is
# truncated, a value that is not a finite number is garbled, and a name printed
# twice is refused. Tcl reads nan and inf as doubles, so the text is matched.

proc char::read_reply {text names} {
    variable marker
    set lines [split [string trimright $text \n] \n]
    if {![regexp "^$marker \[0-9\]+\$" [lindex $lines end]]} {
        error "the ngspice reply is truncated: it does not end with the marker"
    }
    set wanted [dict create]
    foreach name $names {
        dict set wanted [string tolower $name] $name
    }
    set values {}
    set problems {}
    foreach line $lines {
        if {[regexp -nocase {^\s*error\M|\mfailed!|\maborted\M|timestep too small} $line]} {
            lappend problems [string trim $line]
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=} $line - key]
                || ![dict exists $wanted [string tolower $key]]} {
            continue
        }
        set name [dict get $wanted [string tolower $key]]
        if {![regexp {^\s*\S+\s*=\s*([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)(\s+[a-z]+=\s*\S+)*\s*$} \
                $line - value]} {
            error "measurement $name is garbled: [string trim $line]"
        }
        if {[dict exists $values $name]} {
            error "measurement $name is printed twice"
        }
        dict set values $name $value
    }
    return [dict create values $values problems $problems]
}

# Every name, and no problem
proc char::parse_measures {text names} {
    set reply [char::read_reply $text $names]
    set problems [dict get $reply problems]
    if {[llength $problems]} {
        error "ngspice reported [llength $problems] problems, first: [lindex $problems 0]"
    }
    set values [dict get $reply values]
    set missing [lmap name $names {
        if {[dict exists $values $name]} continue
        set name
    }]
    if {[llength $missing]} {
        error "[llength $missing] of [llength $names] measurements are missing, first [lindex $missing 0]"
    }
    return $values
}

# Names of the figures that a list of commands prints: its measurements,
# other than the meter readings, and its printed vectors
proc char::measure_names {commands} {
    set names {}
    foreach command $commands {
        if {[regexp {^(meas\s+tran|print)\s+(\S+)} $command - - name] && ![regexp {^(sup|in)_} $name]} {
            lappend names $name
        }
    }
    return $names
}

proc char::write_text {path text} {
    file mkdir [file dirname $path]
    fileutil::writeFile -translation lf $path $text
}
