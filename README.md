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
file in `cells/` (the DAC's regular netlist is typed out by
`cells/dac_netlist.tcl`). The VDTA, DAC, comparator, kick, R1, C1 and C2 are
drawn by Magic Tcl scripts in `layout/`, and every whole-circuit bench
simulates their extracted netlists. The bias block and the logic's power
cell are simulated from their schematics: the bias is drawn once the
amplitude calibration mode has added its second comparator bias output, and
the power cell once the whole IP is assembled, because no short bench holds
it alone.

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
| dac | cells/dac.spice, layout/dac.tcl | PMOS units of 7.7 nA sourcing gm1's tail: a base of 24 units plus binary bits in one common-centroid array with a dummy ring, cut off while EN is low |
| bias | cells/bias.spice | IREF diode, rhigh constant-gm core, VCM at 0.4 V, quiet REF, boost, BRDY |
| kick | cells/kick.spice, layout/kick.tcl | 70 fF charged while BRDY is low and dumped on V1 when it rises; holds V2 at REF while BRDY is low |
| comparator | cells/comparator.spice, layout/comparator.tcl | V1 against REF, ±10 mV hysteresis, low while disabled; common-centroid input pair, interleaved load units |
| r1 | cells/r1.spice, layout/r1.tcl | R1, 1.66 Mohm of rhigh from V1 to VCM: one 513 um strip in the schematic, nine segments of 56.91 um with a dummy at each end in the layout |
| cap_c1, cap_c2 | cells/cap_c*.spice, layout/cap_c*.tcl | cap_cmim 0.5 pF and 5.5 pF |
| core, top | top/*.spice | wire-load estimates between blocks, logic co-simulation |
| logic | rtl/neeso_cal.sv | reset, synchroniser, search, watchdog, clock gate (sg13g2_or2_1, resting high) closed while EN or BRDY is low and after DONE |
| logic_power | cells/logic_power.spice | header PMOS and rail discharge for the logic's own rail VDDL, off while EN is low; outputs isolated low by ANDs with EN |

## 2. Results

All figures below come from the whole circuit with the VDTA, DAC,
comparator, kick, R1, C1 and C2 drawn and extracted (the layout keys of
`signoff/neeso.toml`) and the bias block and the logic's power cell
simulated from their schematics, with the wire-load estimates between
blocks in `top/neeso_core.spice`. They were printed by `signoff run
signoff/neeso.toml` in the run of `make ci` on commit 79e933f on the
8-core machine of this project, which ended SIGNOFF PASS for the whole
circuit. signoff labels its table "on the schematic" because the bias
block and the logic's power cell are not drawn. The corners are tt (1.2 V,
27 C), ss_cold (ss, wcs passives, 1.08 V, 0 C) and ff_hot (ff, bcs
passives, 1.32 V, 70 C). The datasheet, [doc/datasheet.rst](doc/datasheet.rst),
gives every row with its margin, the supply current in each state, the
model, the DAC, the mismatch, the crossings and the area.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Calibrated frequency (kHz) | 49 to 51 | 49.83 | 49.67 | 49.88 | calibration |
| Final code | | 17 | 38 | 4 | calibration |
| Enable to DONE (ms) | 2 max | 1.180 | 1.277 | 1.088 | calibration |
| Amplitude at V1 (mV peak) | 60 to 200 | 112.2 | 87.7 | 160.6 | calibration |
| THD (%) | 5 max, stretch 2 | 2.84 | 2.05 | 4.35 | calibration |
| Enable to 60 mV at code 32 (us) | 500 max | 87.1 | 108.0 | 67.2 | startup |
| Enable to constant-gm current (us) | 100 max | 16.3 | 26.8 | 8.6 | startup |
| Start-up amplitude, 20 samples at tt (mV) | 60 to 200 | 98.6 to 124.6 | | | startup |
| Supply current at code 63 (uA) | 1.5 max, stretch 0.8 | 1.064 | | | supply |
| Model error, codes 0 to 63 (%) | 3 max | 0.86 | 1.21 | 0.89 | model |
| Error after a model calibration, 20 samples (%) | ±3 | -1.17 to +0.30 | | | trim |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |
| Routed logic: violations, worst setup / hold slack (ns) | 0, ≥ 0 | 0, 3.352 / 0.126 | | | flow |

The own rows of design review findings DR-6, DR-7 and DR-13 (restart after
an EN pulse, calibration after a 10 us supply ramp under EN high, growth
from the quiescent point at codes 0 and 63) are met at every corner, as the
datasheet's table shows.

The following table gives the current from VDD and the current into the
IREF pin at tt in each state, from the same run. The IP draws IREF in
every state: while EN is low the DAC's clamp sinks the whole 50 nA, and
while it runs the IREF diode takes what the 100 Mohm of the source leaves.

| State | VDD | IREF | Benches |
|---|---|---|---|
| Disabled, CLK running | 6.71 nA | 50.0 nA | supply |
| Calibrating, EN to DONE | 3.55 uA | 48.0 nA | core 0.751 uA (calibration), logic 2.803 uA (supply) |
| After DONE, code 17 | 0.687 uA | 48.0 nA | core 0.642 uA (calibration), logic 0.045 uA with CLK running (supply) |
| After DONE, code 63 | 1.064 uA | 48.0 nA | the bound for any part, row supply |

The real-number model (`model/neeso_osc_model.sv`) is fitted at codes 0 and
63 at each corner and predicts codes 16, 32 and 48 within 0.9 %. The trim
bench sets it from each mismatch sample's own DAC, read in place through a
0 V source in the DAC's output, and one run at code 32, lets the logic
search against it in Icarus and runs the sample at the code found. The
logic bench checks the search against the model over the corner fits and
scaled variants of them, at and beyond both ends of the code range, with a
dead oscillator, a missing clock, EN pulses and a supply ramp under EN
high, and its reset test fails on any unknown output. The logic goes
through the kit's stock OpenROAD flow with the slow and fast corners and a
5 % derate.

Four planted faults, each a patch applied to a copy of the project, are
caught by signoff's faults check: R1 from a wrong sheet resistance, in its
schematic and its drawn segments alike (startup), DAC bits 4 and 5 swapped
in the schematic and the drawn cell alike (model), a crossed drain pair in
the VDTA's input pair (LVS) and an inverted search decision (logic bench).
`signoff/pending` holds the two stretch rows, a finding in the kit's DRC
deck, the two cells not drawn yet, the review findings whose modes are not
built yet, and three misses: the THD's three-sigma figure at ff_hot with
mismatch (5.62 % against 5 %, design note 6.12), two of 164 runs of
`make mismatch` that stopped, and the CI budget (design note 6.13).

![V1 and the DAC code against time during calibration at tt](doc/calibration_tt.png)

The plot is written by `scripts/plot_calibration.tcl` from the tt run of
the calibration bench in the same run. The code reads 0 while EN is low,
when the logic is switched off, and 32 once it is released. The search
visits 16, 24, 20, 18 and 17, the seventh count tries 18, and the code
stays at 17 after DONE, when the comparator is disabled and the logic's
clock is stopped.

## 3. Layout

Each drawn cell is a short Magic Tcl script in `layout/` that places the
kit's generated devices and wires them; `make layout` writes the GDS into
`build/layout/` (never committed). In the VDTA the input pair and both X
pairs are common-centroid with dummies, the mirrors and split tails are
interdigitated, and the two degeneration resistors are matched. The DAC's 87
unit sources and its two diode units form one common-centroid array inside a
ring of 44 dummy units, each bit symmetric about the centre. The
comparator's input pair is common-centroid (ABBA) with dummies and its ten
load units are interleaved, each side the mirror of the other. R1 is nine
equal rhigh segments with a dummy at each end. Each cell has zero errors in
the kit's KLayout deck and an LVS match in `signoff run` on its own
configuration (`signoff/CELL.toml`), whose one row is the amplitude at V1 of
the core at code 32 with that cell alone drawn. `scripts/rules.tcl`
measures the kit's latch-up tie distance (LU.b) and wide-line spacing rules
(M1.e to M5.f, TM2.bR) on the drawn cells in `make test`.

The following table gives the cells' bounding boxes in the GDS that `make
layout` writes from commit 5ccdddb.

| Cell | Size (um) | Area (um²) | Instances |
|---|---|---|---|
| vdta | 132.06 × 37.70 | 4979 | 2 |
| dac | 177.50 × 93.47 | 16591 | 1 |
| comparator | 37.84 × 44.41 | 1681 | 1 |
| kick | 14.60 × 10.00 | 146 | 1 |
| r1 | 64.43 × 13.32 | 858 | 1 |
| cap_c1 | 23.40 × 19.40 | 454 | 1 |
| cap_c2 | 65.70 × 61.70 | 4054 | 1 |
| drawn cells in all | | 33741 | |

The bias block and the logic's power cell are not drawn yet; the
datasheet's area section estimates them and gives the routed logic.

![VDTA layout](doc/vdta.png)

![DAC layout](doc/dac.png)

![Comparator layout](doc/comparator.png)

![Kick layout](doc/kick.png) ![R1 layout](doc/r1.png)

![C1 layout](doc/cap_c1.png) ![C2 layout](doc/cap_c2.png)

The PNGs are drawn by KLayout in batch mode (`layout/gds_plot.tcl`, the
`doc/%.png` target of the Makefile) from the built GDS.

## 4. Set-up and use

The project needs `signoff`, the sign-off command that judges every figure
against the locked specification limits. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is listed in
`signoff/pending`. It also needs ngspice 45 with OSDI, Icarus Verilog 13 with
libvvp, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under
`FLOW_HOME` (default `/opt/orfs/flow`), Magic, KLayout, tclsh 8.6,
ImageMagick for the plots and the IHP SG13G2 kit under `PDK_ROOT` (default
`/opt/pdk`).

The whole-circuit transient at tt, from enable through the search to the
stopped clock, with its figures and a plot of V1 and the code in
`build/demo/`. It prints what it is doing every 30 seconds and runs on one
core:

    make demo

The tests and the sign-off: the layout, the Tcl measurement and rule tests
and the rule check of the drawn cells, beside `signoff run` on each of the
eight configurations in `signoff/`, whose whole-circuit configuration also
runs the logic bench, the flow and the planted faults:

    make ci

`.ci/run` installs what CI needs, calls `make ci`, prints `signoff/pending`
and ends with the CPU time of the whole job. On a fresh clone of commit
4a85b8e on the 8-core machine of this project it took 40 min 50 s and 252.6
CPU-minutes (user 15,088 s, system 66 s), over the project's budget of 30
minutes and 200 CPU-minutes; signoff/pending lists the miss (design note
6.13).

Runs outside CI, each writing a committed table in `doc/` that names the run
that made it:

| Target | Run | Document |
|---|---|---|
| `make crossings` | each block's shortest bench at six crossings of process, supply, temperature and passives, and the whole calibration at sf and fs at 1.08 V and 0 C | doc/crossings.rst |
| `make mismatch` | the startup bench with 40 mismatch samples at ss_cold and ff_hot, codes 0 and 63, with three-sigma columns for the amplitude and the THD | doc/mismatch.rst |
| `make dac_linearity` | DNL and INL of the DAC over 64 codes at each corner | doc/dac_linearity.rst |
| `make drift` | the code nearest 50 kHz at 27 C held from 0 to 70 C, each process corner (last run on commit 6630925, before the present bias and drawn cells) | doc/drift.rst |
| `make spread` | the frequency at code 32 at each corner and over 100 mismatch samples (last run on commit 6630925) | doc/spread.rst |
| `make spectrum` | 64 settled cycles of the calibrated sine at tt, harmonics to the tenth (last run on commit 6630925) | doc/spectrum.rst |
| `make datasheet` | the datasheet's results table and plots from a sign-off run | doc/results.rst |

The design notes (doc/design_notes.rst) keep each design failure with its
cause and fix, and doc/design_review.rst lists the findings of the NEESO
design review and the planted faults with the test or run that covers each.
