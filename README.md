# NEESO

NEESO is a self-calibrating 50 kHz sine oscillator for the excitation of a
wearable bioimpedance front end on IHP SG13G2. Two weak-inversion VDTAs, two
cap_cmim capacitors and one rhigh resistor form a gm-C loop whose frequency is
tuned through gm1 by a 6-bit current DAC. After enable, a start-up kick and the
loop's own negative conductance bring V1 to about 100 mV peak, a comparator
squares it, and SystemVerilog logic counts a 2 MHz reference clock over four
oscillator periods in a successive-approximation search. When the search ends
the logic raises DONE and stops its own clock; while EN is low its supply is
switched off. The specification asks for
50 kHz ±2 % at every corner after calibration, on 1.5 uA.

The circuit is hand-written SPICE on the kit's sg13_lv devices, one block a
file in `cells/`. The VDTA, C1 and C2 are drawn by Magic Tcl scripts in
`layout/`, and every whole-circuit bench simulates their extracted netlists;
the DAC, bias, kick and comparator are simulated from their schematics.

## 1. Block diagram

```
              IREF 50 nA
                  |
          +-------+--------+     IREF     +---------+  TAIL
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
| logic | rtl/neeso_cal.sv | reset, synchroniser, search, watchdog, clock gate (sg13g2_or2_1, resting high) closed while EN or BRDY is low and after DONE |
| logic_power | cells/logic_power.spice | header PMOS and rail discharge for the logic's own rail VDDL, off while EN is low; outputs isolated low by ANDs with EN |

## 2. Results

All figures below come from the whole circuit with the VDTA, C1 and C2 drawn
and extracted (the layout key of `signoff/neeso.toml`) and the DAC, bias,
kick and comparator simulated from their schematics, with the wire-load
estimates between blocks in `top/neeso_core.spice`. They were printed by
`signoff run signoff/neeso.toml` in the CI run of commit b4aa9a7 on a fresh
clone (`.ci/run`). signoff labels its table "on the schematic" because the
DAC, bias, kick, comparator and the logic's power cell are not drawn. The corners are tt (1.2 V, 27 C), ss_cold (ss, wcs
passives, 1.08 V, 0 C) and ff_hot (ff, bcs passives, 1.32 V, 70 C).

The calibration bench runs the whole circuit from enable through the search
to the stopped clock, with the logic co-simulated in Icarus. Its figures are
taken over 16 settled cycles that start 100 us after DONE. Margin is the
distance from the worst corner's value to the nearer limit.

| Figure | Limit | tt | ss_cold | ff_hot | Margin | Bench |
|---|---|---|---|---|---|---|
| Calibrated frequency (kHz) | 49 to 51 | 49.78 | 49.81 | 50.17 | 0.78 kHz (1.6 %), tt | calibration |
| Final code | | 19 | 41 | 6 | | calibration |
| Enable to DONE (ms) | 2 max | 1.193 | 1.268 | 1.094 | 0.73 ms, ss_cold | calibration |
| Amplitude at V1 (mV peak) | 60 to 200 | 117.5 | 92.5 | 162.2 | 32.5 mV, ss_cold | calibration |
| THD (%) | 5 max, stretch 2 | 3.01 | 2.21 | 4.37 | 0.63 points, ff_hot | calibration |
| Enable to 60 mV at code 32 (us) | 500 max | 85.6 | 101.8 | 66.9 | 398 us, ss_cold | startup |
| Enable to constant-gm current (us) | 100 max | 17.1 | 16.2 | 9.8 | 83 us, tt | startup |
| Restart after a 20 us EN pulse (us) | 500 max, own row | 86.4 | 102.6 | 66.8 | 397 us, ss_cold | restart |
| Growth rate from the quiescent point, code 0 / 63 (1/ms) | 1 min, own row | 42.1 / 44.2 | 28.2 / 28.2 | 71.1 / 76.4 | 27.2 /ms, ss_cold | growth |
| Frequency after a supply ramp under EN high (kHz) | 49 to 51, own row | 49.78 | 50.09 | 50.17 | 0.78 kHz, tt | power_up |
| Supply ramp to DONE under EN high (ms) | 2 max, own row | 1.184 | 1.253 | 1.087 | 0.75 ms, ss_cold | power_up |
| Supply current at code 63 (uA) | 1.5 max, stretch 0.8 | 1.052 | | | 0.45 uA | supply |

The supply row is judged at code 63, which draws the most DAC current and so
bounds every part. The same bench calibrates its own run at tt and prints, as
plain figures, 0.707 uA after DONE at the code it found (19: core 0.662 uA,
logic 0.045 uA with CLK running), which meets the 0.8 uA stretch at that
code, and 4.40 nA with EN low and CLK running (analog 3.47 nA, logic 0.93 nA
with its supply switched off, design note 4.15).

In the 20 fixed-seed mismatch samples at tt (startup bench, code 32, row
start_mismatch) every oscillator started within 92.0 us, with amplitudes
from 93.3 to 135.2 mV (mean 113.8 mV, sigma 12.7 mV) and frequencies with a
sigma of 0.69 % (3 sigma 2.07 %). The tuning range at codes 0 and 63 (model
bench, fixed codes) is 39.0 to 64.3 kHz at tt, 33.7 to 55.2 kHz at ss_cold
and 44.8 to 77.5 kHz at ff_hot, so the band 49 to 51 kHz has at least 8.3 %
room at the three corners; at six crossings of process, supply, temperature
and passives (`make crossings`, doc/crossings.rst, extracted core) the room is
at least 5.4 %, above the 3 sigma spread. The 20-sample runs at ss_cold
and ff_hot, codes 0 and 63 (`make mismatch`, doc/mismatch.rst, extracted
core), finished all 80 samples inside 60 to 200 mV (66.0 to 182.8 mV) and
within 141 us of enable, with a frequency sigma of at most 1.64 % (3 sigma
4.92 %, ff_hot at code 0, where the room is 8.7 %).

The R1 fault planted by `tests/faults/r1_sheet_resistance.patch` stops
start-up, and the VDTA layout fault of `tests/faults/vdta_crossed_drains.patch`
(the input pair's drains crossed) fails LVS; signoff's faults check catches
both. `signoff run` ends SIGNOFF PASS on vdta.toml, cap_c1.toml and
cap_c2.toml (DRC, LVS, extraction and the amplitude row of the oscillation
bench at code 32, with that cell alone extracted: 94.8 to 161.2 mV for the
VDTA, 89.3 to 156.6 mV for C1 and 89.2 to 156.5 mV for C2 over the three
corners) and SIGNOFF OPEN on neeso.toml, with every miss in
`signoff/pending`: the rows of the model, trim, logic and flow benches that
are not built yet, and the two stretch rows.

![V1 and the DAC code against time during calibration at tt](doc/calibration_tt.png)

The plot is written by `scripts/plot_calibration.tcl` from the tt run of the
calibration bench (`make demo` on commit b4aa9a7, extracted core). The code
reads 0 while EN is low, when the logic is switched off, and 32 once it is
released. The search visits 16, 24, 20, 18 and 19, the seventh count
measures 18, and the code stays at 19 after DONE, when the comparator is
disabled and the logic's clock is stopped.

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
stopped clock, with its figures and a plot of V1 and the code (5 min 35 s
on a fresh clone of commit b4aa9a7 on 8 cores, while other simulations were
running):

    make demo

The tests (the layout, the Tcl measurement and rule tests, the Icarus logic
tests, the rule check of the drawn cells, then `signoff run` on each
configuration in `signoff/` side by side; nearly all of the time goes to
the whole-circuit `signoff run`. The run of commit b4aa9a7 took 36 min 28 s
on 8 cores while `make mismatch` ran on six of them, and the run of commit
7b7f3db took 21 min 7 s on the idle machine):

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
