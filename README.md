# NEESO

NEESO is a self-calibrating 50 kHz sine oscillator for the excitation of a
wearable bioimpedance front end on IHP SG13G2. Two weak-inversion VDTAs, two
cap_cmim capacitors and one rhigh resistor form a gm-C loop whose frequency is
tuned through gm1 by a 6-bit current DAC. After enable, a start-up kick and the
loop's own negative conductance bring V1 to about 100 mV peak, a comparator
squares it, and SystemVerilog logic counts a 2 MHz reference clock over four
oscillator periods in a successive-approximation search. When the search ends
the logic raises DONE and stops its own clock. The specification asks for
50 kHz ±2 % at every corner after calibration, on 1.5 uA.

The circuit is hand-written SPICE on the kit's sg13_lv devices, one block a
file in `cells/`. Every figure below comes from the schematic. No block is
drawn yet.

## 1. Block diagram

```
              IREF 50 nA
                  |
          +-------+--------+     NBIAS    +---------+  TAIL
   EN --->|      bias      |------------->|   dac   |------+
          | constant-gm,   |  IBX1, IBX2  +---------+      |
          | VCM, REF, BRDY |---------+        ^ CODE[5:0]  |
          +----------------+         |        |            v
             | VCM  | REF   | BRDY   v        |     +-------------+
             |      |       |     +-------+   |     | VDTA1 (gm1) |<-- V2 -- C2
             R1     +-------|---->| VDTA2 |   |     +-------------+
             |              |     +-------+   |        | Z, X+ on V1
             +------------- V1 (OUT) ---------|--------+--- C1, 2 pF load
                            |  ^              |
                            |  +-- kick <-- BRDY
                            v                 |
                       comparator --------> neeso_cal (logic) <-- CLK 2 MHz
                        (vs REF)     OSC      |  DONE, FAIL
```

| Block | File | Function |
|---|---|---|
| vdta (two) | cells/vdta.spice | PMOS input pair to Z, two degenerated X pairs to X+ and X- |
| dac | cells/dac.spice | base of 24 units plus binary bits of 3.85 nA units, clamped while EN is low |
| bias | cells/bias.spice | IREF diode, rhigh constant-gm core, VCM at 0.4 V, quiet REF, boost, BRDY |
| kick | cells/kick.spice | 70 fF charged while BRDY is low and dumped on V1 when it rises |
| comparator | cells/comparator.spice | V1 against REF, ±9 mV hysteresis, low while disabled |
| cap_c1, cap_c2 | cells/cap_c*.spice | cap_cmim 0.5 pF and 7.8 pF |
| core, top | top/*.spice | R1 (rhigh, 1.46 Mohm), wire-load estimates, logic co-simulation |
| logic | rtl/neeso_cal.sv | reset, synchroniser, search, watchdog, clock gate (sg13g2_lgcp_1) |

## 2. Results

RESULTS_TABLE

## 3. Set-up and use

The project needs `signoff`, the sign-off command that judges every figure
against the locked specification limits. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is listed in
`signoff/pending`. It also needs ngspice 45 with OSDI, Icarus Verilog 13 with
libvvp, Yosys with read_slang, tclsh 8.6, ImageMagick for the plot and the
IHP SG13G2 kit under `PDK_ROOT`.

The whole-circuit transient at tt, from enable through the search to the
stopped clock, with its figures and a plot of V1 and the code:

    make demo

The tests (the Tcl measurement tests, the Icarus logic tests, then
`signoff run` on each configuration in `signoff/`):

    make ci

`.ci/run` installs what CI needs and calls `make ci`.
