Crossings and mismatch
======================

These runs lie outside CI. Each is a make target that calls ``signoff sim``
on ``sweeps/crossings.toml``, which holds the corners of CI, the crossings of
the specification's ranges and the specification's limits as rows. Every
whole-circuit run below simulates slice1 extracted from its layout (``c``
parasitics) and every other block as its schematic with estimated wire
loads, one ngspice thread a run. The offset injection alone runs on the
schematic of slice1, because it names the op amps' input devices.

The whole-circuit runs were made before tune_ctrl and clkdet joined the top,
when bias_ok released the resets through an inverter and a buffer. Since
then the stress benches at tt show the same recovery with the control
logic: after the clock stopped high or low for 5 us the gate lines settle
within 2.21 and 2.15 us of the restart, and after a 10 us supply ramp with
en high within 13.3 us of time zero, with the resets released 1.99 us after
the bias settled (THD -83.2, -83.2 and -83.1 dBc; ``signoff sim
sweeps/crossings.toml clock_stop_high --corner tt --samples 0``, likewise
clock_stop_low and supply_ramp).

Except for the clock-activity detector's section and the 48-sample mismatch
set, the figures below were taken before clkdet's pulse was rebuilt from an
RC delay. In the CI run of the rebuilt circuit the corner moved by at most
0.07 percentage points at the CI corners and at the two crossings that CI
runs (+3.15% at ss_cold, +4.72% at ss_cold_fast_rc and +2.59% at
ff_hot_low_vdd).

+--------------------+---------+------+-------+--------+
| Corner             | Process | VDD  | Temp  | res,   |
|                    |         |      |       | cap    |
+====================+=========+======+=======+========+
| tt                 | tt      | 1.80 | 27    | nom    |
+--------------------+---------+------+-------+--------+
| ss_cold            | ss      | 1.62 | -40   | high   |
+--------------------+---------+------+-------+--------+
| ff_hot             | ff      | 1.98 | 85    | low    |
+--------------------+---------+------+-------+--------+
| ff_hot_low_vdd     | ff      | 1.62 | 85    | low    |
+--------------------+---------+------+-------+--------+
| ss_cold_fast_rc    | ss      | 1.62 | -40   | low    |
+--------------------+---------+------+-------+--------+
| ff_hot_slow_rc     | ff      | 1.98 | 85    | high   |
+--------------------+---------+------+-------+--------+
| tt_cold            | tt      | 1.80 | -40   | nom    |
+--------------------+---------+------+-------+--------+
| tt_hot             | tt      | 1.80 | 85    | nom    |
+--------------------+---------+------+-------+--------+

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
   * - ``make crossings-blocks``
     - ota_loop, tuner_loops, clkgen, clkdet and noise at the five crossings
   * - ``make crossings-whole``
     - tone and response at the five crossings
   * - ``make crossings-stress``
     - the stress cases, reset_ramp, the trim codes and the trim step at
       ss_cold and ff_hot
   * - ``make crossings-offset``
     - offset_gain at all eight corners, on the schematic
   * - ``make mismatch-response``
     - response at tt, 48 fixed-seed mismatch samples
   * - ``make mismatch-split``
     - the corner's sigma of the response set split into the master's and
       the filter's shares
   * - ``make mismatch-tone``
     - tone at tt, 16 fixed-seed mismatch samples
   * - ``make crossings``
     - all of the above

The three corners of CI are also in the README, from ``.ci/run``.

Block benches at the crossings
------------------------------

From ``make crossings-blocks``. The op amps' margins are the least of the
three op amps at alpha 0.3 and 0.75, the tuning margin the least of the
tuner's amplifiers and loops, and the estimates come from the overshoot of
a 10 mV step of each common-mode reference.

.. list-table::
   :header-rows: 1

   * - Corner
     - op amp PM (deg)
     - CM PM (deg)
     - CM PM from step (deg)
     - tuner PM (deg)
     - phase (ns)
     - gap (ns)
     - DR (dB)
   * - ff_hot_low_vdd
     - 60.3
     - 71.9
     - 71.9
     - 62.2
     - 60.4
     - 1.96
     - 62.4
   * - ss_cold_fast_rc
     - 64.7
     - 90.5
     - 65.1
     - 64.5
     - 59.5
     - 2.70
     - 65.1
   * - ff_hot_slow_rc
     - 60.7
     - 73.1
     - 70.2
     - 68.6
     - 60.8
     - 1.46
     - 63.6
   * - tt_cold
     - 61.0
     - 71.4
     - 68.3
     - 57.7
     - 60.3
     - 1.96
     - 65.6
   * - tt_hot
     - 61.3
     - 71.5
     - 69.7
     - 56.4
     - 60.4
     - 1.85
     - 63.1

