# ------------------------------------------------------------------------
# emit.tcl    Sized schematic netlists from xschem sheets
# ------------------------------------------------------------------------

namespace eval ::tonic::emit {
    variable parameters {runit_w runit_l rb_units sense_units string}
    variable units      {RB* RS*}
}

# ------------------------------------------------------------------------
# Sizes of one instance
# ------------------------------------------------------------------------

# The attributes that size an instance of a kit symbol, as key value
# pairs. Unit resistors without a key of their own take runit_w, runit_l.
proc ::tonic::emit::size {sizes name symbol} {
    variable parameters
    variable units

    set own 0
    dict for {key -} $sizes {
        if {$key ni $parameters && [string match $key $name]} {
            set own 1
            break
        }
    }
    set unit 0
    foreach pattern $units {
        if {[string match $pattern $name]} {
            set unit 1
        }
    }

    switch -glob -- $symbol {
        *fet_* {
            lassign [::tonic::sizes::device $sizes $name] width length fingers
            return [list W $width L $length nf $fingers]
        }
        res_* {
            if {!$own && $unit} {
                set values [list [::tonic::sizes::of $sizes runit_w] \
                                 [::tonic::sizes::of $sizes runit_l]]
            } else {
                set values [::tonic::sizes::of $sizes $name]
            }
            if {[llength $values] < 2} {
                return -code error -errorcode {TONIC SIZES} \
                    "$name: expected W L, got \"$values\""
            }
            lassign $values width length
            ::tonic::numbers "size of $name" $width $length
            if {$width <= 0 || $length <= 0} {
                return -code error -errorcode {TONIC SIZES} \
                    "$name: W and L must be positive, got \"$values\""
            }
        }
        default {
            return -code error -errorcode {TONIC SIZES} \
                "$name: no sizing rule for symbol $symbol"
        }
    }

    # Symbols such as res_xhigh_po_0p35 have their width in the name and
    # take only L, so a different W in the sizes is refused.
    if {[regexp {_(\d+)p(\d+)$} $symbol -> whole fraction]} {
        if {$width != "$whole.$fraction"} {
            return -code error -errorcode {TONIC SIZES} \
                "$name: $symbol has a fixed W of $whole.$fraction, sizes give $width"
        }
        return [list L $length]
    }
    return [list W $width L $length]
}

# ------------------------------------------------------------------------
# Sheet records
# ------------------------------------------------------------------------

# Records of an xschem file, each whole even where an attribute block
# runs over several lines.
proc ::tonic::emit::Records {text} {
    set records {}
    set record ""
    foreach line [split $text \n] {
        if {$record eq ""} {
            set record $line
        } else {
            append record \n $line
        }
        if {[info complete $record]} {
            lappend records $record
            set record ""
        }
    }
    if {$record ne ""} {
        return -code error -errorcode {TONIC EMIT} "unbalanced braces at end of sheet"
    }
    return $records
}

