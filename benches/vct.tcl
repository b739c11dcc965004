# ------------------------------------------------------------------------
# vct.tcl    VCT open-loop bench run by signoff
# ------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require tonic
tonic::kit sky130A
source [file join $here deck.tcl]

set target 20e-6

# input common mode, nominal
set vcm 0.65

# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_SEED} {
    if {![info exists env($name)]} {
        puts stderr "vct bench: $name is not set"
        exit 1
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {$env($name) eq ""} {
        puts stderr "vct bench: $name is empty"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
tonic::numbers "SIGNOFF_VDD" $vdd
set sample [expr {$env(SIGNOFF_SEED) ne ""}]

set sizes [tonic::sizes::read [tonic::sizes::path vct]]
set units [deck::units $sizes]
set nodeset [deck::seed $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vcm $sizes $vdd \
    [file join $env(SIGNOFF_DIR) seed]]
set circuit [deck::circuit $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vcm $sizes $nodeset]

# ------------------------------------------------------------------------
# Mismatch sample
# ------------------------------------------------------------------------

# Only gm_trimmed_mc is judged on the samples, so a sample walks from the
# middle code to the target and stops there.
if {$sample} {
    set map [list @VDD@ $vdd @TARGET@ $target @START@ $deck::seedcode]
    set deck "$circuit\n[string map $map [deck::read vct_walk.ctl]]"
    set walk [tonic::spice::run $deck -dir [file join $env(SIGNOFF_DIR) walk] \
        -expect {code gm} -repeat {code gm retry}]
    set codes [lmap code [dict get $walk code] {expr {int(round($code))}}]
    set code [tonic::trim::walk $codes [dict get $walk gm] $target]
    set gm [lindex [dict get $walk gm] [lsearch -exact $codes $code]]

    puts "code = $code"
    puts [format "gm_err_pct = %.4f" [expr {100.0 * ($gm - $target) / $target}]]
    exit 0
}

# ------------------------------------------------------------------------
# Trim table and search
# ------------------------------------------------------------------------

# Both decks hold the same circuit text, so a mismatch sample draws the
# same device values in both.
set deck "$circuit\n[string map [list @VDD@ $vdd] [deck::read vct_table.ctl]]"
set table [tonic::spice::run $deck -dir [file join $env(SIGNOFF_DIR) table] \
    -expect gm -repeat {gm code}]
if {[catch {tonic::trim::rises [dict get $table gm]} gms]} {
    puts stderr "vct bench: $gms"
    exit 1
}

set code [tonic::trim::pick $gms $target]
lassign [tonic::trim::window $gms] gmlo gmhi

# ------------------------------------------------------------------------
# Trimmed code
# ------------------------------------------------------------------------

set point [deck::point $circuit $units $vcm $code $vdd [deck::opmode $table $code] \
    [deck::nets $nodeset] [file join $env(SIGNOFF_DIR) point]]
set retries [expr {int(round([dict get $point ramp_retries]))}]
if {$retries} {
    puts stderr "vct bench: $retries of the supply ramps ended outside the supply and ran again with shorter steps"
}

set gm [dict get $point gm]
set chosen [lindex $gms $code]
if {abs($gm - $chosen) > 1e-3 * abs($chosen)} {
    puts stderr "vct bench: Gm at code $code was $chosen in the table and $gm at the point"
    exit 1
}

set idd     [dict get $point idd]
set istring [dict get $point istring]
if {$idd <= 0 || $istring < 0} {
    puts stderr "vct bench: supply current $idd and string current $istring at the operating point"
    exit 1
}

if {[catch {deck::startup $point} startup]} {
    puts stderr "vct bench: $startup"
    exit 1
}

# The code is trimmed at the nominal common mode. Gm at both ends of the
# input range is judged by the project's own row gm_common_mode.
set error [expr {100.0 * ($gm - $target) / $target}]
set errors {}
foreach name {gm_cmlo gm_cmhi} {
    lappend errors [expr {100.0 * ([dict get $point $name] - $target) / $target}]
}
set cmerror [tonic::farthest 0 $errors]

if {[catch {
    lassign [deck::cmrr $point] cmrr cmrrout cmrrcm
    set cin  [deck::capacitance $point cin]
    set cout [deck::capacitance $point cout]
} message]} {
    puts stderr "vct bench: $message"
    exit 1
}

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

puts "code = $code"
puts [format "gm_err_pct = %.4f" $error]
puts [format "gm_cm_lo_us = %.4f" [expr {[dict get $point gm_cmlo] * 1e6}]]
puts [format "gm_cm_hi_us = %.4f" [expr {[dict get $point gm_cmhi] * 1e6}]]
puts [format "gm_cm_err_pct = %.4f" $cmerror]
puts [format "gm_lo_us = %.4f" [expr {$gmlo * 1e6}]]
puts [format "gm_hi_us = %.4f" [expr {$gmhi * 1e6}]]
puts [format "idd_ua = %.4f" [expr {($idd - $istring) * 1e6}]]
puts [format "istring_ua = %.4f" [expr {$istring * 1e6}]]
puts [format "startup_pct = %.3f" $startup]
puts [format "cmrr_db = %.2f" $cmrr]
puts [format "cmrr_out_v = %.2f" $cmrrout]
puts [format "cmrr_cm_v = %.2f" $cmrrcm]
puts [format "cin_pf = %.4f" $cin]
puts [format "cout_pf = %.4f" $cout]