Every margin meets its row (55, 50 and 45 degrees), and clkgen keeps phases
of at least 50 ns and gaps of at least 1 ns. The dynamic range is the
stretch goal's .noise estimate and misses 70 dB everywhere.

Clock-activity detector
-----------------------

clkdet's bench drives the clock through the top's clock input (an and2_4
gated by en), takes pb1 from the bias leaf, stops the clock high at 4 us,
restarts it at 7.03 us, stops it low at 10.09 us and restarts it at
12.09 us. A time-out runs from the clock's last edge until clk_ok falls
through VDD/2, and the threshold is the timing node's voltage at that
moment. The peak is the timing node's highest voltage at 8 MHz, and clk_ok
comes back that long after the first rising edge of the restarted clock.
The voltage across the devices is the largest that lasts 0.5 ns or more
between any two terminals of one of clkdet's own devices (R1, C1, M1 to M4
and C2), from the stop high to the end of the run. The CI corners come from
``signoff sim signoff/blatune.toml clkdet --corner tt`` (likewise ss_cold
and ff_hot), the crossings from ``make crossings-blocks``, all on the
schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - time-out, stopped high (us)
     - time-out, stopped low (us)
     - peak at 8 MHz (V)
     - threshold (V)
     - clk_ok back after high (ns)
     - clk_ok back after low (ns)
     - across its devices (V)
   * - tt
     - 1.173
     - 1.111
     - 0.089
     - 0.799
     - 2.5
     - 1.8
     - 1.80
   * - ss_cold
     - 1.094
     - 1.032
     - 0.077
     - 0.686
     - 4.2
     - 3.4
     - 1.62
   * - ff_hot
     - 1.165
     - 1.102
     - 0.103
     - 0.892
     - 1.7
     - 1.3
     - 1.98
   * - ff_hot_low_vdd
     - 1.001
     - 0.939
     - 0.103
     - 0.761
     - 2.2
     - 2.2
     - 1.62
   * - ss_cold_fast_rc
     - 0.856
     - 0.793
     - 0.104
     - 0.688
     - 5.7
     - 6.2
     - 1.62
   * - ff_hot_slow_rc
     - 1.496
     - 1.433
     - 0.075
     - 0.892
     - 2.0
     - 0.8
     - 1.98
   * - tt_cold
     - 1.103
     - 1.040
     - 0.088
     - 0.770
     - 2.3
     - 1.8
     - 1.80
   * - tt_hot
     - 1.214
     - 1.152
     - 0.090
     - 0.822
     - 2.5
     - 1.8
     - 1.80

Every time-out lies within the rows of 0.5 to 2 us, and the peak stays at
least 0.58 V below the threshold. The time-out follows the inverter's
threshold and the MIM corner, so it is shortest at ss_cold_fast_rc and
longest at ff_hot_slow_rc. A clock stopped low times out 62 ns sooner,
because its last discharge came with the rising edge half a period before it
stopped. clk_ok returns on the first rising edge after either stop, and
while en is low it stays below 1 uV.

No device holds more than the supply. At the instant of an edge the
and2b's output (M1's gate) passes the supply by up to 22 mV at ff_hot for
less than 0.1 ns, which the 0.5 ns hold leaves out. The kit's inverter and
buffer that make clk_ok are not in the figure, since no device of
clkdet's own touches their outputs.

Whole circuit at the crossings
------------------------------

From ``make crossings-whole``. Start-up counts from en rising at 1 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD (dBc)
     - H2 (dBc)
     - out (Vpp)
     - start-up (us)
     - Fm
     - corner (%)
     - gain (dB)
     - Bessel (dB)
     - power (mW)
   * - ff_hot_low_vdd
     - -75.3
     - -115.8
     - 0.800
     - 9.3
     - 3.961
     - +2.94
     - -0.17
     - 0.34
     - 2.98
   * - ss_cold_fast_rc
     - -75.3
     - -112.6
     - 0.805
     - 7.2
     - 3.978
     - +4.16
     - -0.12
     - 0.67
     - 3.00
   * - ff_hot_slow_rc
     - -90.1
     - -119.0
     - 0.813
     - 5.8
     - 3.999
     - +1.95
     - -0.04
     - 0.19
     - 3.70
   * - tt_cold
     - -80.1
     - -112.6
     - 0.809
     - 5.8
     - 3.991
     - -0.42
     - -0.07
     - 0.16
     - 3.34
   * - tt_hot
     - -85.0
     - -117.0
     - 0.809
     - 6.8
     - 3.989
     - +0.45
     - -0.07
     - 0.22
     - 3.37

