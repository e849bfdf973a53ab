# ============================================================================
# textfile.tcl            data files of the benches' post scripts
# ============================================================================

namespace eval textfile {}

# Whole text of a file; a missing one fails as "WHO: no WHAT at PATH".
proc textfile::contents {path who what} {
    if {![file readable $path]} {
        error "$who: no $what at $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# {row line fields} of every line that is neither blank nor a comment
proc textfile::records {text} {
    set records {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend records [list $row $line [regexp -all -inline {\S+} $line]]
    }
    return $records
}
