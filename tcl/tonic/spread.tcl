# ------------------------------------------------------------------------
# spread.tcl    Budget of the untrimmed Gm's spread, by cause
# ------------------------------------------------------------------------

# Each cause is a ratio of the largest to the smallest Gm at one code,
# counted in trim steps: a ratio R takes ln R / ln S fine steps of S.

namespace eval ::tonic::spread {}

proc ::tonic::spread::Values {what values} {
    if {[catch {llength $values} count] || $count == 0} {
        return -code error -errorcode {TONIC SPREAD} "$what: no values"
    }
    ::tonic::numbers $what {*}$values
}

# Largest over smallest of positive VALUES
proc ::tonic::spread::ratio {values} {
    Values "tonic::spread::ratio" $values
    set least [lindex $values 0]
    set most $least
    foreach value $values {
        if {$value <= 0} {
            return -code error -errorcode {TONIC SPREAD} \
                "tonic::spread::ratio: $value is not positive"
        }
        if {$value < $least} {set least $value}
        if {$value > $most} {set most $value}
    }
    expr {double($most) / $least}
}

# Fine steps that a ratio of RATIO takes, with steps of STEP (1.05 for 5 %)
proc ::tonic::spread::codes {ratio step} {
    ::tonic::numbers "tonic::spread::codes" $ratio $step
    if {$ratio < 1} {
        return -code error -errorcode {TONIC SPREAD} \
            "tonic::spread::codes: ratio $ratio is under 1"
    }
    if {$step <= 1} {
        return -code error -errorcode {TONIC SPREAD} \
            "tonic::spread::codes: step $step is not over 1"
    }
    expr {log($ratio) / log($step)}
}

# Mean fine step of a rising Gm table over the fine codes FIRST to LAST
proc ::tonic::spread::meanStep {gms first last} {
    Values "tonic::spread::meanStep" $gms
    if {![string is integer -strict $first] || ![string is integer -strict $last]
            || $first < 0 || $last >= [llength $gms] || $last <= $first} {
        return -code error -errorcode {TONIC SPREAD} \
            "tonic::spread::meanStep: codes $first to $last are not in a table of [llength $gms]"
    }
    set low [lindex $gms $first]
    set high [lindex $gms $last]
    if {$low <= 0 || $high <= $low} {
        return -code error -errorcode {TONIC SPREAD} \
            "tonic::spread::meanStep: Gm does not rise from code $first to $last"
    }
    expr {pow(double($high) / $low, 1.0 / ($last - $first))}
}

# Root of the sum of squares
proc ::tonic::spread::rss {values} {
    Values "tonic::spread::rss" $values
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum)}
}

# Sample standard deviation of VALUES
proc ::tonic::spread::sigma {values} {
    Values "tonic::spread::sigma" $values
    set count [llength $values]
    if {$count < 2} {
        return -code error -errorcode {TONIC SPREAD} \
            "tonic::spread::sigma: one value has no spread"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# The same, relative to the mean
proc ::tonic::spread::relativeSigma {values} {
    set spread [sigma $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean == 0} {
        return -code error -errorcode {TONIC SPREAD} "tonic::spread::relativeSigma: mean is 0"
    }
    expr {$spread / abs($mean)}
}

# Relative change of Gm for one volt on a device's gate, from runs with
# +DV and -DV. Each half must be within a quarter of the other, or the
# device is not in its small-signal range.
proc ::tonic::spread::sensitivity {plus minus nominal dv} {
    ::tonic::numbers "tonic::spread::sensitivity" $plus $minus $nominal $dv
    if {$nominal <= 0 || $dv <= 0} {
        return -code error -errorcode {TONIC SPREAD} \
            "tonic::spread::sensitivity: Gm $nominal and step $dv must be positive"
    }
    set up [expr {double($plus) - $nominal}]
    set down [expr {double($nominal) - $minus}]
    set larger [expr {max(abs($up), abs($down))}]
    if {$larger > 1e-6 * $nominal
            && ($up * $down < 0 || abs($up - $down) > 0.25 * $larger)} {
        return -code error -errorcode {TONIC SPREAD} \
            "tonic::spread::sensitivity: Gm moves by $up and $down, not in proportion"
    }
    expr {($plus - $minus) / (2.0 * $dv * $nominal)}
}

# Resistance at the colder of TLOW and THIGH over that at the hotter,
# or the other way round, whichever is over 1
proc ::tonic::spread::coefficientRatio {tc1 tc2 tnom tlow thigh} {
    set low [::tonic::hand::resistorFactor $tc1 $tc2 $tnom $tlow]
    set high [::tonic::hand::resistorFactor $tc1 $tc2 $tnom $thigh]
    expr {max($low, $high) / min($low, $high)}
}

# Model header text with the kit's mismatch switched on and SEED set
# ahead of the model sections, which draw their samples as they load
proc ::tonic::spread::mismatchHeader {text seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        return -code error -errorcode {TONIC SPREAD} \
            "tonic::spread::mismatchHeader: seed \"$seed\" is not a count"
    }
    set count [regsub -all -line {^\.param MC_MM_SWITCH=0\s*$} $text \
        {.param MC_MM_SWITCH=1} text]
    if {$count != 1} {
        return -code error -errorcode {TONIC SPREAD} \
            "tonic::spread::mismatchHeader: $count lines set MC_MM_SWITCH=0, expected 1"
    }
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^\.(include|lib)\s}]
    if {$first < 1} {
        return -code error -errorcode {TONIC SPREAD} \
            "tonic::spread::mismatchHeader: no title line ahead of the model sections"
    }
    join [linsert $lines $first ".option seed=$seed"] \n
}
