# ----------------------------------------------------------------------------
# run.tcl    runs every tcltest file and fails on any miss
# ----------------------------------------------------------------------------

# Known misses are listed here with their reason. They are printed and do not
# fail the run; every other failed case does.
set knownMisses {}

set here [file dirname [file normalize [info script]]]
set status 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        # tcltest writes its summary to stdout; a non-zero exit is a crash
        puts $output
        puts "$name: test file exited with an error"
        set status 1
        continue
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total passed skipped failed]} {
        puts "$name: no tcltest summary line"
        set status 1
        continue
    }
    if {$skipped > 0} {
        puts "$name: $skipped skipped cases"
        set status 1
    }
    set failedCases [regexp -all -inline {==== (\S+) FAILED} $output]
    foreach {match caseName} $failedCases {
        if {[dict exists $knownMisses $caseName]} {
            puts "$name: known miss $caseName: [dict get $knownMisses $caseName]"
        } else {
            puts "$name: $caseName failed"
            set status 1
        }
    }
    if {$failed > 0 && [llength $failedCases] == 0} {
        puts "$name: $failed failures that could not be named"
        set status 1
    }
    if {$total == 0} {
        puts "$name: no cases ran"
        set status 1
    }
}
exit $status
