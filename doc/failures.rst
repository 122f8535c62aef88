Design failures
===============

Each failure met while building the circuit, with its cause and its fix.
Figures are from the schematic at tt unless a corner is named, and from the
time before slice1 was drawn up to the lead devices; from the Bessel error
after centring on, INT1 is extracted. They come from the project's benches,
run with ``signoff sim signoff/blatune.toml BENCH --corner CORNER``, by
``signoff run signoff/blatune.toml`` or by the make targets of
doc/crossings.rst, except where a development run is named: AC runs of the
filter at fixed gate voltages, with the project's op amps or with ideal
ones, DC sweeps of ota_se alone, and short whole-circuit runs that print the
F loop's settled state, none of which are part of the project.

Whole-circuit run over its time budget
--------------------------------------

The first tone run was stopped after 9 minutes of CPU, and a 10 us cut of it
took 86 s, against the 8 minutes that the plan allows for 60 us.

Cause: the op amp was drawn with every large device as repeated unit
instances (18 per output device and 18 per output source), so the three op
amps alone held 318 transistors, each evaluated on its own.

Fix: large devices are single multi-finger devices (nf) of the same total
width. The kit's mismatch scales with the device's whole area, so matching
is unchanged. With the op amp merged, the 10 us cut fell to 43 s. The same
was then done in ota_se, ota_ctl and bias, and the whole tone run took about
4.5 minutes of CPU at tt.

Reference buffers ringing
-------------------------

In the first whole-circuit run vcm, vrefp and vrefn swung by up to 0.2 V.

Cause: ota_se was instantiated with a guessed Miller capacitor of
10 um square, far below what its second stage needs with 20 pF of
decoupling.

Fix: 70 um square for the buffers and the F loop, 40 um for the gate
drivers, as characterised on the block.

Filter locked with its outputs at VDD
-------------------------------------

After enable, the six op amp outputs rose to 1.78 V and stayed there, with
the quads and the input pairs off, which is the locked state the design
review warned of.

Cause: the resets held the outputs at the ladder's vcm tap through small
switches. The op amps start when the bias is up, before the resets release,
and their 180 uA output sources overpowered both the switches and the
high-impedance tap. The op amps' common-mode reference was the buffered vcm,
which overshot to 1 V while its own buffer started.

Fix: the resets pull outputs and summing nodes to vss, which empties the
integrating capacitors just as well and keeps the input pairs on. The op
amps take their common-mode reference from the quiet ladder tap (vcmr).

Corner 5% high and a sharpened knee
-----------------------------------

The first response run gave a corner 5.2% above 500 kHz and, once the
capacitors were scaled to bring the corner back, a deviation from the Bessel
magnitude of 0.76 dB at 1 MHz.

