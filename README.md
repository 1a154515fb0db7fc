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
file in `cells/`. The VDTA, C1 and C2 are drawn by Magic Tcl scripts in
`layout/`, and every whole-circuit bench simulates their extracted netlists;
the DAC, bias, kick and comparator are simulated from their schematics.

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
| vdta (two) | cells/vdta.spice, layout/vdta.tcl | PMOS input pair fed at its common source (TAIL), two degenerated weak-inversion X pairs to X+ and X-; VDTA2's TAIL is tied to VDD |
| dac | cells/dac.spice | PMOS units of 7.7 nA sourcing gm1's tail: a base of 24 units plus binary bits, cut off while EN is low |
| bias | cells/bias.spice | IREF diode, rhigh constant-gm core, VCM at 0.4 V, quiet REF, boost, BRDY |
| kick | cells/kick.spice | 70 fF charged while BRDY is low and dumped on V1 when it rises; holds V2 at REF while BRDY is low |
| comparator | cells/comparator.spice | V1 against REF, ±9 mV hysteresis, low while disabled |
| cap_c1, cap_c2 | cells/cap_c*.spice, layout/cap_c*.tcl | cap_cmim 0.5 pF and 5.5 pF |
| core, top | top/*.spice | R1 (rhigh, 1.52 Mohm), wire-load estimates between blocks, logic co-simulation |
| logic | rtl/neeso_cal.sv | reset, synchroniser, search, watchdog, clock gate (sg13g2_lgcp_1) closed while EN or BRDY is low and after DONE |

## 2. Results

@RESULTS@

## 3. Layout

Each drawn cell is a short Magic Tcl script in `layout/` that places the
kit's generated devices and wires them; `make layout` writes the GDS into
`build/layout/` (never committed). The input pair and both X pairs are
common-centroid with dummies, the mirrors and split tails are interdigitated,
and the two degeneration resistors are matched. Each cell has zero errors in
the kit's KLayout deck and an LVS match in `signoff run` on its configuration
(`signoff/vdta.toml`, `cap_c1.toml`, `cap_c2.toml`). `scripts/rules.tcl`
measures the kit's latch-up tie distance (LU.b) and wide-line spacing rules
(M1.e to M5.f, TM2.bR) on the drawn cells in `make test`.

| Cell | Size (um) | Area (um²) | Instances |
|---|---|---|---|
| vdta | 132.06 × 36.70 | 4847 | 2 |
| cap_c1 | 23.40 × 19.40 | 454 | 1 |
| cap_c2 | 65.70 × 61.70 | 4054 | 1 |

The sizes are the cells' bounding boxes in the GDS that `make layout` wrote.

![VDTA layout](doc/vdta.png)

![C1 layout](doc/cap_c1.png) ![C2 layout](doc/cap_c2.png)

The PNGs are written by `layout/gds_image.tcl` from the built GDS.

## 4. Set-up and use

The project needs `signoff`, the sign-off command that judges every figure
against the locked specification limits. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is listed in
`signoff/pending`. It also needs ngspice 45 with OSDI, Icarus Verilog 13 with
libvvp, Yosys with read_slang, Magic, KLayout, tclsh 8.6, ImageMagick for the
plot and the IHP SG13G2 kit under `PDK_ROOT`.

The whole-circuit transient at tt, from enable through the search to the
stopped clock, with its figures and a plot of V1 and the code (@DEMO@ on
8 cores):

    make demo

The tests (the layout, the Tcl measurement and rule tests, the Icarus logic
tests, the rule check of the drawn cells, then `signoff run` on each
configuration in `signoff/` side by side; @CI@ on 8 cores):

    make ci

`.ci/run` installs what CI needs and calls `make ci`.

Runs outside CI, each writing a committed table in `doc/`: `make crossings`
(each block's shortest bench at six crossings of process, supply, temperature
and passives, doc/crossings.rst) and `make mismatch` (the startup bench with
20 mismatch samples at ss_cold and ff_hot, codes 0 and 63,
doc/mismatch.rst).

The design notes (doc/design_notes.rst) keep each design failure with its
cause and fix, and doc/design_review.rst lists the findings of the NEESO
design review with the test or run that covers each.
