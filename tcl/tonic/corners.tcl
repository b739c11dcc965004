# ------------------------------------------------------------------------
# corners.tcl    Sign-off corners and their model headers
# ------------------------------------------------------------------------

namespace eval ::tonic::corners {
    variable needed {name process vdd temp}
}

# ------------------------------------------------------------------------
# Corners of a limits file
# ------------------------------------------------------------------------

# Only the [[corner]] tables are read, each line as key = "text" or
# key = number. Anything else inside a corner table is refused.
proc ::tonic::corners::read {path} {
    variable needed
    if {![file readable $path]} {
        return -code error -errorcode {TONIC CORNERS} "limits file $path not found"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set corners {}
    set corner  {}
    set inside  0
    set number  0
    foreach line [split $text \n] {
        incr number
        regsub {\s+#.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners [Close $corner $path]
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set corner {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value] && [::tonic::isnumber $value]} {
        } else {
            return -code error -errorcode {TONIC CORNERS} \
                "$path:$number: cannot read corner line: $line"
        }
        if {[dict exists $corner $key]} {
            return -code error -errorcode {TONIC CORNERS} \
                "$path:$number: $key is given twice in one corner"
        }
        dict set corner $key $value
    }
    if {$inside} {
        lappend corners [Close $corner $path]
    }
    if {![llength $corners]} {
        return -code error -errorcode {TONIC CORNERS} "$path holds no corner"
    }
    return $corners
}

proc ::tonic::corners::Close {corner path} {
    variable needed
    foreach key $needed {
        if {![dict exists $corner $key]} {
            set name [expr {[dict exists $corner name] ? [dict get $corner name] : "?"}]
            return -code error -errorcode {TONIC CORNERS} \
                "$path: corner $name has no $key"
        }
    }
    ::tonic::numbers "corner [dict get $corner name]" \
        [dict get $corner vdd] [dict get $corner temp]
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typical
        }
        if {[dict get $corner $key] ni {typical high low}} {
            return -code error -errorcode {TONIC CORNERS} \
                "$path: corner [dict get $corner name] has $key \"[dict get $corner $key]\""
        }
    }
    return $corner
}

proc ::tonic::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    return -code error -errorcode {TONIC CORNERS} "no corner named $name"
}

# ------------------------------------------------------------------------
# Model header
# ------------------------------------------------------------------------

# The sections of the kit's combined library, selected part by part so
# that the resistor and capacitor corners follow the corner and not the
# process section.
proc ::tonic::corners::header {corner} {
    if {[::tonic::kit] ne "sky130A"} {
        return -code error -errorcode {TONIC CORNERS} \
            "corner headers are written for sky130A only, not [::tonic::kit]"
    }
    set library [file dirname [::tonic::kitpath models]]
    set process [dict get $corner process]
    if {![file exists [file join $library corners $process.spice]]} {
        return -code error -errorcode {TONIC CORNERS} \
            "no model corner $process in $library"
    }
    set parameter [dict create typical nom high high low low]
    set res [dict get $corner res]
    set cap [dict get $corner cap]

    set lines [list "* [dict get $corner name]"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_[dict get $parameter $res].spice \
        continuous/parameters_cap_[dict get $parameter $cap].spice]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$part.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${res}__cap_$cap.spice rescap/res_${res}__cap_${cap}__lin.spice
    foreach file $files {
        set path [file join $library $file]
        if {![file exists $path]} {
            return -code error -errorcode {TONIC CORNERS} "model file $path not found"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# The header of CORNER as DIR/header.spice, DIR made where missing
proc ::tonic::corners::write {corner dir} {
    set text [header $corner]
    file mkdir $dir
    set path [file join $dir header.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}