Cause: the op amps' finite bandwidth adds excess phase to every integrator,
which lifts the corner by 3.9% and sharpens the knee (an AC run with ideal op
amps at the same gate voltages gave +1.3%, the master's own error). Scaling
the capacitors moves the corner but not the shape.

Fix: a phase-lead resistor in series with each integrating capacitor, with
its zero near the crossover of the op amp's loop. At INT1 the zero sits at
40 MHz and its Miller capacitor grew from 20 to 24 um square, because the
resistor and the op amp's input capacitance cost 15 degrees of margin there.
The remaining systematic error is absorbed by a capacitor factor in the
design script, set so that the corner sits about 1% high at tt, where the
largest deviation from the Bessel magnitude is about half of what it is with
the corner set exactly.

Op amp margin short at ff_hot
-----------------------------

With the phase-lead resistors in place, the whole run gave a differential
margin of 53.5 degrees for INT3's op amp at ff_hot, against 55.

Cause: each lead resistor and its op amp's input capacitance add a pole
inside that op amp's loop.

Fix: the Miller capacitors of INT2 and INT3 grew from 22 and 24 to 26 and
28 um square, and their lead zeros moved to 21 MHz with the lower crossover.
The least margin is now above 66 degrees at all three corners.

Tuner loops measured on a false operating point
-----------------------------------------------

At ss_cold the tuner_loops bench found no crossing for most loops, and at
ff_hot the vcm buffer's loop crossed at 225 kHz.

Cause: the operating point converged to a solution with INT1's op amp
outputs at a rail, which pulled the ladder's vcm tap up to 1.5 V through the
input resistors. In a transient the resets keep the circuit away from that
state, but an operating point has nothing to stop it.

Fix: in the bench, INT1 of the slice rests on its own ideal common mode, and
node sets start the operating point near the working state.

F loop settles with Fm of 3.87
------------------------------

The master settled with Xm+ - Xm- of 81 mV against the 75 mV that the
ladder taps ask for, so Fm was 3.87 instead of 4 (3.92 at tt in a 16 us
whole-circuit run).

Cause: two parts. One pair of the F-loop amplifier sat across xmp and xmn
and carried the whole dV/Fm, far outside its linear range, and every ota_se
output stage carried a DC load (9 uA from the gate drivers in the F loop,
11 uA out of the vrefp buffer and into the vrefn buffer) that the
amplifier's low first-stage gain turned into up to 0.85 mV of input offset.
A low pass on the replica nodes, tried first against the master's 44 mV of
ripple, changed nothing.

Fix: each pair of the F-loop amplifier compares one replica node with its
own tap, and the output device of each ota_se instance (wo) is sized for
its load current, which brought the first-stage outputs of every instance
within 2 mV of each other. Fm is 3.990 at tt and within 0.7% of 4 at every
corner and crossing.

Corner moved by the passives through the lead resistors
-------------------------------------------------------

With poly lead resistors the corner ran from -0.5% at ss_cold to +3.4% at
ff_hot.

Cause: each lead zero sat at 1/(Rlead C), which follows the res and cap
corners while the filter's time constants are tuned, so the leads
over-corrected at ss_cold and under-corrected at ff_hot.

Fix: the lead resistors are triode nfet_01v8 devices on vcp, built of the
quad's unit device, whose conductance is a multiple of Gp and tracks 1/Req.
The spread over the three corners fell from 3.9% to 1.2%.

Op-amp margin of 11 degrees in ota_loop
---------------------------------------

With the lead devices in place, ota_loop gave 11.5 degrees at ss_cold and
52 degrees at tt.

Cause: the bench held the gates at fixed voltages (VDD - 0.15 V and
VDD - 0.55 V), which put vcp at 1.07 V at ss_cold, a state that the tuning
loops never reach. The lead device was nearly off there, and its resistance
with the op amp's input capacitance put a low pole into the op amp's loop.

Fix: the bench tunes the gates to alpha of 0.3 and 0.75, the ends of the
tuning range, with a copy of the replica and ideal loops in the bench
(benches/tuned_gates.spice); slice1_loop does the same.

Bessel error of 0.51 dB after centring the corner
-------------------------------------------------

Once the capacitor factor brought the corner to -0.2% at tt, the largest
deviation from the 500 kHz Bessel magnitude was 0.51 dB at 1 MHz, against a
limit of 0.5 dB.

Cause: the remaining excess phase of the op amps sharpens the knee, so the
response falls 0.5 dB below a Bessel of its own corner at 1 MHz. A corner
set high had hidden it.

Fix: stronger leads (zeros at 30.8, 12.0 and 11.1 MHz instead of 41.7, 20.9
and 21.4 MHz), chosen with AC runs of the filter at the settled gates and
checked against ota_loop at alpha 0.3, where the least margin is 58.9
degrees. The deviation is 0.22 dB at tt with the corner at +0.0%.

Reference buffer margin at ff_hot
---------------------------------

After the vrefp buffer's output device was resized for its load, its loop
(tuner_loops s2) had 47.1 degrees at ff_hot, against 45.

Cause: the buffer drives about 20 pF of decoupling, whose pole sits near
the buffer's crossover of 1.4 MHz.

Fix: the Miller capacitors of the three reference buffers grew from 70 to
90 um square, which lowers their crossover; the least tuner margin at
ff_hot is now 57.3 degrees.

Resets released early on a supply ramp
--------------------------------------

On a 10 us supply ramp with en high, the resets were released at 5.9 us at
ff_hot, 0.3 us before nb1 was within 2% of its final value.

Cause: okb's delay capacitor (36 um square, to vdd) gave about 0.7 us
after the bias current began to flow, less than the bias lines take to
settle while the supply still rises.

Fix: the capacitor grew to 64 um square (about 2 us). The reset_ramp bench
gives margins of 1.8, 2.7 and 1.0 us at tt, ss_cold and ff_hot, and the
case is a row of signoff/crossings.toml.

Common-mode loops can't be broken outside the op amps
-----------------------------------------------------

The first ota_loop bench broke each op amp's outputs and found no crossing
for the common-mode loop.

Cause: the common-mode loop senses the outputs inside the leaf, so a break
at the outputs leaves it closed.

Fix: the common-mode loop gain is taken from the transfer H of the op amp's
reference to its output common mode, T = H / (1 - H), which holds near
crossover because the sense network has unity gain. The tuner's master op amp
is measured the same way through its reference port.

The model read the corner 5% low
--------------------------------

The first model bench gave a corner 5.2% below the transistors' at tt
(``signoff sim signoff/blatune.toml model --corner tt``, the model against
the whole circuit with slice1 extracted).

Cause: the model had no capacitance on the summing nodes. Each op amp's
input pair puts about 2.4 pF there, beside integrating capacitors of 3.9 to
15 pF, so the op amps' feedback factor and excess phase were too small.

Fix: the bench takes the admittance of each summing node from the filter's
AC run at 500 kHz (what S draws besides the quad's and the lead's currents)
and the model carries it as a capacitor on S. The error fell to 4.4%.

The quads conduct 5% more in the filter than at vcm
---------------------------------------------------

With the summing-node capacitance in, node X's currents in the AC run still
disagreed by 4.5 to 5.7% with the quad's conductance from its DC sweep at
vcm (the bench's opamps and quad runs at tt, schematic for INT2 and INT3,
extracted for INT1).

Cause: the op amps' common-mode loops leave their outputs, and so every X
and S node, about 11 mV below vcm, where the quad devices have more gate
drive. The lead devices, taken as a multiple of the unit device, came out
6% high in INT2 and INT3.

Fix: the bench reads each integrator's summing-node level from the same run
and sweeps the quad and each lead device there, with its own width and
fingers. The error fell to -2.1% at tt, +0.7% at ss_cold and -4.0% at
ff_hot.

The master removes more charge than C1 dV/2
-------------------------------------------

What remained followed the master's error of doc/crossings.rst at each
corner.

Cause: a clocked run of the whole circuit at tt (slice1 extracted, 14 to
16 us saved at 0.5 ns) shows that each phi2 kicks
the summing nodes by about 50 mV and that the master's op amp leaves them
9.4 mV apart as phi2 ends, although they are 0.04 mV apart on average. Each
phi2 then takes about 3% more charge than C1 dV/2, and the summing nodes
also sit 4.7 mV below vcm, where the replica conducts more.

Fix: the bench runs the master as drawn with its gate lines held at their
tuned values, takes the charge that each phi2 removes from the drift of the
master's output, and the model scales C1 dV/2 by it (1.021 at tt, 0.996 at
ss_cold, 1.033 at ff_hot). The model then agrees within -0.97 to +0.25%.

