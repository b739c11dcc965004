# ------------------------------------------------------------------------
# report.tcl    Shared pieces of the generated .rst reports
# ------------------------------------------------------------------------

namespace eval report {}

proc report::table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [string trimright [expr {$first ? "   * - $cell" : "     - $cell"}]]
            set first 0
        }
    }
    join $lines \n
}

proc report::digest {path} {
    lindex [exec sha1sum $path] 0
}

# short commit of the tree, and whether it holds uncommitted changes
proc report::commit {root} {
    set commit unknown
    catch {set commit [exec git -C $root rev-parse --short HEAD]}
    catch {
        if {[exec git -C $root status --porcelain] ne ""} {
            append commit " with uncommitted changes"
        }
    }
    return $commit
}
