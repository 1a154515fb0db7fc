# ----------------------------------------------------------------------------
# datasheet.test    tcltest cases for the datasheet's results table
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts datasheet_results.tcl]

set limits {
[[corner]]
name = "tt"

[[spec]]
name   = "cal_freq"
figure = "calibration.freq_khz"
min    = 49.0
max    = 51.0
unit   = "kHz"

[[bench]]
name = "calibration"

[[spec]]
name    = "thd_stretch"
figure  = "calibration.thd_pct"
max     = 2.0
unit    = "%"
stretch = true

[[spec]]
name    = "cal_mismatch"
figure  = "trim.freq_err_pct"
min     = -3.0
max     = 3.0
samples = 20
}

test limits-1 {rows come in order with their bounds, and other tables are skipped} -body {
    set rows [read_limits $limits]
    list [llength $rows] [lmap row $rows {dict get $row name}] \
        [dict get [lindex $rows 0] min] [dict get [lindex $rows 1] min] \
        [dict get [lindex $rows 1] stretch] [dict get [lindex $rows 2] samples]
} -result {3 {cal_freq thd_stretch cal_mismatch} 49.0 {} 1 20}

test limits-2 {a row without a figure is an error} -body {
    read_limits "\[\[spec\]\]\nname = \"amplitude\"\n"
} -returnCodes error -result {a row of the limits file has no figure}

test values-1 {values are kept by row, with their corner or sample} -body {
    set values [read_values "row,where,value,unit,netlist\ncal_freq,tt,49.7773,kHz,schematic\ncal_freq,ss_cold,49.8116,kHz,schematic\ncal_mismatch,tt sample 5,-0.2,%,schematic\n"]
    list [dict get $values cal_freq] [dict get $values cal_mismatch]
} -result {{{tt 49.7773} {ss_cold 49.8116}} {{{tt sample 5} -0.2}}}

test values-2 {a row that was not measured is left out} -body {
    dict keys [read_values "row,where,value,unit,netlist\nmodel_agreement,,,%,\ncal_freq,tt,49.8,kHz,schematic\n"]
} -result {cal_freq}

test values-3 {a value that is no number is an error} -body {
    read_values "row,where,value,unit,netlist\ncal_freq,tt,fast,kHz,schematic\n"
} -returnCodes error -match glob -result {garbled value*}

test values-4 {another header is an error} -body {
    read_values "row,value\ncal_freq,49.8\n"
} -returnCodes error -result {unexpected values.csv header}

test margin-1 {the margin is the worst distance to the nearer limit} -body {
    set row [lindex [read_limits $limits] 0]
    expr {abs([margin $row {{tt 49.7773} {ss_cold 49.8116} {ff_hot 50.1745}}] - 0.7773) < 1e-9}
} -result 1

test margin-2 {a missed stretch row has a negative margin} -body {
    set row [lindex [read_limits $limits] 1]
    expr {abs([margin $row {{tt 3.0088} {ff_hot 4.3705}}] + 2.3705) < 1e-9}
} -result 1

test margin-4 {the worst value is found wherever it stands} -body {
    set row [lindex [read_limits $limits] 0]
    list [expr {abs([margin $row {{tt 50.5} {ss_cold 49.2} {ff_hot 50.0}}] - 0.2) < 1e-9}] \
        [expr {abs([margin $row {{tt 49.2} {ss_cold 50.0} {ff_hot 50.9}}] - 0.1) < 1e-9}]
} -result {1 1}

test margin-3 {no value gives no margin} -body {
    margin [lindex [read_limits $limits] 0] {}
} -result {}

test limit-1 {both bounds are written} -body {
    limit_text [lindex [read_limits $limits] 2]
} -result {≥ -3.0, ≤ 3.0}

cleanupTests