The control logic triples the whole circuit's run time
------------------------------------------------------

With tune_ctrl's gate netlist and clkdet in the top, the tone bench took
838 s at tt against 276 s before, and the response bench 572 s against
188 s, far above the plan's 8 and 5 minutes.

Cause: not the logic's edges, which stop once ready is up, but its size at
transistor level. The 14 flip-flops and 18 gates bring about 530 kit
transistors, each a subcircuit with internal nodes, and the circuit's
equations grow from 2801 to 5651. ``.option bypass=1`` saved about 30%.

Not mended: the netlist stays at transistor level in every whole-circuit
bench, and CI takes longer than its aim of 30 minutes (README).

ready two clocks late on the transistors
----------------------------------------

In the whole circuit at tt, ready rose 130 clocks after the release instead
of 128, and a deck of the logic alone counted only 113.

Cause: ngspice takes steps of about 0.4 ns across a clock edge, so a
flip-flop's D input and its clock move within one step and the simulator
decides the race; the cells' own clock-to-output delay is longer than
their hold time. With ``.option trtol=1`` the count is exact (ready at
20.005 us), at 662 s for a 21 us run.

Not mended: the analog figures do not depend on ready. ready's timing is
judged by the logic bench in Icarus, and the whole-circuit benches do not
time it.

