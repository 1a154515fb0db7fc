=====================
NEESO design notes
=====================

Each entry is a design failure met while the circuit was built: what failed,
its cause and its fix. Figures come from the block decks named in each entry
(schematic, with the bench bias of ``benches/blocks/core_code.sp`` unless
stated otherwise).

1. Oscillator
=============

1.1 Input-pair output resistance loaded V1
------------------------------------------

*Failed.* With a 4u/2u NMOS input pair the net negative conductance at V1
fell from 0.40 uS to 0.23 uS between code 0 and code 63, and the amplitude
at tt fell from 108 mV to 56 mV over the code range.

*Cause.* The Z output of a five-transistor stage has twice the drain
conductance of the output device, because the fixed tail returns any change
of the output branch through the mirror. A 2 um channel gave about 9 Mohm at
95 nA, against R1 of 1.4 Mohm.

*Fix.* Input pair 8u/8u. The later move to PMOS pairs (1.2) kept the long
channel.

1.2 NMOS pairs left saturation at ff_hot
----------------------------------------

*Failed.* At ff_hot the oscillator did not start with the NMOS VDTA, and at
tt the second harmonic dominated the distortion.

*Cause.* Every pair in a VDTA has a gate and a drain on the signal nodes, so
its drain-source voltage is VGS minus up to 110 mV of signal. An lv NMOS at
20 nA has VGS = 135 mV at tt and 56 mV at ff_hot (2u/2u), and even a 0.15u/10u
device reaches only 146 mV at ff_hot.

*Fix.* All three pairs are PMOS with NMOS mirror loads. A 1u/8u PMOS at 20 nA
has VSG = 0.36 V at tt, 0.43 V at ss_cold and 0.28 V at ff_hot. VCM and REF
move from 0.5 V to 0.4 V so that the PMOS tails keep 0.15 V at ss_cold and
1.08 V. VDTA2's unused input pair and tail are tied to VDD instead of VSS.
The DAC current reaches the PMOS tail through a 1:2 PMOS mirror in the VDTA.

1.3 X pairs in moderate inversion gave 200 mV
---------------------------------------------

*Failed.* With 2u/8u PMOS X pairs and D = 1.5 the amplitude at V1 was 170 to
210 mV, and V2 grew with it, so gm1 compressed and the tuning span shrank.

*Cause.* The PMOS pairs run at an inversion coefficient of 0.3 to 0.7, where
the linear range is wider than the weak-inversion value that set D = 1.5.
The X describing function was still 0.82 at 150 mV.

*Fix.* X pairs 1u/10u with Rd = 0.3 Mohm (D about 1.1) and 13.7 nA split
tails. The describing function is 0.87 at 100 mV, and the amplitude is 86 to
107 mV at tt and the corner extremes.

1.4 Second harmonic from systematic offsets
-------------------------------------------

*Failed.* THD at ff_hot and code 0 was 5.0 to 5.5 percent, mostly second
harmonic.

*Cause.* The five-transistor mirrors had their diodes at 0.15 V and their
outputs at 0.4 V. The resulting systematic currents left V2 12 mV off REF,
and gm1's pair, driven with 70 mV about that offset, made a second harmonic.
Moving VCM by 12 mV in a bench run moved THD from 5.5 to 3.6 percent, which
confirmed the cause.

*Fix.* Stacked 0.3u/10u NMOS loads in the X pairs and 1u/10u loads in the
input stage put each diode near the output voltage. V2 now sits within 5 mV
of REF and THD is 1.3 percent at ff_hot, code 0.

1.5 Compressed tuning span
--------------------------

*Failed.* f(63)/f(0) was 1.52 at tt against a corner spread of 1.46 (ff_hot
over ss_cold at one code), so ff_hot could not reach 50 kHz at code 0.

*Cause.* V2 is largest at low codes, where gm1's describing function is
lowest, so the frequency moves less than the square root of the tail current.

*Fix.* The DAC base falls from 0.55 to 0.44 of the nominal current (24 units
of 3.85 nA, then 63 units), C1 falls to 0.5 pF so that the fixed 2 pF load
dominates C_A and its spread, and C2 rises to 7.8 pF, which halves V2 against
V1. At the corner extremes f(63) at ss_cold is 53.6 kHz and f(0) at ff_hot
48.9 kHz before the last C2 step.

1.6 Tuning range missed ss_cold with the bias block
---------------------------------------------------

*Failed.* With the bias block in place of bench bias, code 63 at ss_cold ran
at 50.5 kHz with 55 mV at V1, so ss_cold could not calibrate with margin and
its amplitude fell below 60 mV. At tt, code 0 ran at 34.0 kHz against 38.4 kHz
with bench bias (model bench and benches/blocks/core_code.sp, schematic).