These runs predate the master's repair, and the corner's budget below
gives the corner at every crossing since. Every case meets its rows (THD of -60 dBc, a corner within +/-5%, start-up
within 40 us). The corner misses the design goal of +/-2% at two crossings,
ss_cold_fast_rc (+4.16%) and ff_hot_low_vdd (+2.94%). At ff_hot_low_vdd,
vcn settles at 1.50 V, above the plan's VDD - 0.15 V, and the corner of the
response's earlier half window (10 to 30 us) differs by 1.75% from the
settled one, because the tuning settles at 9.3 us there.

The corner's budget
-------------------

The noise bench prints the master's settled Req against 1/(fclk C1), once
with the replica's summing nodes at 0.28 VDD and once at the level where the
master holds them, and a slave quad's small-signal Req against the replica's
large-signal one, all at the settled gates. Each moves the corner by minus
its own figure, and the table gives that move. The capacitor factor of the
design script (0.966) moves it by +3.52%. What is left, the excess phase of
the op amps against the lead devices with the filter's parasitics, is the
measured corner less the three. The corner comes from the response bench and
the rest from the noise bench, both at code 1000 (``signoff sim
signoff/blatune.toml response --corner tt --samples 0``, likewise noise and
the other CI corners, and ``sweeps/crossings.toml`` for the crossings).

.. list-table::
   :header-rows: 1

   * - Corner
     - corner (%)
     - master (%)
     - master at its own level (%)
     - master's level against 0.28 VDD (mV)
     - replica against slave (%)
     - capacitor factor (%)
     - remainder (%)
   * - tt
     - +0.01
     - -0.34
     - +0.14
     - -3.9
     - -0.05
     - +3.52
     - -3.11
   * - ss_cold
     - +3.13
     - +0.21
     - +0.35
     - -2.4
     - +0.36
     - +3.52
     - -0.97
   * - ff_hot
     - -0.42
     - -1.19
     - -0.12
     - -5.5
     - -0.59
     - +3.52
     - -2.15
   * - ff_hot_low_vdd
     - +2.52
     - -0.35
     - +0.39
     - -3.9
     - -0.53
     - +3.52
     - -0.12
   * - ss_cold_fast_rc
     - +4.73
     - -0.45
     - +0.56
     - -2.8
     - -0.49
     - +3.52
     - +2.15
   * - ff_hot_slow_rc
     - +2.48
     - +0.34
     - +0.33
     - -5.8
     - +0.56
     - +3.52
     - -1.93
   * - tt_cold
     - -1.28
     - -0.87
     - +0.11
     - -4.8
     - +0.02
     - +3.52
     - -3.95
   * - tt_hot
     - +1.13
     - +0.17
     - +0.44
     - -3.3
     - +0.00
     - +3.52
     - -2.57

The master now holds its Req within 0.6% everywhere (1.2% at ff_hot with
the replica at 0.28 VDD), so the spread of 6.1% from tt_cold to
ss_cold_fast_rc lies in the filter itself. The corner meets its +/-5% rows
everywhere but misses the +/-2% aim at ss_cold, ss_cold_fast_rc,
ff_hot_low_vdd and ff_hot_slow_rc. At ff_hot_slow_rc the gates still moved
by 1.2 mV between the response's two windows (0.54% of corner).

The filter's part was split in AC runs of a copy of the filter held at each
corner's settled gates (development runs with decks of their own, with slice1
extracted as in the noise bench). Each row
gives what that part adds to the corner, taking the parts out one after the
other from the top, with ideal op amps once they are out. The AC copy agrees
with the transient within 0.2% at tt, ss_cold and ss_cold_fast_rc, and reads
0.6 to 0.7% low at the two ff corners, where the settled gates of both
benches agree to 0.1 mV; that difference is not explained.

