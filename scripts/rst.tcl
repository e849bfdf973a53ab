# ============================================================================
# rst.tcl                 reStructuredText tables for generated documents
# ============================================================================

namespace eval rst {}

# Simple table, each column as wide as its widest cell
proc rst::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set k 0
        foreach cell $row {
            lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
            incr k
        }
    }
    set rule [join [lmap w $widths {string repeat = $w}] "  "]
    set lines [list $rule [string trimright [join [lmap c $header w $widths {format %-*s $w $c}] "  "]] $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap c $row w $widths {format %-*s $w $c}] "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}
