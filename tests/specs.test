# ------------------------------------------------------------------------
# specs.test    Specification rows, judgement and crossings
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root tcl]]
package require tonic

set cases  [file join $root tests cases]
set limits [file join $root signoff vct_sky130.limits.toml]
set config [file join $root signoff vct_sky130.toml]
proc caseFile {name} {
    file join $::cases $name
}

# ------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------

test specs-1.1 {the locked limits file gives its 19 rows} -body {
    set rows [tonic::specs::read $limits]
    list [llength $rows] [dict get [lindex $rows 0] name] [dict get [lindex $rows end] name]
} -result {19 gm_trimmed hd3_prediction}

test specs-1.2 {the configuration gives gm_common_mode with its limits} -body {
    set rows [tonic::specs::read $config]
    set row [tonic::specs::find $rows gm_common_mode]
    list [llength $rows] [dict get $row figure] [dict get $row min] [dict get $row max]
} -result {1 vct.gm_cm_err_pct -3 3}

test specs-1.3 {arrays and booleans are read} -body {
    set rows [tonic::specs::read $limits]
    list [dict get [tonic::specs::find $rows gm_trimmed_mc] corners] \
        [dict get [tonic::specs::find $rows noise] stretch] \
        [dict get [tonic::specs::find $rows window_high] stretch]
} -result {{tt ss_cold ff_hot sf_hot fs_cold ss_hot ss_cold_rlow} 1 0}

test specs-1.4 {both files together, in order} -body {
    set rows [tonic::specs::read $limits $config]
    list [llength $rows] [dict get [lindex $rows end] name]
} -result {20 gm_common_mode}

test specs-1.5 {a garbled number fails} -body {
    tonic::specs::read [caseFile specs_garbled.toml]
} -returnCodes error -match glob -result {*specs_garbled.toml:6: "3.0.1" is not a number: max    = 3.0.1}

test specs-1.6 {a number written as a string fails} -body {
    tonic::specs::read [caseFile specs_quoted.toml]
} -returnCodes error -match glob -result {*specs_quoted.toml:5: min must be a number, not a string}

test specs-1.7 {a row without its figure fails} -body {
    tonic::specs::read [caseFile specs_nofigure.toml]
} -returnCodes error -match glob -result {*specs_nofigure.toml:8: spec row has no figure}

test specs-1.8 {a line that is not key = value fails} -body {
    tonic::specs::read [caseFile specs_unreadable.toml]
} -returnCodes error -match glob -result {*specs_unreadable.toml:5: cannot read line: min      -3}

test specs-1.9 {a missing file fails} -body {
    tonic::specs::read [caseFile specs_absent.toml]
} -returnCodes error -match glob -result {specification file *specs_absent.toml not found}

test specs-1.10 {a row given in two files fails} -body {
    tonic::specs::read $config $config
} -returnCodes error -match glob -result {*row gm_common_mode is given twice}

# ------------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------------

set rows [tonic::specs::read [caseFile specs_rows.toml]]
set onLimits {gm_err_pct 3 gm_hi_us 28 idd_ua 15.5 area_um2 99999}

test specs-2.1 {figures exactly on their limits meet them} -body {
    set judged [tonic::specs::judge $rows vct $onLimits]
    list [dict get $judged met] [dict get $judged missed]
} -result {{both floor ceiling} {}}

test specs-2.2 {the lower limit of a two-sided row, on and just past it} -body {
    list [dict get [tonic::specs::judge $rows vct {gm_err_pct -3}] met] \
        [dict get [tonic::specs::judge $rows vct {gm_err_pct -3.0001}] missed]
} -result {both {{row both figure vct.gm_err_pct value -3.0001 limit {min -3}}}}

test specs-2.3 {the upper limit of a two-sided row, just past it} -body {
    dict get [tonic::specs::judge $rows vct {gm_err_pct 3.0001}] missed
} -result {{row both figure vct.gm_err_pct value 3.0001 limit {max 3}}}

