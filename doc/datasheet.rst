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
- 0.69 uA from VDD at 1.2 V after calibration (tt), 6.7 nA disabled, and
  the 50 nA reference current in every state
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
       level powers the IP down and resets the logic. EN must rise after
       VDD is within 1.08 to 1.32 V. If EN is held high through a slower
       supply ramp, BRDY can release the logic before the oscillator runs,
       and the calibration can end with FAIL at code 32 (a 1 ms ramp at
       ff_hot does, whole circuit with the core extracted; no bench of
       the project runs this case)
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

The figures of this section and of sections 5, 6 and 7 come from the run
of ``make ci`` on commit 79e933f on this project's 8-core machine, whose
``signoff run signoff/neeso.toml`` ended SIGNOFF PASS; section 13 comes from
the CI run of commit 1b91cdf, since when the logic has not changed. Sections
8 to 12 come from the make targets that each names.

The table below holds every row of the specification with its limit, its
value at each corner and its margin, the distance of the worst value from
the nearer limit in the row's unit (negative where a stretch row is missed).
Rows with samples give the least and greatest of their mismatch samples at
tt. The source column says what was simulated. "Core extracted" means the
VDTA, DAC, comparator, kick, R1, C1 and C2 drawn and extracted, with the
bias block and the logic's power cell simulated from their schematics and
wire-load estimates between blocks. In the whole-circuit decks the logic runs in
Icarus through ngspice's d_cosim. The corners are tt (tt, 1.2 V, 27 C),
ss_cold (ss, wcs passives, 1.08 V, 0 C) and ff_hot (ff, bcs passives,
1.32 V, 70 C).

.. include:: results.rst

restart_start, growth, power_up_freq and power_up_time are the project's own
rows of design review findings DR-6, DR-13 and DR-7; power_up_freq and
power_up_time are taken with VDD and EN ramped together in 10 us.
thd_stretch and supply_stretch are stretch rows, which are printed and gate
nothing. The supply row is taken at code 63, which draws the most DAC
current and so bounds every part. The growth row gives its codes 0 and 63
at each corner as a range.

5. Supply current
=================

The following table gives the current from VDD and the current into the
IREF pin at tt in each state, from the run named in section 4. The IP draws
IREF in every state: while EN is low the DAC's clamp sinks the whole 50 nA
of the bench's source, and while it runs the IREF diode takes what the
source's 100 Mohm leaves.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - State
     - VDD
     - IREF
     - Made of, and where it is measured
   * - Disabled (EN low, CLK running)
     - 6.71 nA
     - 50.0 nA
     - analog 5.78 nA and logic 0.93 nA with its rail switched off (supply
       bench)
   * - Calibrating
     - 3.55 uA
     - 48.0 nA
     - analog 0.751 uA averaged from the comparator's enable to DONE in the
       calibration bench, and logic 2.80 uA over the last clock cycles of the
       search in the supply bench's transistor-level logic run (200 ps clock
       edges, oscillator input at 1 MHz)
   * - Calibrated, at the code found (17)
     - 0.687 uA
     - 48.0 nA
     - core 0.642 uA over 16 cycles from 100 us after DONE (calibration
       bench) and logic 0.045 uA with CLK running into the closed clock
       gate (supply bench)
   * - Calibrated, at code 63
     - 1.064 uA
     - 48.0 nA
     - the bound for any part, row supply (core 1.019 uA, supply bench)

The analog current during the search is 0.697 uA at ss_cold and 1.107 uA at
ff_hot, and after DONE 0.687 uA at ss_cold (code 38) and 0.904 uA at ff_hot
(code 4) (calibration bench). A calibration of about 1.2 ms therefore draws
about 4 nC from VDD at tt, four fifths of it in the logic's clocked
registers.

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
     - +0.86 %
     - -0.16 %
     - -0.48 %
     - -0.67 %
     - -0.81 %
     - 0.86 %
   * - ss_cold
     - +1.21 %
     - +0.08 %
     - -0.46 %
     - -0.86 %
     - -1.18 %
     - 1.21 %
   * - ff_hot
     - +0.89 %
     - -0.49 %
     - -0.69 %
     - -0.75 %
     - -0.77 %
     - 0.89 %