.. list-table::
   :header-rows: 1

   * - Part
     - tt (%)
     - ss_cold (%)
     - ff_hot (%)
     - ss_cold_fast_rc (%)
     - ff_hot_low_vdd (%)
   * - AC copy at the settled gates
     - -0.16
     - +3.23
     - -1.12
     - +4.65
     - +1.92
   * - slice1's drawn parasitics
     - +0.67
     - +0.54
     - +0.86
     - +0.72
     - +0.93
   * - INT1's op amp
     - +3.27
     - +3.11
     - +3.78
     - +4.00
     - +4.42
   * - INT2's op amp
     - +1.57
     - +1.99
     - +2.04
     - +4.19
     - +2.80
   * - INT3's op amp
     - -0.42
     - +0.50
     - -0.02
     - +2.52
     - +0.78
   * - lead devices
     - -8.26
     - -8.37
     - -8.06
     - -7.97
     - -8.13
   * - wires and reset switches
     - +0.03
     - +0.03
     - +0.02
     - +0.02
     - +0.02
   * - quad capacitances
     - 0.00
     - -0.02
     - +0.01
     - -0.02
     - +0.01
   * - res_high_po capacitance
     - +0.11
     - +0.09
     - +0.13
     - +0.08
     - +0.13
   * - Cint's MIM edge against C1's
     - -0.18
     - +1.16
     - -1.46
     - -1.48
     - -1.48
   * - all of the above taken out
     - +3.04
     - +4.19
     - +1.58
     - +2.61
     - +2.43
   * - capacitor factor less master and replica
     - +3.13
     - +4.09
     - +1.74
     - +2.58
     - +2.64

With every part out the copy gives the capacitor factor less the master's
and the replica's figures within 0.2% at every corner, so the time
constants R Cint hold no hidden error. The op amps lift the corner by 4.4%
at tt and 10.7% at ss_cold_fast_rc, while the lead devices take back 8.0 to
8.4% everywhere, and their sum, the filter's own spread, runs from -3.8% at
tt to +2.7% at ss_cold_fast_rc. The edge term of the kit's MIM model moves
C1's small units more than the integrating capacitors, by -1.5% with the
capacitors low and +1.2% with them high. Between ss_cold and ss_cold_fast_rc
the op amps add 5.1% (INT2 2.2, INT3 2.0, INT1 0.9), the MIM edge -2.7% and
the master and replica -1.6%. Swapping the op amps' own compensation and
common-mode passives to the other corner moves the corner by 0.25%, a pF on
a summing node moves it by 0.35% at every corner, and a one-pole op amp with
the measured gain at 500 kHz accounts for 1 to 2% only. C1 drawn with the
integrating capacitors' unit would remove the MIM term, which at
ss_cold_fast_rc partly cancels the op amps, and would take that crossing to
about +6.1%.

The op amps' small-signal behaviour is not the cause. In the same AC copy
each op amp's gain at 500 kHz is 62, 52 and 49 (INT1 to INT3) at tt and 84,
71 and 66 at ss_cold_fast_rc, within 3 degrees of a single pole up to
5 MHz, with 2.0 pF of input capacitance and 320 to 375 ohm of output
resistance at both slow corners. The cause is a DC offset of the op amp's
common-mode loop. At -40 C the pfet_01v8_lvt pair of the common-mode
amplifier (M11 and M12, W/L 4/2) needs about 1.03 V of gate-source voltage,
which leaves its tail (M10) 0.15 V against a saturation voltage of 0.14 V,
so the tail carries 18.4 uA and the two sides 1.2 uA apart. Each op amp's
output then sits 22.4 mV below vcm at ss_cold and ss_cold_fast_rc, 11.4 mV
at tt, 15.8 mV at ff_hot and 25.3 mV at ff_hot_low_vdd, and the filter's
quads and lead devices run from a lower source than the master's replica,
which sits at vcmr. Ideal op amps given the same offset reproduce 2.3 of the
4.4% of the op amps' lift at tt, 3.6 of 5.6 at ss_cold and 9.5 of 10.7 at
ss_cold_fast_rc. The corner moves by 0.42% a mV of that offset at
ss_cold_fast_rc, where vcp settles at 1.364 V and the devices that steer
into the summing node have the least overdrive, against 0.16% a mV at
ss_cold, which is why the lift nearly doubles there.

A common-mode pair of W/L 16/1 takes the offset to -2.1, -0.6, -6.3, -0.6
and -17.5 mV at tt, ss_cold, ff_hot, ss_cold_fast_rc and ff_hot_low_vdd, and
the AC copy's corner to -2.65, -0.57, -4.26, -5.34 and -0.73% (from -0.83,
+2.69, -1.98, +3.93 and +1.02%), with the capacitor factor still to be
re-centred by about +2.5%. The spread falls from 5.9 to 4.8%, and the offset
left at ff_hot_low_vdd has another cause. The ota is drawn in slice1, so the
change goes through the layout script and its checks with the common-mode
loop's margin, settling and noise, and it stands open (signoff/pending,
corner_centring). These are development runs of AC copies with decks of
their own.

