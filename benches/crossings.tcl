# ------------------------------------------------------------------------
# crossings.tcl    SKY130 VCT bench at every crossing
# ------------------------------------------------------------------------

# tclsh benches/crossings.tcl ?-jobs N? NETLIST REPORT

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require tonic
tonic::kit sky130A
source [file join $here report.tcl]

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

set usage "usage: tclsh benches/crossings.tcl ?-jobs N? NETLIST REPORT"
set jobs 2
set words {}
for {set k 0} {$k < $argc} {incr k} {
    set word [lindex $argv $k]
    if {$word eq "-jobs"} {
        set jobs [lindex $argv [incr k]]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            fail "-jobs takes a count of one or more, not \"$jobs\""
        }
    } elseif {[string index $word 0] eq "-"} {
        fail "unknown option $word\n$usage"
    } else {
        lappend words $word
    }
}
if {[llength $words] != 2} {
    fail $usage
}
lassign $words netlist report
set netlist [file normalize $netlist]
set report  [file normalize $report]

set limits  [file join $root signoff vct_sky130.limits.toml]
set config  [file join $root signoff vct_sky130.toml]
set bench   vct
set runs    [file join $root build crossings]

# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

if {![file isfile $netlist]} {
    fail "netlist $netlist not found (make build, then signoff extract signoff/vct_sky130.toml vct)"
}
set sizes [tonic::sizes::path vct]
if {![file isfile $sizes]} {
    fail "sizes $sizes not found"
}
if {[catch {
    set corners   [tonic::corners::read $limits]
    set rows      [tonic::specs::read $limits $config]
    set crossings [tonic::specs::crossings $corners]
} message]} {
    fail $message
}
if {![llength $crossings]} {
    fail "no crossing is left outside the sign-off corners"
}

# Headers are all written before any run starts, so that a kit fault
# stops the driver before it spends any simulation time.
file delete -force $runs
foreach crossing $crossings {
    if {[catch {tonic::corners::write $crossing [file join $runs [dict get $crossing name]]} text]} {
        fail "[dict get $crossing name]: $text"
    }
}

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

cd $root
set waiting [lmap crossing $crossings {dict get $crossing name}]
set running 0
set finished 0
array set output {}
array set started {}
array set result {}

proc start {name} {
    global runs crossings netlist
    set crossing [tonic::corners::find $crossings $name]
    set dir [file join $runs $name]

    # bench environment
    set ::env(SIGNOFF_HEADER)  [file join $dir header.spice]
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR)     $dir
    set ::env(SIGNOFF_CORNER)  $name
    set ::env(SIGNOFF_PROCESS) [dict get $crossing process]
    set ::env(SIGNOFF_TEMP)    [dict get $crossing temp]
    set ::env(SIGNOFF_VDD)     [dict get $crossing vdd]
    set ::env(SIGNOFF_SEED)    ""

    set command [list [info nameofexecutable] benches/vct.tcl 2> [file join $dir bench.err]]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set ::output($name) ""
    set ::started($name) [clock milliseconds]
    fileevent $channel readable [list collect $name $channel]
    incr ::running
}

proc collect {name channel} {
    append ::output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set seconds [expr {([clock milliseconds] - $::started($name)) / 1000.0}]
    set dir [file join $::runs $name]
    set channel [open [file join $dir bench.out] w]
    puts -nonewline $channel $::output($name)
    close $channel

    set ::result($name) [finish $name $status $options $::output($name)]
    dict set ::result($name) seconds $seconds

    incr ::running -1
    incr ::finished
    set line [format "crossings: %2d/%d  %-20s %5.0f s  " \
        $::finished [llength $::crossings] $name $seconds]
    if {[dict get $::result($name) status] eq "failed"} {
        append line "failed, [dict get $::result($name) reason]"
    } else {
        set missed [llength [dict get $::result($name) judged missed]]
        append line [expr {$missed ? "$missed missed" : "met"}]
    }
    puts $line
    flush stdout

    if {[llength $::waiting]} {
        set ::waiting [lassign $::waiting next]
        start $next
    } elseif {!$::running} {
        set ::done 1
    }
}

