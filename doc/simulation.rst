Simulation settings and run time
================================

The whole-circuit benches run tune_ctrl's RTL in Icarus through ngspice's
d_cosim (spice/tune_ctrl_cosim.spice). Every input of the RTL is read by an
adc_bridge at VDD/2 with the gate netlist's input-pin capacitance from the
kit's typical Liberty on its net (written by synth/netlist_spice.py), and
every output is a dac_bridge at the corner's supply that drives a kit buffer
at transistor level (buf_4 on rst and rstb, buf_2 on the code lines and
ready). The RTL carries ```timescale 1ns/1ps``, without which the shim never
advances the logic. The gate netlist keeps a transistor-level bench of its
own (logic_gates), and two benches run it in place of the RTL: powerdown,
whose current includes the gates' leakage, and noise, which sets the
circuit up a second time for its .op and .noise analyses, where d_cosim
can't start again.

Tolerances
----------

ngspice lowers trtol from its default of 7 to 1 in any circuit that holds
XSPICE devices, and says so in every run log ("Reducing trtol to 1 for
xspice 'A' devices"). With tune_ctrl in d_cosim every whole-circuit bench
therefore ran at trtol=1, at about twice the timepoints of the same circuit
without the bridges, which made it no faster than with tune_ctrl's gates.
The control variable xtrtol restores a chosen value. The table compares the
figures of tone and response at trtol=1 (ngspice's choice), at xtrtol=7 and
with KLU in place of the default Sparse 1.3 solver.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - trtol=1
     - xtrtol=7
     - KLU, xtrtol=7
   * - tone, tt
     - THD (dBc)
     - -83.123
     - -83.101
     - -83.101
   * - tone, tt
     - Fm
     - 3.99027
     - 3.99029
     - 3.99029
   * - tone, ff_hot
     - THD (dBc)
     - -77.161
     - -77.160
     - -77.160
   * - tone, ff_hot
     - Fm
     - 3.97462
     - 3.97463
     - 3.97463
   * - response, tt
     - corner against 500 kHz (%)
     - +0.139
     - +0.125
     - +0.120
   * - response, ff_hot
     - corner against 500 kHz (%)
     - +1.709
     - +1.725
     - +1.702
   * - tone, tt
     - wall time (s)
     - 552
     - 250
     - 189
   * - response, tt
     - wall time (s)
     - 452
     - 225
     - 683

All are schematic runs of the whole circuit with slice1 extracted, from
``make convergence JOBS=4`` (signoff/blatune.toml, sweeps/trtol1.toml and
sweeps/klu.toml in turn, four runs side by side on 8 cores), made while tone
ran 38 us with its window from 18 to 38 us.

Every figure moves by less than the bounds set for convergence (0.2% on the
corner, 0.002 on Fm, 1 dB on THD), so the configurations set
``set xtrtol=7`` (``[spice] init``), and the model bench writes the same
line into the .spiceinit of its transistor runs. KLU gives the same figures
within 0.03%. It runs the tone bench in three quarters of the time, so
tone.sp selects it (``.options klu``), but the response bench, which CI runs
23 times with the model bench's, in three times the time, so response and
the other benches keep the default solver. The tone runs of the first two
columns were made before tone.sp selected KLU; ``make convergence`` now runs
tone with KLU in every column.
``.option bypass=1`` was also tried, because it took a 6 us cut of the
response bench from 74 to 43 s. In tone runs at trtol=1 (``signoff sim`` with
``[spice] options = "bypass=1"``, made while the ladder switch was being
added) it moved THD at tt from -83.1 to -70.3 dBc and at ff_hot from -77.2 to
-72.5 dBc, so it is not used.

Run time
--------

Each whole-circuit bench ends as soon as its rows allow. The tuning loops
settle to 1% in 5.6 to 7.1 us and the corner stops moving about 10 us after
enable at 1 us, and ready rises 128 clocks (16 us) after the release, at
19.8 to 20.5 us. So tone runs 41 us and takes THD over the two periods from
21 to 41 us, after ready, with its settled values from 31 to 41 us.
response runs 32 us and measures from 12 to 32 us, one period of its 50 kHz
multi-tone, against the same window 2 us earlier, which must give the same
corner (within 0.04% in every run of CI). noise settles for 16 us before
its .op and .noise. trim_step, which no row needs, runs outside CI as
``make trim-step``. The planted fault of the model is tried at tt alone, on
row model_agreement_typical, because each try reruns the whole circuit.

The table gives each bench's runs in the CI run of the README (``.ci/run``
on a clean clone, eight runs side by side on 8 cores, one ngspice thread a
run). A run's CPU time equals its wall time within a few percent.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it simulates
     - Runs in CI
     - Longest run (s)
     - All runs (s)
   * - response
     - whole circuit, 32 us
     - 19 (three corners, 16 mismatch samples at tt)
     - 282
     - 4261
   * - noise
     - whole circuit with tune_ctrl's gates, 16 us, then .op and .noise
     - 3
     - 566
     - 1643
   * - model
     - block runs, the master at three codes, the model, and the response
       deck on the transistors
     - 3, and 1 for its planted fault
     - 318
     - 913
   * - logic_gates
     - tune_ctrl's gates with clkdet and bias, 21.5 and 28.5 us at trtol=1
     - 3
     - 293
     - 775
   * - tone
     - whole circuit, 41 us, KLU
     - 3
     - 265
     - 769
   * - response (signoff/crossings.toml)
     - whole circuit, 32 us, at ss_cold_fast_rc and ff_hot_low_vdd
     - 2
     - 195
     - 380
   * - reset_ramp (signoff/crossings.toml)
     - whole circuit on a supply ramp, 24 us
     - 3
     - 129
     - 376
   * - gate_lines (signoff/crossings.toml)
     - whole circuit at codes 1111, 1000 and 0000, 27 us
     - 1
     - 132
     - 132
   * - tuner_loops, ota_loop
     - AC loops and common-mode steps
     - 6, and 3 for the op amp's planted fault
     - 39
     - 169
   * - powerdown
     - whole circuit with tune_ctrl's gates and en low, 10 us
     - 2
     - 44
     - 84
   * - flow, logic, clkdet, slice1_loop
     - OpenROAD, Icarus and short block runs
     - 8
     - 55
     - 117

The three configurations took 164.6 CPU-minutes (149.6 for
signoff/blatune.toml with its three planted faults in 245 s, 14.5 for
signoff/crossings.toml and 0.5 for signoff/slice1.toml) and 27.9 minutes of
wall time after the build. The response bench alone takes 71 of those
minutes, because the 16 mismatch samples of the sigma rows run it whole.
Against the earlier CI run of 131.2 CPU-minutes, the repaired master's
devices made the whole-circuit runs slower (response 11 minutes more, noise
9, tone 3), the model bench's master runs at three codes added 4, and the
crossings' new rows 9 (response at the two crossings and gate_lines). The budget of
110 CPU-minutes is missed, and stands in signoff/pending with what was
tried: tune_ctrl in d_cosim (no gain until xtrtol was set), the benches at
xtrtol=7 (half the time), and the shortened windows, the model fault at tt,
the lighter logic_gates bench and KLU in tone (this table).
An earlier CI run, with tone at 38 us on the default solver, took 142.6
CPU-minutes. A second CI run of the same tree took 186.6 CPU-minutes and
32.4 minutes of wall time, so the machine's own speed moves the figure by
about 13%. With clkdet's pulse rebuilt from an RC delay, whose bench now
runs 12.6 us with gear and steps of at most 0.2 ns (about 20 s a corner), a
clean-clone CI run took 161.3 CPU-minutes (146.1 for signoff/blatune.toml
with its planted faults in 333 s, 14.6 for signoff/crossings.toml and 0.5
for signoff/slice1.toml) and 30 minutes of wall time in all, and a second
run of the same circuits 242.2 CPU-minutes and 44 minutes, on a machine
that ran its Python tests in 95 s against 53 s. On a machine of two cores the same work comes to 85 to 95
minutes, inside CI's 120.
