# ------------------------------------------------------------------------
# kit.test    Kit selection and facts
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set auto_path [linsert $auto_path 0 \
    [file join [file dirname [file dirname [file normalize [info script]]]] tcl]]
package require tonic

proc namesBoth {message} {
    list [string match *sky130A* $message] [string match *ihp-sg13g2* $message]
}

proc sectionsPresent {fileKey cornersKey} {
    set channel [open [tonic::kitpath $fileKey]]
    set text [read $channel]
    close $channel
    set found {}
    foreach {corner section} [tonic::kitfact $cornersKey] {
        lappend found $corner [regexp -nocase -line "^\\.lib\\s+$section\\s*$" $text]
    }
    return $found
}

# ------------------------------------------------------------------------
# Before any kit
# ------------------------------------------------------------------------

test kit-1.1 {no kit is in force at start} -body {
    tonic::kit
} -result {}

test kit-1.2 {kitfact needs a kit in force} -body {
    tonic::kitfact supply
} -returnCodes error -result {no kit in force}

# ------------------------------------------------------------------------
# Unknown kits
# ------------------------------------------------------------------------

test kit-2.1 {nokit fails and lists both known kits} -body {
    list [catch {tonic::kit nokit} message] {*}[namesBoth $message]
} -result {1 1 1}

test kit-2.2 {nokit2 fails the same way} -body {
    list [catch {tonic::kit nokit2} message] {*}[namesBoth $message]
} -result {1 1 1}

test kit-2.3 {a failed choice keeps the kit in force} -body {
    tonic::kit sky130A
    catch {tonic::kit nokit}
    tonic::kit
} -result sky130A

test kit-2.4 {too many arguments fail} -body {
    tonic::kit sky130A ihp-sg13g2
} -returnCodes error -match glob -result {wrong # args*}

# ------------------------------------------------------------------------
# Known kits
# ------------------------------------------------------------------------

test kit-3.1 {sky130A loads with its facts} -body {
    tonic::kit sky130A
    lmap key {supply supply_min supply_max pmos nmos trim_resistor capacitor} {
        tonic::kitfact $key
    }
} -result {1.8 1.71 1.89 sky130_fd_pr__pfet_01v8 sky130_fd_pr__nfet_01v8\
    sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__cap_mim_m3_1}

test kit-3.2 {ihp-sg13g2 loads with its facts} -body {
    tonic::kit ihp-sg13g2
    lmap key {supply supply_min supply_max pmos nmos trim_resistor capacitor} {
        tonic::kitfact $key
    }
} -result {1.2 1.14 1.26 sg13_lv_pmos sg13_lv_nmos rppd cap_cmim}

test kit-3.3 {sky130A model sections exist in the PDK} -body {
    tonic::kit sky130A
    sectionsPresent models corners
} -result {tt 1 ss 1 ff 1 sf 1 fs 1}

test kit-3.4 {ihp-sg13g2 model sections exist in the PDK} -body {
    tonic::kit ihp-sg13g2
    concat [sectionsPresent models corners] \
        [sectionsPresent resistor_models resistor_corners] \
        [sectionsPresent capacitor_models capacitor_corners]
} -result {tt 1 ss 1 ff 1 sf 1 fs 1 typ 1 bcs 1 wcs 1 typ 1 bcs 1 wcs 1}

test kit-3.5 {xschemrc exists for both kits} -body {
    lmap name {sky130A ihp-sg13g2} {
        tonic::kit $name
        file isfile [tonic::kitpath xschemrc]
    }
} -result {1 1}

# ------------------------------------------------------------------------
# Unknown facts
# ------------------------------------------------------------------------

test kit-4.1 {kitfact with an unknown key fails} -body {
    tonic::kit sky130A
    tonic::kitfact nofact
} -returnCodes error -match glob -result {kit sky130A has no fact "nofact"*}

test kit-4.2 {a fact of one kit only is unknown in the other} -body {
    tonic::kit sky130A
    tonic::kitfact resistor_models
} -returnCodes error -match glob -result {*no fact*}

cleanupTests
