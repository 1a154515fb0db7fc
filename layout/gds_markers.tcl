# ----------------------------------------------------------------------------
# gds_markers.tcl    nSD and EXTBlock over rhigh bodies in a GDS
# ----------------------------------------------------------------------------
#
# Usage: tclsh layout/gds_markers.tcl GDS
#
# Magic writes rhigh without nSD and EXTBlock and reads it back as rppd. The
# kit's own PCell draws both over its pSD, so every structure that holds a
# PolyRes body gets copies of its pSD shapes on each marker layer that it
# lacks. Only rhigh is drawn in these cells, and no other test is made.
# The file is copied record by record and rewritten in place.

package require Tcl 8.6

namespace eval ::markers {
    variable psd     {14 0}
    variable polyres {128 0}
    variable added   {{7 0} {111 0}}

    variable recordCodes {
        BGNSTR   0x05
        ENDSTR   0x07
        BOUNDARY 0x08
        PATH     0x09
        SREF     0x0a
        AREF     0x0b
        TEXT     0x0c
        LAYER    0x0d
        DATATYPE 0x0e
        ENDEL    0x11
        NODE     0x15
        BOX      0x2d
        BOXTYPE  0x2e
        ENDLIB   0x04
    }
    foreach {name code} $recordCodes {
        variable $name [expr {$code}]
    }
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# Splits the file into {type datatype payload} records up to ENDLIB, and
# returns them with the bytes that follow ENDLIB.
proc ::markers::records {data} {
    variable ENDLIB
    set size [string length $data]
    set position 0
    set records {}
    while {1} {
        if {$position + 4 > $size} {
            error "the file ends without ENDLIB at byte $position"
        }
        binary scan $data @${position}Sucucu length type datatype
        if {$length < 4 || $length % 2 || $position + $length > $size} {
            error "record of length $length at byte $position"
        }
        set payload [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        lappend records [list $type $datatype $payload]
        incr position $length
        if {$type == $ENDLIB} {
            break
        }
    }
    return [list $records [string range $data $position end]]
}

proc ::markers::encode {records} {
    set bytes ""
    foreach record $records {
        lassign $record type datatype payload
        append bytes [binary format Sucucu [expr {[string length $payload] + 4}] $type $datatype] \
            $payload
    }
    return $bytes
}

# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------

# Layer and datatype of a shape element, or "" for references and texts
proc ::markers::shape_layer {element} {
    variable BOUNDARY
    variable PATH
    variable BOX
    variable LAYER
    variable DATATYPE
    variable BOXTYPE
    if {[lindex $element 0 0] ni [list $BOUNDARY $PATH $BOX]} {
        return ""
    }
    set layer ""
    set datatype 0
    foreach record $element {
        lassign $record type - payload
        if {$type == $LAYER} {
            binary scan $payload S layer
        } elseif {$type == $DATATYPE || $type == $BOXTYPE} {
            binary scan $payload S datatype
        }
    }
    if {$layer eq ""} {
        error "shape element without LAYER"
    }
    return [list $layer $datatype]
}

proc ::markers::relayer {element pair} {
    variable LAYER
    variable DATATYPE
    variable BOXTYPE
    lassign $pair layer datatype
    lmap record $element {
        lassign $record type recordType payload
        if {$type == $LAYER} {
            set payload [binary format S $layer]
        } elseif {$type == $DATATYPE || $type == $BOXTYPE} {
            set payload [binary format S $datatype]
        }
        list $type $recordType $payload
    }
}

# ----------------------------------------------------------------------------
# Structures
# ----------------------------------------------------------------------------

# Returns the structure's records with the markers added, and whether any
# were added.
proc ::markers::mark_structure {body} {
    variable psd
    variable polyres
    variable added
    variable BOUNDARY
    variable PATH
    variable SREF
    variable AREF
    variable TEXT
    variable NODE
    variable BOX
    variable ENDEL

    # group the records into elements
    set starts [list $BOUNDARY $PATH $SREF $AREF $TEXT $NODE $BOX]
    set element {}
    set layers {}
    set psdShapes {}
    foreach record $body {
        set type [lindex $record 0]
        if {$type in $starts} {
            if {[llength $element]} {
                error "element inside an element"
            }
            set element [list $record]
        } elseif {[llength $element]} {
            lappend element $record
            if {$type == $ENDEL} {
                set pair [shape_layer $element]
                if {$pair ne ""} {
                    dict set layers $pair 1
                    if {$pair eq $psd} {
                        lappend psdShapes $element
                    }
                }
                set element {}
            }
        }
    }
    if {[llength $element]} {
        error "element without ENDEL"
    }

    if {![dict exists $layers $polyres] || [llength $psdShapes] == 0} {
        return [list $body 0]
    }
    set extra {}
    foreach pair $added {
        if {[dict exists $layers $pair]} {
            continue
        }
        foreach shape $psdShapes {
            lappend extra {*}[relayer $shape $pair]
        }
    }
    return [list [concat $body $extra] 1]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc ::markers::main {path} {
    variable BGNSTR
    variable ENDSTR

    set channel [open $path rb]
    set data [read $channel]
    close $channel
    lassign [records $data] records tail

    set output {}
    set body {}
    set inside 0
    set marked 0
    foreach record $records {
        set type [lindex $record 0]
        if {$type == $BGNSTR} {
            if {$inside} {
                error "BGNSTR inside a structure"
            }
            set inside 1
            set body [list $record]
        } elseif {$type == $ENDSTR} {
            if {!$inside} {
                error "ENDSTR outside a structure"
            }
            lassign [mark_structure $body] body hit
            incr marked $hit
            lappend output {*}$body $record
            set inside 0
        } elseif {$inside} {
            lappend body $record
        } else {
            lappend output $record
        }
    }
    if {$inside} {
        error "the file ends inside a structure"
    }
    if {$marked == 0} {
        error "no rhigh body (PolyRes with pSD) in any structure"
    }

    set scratch $path.markers
    set channel [open $scratch wb]
    puts -nonewline $channel [encode $output]$tail
    close $channel
    file rename -force $scratch $path
    puts "gds_markers: nSD and EXTBlock over $marked rhigh cells of $path"
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh layout/gds_markers.tcl GDS"
    exit 2
}
if {[catch {::markers::main [lindex $argv 0]} message]} {
    puts stderr "gds_markers: [lindex $argv 0]: $message"
    exit 1
}