*Cause.* R1 returns to VCM, whose decoupling (about 19 pF) is not an AC
ground at 50 kHz. With R1 returned to an ideal 0.4 V the same core ran at
37.6 kHz (a scratch copy of the model bench's deck, not kept), so the
finite VCM impedance lowers the running frequency by about 10 percent and
the amplitude at high codes, where gm1's output conductance already takes
part of the negative conductance.

*Fix.* C2 falls from 7.8 pF to 6.25 pF and R1 rises from 1.46 Mohm to
1.52 Mohm (E about 1.25). Two variants of the model bench bracketed the
choice: C2 6.5 pF with the old R1 gave 67 mV at ss_cold, code 48, and 158 mV
at ff_hot, code 6; C2 6.0 pF with R1 8 percent longer gave 90 mV and 186 mV.
The chosen sizes sit between them.

2. DAC
======

2.1 Reference diode out of saturation at ff_hot
-----------------------------------------------

*Failed.* The DAC gave 285 nA at code 27 at ff_hot where 190 nA was meant.

*Cause.* A 1u/8u unit at 3.1 nA is so weakly inverted that the IREF diode
ran at VGS = 45 mV at ff_hot, below the 4 UT needed for saturation, while the
output units sat at 0.3 V.

*Fix.* Each unit is three 0.3u/10u devices in series, and so is the IREF
diode in bias. VGS is 0.19 V at tt and 0.107 V at ff_hot, and code 27 gives
190 to 202 nA over the corners.

2.2 DAC drew 370 nA with EN low
-------------------------------

*Failed.* With EN low the core drew 368 nA at tt, and V1 sat at 0.39 V.

*Cause.* EN switched only the DAC base. The logic holds code 32 while EN is
low, and the external 50 nA kept NBIAS up, so bit 5 fed 125 nA into the 1:2
tail mirror of VDTA1.

*Fix.* An NMOS clamp pulls NBIAS to VSS while EN is low, which also takes the
external current off the IREF diode. The core draws 3 nA with EN low at tt.
Both figures come from a one-off schematic deck of the core with EN held low
and code 32 from sources, which is not kept in the repository.

3. Whole circuit
================

3.1 Transient stopped at comparator edges
-----------------------------------------

*Failed.* The startup deck stopped with "Timestep too small" (trouble at EN,
IREF or a bias node) in the tt run and in 19 of 20 mismatch samples, at 40
to 840 us. Without the comparator every run finished.

*Cause.* A fast edge in the comparator, or the BRDY edge it loads, made one
Newton solve fail at a step of up to 0.5 us. The PSP and r3_cmc models are
loaded through OSDI, which starts each retry from the failed iterate rather
than from a predicted point (ngspice src/osdi/osdiload.c reads CKTrhsOld
directly), so no smaller step recovered. Hysteresis, the current-starved
buffers, the bias line of the comparator, abstol, trtol, rshunt, itl4 and KLU
were each changed alone on four failing samples, and none cured all of them.

*Fix.* The whole-circuit decks limit the step to 20 ns, so the first solve at
every edge converges. All four failing samples and tt then finish; 100 ns
still failed one sample. These trials were copies of the startup bench's
signoff decks (schematic), run outside CI and not kept.

3.2 Core current above its budget
---------------------------------

*Failed.* The core draws 0.88 uA after DONE at tt and code 23 (supply bench's
analog deck, schematic), against 0.56 uA budgeted for the VDTAs and bias, so
the 0.8 uA stretch limit is missed. The 1.5 uA limit is met.

*Cause.* The DAC current reaches gm1's PMOS tail through the 1:2 mirror of
design note 1.2, so VDD supplies the DAC current once in the mirror diode
and twice in the tail: about 0.55 uA at code 23. The budget counted the gm1
tail alone.

*Fix.* Not made yet. Scaling the DAC units down with a larger mirror ratio,
or folding the DAC current straight into the tail, would save up to a third
of the core current. The stretch miss stands in the pending list.

3.3 Transistor-level logic stopped at 2 ns clock edges
------------------------------------------------------

*Failed.* The supply bench's run of the synthesised logic on the kit's
transistor cells stopped with "Timestep too small" between 2 and 17 us, with
every node at NaN in the debug output. The clock gate with three flip-flops
alone failed within 40 to 200 clock cycles.

*Cause.* A slow (2 ns) clock edge on the open clock gate drives the kit's PSP
103.6 model to a point where it returns NaN, and ngspice retries from that
iterate. Gear, trap, KLU, itl4, rshunt, trtol, maxord and tighter reltol did
not help; edges of 100 to 300 ps ran 1000 cycles clean.

These trials were scratch decks of the logic netlist (schematic), not kept.

*Fix.* The bench gives CLK 200 ps edges while the search is driven to DONE
and switches to the specified 2 ns edges two cycles before the clocked
window, so both current windows are measured on specified edges. The supply
current of the logic is integrated on a capacitor, because the average of the
sampled current read 2.6 percent low.

3.4 Calibration run of 40 minutes
---------------------------------

*Failed.* The calibration bench at tt had run 27 minutes when it was stopped,
and 200 us of it took 224 s, so the 2.5 ms run would have taken about 40
minutes, over the bench's limit of 30.

*Cause.* CLK entered the co-simulated logic through a transistor buffer of
the kit, whose fast internal edges at every clock edge set the time step.
In 100 us runs of the calibration deck (schematic, not kept) the clock with
the buffer took 101 s, the clock alone 31 s and no clock 15 s.

*Fix.* CLK reaches only the clock gate, so its load in top/neeso_logic.spice
is the gate's CLK pin capacitance from the kit's typical Liberty (4.9 fF). The
bench now takes about 15 minutes a corner.

3.5 Start-up bench crashed without oscillation
----------------------------------------------

*Failed.* With the planted R1 fault the startup bench's post script stopped
with an error at ff_hot instead of printing figures, so signoff's faults
check saw a crash, which is no catch.

*Cause.* The script measured the last 16 cycles before it checked that V1
oscillated at all; a flat V1 with microvolt ripple passed a crossing count.

*Fix.* When V1 swings under 60 mV in the last 150 us, the script prints the
end of the run as a lower bound of t_start_us, with the residual amplitude.
The CI run then caught the fault at all three corners.

4. Repairs after the whole-circuit review
=========================================

The entries below belong to the review of the first whole circuit (NEESO
design review, findings DR-10 to DR-17). Figures come from ``signoff sim``
runs of the named bench at the named corner, with scratch copies of the cells
where an entry says so. Entries 4.1 to 4.6 ran on the schematic unless they
say that the drawn cells were extracted; from 4.7 on, every whole-circuit
figure is with the VDTA, C1 and C2 drawn and extracted, as the layout key of
signoff/neeso.toml sets, and the block-bench figures of 4.14 are from the
schematic.

4.1 Gm1 tail drew the DAC current three times
---------------------------------------------

*Failed.* The core drew 0.88 uA at tt and code 23, and about 1.35 uA at code
63 by the same arithmetic (design note 3.2).

*Cause.* The NMOS DAC sank its current from a PMOS diode in the VDTA, which a
1:2 mirror copied into the input pair's tail.

*Fix.* The DAC is now PMOS and sources its current straight into the input
pair's common source (the VDTA's TAIL pin). NBIAS reaches it through one NMOS
copy of four IREF units into a PMOS diode of two units, so each PMOS unit
carries 7.7 nA, the former tail current per code. The model bench's DAC sweep
gives 187 to 682 nA at tt (LSB 7.85 nA, INL 0.04 LSB), as before, while the
supply carries the tail current once. VDTA2's TAIL pin goes to VDD, which
turns its unused pair off and defines its common source.

4.2 DAC switches leaked at 70 C
-------------------------------

