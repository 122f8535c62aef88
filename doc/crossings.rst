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

clkdet's bench drives the clock through the top's clock input, which was a
clkbuf_4 when the figures below were taken and is now an and2_4 gated by en
(the time-outs at tt moved by less than 0.1 ns), takes pb1 from the bias leaf, stops the clock high at 4 us, restarts it at 7.03 us and stops
it low at 10.06 us. A time-out runs from the clock's last edge until clk_ok
falls through VDD/2, and the threshold is the timing node's voltage at that
moment. The peak is the timing node's highest voltage at 8 MHz, and clk_ok
comes back that long after the first rising edge of the restarted clock. The
CI corners come from ``signoff sim signoff/blatune.toml clkdet --corner tt``
(likewise ss_cold and ff_hot), the crossings from ``make crossings-blocks``.

.. list-table::
   :header-rows: 1

   * - Corner
     - time-out, stopped high (us)
     - time-out, stopped low (us)
     - peak at 8 MHz (V)
     - threshold (V)
     - clk_ok back (ns)
   * - tt
     - 1.207
     - 1.145
     - 0.080
     - 0.798
     - 0.98
   * - ss_cold
     - 1.117
     - 1.055
     - 0.074
     - 0.685
     - 1.7
   * - ff_hot
     - 1.206
     - 1.143
     - 0.089
     - 0.892
     - 0.6
   * - ff_hot_low_vdd
     - 1.039
     - 0.977
     - 0.089
     - 0.761
     - 0.9
   * - ss_cold_fast_rc
     - 0.884
     - 0.821
     - 0.095
     - 0.687
     - 126
   * - ff_hot_slow_rc
     - 1.529
     - 1.467
     - 0.069
     - 0.892
     - 0.7
   * - tt_cold
     - 1.131
     - 1.068
     - 0.082
     - 0.770
     - 0.8
   * - tt_hot
     - 1.253
     - 1.190
     - 0.079
     - 0.822
     - 0.7

Every time-out lies within the rows of 0.5 to 2 us, and the peak stays at
least 0.59 V below the threshold. The time-out follows the inverter's
threshold and the MIM corner, so it is shortest at ss_cold_fast_rc and
longest at ff_hot_slow_rc, while the 0.55 uA from pb1 stays within 4% at
the CI corners.
A clock stopped low times out 62 ns sooner, because its last discharge came
with the rising edge half a period before it stopped. At ss_cold_fast_rc the
first pulse after the restart leaves the timing node above the threshold, so
clk_ok returns one period later. While en is low, clk_ok stays below 1 uV.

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

Every case meets its rows (THD of -60 dBc, a corner within +/-5%, start-up
within 40 us). The corner misses the design goal of +/-2% at two crossings,
ss_cold_fast_rc (+4.16%) and ff_hot_low_vdd (+2.94%). At ff_hot_low_vdd,
vcn settles at 1.50 V, above the plan's VDD - 0.15 V, and the corner of the
response's earlier half window (10 to 30 us) differs by 1.75% from the
settled one, because the tuning settles at 9.3 us there.

The corner's budget
-------------------

The noise bench prints the master's settled Req against 1/(fclk C1) and a
slave quad's small-signal Req against the replica's large-signal one, both
at the settled gates. Each moves the corner by minus its own figure, and the table gives that move. The
capacitor factor of the design script (0.981) moves it by +1.94%. What is
left, the excess phase of the op amps against the lead devices with the
filter's parasitics, is the measured corner less the three.

