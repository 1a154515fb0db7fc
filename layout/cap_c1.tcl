# ----------------------------------------------------------------------------
# cap_c1.tcl    C1, one cap_cmim with its port leads
# ----------------------------------------------------------------------------

set width      18.2
set length     18.2
set leadWidth  2.0
set leadLength 2.0

source [file join [file dirname [file normalize [info script]]] common.tcl]

layout::build cap_c1 {
    layout::mim_cell $width $length $leadWidth $leadLength
}
