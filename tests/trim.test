# ------------------------------------------------------------------------
# trim.test    Trim code search
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set auto_path [linsert $auto_path 0 \
    [file join [file dirname [file dirname [file normalize [info script]]]] tcl]]
package require tonic

# ------------------------------------------------------------------------
# Tables (uS, index = code)
# ------------------------------------------------------------------------

# Rising law 12 + 1.2*code. For 20 uS, code 7 gives 20.4 and code 6 gives
# 19.2, so code 7 is nearest.
set rising {
    12.0 13.2 14.4 15.6 16.8 18.0 19.2 20.4
    21.6 22.8 24.0 25.2 26.4 27.6 28.8 30.0
}

# Falling law 31 - 1.1*code. Code 10 hits 20 uS exactly. A search that
# reads this table backwards would pick code 5.
set falling {
    31.0 29.9 28.8 27.7 26.6 25.5 24.4 23.3
    22.2 21.1 20.0 18.9 17.8 16.7 15.6 14.5
}

# Folded law. Nearest to 20 uS is 19.5 at code 6, ahead of 20.6 at code 12.
set folded {
    10 14 18 22 26 21 19.5 17
    25 29 13 11 20.6 16 15 12
}

# 19 at code 3 and 21 at code 9 are equally far from 20 uS.
set tied {
    10 12 14 19 30 29 28 27
    26 21 25 24 23 22 11 13
}

# ------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------

test trim-1.1 {rising law} -body {
    tonic::trim::pick $rising 20
} -result 7

test trim-1.2 {falling law} -body {
    tonic::trim::pick $falling 20
} -result 10

test trim-1.3 {folded law} -body {
    tonic::trim::pick $folded 20
} -result 6

test trim-1.4 {a tie goes to the lowest code} -body {
    tonic::trim::pick $tied 20
} -result 3

test trim-1.5 {targets beyond the window pick the end codes} -body {
    list [tonic::trim::pick $rising 5] [tonic::trim::pick $rising 50] \
        [tonic::trim::pick $falling 5] [tonic::trim::pick $falling 50]
} -result {0 15 15 0}

# ------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------

test trim-2.1 {window of a rising law} -body {
    tonic::trim::window $rising
} -result {12.0 30.0}

test trim-2.2 {window of a folded law} -body {
    tonic::trim::window $folded
} -result {10 29}

# ------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------

test trim-3.1 {a garbled value fails} -body {
    tonic::trim::pick [lreplace $rising 4 4 16.8x] 20
} -returnCodes error -match glob -result {*not a number*}

test trim-3.2 {15 values fail} -body {
    tonic::trim::pick [lrange $rising 0 14] 20
} -returnCodes error -match glob -result {*exactly 16*}

test trim-3.3 {17 values fail} -body {
    tonic::trim::pick [concat $rising 31.2] 20
} -returnCodes error -match glob -result {*exactly 16*}

test trim-3.4 {an empty table fails} -body {
    tonic::trim::window {}
} -returnCodes error -match glob -result {*exactly 16*}

test trim-3.5 {NaN in the table fails} -body {
    tonic::trim::window [lreplace $falling 0 0 NaN]
} -returnCodes error -match glob -result {*not a number*}

test trim-3.6 {a garbled target fails} -body {
    tonic::trim::pick $rising 20u
} -returnCodes error -match glob -result {*not a number*}

test trim-3.7 {a table that is not a list fails} -body {
    tonic::trim::pick "\{12.0 13.2" 20
} -returnCodes error -match glob -result {*exactly 16*}

# ------------------------------------------------------------------------
# Worst of several figures
# ------------------------------------------------------------------------

test trim-4.1 {the error farthest from zero, low one first} -body {
    tonic::farthest 0 {-2.5 1.0 2.4}
} -result -2.5

test trim-4.2 {the error farthest from zero, high one first} -body {
    tonic::farthest 0 {2.6 -2.5 1.0}
} -result 2.6

test trim-4.3 {start-up ratios farthest from 100 in both orders} -body {
    list [tonic::farthest 100 {99.9 103.0 96.5}] [tonic::farthest 100 {96.5 103.0 99.9}]
} -result {96.5 96.5}

test trim-4.4 {a dead bias beats a small overshoot} -body {
    tonic::farthest 100 {100.2 -0.06 100.0}
} -result -0.06

test trim-4.5 {an empty list fails} -body {
    tonic::farthest 0 {}
} -returnCodes error -result {no values to compare}

test trim-4.6 {a garbled value fails} -body {
    tonic::farthest 0 {1.0 nan 2.0}
} -returnCodes error -match glob -result {*"nan" is not a number}

# ------------------------------------------------------------------------
# Walk from one code
# ------------------------------------------------------------------------

# Walks on the rising law from code 8 (21.6 uS) or code 4 (16.8 uS).
test trim-6.1 {a walk down picks the code past the target} -body {
    tonic::trim::walk {8 7 6} {21.6 20.4 19.2} 20
} -result 7

test trim-6.2 {a walk up picks the code before the target} -body {
    tonic::trim::walk {4 5 6 7} {16.8 18.0 19.2 20.4} 19.7
} -result 6

test trim-6.3 {the last code wins when it lies nearer} -body {
    tonic::trim::walk {4 5 6 7} {16.8 18.0 19.2 20.4} 19.9
} -result 7

