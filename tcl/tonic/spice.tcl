# ------------------------------------------------------------------------
# spice.tcl    ngspice runner
# ------------------------------------------------------------------------

namespace eval ::tonic::spice {
    variable last {}

    # Lines that mean the run cannot be trusted, matched without case.
    variable faults {
        {^\s*error}
        {error:}
        {timestep too small}
        {singular matrix}
        {no such vector}
        {not available or has zero length}
        {could not find a valid modelname}
        {can't find model}
        {unknown subckt}
        {undefined parameter}
        {cannot compute substitute}
        {expression err}
        {simulation\(s\) aborted}
        {simulation interrupted}
        {no simulations run}
    }

    # Two prints of one figure agree to this relative difference, because
    # meas and print round to different digit counts.
    variable agree 1e-5
}

# ------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------

proc ::tonic::spice::Options {command arguments allowed} {
    set options {}
    foreach name $allowed {
        dict set options $name {}
    }
    if {[llength $arguments] % 2} {
        return -code error "$command: options come in pairs"
    }
    foreach {name value} $arguments {
        if {$name ni $allowed} {
            return -code error \
                "$command: unknown option \"$name\": known are [join $allowed {, }]"
        }
        if {$name in {-expect -mayfail -repeat}} {
            set value [string tolower $value]
        }
        dict set options $name $value
    }
    return $options
}

# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------

# run DECK ?-dir DIR? ?-expect NAMES? ?-mayfail NAMES? ?-repeat NAMES?
#
# Runs ngspice once in batch mode on the deck text, in a fresh numbered
# folder under build/runs/ or in DIR, and returns a dict of every figure
# printed as "name = value". Names are in lower case, as ngspice prints
# them. Any fault raises an error that names the log. The options are
# those of parse. The folder of the latest run is given by folder.
#
# Figures are read from standard output alone. ngspice writes its notes
# to standard error, and where both streams share one file a note can
# land inside a figure line, so standard error goes to deck.err and is
# only searched for faults.
proc ::tonic::spice::run {deck args} {
    variable last

    set options [Options tonic::spice::run $args {-dir -expect -mayfail -repeat}]

    set ngspice [Find]

    set init [InitLines]
    set dir  [dict get $options -dir]
    if {$dir eq ""} {
        set dir [Claim $deck]
    } else {
        file mkdir $dir
        Write [file join $dir deck.spice] $deck
    }
    set dir [file normalize $dir]
    set last $dir
    Write [file join $dir .spiceinit] [join $init \n]
    set out [file join $dir deck.out]
    set err [file join $dir deck.err]
    file delete $out $err

    # ngspice reads .spiceinit from its working folder.
    set home [pwd]
    cd $dir
    try {
        set status [catch {exec $ngspice -b deck.spice << "" > deck.out 2> deck.err} message detail]
    } finally {
        cd $home
    }

    set text   [ReadLog $out]
    set errors [ReadLog $err]

    if {$status} {
        set cause $message
        set code [dict get $detail -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set cause "exit status [lindex $code 2]"
        }
        set lines {}
        foreach line [split "$text\n$errors" \n] {
            if {[Fault $line]} {
                lappend lines [string trim $line]
            }
        }
        return -code error -errorcode {TONIC SPICE} \
            [join [list "ngspice failed ($cause), see $out and $err" {*}$lines] "\n  "]
    }

    try {
        set figures [parse $text -stderr $errors {*}[dict remove $options -dir]]
    } trap {TONIC SPICE} message {
        return -code error -errorcode {TONIC SPICE} "$message\nsee $out and $err"
    }
    return $figures
}

proc ::tonic::spice::ReadLog {path} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# PATH is searched on every run because auto_execok keeps its first answer.
proc ::tonic::spice::Find {} {
    if {[info exists ::env(PATH)]} {
        foreach dir [split $::env(PATH) :] {
            set path [file join $dir ngspice]
            if {$dir ne "" && [file isfile $path] && [file executable $path]} {
                return [file normalize $path]
            }
        }
    }
    return -code error -errorcode {TONIC SPICE} "ngspice not found on PATH"
}

proc ::tonic::spice::folder {} {
    variable last
    return $last
}

# ------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------

# The deck is created exclusively, so a folder that another process took
# first is skipped. Tries are limited by count.
proc ::tonic::spice::Claim {deck} {
    set runs [file join [::tonic::root] build runs]
    file mkdir $runs

    for {set try 0} {$try < 100} {incr try} {
        set highest 0
        foreach path [glob -nocomplain -type d -directory $runs *] {
            set tail [file tail $path]
            if {[regexp {^[0-9]+$} $tail]} {
                set highest [expr {max($highest, [scan $tail %d])}]
            }
        }
        set dir [file join $runs [format %04d [expr {$highest + 1}]]]
        file mkdir $dir
        if {![catch {open [file join $dir deck.spice] {WRONLY CREAT EXCL}} channel]} {
            puts -nonewline $channel $deck
            close $channel
            return $dir
        }
    }
    return -code error -errorcode {TONIC SPICE} \
        "no free run folder under build/runs after $try tries"
}

proc ::tonic::spice::Write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc ::tonic::spice::InitLines {} {
    set lines {{set num_threads=1}}
    if {[::tonic::kit] eq ""} {
        return $lines
    }
    set extra [::tonic::kitfact spiceinit]
    if {[string match {*$PDK_ROOT*} $extra]} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            return -code error -errorcode {TONIC SPICE} \
                "PDK_ROOT is not set, needed by kit [::tonic::kit]"
        }
    }
    foreach line $extra {
        if {[info exists ::env(PDK_ROOT)]} {
            set line [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $line]
        }
        lappend lines $line
    }
    return $lines
}

