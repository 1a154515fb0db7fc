==============================================
NEESO 50 kHz self-calibrating sine oscillator
==============================================

1. Description
==============

NEESO is a 50 kHz sine oscillator for the excitation of a wearable
bioimpedance front end on IHP SG13G2. Two weak-inversion VDTAs, two
cap_cmim capacitors and one rhigh resistor form a gm-C loop whose frequency
is tuned through gm1 by a 6-bit current DAC. After enable, a start-up kick
and the loop's own negative conductance bring V1 to about 100 mV peak, a
comparator squares it, and the calibration logic counts a 2 MHz reference
clock over four oscillator periods in a successive-approximation search.
When the search ends the logic raises DONE and stops its own clock, and
while EN is low the logic's supply is switched off. The loop is the VDTA
oscillator of two VDTAs, two grounded capacitors and one grounded resistor
in "New Voltage Mode Sinusoidal Oscillator Using Voltage Differencing
Transconductance Amplifiers (VDTAs)" (N. Walde and S. N. Ahmad, Circuits and
Systems, 2015, Section 3), run here in weak inversion at 50 kHz.

Features:

- 50 kHz ±2 % after calibration at every corner of 1.08 to 1.32 V and 0 to
  70 C, from one enable, in 1.3 ms or less
- 0.7 uA at 1.2 V after calibration (tt), 4.4 nA disabled
- 60 to 200 mV peak at V1 over corners, codes and mismatch
- a real-number SystemVerilog model fitted to the transistors at each
  corner, which the calibration logic is verified against

2. Pins
=======

The IP is the subcircuit ``neeso_top`` (top/neeso_top.spice), with the
pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - EN
     - input
     - enable, active high; a rising edge starts a calibration, and a low
       level powers the IP down and resets the logic
   * - CLK
     - input
     - 2 MHz reference clock for the search
   * - IREF
     - input
     - 50 nA reference current into the IP; every bench feeds it from
       100 Mohm and 1 pF
   * - OUT
     - output
     - V1, the sine about 0.4 V; every bench loads it with 2 pF
   * - DONE
     - output
     - high when the search has ended and the logic's clock has stopped
   * - FAIL
     - output
     - high with DONE when no oscillator edge came for 1024 clocks; the
       code then stays at 32
   * - CODE0 to CODE5
     - output
     - the DAC code that the search found, for test and trimming records

3. Operation
============

EN starts the bias core, whose ready signal BRDY rises after about 77 us
(tt). BRDY releases the kick, V1 reaches 60 mV about 13 us later, and the
loop grows to its amplitude, which the X pairs of the VDTAs limit. The logic is held in reset while EN or BRDY is low. It then
enables the comparator, waits 16 oscillator periods, and runs six
successive-approximation steps from code 32. Each step discards two periods
and counts CLK over four, and a count above 160 keeps the trial bit. A
seventh count of the neighbouring code keeps the nearer of the two, and
DONE rises about 1.2 ms after EN. The comparator is then disabled and the
logic's clock stays stopped until EN falls.

The calibration holds its code while EN stays high. The frequency then
follows temperature with that code (section 9), so EN is pulsed low to
recalibrate after a large change of temperature.

4. Electrical characteristics
=============================

The figures of this section and of sections 5, 6, 7, 12 and 13 come from
the CI run of commit 1b91cdf (``.ci/run`` on a fresh clone, ``signoff run``
on every configuration, all four ending SIGNOFF PASS), the run named below.
Sections 8 to 11 come from the make targets that each names.

The table below holds every row of the specification with its limit, its
value at each corner and its margin, the distance of the worst value from
the nearer limit in the row's unit (negative where a stretch row is missed).
Rows with samples give the least and greatest of their mismatch samples at
tt. The source column says what was simulated. "Core extracted" means the
VDTA, C1 and C2 drawn and extracted, with the DAC, bias, kick, comparator
and the logic's power cell simulated from their schematics and wire-load
estimates between blocks. In the whole-circuit decks the logic runs in
Icarus through ngspice's d_cosim. The corners are tt (tt, 1.2 V, 27 C),
ss_cold (ss, wcs passives, 1.08 V, 0 C) and ff_hot (ff, bcs passives,
1.32 V, 70 C).

.. include:: results.rst

restart_start, growth, power_up_freq and power_up_time are the project's own
rows of design review findings DR-6, DR-13 and DR-7. thd_stretch and
supply_stretch are stretch rows, which are printed and gate nothing. The
supply row is taken at code 63, which draws the most DAC current and so
bounds every part. The growth row gives its codes 0 and 63 at each corner
as a range.

5. Supply current
=================

