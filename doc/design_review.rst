=====================
NEESO design review
=====================

1. Findings and their coverage
==============================

The plan was reviewed once before any circuit was drawn (NEESO design review,
findings DR-1 to DR-9), the first whole circuit once more before its core
was drawn (findings DR-10 to DR-17), and the built specification with the
plans for every drawn block, amplitude calibration and frequency tracking
once more (findings DR-18 to DR-32; DR-29 to DR-32 concern tracking and
are not listed until that mode is built). Each finding is listed below with the case that
failed, its severity, the fix that the circuit or logic now carries and the
test or run that covers it. A covering run marked *plain print* prints its
figure in the bench log without a specification row behind it. Where the
named covering run is not built yet, the entry says so and the item stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-1
     - The running frequency is set by the limited Gs, so with the first
       plan code 63 reached only about 43 kHz at ss_cold.
     - serious
     - Budgets use w² = gm1·DF1·N/(C_A·C_B); the loop was resized (design
       notes 1.3 and 1.5).
     - Calibration bench at every corner (rows cal_freq, cal_freq_typical);
       model bench fixed-code runs at codes 0 and 63 at every corner
       (plain print of freq_khz_code0 and freq_khz_code63).
   * - DR-2
     - D = 2 and E = 1.4 gave over 200 mV at V1.
     - serious
     - X pairs with D about 1.1 and E about 1.2 (design note 1.3).
     - calibration.amp_mv at every corner (row amplitude); startup.amp_mv
       at tt and in 20 mismatch samples (row start_mismatch).
   * - DR-3
     - A square-root law anchored at code 32 misses the model row by 3.9 %
       at ff_hot, code 0.
     - serious
     - The model carries gm1's describing function at the V2 amplitude,
       with gm1 in moderate inversion, and is fitted at codes 0 and 63 only
       (design note 5.1).
     - Model bench at every corner, row model_agreement: the real-number
       model in Icarus against the extracted core at codes 0, 16, 32, 48
       and 63. Planted fault dac_bits_swapped (DAC bits 4 and 5 swapped in
       the schematic), which the row catches.
   * - DR-4
     - R1's signal current rippled VCM, which was every transconductor's
       reference.
     - serious
     - REF, a quiet rhigh/C tap of VCM, feeds the VDTAs and the comparator;
       R1 alone returns to VCM.
     - Startup bench at every corner, at code 32: *plain print* of the VCM
       and REF ripple at the oscillation frequency and of the growth rate.
       Codes 0 and 63 start in the model bench's fixed-code runs, which do
       not print the ripple.
   * - DR-5
     - VCM charged too slowly and the watchdog set FAIL.
     - serious
     - A start-up boost charges VCM and REF until the boost timer ends.
     - Startup bench from VCM = 0 at every corner (row bias_start), and
       *plain print* of EN to the first comparator edge; calibration bench
       prints the FAIL output at the end of each run.
   * - DR-6
     - The kick was spent before the loop had gain.
     - serious
     - The kick fires when BRDY rises and charges while BRDY is low.
     - Startup bench at every corner (row osc_start); restart bench at
       every corner, EN pulsed low for 20 us after a settled run (own row
       restart_start, 500 us at most, and a *plain print* of the amplitude
       and frequency before and after the pulse).
   * - DR-7
     - EN was the logic's only reset, so DONE could power up high.
     - serious
     - Asynchronous reset while EN or BRDY is low, released through two
       flip-flops on the gated clock.
     - Logic bench (row logic_bench): the power_up case, EN high from time
       zero with every register unknown and RDY rising later, ending in a
       correct calibration; its reset test (row logic_reset, units with EN
       high from time zero); power_up bench at every corner, the
       calibration deck with VDD ramping from 0 V in 10 us under EN high
       (own rows power_up_freq and power_up_time, with the calibration
       limits).
   * - DR-7, slow ramp
     - EN high through a 1 ms ramp, core extracted: BRDY releases the
       logic before the oscillator runs; FAIL at ff_hot.
     - moderate
     - Datasheet section 2: EN rises once VDD is in range.
     - No bench runs it.
   * - DR-8
     - The stopped logic draws more than 50 nA, because the closed clock
       gate still toggles its latch.
     - margin
     - Budget of 70 nA; the ungated CLK reaches only the clock gate,
       which is an OR gate that switches no node while closed (design note
       4.15).
     - Supply bench at tt: *plain print* of the logic's leakage and clocked
       current apart, and row supply on their sum with the analog current.
   * - DR-9
     - The seventh count at code 63 asked for code 64.
     - minor
     - The seventh count is skipped at code 63.
     - Logic bench (row logic_bench): the cases that end at code 63
       (code_63_at_*, beyond_code_63 and far_beyond_code_63) must take 52
       oscillator edges instead of 58 and never wrap.
   * - DR-10
     - The clock gate opened whenever DONE was low, so with EN low and CLK
       running every flip-flop took the clock (about 3 uA).
     - serious
     - The gate's enable is the released reset and not DONE, so it is
       closed while EN or BRDY is low. While EN is low the logic's rail is
       switched off and its outputs are held low (design note 4.15).
     - Logic bench (row logic_bench) and its reset test, which count gated
       clock edges after DONE and while EN or BRDY is low as failures; supply bench at tt,
       *plain print* of the disabled current with CLK running
       (idd_disabled_na) and its parts.
   * - DR-11
     - The amplitude window had no room for mismatch at ss_cold and
       ff_hot at the extreme codes.
     - serious
     - Stacked IBX mirror, X pairs in weak inversion, stacked input-stage
       load, larger bias-core mirror (design note 4.5).
     - ``make mismatch``: the startup bench with 20 seeds at ss_cold and
       ff_hot, codes 0 and 63, with the drawn cells extracted, results in
       doc/mismatch.rst; rows amplitude and start_mismatch.
   * - DR-12
     - Mismatch transients at ff_hot stopped with "Timestep too small".
     - serious
     - A Newton solve at a comparator decision failed under Gear
       integration in a few runs in 80, and ngspice could not recover.
       Every configuration now uses trapezoidal integration with reltol
       5e-5 (design note 4.13). Two circuit changes made on the way stay:
       the ready timer's cut-off switch at the top of its stack, and one
       net for the bias cell's IREF and NBIAS pins without the rhigh that
       joined them. trtol=1 (design note 4.6), EN driven straight and 1 pF
       on the reference source (design note 4.10) stay as well.
     - The ss_cold and ff_hot runs of ``make mismatch`` (doc/mismatch.rst
       lists every run that stopped); the restart bench at ff_hot; the 20
       tt samples of the startup and trim benches in the CI run, whose
       every run must finish for rows start_mismatch and cal_mismatch.
   * - DR-13
     - Start-up was shown only from the large enable transient.
     - serious
     - Growth bench: the loop at its quiescent point with the bias settled,
       disturbed by a 0.4 mV step through 10 kohm and 10 fF.
     - Own row growth (at least 1 per ms at codes 0 and 63, every corner).
   * - DR-14
     - The supply figure was taken at a copied code, and the DAC current
       was drawn three times.
     - margin
     - PMOS DAC sourcing the tail (design note 4.1); the supply bench
       measures at code 63.
     - Supply bench at tt: row supply on idd_ua at code 63, *plain print*
       of the current at the code that its own calibration run finds.
   * - DR-15
     - VCM doubles the process skew at sf and fs.
     - margin
     - The crossings include sf and fs.
     - ``make crossings``, results in doc/crossings.rst: each block's
       shortest bench at six crossings, and the tuning range at codes 0
       and 63 with the drawn cells extracted and its room for the mismatch
       spread.
   * - DR-16
     - V2 and VDTA2's tail floated while EN was low.
     - minor
     - V2 held at REF until BRDY, VDTA2's tail at VDD, rshunt for the
       EN-low operating point at ss_cold (design note 4.3).
     - No transient-fallback note in the CI run.
   * - DR-17
     - DAC switches leaked about 0.7 nA each at ff_hot.
     - minor
     - 1 um PMOS switches, 0.06 nA each (design note 4.2).
     - Model bench DAC sweep at ff_hot, *plain print* dac_inl_lsb.
   * - DR-18
     - The amplitude's mismatch sigma (12.8 mV at ss_cold, code 63;
       12.9 mV at ff_hot, code 0) left no three-sigma room in 60 to 200 mV,
       and the THD at ff_hot reached about 5.3 % at three sigma.
     - serious
     - The constant-gm core's NMOS bottoms four times larger, the VDTA's
       X-tail reference 2u/10u, I0 set to 18.7 nA to balance the room at
       both ends (design note 6.1). The amplitude calibration mode, which
       centres the amplitude further, is not built yet.
     - ``make mismatch``: 40 samples at ss_cold and ff_hot, codes 0 and 63,
       on the extracted core, with three-sigma columns for the amplitude
       and the THD (doc/mismatch.rst); rows amplitude and start_mismatch in
       CI. The amplitude's three sigma holds 60 to 200 mV; the THD's mean
       plus three sigma at ff_hot, code 0, is 5.62 % and stands in
       signoff/pending (design note 6.12).
   * - DR-19
     - The held code lets the frequency leave 49 to 51 kHz after a warming
       of about 13 K at ff.
     - serious
     - Frequency tracking, a later part of the plan; not built yet.
     - Not covered yet; the finding stands in signoff/pending.
   * - DR-20
     - The reference current was sunk while disabled and left out of every
       supply figure.
     - moderate
     - Every supply state states the IREF current beside the VDD current;
       the pin is not cut while disabled (the DAC's clamp still takes it).
     - Supply bench at tt: *plain print* of iref_code63_na,
       iref_calibrating_na, iref_calibrated_na and iref_disabled_na beside
       the VDD figures.
   * - DR-21
     - The comparator was characterised at 0.5 V, a common mode that the
       core never gives it (REF is 0.33 to 0.48 V).
     - minor
     - The comparator's block bench takes REF from the bias block at each
       corner; the whole calibration runs at sf and at fs, both at 1.08 V
       and 0 C.
     - ``make crossings``: the comparator bench at six crossings and the
       two calibrations as rows of its table (doc/crossings.rst).
   * - DR-22 to DR-25, DR-27
     - Findings on the amplitude calibration mode (trim range, amplitude
       comparator, REF disturbance, time to DONE, new outputs while
       disabled).
     - serious to minor
     - The mode is a later part of the plan and is not built yet.
     - Not covered yet; the mode's configuration will carry them.
   * - DR-26
     - CI took 194 CPU-minutes and 28 min 52 s before the new drawn-cell
       configurations, too much for a 2-core machine.
     - serious
     - Benches sized to their rows (startup 900 to 600 us, restart 1300
       to 900 us, fixed-code decks 0.8 to 0.6 ms), step caps raised where
       every CI run still finished (design note 6.9), the supply bench's
       duplicate calibration removed, long sweeps kept as make targets.
     - CI's wall time and CPU-minutes on a fresh clone, stated in the
       README; ``.ci/run`` prints the CPU time of the whole job. Not met:
       40 min 50 s and 252.6 CPU-minutes on commit 4a85b8e, listed in
       signoff/pending (design note 6.13).
   * - DR-28
     - A drawn logic power cell would have no bench that holds it, because
       the oscillation bench has no logic.
     - minor
     - logic_power stays schematic until the whole IP is assembled.
     - Not applicable; the cell is listed as not drawn in signoff/pending.

2. Planted faults
=================

Each fault below is a patch that signoff's faults check applies to a copy of
the project. Its first lines say that it is a deliberate test bug, and the
named row must fail on the copy.

.. list-table::
   :header-rows: 1
   :widths: 18 42 20 20

   * - Fault
     - Slip
     - Patch
     - Caught by
   * - r1_sheet_resistance
     - R1's segments sized from a sheet resistance of 3 kohm/sq, alike in
       the schematic and the drawn cell, so E falls to about 0.57 and the
       oscillator cannot start.
     - tests/faults/r1_sheet_resistance.patch
     - spec:osc_start
   * - vdta_crossed_drains
     - A crossed drain pair in the VDTA's common-centroid input pair.
     - tests/faults/vdta_crossed_drains.patch
     - lvs (vdta configuration)
   * - dac_bits_swapped
     - The switches of DAC bits 4 and 5 take each other's gate, alike in
       the schematic and the drawn cell, so codes 16 to 47 leave the DAC's
       straight line.
     - tests/faults/dac_bits_swapped.patch
     - spec:model_agreement
   * - inverted_decision
     - The search keeps the trial bit when the oscillator is fast.
     - tests/faults/inverted_decision.patch
     - spec:logic_bench
