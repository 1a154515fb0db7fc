# ----------------------------------------------------------------------------
# cap_c2.tcl    C2, one cap_cmim with its port leads
# ----------------------------------------------------------------------------

set width      60.5
set length     60.5
set leadWidth  2.0
set leadLength 2.0

source [file join [file dirname [file normalize [info script]]] common.tcl]

layout::build cap_c2 {
    layout::mim_cell $width $length $leadWidth $leadLength
}
