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

All figures below are from the schematic with the wire-load estimates of
`top/neeso_core.spice`, simulated on the decks in `benches/` by `signoff run
signoff/neeso.toml` (the CI run) and, bench by bench, by `signoff sim`, which
gave the same values. The corners are tt (1.2 V,
27 C), ss_cold (ss, wcs passives, 1.08 V, 0 C) and ff_hot (ff, bcs passives,
1.32 V, 70 C).

The calibration bench runs the whole circuit from enable through the search
to the stopped clock, with the logic co-simulated in Icarus. Its figures are
taken over 16 settled cycles that start 100 us after DONE.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Calibrated frequency (kHz) | 49 to 51 | 49.98 | 49.86 | 49.77 | calibration |
| Final code | | 23 | 44 | 7 | calibration |
| Enable to DONE (ms) | 2 max | 1.207 | 1.277 | 1.094 | calibration |
| Amplitude at V1 (mV peak) | 60 to 200 | 122.6 | 80.9 | 170.8 | calibration |
| THD (%) | 5 max, stretch 2 | 1.88 | 1.07 | 2.76 | calibration |
| Enable to 60 mV at code 32 (us) | 500 max | 38.1 | 116.1 | 22.3 | startup |
| Enable to constant-gm current (us) | 100 max | 2.2 | 3.5 | 1.6 | startup |
| Restart after a 20 us EN pulse (us) | 500 max, own row | 13.2 | 95.1 | 12.2 | restart |
| Frequency after a supply ramp under EN high (kHz) | 49 to 51, own row | 49.98 | 49.86 | 49.77 | power_up |
| Supply current after DONE (uA) | 1.5 max, stretch 0.8 | 0.961 | | | supply |

In 20 fixed-seed mismatch samples at tt (startup bench, code 32) every
oscillator started, with amplitudes from 84.1 to 156.4 mV. The R1 fault
planted by `tests/faults/r1_sheet_resistance.patch` stops start-up at every
corner, and signoff's faults check catches it.

![V1 and the DAC code against time during calibration at tt](doc/calibration_tt.png)

The supply figure adds the core's VDD current after DONE (code 23, comparator
off) to the current of the synthesised logic on the kit's transistor cells,
driven to DONE and measured with CLK running. The logic run uses 200 ps clock
edges until two cycles before its measuring window, because the kit's PSP
model stops that run at 2 ns edges (design notes 3.3).

The plot is written by `scripts/plot_calibration.tcl` from the tt run of the
calibration bench (`make demo`). The code starts at 32, visits 16, 24, 20,
22, 23 and 22 in the six steps and the seventh count, and stays at 23 after
DONE, when the comparator is disabled and the logic's clock is stopped.

Rows that are not met, and parts of the specification that are not built yet
(the drawn VDTA and capacitors, the real-number model, the trim, model, logic
and flow benches and three of the four planted faults), are listed with their
reasons in `signoff/pending`.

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