A slip that swaps DAC bits 4 and 5 in the schematic and the drawn cell
(the planted fault dac_bits_swapped) makes the model row fail, which
signoff's faults check shows in every CI run.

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
     - 49.833
     - 17
     - 1.180
     - 112.2
     - 2.84
   * - ss_cold
     - 49.670
     - 38
     - 1.277
     - 87.7
     - 2.05
   * - ff_hot
     - 49.883
     - 4
     - 1.088
     - 160.6
     - 4.35

Mismatch is covered by the trim bench: for each of 20 fixed-seed samples
at tt, the sample's DAC units in place and one run at code 32 on
transistors set the model, the logic (rtl/neeso_cal.sv) searches against
that model in Icarus, and the sample is run on transistors at the code it
picks. The DAC is read in place through a 0 V source between its output
and gm1's tail, because the extracted DAC's devices cannot be named. The
codes were 15 to 22 and the frequency errors -1.17 % to +0.30 % (row
cal_mismatch, limit ±3 %). The startup bench's 20 samples at code 32
started within 93.0 us with 98.6 to 124.6 mV. Section 14 gives the
amplitude and THD with 40 samples at the extreme corners.

.. figure:: calibration_tt.png

   V1 and the DAC code against time during the calibration at tt, whole
   circuit with the core extracted. From the calibration bench's tt run in the run named in section 4.

8. Untrimmed spread
===================

Sections 8 to 10 come from runs of commit 6630925, before the bias core
and the VDTA's X-tail reference were resized for the amplitude's mismatch
(design note 6.1) and before the DAC, comparator, kick and R1 were drawn.
They were not rerun on the present design.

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
recalibrate after a temperature change of more than about 13 K. That
figure is design review finding DR-19's: at the -631 ppm/K above, a part
that the search leaves 1.2 % from 50 kHz reaches the edge of 49 to 51 kHz
after about 13 K. It is not a bound: the finding gives the search's widest
error at ff as about 1.4 %, which leaves (2.0 - 1.4) / 0.063, about 9.5 K.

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
into gm1's tail, every unit a device of its own in one common-centroid
array. The following table gives its transfer at each corner from an
operating point at every code on the DAC's extracted layout
(``make dac_linearity``, doc/dac_linearity.rst).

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
     - 196.95
     - 716.09
     - 8.240
     - +0.007
     - -0.055
     - yes
   * - ss_cold
     - 188.59
     - 683.63
     - 7.858
     - -0.007
     - -0.011
     - yes
   * - ff_hot
     - 204.09
     - 746.25
     - 8.606
     - +0.027
     - -0.165
     - yes

The currents are about 4 % above those of the schematic with m= units
(188.24 to 684.73 nA at tt), because the simulator's 100 Gohm shunt on
every node draws about 10 pA from each of the hundred devices on the pbias
line (design note 6.2). The calibration takes such an offset out.

12. Layout and area
===================

The following table gives the area of each drawn cell (bounding box of the
GDS that ``make layout`` writes from commit 79e933f), of the routed logic
(``scripts/flow.tcl`` in the CI run of commit 1b91cdf; the logic has not
changed since) and an estimate of the blocks not yet drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 18 10 42

   * - Block
     - Area (um²)
     - Count
     - Source
   * - vdta
     - 4,979
     - 2
     - drawn, 132.06 × 37.70 um
   * - dac
     - 16,591
     - 1
     - drawn, 177.50 × 93.47 um
   * - comparator
     - 1,681
     - 1
     - drawn, 37.84 × 44.41 um
   * - kick
     - 146
     - 1
     - drawn, 14.60 × 10.00 um
   * - r1
     - 858
     - 1
     - drawn, 64.43 × 13.32 um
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
   * - bias, logic power
     - about 10,000
     - 1
     - estimate: twice the gate area of the bias devices (1,860 um²), twice
       the rhigh area (3,880 um²), the cap_cmim timers (394 um²), the Cv and
       REF capacitors drawn as MOS gates (3,900 um²); the power cell's few
       standard cells are in the rounding
   * - Whole IP
     - about 58,000
     - 
     - estimate: the rows above and 10 % for wiring between blocks