The following table gives the current from VDD in each state at tt, from
the run named in section 4.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - State
     - Current
     - Made of, and where it is measured
   * - Disabled (EN low, CLK running)
     - 4.40 nA
     - analog 3.47 nA and logic 0.93 nA with its rail switched off (supply
       bench)
   * - Calibrating
     - 3.55 uA
     - analog 0.75 uA averaged from the comparator's enable to DONE in the
       calibration bench, and logic 2.80 uA over the last clock cycles of the
       search in the supply bench's transistor-level logic run (200 ps clock
       edges, oscillator input at 1 MHz)
   * - Calibrated, at the code found (19)
     - 0.707 uA
     - core 0.662 uA and logic 0.045 uA with CLK running into the closed
       clock gate (supply bench)
   * - Calibrated, at code 63
     - 1.052 uA
     - the bound for any part, row supply (core 1.007 uA)

The analog current during the search is 0.71 uA at ss_cold and 1.11 uA at
ff_hot (calibration bench). A calibration of about 1.2 ms therefore draws
about 4 nC at tt, four fifths of it in the logic's clocked registers.

6. Frequency against code and the model
=======================================

The model (model/neeso_osc_model.sv) is a real-number SystemVerilog module
with the pins EN, CODE, CMP_EN, BRDY and CMP_OUT of the core. It runs the
loop's law

    w² = gm1(code) · DF1(V2) · N/(C_A · C_B),
    gm1 = I(code) / (n UT (1 + sqrt(1 + 4 I(code)/Is)))

with I(code) on the least-squares line of the DAC sweep, Is from the sweep's
gm1 source voltage (EKV), and DF1 the describing function of a tanh pair
over its linear range I/gm1 at the V2 amplitude. N/(C_A · C_B) is fitted at
codes 0 and 63 as a geometric mean, so codes 16, 32 and 48 are predictions.
The model bench fits it at each corner to transistor runs that CI makes at
that corner and runs it in Icarus. The following table gives its error
against the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Code 0 (fit)
     - Code 16
     - Code 32
     - Code 48
     - Code 63 (fit)
     - Worst
   * - tt
     - +0.93 %
     - -0.16 %
     - -0.52 %
     - -0.73 %
     - -0.88 %
     - 0.93 %
   * - ss_cold
     - +1.31 %
     - +0.10 %
     - -0.50 %
     - -0.94 %
     - -1.28 %
     - 1.31 %
   * - ff_hot
     - +0.92 %
     - -0.45 %
     - -0.71 %
     - -0.79 %
     - -0.81 %
     - 0.92 %

A slip that swaps DAC bits 4 and 5 in the schematic (the planted fault
dac_bits_swapped) moves the worst error to 12.7 % at tt.

.. figure:: frequency_code.png

   Frequency against DAC code at the three corners: the extracted core at
   codes 0, 16, 32, 48 and 63 (dots) and the model fitted at codes 0 and 63
   (lines). From the model bench in the run named in section 4.

7. Calibration
==============

The following table gives the calibration at each corner, whole circuit
with the core extracted, from the run named in section 4. The figures are
taken over 16 settled cycles that start 100 us after DONE.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Corner
     - f (kHz)
     - Code
     - EN to DONE (ms)
     - V1 (mV peak)
     - THD (%)
   * - tt
     - 49.777
     - 19
     - 1.193
     - 117.5
     - 3.01
   * - ss_cold
     - 49.812
     - 41
     - 1.268
     - 92.5
     - 2.21
   * - ff_hot
     - 50.175
     - 6
     - 1.094
     - 162.2
     - 4.37

Mismatch is covered by the trim bench: for each of 20 fixed-seed samples
at tt, the sample's DAC units in place and one run at code 32 on
transistors set the model, the logic (rtl/neeso_cal.sv) searches against
that model in Icarus, and the sample is run on transistors at the code it
picks. The codes were 18 to 21 and the frequency errors -0.70 % to
+0.25 % (row cal_mismatch, limit ±3 %). The startup bench's 20 samples at
code 32 started within 92.0 us with 93.3 to 135.2 mV.

.. figure:: calibration_tt.png

   V1 and the DAC code against time during the calibration at tt, whole
   circuit with the core extracted. From the calibration bench's tt run in the run named in section 4.

8. Untrimmed spread
===================

Before calibration the frequency at code 32, where the search starts, is
54.999 kHz at tt (+10.0 %), 47.171 kHz at ss_cold (-5.7 %) and 65.773 kHz
at ff_hot (+31.6 %). Over 100 fixed-seed mismatch samples at tt it has a
mean of 54.875 kHz and a sigma of 0.659 kHz (1.20 %), from 53.167 to
56.549 kHz, so every sample lies outside 49 to 51 kHz untrimmed. The
figures are from ``make spread`` (doc/spread.rst, extracted core, every one
of the 103 runs finished).