test specs-2.4 {a lone min and a lone max, just past each} -body {
    dict get [tonic::specs::judge $rows vct {gm_hi_us 27.9999 idd_ua 15.5001}] missed
} -result {{row floor figure vct.gm_hi_us value 27.9999 limit {min 28}} {row ceiling figure vct.idd_ua value 15.5001 limit {max 15.5}}}

test specs-2.10 {a lone max is missed below zero and met at zero} -body {
    list [dict get [tonic::specs::judge $rows vct {gm_hi_us 30 idd_ua -0.0001}] missed] \
        [lsearch -inline [dict get [tonic::specs::judge $rows vct {gm_hi_us 30 idd_ua 0}] met] ceiling]
} -result {{{row ceiling figure vct.idd_ua value -0.0001 limit {max 15.5, not below 0}}} ceiling}

test specs-2.5 {a stretch row past its limit is never missed} -body {
    set judged [tonic::specs::judge $rows vct $onLimits]
    list [lsearch -inline -index 0 [dict get $judged skipped] wish] \
        [lsearch -index 0 [dict get $judged missed] wish]
} -result {{wish stretch} -1}

test specs-2.6 {a mismatch row is skipped at a nominal run} -body {
    lsearch -inline -index 0 [dict get [tonic::specs::judge $rows vct {gm_err_pct 50} tt] skipped] spread
} -result {spread samples}

test specs-2.7 {a figure the bench did not print is not measured} -body {
    set judged [tonic::specs::judge $rows vct {gm_err_pct 0}]
    list [dict get $judged unmeasured] [dict get $judged met]
} -result {{floor ceiling absent} both}

test specs-2.8 {rows of another bench are left out} -body {
    set judged [tonic::specs::judge $rows vct {gain_err_pct 50}]
    string match *elsewhere* $judged
} -result 0

test specs-2.9 {a figure that is not a number fails} -body {
    tonic::specs::judge $rows vct {gm_err_pct nan}
} -returnCodes error -result {vct.gm_err_pct: "nan" is not a number}

# ------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------

set corners   [tonic::corners::read $limits]
set crossings [tonic::specs::crossings $corners]
set names     [lmap crossing $crossings {dict get $crossing name}]

test specs-3.1 {34 crossings with unique names} -body {
    list [llength $names] [llength [lsort -unique $names]]
} -result {34 34}

test specs-3.2 {no crossing equals a sign-off corner} -body {
    set equal {}
    foreach crossing $crossings {
        foreach corner $corners {
            if {[dict get $corner process] eq [dict get $crossing process]
                    && [dict get $corner temp] == [dict get $crossing temp]
                    && [dict get $corner vdd] == [dict get $crossing vdd]
                    && [dict get $corner res] eq [dict get $crossing res]} {
                lappend equal [dict get $crossing name]
            }
        }
    }
    set equal
} -result {}

test specs-3.3 {names are PROCESS_TEMP_VDD_PASSIVES} -body {
    list [expr {"ff_85c_1v71_rhigh" in $names}] [expr {"fs_m40c_1v89_rlow" in $names}] \
        [expr {"ss_m40c_1v71_rhigh" in $names}] [expr {"sf_85c_1v71_rlow" in $names}] \
        [dict get [lindex $crossings 0] cap] [llength [lsearch -all -not -regexp $names \
            {^(tt|ss|ff|sf|fs)_(m40|85)c_1v(71|89)_r(low|high)$}]]
} -result {1 1 0 0 low 0}

test specs-3.4 {every crossing writes a model header} -body {
    tonic::kit sky130A
    set text [tonic::corners::header [lindex $crossings end]]
    list [regexp {parameters_fet_fs\.spice} $text] [regexp {res_high__cap_high\.spice} $text] \
        [regexp {\.temp 85} $text] [regexp {\.param vdd=1\.89} $text]
} -result {1 1 1 1}

cleanupTests