# Status and figures of one finished run
proc finish {name status options text} {
    set errors [file join $::runs $name bench.err]
    if {$status} {
        set code [dict get $options -errorcode]
        switch [lindex $code 0] {
            CHILDSTATUS {set reason "exit [lindex $code 2]"}
            CHILDKILLED {set reason "killed by [lindex $code 2]"}
            default     {set reason [lindex [split [dict get $options -errorinfo] \n] 0]}
        }
        if {![catch {open $errors} channel]} {
            set first [lindex [split [string trim [read $channel]] \n] 0]
            close $channel
            if {$first ne ""} {
                append reason ", $first"
            }
        }
        # paths in the report are given from the repository root
        set reason [string map [list $::root/ ""] $reason]
        return [dict create status failed reason $reason]
    }

    set figures {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value] || ![tonic::isnumber $value]} {
            return [dict create status failed reason "unread line from the bench: $line"]
        }
        if {[dict exists $figures $key]} {
            return [dict create status failed reason "$key printed twice"]
        }
        dict set figures $key $value
    }
    if {![dict exists $figures code]} {
        return [dict create status failed reason "the bench printed no code"]
    }
    set judged [tonic::specs::judge $::rows $::bench $figures $name]
    return [dict create status done figures $figures judged $judged]
}

# first runs, then one more as each ends
set begun [clock milliseconds]
puts "crossings: [llength $crossings] runs, $jobs at a time, in $runs"
flush stdout
while {$running < $jobs && [llength $waiting]} {
    set waiting [lassign $waiting next]
    start $next
}
vwait done
set wall [expr {([clock milliseconds] - $begun) / 1000.0}]

# ------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------

set failed {}
set misses {}
set columns {}
set unmeasured {}
set skipped {}
foreach crossing $crossings {
    set name [dict get $crossing name]
    set outcome $result($name)
    if {[dict get $outcome status] eq "failed"} {
        lappend failed $name
        continue
    }
    foreach key [dict keys [dict get $outcome figures]] {
        if {$key ni $columns} {
            lappend columns $key
        }
    }
    set judged [dict get $outcome judged]
    foreach miss [dict get $judged missed] {
        lappend misses [dict replace $miss crossing $name]
    }
    foreach row [dict get $judged unmeasured] {
        dict lappend unmeasured $row $name
    }
    foreach entry [dict get $judged skipped] {
        dict set skipped {*}$entry
    }
}

proc pendingKey {name} {
    return "tonic:crossing:$name"
}

proc missText {miss} {
    format "%s %s = %s, %s" [dict get $miss row] [dict get $miss figure] \
        [dict get $miss value] [dict get $miss limit]
}

# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------

# text flowed to 72 columns, as one list element a line
proc paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 72} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line ""
    return $lines
}

set commit [report::commit $root]

set text {}
lappend text "============================" "SKY130 VCT crossings report" "============================" ""
lappend text "This file is generated by benches/crossings.tcl (make crossings) and is" \
    "not edited by hand." ""

lappend text "1 Run" "=====" ""
lappend text {*}[paragraph "The VCT testbench benches/vct.tcl is run once, without mismatch, at
    each crossing of the specification's ranges on the netlist that
    ``signoff extract`` wrote from the drawn layout. A crossing combines one
    process ([join $tonic::specs::processes {, }]), one end of the temperature
    range ([join $tonic::specs::temps { and }] C), one end of the supply range
    ([join $tonic::specs::supplies { and }] V) and resistors and capacitors both
    low or both high. Combinations that match a sign-off corner of
    vct_sky130.limits.toml in process, temperature, supply and resistor
    corner are left out, because sign-off runs them already. Each crossing
    has its own model header and run folder. The run is identified in the
    following table."]
lappend text [report::table "24 60" {Item Value} [list \
    [list Commit $commit] \
    [list "Extracted netlist" "[file tail $netlist], sha1 [report::digest $netlist]"] \
    [list Sizes "designs/sky130A/vct.sizes, sha1 [report::digest $sizes]"] \
    [list "Specification rows" "signoff/vct_sky130.limits.toml and signoff/vct_sky130.toml"] \
    [list "Run folders" "build/crossings/CROSSING"] \
    [list Runs "[llength $crossings], [llength $failed] failed, $jobs at a time"] \
    [list "Wall time" "[format %.0f $wall] s"] \
    [list Date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]]]] ""

lappend text "2 Figures" "=========" ""
lappend text "Every crossing is listed in the following table with the trimmed code" \
    "and each figure that the testbench printed, as printed. A run that" \
    "failed has no figures and is listed in section 5." ""