test trim-6.4 {a tie goes to the lower code in either direction} -body {
    list [tonic::trim::walk {6 7} {19.5 20.5} 20] [tonic::trim::walk {7 6} {20.5 19.5} 20]
} -result {6 6}

test trim-6.5 {a target just above the window ends at code 15} -body {
    tonic::trim::walk {13 14 15} {27.6 28.8 30.0} 30.01
} -result 15

test trim-6.6 {a target just below the window ends at code 0} -body {
    tonic::trim::walk {2 1 0} {14.4 13.2 12.0} 11.99
} -result 0

test trim-6.7 {a walk that stops short of the target fails} -body {
    tonic::trim::walk {4 5 6} {16.8 18.0 19.2} 20
} -returnCodes error -result {walk ends at code 6 short of the target and of the end code}

test trim-6.8 {a walk that goes on past the target fails} -body {
    tonic::trim::walk {5 6 7 8} {18.0 19.2 20.4 21.6} 20
} -returnCodes error -result {walk goes on past code 7, where it reached the target}

test trim-6.9 {Gm that falls with the code fails} -body {
    tonic::trim::walk {8 9 10} {19.0 18.5 21.0} 20
} -returnCodes error -result {Gm does not rise with the code between codes 8 and 9}

test trim-6.10 {a step away from the target fails} -body {
    tonic::trim::walk {8 10} {19.0 21.0} 20
} -returnCodes error -result {walk steps from code 8 to 10, away from the target}

test trim-6.11 {a garbled Gm fails} -body {
    tonic::trim::walk {8 9} {19.0 2.1e-5x} 20
} -returnCodes error -match glob -result {*"2.1e-5x" is not a number}

test trim-6.12 {one Gm short fails} -body {
    tonic::trim::walk {8 9} {19.0} 20
} -returnCodes error -match glob -result {a walk needs one Gm for each code*}

test trim-6.13 {a code past the string fails} -body {
    tonic::trim::walk {15 16} {19.0 21.0} 20
} -returnCodes error -result {walk code "16" is not one of 0 to 15}

# ------------------------------------------------------------------------
# Steps of the string
# ------------------------------------------------------------------------

# On the rising law, segment 0 lies between codes 15 and 14 (30.0 and
# 28.8 uS, 4.1667 %) and segment 14 between codes 1 and 0 (13.2 and
# 12.0 uS, 10 %).
test trim-5.1 {segment 0 is the top step} -body {
    format %.4f [tonic::trim::largestStep $rising {0}]
} -result 4.1667

test trim-5.2 {largest step, small one first} -body {
    format %.4f [tonic::trim::largestStep $rising {0 14}]
} -result 10.0000

test trim-5.3 {largest step, large one first} -body {
    format %.4f [tonic::trim::largestStep $rising {14 0}]
} -result 10.0000

test trim-5.4 {a falling step counts by its size} -body {
    format %.4f [tonic::trim::largestStep $falling {14}]
} -result 3.5484

test trim-5.5 {a segment past the string fails} -body {
    tonic::trim::largestStep $rising {15}
} -returnCodes error -result {segment "15" is not one of 0 to 14}

test trim-5.6 {a garbled segment fails} -body {
    tonic::trim::largestStep $rising {0 x}
} -returnCodes error -result {segment "x" is not one of 0 to 14}

test trim-5.7 {no segments fails} -body {
    tonic::trim::largestStep $rising {}
} -returnCodes error -result {no segments to compare}

test trim-5.8 {a short table fails} -body {
    tonic::trim::largestStep {20 21} {0}
} -returnCodes error -match glob -result {trim table must hold exactly 16*}

# ------------------------------------------------------------------------
# Rising tables
# ------------------------------------------------------------------------

test trim-8.1 {a rising table passes} -body {
    expr {[tonic::trim::rises $rising] eq $rising}
} -result 1

test trim-8.2 {a falling table fails at its first code} -body {
    tonic::trim::rises $falling
} -returnCodes error -result {Gm does not rise from code 0 to 1: 31.0 then 29.9}

test trim-8.3 {one low code in the middle fails} -body {
    tonic::trim::rises [lreplace $rising 10 10 -0.0]
} -returnCodes error -result {Gm does not rise from code 9 to 10: 22.8 then -0.0}

test trim-8.4 {one high code in the middle fails at the code after it} -body {
    tonic::trim::rises [lreplace $rising 10 10 1407.0]
} -returnCodes error -result {Gm does not rise from code 10 to 11: 1407.0 then 25.2}

test trim-8.5 {two equal codes fail} -body {
    tonic::trim::rises [lreplace $rising 15 15 28.8]
} -returnCodes error -result {Gm does not rise from code 14 to 15: 28.8 then 28.8}

test trim-8.6 {a rising table from a negative code 0 fails} -body {
    tonic::trim::rises [lreplace $rising 0 0 -1.0]
} -returnCodes error -result {Gm at code 0 is -1.0}

test trim-8.7 {a garbled or short table fails} -body {
    list [catch {tonic::trim::rises [lreplace $rising 3 3 1.5x]}] \
         [catch {tonic::trim::rises [lrange $rising 0 14]}]
} -result {1 1}

cleanupTests