proc ::tonic::emit::Attribute {attributes key} {
    if {[regexp "(?:^|\\s)$key=(\"(?:\[^\"\\\\\]|\\\\.)*\"|\\S*)" $attributes -> value]} {
        return [string trim $value \"]
    }
    return ""
}

# Replaces KEY in place, or adds it on a line of its own.
proc ::tonic::emit::SetAttribute {attributes key value} {
    set pattern "(^|\\s)$key=(\"(?:\[^\"\\\\\]|\\\\.)*\"|\\S*)"
    if {[regexp -indices $pattern $attributes whole space]} {
        set start [expr {[lindex $space 1] + 1}]
        return [string replace $attributes $start [lindex $whole 1] $key=$value]
    }
    set attributes [string trimright $attributes]
    if {$attributes ne ""} {
        append attributes \n
    }
    return "$attributes$key=$value\n"
}

# ------------------------------------------------------------------------
# Sizing a sheet
# ------------------------------------------------------------------------

# Returns the sheet text with every kit instance sized, and fails unless
# each instance is sized and each instance key names at least one of them.
proc ::tonic::emit::Resize {text sizes source} {
    variable parameters

    set lines {}
    set names {}
    set counts {RB 0 RS 0 RCA 0 RCB 0}
    foreach record [Records $text] {
        if {![regexp {^C \{([^\}]*)\} (\S+ \S+ \S+ \S+) \{(.*)\}\s*$} $record \
                -> symbol place attributes]} {
            lappend lines $record
            continue
        }
        if {[file tail [file dirname $symbol]] ne "sky130_fd_pr"} {
            lappend lines $record
            continue
        }

        set name [Attribute $attributes name]
        set cell [file rootname [file tail $symbol]]
        if {[catch {size $sizes $name $cell} values]} {
            return -code error -errorcode {TONIC EMIT} "$source: $values"
        }
        foreach {key value} $values {
            set attributes [SetAttribute $attributes $key $value]
        }
        lappend names $name
        foreach prefix {RB RS RCA RCB} {
            if {[regexp "^$prefix\\d+$" $name]} {
                dict incr counts $prefix
            }
        }
        lappend lines "C {$symbol} $place {$attributes}"
    }

    # keys that size nothing
    dict for {key -} $sizes {
        if {$key in $parameters} {
            continue
        }
        if {![llength [lsearch -all -glob $names $key]]} {
            return -code error -errorcode {TONIC EMIT} \
                "$source: $key names no instance of the sheet"
        }
    }

    # unit counts
    set expected [dict create]
    if {[dict exists $sizes rb_units]} {
        dict set expected RB [dict get $sizes rb_units]
    }
    if {[dict exists $sizes sense_units]} {
        dict set expected RCA [dict get $sizes sense_units]
        dict set expected RCB [dict get $sizes sense_units]
    }
    if {[dict exists $sizes string]} {
        dict set expected RS [::tcl::mathop::+ {*}[::tonic::sizes::of $sizes string]]
    }
    dict for {prefix count} $expected {
        if {[dict get $counts $prefix] != $count} {
            return -code error -errorcode {TONIC EMIT} \
                "$source: sheet has [dict get $counts $prefix] $prefix units, sizes give $count"
        }
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------
# Emit
# ------------------------------------------------------------------------

# emit TOOL BLOCK ?-sizes PATH?
#
# Sizes the committed sheet xschem/KIT/BLOCK.sch from the block's sizes
# file (or PATH), writes it to build/xschem/ and netlists it there as a
# .subckt of the sheet's pins. Returns the netlist path.
proc ::tonic::emit {tool block args} {
    set options [::tonic::spice::Options tonic::emit $args {-sizes}]
    if {$tool ne "xschem"} {
        return -code error -errorcode {TONIC EMIT} \
            "unknown tool \"$tool\": known is xschem"
    }
    if {[kit] eq ""} {
        return -code error -errorcode {TONIC KIT} "no kit in force"
    }

    set sheet [file join [root] xschem [kit] $block.sch]
    if {![file readable $sheet]} {
        return -code error -errorcode {TONIC EMIT} \
            "unknown block \"$block\": no sheet xschem/[kit]/$block.sch"
    }
    set sizesfile [dict get $options -sizes]
    if {$sizesfile eq ""} {
        set sizesfile [sizes::path $block]
    }
    set sizes [sizes::read $sizesfile]

    set channel [open $sheet]
    set text [read $channel]
    close $channel
    set text [emit::Resize $text $sizes [file tail $sizesfile]]

    set folder [file join [root] build xschem]
    file mkdir $folder
    set copy [file join $folder $block.sch]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel

    set netlist [emit::Netlist $copy $block]
    emit::Check $netlist $block [emit::Pins $text]
    return $netlist
}

# ------------------------------------------------------------------------
# Netlisting
# ------------------------------------------------------------------------

# Some xschem runs exit 1 with no netlist where HOME has no .xschem, so
# the folder is made first. Undo is kept in memory so that a batch run
# makes no temporary undo folder and starts no gzip.
proc ::tonic::emit::Netlist {sheet block} {
    set xschem [auto_execok xschem]
    if {$xschem eq ""} {
        return -code error -errorcode {TONIC EMIT} "xschem not found on PATH"
    }
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }

    set folder  [file dirname $sheet]
    set netlist [file join $folder $block.spice]
    set log     [file join $folder $block.log]
    file delete $netlist

    set settings {set undo_type memory; set top_is_subckt 1; set lvs_netlist 1}
    set status [catch {
        exec {*}$xschem -n -q -x -s --rcfile [::tonic::kitpath xschemrc] \
            --tcl $settings -o $folder -N $block.spice $sheet \
            < /dev/null >& $log
    } message detail]

    if {$status} {
        set cause $message
        set code [dict get $detail -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set cause "exit status [lindex $code 2]"
        }
        return -code error -errorcode {TONIC EMIT} \
            "xschem failed on $block.sch ($cause), see $log"
    }
    if {![file exists $netlist] || [file size $netlist] == 0} {
        return -code error -errorcode {TONIC EMIT} \
            "xschem wrote no netlist for $block.sch, see $log"
    }
    return $netlist
}

# Pin labels of the sheet, in their sim_pinnumber order.
proc ::tonic::emit::Pins {text} {
    set pins {}
    foreach record [Records $text] {
        if {[regexp {^C \{devices/(?:ipin|opin|iopin)\.sym\} \S+ \S+ \S+ \S+ \{(.*)\}\s*$} \
                $record -> attributes]} {
            lappend pins [list [Attribute $attributes sim_pinnumber] \
                               [Attribute $attributes lab]]
        }
    }
    set order {}
    foreach pin [lsort -integer -index 0 $pins] {
        lappend order [lindex $pin 1]
    }
    return $order
}

# The netlist must hold one .subckt of the block with the sheet's pins
# in order, and only subcircuit instances of the kit inside it.
proc ::tonic::emit::Check {netlist block pins} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel

    set header [lsearch -inline -regexp [split $text \n] {^\.subckt\s}]
    if {[llength $header] < 2 || [lindex $header 1] ne $block} {
        return -code error -errorcode {TONIC EMIT} \
            "$netlist has no .subckt $block"
    }
    if {[lrange $header 2 end] ne $pins} {
        return -code error -errorcode {TONIC EMIT} \
            "$netlist: .subckt ports are \"[lrange $header 2 end]\",\
             the sheet's pins are \"$pins\""
    }

    # Each trim step follows the ratio of the string to the bias
    # resistor, so both must be the kit's trim resistor.
    set trim [::tonic::kitfact trim_resistor]
    set faults {}
    foreach line [split $text \n] {
        if {[regexp {^[Xx](R[BS]\d+)\s} $line -> name] && $trim ni [split $line]} {
            lappend faults "$name is not $trim: $line"
        } elseif {[string match {*IS MISSING*} $line]} {
            lappend faults [string trim $line "* "]
        } elseif {[regexp {^\.(include|lib)\s} $line]} {
            lappend faults "model include: $line"
        } elseif {[regexp {^[A-WYZa-wyz]} $line]} {
            lappend faults "not a kit subcircuit: $line"
        } elseif {[regexp {^[Xx]} $line] && ![regexp {\ssky130_fd_pr__\w+(\s|$)} $line]} {
            lappend faults "not a kit device: $line"
        }
    }
    if {[llength $faults]} {
        return -code error -errorcode {TONIC EMIT} \
            [join [list "$netlist is not a clean cell netlist:" {*}$faults] "\n  "]
    }
}