*Failed.* With the PMOS DAC and 0.3u/0.13u series switches the 31 to 32 step
at ff_hot was 10.3 nA against 7.5 nA for 0 to 1 (DNL +0.35 LSB, INL 0.24
LSB in the model bench's sweep).

*Cause.* An off switch sits at Vgs = 0 with about 0.5 V across it and leaked
0.54 nA, so each bit that turns off adds its leakage to the next step.

*Fix.* Switch length 1 um. The same sweep gives 8.3 nA for 31 to 32 and 8.0
nA for 0 to 1 (about 0.06 nA each). Lengths of 0.26 um and 0.5 um gave 8.8
and 8.5 nA, and two short switches in series 9.1 nA.

4.3 Operating point with EN low fell back to a transient
--------------------------------------------------------

*Failed.* Every whole-circuit deck starts with EN low, and its operating
point came only from ngspice's transient fallback.

*Cause.* V2 and VDTA2's common source had no DC path while the bias was off.
With both defined (4.1 and a V2 clamp in the kick block, which holds V2 at
REF while BRDY is low) the operating point converged at tt and ff_hot, but
still failed at ss_cold. A bisection in a scratch deck of the bias block
alone with 10 Gohm resistors on its internal nodes found no single floating
node: any one of several leakage-defined nodes (the boost follower drain,
the VCM sink's middle node) made it converge, and some pairs did not.

*Fix.* The whole-circuit configuration sets ``rshunt``, a resistor from every
node to ground, which stands for junction leakage that the models give as
almost zero at 0 C. 1 Tohm made the EN-low deck converge directly at ss_cold
on the schematic, but not at tt with the drawn VDTA; 100 Gohm
(``rshunt=1e11``) converges at all three corners with it. That adds 10 pA at
1 V against the smallest bias current of 4 nA (0.25 percent).

4.4 Growth bench could not settle its operating point
-----------------------------------------------------

*Failed.* The growth bench starts from the operating point with EN high. At
ss_cold BRDY came out low and VCM at 0.19 V, the state of a running boost.

*Cause.* The boost and ready timers are latches on 4 nA currents with no
unique DC state.

*Fix.* The bench places both timer nodes at VDD with ``.ic``, which only
chooses the run-out state of the timers. At every corner the quiescent V1
then moves by less than 0.5 uV before the step.

4.5 Amplitude window without room for mismatch
----------------------------------------------

*Failed.* With the PMOS DAC and larger X-tail devices the model bench gave 85
to 212 mV over the corners and codes (ss_cold at code 63 to ff_hot at code
0), a ratio of 2.5, with ff_hot over the 200 mV limit. Twenty mismatch
samples at tt (startup bench, code 32) spread from 97.7 to 167.5 mV.

*Cause.* Three parts. The X-tail reference copied IBX through a single long
NMOS diode that sits below 4 UT at ff_hot, and a DC sweep of the X stage
showed that it copied IBX 1.35 times at ss_cold and 1.60 times at ff_hot, so
Gs rose with temperature faster than R1 fell. The X pairs at 1u/10u run in
moderate inversion at ff_hot, which widens their linear range to 136 mV
against 86 mV at ss_cold. The input stage's Z output conductance at V1 rose
from 35 nS at code 0 to 87 nS at code 63 (ss_cold), about a tenth of 1/R1,
so the amplitude fell with code.

*Attempts and fix.* Heavy degeneration of the X pairs (D about 1.5, 1.6
Mohm) in a scratch copy gave 124 to 289 mV, because the degenerated pair's
linear range is wider still. Less degeneration (0.1 Mohm) or a shorter R1
moved the whole range without narrowing it. The cells now have the IBX
mirror stacked as two 0.5u/10u devices a side (gain 1.09 and 1.10 at the two
extremes), X pairs of 2u/5u in weak inversion, and a stacked input-stage load
that cuts the Z conductance by a fifth. The model bench then gave 83 to 153
mV (ratio 1.85) at every corner and code on the schematic.

The 20 tt samples still spread from 93.6 to 143.6 mV about 110.8 mV, and the
amplitude followed the constant-gm current sample by sample (18.4 to 24.5
nA). The bias core's NMOS mirror (1u/8u) set that spread, because its
mismatch moves I0 through the ln K term. A 4u/8u mirror halved the spread
but raised I0 at ff_hot by 16 percent (42.5 against 36.7 nA in a DC run of
the bias block), and the ff_hot amplitude with it to 187 mV. The mirror is
now 2u/8u under an 8u/2u self-cascode, with every sink that copies gate_n
scaled to match, which raises I0 at ff_hot by 3 percent only.

With the drawn VDTA and capacitors the model bench gives 90.9 mV (ss_cold,
code 63) to 163.3 mV (ff_hot, code 0), and 20 tt samples of the startup bench
spread from 102.2 to 138.4 mV about 116.5 mV (-12 to +19 percent). Applied
at the extremes that spread gives 80 and 194 mV. The drawn VDTA lowered the
frequency by about 3 percent, so C2 fell to 5.5 pF to centre the tuning
range: f(63) is 55.2 kHz at ss_cold and f(0) 44.7 kHz at ff_hot (extracted).

4.6 Transients stopped at the EN edge and after a restart
---------------------------------------------------------

*Failed.* With the drawn VDTA the startup and restart decks stopped with
"Timestep too small" at ss_cold (node en, 10.12 us, 0.12 us after the EN
edge) and the restart deck at ff_hot (node iref, 725 us, after the second
enable), although the step was already limited to 20 ns (design note 3.1).

*Cause.* The same as in design note 3.1. A Newton solve fails at one step
while the start-up injection and the boost switch, and the OSDI models retry
from the failed iterate. Which run fails moves with small changes (1 Tohm or
100 Gohm of rshunt, 1 kohm or 10 kohm of EN source resistance), so no
circuit node was at fault.

*Fix.* trtol=1 in the configurations' options, seven times stricter step
control than ngspice's default of 7, which is a tighter tolerance and not a
looser one. itl4=100, abstol, vntol, maxord=2 and KLU each failed at the
same point. With trtol=1 all four failing decks and the tt decks finish;
the tt startup deck took 196 s against 171 s.

4.7 Drawn VDTA
--------------

*Failed.* The first extracted VDTA gave 210 mV at ff_hot (oscillation bench
of the vdta configuration).

*Cause.* The dummies beside the matched devices had their sources and drains
on the signal nets (d1, d10, d21, pb), so each of those nets carried the
diffusion of its dummies as well. The wiring on the X-load diode nodes (d10
and d21, 32 and 26 fF) added the rest. Removing those two capacitors from a
copy of the ff_hot deck took 4.7 mV off.

*Fix.* Every dummy is its own island tied to VDD or VSS, and the load stacks
were flipped and their links moved, which brings d10 and d21 to about 18 fF.
The extracted cell then gives 152.1 mV at ff_hot, 4.5 mV above the schematic,
and lowers the frequency by about 3 percent at every corner.

4.8 Layout scripts
------------------

*Failed.* Magic exited with status 0 after an uncaught Tcl error in a batch
layout script, and Magic's generator clamps a cap_cmim to 30 um a side, which
would have drawn C2 smaller than its schematic.

*Fix.* The layout build catches every error and exits 1. The capacitor cells
are built without the generator's size check, and the script checks the
kit's MIM.g bound (75 um a side) itself.

*Note.* While the rule check (scripts/rules.tcl) was compared with the kit's
KLayout deck on random Metal1 shapes, the kit's deck passed two wide lines
0.19 um apart over a 1.75 um run, which M1.e forbids. The project's rule
check counts such pairs. The find is listed in signoff/pending, because the
kit's deck is not the project's to change.

4.9 Whole-circuit runs too slow for CI
--------------------------------------

*Failed.* With the drawn VDTA and trtol=1 the calibration bench took 24.5
min at tt (``signoff sim``, seven other runs on the machine), and CI runs it,
its supply-ramp variant and the supply bench's own calibration seven times in
all. The whole CI would not fit in 30 minutes on 8 cores.

*Cause.* A 0.4 ms copy of the tt deck, run with ngspice's ``rusage``, took
57,900 accepted time points, one every 6.9 ns on average, although the step
was capped at 20 ns. The clock source's pulse sets a breakpoint at each of its
four corners, and after every breakpoint ngspice cuts the step to a tenth of
the distance to the next one (0.2 ns beside a 2 ns edge) and grows it again.
A cap of 50 or 100 ns removed only a fifth of the points (45,300 and 44,000),
so the clock and not the cap set the step.

*Fix.* The clock source is a 2 MHz sine about VDD/2, which sets no
breakpoints. The logic sees the clock only through its input bridge at VDD/2,
so its shape does not reach the logic, but an edge now lands on the first
time point after the crossing, up to one 20 ns step late, where the pulse's
edges fell on breakpoints. That moves a count of 160 clocks by at most one,
the counting quantum that the search already allows for. The same 0.4 ms
copy then took 24,100 points (113 s against 215 s), and the whole tt
calibration 10.2 min. It ended at code 20 and 50.22 kHz against code 19 and
49.78 kHz with the pulse, the two codes on either side of 50 kHz that the
seventh count chooses between.

The calibration and power_up decks also pause when DONE rises and end 500
us later, as the supply bench's calibration deck already did, which holds the
post's window of 100 us and 17 cycles at 49 kHz. The ss_cold calibration then
took 6.0 min and gave the same figures as with the pulse clock and the full
2.5 ms (code 41, 49.81 kHz, 1.263 ms, 92.5 mV, 2.21 percent THD).

*Tried and not kept.* With trtol=1 the startup deck's step cap was raised
from 20 ns to 100 ns (20 tt mismatch samples, ``signoff sim`` with
``--samples 20``). Each run took about 100 s against 150 s, and the nominal
run gave the same figures (81.4 us, 116.5 mV), but samples 6 and 8 stopped
with "Timestep too small" (nodes en and iref), as in design note 3.1. The cap
stays at 20 ns.

4.10 Mismatch transients still stopped at ff_hot
------------------------------------------------

*Failed.* With trtol=1, ``make mismatch`` on the extracted core finished
every ss_cold run, but 4 of the 40 ff_hot samples stopped with "Timestep too
small" and "trouble with node en" (code 0 sample 18 at 35 us, code 63
samples 2, 7 and 9 at 389 to 609 us), each in a settled oscillation a few
microseconds before a comparator decision.

*Cause.* EN was driven through 1 kohm, so it was a solved node whose only
other loads are gate capacitances. Near a comparator edge the gate charge
that the OSDI models return for the devices on EN did not settle between
Newton iterations, and ngspice cut the step to nothing. The two failing
samples rerun from their own decks (``ngspice -b`` on copies of the signoff
run folders) stopped at the same times; with EN driven straight by its
source both ran to the end, and so did both with 1 pF added from EN to
ground, or with the step capped at 10 ns.

*Fix, first part.* Every bench drives EN straight from its source, as a
logic output of much lower impedance than the bias inverters' inputs would.
A 10 ns cap would have doubled every run. The supply-ramp bench drives EN
with the supply's own ramp.

*Failed again.* The next ``make mismatch`` run, with EN driven straight,
stopped in 3 ff_hot samples (code 0, samples 7, 8 and 9, at 63 to 815 us)
and 1 ss_cold sample (code 63, sample 20, at 94 us, just before BRDY), each
with "trouble with node iref". IREF was the other solved node fed from an
ideal source with no capacitance of its own: 50 nA from 100 Mohm.

*Fix, second part.* The reference current's source has 1 pF, its output
capacitance and the wiring to the pin, which a current brought in from
another block has in any case. The ss_cold sample and the three ff_hot
samples rerun from their own decks with that capacitor all ran to the end,
where without it each stopped at the same time as before. The capacitor
slows the IREF node at enable, so the enable-to-bias time of the startup
bench grows by the time 50 nA takes to charge it.

4.11 Disabled current of 81 nA
------------------------------

*Failed.* With the clock gate closed while EN is low (DR-10), the supply
bench at tt prints idd_disabled_na = 81.0 with CLK running, against the few
nA that the analog core alone draws (analog_disabled_na = 3.5). The figure
has no limit in the specification; DR-10 asked for a few nA.

*Cause.* The supply bench's transistor-level run of the synthesised logic
gives 43.7 nA of leakage with CLK stopped (logic_leakage_na) and 77.5 nA with
EN low and CLK running (logic_disabled_na). So about 34 nA is the 2 MHz clock
switching the clock gate's own input stage and latch, which runs whatever its
enable, and 44 nA is the leakage of the lv standard cells at 27 C.

*Fix.* Design note 4.15.

4.12 One mismatch sample fell back to a transient operating point
-----------------------------------------------------------------

*Failed.* In the CI run of commit c7fedf8 the startup bench's tt sample 13
reached its EN-low operating point only through ngspice's transient fallback,
after dynamic gmin, true gmin and source stepping each failed.

*Cause.* Newton's 100 iterations (itl1) ran out inside the gmin steps: with
EN low most nodes of the core are held only by leakage and rshunt, and the
steps converge slowly. The operating point alone of that sample's deck,
rerun with ``op``, failed the same way.

*Fix.* itl1=500 in every configuration's options. The same deck then
converged in dynamic gmin stepping. 50 Gohm of rshunt also converged, but it
would have doubled the leakage that rshunt stands for; the iteration limit
changes no tolerance.

4.13 Mismatch runs stopped with a too-small time step
-----------------------------------------------------

*Failed.* In the ``make mismatch`` run of commit 6082282 (EN driven straight,
1 pF on the reference source, itl1=500), ss_cold code 63 samples 11 and 14
stopped at 95.2 and 95.9 us, and ff_hot code 63 samples 5 and 17 at 510 and
565 us, each with "Timestep too small" and "trouble with node iref": 4 of
the 80 samples.

*What the message says.* ngspice names the first node, in its own
numbering, that failed the convergence test of the last Newton iteration.
IREF is the first node of these decks that no source sets, so the message
says only that the solve did not converge, not where it failed. The ss_cold
stops lie just before BRDY, where the ready timer trips. Every ff_hot stop
that was rerun with all nodes saved (three decks) came while the comparator
switched in the settled oscillation, with IREF steady to six digits.

*Attempts.* Each was rerun on the stopped decks, then in a whole
``make mismatch`` run.

1. The timer's cut-off switch moved from the middle to the top of its stack
   (commit 5a64a92), so that no node below it is held by leakage alone. With
   it the four stopped decks ran to the end. ``make mismatch`` of 5a64a92
   stopped ff_hot code 0 samples 5 and 10.
2. The rhigh XRLINK, which joined the bias cell's IREF and NBIAS pins with
   almost no voltage across it, removed: the two pins are one net and the
   DAC's NBIAS pin takes IREF (commit 9df0d6d). Sample 5 of attempt 1 and
   the four decks of 6082282 ran to the end with the two pins shorted.
   ``make mismatch`` of 9df0d6d
   stopped ff_hot code 63 samples 1, 4 and 5.
3. reltol = 5e-5 instead of 1e-4 (commit b9d080a). The three decks ran to the
   end. ``make mismatch`` of b9d080a stopped ff_hot code 0 samples 15 and 20,
   and ``make crossings`` stopped in the fixed-code core deck at ss 0 C with
   bcs passives, which set its own reltol of 1e-4 after the configuration's
   options. That deck now takes the configuration's options.

Each change moved the stops to other samples, as a solve that fails by
chance at some comparator decisions would, and none found a circuit node at
fault. With itl4 = 50 the decks of samples 15 and 20 stopped at the same
times, so more Newton iterations do not help either. The two circuit changes
stay, because each removes a node that only leakage defined or a device
that had no purpose.

*Fix.* Trapezoidal integration in every configuration instead of Gear, with
reltol kept at 5e-5 (commit b4aa9a7). Every stopped deck that was rerun with
it ran to the end (samples 15 and 20 of attempt 3, and samples 1 and 4 of
attempt 2 at reltol 1e-4). It takes about 10 percent fewer time steps than
Gear at 5e-5 (48,730 and 48,753 rows for samples 15 and 20, against 54,672
and 54,860 for samples 1 and 4 with Gear). A 15 ns step limit also ran every
deck that it was tried on, at 25 percent more steps. The ``make mismatch``
run of commit b4aa9a7 finished all 80 samples, with amplitudes of 66.0 to
182.8 mV and every start within 141 us (doc/mismatch.rst), and its CI run
finished every whole-circuit run at the three corners and the 20 tt samples.
In ``make crossings`` of the same commit the fixed-code core deck at ss 0 C
with bcs passives stopped at BRDY (84 us), as it had at reltol 1e-4. That
deck limits its step to 100 ns where the whole-circuit decks use 20 ns. At
50 ns it ran to the end, so the model bench's core decks now use 50 ns, and
``make crossings`` of commit 6d3ab14 finished all 24 runs. The supply
bench's code-63 and disabled runs use the same core deck, and the step is
now set once, in that deck, for both benches.

4.14 VDTA block bench printed nothing
-------------------------------------

*Failed.* The first ``make crossings`` run with the PMOS DAC printed no
figure of the vdta_gm bench at any crossing ("vector gm1_us is not
available").

*Cause.* The bench still sank its 191 nA tail current out of the TAIL pin, as
for the former NMOS tail, so the pair's common source had no current to
carry and the DC sweep did not converge. Its measures were also named in uS
while they held siemens, and their signs took currents into the VDTA.

*Fix.* The bench sources the tail current into TAIL, as the DAC does, and
prints gm1, gx+ and gx- in uS as currents out of the VDTA, so gx- is
negative: 2.32, 0.40 and -0.40 uS at tt (a run of the deck by hand), 2.05
to 2.48 uS for gm1 over the crossings (doc/crossings.rst).

4.15 Logic current while disabled and after DONE
------------------------------------------------

*Failed.* The logic drew 77.5 nA of the 81.0 nA with EN low and CLK running
(design note 4.11), and 79.8 nA after DONE at tt.

*Cause.* 43.7 nA was the leakage of the lv standard cells. About 34 nA more
was the 2 MHz clock switching the input stage and latch of the closed
sg13g2_lgcp_1, which toggle whatever its enable, in both states.

*Fix.* The clock gate is a hand-placed sg13g2_or2_1 (gclk = CLK or not
gate_open), which rests high when closed and switches no node with CLK.
Every flip-flop takes the rising edge and the enable falls only as DONE
rises just after a CLK rise, while CLK holds gclk high, so the gate cannot
glitch. The logic runs on its own rail VDDL behind a 6u/0.2u lv PMOS header
that an always-on inverter opens from EN, and a minimum NMOS empties the
rail while EN is low (cells/logic_power.spice). ANDs with EN on VDD hold
every output low while EN is low, so the DAC sees code 0 rather than 32.
The supply bench at tt in the CI run of commit b4aa9a7 printed 0.93 nA for
the logic and idd_disabled_na = 4.40 with EN low, and 45.2 nA for the logic
after DONE. A clock edge during the search pulls VDDL down to 0.92 V for
about 1 ns at tt (the same run) and to 0.87 V at ss_cold (a run of
scripts/logic_supply.tcl outside CI), and the search ends as at gate level,
so no decoupling capacitor is placed. ff_hot, where the header and the
isolation gates leak most, has not been run.

*Failed on the way.* Three trials of the transistor-level run failed before
this design. Left to the logic's own leakage, VDDL was still near 0.78 V
microseconds after EN fell, which would have left the isolation inputs at
undefined levels for hundreds of microseconds; the minimum NMOS now empties
the rail within 50 ns, and the run fails if VDDL still moves in its disabled
window. A 2 ns fall of EN stopped the run with a too-small time step in 3 of
4 trials, as 2 ns clock edges had (design note 3.3), so EN and RDY switch
with 200 ps edges in that run. With a 4 um header the operating point failed
gmin stepping, so the run starts from VDDL at VDD.

5. Model, trim and logic benches
================================

5.1 Weak-inversion law missed the model row
-------------------------------------------

*Failed.* The model of the plan, w² = gm1·DF1(V2)·N/(C_A·C_B) with
gm1 = I/(2nUT) and N/(C_A·C_B) and 2nUT fitted at codes 0 and 63, could not
be fitted. Between codes 0 and 63 the DAC current rises 3.64 times at tt but
f² only 2.72 times, while V2 falls from 47 to 28 mV, so DF1 moves the wrong
way. With 2nUT taken to its bound the worst error was 15.7 % (tt, code 63).
These and the next figures come from a Tcl prototype of the law on the
fixed-code results of the CI run of commit 80455ca (not kept).

*Cause.* gm1's pair runs at an inversion coefficient of about 0.6 to 2.2 over
the code range, so gm1 grows much less than its tail current.

*Attempts.*

1. gm1 in moderate inversion, gm1 = I/(nUT·(1 + sqrt(1 + 4·I/Is))), with
   the loop constant and Is fitted at codes 0 and 63 and n = 1.3: worst
   0.56 % (ff_hot, code 16), 0.78 % with n = 1.5. The fitted Is (400 to
   530 nA) did not agree with the pair's own source voltage.
2. Is from the DAC sweep's source voltage against current (the EKV relation
   of a saturated device, 0.15 mV rms), the loop constant and 2nUT fitted:
   worst 0.33 %, but with n from 0.72 to 1.14, below 1 at ss_cold.
3. Is from the sweep, n = 1.3 fixed, the loop constant alone fitted as the
   geometric mean of codes 0 and 63: worst 1.32 % (ss_cold, code 0).

*Fix.* The model (model/neeso_osc_model.sv) takes attempt 3. Its one fitted
constant also serves the trim bench, which has a single fixed-code run a
sample. DF1 is the tanh pair's describing function over the pair's linear
range I/gm1, which is 2nUT in weak inversion. The model bench in the CI run
of commit 1b91cdf (VDTA, C1 and C2 extracted, the rest schematic) printed
freq_err_pct = 0.932 at tt, 1.311 at ss_cold and 0.921 at ff_hot.

5.2 Trim bench swept a DAC of another draw
------------------------------------------

*Failed.* The first trim bench took the model bench's DAC sweep, whose deck
places its own DAC next to a copy of gm1's pair.

*Cause.* Mismatch is drawn device by device in netlist order, so that DAC is
a different part from the sample's core, and its sweep says nothing of the
sample.

*Fix.* A unit deck types the sample's whole core exactly as the fixed-code
deck does (scripts/core_deck.tcl), holds V1 and V2 at 0.4 V and reads every
DAC switch's current at one operating point at code 63, and the base again
at code 0. Each code's current is the sum of its units. Two decks of one
seed (seed 7, tt, run by hand on the cells of the CI run of commit 80455ca)
gave the same DAC current at code 32 within 8 pA of 437 nA. An
operating point at each of the 64 codes in place took about 1000 Newton
iterations each (1.5 s), and a DC sweep of the code failed at code 43 after
gmin stepping at every point, so the sweep by units is used.

5.3 Growth from enable could not be measured as a rate
------------------------------------------------------

*Failed.* The growth measurement of the growth bench found no half cycle of
V1 between 5 and 40 mV after EN in the fixed-code runs.

*Cause.* The kick throws V1 from under 10 mV to 60 mV within about 3 us
after BRDY, so the small-signal growth of DR-13 never shows after EN.

*Fix.* The model takes EN to BRDY (77 us at tt), EN to 60 mV (90 us at code
0, both from the model bench at tt in the CI run of commit 1b91cdf) and the envelope's rate from 10 to 60 mV from each fitted run. The rate
is the kick's, not the loop's, and only moves the model's first comparator
edge by a few microseconds.

5.4 Fixed-code core deck stopped in two mismatch samples
--------------------------------------------------------

*Failed.* In the untrimmed spread at code 32 (``make spread``, 100 tt
samples) samples 5 and 24 stopped with a too-small time step at node IREF,
at 86.8 us (BRDY) and 10.1 us (the EN edge). Sample 5 stopped the trim
bench's run at code 32 the same way in the CI run of commit 824c76d, so
the trim row had 19 of 20 samples.

*Cause.* The deck took the configuration's trapezoidal integration, which
replaced Gear in every deck because Gear stalled a few whole-circuit runs at
comparator decisions (design note 4.13). The fixed-code core deck has the
comparator off and met the opposite failure.

*Fix.* The fixed-code core deck sets Gear itself, with the configuration's
reltol of 5e-5 and its own 50 ns step. Both samples then ran to the end
(run by hand, 55.14 and 55.78 kHz at code 32). A 20 ns step also ran them,
at two and a half times the run time of every model and trim run.

5.5 Logic bench's acceptance rule was finer than the count
----------------------------------------------------------

*Failed.* The first rule of the logic bench accepted the model's nearest
code, or a neighbour whose count error was at most one clock larger. With
the ss_cold fit and the loop gain scaled by 1.626 (a trial outside the
bench), the logic counted 161 at code 9 (ideal 161.52) and 159 at code 10
(ideal 159.72) and kept code 9, 1.24 counts worse than code 10, which the
rule called a failure.

*Cause.* The seventh decision compares the sum of two counts of whole
clocks, each up to one clock short of its ideal, with 320, so the logic can
keep a code up to two clocks worse than its neighbour. That is 1.25 % of f,
inside the ±2 % of the specification.

*Fix.* The rule (tests/logic/neeso_cal_rule.sv) allows two clocks. The logic
is unchanged, and every calibration of the bench must still end on the
model's nearest code or a neighbour.

5.6 Model's squared output ahead of BRDY
----------------------------------------

*Failed.* In the first runs of the model bench's testbench the model's first
comparator edge came at the instant EN rose, for every code after the
first, instead of tens of microseconds later. In the logic bench, a model
fitted at time zero with EN already high could time BRDY from its default
17 us instead of the fitted bias time.

*Cause.* The squared output was gated by the envelope alone, which was
computed from the previous enable until the BRDY process had run in the
same instant. The BRDY process read the bias time before the fit, which
runs in another process of the same instant, had set it.

*Fix.* The squared output is low until BRDY is high, and the BRDY process
reads the enable time and the bias time one delta after EN rises. The
model bench's first edges then came 84 to 89 us after EN at tt.

6. Every block drawn
====================

6.1 Amplitude without three-sigma room at the extreme corners
--------------------------------------------------------------

*Failed.* The mismatch sweep of commit b4aa9a7 (20 samples, startup bench)
gave a sigma of 12.8 mV at ss_cold, code 63 (mean 87.0 mV) and 12.9 mV at
ff_hot, code 0 (mean 160.9 mV). Mean minus three sigma was 48.6 mV, under the
60 mV of the specification, and the THD at ff_hot, which follows the
amplitude by about 0.027 % per mV, reached about 5.3 % at three sigma.

*Cause.* Operating points of the whole circuit at code 32 and tt, 40
mismatch samples, with the kit's mismatch switched off device group by
device group through its mm_ok parameter, gave these shares of the X-tail
current's sigma (7.7 % with every device varying):

.. list-table::
   :header-rows: 1

   * - Devices
     - Sigma of I0 (%)
     - Sigma of the X tails (%)
   * - Constant-gm NMOS bottoms XMN1, XMN2 (2u/8u)
     - 5.3
     - 5.1
   * - Constant-gm diode XMP1 (4u/8u)
     - 1.45
     - 1.4
   * - Bias outputs XMO1, XMO2
     - 0.95
     - 0.92
   * - Self-cascode tops XMN1C, XMN2C
     - 0.44
     - 0.43
   * - VDTA X-tail reference XM5, XM6 (0.5u/10u)
     - 0
     - 3.3
   * - X-pair load mirrors XM14 to XM25
     - 0
     - 0 (mirror gain 4.0)

Transient runs of the oscillation deck at tt with 16 samples and one group
varying gave an amplitude sigma of 7.7 % for the constant-gm core, 3.7 % for
the X-tail reference and 2 % for the X loads, against 11.5 % with every
device varying. These runs are scratch decks on the schematic, outside the
project.

*Fix.* The constant-gm bottoms are two 4u/8u devices in series each, four
times the area at the same W/L; XMP2 is written as its eight units; the
VDTA's X-tail reference devices are 2u/10u, redrawn in layout/vdta.tcl. The
core's I0 rose from 19.7 to 20.4 nA with the new bottoms, and XRCORE grew
from 1135 um to 1240 um, which sets I0 at 18.7 nA at tt. The X-tail sigma
at tt fell to 3.8 %. With the ratio of about 1.95 between the ff_hot and
ss_cold amplitudes, the level was chosen to balance the room at both ends
and the THD at ff_hot: the same scratch deck with 16 samples gave
81.6 ± 6.1 mV at ss_cold, code 63, and 159.6 ± 7.2 mV with a THD of
4.33 ± 0.21 % at ff_hot, code 6. Level C of the bottoms (four 8u/8u in
series) gave 3.1 % but moved VCM by 17 mV and put 8 pF on gate_n, and was
not taken. The mismatch sweep's table (doc/mismatch.rst) gives the result
with 40 samples on the extracted core.

6.2 Units written one by one moved the DAC current by 4 %
----------------------------------------------------------

*Failed.* With the DAC's units written as separate devices, the oscillation
deck at tt ran at 56.08 kHz against 55.18 kHz with m= units, with the same
amplitude.

*Cause.* The options' rshunt of 100 Gohm draws about 10 pA from every node,
the devices' internal nodes too, and the pbias line now holds about a
hundred devices, so the DAC's output at code 32 rose from 459 nA to 479 nA.
With rshunt = 1e14 the two netlists agree within 0.2 %.

*Fix.* None in the circuit: the error is the simulator's, and the
calibration takes it out like any other DAC error. rshunt stays at 1e11,
because 1e12 already failed the EN-low operating point (design note 4.3).
Every figure from this commit on includes it.

6.3 R1 is 1.66 Mohm, not 1.52 Mohm
----------------------------------

*Failed.* The netlist's comment gave R1 = 1.52 Mohm for rhigh
w = 0.5 um, l = 513 um.

*Cause.* The kit's model adds head and contact resistance; an operating
point gives 1.661 Mohm at tt.

*Fix.* The drawn R1 is nine segments of 56.91 um, which an operating point
puts within 0.01 % of the single strip, so E is unchanged; the comments give
1.66 Mohm.

6.4 Drawn R1 and kick failed the kit's DRC
------------------------------------------

*Failed.* R1 with the generator's own guard ring gave 406 Rhi.d errors. The
kick gave NW.e (well around the n-tap 0.23 um, under 0.24 um), M2.d (the
generator's Metal2 pieces on each column under the minimum area) and M2.b
(a via2 0.16 um from the VDD pad).

*Cause.* gds_markers.tcl copies the resistor's pSD onto EXTBlock, and the
guard ring shares that pSD, so its contacts fell under EXTBlock.

*Fix.* R1 is drawn with guard 0 and a substrate ring of its own 1 um clear
of the pSD; the kick's tap is shorter, its Metal2 runs down each leg and the
via2 is 0.3 um.

6.5 Planted R1 fault stopped the deck
-------------------------------------

*Failed.* R1 sized exactly for 3 kohm/sq (25.80 um segments) stopped the tt
transient with "timestep too small" before EN rose; so did 25.84, 28.1,
28.15 and 28.3 um.

*Cause.* Not found. A short R1 with the loop below its start-up condition is
a weak point of the deck, not of the circuit.

*Fix.* The fault's segments are 25.85 um, which runs to its end
(amplitude 0.13 mV at tt).

6.6 Trim bench named DAC devices that the extraction renumbers
---------------------------------------------------------------

*Failed.* The trim bench read every bit's current from the DAC's switch
devices by name (@n.xdut.xdac.xs0), which the extracted DAC no longer has.

*Fix.* The unit deck runs on a copy of the core with a 0 V source between
the DAC and gm1's tail, and reads each bit as the change of that current
when the bit is turned off from code 63. The source draws no mismatch, so the
sample's devices keep their draws. At tt the deck reads a base of 195 nA and
bits of 8.25 to 264 nA.

6.7 Magic plotted every layer white
-----------------------------------

*Failed.* Magic's plot pnm under -dnull wrote an image of one colour.

*Cause.* Its colours come from the display styles, which Magic never loads
without a display.

*Fix.* layout/gds_plot.tcl draws the PNG with KLayout in batch mode and the
kit's layer properties.

6.8 Whole-circuit decks 60 % slower with the drawn DAC
------------------------------------------------------

*Failed.* The startup deck at tt took 3.96 CPU-minutes with the DAC, kick
and R1 extracted, against 2.45 with the seven m= instances of the DAC's
schematic (same machine, same hour).

*Cause.* The extracted DAC holds 124 devices and 48 shorted dummies, each
evaluated at every time step.

*Fix.* Each deck is sized to its rows. The startup deck runs 600 us instead
of 900 us and measures its last 8 cycles (235 us at ss_cold, code 0, where
the amplitude settles by 350 us); the restart deck pulses EN at 450 us and
ends at 900 us instead of 1300 us.

6.9 Whole-circuit decks held at a 20 ns step
--------------------------------------------

*Failed.* With the drawn cells the CI budget of 200 CPU-minutes could not
hold. The decks were step-limited: the 600 us startup deck took 31,736
time points at its 20 ns cap, the 0.8 ms fixed-code decks 16,418 at 50 ns,
and their cost follows the count.

*Cause.* The 20 ns cap of design note 3.1 was set under Gear integration
with reltol 1e-4, before the trapezoidal integration and reltol 5e-5 of
design note 4.13 cured the stops at comparator decisions.

*Fix.* The startup deck caps its step at 50 ns. Its CI set (tt, ss_cold,
ff_hot and 20 tt samples, ``signoff sim`` on a scratch copy of commit
5ccdddb) all finished with 13,500 to 15,500 time points, and the nominal tt
run gave the same figures as at 20 ns (87.08 us, 111.45 mV against 111.43
mV). The calibration deck at ss_cold with the same cap calibrated to
49.67 kHz at 1.277 ms (87.7 mV, 2.05 % THD), so the calibration, power-up
and restart decks take 50 ns too. The model's fixed-code decks run 0.6 ms
instead of 0.8 ms, because their last 8 cycles at code 0 and ss_cold start
365 us after EN, where the amplitude has settled since about 350 us, and
they cap their step at 100 ns instead of 50 ns: the model bench at the three
corners then took 16 CPU-minutes in all and gave a worst error of 1.207 %
against 1.212 % at 50 ns. The trim bench's samples stay at 50 ns, because
at 100 ns sample 3 stopped with a too-small time step at its final code
(node iref_source, 89.5 us).

6.10 Drawn comparator slower than its schematic
------------------------------------------------

*Failed.* The comparator's block bench gave delays of 2.67 and 2.57 us at tt
(3.34 and 2.73 us at ss_cold) on the extracted cell against 1.64 and 1.52 us
on the schematic, and output edges of 23 to 92 ns against the 10 ns and 12
to 38 ns of the schematic.

*Cause.* About 110 fF of wiring on nodes that 5 to 20 nA drive (latch
drains 10 fF each, sum 6 fF, the buffers 6 to 8 fF). A first floorplan
with 11.6 fF between sum and buffer1 missed every second cycle at ss_cold.

*Fix.* The pull-ups sit over the NMOS row, each link stays among its own
devices and quiet nets run between switching tracks. The delay is constant
from cycle to cycle, so the count over four periods is unchanged, and the
edges stay far inside the 250 ns half-period of CLK that the logic's
synchroniser samples. The comparator's configuration shows CMP_OUT switching
once a V1 period at every corner.

6.11 Nine-segment R1 schematic stalled the transient
-----------------------------------------------------

*Failed.* With R1 written as nine rhigh segments in its schematic, the
oscillation deck of the cap_c2 configuration at ff_hot (every block but C2
from its schematic) ran over 8 CPU-minutes without ending, where the same
deck with one strip ends in 36 s; the all-schematic startup deck at tt
stopped with "timestep too small" at 6.5 us, before EN rose.

*Cause.* The joints between segments carry no capacitance in the
schematic, and with EN low nearly no current, so the r3_cmc segments leave
eight nodes that only their own conductance defines. The extracted cell has
the drawn wiring's capacitance on each joint and never stalled.

*Fix.* The schematic keeps one strip of 513 um, and LVS merges the nine
drawn segments (512.2 um in all) into it; an operating point puts the
segments within 0.01 % of the strip.

6.12 Mismatch runs that stopped, and THD at ff_hot, code 0
----------------------------------------------------------

*Failed.* In ``make mismatch`` on commit 5ccdddb (40 samples, startup deck
at its former 20 ns step), two of 164 runs stopped with "timestep too
small" at node iref, ss_cold code 63 sample 6 at 102 us and ff_hot code 63
sample 34 at 75 us, both near BRDY. The THD at ff_hot, code 0, had a mean
of 4.68 % and a mean plus three sigma of 5.62 %, and 6 of 40 samples
exceeded 5 %, while the amplitude's three-sigma range held the window at
every corner and code (65.1 mV at ss_cold, code 63, to 182.3 mV at ff_hot,
code 0).

*Cause.* The stops are of the kind of design note 4.13 and were not
analysed further. The THD follows the limiting amplitude at about
0.027 % per mV, and the ratio of about 1.88 between the ff_hot and ss_cold
amplitudes leaves no level that holds both ends: a mean three sigma under
5 % at ff_hot, code 0 needs about 139 mV there, which puts ss_cold, code 63
near 74 mV and its mean minus three sigma near 56 mV. The three levels that
were tried on the way (design note 6.1: I0 set by XRCORE of 1170, 1207 and
1240 um, and the larger level C of the core's bottoms) moved both ends
together.

*Fix.* None in the default mode. The amplitude calibration mode, which
trims the X tails to one PTAT target, is the planned fix; until then the
THD's three-sigma figure at ff_hot stands in signoff/pending with its best
value, and the two stopped runs with it.

6.13 CI over its budget, and a stop in the DAC configuration
------------------------------------------------------------

*Failed.* ``.ci/run`` on a fresh clone of commit 4a85b8e took 40 min 50 s
and 252.6 CPU-minutes (user 15,088 s, system 66 s) on the 8-core machine,
over the budget of 30 minutes and 200 CPU-minutes, and the DAC
configuration's oscillation run at ss_cold stopped at BRDY (98.5 us) with a
too-small time step at node IREF, where the same run had finished in the
run of commit 79e933f.

*Cause.* The drawn cells add devices and nodes to every whole-circuit
deck, and the decks are step-limited (design note 6.9). The stop is of the
kind of design note 4.13 at the 100 ns cap of the oscillation deck.

*Fix.* At a 50 ns cap the stopped run ended (12,316 time points, 54 s),
but in the next CI run the cap_c2 configuration's run at tt stopped the
same way at 86.5 us. The oscillation deck, whose comparator is off, now
uses Gear integration at 50 ns, as the fixed-code core deck does (design
note 5.4): ``signoff run`` of the vdta, cap_c1, cap_c2, dac, kick and r1
configurations then passed at every corner (amplitudes 83.3 to 155.5 mV).
The comparator's deck, whose comparator switches, stays trapezoidal at
100 ns, with which it passed in both CI runs. The CI budget is not met; the
largest parts are the 20 trim samples at 50 ns, the model bench and its
planted fault at three corners each, the 20 startup samples, the
calibration and power-up decks and the supply bench's transistor-level
logic run. It stands in signoff/pending with its figures.