The master at the trim codes
----------------------------

The noise bench at codes 0000 and 1111 (``signoff sim signoff/blatune.toml
noise --corner ss_cold --samples 0 --at trim3=0``, and ``--at trim0=1 --at
trim1=1 --at trim2=1`` for 1111) gives the master's Req against
1/(fclk C1), with the replica's summing nodes at 0.28 VDD and, after the
slash, at the master's own level.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0000 (%)
     - 1000 (%)
     - 1111 (%)
   * - tt
     - +0.88 / +0.11
     - +0.34 / -0.14
     - -0.04 / -0.34
   * - ss_cold
     - +0.17 / -0.15
     - -0.21 / -0.35
     - -0.52 / -0.54
   * - ff_hot
     - +1.87 / +0.40
     - +1.19 / +0.12
     - +0.63 / -0.17

At the master's own level the error lies within -0.54 and +0.40% at every
corner and code, and it falls by about 0.5% from 0000 to 1111 at each
corner: the larger C1 moves more charge through the same op amp and
switches in each phi2. The +/-0.3% aim is missed at ss_cold at 1111 and at
ff_hot at 0000, and, with the replica at 0.28 VDD, at ff_hot at every code,
where the master holds its summing nodes 5.5 mV below that level.

Stress cases at ss_cold and ff_hot
----------------------------------

From ``make crossings-stress``. Each 60 us run ends with the normal tone,
whose last two periods give THD, and the settling of the gate lines is
counted from the end of the disturbance.

.. list-table::
   :header-rows: 1

   * - Case
     - THD ss_cold / ff_hot (dBc)
     - settling ss_cold / ff_hot (us)
     - note
   * - op-amp outputs and summing nodes at VDD at power-up
     - -97.9 / -77.1
     - 6.3 / 6.5
     - from en rising at 1 us
   * - the same at 0 V
     - -97.9 / -77.1
     - 7.1 / 7.1
     - from en rising at 1 us
   * - supply ramp of 10 us, en high
     - -97.9 / -77.1
     - 14.8 / 11.0
     - from time zero; resets released 2.7 / 1.0 us after nb1 and
       vdd - pb1 settled to 2%
   * - clock stopped high for 5 us
     - -97.9 / -77.1
     - 1.1 / 1.8
     - from the restart
   * - clock stopped low for 5 us
     - -97.9 / -77.1
     - 1.2 / 1.8
     - from the restart
   * - twice full scale for 10 us
     - -97.9 / -77.1
     - 0 / 0
     - 1.61 Vpp at the output during the overload, gates within 1%
       throughout
   * - en low for 2 us
     - -97.9 / -77.1
     - 6.3 / 4.9
     - from en rising again

Every start and every overload ends in the working state, with the same THD,
Fm (3.998 and 3.975) and output amplitude as the tone bench.

The first stress run found the resets released too early on the supply
ramp. With okb's capacitor at 36 um square, reset_ramp's waveforms give a
release 0.3 us before nb1 settled at ff_hot (5.86 against 6.17 us) and
0.6 us after at ss_cold. The first version of the ramp measurement took
pb1 against ground, which follows the supply until the ramp ends, and
printed -1.0 and -4.0 us for the same waveforms; it now takes vdd - pb1.
The capacitor grew to 64 um square, and the case is the row reset_hold of
``signoff/crossings.toml`` at ss_cold, ff_hot and ff_hot_low_vdd.

Trim codes and the trim step
----------------------------

.. list-table::
   :header-rows: 1

   * - Run
     - ss_cold
     - ff_hot
   * - corner at 0000 (%)
     - -10.37
     - -10.07
   * - corner at 1111 (%)
     - +8.83
     - +11.81
   * - trim 1000 to 1001: step of vcp - vcn (mV)
     - 5.29
     - 8.44
   * - overshoot (%)
     - 1.26
     - 0.40
   * - margin from the overshoot (deg)
     - 70.4
     - 72.5

The Req loop's AC margin in tuner_loops is 67.3 degrees at ss_cold and 74.5
degrees at ff_hot (loop d2), beside the estimates above.

