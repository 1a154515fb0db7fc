# ----------------------------------------------------------------------------
# rules.test    tcltest cases for the layout rule check
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts rules.tcl]
source $script
namespace import ::neeso::rules::*

set cases [file join $here cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    neeso_rules_[pid]]
file mkdir $scratch

# One rule's result on a shape file: {violations worst}, worst in um to 3
# decimals or "-".
proc result {name rule} {
    global cases
    set layout [read_shapes [file join $cases $name]]
    foreach entry [check_layout $layout] {
        if {[dict get $entry rule] ne $rule} continue
        set worst [dict get $entry worst]
        if {$worst eq ""} {
            set worst -
        } elseif {$worst ne "Inf"} {
            set worst [format %.3f $worst]
        }
        return [list [dict get $entry violations] $worst]
    }
    error "no rule $rule"
}

# Exit status of the command on files
proc status {args} {
    global script
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            error $output
        }
        return $code
    }
    return 0
}

# ----------------------------------------------------------------------------
# Regions
# ----------------------------------------------------------------------------

test region-1 {overlapping and touching rectangles merge into one piece} -body {
    set merged [region {{0 0 10 10} {10 0 20 10} {5 5 15 30}}]
    list [llength [pieces $merged]] [rects $merged]
} -result {1 {{0 0 20 10} {5 10 15 30}}}

test region-2 {rectangles that meet at a corner stay apart} -body {
    llength [pieces [region {{0 0 10 10} {10 10 20 20}}]]
} -result 2

test region-3 {difference leaves a frame} -body {
    rects [combine [region {{0 0 30 30}}] [region {{10 10 20 20}}] not]
} -result {{0 0 30 10} {0 10 10 20} {20 10 30 20} {0 20 30 30}}

test region-4 {a line of exactly the width is not wide, one unit wider is} -body {
    list [rects [wide [region {{0 0 1000 300}}] 150]] \
        [rects [wide [region {{0 0 1000 302}}] 150]]
} -result {{} {{0 0 1000 302}}}

test region-5 {the wide part of an L keeps the wide arm only} -body {
    rects [wide [region {{0 0 1000 400} {0 400 200 2000}}] 150]
} -result {{0 0 1000 400}}

test region-6 {edges of a notched shape face outward} -body {
    set found [edges [region {{0 0 30 10} {0 10 10 20} {20 10 30 20}}]]
    list [dict get $found n] [dict get $found s]
} -result {{{10 10 20} {20 0 10} {20 20 30}} {{0 0 30}}}

# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

test lu-1 {N+ active 20.5 um from the tie breaks LU.b} -body {
    result rules_lu_far.txt LU.b
} -result {1 20.500}

test lu-2 {N+ active 18 um from the tie keeps LU.b} -body {
    result rules_lu_near.txt LU.b
} -result {0 18.000}

test lu-3 {a far corner exactly 20 um away on a diagonal keeps LU.b} -body {
    result rules_lu_limit.txt LU.b
} -result {0 20.000}

test lu-4 {the middle of a strip between two ties, 20.5 um from both} -body {
    result rules_lu_middle_far.txt LU.b
} -result {1 20.500}

test lu-5 {the middle of a strip between two ties, exactly 20 um from both} -body {
    result rules_lu_middle_limit.txt LU.b
} -result {0 20.000}

test lu-6 {p+ active without a contact is no tie} -body {
    result rules_lu_no_contact.txt LU.b
} -result {1 Inf}

test lu-7 {N+ active inside NWell and p+ active are not checked} -body {
    result rules_lu_well.txt LU.b
} -result {0 -}

# ----------------------------------------------------------------------------
# Spacing beside a wide line
# ----------------------------------------------------------------------------

test space-1 {0.2 um beside a wide Metal1 line breaks M1.e} -body {
    result rules_m1e_far.txt M1.e
} -result {1 0.200}

test space-2 {0.25 um beside a wide Metal1 line keeps M1.e} -body {
    result rules_m1e_keep.txt M1.e
} -result {0 0.250}

test space-3 {exactly 0.22 um keeps M1.e} -body {
    result rules_m1e_limit.txt M1.e
} -result {0 0.220}

test space-4 {lines of exactly 0.3 um are not wide} -body {
    result rules_m1e_width_limit.txt M1.e
} -result {0 -}

test space-5 {a parallel run of exactly 1 um is not counted} -body {
    result rules_m1e_run_limit.txt M1.e
} -result {0 -}

test space-6 {a nearer strip shields the farther one} -body {
    result rules_m1e_shield.txt M1.e
} -result {1 0.100}

test space-7 {a slot between two wide arms of one polygon breaks M1.e} -body {
    result rules_m1e_notch.txt M1.e
} -result {1 0.200}

test space-8 {Metal3 takes 0.24 um beside lines over 0.39 um} -body {
    result rules_m3e_far.txt M3.e
} -result {1 0.230}