9. Drift after calibration
==========================

The code is held after DONE, so the frequency follows temperature. The
following table gives the frequency at the code nearest 50 kHz at 27 C,
held from 0 to 70 C at each process corner with that corner's supply and
passives (``make drift``, doc/drift.rst, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 16 16 14 12

   * - Corner
     - Code
     - 0 C (kHz)
     - 27 C (kHz)
     - 70 C (kHz)
     - 0 to 70 C
     - ppm/K
   * - tt
     - 20
     - 50.574
     - 50.216
     - 49.705
     - -1.73 %
     - -247
   * - ss_cold
     - 43
     - 50.350
     - 50.076
     - 49.795
     - -1.11 %
     - -158
   * - ff_hot
     - 4
     - 50.696
     - 49.861
     - 48.493
     - -4.42 %
     - -631

Calibrated at 27 C, the ff part leaves 49 to 51 kHz above about 55 C
(48.49 kHz at 70 C). A calibration at the operating temperature holds
the specification at every corner (section 7), so EN is pulsed low to
recalibrate after a temperature change of more than about 25 K.

10. Spectrum
============

The sine at V1 at tt, held at code 19 (the calibrated code), has a THD of
3.01 % over 64 settled cycles, almost all of it the third harmonic
(-30.5 dBc). The second is at -49.3 dBc and the fifth at -51.1 dBc
(``make spectrum``, doc/spectrum.rst, extracted core). The amplitude is set
by the X pairs' compression alone.

.. figure:: spectrum_tt.png

   Spectrum of V1 at tt, code 19. From ``make spectrum`` on commit 6630925 (doc/spectrum.rst).

11. DAC
=======

The DAC sources a base of 24 units and six binary bits of 7.7 nA units
into gm1's tail. The following table gives its transfer at each corner
from an operating point at every code (``make dac_linearity``,
doc/dac_linearity.rst, schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - I(0) (nA)
     - I(63) (nA)
     - LSB (nA)
     - Worst DNL (LSB)
     - Endpoint INL (LSB)
     - Monotonic
   * - tt
     - 188.24
     - 684.73
     - 7.881
     - +0.007
     - -0.059
     - yes
   * - ss_cold
     - 181.85
     - 659.29
     - 7.578
     - -0.006
     - -0.011
     - yes
   * - ff_hot
     - 193.11
     - 708.18
     - 8.176
     - +0.029
     - -0.211
     - yes

12. Layout and area
===================

The following table gives the area of each drawn cell (bounding box of
the GDS that ``make layout`` writes), of the routed logic (``scripts/flow.tcl``
in the run named in section 4) and an estimate of the blocks not yet drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 18 10 42

   * - Block
     - Area (um²)
     - Count
     - Source
   * - vdta
     - 4,847
     - 2
     - drawn, 132.06 × 36.70 um
   * - cap_c1
     - 454
     - 1
     - drawn, 23.40 × 19.40 um
   * - cap_c2
     - 4,054
     - 1
     - drawn, 65.70 × 61.70 um
   * - calibration logic
     - 9,027
     - 1
     - routed core at 60 % utilisation, 422 cells (46 flip-flops), cell
       area 5,761 um²; the flow's die with its ring margin is 17,191 um²
   * - DAC, bias, kick, comparator, R1, logic power
     - about 18,000
     - 1
     - estimate: twice the gate area of their devices (6,600 um²), twice
       the rhigh area (2,150 um²) and the MIM capacitors (440 um²)
   * - Whole IP
     - about 45,000
     - 
     - estimate: the rows above and 10 % for wiring between blocks

The whole IP is thus about 0.045 mm², an estimate until every block is
drawn.

.. figure:: vdta.png

   VDTA layout (Magic, layout/vdta.tcl).

.. figure:: cap_c1.png

   C1 layout (layout/cap_c1.tcl).

.. figure:: cap_c2.png

   C2 layout (layout/cap_c2.tcl).

13. Logic timing
================

The logic goes through the kit's stock OpenROAD flow (ORFS, platform
ihp-sg13g2) by ``scripts/flow.tcl``, with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners and a 5 % on-chip-variation derate. The
following table gives the routed result from the run named in section 4.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 3.352
     - 4.304
   * - Hold slack (ns)
     - 0.300
     - 0.126

Detailed routing left no violation. The worst setup path is the 5 ns bound
that the constraints put on EN and RDY into the reset pins, and the
register-to-register setup slack is about 497 ns at 2 MHz. OpenSTA breaks
the loop from the DONE register through the clock gate's enable back to its
own clock at a cell arc, so the DONE-to-gate path is not timed. The gate is
an OR that CLK holds high while DONE changes just after a CLK rise, so the
path cannot glitch the clock.