The trim step has no row and left CI for its own target, ``make
trim-step``, which runs it at tt, ss_cold and ff_hot with tune_ctrl in
d_cosim, the ladder switch and the gated clock input:

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - trim 1000 to 1001: step of vcp - vcn (mV)
     - 7.14
     - 5.31
     - 8.49
   * - overshoot (%)
     - 0
     - 0.26
     - 0.43
   * - margin from the overshoot (deg)
     - 76.3
     - 73.0
     - 72.4

With no overshoot the estimate is the critically damped loop's 76.3
degrees, so the figure at tt is a lower bound. The runs are schematic with
slice1 extracted (X).

Gate lines at ff_hot_low_vdd
----------------------------

Each gate driver is an ota_gate amplifier. Its nfet_01v8_lvt pair and
pfet_01v8_lvt mirror drive a common-source pfet_01v8 of W/L 240/1 against a
10 uA sink, so the pull-up is the driven device, in moderate inversion.
A tie of about 190 kohm from each input to the amplifier's supply switch
lifts the common mode of its resistive sum to about 0.85 V for the pair,
and the legs of the sums to vss grew from 75.42 to 125.8 um,
which keeps the feedback factor at 0.24. The gate_driver bench breaks the
vcp driver's loop at its output, with its sum and gate RC as the load, and
moves vgcm until the output sits 400, 100 and 50 mV below VDD (``signoff
sim sweeps/crossings.toml gate_driver --corner tt``, likewise the other
corners). The ota_se figures come from a development copy of the same
bench with the former driver and its former sum.

.. list-table::
   :header-rows: 1

   * - Corner
     - loop gain at 400 / 100 / 50 mV below VDD, ota_gate (dB)
     - the same, ota_se (dB)
     - least margin, ota_gate (deg)
     - supply, ota_gate (uA)
   * - tt
     - 65.5 / 51.6 / 31.9
     - 58.0 / 31.5 / 21.5
     - 75.7
     - 42.1
   * - ss_cold
     - 65.0 / 52.0 / 31.7
     - 59.9 / 34.8 / 24.4
     - 80.8
     - 39.2
   * - ff_hot
     - 65.2 / 48.9 / 29.9
     - 55.7 / 28.8 / 18.1
     - 72.0
     - 45.5
   * - ff_hot_low_vdd
     - 63.0 / 48.0 / 28.9
     - 54.1 / 28.9 / 19.5
     - 70.6
     - 41.4

The supply current counts the ties and the current that the output sends
into its sum. 50 mV below VDD the output device is in triode, where its
gm is about its gds at 85 C, so the gain there comes from the first stage
alone and the crossover falls from 1.4 to 0.7 MHz.

The gate_lines bench starts at code 1111, steps to 1000 at 13 us and to
0000 at 20 us, and averages each code's lines over its last microsecond
(``signoff run signoff/crossings.toml`` in CI). The lines at ss_cold and
ff_hot are the noise bench's settled gates at each code (``signoff sim
signoff/blatune.toml noise --corner ss_cold --samples 0 --at trim3=0``,
likewise the other codes and ff_hot). Before the master's repair the stress
benches, which start at their code and carry the response's tones, gave the
same lines as gate_lines within 0.5 mV at ff_hot_low_vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcp at 1111 / 1000 / 0000 (V)
     - vcn at 1111 / 1000 / 0000 (V)
     - least distance below VDD (mV)
   * - ss_cold
     - 1.429 / 1.409 / 1.385
     - 1.308 / 1.331 / 1.356
     - 191
   * - ff_hot
     - 1.507 / 1.478 / 1.445
     - 1.606 / 1.637 / 1.673
     - 307
   * - ff_hot_low_vdd
     - 1.388 / 1.360 / 1.328
     - 1.483 / 1.514 / 1.550
     - 70

The row gate_headroom of ``signoff/crossings.toml`` asks for 100 mV at
ff_hot_low_vdd and is missed at code 0000, where vcn settles at 1.550 V.
The drivers reach that level with about 40 dB of loop gain, but the level
is what the quads need: a unit device there needs 4.7 mV more gate for
each 1% more conductance, so 100 mV with a little margin needs about 8%
more conductance per unit at the same gate (a wider unit device or a re-centred
alpha, through the design script, the lead devices and slice1's layout, at
the cost of overdrive and so of linearity at every corner). The F loop also
settles short there, at Fm = 3.82 at code 1000 (3.77 with the ota_se
drivers, development runs that printed the replica and reference nodes),
because its own ota_se output at vgcm = 1.44 V runs into the triode region
of its pull-up: a development run of that amplifier as a follower at
ff_hot_low_vdd gives 2.7 mV of input error at 1.44 V against 0.5 mV at
1.2 V. With Fm at 4 the vcn devices would need about 7% more conductance
again, and vcn would rise by about another 35 mV.