test space-9 {0.5 um beside a 12 um Metal5 plate breaks M5.f, not M5.e} -body {
    list [result rules_m5f_far.txt M5.f] [result rules_m5f_far.txt M5.e]
} -result {{1 0.500} {0 0.500}}

test space-10 {exactly 0.6 um beside a 12 um Metal5 plate keeps M5.f} -body {
    result rules_m5f_limit.txt M5.f
} -result {0 0.600}

test space-11 {4 um beside a 6 um TopMetal2 line breaks TM2.bR} -body {
    result rules_tm2_far.txt TM2.bR
} -result {1 4.000}

test space-12 {exactly 5 um keeps TM2.bR} -body {
    result rules_tm2_limit.txt TM2.bR
} -result {0 5.000}

test space-13 {TM2.bR is not checked inside IND} -body {
    result rules_tm2_inductor.txt TM2.bR
} -result {0 -}

# ----------------------------------------------------------------------------
# Shape files and the command
# ----------------------------------------------------------------------------

test shapes-1 {a garbled number is refused} -body {
    read_shapes [file join $cases rules_garbled.txt]
} -returnCodes error -match glob -result {*line 3: '0.x7' is not a number}

test shapes-2 {a file without its end line is truncated} -body {
    read_shapes [file join $cases rules_truncated.txt]
} -returnCodes error -match glob -result {*no end line*}

test shapes-3 {a coordinate off the 1 nm grid is refused} -body {
    read_shapes [file join $cases rules_off_grid.txt]
} -returnCodes error -match glob -result {*off the 1 nm grid}

test command-1 {exit status 0 when every rule holds} -body {
    status [file join $cases rules_m1e_keep.txt] [file join $cases rules_lu_limit.txt]
} -result 0

test command-2 {exit status 1 on a violation} -body {
    status [file join $cases rules_m1e_keep.txt] [file join $cases rules_tm2_far.txt]
} -result 1

test command-3 {exit status 2 on a file that cannot be read} -body {
    status [file join $cases rules_m1e_far.txt] [file join $cases rules_truncated.txt]
} -result 2

test command-4 {exit status 2 on a missing file} -body {
    status [file join $scratch missing.gds]
} -result 2

# ----------------------------------------------------------------------------
# GDS reader
# ----------------------------------------------------------------------------

proc gds_real {value} {
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * pow(2, 56)))}]
    return [binary format W [expr {(($exponent + 64) << 56) | $mantissa}]]
}

proc gds_record {type datatype {payload ""}} {
    return [binary format Scc [expr {4 + [string length $payload]}] $type $datatype]$payload
}

proc gds_string {type text} {
    if {[string length $text] % 2} {
        append text \0
    }
    gds_record $type 0x06 $text
}

proc gds_boundary {layer datatype points} {
    return [gds_record 0x08 0x00][gds_record 0x0d 0x02 [binary format S $layer]][gds_record \
        0x0e 0x02 [binary format S $datatype]][gds_record 0x10 0x03 \
        [binary format I* $points]][gds_record 0x11 0x00]
}

proc gds_sref {name x y {angle 0} {mirror 0} {magnification 1.0}} {
    set bytes [gds_record 0x0a 0x00][gds_string 0x12 $name]
    append bytes [gds_record 0x1a 0x01 [binary format S [expr {$mirror ? 0x8000 : 0}]]]
    if {$magnification != 1.0} {
        append bytes [gds_record 0x1b 0x05 [gds_real $magnification]]
    }
    if {$angle != 0} {
        append bytes [gds_record 0x1c 0x05 [gds_real $angle]]
    }
    append bytes [gds_record 0x10 0x03 [binary format II $x $y]][gds_record 0x11 0x00]
}

proc gds_aref {name columns rows points} {
    return [gds_record 0x0b 0x00][gds_string 0x12 $name][gds_record 0x13 0x02 \
        [binary format SS $columns $rows]][gds_record 0x10 0x03 \
        [binary format I* $points]][gds_record 0x11 0x00]
}

proc gds_box {layer points} {
    return [gds_record 0x2d 0x00][gds_record 0x0d 0x02 [binary format S $layer]][gds_record \
        0x2e 0x02 [binary format S 0]][gds_record 0x10 0x03 \
        [binary format I* $points]][gds_record 0x11 0x00]
}

proc gds_path {layer width type points} {
    return [gds_record 0x09 0x00][gds_record 0x0d 0x02 [binary format S $layer]][gds_record \
        0x0e 0x02 [binary format S 0]][gds_record 0x21 0x02 [binary format S $type]][gds_record \
        0x0f 0x03 [binary format I $width]][gds_record 0x10 0x03 \
        [binary format I* $points]][gds_record 0x11 0x00]
}