set header [list Crossing Process "Temp (C)" "Supply (V)" Passives]
foreach key $columns {
    lappend header [expr {$key eq "code" ? "Code" : $key}]
}
lappend header Result
set table {}
foreach crossing $crossings {
    set name [dict get $crossing name]
    set row [list $name [dict get $crossing process] [dict get $crossing temp] \
        [dict get $crossing vdd] [dict get $crossing res]]
    set outcome $result($name)
    if {[dict get $outcome status] eq "failed"} {
        foreach key $columns {
            lappend row ""
        }
        lappend row failed
    } else {
        set figures [dict get $outcome figures]
        foreach key $columns {
            lappend row [expr {[dict exists $figures $key] ? [dict get $figures $key] : "not printed"}]
        }
        set missed [llength [dict get $outcome judged missed]]
        lappend row [expr {$missed ? "$missed missed" : "met"}]
    }
    lappend table $row
}
lappend text [report::table "20 6 6 6 6 [string repeat {7 } [llength $columns]]8" $header $table] ""

lappend text "3 Misses" "========" ""
set judgedRows {}
foreach row $rows {
    foreach name [array names result] {
        set outcome $result($name)
        if {[dict get $outcome status] ne "failed"} {
            set judged [dict get $outcome judged]
            if {[dict get $row name] in [concat [dict get $judged met] \
                    [lmap miss [dict get $judged missed] {dict get $miss row}]]} {
                lappend judgedRows [dict get $row name]
                break
            }
        }
    }
}
if {[llength $judgedRows] > 1} {
    set listed "[join [lrange $judgedRows 0 end-1] {, }] and [lindex $judgedRows end]"
    lappend text {*}[paragraph "The rows judged at the crossings are $listed. A figure
        exactly on its limit meets it."]
} elseif {[llength $judgedRows]} {
    lappend text {*}[paragraph "The only row judged at the crossings is $judgedRows. A
        figure exactly on its limit meets it."]
} else {
    lappend text "No row was judged, because no run finished." ""
}
if {[llength $misses]} {
    lappend text "Each row missed at a crossing is given in the following table under its" \
        "pending key, one miss a line." ""
    set table {}
    foreach miss $misses {
        lappend table [list [pendingKey [dict get $miss crossing]] [dict get $miss row] \
            [dict get $miss figure] [dict get $miss value] [dict get $miss limit]]
    }
    lappend text [report::table "36 18 20 10 10" {"Pending key" Row Figure Value Limit} $table] ""
} elseif {[llength $judgedRows]} {
    lappend text "No row is missed at any crossing that ran." ""
}

lappend text "4 Rows not judged" "=================" ""
lappend text "The rows in the following table are not judged at the crossings." \
    "Stretch rows are printed only, mismatch rows need samples, and the rows" \
    "of other testbenches are not run here. A row whose figure the testbench" \
    "does not print is counted as not measured, never as met." ""
set table {}
foreach row $rows {
    set name [dict get $row name]
    set figure [dict get $row figure]
    if {![string match $bench.* $figure]} {
        lappend table [list $name $figure "other testbench"]
    } elseif {[dict exists $skipped $name]} {
        set reason [dict get {
            stretch "stretch row"
            samples "mismatch row"
            corners "named sign-off corners only"
        } [dict get $skipped $name]]
        lappend table [list $name $figure $reason]
    } elseif {[dict exists $unmeasured $name]} {
        set where [dict get $unmeasured $name]
        set count [expr {[llength $crossings] - [llength $failed]}]
        if {[llength $where] == $count} {
            set where "any crossing"
        } else {
            set where [join $where {, }]
        }
        lappend table [list $name $figure "not printed at $where"]
    }
}
lappend text [report::table "24 24 40" {Row Figure Reason} $table] ""

lappend text "5 Failed runs" "=============" ""
if {[llength $failed]} {
    lappend text "The runs in the following table failed. Their rows are neither met nor" \
        "missed. The bench's own output is in bench.out and bench.err in the run" \
        "folder." ""
    set table {}
    foreach name $failed {
        lappend table [list $name [dict get $result($name) reason]]
    }
    lappend text [report::table "24 60" {Crossing Reason} $table] ""
} else {
    lappend text "No run failed." ""
}

file mkdir [file dirname $report]
set channel [open $report w]
puts -nonewline $channel [join $text \n]
close $channel

# ------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------

foreach miss $misses {
    puts "[pendingKey [dict get $miss crossing]]  [missText $miss]"
}
foreach name $failed {
    puts stderr "crossings: $name failed, [dict get $result($name) reason]"
}
puts "crossings: [llength $crossings] runs, [llength $failed] failed,\
    [llength $misses] misses, [format %.0f $wall] s, wrote $report"
exit [expr {[llength $failed] > 0}]