Corner set by the clock
-----------------------

The master holds Req = 1/(fclk C1), so the corner follows fclk/16. The
response and noise benches take the clock period as tclk (``signoff sim
signoff/blatune.toml response --corner tt --samples 0 --at
tclk=104.1667n``, likewise noise, ss_cold and tclk=156.25n), and the clkgen
bench the same (``signoff sim signoff/blatune.toml clkgen --corner ss_cold
--at tclk=104.1667n``). The corner is given against fclk/16, the master as
the noise bench prints it, with the replica at the level where the master
holds its summing nodes after the slash.

.. list-table::
   :header-rows: 1

   * - Corner, clock
     - corner against fclk/16 (%)
     - master (%)
     - least phase (ns)
     - least gap (ns)
   * - tt, 6.4 MHz
     - +0.09
     - +0.83 / -0.22
     - 75.89
     - 1.93
   * - tt, 8 MHz
     - +0.01
     - +0.34 / -0.14
     - 60.27
     - 1.93
   * - tt, 9.6 MHz
     - +1.26
     - -0.85 / -0.98
     - 49.85
     - 1.93
   * - ss_cold, 6.4 MHz
     - +5.09
     - +0.10 / -0.40
     - 74.86
     - 2.79
   * - ss_cold, 8 MHz
     - +3.13
     - -0.21 / -0.35
     - 59.23
     - 2.79
   * - ss_cold, 9.6 MHz
     - +2.72
     - -0.62 / -0.59
     - 48.82
     - 2.79
   * - ff_hot, 9.6 MHz
     -
     -
     - 50.34
     - 1.49

At tt the corner stays within the +/-2% aim over the range. At ss_cold it
misses the aim at every clock, because the filter's own part of the corner
is already +3.1% there at 8 MHz (see the corner's budget), and it grows as
the gates fall with the clock. The master misses +/-0.3% at 9.6 MHz at
both corners and at 6.4 MHz at tt, where it tracks the replica's continuous
ramp with a phase that is a larger or smaller share of the clock.

At 9.6 MHz half a clock is 52.08 ns, and clkgen's phases fall below 50 ns
at tt and ss_cold. Its gaps come from the NOR gates, the output buffers and
two dlygate4sd3 cells, which take 2.79 ns at ss_cold against 1.49 ns at
ff_hot. A development copy with the second delay cell of each chain
replaced by dlygate4sd1 gave 50.08 ns at tt and 1.33 ns gaps at ff_hot,
while its run at ss_cold measured no phases and was not pursued. With cell delays that scale 1.9 times from
ff_hot to ss_cold, 50 ns phases at ss_cold leave about 1.1 ns of gap at
ff_hot against the 1 ns floor, so only a clkgen whose gaps are set by a
less process-dependent delay can meet both, and the item stays in
signoff/pending.

Offset injection
----------------

From ``make crossings-offset``: the output offset for 1 mV at one op amp's
input, in a copy of the filter at the settled gates, against the design
script's gain (``python3 design/blatune_design.py``), which assumes alpha
0.5.

.. list-table::
   :header-rows: 1

   * - Corner
     - INT1
     - INT2
     - INT3
   * - design script
     - 3.42
     - 2.70
     - 2.39
   * - tt
     - 3.02
     - 2.41
     - 2.13
   * - ss_cold
     - 2.96
     - 2.32
     - 2.06
   * - ff_hot
     - 3.12
     - 2.62
     - 2.31
   * - ff_hot_low_vdd
     - 3.12
     - 2.66
     - 2.34
   * - ss_cold_fast_rc
     - 3.20
     - 2.82
     - 2.49
   * - ff_hot_slow_rc
     - 2.84
     - 2.02
     - 1.80
   * - tt_cold
     - 3.03
     - 2.42
     - 2.15
   * - tt_hot
     - 3.01
     - 2.39
     - 2.11

The measured gains are 11% below the script's at tt and follow alpha: they
rise where alpha is low (passives low) and fall where it is high, as
1 + (1 - alpha)(Fx - 1) says.

Mismatch
--------

From ``make mismatch-response`` and ``make mismatch-tone``: fixed-seed
mismatch samples at tt, slice1 extracted. Sigma is the samples' standard
deviation as signoff prints it (n - 1 in the denominator). Both sets were
run again with the master repaired, and the response set once more with
clkdet's pulse rebuilt from an RC delay (the rows below the corner's
Bessel deviation are from the tone set before that).

