# ------------------------------------------------------------------------
# crossings_fake.tcl    Stand-in for signoff sim in the driver tests
# ------------------------------------------------------------------------

# Takes the arguments of signoff sim. It refuses an --out folder that holds
# files, as signoff does, writes one line to its spec folder, prints the
# testbench line and exits 1. The corner ff_85c_1v89_rhigh ends with status
# 2 and an error line on standard error instead.

set corner [lindex $argv [expr {[lsearch -exact $argv --corner] + 1}]]
set out    [lindex $argv [expr {[lsearch -exact $argv --out] + 1}]]

if {[file isdirectory $out] && [llength [glob -nocomplain -directory $out *]]} {
    puts "SIGNOFF ERROR: $out holds files that signoff did not write; give another --out"
    exit 2
}
if {$corner eq "ff_85c_1v89_rhigh"} {
    puts stderr "SIGNOFF ERROR: stand-in failure at $corner"
    exit 2
}

file mkdir [file join $out spec]
set channel [open [file join $out spec args] w]
puts $channel $argv
close $channel
after 200
puts "vct $corner: code=7, gm_err_pct=0.8317"
exit 1
