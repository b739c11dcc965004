# ------------------------------------------------------------------------
# sizes.tcl    Sizes file reader
# ------------------------------------------------------------------------

namespace eval ::tonic::sizes {}

# A sizes file holds one key a line followed by its values. A key may be
# a glob pattern over instance names. Lines starting with # are comments.
proc ::tonic::sizes::read {path} {
    if {![file readable $path]} {
        return -code error -errorcode {TONIC SIZES} "sizes file $path not found"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set sizes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            return -code error -errorcode {TONIC SIZES} \
                "$path:$number: expected a key and its values: $line"
        }
        set key [lindex $line 0]
        if {[dict exists $sizes $key]} {
            return -code error -errorcode {TONIC SIZES} \
                "$path:$number: $key is given twice"
        }
        dict set sizes $key [lrange $line 1 end]
    }
    return $sizes
}

# The values of KEY, or of the first pattern that matches it.
proc ::tonic::sizes::of {sizes key} {
    if {[dict exists $sizes $key]} {
        set values [dict get $sizes $key]
    } else {
        set values {}
        dict for {pattern found} $sizes {
            if {[string match $pattern $key]} {
                set values $found
                break
            }
        }
        if {$values eq ""} {
            return -code error -errorcode {TONIC SIZES} "no size for $key"
        }
    }
    if {[llength $values] == 1} {
        return [lindex $values 0]
    }
    return $values
}

# W, L and nf of a transistor, each checked as a number.
proc ::tonic::sizes::device {sizes name} {
    set values [of $sizes $name]
    if {[llength $values] != 3} {
        return -code error -errorcode {TONIC SIZES} \
            "$name: expected W L nf, got \"$values\""
    }
    lassign $values width length fingers
    ::tonic::numbers "size of $name" $width $length $fingers
    if {$width <= 0 || $length <= 0 || $fingers < 1 || $fingers != int($fingers)} {
        return -code error -errorcode {TONIC SIZES} \
            "$name: W and L must be positive and nf a whole number, got \"$values\""
    }
    return [list $width $length [expr {int($fingers)}]]
}

proc ::tonic::sizes::path {block} {
    file join [::tonic::root] designs [::tonic::kit] $block.sizes
}