.. list-table::
   :header-rows: 1

   * - Figure
     - samples
     - nominal
     - mean
     - sigma
     - least
     - most
     - row
   * - corner (%)
     - 48
     - -0.01
     - +0.02
     - 2.20
     - -5.64
     - +3.71
     - sigma at most 2.5
   * - output offset (mV)
     - 48
     - 0.00
     - -0.57
     - 2.86
     - -6.94
     - +7.24
     - sigma at most 4
   * - passband gain (dB)
     - 48
     - -0.068
     - -0.064
     - 0.034
     - -0.138
     - +0.001
     - within +/-0.5
   * - Bessel deviation (dB)
     - 48
     - 0.214
     - 0.379
     - 0.293
     - 0.073
     - 1.176
     - at most 0.5, nominal
   * - THD (dBc)
     - 16
     - -82.2
     - 
     - 2.26
     - -84.6
     - -75.7
     - at most -60
   * - H2 (dBc)
     - 16
     - -106.7
     - 
     - 5.3
     - -98.5
     - -76.6
     - 
   * - Fm
     - 16
     - 4.017
     - 
     - 0.140
     - 3.847
     - 4.285
     - 

The corner's sigma is 2.20% and the offset's 2.86 mV. With the master
repaired and before clkdet's pulse was rebuilt the same set gave 2.43% and
3.00 mV, and the earlier design 1.89% and 2.84 mV. Every device added moves
the draws, so much of each change is the draws' own, and clkdet's devices
reach neither the filter nor the master. At 95% confidence the true sigma
is at most 1.21 times a 48-sample estimate, 2.66% for the corner, beyond
its row, and 3.46 mV for the offset. The first 16 samples, the draws that
CI takes, give 2.30% and 2.98 mV. One sample of 48 (-5.64%) misses the
+/-5% row at tt itself, and 11 deviate from the Bessel shape by more than
0.5 dB.

The master reaches the filter only through the gate lines, so ``make
mismatch-split`` (``python3 -m measure.split`` on the run's folder) fits
each sample's corner against its settled vcp and vcn by least squares and
prints, per sample, the part that the gates explain (the master's share)
and the rest (the filter's own). The noise bench can't split it, because
its replica and slave are copies with mismatch draws of their own.

.. list-table::
   :header-rows: 1

   * - Run
     - corner sigma (%)
     - master's share (%)
     - filter's share (%)
     - fitted slopes, vcp and vcn (% a mV)
   * - ``make mismatch-response``, 48 samples
     - 2.20
     - 1.37
     - 1.71
     - +0.413, -0.205
   * - CI, 16 samples
     - 2.30
     - 1.64
     - 1.73
     - +0.634, -0.357

AC runs of the filter copy at tt's settled gates with each line moved by
5 mV (a development run, before clkdet's pulse was rebuilt) give +0.279
and -0.133% a mV, below both fits, so the fits give the master part of the
filter's own spread that happens to follow the gate lines. With those slopes
the earlier 48 samples split into 1.06% for the master and 2.01% for the
filter. The gate lines themselves spread with a sigma of 10.3 mV (vcp) and
16.4 mV (vcn). The filter's share, the quads' units against the
replica's, the resistors and Cint, is the larger, and the aims of 1% for the
corner and 2 mV for the offset stay open (signoff/pending, mismatch).

The worst tone sample (sample 10) has THD of -75.7 dBc: mismatch brings
H2 back from the nominal run's -106.7 dBc to as high as -76.6 dBc. Every
sample meets -60 dBc and the typical goal of -70 dBc, and the output stays
between 0.803 and 0.816 Vpp.

Two observations for the design:

- The corner's 3 sigma of mismatch (7.3%) is larger than the whole spread
  of the nominal corners and crossings (6.0%), so a sample near the mean at
  ss_cold_fast_rc (+4.73%) has almost no margin on the +/-5% row. The rows
  judge the corner at the nominal corners and its sigma at tt.
- The master's F ratio Fm spreads with a sigma of 0.140 (3.5%) against its
  nominal 4.017: the F loop's amplifier offset and the replica's mismatch
  set it.

The first 48-sample run of the earlier design lost sample 40: its response
waveform held a repeated time stamp, and the measurement's interpolation
stopped on it. The measurement now keeps the later of two rows at the same
time, and the run was repeated whole.
