# ------------------------------------------------------------------------
# sizes.test    Sizes file reader
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root tcl]]
package require tonic

set cases [file join $root tests cases]
proc caseFile {name} {
    file join $::cases $name
}

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

test sizes-1.1 {keys and values are read in order} -body {
    set sizes [tonic::sizes::read [caseFile sizes_good.sizes]]
    list [dict keys $sizes] [dict get $sizes string]
} -result {{M1 MG* MGX runit_l string} {{2 1 1}}}

test sizes-1.2 {a missing file fails} -body {
    tonic::sizes::read [caseFile sizes_none.sizes]
} -returnCodes error -match glob -result {sizes file *sizes_none.sizes not found}

test sizes-1.3 {an unclosed brace fails with its line} -body {
    tonic::sizes::read [caseFile sizes_garbled.sizes]
} -returnCodes error -match glob -result {*sizes_garbled.sizes:3: expected a key and its values*}

test sizes-1.4 {a key given twice fails} -body {
    tonic::sizes::read [caseFile sizes_twice.sizes]
} -returnCodes error -match glob -result {*sizes_twice.sizes:3: M1 is given twice}

test sizes-1.5 {a key without values fails} -body {
    tonic::sizes::read [caseFile sizes_bare.sizes]
} -returnCodes error -match glob -result {*sizes_bare.sizes:3: expected a key and its values: M2}

# ------------------------------------------------------------------------
# Look-up
# ------------------------------------------------------------------------

test sizes-2.1 {an exact key wins over a pattern} -body {
    set sizes [tonic::sizes::read [caseFile sizes_good.sizes]]
    list [tonic::sizes::of $sizes MGX] [tonic::sizes::of $sizes MGN0_1e]
} -result {{1 0.5 2} {0.42 0.15 1}}

test sizes-2.2 {a single value is returned bare} -body {
    set sizes [tonic::sizes::read [caseFile sizes_good.sizes]]
    list [tonic::sizes::of $sizes runit_l] [tonic::sizes::of $sizes string]
} -result {20 {2 1 1}}

test sizes-2.3 {an instance without a size fails} -body {
    set sizes [tonic::sizes::read [caseFile sizes_good.sizes]]
    tonic::sizes::of $sizes M7
} -returnCodes error -result {no size for M7}

# ------------------------------------------------------------------------
# Transistor sizes
# ------------------------------------------------------------------------

test sizes-3.1 {W, L and nf of a transistor} -body {
    set sizes [tonic::sizes::read [caseFile sizes_good.sizes]]
    tonic::sizes::device $sizes M1
} -result {160 1 16}

test sizes-3.2 {a length that is not a number fails} -body {
    set sizes [tonic::sizes::read [caseFile sizes_bad.sizes]]
    tonic::sizes::device $sizes MA
} -returnCodes error -match glob -result {*MA*one*}

test sizes-3.3 {a fractional finger count fails} -body {
    set sizes [tonic::sizes::read [caseFile sizes_bad.sizes]]
    tonic::sizes::device $sizes MB
} -returnCodes error -match glob -result {MB: W and L must be positive and nf a whole number*}

test sizes-3.4 {a zero width fails} -body {
    set sizes [tonic::sizes::read [caseFile sizes_bad.sizes]]
    tonic::sizes::device $sizes MC
} -returnCodes error -match glob -result {MC: W and L must be positive*}

test sizes-3.5 {two values for a transistor fail} -body {
    set sizes [tonic::sizes::read [caseFile sizes_bad.sizes]]
    tonic::sizes::device $sizes MD
} -returnCodes error -result {MD: expected W L nf, got "160 1"}

cleanupTests