The drawn cells take 33,741 um². The whole IP is about 0.058 mm², an
estimate until the bias and the logic's power cell are drawn and the IP is
assembled.

.. figure:: vdta.png

   VDTA layout (layout/vdta.tcl), drawn by KLayout from the GDS.

.. figure:: dac.png

   DAC layout (layout/dac.tcl): the unit array in its dummy ring, the
   switches and inverters below it and the NMOS reference stack at the
   bottom.

.. figure:: comparator.png

   Comparator layout (layout/comparator.tcl): load units at the top, the
   ABBA input pair below them, the buffers and switches at the bottom.

.. figure:: kick.png

   Kick layout (layout/kick.tcl).

.. figure:: r1.png

   R1 layout (layout/r1.tcl): nine segments in series between two dummies.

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

14. Amplitude and THD with mismatch
===================================

The startup bench runs 40 fixed-seed mismatch samples at ss_cold and
ff_hot, at codes 0 and 63, with the drawn cells extracted (``make
mismatch``, doc/mismatch.rst, run on commit 5ccdddb with the startup deck's
former 20 ns step). The following table gives the amplitude's and the THD's
three-sigma figures, each over the last 8 settled cycles.

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 16 16 16 16

   * - Corner
     - Code
     - Samples
     - V1 mean ± sigma (mV)
     - V1 mean ± 3 sigma (mV)
     - THD mean (%)
     - THD mean + 3 sigma (%)
   * - ss_cold
     - 0
     - 40
     - 91.8 ± 7.1
     - 70.6 to 113.0
     - 2.69
     - 3.61
   * - ss_cold
     - 63
     - 39
     - 85.5 ± 6.8
     - 65.1 to 105.8
     - 1.83
     - 2.44
   * - ff_hot
     - 0
     - 40
     - 161.8 ± 6.8
     - 141.4 to 182.3
     - 4.68
     - 5.62
   * - ff_hot
     - 63
     - 39
     - 160.5 ± 6.5
     - 140.8 to 180.1
     - 3.23
     - 3.72

The amplitude's three-sigma range holds 60 to 200 mV everywhere. The THD's
mean plus three sigma at ff_hot, code 0, is 5.62 %, and 6 of its 40
samples exceed 5 %; the limiting amplitude cannot be centred for both
extreme corners in this mode (design note 6.12), and the amplitude
calibration mode is planned for it. Two of the 164 runs stopped with a
too-small time step and are listed in doc/mismatch.rst.

15. Corner crossings
====================

Each block's shortest bench runs once at six crossings of process, supply,
temperature and passives outside the three locked corners, and the whole
calibration bench at sf and at fs, both at 1.08 V and 0 C, where REF, the
comparator's common mode, is lowest and highest (``make crossings``,
doc/crossings.rst, run on commit 79e933f). The core's tuning range covers
49 to 51 kHz at every crossing with at least 3.4 % of room (ss at 0 C with
bcs passives), and the following table gives the two calibrations, whole
circuit with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Crossing
     - f (kHz)
     - EN to DONE (ms)
     - V1 (mV peak)
     - THD (%)
   * - sf, 1.08 V, 0 C
     - 49.96
     - 1.189
     - 93.9
     - 2.50
   * - fs, 1.08 V, 0 C
     - 50.15
     - 1.199
     - 95.0
     - 2.51

The comparator's block bench takes its common mode from the bias block's
REF at each crossing; every crossing printed its figures.

