# ------------------------------------------------------------------------
# vct.tcl    SKY130 VCT layout generator
# ------------------------------------------------------------------------

namespace eval floorplan {
    variable rows {}
    variable guard {}
    variable mirror {}
    variable isolate {}
    variable turn {}
}

proc vct_items {pattern} {
    set found {}
    foreach device $::devices {
        if {[string match $pattern [lindex $device 0]]} {
            lappend found $device
        }
    }
    if {$found eq ""} {
        error "floorplan pattern $pattern matches no device"
    }
    return $found
}

proc vct_units {patterns} {
    set names {}
    foreach pattern $patterns {
        foreach device [vct_items $pattern] {
            lappend names [lindex $device 0]
        }
    }
    set found {}
    foreach device $::devices {
        if {[lindex $device 0] in $names} {
            lappend found $device
        }
    }
    return $found
}

proc vct_item {device swap} {
    lassign $device name symbol pins
    set model sky130_fd_pr__$symbol
    if {$name eq "DUMMY" || [string match {R[BS][0-9]*} $name]} {
        set size [list [sizes runit_w] [sizes runit_l]]
    } elseif {[string match res_* $symbol]} {
        set size [lrange [sizes $name] 0 1]
    } else {
        set size [::tonic::sizes::device $::sizes_table $name]
    }
    set flags {}
    foreach flag {mirror guard isolate turn} {
        set found 0
        foreach pattern [set floorplan::$flag] {
            if {[string match $pattern $name]} {
                set found 1
            }
        }
        dict set flags $flag $found
    }
    dict create name $name model $model nets $pins size $size swap $swap {*}$flags
}

proc vct_plan {item scratch} {
    if {[string match *res_* [dict get $item model]]} {
        return [layout::res_plan $item $scratch]
    }
    layout::mos_plan $item $scratch
}

proc vct_build {root floorplan partial} {
    namespace eval ::tonic {}
    proc ::tonic::numbers {what args} {}
    source [file join $root tcl tonic sizes.tcl]
    set ::sizes_table [::tonic::sizes::read [file join $root designs sky130A vct.sizes]]
    proc ::sizes {key} {::tonic::sizes::of $::sizes_table $key}
    uplevel #0 [list source [file join $root xschem sky130A vct.net.tcl]]
    source [file join $root layout lib.tcl]
    source $floorplan

    set output [file join $root build layout]
    file delete -force $output
    file mkdir $output
    set scratch $output
    addpath $output

    # rows of plans
    set rows {}
    set used {}
    foreach spec $floorplan::rows {
        set row {}
        foreach entry $spec {
            if {[lindex $entry 0] ne "array"} {
                foreach device [vct_items $entry] {
                    lappend row [vct_plan [vct_item $device 0] $scratch]
                    lappend used [lindex $device 0]
                }
                continue
            }
            set units [vct_units [lrange $entry 1 end]]
            lassign [lindex $units 0] - symbol
            set dummy [list DUMMY $symbol {P vss M vss B vss}]
            lappend row [vct_plan [vct_item $dummy 0] $scratch]
            set k 0
            foreach unit $units {
                lappend row [vct_plan [vct_item $unit [expr {$k % 2}]] $scratch]
                lappend used [lindex $unit 0]
                incr k
            }
            lappend row [vct_plan [vct_item $dummy 0] $scratch]
        }
        lappend rows $row
    }
    foreach device $::devices {
        set name [lindex $device 0]
        set count [llength [lsearch -all -exact $used $name]]
        if {$count > 1 || ($count == 0 && !$partial)} {
            error "$name is placed $count times"
        }
    }

    load vct
    snap internal
    set labels [layout::place_and_route $rows]
    set ports $::ports
    if {$partial} {
        set ports [lmap net $ports {expr {[dict exists $labels $net] ? $net : [continue]}}]
    }
    layout::label_ports $labels $ports
    layout::label_nets $labels $::ports
    select top cell
    puts "vct layout: [llength $used] devices, bounding box [box size] (internal units)"

    # The GDS goes first, because save renames the cell to its path.
    gds write [file join $output vct.gds]
    save [file join $output vct.mag]
}

set vct_root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists vct_floorplan]} {
    set vct_floorplan [file join $vct_root layout floorplan.tcl]
    set vct_partial 0
}
if {[catch {vct_build $vct_root $vct_floorplan $vct_partial} message]} {
    puts stderr "vct layout: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
