# ------------------------------------------------------------------------
# specs.tcl    Specification rows, their judgement and crossings
# ------------------------------------------------------------------------

namespace eval ::tonic::specs {
    variable keys {
        name      text
        figure    text
        min       number
        max       number
        stretch   boolean
        samples   integer
        cell      text
        unit      text
        about     text
        statistic text
        corners   texts
    }

    # Ranges of the specification, in the order the crossings are run
    variable processes {tt ss ff sf fs}
    variable temps     {-40 85}
    variable supplies  {1.71 1.89}
    variable passives  {low high}
}

proc ::tonic::specs::Fail {message} {
    return -code error -level 2 -errorcode {TONIC SPECS} $message
}

# ------------------------------------------------------------------------
# TOML subset
# ------------------------------------------------------------------------

# Every line of the file is read, whichever table it is in, so that a
# broken line elsewhere is not taken as the end of the rows. Values are
# one-line strings, numbers, booleans and one-line arrays of those. The
# rest of TOML (inline tables, dotted keys, multi-line values) fails.
proc ::tonic::specs::Parse {path} {
    if {![file isfile $path] || ![file readable $path]} {
        Fail "specification file $path not found"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set tables {}
    set table  [dict create kind {} name {} line 0 values {}]
    set plain  {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }

        # Table headers
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $trimmed -> name]} {
            lappend tables $table
            set table [dict create kind array name $name line $number values {}]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $trimmed -> name]} {
            if {$name in $plain} {
                Fail "$where: table \[$name\] is given twice"
            }
            lappend plain $name
            lappend tables $table
            set table [dict create kind table name $name line $number values {}]
            continue
        }

        # key = value
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $trimmed -> key rest]} {
            Fail "$where: cannot read line: $trimmed"
        }
        if {[catch {Value $rest 0} parsed]} {
            Fail "$where: $parsed: $trimmed"
        }
        lassign $parsed type value end
        if {![regexp {^\s*(#.*)?$} [string range $rest $end end]]} {
            Fail "$where: cannot read line: $trimmed"
        }
        if {[dict exists $table values $key]} {
            Fail "$where: $key is given twice in one table"
        }
        dict set table values $key [list $type $value $number]
    }
    lappend tables $table
    return $tables
}

# One value from index START of TEXT, as {type value next-index}
proc ::tonic::specs::Value {text start} {
    set rest [string range $text $start end]
    set first [string index $rest 0]

    if {$first eq "\""} {
        set value ""
        set index [expr {$start + 1}]
        set escapes {\" \" \\ \\ n \n t \t}
        while {1} {
            set char [string index $text $index]
            if {$char eq ""} {
                error "unclosed string"
            }
            if {$char eq "\""} {
                return [list text $value [incr index]]
            }
            if {$char eq "\\"} {
                set next [string index $text [incr index]]
                if {![dict exists $escapes $next]} {
                    error "unknown escape \\$next"
                }
                append value [dict get $escapes $next]
            } else {
                append value $char
            }
            incr index
        }
    }
    if {$first eq "'"} {
        set close [string first ' $text [expr {$start + 1}]]
        if {$close < 0} {
            error "unclosed string"
        }
        return [list text [string range $text [expr {$start + 1}] [expr {$close - 1}]] [incr close]]
    }
    if {$first eq "\["} {
        set items {}
        set types {}
        set index [expr {$start + 1}]
        while {1} {
            regexp -start $index -indices {\A\s*} $text space
            set index [expr {[lindex $space 1] + 1}]
            set char [string index $text $index]
            if {$char eq "\]"} {
                break
            }
            if {$char eq ""} {
                error "unclosed array"
            }
            lassign [Value $text $index] type item index
            if {$type eq "array"} {
                error "nested array"
            }
            lappend items $item
            lappend types $type
            regexp -start $index -indices {\A\s*} $text space
            set index [expr {[lindex $space 1] + 1}]
            set char [string index $text $index]
            if {$char eq ","} {
                incr index
            } elseif {$char ne "\]"} {
                error "cannot read array"
            }
        }
        switch [llength [lsort -unique $types]] {
            0       {set type empty}
            1       {set type [lindex $types 0]s}
            default {set type mixed}
        }
        return [list $type $items [incr index]]
    }
    if {$first eq "\{"} {
        error "inline tables are not read"
    }

    # A bare word ends at a comma, a closing bracket, space or a comment.
    regexp {^[^\s,\]#]*} $rest word
    if {$word eq ""} {
        error "no value"
    }
    set next [expr {$start + [string length $word]}]
    if {$word in {true false}} {
        return [list boolean [expr {$word eq "true"}] $next]
    }
    if {![::tonic::isnumber $word]} {
        error "\"$word\" is not a number"
    }
    set type [expr {[string is wideinteger -strict $word] ? "integer" : "number"}]
    return [list $type $word $next]
}

# ------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------

# Reads the [[spec]] tables of every file given, in order, as dicts.
# Booleans come back as 1 or 0 and arrays as lists. A row name that
# appears twice, in one file or across files, fails.
proc ::tonic::specs::read {args} {
    variable keys
    if {![llength $args]} {
        Fail "no specification file given"
    }
    set rows {}
    set names {}
    foreach path $args {
        foreach table [Parse $path] {
            if {[dict get $table kind] ne "array" || [dict get $table name] ne "spec"} {
                continue
            }
            set where "$path:[dict get $table line]"
            set row {}
            dict for {key entry} [dict get $table values] {
                lassign $entry type value number
                if {![dict exists $keys $key]} {
                    Fail "$path:$number: unknown key $key in a spec row"
                }
                set wanted [dict get $keys $key]
                set fits [expr {$type eq $wanted
                    || ($wanted eq "number" && $type eq "integer")
                    || ($wanted eq "texts" && $type eq "empty")}]
                if {!$fits} {
                    Fail "$path:$number: $key must be [Article $wanted], not [Article $type]"
                }
                dict set row $key $value
            }
            foreach key {name figure} {
                if {![dict exists $row $key]} {
                    Fail "$where: spec row has no $key"
                }
            }
            set name [dict get $row name]
            if {![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} [dict get $row figure]]} {
                Fail "$where: row $name: figure \"[dict get $row figure]\" is not BENCH.NAME"
            }
            if {$name in $names} {
                Fail "$where: row $name is given twice"
            }
            lappend names $name
            if {![dict exists $row stretch]} {
                dict set row stretch 0
            }
            if {![dict get $row stretch] && ![dict exists $row min] && ![dict exists $row max]} {
                Fail "$where: row $name has neither min nor max"
            }
            if {[dict exists $row min] && [dict exists $row max]
                    && [dict get $row min] > [dict get $row max]} {
                Fail "$where: row $name has min above max"
            }
            if {[dict exists $row samples] && [dict get $row samples] < 1} {
                Fail "$where: row $name has samples [dict get $row samples]"
            }
            lappend rows $row
        }
    }
    return $rows
}

proc ::tonic::specs::Article {type} {
    dict get {
        text    "a string"
        texts   "an array of strings"
        number  "a number"
        numbers "an array of numbers"
        integer "an integer"
        integers "an array of integers"
        boolean "a boolean"
        booleans "an array of booleans"
        empty   "an empty array"
        mixed   "an array of mixed values"
    } $type
}

proc ::tonic::specs::find {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    Fail "no spec row named $name"
}

# ------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------

# judge ROWS BENCH FIGURES ?CORNER?
#
# FIGURES is a dict of what one run of BENCH printed, by bare name. Rows
# of other benches are left out of the answer. A row is skipped when it
# is a stretch row, a mismatch row, or names corners other than CORNER.
# The answer is a dict of met (row names), missed (dicts of row, figure,
# value and limit), unmeasured (row names) and skipped (row and reason).
proc ::tonic::specs::judge {rows bench figures {corner ""}} {
    set result [dict create met {} missed {} unmeasured {} skipped {}]
    dict for {name value} $figures {
        ::tonic::numbers "$bench.$name" $value
    }
    foreach row $rows {
        set name [dict get $row name]
        set figure [dict get $row figure]
        if {![string match $bench.* $figure]} {
            continue
        }
        if {[dict get $row stretch]} {
            dict lappend result skipped [list $name stretch]
            continue
        }
        if {[dict exists $row samples]} {
            dict lappend result skipped [list $name samples]
            continue
        }
        if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
            dict lappend result skipped [list $name corners]
            continue
        }
        set key [string range $figure [string length $bench.] end]
        if {![dict exists $figures $key]} {
            dict lappend result unmeasured $name
            continue
        }
        set value [dict get $figures $key]
        set limit ""
        if {[dict exists $row min] && $value < [dict get $row min]} {
            set limit "min [dict get $row min]"
        } elseif {[dict exists $row max] && $value > [dict get $row max]} {
            set limit "max [dict get $row max]"
        } elseif {[dict exists $row max] && ![dict exists $row min] && $value < 0} {
            # a lone max is not met by a value below zero, as in sign-off
            set limit "max [dict get $row max], not below 0"
        }
        if {$limit eq ""} {
            dict lappend result met $name
        } else {
            dict lappend result missed [dict create row $name figure $figure value $value limit $limit]
        }
    }
    return $result
}

# ------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------

# Every combination of the extremes of the ranges, less those equal to a
# corner of CORNERS in process, temperature, supply and resistor corner.
# Two sign-off corners have mixed passives, so only res is compared.
proc ::tonic::specs::crossings {corners} {
    variable processes
    variable temps
    variable supplies
    variable passives
    set crossings {}
    foreach process $processes {
        foreach temp $temps {
            foreach vdd $supplies {
                foreach passive $passives {
                    set taken 0
                    foreach corner $corners {
                        if {[dict get $corner process] eq $process
                                && [dict get $corner temp] == $temp
                                && [dict get $corner vdd] == $vdd
                                && [dict get $corner res] eq $passive} {
                            set taken 1
                        }
                    }
                    if {$taken} {
                        continue
                    }
                    set name [format %s_%sc_%s_r%s $process \
                        [string map {- m} $temp] [string map {. v} $vdd] $passive]
                    lappend crossings [dict create name $name process $process \
                        vdd $vdd temp $temp res $passive cap $passive]
                }
            }
        }
    }
    return $crossings
}
