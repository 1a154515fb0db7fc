# ----------------------------------------------------------------------------
# report.tcl    reStructuredText pieces of the generated tables in doc/
# ----------------------------------------------------------------------------

# A simple table: a rule of = under and over the header and at the end, each
# column as wide as its widest cell.
proc rst_table {header rows} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    lappend lines [string trimright [join [lmap cell $header width $widths {format %-*s $width $cell}] "  "]]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

# A section title underlined with mark.
proc heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n"
}

# The commit that a generated table was run on, as "commit abc1234", with
# "with local changes" where tracked files differed from it.
proc commit_of {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "an unknown commit"
    }
    set text "commit $commit"
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} status]} {
        return "$text, local changes unknown"
    }
    if {$status ne ""} {
        append text " with local changes"
    }
    return $text
}
