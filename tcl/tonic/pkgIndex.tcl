# ------------------------------------------------------------------------
# pkgIndex.tcl    Package index for tonic
# ------------------------------------------------------------------------

package ifneeded tonic 0.1 [list source [file join $dir tonic.tcl]]