# ------------------------------------------------------------------------
# Parse
# ------------------------------------------------------------------------

# Failed measures
# A measure is allowed to fail only by missing its event. Any other
# reason, such as a missing vector, is a fault in the deck. Returns 1
# where LINE reports a measure.
proc ::tonic::spice::Measure {line failedVar problemsVar} {
    upvar 1 $failedVar failed $problemsVar problems
    if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)\s*(.*)$} $line -> name reason]} {
        set name [string tolower $name]
        if {[regexp -nocase {out of interval} $reason]} {
            lappend failed $name
        } else {
            lappend problems "measure $name: [string trim $reason]"
        }
        return 1
    }
    if {[regexp -nocase {^\s*\.?meas\w*\s+\S+\s+(\S+)\s.*failed!$} $line -> name]} {
        lappend failed [string tolower $name]
        return 1
    }
    return 0
}

proc ::tonic::spice::Fault {line} {
    variable faults
    foreach pattern $faults {
        if {[regexp -nocase -- $pattern $line]} {
            return 1
        }
    }
    return 0
}

# parse TEXT ?-stderr TEXT? ?-expect NAMES? ?-mayfail NAMES? ?-repeat NAMES?
#
# -stderr   what ngspice wrote to standard error, searched for faults and
#           failed measures but never for figures
# -expect   names that must be printed
# -mayfail  measures allowed to fail by "out of interval", left out of
#           the result
# -repeat   names that may be printed with differing values, returned as
#           the list of every value in order
proc ::tonic::spice::parse {text args} {
    variable agree

    set options [Options tonic::spice::parse $args {-stderr -expect -mayfail -repeat}]
    set mayfail [dict get $options -mayfail]
    set repeat  [dict get $options -repeat]

    set figures  {}
    set failed   {}
    set problems {}
    set trailer  0

    # Standard error
    # Gmin and source stepping meet singular matrices on the way and go on
    # with a smaller step, and a Newton step that overshoots can overflow a
    # resistor model's power term before ngspice falls back on gmin
    # stepping. Such a line stands only where no stepping completes after it.
    set stepping {}
    foreach line [split [dict get $options -stderr] \n] {
        set line [string trimright $line]
        if {[Measure $line failed problems]} {
            continue
        }
        if {[regexp -nocase {singular matrix|error: \S+, \S+ out of range for \^} $line]} {
            lappend stepping [string trim $line]
        } elseif {[regexp -nocase {stepping completed} $line]} {
            set stepping {}
        } elseif {[Fault $line]} {
            lappend problems [string trim $line]
        }
    }
    lappend problems {*}$stepping

    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[Measure $line failed problems]} {
            continue
        }

        # Error lines
        # A line shaped as a figure is never taken for an error line, so
        # that a figure may be named "error".
        set shaped [regexp {^\s*([^\s=:]+)\s*=\s*(\S*)(.*)$} $line -> name value rest]
        if {!$shaped && [Fault $line]} {
            lappend problems [string trim $line]
            continue
        }

        # Figures
        # Batch mode closes with a resource report ("Stack = 0 bytes"),
        # which holds no figures.
        if {[regexp -nocase {^\s*total elapsed time} $line]} {
            set trailer 1
        }
        if {!$shaped || $trailer} {
            continue
        }
        set name [string tolower $name]
        if {[string equal -nocase $value failed]} {
            lappend failed $name
            continue
        }
        if {![::tonic::isnumber $value]} {
            lappend problems "garbled value for $name: [string trim $line]"
            continue
        }
        set garbled 0
        foreach {match key number} [regexp -all -inline {(\w+)=\s*(\S*)} $rest] {
            if {![::tonic::isnumber $number]} {
                set garbled 1
            }
        }
        if {$garbled} {
            lappend problems "garbled value for $name: [string trim $line]"
            continue
        }

        set value [expr {double($value)}]
        if {$name in $repeat} {
            dict lappend figures $name $value
        } elseif {![dict exists $figures $name]} {
            dict set figures $name $value
        } else {
            set before [dict get $figures $name]
            set scale [expr {max(abs($before), abs($value))}]
            if {abs($before - $value) > $agree * $scale} {
                lappend problems "$name printed twice: $before and $value"
            }
        }
    }

    # Checks on the whole output
    foreach name [lsort -unique $failed] {
        if {$name ni $mayfail} {
            lappend problems "measure $name failed"
        }
        if {[dict exists $figures $name]} {
            lappend problems "measure $name both failed and printed"
        }
    }
    foreach name [dict get $options -expect] {
        if {![dict exists $figures $name]} {
            lappend problems "expected figure $name is missing"
        }
    }
    if {![llength $problems] && ![dict size $figures]} {
        lappend problems "no figure printed"
    }

    if {[llength $problems]} {
        set report {}
        foreach problem $problems {
            if {$problem ni $report} {
                lappend report $problem
            }
        }
        return -code error -errorcode {TONIC SPICE} \
            [join [list "ngspice output rejected:" {*}$report] "\n  "]
    }
    return $figures
}
