# ------------------------------------------------------------------------
# kit.tcl    Process kit selection and facts
# ------------------------------------------------------------------------

namespace eval ::tonic {
    variable kits     {sky130A ihp-sg13g2}
    variable kitname  {}
    variable kitfacts {}

    variable kitkeys {
        name supply supply_min supply_max pmos nmos trim_resistor capacitor
        length_scale models corners xschemrc spiceinit
    }
}

# ------------------------------------------------------------------------
# Kit in force
# ------------------------------------------------------------------------

proc ::tonic::kit {args} {
    variable kits
    variable kitname
    variable kitfacts

    if {[llength $args] == 0} {
        return $kitname
    }
    if {[llength $args] != 1} {
        return -code error "wrong # args: should be \"tonic::kit ?name?\""
    }

    set name [lindex $args 0]
    if {$name ni $kits} {
        return -code error -errorcode {TONIC KIT} \
            "unknown kit \"$name\": known kits are [join $kits {, }]"
    }

    set facts [LoadKit $name]
    set kitname  $name
    set kitfacts $facts
    return $name
}

# A safe interpreter reads the kit file so that it can only set values.
proc ::tonic::LoadKit {name} {
    variable kitkeys

    set path [file join [root] kits $name.tcl]
    if {![file readable $path]} {
        return -code error -errorcode {TONIC KIT} \
            "kit $name: cannot read kits/$name.tcl"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set reader [interp create -safe]
    try {
        $reader eval $text
        set facts [$reader eval {set facts}]
    } on error message {
        return -code error -errorcode {TONIC KIT} "kit $name: $message"
    } finally {
        interp delete $reader
    }

    if {[catch {dict size $facts}]} {
        return -code error -errorcode {TONIC KIT} \
            "kit $name: facts are not a dict"
    }
    foreach key $kitkeys {
        if {![dict exists $facts $key]} {
            return -code error -errorcode {TONIC KIT} \
                "kit $name: fact \"$key\" is missing"
        }
    }
    if {[dict get $facts name] ne $name} {
        return -code error -errorcode {TONIC KIT} \
            "kit $name: file names kit \"[dict get $facts name]\""
    }
    numbers "kit $name supply" {*}[dict values [dict filter $facts key supply*]]
    return $facts
}

# ------------------------------------------------------------------------
# Facts
# ------------------------------------------------------------------------

proc ::tonic::kitfact {key} {
    variable kitname
    variable kitfacts

    if {$kitname eq ""} {
        return -code error -errorcode {TONIC KIT} "no kit in force"
    }
    if {![dict exists $kitfacts $key]} {
        return -code error -errorcode {TONIC KIT} \
            "kit $kitname has no fact \"$key\": known facts are\
             [join [lsort [dict keys $kitfacts]] {, }]"
    }
    return [dict get $kitfacts $key]
}

# Path facts are relative to $PDK_ROOT, and a missing file is an error.
proc ::tonic::kitpath {key} {
    set relative [kitfact $key]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error -errorcode {TONIC KIT} "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $relative]
    if {![file exists $path]} {
        return -code error -errorcode {TONIC KIT} \
            "kit [kit]: \$PDK_ROOT/$relative does not exist"
    }
    return $path
}
