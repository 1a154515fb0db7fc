# ----------------------------------------------------------------------------
# core_deck.tcl    fixed-code deck of the core, comparator off
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::neeso::core {
    variable maxStep    100e-9
    variable enableTime 10e-6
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

# The core as it runs after DONE: IREF 50 nA from 100 Mohm and 1 pF, OUT
# loaded by 2 pF, the comparator off. Every deck of one sample is typed by
# this procedure, so the core's devices take their mismatch draws in the same
# order and each deck sees the same part.
proc ::neeso::core::circuit {header netlist top title enable codeLines extra} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @TOP@ $top @TITLE@ $title \
        @ENABLE@ $enable @CODE_LINES@ $codeLines @EXTRA@ $extra] {@TITLE@
.include "@HEADER@"
.include "@NETLIST@"
.include "@TOP@"

* supply and enable
Vdd    VDD     0      {vdd}
Ven    EN      0      @ENABLE@

* reference current, 50 nA from a source of 100 Mohm and 1 pF, its output
* and the wiring to the pin (design note 4.10); Viref reads the pin current
Iref   0       iref_source 50n
Rref   iref_source 0  100Meg
Cref   iref_source 0  1p
Viref  iref_source IREF 0

* code, comparator off
Vhi    hi      0      {vdd}
@CODE_LINES@Rcmp   CMP_EN  0      1k

XDUT   VDD 0 EN IREF OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CMP_EN CMP_OUT BRDY
+ neeso_core
CL     OUT     0      2p
CCMP   CMP_OUT 0      5f
@EXTRA@}]
}

# Fixed-code run: EN rises at enableTime, the code comes from sources through 1k,
# and saves lists the vectors written to raw.
#
# A 0.5 us step read the frequency 0.6 percent low, against 0.03 percent at
# 100 ns (tt, code 32, compared with 20 ns). At 100 ns the deck at ss 0 C
# with bcs passives stopped at BRDY with a too-small time step, so the
# crossings run it at 50 ns; the locked corners and the tt samples run at
# 100 ns (design note 6.9).
proc ::neeso::core::deck {header netlist top code stop raw saves} {
    variable maxStep
    variable enableTime
    set codeLines ""
    set bit 0
    foreach level [code_bits $code] {
        append codeLines [format "%-7s%-8s%-7s1k\n" Rc$bit CODE$bit [expr {$level ? "hi" : "0"}]]
        incr bit
    }
    set text [circuit $header $netlist $top "NEESO core at code $code" \
        [format "PWL(0 0 %g 0 %g {vdd})" $enableTime [expr {$enableTime + 2e-9}]] \
        $codeLines ""]
    append text [string map [list @STOP@ [format %g $stop] @STEP@ [format %g $maxStep] \
        @RAW@ $raw @SAVES@ [join $saves]] {
* Gear integration, where the configuration gives trapezoidal (design note
* 5.4): with the comparator off no decision can stall Gear, and trapezoidal
* steps stopped 2 of 100 tt mismatch samples at the EN edge or at BRDY.
.option method=gear

.control
save @SAVES@
tran 0.2u @STOP@ 0 @STEP@
write @RAW@
.endc
.end
}]
    return $text
}

# The core with a 0 V source between the DAC and gm1's tail, which reads the
# DAC's output current even where the DAC is an extracted netlist whose
# devices cannot be named. The source draws no mismatch, so the core's
# devices keep the draws of the fixed-code deck.
proc ::neeso::core::probed_core {top} {
    set handle [open $top]
    set text [read $handle]
    close $handle
    set count [regsub -line {^(XDAC\s.*\s)TAIL(\s+VDD\s+VSS\s+dac\s*)$} $text \
        "\\1dac_tail\\2\nVdac   dac_tail TAIL 0" text]
    if {$count != 1} {
        error "$top has no single XDAC line driving TAIL"
    }
    return $text
}

# The DAC's units in place, for a mismatch sample: V1 and V2 are held at
# 0.4 V, which opens the loop and sets gm1's gates where the DAC sweep sets
# them. The top is a core from probed_core. Operating points at code 63 and
# at 63 less each bit give every bit's current with the others on, and one at
# code 0 gives the base. Each prints a line
#   dac_units CODE BASE BIT0 ... BIT5 TAIL
# with the currents in A and the TAIL voltage in V; at code 0 the bits read 0.
proc ::neeso::core::unit_deck {header netlist top vdd} {
    set codeLines ""
    for {set bit 0} {$bit < 6} {incr bit} {
        append codeLines [format "%-7s%-8s%-7s0\n" Vc$bit CODE$bit 0]
    }
    set extra "\n* loop held open at the sweep's gate voltage\n"
    append extra "Vout   OUT     0      0.4\n"
    append extra "Vv2    xdut.v2 0      0.4\n"
    set text [circuit $header $netlist $top "NEESO DAC units in place" {{vdd}} $codeLines $extra]
    append text "\n.control\n"
    # Each operating point makes a plot of its own, op1 for the first, so the
    # differences name the plots.
    set codes {63 62 61 59 55 47 31 0}
    foreach code $codes {
        set bit 0
        foreach level [code_bits $code] {
            append text "alter vc$bit dc=[expr {$level * $vdd}]\n"
            incr bit
        }
        append text "op\nlet dac_$code = i(v.xdut.vdac)\nlet tail_$code = v(xdut.tail)\n"
    }
    set words {}
    set sum "0"
    foreach bit {0 1 2 3 4 5} {
        set without [expr {63 - (1 << $bit)}]
        set plot op[expr {[lsearch $codes $without] + 1}]
        append text "let bit_$bit = op1.dac_63 - $plot.dac_$without\n"
        lappend words "\$&bit_$bit"
        append sum " + bit_$bit"
    }
    append text "let base_63 = op1.dac_63 - ($sum)\n"
    append text "let tail_63 = op1.tail_63\n"
    append text "echo \"dac_units 63 \$&base_63 [join $words] \$&tail_63\"\n"
    append text "echo \"dac_units 0 \$&dac_0 0 0 0 0 0 0 \$&tail_0\"\n"
    append text ".endc\n.end\n"
    return $text
}