The trim step raced the trim register
-------------------------------------

Once tune_ctrl loaded the trim pins, the trim_step bench changed its pin at
12 us, on a rising clock edge, so the register's sample depended on the
simulator's step.

Cause: the bench was written when the pins drove the C1 arrays directly.

Fix: the bench moves the pin at 11.94 us, in the clock's low phase, so
the code loads on the 12 us edge as before.

tune_ctrl in d_cosim no faster than its gates
---------------------------------------------

With tune_ctrl's RTL in d_cosim in place of its gates, the tone bench (60 us
at tt) took 982 s of CPU against 838 s with the gates, and the response
bench 627 s against 572 s.

Cause: ngspice lowers trtol from 7 to 1 in any circuit that holds XSPICE
devices ("Reducing trtol to 1 for xspice 'A' devices" in the run log), so
the bridges alone doubled the timepoints. In development runs with
``rusage``, a 6 us cut of the response deck took 6067 accepted timepoints
with the bridges and 3719 with the resets driven by sources, and a deck of
a clock buffer with one adc_bridge behind it stepped exactly as the same
deck without the bridge at trtol=1.

Fix: the configurations set ``xtrtol=7``, ngspice's own override, after the
tone and response figures were shown to agree with those at trtol=1
(doc/simulation.rst). The same runs take about half the time.

The noise bench voided under d_cosim
------------------------------------

The first noise run with tune_ctrl in d_cosim printed its dynamic range,
but signoff voided it on "mismatched XSPICE/co-simulator input counts: 8/0".

Cause: after its transient the bench sets the circuit up again for .op and
.noise, and Icarus can't be started a second time in one ngspice run.

Fix: the noise bench runs tune_ctrl's gates, which it only needs to settle
the loops before the copy of the filter is measured.

ready after 48 clocks at ff_hot on the gates' bench
---------------------------------------------------

At ngspice's default trtol the logic_gates bench counted 48 clocks at ff_hot
(42 on the supply ramp), where tt and ss_cold counted 128.

Cause: count0's flip-flop also passed D on the falling clock edge, so bit 0
stuck at 1. The simulator crossed the falling edge of clkin in about two
0.3 ns steps, which span the cell's internal clock inversion.

Fix: the bench sets ``.option trtol=1``, and counts exactly at all three
corners. ``method=gear`` and trtol=3 also counted right in a 6 us run at
ff_hot, but moved the clock-to-output delay by up to 77 and 21 ps.

The gates' bench took 15 minutes a corner
-----------------------------------------

The first logic_gates bench took 14 to 17 minutes a corner.

Cause: it loaded clkin and rstb with clkgen, whose phase edges doubled the
timepoints of a 6 us cut at ff_hot (79 s against 45 s with clkgen as its
pin capacitance).

Fix: clkgen is replaced by its pins' capacitance from the kit's Liberty
(5.6 fF on clkin, 3.6 fF on rstb), because the clkgen bench covers its
phases, and the two runs end 0.9 and 1.4 us after the latest ready. A
corner now takes about 5 minutes.

Supply ramps started from a powered operating point
---------------------------------------------------

On its first ramp the logic_gates run logged "vdd: dc value used for op
instead of transient time=0 value".

Cause: the supplies are written ``dc {vdd} pwl(0 {vdd})``, and the ramp
benches altered only the waveform, so the transient started from an
operating point at full supply with en low and then stepped the supply to
0. reset_ramp and supply_ramp had the same fault, so their reset margins
were taken from a supply that fell before it rose.

Fix: the ramp benches set the dc values of vdd and vaux to 0 as well.

Power-down current of 25 uA
---------------------------

With en low and the clock running the chip drew 25.3 uA at tt and 32.6 uA at
ff_hot. Measured a block at a time (a 0 V source in each supply), 20.5 uA
flowed through the reference ladder, 13.7 uA of it through the tuner's reset
switches into the gate-line and master networks, and 3.4 uA charged clkin,
its wire and clkdet's differentiator at 8 MHz.