.. list-table::
   :header-rows: 1

   * - Corner
     - corner (%)
     - master (%)
     - replica against slave (%)
     - capacitor factor (%)
     - remainder (%)
   * - tt
     - +0.00
     - +1.47
     - -0.01
     - +1.94
     - -3.40
   * - ss_cold
     - -0.01
     - -1.35
     - +0.35
     - +1.94
     - +0.35EM
   * - ff_hot
     - +1.60
     - +2.76
     - -0.50
     - +1.94
     - -0.50EM
   * - ff_hot_low_vdd
     - +2.94
     - +1.96
     - -0.49
     - +1.94
     - -0.47
   * - ss_cold_fast_rc
     - +4.16
     - +0.93
     - -0.47
     - +1.94
     - +1.76
   * - ff_hot_slow_rc
     - +1.95
     - +1.65
     - +0.59
     - +1.94
     - -2.23
   * - tt_cold
     - -0.42
     - +1.60
     - +0.07
     - +1.94
     - -4.03
   * - tt_hot
     - +0.45
     - +1.29
     - +0.03
     - +1.94
     - -2.81

The master and the replica stay within 2.5% together everywhere, so the
spread that remains lies in the filter itself: its remainder runs from -4.0%
cold to +1.8% at ss with the passives low. AC runs of the filter at the
settled gates of ss_cold and ss_cold_fast_rc (development runs) show the same
5.6% between the two whether or not INT2 and INT3 have lead devices, so the
lead devices are not its cause; what is, has not been found.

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
deviation as signoff prints it (n - 1 in the denominator gives the same to
two figures).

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
     - +0.00
     - +0.29
     - 1.89
     - -4.54
     - +4.85
     - sigma at most 2.5
   * - output offset (mV)
     - 48
     - 0.00
     - -0.25
     - 2.84
     - -7.20
     - +6.77
     - sigma at most 4
   * - passband gain (dB)
     - 48
     - -0.068
     - -0.057
     - 0.047
     - -0.154
     - +0.057
     - within +/-0.5
   * - Bessel deviation (dB)
     - 48
     - 0.216
     - 0.294
     - 0.189
     - 0.058
     - 1.170
     - at most 0.5, nominal
   * - THD (dBc)
     - 16
     - -83.0
     - 
     - 2.55
     - -84.5
     - -75.5
     - at most -60
   * - H2 (dBc)
     - 16
     - -115.0
     - 
     - 6.7
     - -99.2
     - -76.5
     - 
   * - Fm
     - 16
     - 3.990
     - 
     - 0.156
     - 3.732
     - 4.270
     - 

At 95% confidence the true sigma is at most 1.21 times a 48-sample
estimate: 2.29% for the corner and 3.43 mV for the offset, both within
their rows. The first 16 of these samples alone give 1.62% and 2.91 mV.

The worst tone sample (sample 6) has THD of -75.5 dBc, with H2 at
-76.6 dBc and H3 at -82.3 dBc: mismatch brings H2 back from the nominal
run's -115 dBc, and in three samples of 16 H2 is above H3. Every sample
meets -60 dBc and the typical goal of -70 dBc, and the output stays between
0.801 and 0.817 Vpp.

Three observations for the design:

- The corner's 3 sigma of mismatch (5.7%) is larger than the whole spread
  of the nominal corners and crossings. One sample in 48 reaches +4.85%
  at tt, so a sample like it at ss_cold_fast_rc (+4.16%) would miss the
  +/-5% row. The rows judge the corner at the nominal corners and its sigma
  at tt, and both hold.
- Four samples in 48 deviate from the 500 kHz Bessel by more than 0.5 dB
  (0.50, 0.60, 0.64 and 1.17 dB); the worst is the sample whose corner is
  -4.54%. The row bessel_typical judges the nominal run (0.216 dB).
- The master's F ratio Fm spreads with a sigma of 0.156 (3.9%) against its
  nominal 3.990: the F loop's amplifier offset and the replica's mismatch
  set it. THD does not follow it: the samples with the least and the most
  Fm give -79.4 and -81.5 dBc, and the worst THD has Fm 4.015.

The first 48-sample run lost sample 40: its response waveform held a
repeated time stamp, and the measurement's interpolation stopped on it. The
measurement now keeps the later of two rows at the same time, and the run
was repeated whole; 47 samples of the first run had given 1.91% and
2.80 mV.
