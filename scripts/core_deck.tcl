# ----------------------------------------------------------------------------
# core_deck.tcl    fixed-code deck of the core, comparator off
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::neeso::core {
    variable maxStep 50e-9
}

# Bits of a DAC code, CODE0 first.
proc ::neeso::core::code_bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "DAC code must be a whole number from 0 to 63, not '$code'"
    }
    set bits {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

# The core as it runs after DONE: EN straight from its source, IREF 50 nA from
# 100 Mohm and 1 pF, OUT loaded by 2 pF, the code from sources through 1k and
# the comparator off. saves lists the vectors written to raw.
#
# A 0.5 us step read the frequency 0.6 percent low, against 0.03 percent at
# 100 ns (tt, code 32, compared with 20 ns). At 100 ns the deck at ss 0 C
# with bcs passives stopped at BRDY with a too-small time step, so the step
# is 50 ns.
proc ::neeso::core::deck {header netlist top code stop raw saves} {
    variable maxStep
    set codeLines ""
    set bit 0
    foreach level [code_bits $code] {
        append codeLines [format "%-7s%-8s%-7s1k\n" Rc$bit CODE$bit [expr {$level ? "hi" : "0"}]]
        incr bit
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @TOP@ $top @CODE@ $code \
        @CODE_LINES@ $codeLines @STOP@ [format %g $stop] @STEP@ [format %g $maxStep] \
        @RAW@ $raw @SAVES@ [join $saves]] {NEESO core at code @CODE@
.include "@HEADER@"
.include "@NETLIST@"
.include "@TOP@"

* supply and enable
Vdd    VDD     0      {vdd}
Ven    EN      0      PWL(0 0 10u 0 10.002u {vdd})

* reference current, 50 nA from a source of 100 Mohm and 1 pF, its output
* and the wiring to the pin (design note 4.10)
Iref   0       IREF   50n
Rref   IREF    0      100Meg
Cref   IREF    0      1p

* code @CODE@, comparator off
Vhi    hi      0      {vdd}
@CODE_LINES@Rcmp   CMP_EN  0      1k

XDUT   VDD 0 EN IREF OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CMP_EN CMP_OUT BRDY
+ neeso_core
CL     OUT     0      2p
CCMP   CMP_OUT 0      5f

.control
save @SAVES@
tran 0.2u @STOP@ 0 @STEP@
write @RAW@
.endc
.end
}]
}