Fix: a pfet_01v8 at the top of the ladder (w=200, l=0.5), whose gate is pb1,
so the disabled bias opens it, and an and2_4 of clk and en at the clock
input in place of clkbuf_4. The current fell to 2.2 nA at tt and 11.8 nA at
ff_hot (``signoff sim signoff/blatune.toml powerdown --corner tt``, schematic
with the gates at transistor level). A first switch, a pfet_01v8_lvt of
w=60 and l=0.35, left 7.2 uA at ff_hot, where it leaks 12 uA with its drain
at vss; the standard device at l=0.5 leaks 0.09 nA there and drops 2 mV at
10 uA with the bias diode's Vsg on its gate.

Start-up 1.1 us slower after power-down
---------------------------------------

With the ladder switched off in power-down, startup rose from 5.15 to
6.28 us at tt and from 4.31 to 5.56 us at ff_hot (0.11 us at ss_cold).

Cause: the gate lines and the master now start from 0 V at enable. The
resets aim them at ladder taps of about 28 kohm, which the F-loop amplifier
and the master op amp push through the reset switches, so the state at the
release depends on where the lines started (vgcm 1.70 V against 1.58 V).

Not mended: any voltage held on those lines in power-down costs current,
and the start-up row has 34 us of margin.

CI over its CPU budget
----------------------

The third-order configurations took 131.2 CPU-minutes in a clean-clone CI
run, against a budget of 110 (23 minutes of wall time on 8 cores).

Cause: a whole-circuit run costs about 6 to 9 s of CPU per simulated
microsecond at xtrtol=7, and CI runs the response bench 19 times (three
corners and the 16 mismatch samples of the two sigma rows), the tone,
noise and model benches three times each and logic_gates at trtol=1 three
times. The response bench alone takes 60 minutes.

Not mended after three attempts: tune_ctrl in d_cosim, which gained nothing
until xtrtol was set; xtrtol=7, which halved the whole-circuit runs; and
the shortened benches, the model fault at tt, logic_gates without
clkgen and KLU in tone. The budget stands in signoff/pending, and doc/simulation.rst gives
each bench's time.

The master's Req off by up to 2.8%
----------------------------------

The noise bench put the master's settled Req at -1.51, +1.35 and -2.76%
of 1/(fclk C1) at tt, ss_cold and ff_hot.

Cause: four errors of the sampled charge, found one after another in
development runs of the master alone (ota_ctl, the C1 arrays, clkgen, the
reference ladder and buffers, the replica quad with Rm and the gate
drivers, closed for 12 us, then the replica's Req at the settled gates as
the noise bench takes it). ota_ctl's only pull-up was a 40 uA current
source, so each output slewed for about 18 ns of phi2 and the summing
nodes were still 9.4 mV apart as phi2 ended. The C1 switches of W = 2 um
left C1 0.7% short of its charge at ss_cold, where the vrefp switch has
about 0.3 V of overdrive. Each C1 kicked its reference by about 25 mV as
phi2 began, and the slow reference buffers were still ringing when phi2
ended, which added 0.8 to 2.7% to the charge. The op amp's tracking error
on the replica's continuous ramp leaves the summing nodes 2 to 3 mV apart
at the end of every phase.

Fix, in three recorded attempts (figures from the development runs):
a class AB output in ota_ctl, whose pull-ups x1 and x2 also drive through
1.8 pF, took tt from -1.71 to -0.95%. Its currents were then rebalanced
(60 uA in the tail, 20 uA in each output) and the C1 switches widened to
W = 10 um: tt -0.58, ss_cold -1.79, ff_hot -0.68%. Capacitors switched in
the same phase from vss to vrefn and from vdd to vrefp return each C1's
reference charge, with the ladder's ratios: tt +0.16, ss_cold -0.37,
ff_hot +0.41%. Doubling Cint to 30 pF halved the ramp but changed the
error by less than 0.1% and slowed the Req loop by two, so the response's
two half windows differed by 2.7% at tt; Cint stayed at 15 pF. The whole
circuit now gives +0.34, -0.21 and +1.19% at tt, ss_cold and ff_hot
(noise bench). Measured with the replica at the level where the master
holds its summing nodes (3.9, 2.4 and 5.5 mV below 0.28 VDD), which the
noise bench now also prints, the error is -0.14, -0.35 and +0.12%; the
rest is the replica's sensitivity to that level, about 0.1 to 0.2% a mV.
The +/-0.3% goal is missed at ff_hot and stands in signoff/pending.