proc gds_text {layer x y text} {
    return [gds_record 0x0c 0x00][gds_record 0x0d 0x02 [binary format S $layer]][gds_record \
        0x16 0x02 [binary format S 25]][gds_record 0x10 0x03 [binary format II $x $y]][gds_string \
        0x19 $text][gds_record 0x11 0x00]
}

# structures: list of name and element bytes
proc gds_write {path structures} {
    set dates [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set bytes [gds_record 0x00 0x02 [binary format S 600]][gds_record 0x01 0x02 $dates]
    append bytes [gds_string 0x02 TEST][gds_record 0x03 0x05 [gds_real 1e-3][gds_real 1e-9]]
    foreach {name elements} $structures {
        append bytes [gds_record 0x05 0x02 $dates][gds_string 0x06 $name]$elements[gds_record 0x07 0x00]
    }
    append bytes [gds_record 0x04 0x00]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

set unit [gds_boundary 8 0 {0 0 1000 0 1000 200 0 200 0 0}]

set gdsTop [gds_sref unit 5000 0 90]
append gdsTop [gds_sref unit 0 3000 0 1]
append gdsTop [gds_sref unit 8000 0 90 1]
append gdsTop [gds_aref unit 2 1 {10000 0 14000 0 10000 1000}]
append gdsTop [gds_box 8 {20000 0 20500 0 20500 500 20000 500 20000 0}]
append gdsTop [gds_path 8 100 0 {0 5000 2000 5000 2000 6000}]
append gdsTop [gds_sref pair 30000 0 180]
append gdsTop [gds_text 8 0 0 PLUS]
append gdsTop [gds_boundary 99 0 {0 0 1000 0 0 1000 0 0}]

set gdsFile [gds_write [file join $scratch flat.gds] [list \
    unit $unit pair [gds_sref unit 0 0 90] top $gdsTop]]

test gds-1 {references, arrays, boxes and paths flatten into the top cell} -body {
    set layout [read_gds $gdsFile]
    list [dict get $layout cell] [format %g [dict get $layout dbu]] \
        [lsort [dict get $layout shapes 8/0]]
} -result [list top 1e-09 [lsort {
    {4800 0 5000 1000}
    {0 2800 1000 3000}
    {8000 0 8200 1000}
    {10000 0 11000 200}
    {12000 0 13000 200}
    {20000 0 20500 500}
    {0 4950 2050 5050}
    {1950 4950 2050 6000}
    {30000 -1000 30200 0}
}]]

test gds-2 {a file cut short is truncated} -body {
    set channel [open $gdsFile rb]
    set bytes [read $channel]
    close $channel
    set cut [file join $scratch cut.gds]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $bytes 0 end-6]
    close $channel
    read_gds $cut
} -returnCodes error -match glob -result {*truncated*}

test gds-3 {a slanted polygon on a checked layer is refused} -body {
    read_gds [gds_write [file join $scratch slanted.gds] [list \
        top [gds_boundary 8 0 {0 0 1000 0 1200 1000 0 1000 0 0}]]]
} -returnCodes error -match glob -result {*not Manhattan}

test gds-4 {a reference at 45 degrees is refused} -body {
    read_gds [gds_write [file join $scratch turned.gds] [list \
        unit $unit top [gds_sref unit 0 0 45]]]
} -returnCodes error -match glob -result {*not a multiple of 90 degrees}

test gds-5 {a magnified reference is refused} -body {
    read_gds [gds_write [file join $scratch magnified.gds] [list \
        unit $unit top [gds_sref unit 0 0 0 0 2.0]]]
} -returnCodes error -match glob -result {*magnification 2.0*}

test gds-6 {a reference to a missing cell is refused} -body {
    read_gds [gds_write [file join $scratch orphan.gds] [list \
        top [gds_sref nothing 0 0]]]
} -returnCodes error -match glob -result {*does not define*}

test gds-7 {bytes that are no GDS are refused} -body {
    set noise [file join $scratch noise.gds]
    set channel [open $noise wb]
    puts -nonewline $channel [binary format S* {7 65535 1 2 3}]
    close $channel
    read_gds $noise
} -returnCodes error -match glob -result {*noise.gds*}

test gds-8 {the command reads a GDS file and checks it} -body {
    set wideGap [gds_write [file join $scratch wide_gap.gds] [list \
        top [gds_boundary 8 0 {0 0 5000 0 5000 500 0 500 0 0}][gds_boundary 8 0 \
            {0 700 5000 700 5000 860 0 860 0 700}]]]
    list [result_gds $wideGap M1.e] [status $wideGap]
} -setup {
    proc result_gds {path rule} {
        foreach entry [check_layout [read_gds $path]] {
            if {[dict get $entry rule] eq $rule} {
                return [list [dict get $entry violations] [format %.3f [dict get $entry worst]]]
            }
        }
    }
} -result {{1 0.200} 1}

file delete -force $scratch
cleanupTests