The class AB master op amp left the Req loop 32 degrees
--------------------------------------------------------

With the class AB output and the rebalanced currents, tuner_loops gave the
master op amp's differential loop 32.4 degrees at tt (27.5 at ss_cold,
20.5 at ff_hot) and its common-mode loop 38 degrees.

Cause: the pfet pull-ups add their gm to the second stage, which moved
the differential crossover from 25 to 40 MHz, and the common-mode loop,
which steers the first-stage loads, gained as much.

Fix: the nulling resistors fell from about 10 to 6 kohm, and the fast
part of the first-stage loads, which the common-mode amplifier drives
directly, fell to a quarter, with the slow part grown to keep the DC
point. tuner_loops gives 52.3, 49.2 and 49.7 degrees at tt, ss_cold and
ff_hot, and at least 47.9 degrees at the crossings (development runs of
the same bench).

The model's charge factor read 3% of settling
---------------------------------------------

With the charge per phi2 taken at codes 0000, 1000 and 1111, the model
bench gave charge factors of 1.023, 1.032 and 1.039 at tt and put the
model's corner 2.56% above the transistors', beyond the +/-2% of
model_agreement.

Cause: the bench held the master's gates and read the integrator's drift
from 1.5 us, 1 us after the reset, while the integrator's output was still
settling by about 40 mV. The drift read as 0.019 pC a cycle, 2.7% of C1 dV/2.
The bench also took the replica's current from the model's own curves, so
an error of the model's replica went into the factor instead of the
agreement.

Fix: the window starts at 7.5 us, and the replica's current is measured on
its own summing-node side in the same run. The factors are 1.001, 1.006 and
1.010 at tt, and the model lies within 0.4% of the transistors at the three
corners (model bench at tt, ss_cold and ff_hot).

The corner at ss_cold rose to +3.1% with the master repaired
------------------------------------------------------------

The response bench gave the corner at +0.13, +0.16 and +1.72% at tt,
ss_cold and ff_hot before the master's repair, and +0.01, +3.13 and -0.42%
after it, with the capacitor factor re-centred at tt.

Cause: the master's old errors (-1.5, +1.4 and -2.8% of Req at tt, ss_cold
and ff_hot, noise bench) cancelled part of the filter's own spread. With
them gone the filter's own part shows, and AC runs of the filter at the
settled gates put it in the op amps' lift of the corner, which is 1.2% larger
at ss_cold than at tt and 6.3% larger at ss_cold_fast_rc.

The lift itself comes from the op amps' common-mode loop: its lvt pair
runs short of headroom at -40 C, and the outputs sit 11 to 25 mV below vcm,
so the filter's quads run from a lower source than the master's replica.

Fix: not yet built. A common-mode pair of W/L 16/1 removes most of the
offset in AC runs of the filter and narrows the spread from 5.9 to 4.8%;
it goes through slice1's layout with a re-centred capacitor factor. The
corner meets its +/-5% rows at every corner and crossing and misses the
+/-2% aim at four of them (doc/crossings.rst, the corner's budget;
signoff/pending, corner_centring).

The gate lines ran short of headroom at ff_hot_low_vdd
------------------------------------------------------

At ff, 1.62 V, 85 C vcn settled at 1.50 V at code 1000, where the ota_se
gate driver's output had about 0.12 V left and its loop gain fell to 19 to
24 dB 50 mV below VDD.

Cause: ota_se's output is a current source against a driven nfet, so near
VDD its gain comes from a pull-up that is itself in triode, and the quads
need more gate drive at the fast, hot, low-supply crossing.

Fix, in part: the gate drivers are ota_gate amplifiers, whose driven pfet
output keeps 29 to 32 dB 50 mV below VDD (gate_driver bench). The quads
still need vcn at 1.550 V at code 0000 there, 70 mV below VDD against the
row's 100 mV (row gate_headroom in CI), which needs about 8% more
conductance per unit device and stands in signoff/pending.

clkgen's phases fall below 50 ns at 9.6 MHz
-------------------------------------------

At 9.6 MHz the clkgen bench gives phases of 49.85 ns at tt and 48.82 ns at
ss_cold (``--at tclk=104.1667n``).

Cause: the gaps come from the NOR gates, buffers and two dlygate4sd3 cells,
2.79 ns at ss_cold against 1.49 ns at ff_hot, and half a clock is 52.08 ns.

Fix: none yet. Shorter delay cells gain about 0.2 ns at tt, and a 1.9 to 1
spread of cell delay leaves 1.1 ns at ff_hot for 50 ns phases at ss_cold,
so the gaps need a delay that depends less on the process (signoff/pending,
clock_set_corner).

The corner's mismatch sigma rose to 2.43%
-----------------------------------------

``make mismatch-response`` gave a corner sigma of 2.43% and an offset sigma
of 3.00 mV from 48 samples at tt, against 1.89% and 2.84 mV before the
master's repair, and one sample at -5.46%.

Cause: part of it is new draws, because every added device moves them. The
split per sample (``make mismatch-split``) gives the master 1.43% and the
filter 1.96%, so the filter's own quads, resistors and capacitors carry the
larger share.

Fix: none yet. The 16 samples of CI give 2.02%, inside the 2.5% row, and
the aims of 1% and 2 mV stand in signoff/pending (mismatch).

clkdet's pulse device above the supply after a stopped clock
------------------------------------------------------------

A clock stopped high for 3 us and then returned put up to 2.95 V for
0.5 ns or more across clkdet's pulse device at ff_hot (3.05 V at its peak),
2.60 V at tt and 2.24 V at ss_cold, against the supply's 1.98 V (row
clkdet_stress, ``signoff sim signoff/blatune.toml clkdet --corner CORNER``,
schematic). No earlier bench looked at the voltage across the detector's
devices.

Cause: the pulse came from a 0.1 pF differentiator on the clock, whose
resistor and MIM plate form no junction that would stop the pulse node
below vss, so every falling edge drove M1's gate 1.4 to 1.7 V below vss.
While the clock runs this does no harm, but during a stop high the ramp
charges to VDD and M1's drain follows it through the en device to about
VDD - Vth, so the first falling edge of the returning clock lands on M1's
gate with its drain near 1.5 V.

Fix: the same resistor and capacitor now delay the clock instead (late,
which stays between the rails), and an and2b makes the pulse from clk and
late, 2.0 ns at ff_hot to 4.3 ns at ss_cold. Two steps on the way failed in
development runs at ff_hot. A dlygate4sd3 in place of the RC made a pulse
of about 0.3 ns, which with M1 and M2 at 2 um left the ramp at 0.18 V
while the clock ran, and clk_ok had not come back 0.4 us after the clock. With M1 and M2 at 3 um the pulse emptied the ramp
completely, and the charge that M1's gate releases as it turns off pulled
the ramp 3.4 mV below vss for over 0.5 ns, which shows as 1.983 V across M3.
At 1.5 um a pulse leaves the ramp 5 to 10 mV above vss at ff_hot, and the
row holds at 1.98, 1.80 and 1.62 V at the CI corners and at every crossing.
The time-outs moved by 3 to 4%, to 1.09 to 1.17 us.
The bench's transient first used trapezoidal steps of up to 1 ns, which rang
by up to 60 mV about VDD on the inverter's output and left M2's figure
30 uV above the supply at ff_hot, so the bench now runs with gear and steps
of at most 0.2 ns.

The model bench hung at start-up in one CI run
----------------------------------------------

One clean-clone CI run stopped in the model bench's transistor response run,
where ngspice had used 1 s of CPU in 26 minutes with both of its threads
waiting on the Icarus shim's lock. Three other runs of the same tree passed.

Cause: ngspice lowers the case of a .model line, sim_args too, and the
model bench wrote the absolute path of tune_ctrl.vvp there. In a clone whose
path holds a capital letter Icarus finds no file, and the shim's two threads
then lose a wake-up and wait for each other. In development runs of a
3 us d_cosim deck through the bench's own ngspice call from a copy of the
project under such a path, 14 of 300 starts hung, and the other 286 ran
with tune_ctrl's outputs held at 0 while ngspice still exited without an
error.

Fix: the bench links each sim_args file into its run folder under a
lower-case name and gives ngspice that name, as signoff does for its own
decks, stops before ngspice when the file is missing, and fails a run whose
log reports that the co-simulator's ports did not match. The same 300
starts then gave no hang and no run without the logic.
