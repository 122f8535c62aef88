Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below sums up the failing case,
its severity, the fix that the design carries and the bench or run
that covers it. Where the cover is not built yet, the table says so, and the
open item stands in ``signoff/pending``. Figures in the failing-case column are the
reviewers' own estimates and small simulations, made before the design; the
design's figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An op amp's offset reaches the output with the ladder gain times
       1 + (1 - alpha)(Fx - 1), so 1 mV per op amp gives about 4.5 mV at the
       output against a 4 mV limit.
     - critical
     - Op amp input offset sigma of about 0.6 mV from large input pairs.
       The design script prints Fx and the offset gain of each integrator
       (3.4, 2.7 and 2.4, root sum of squares 5.0, from
       ``python3 design/blatune_design.py``, a calculation, not a
       simulation).
     - Row offset_sigma (response, 16 mismatch samples). The offset_gain
       bench injects 1 mV at each op amp in turn (``make crossings-offset``,
       see doc/crossings.rst).
   * - R2
     - At 0.8 Vpp the X swing of INT3 (about 16 mV) and a device's
       third-order coefficient near 1.25 V of gate give about -59 dBc.
     - major
     - Quads run near 150 uS per W/L = 2.5 device, INT3's smallest F_k is 4,
       THD counts harmonics 2 to 10.
     - Row thd at every corner; the tone bench prints each X swing.
   * - R3
     - The replica carries a DC Vds of dV/(2 Fm) while the slaves carry
       none, and a single-ended F loop and the ota_ctl offset move Req by
       several percent.
     - major
     - High overdrive, dV/(2 Fm) of 37.5 mV, the F loop senses
       Xm+ - Xm- against a ladder tap pair, Fm equals the integrators'
       per-input F.
     - Rows corner_frequency and corner_sigma. The noise bench prints the
       replica's large-signal Req against a slave quad's small-signal Req
       (slave_over_replica_pct) at every corner.
   * - R4
     - With the clock stopped the master has no DC state, so neither tuning
       loop could be probed, and the F loop had no bandwidth budget.
     - major
     - The F loop has a dominant pole on vgcm (ota_se with a large Miller
       capacitor). tuner_loops holds the master's DC state with a fixture
       that supplies the switched capacitors' average charge.
     - Row tuner_phase_margin; tuner_loops breaks every tuner amplifier, the
       F loop at vgcm and the Req loop at the gate lines.
   * - R5
     - INT3 drives the pins with a higher feedback factor than INT1, so one
       compensation can't suit all three op amps.
     - major
     - Miller capacitor and nulling device are instance parameters of the
       ota leaf, sized per integrator.
     - Rows opamp_phase_margin and cmfb_phase_margin; ota_loop breaks each
       op amp inside the whole filter, at both ends of the gate range.
   * - R6
     - INT1's resistors fell outside the planned range, and 60 pF of MIM
       can't reach the dynamic-range goal.
     - major
     - R and C come from the design script (node scaling, equations 2.13 and
       2.14 of the reference).
     - The design script's table; the noise bench (row dynamic_range,
       stretch).
   * - R7
     - With its outputs high the filter can stay stuck, because the quads
       and the input pairs are off.
     - major
     - While the chip is disabled, and until the bias is up, the outputs and
       summing nodes of every integrator are pulled to vss, which empties
       the integrating capacitors and keeps the input pairs on. The plan's
       target of vcm proved too weak (see the design failures). The resets
       release together on the bias block's bias_ok.
     - Rows startup and thd; the start-up runs from outputs forced to VDD
       and to 0 V at ss_cold and ff_hot (doc/crossings.rst).
   * - R8
     - The input stages' headroom rested on a typical Vgs.
     - minor
     - Wide pfet_01v8_lvt pairs with wells tied to their sources, single
       tails.
     - Rows opamp_phase_margin and tuner_phase_margin at ss_cold.
   * - R9
     - A stopped clock disables the filter while ready stays high.
     - minor
     - The clock must run while en is high. clkdet drops clk_ok within 0.5
       to 2 us of a stop, which holds the resets and drops ready.
     - The clock-stop runs at ss_cold and ff_hot show that the loops return
       to the working state when the clock restarts (doc/crossings.rst), and
       row logic_bench checks ready through both stops.
   * - R10
     - Clock products fall on bins 79 to 81 of the tone.
     - minor
     - THD counts harmonics 2 to 10.
     - Test of the THD code with the clock and its sidebands added.
   * - R11
     - The CPU time of a whole-circuit run was counted on too few devices.
     - minor
     - The tuner settles in about 10 us, the benches run 40 us and 60 us,
       the maximum step follows the signal.
     - Wall-clock time of each bench run during the whole sign-off,
       recorded in the README.
   * - R12
     - A master output common mode that follows the F loop reaches the
       summing nodes through Cint and destabilises the F loop.
     - major
     - ota_ctl fixes its own output common mode at vocm. A gate driver of
       two amplifiers with resistive sums makes vcp and vcn from vd and
       vgcm.
     - tuner_loops (F loop broken at vgcm with the master in place); row
       startup.
   * - R13
     - The sampled master lags the continuous replica, and a plate swinging
       the whole dV halves Req.
     - minor
     - Each C1 plate swings dV/2, between its reference and vcm.
     - Row corner_frequency. The noise bench prints the master's settled Req
       against 1/(fclk C1) (req_master_error_pct) at every corner.
   * - R14
     - Quads scaled by width don't track the replica.
     - minor
     - Every quad and the replica are whole quads of one unit device, each
       its own instance.
     - Rows corner_frequency and bessel_typical.
   * - R15
     - The start-up figure alone does not prove the filter tuned, and the
       corner needs a stated reference.
     - minor
     - tone and response print the gate drift across their windows, and
       response also the corner of the window half a window earlier. The
       -3 dB point is found against the lowest tone of the same run.
     - Test of the corner code with a flat 0.3 dB offset.
   * - R16
     - The iref pin loses current to the bench and floats in power-down.
     - minor
     - The bench source has 10 Mohm in parallel, and the disabled bias keeps
       a path from iref to vss.
     - The tone bench prints the iref pin voltage before and after enable.


Second round
------------

The first circuit's netlists, benches and sign-off waveforms, and the
plan's parts for the control logic, the clock detector, the drawn slice, the
model and the crossings, were reviewed in a second round. Figures in the
failing-case column are the reviewer's. Where the design's figures are
given, they come from ``signoff sim signoff/blatune.toml`` with INT1
extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - ota_se's systematic offset of about 6 mV settles the F loop at
       Fm = 3.87, attributed to the second stage running at twice the
       density of its mirror.
     - major
     - Both pairs of the differential-difference stage feed the mirror, so
       the densities were equal unloaded (0.2 mV of offset in a DC sweep).
       The offset came from each output stage's DC load, which the low
       first-stage gain turns into input offset (0.85 mV in the F loop,
       about 0.6 mV in each reference buffer), and from a pair that carried
       the whole dV/Fm. The F loop now compares each replica node with its
       own tap, and the output device of each instance is sized (wo) for its
       load current.
     - The tone bench prints fm: 3.990, 3.998 and 3.975 at tt, ss_cold and
       ff_hot, and 3.961 to 3.999 at the crossings.
   * - R18
     - The tone's output was 0.787 Vpp at tt and 0.781 Vpp at ff_hot.
     - minor
     - The source drives 0.412 Vpp a side; out_vpp is printed.
     - Row thd; out_vpp is 0.804 to 0.813 Vpp at every corner and crossing.
   * - R19
     - The Req loop's margin rested on an AC fixture with a behavioural
       charge source, the op amps' common-mode margins on T = H/(1 - H), and
       the fixture's comment had the phases inverted.
     - major
     - trim_step changes the trim from 1000 to 1001 after settling in a
       clocked whole-circuit run and reads the overshoot of vcp - vcn;
       ota_loop and tuner_loops step each common-mode reference by 10 mV.
       Both print a margin estimate from the overshoot. The fixture's
       comment says that it holds on phi2.
     - Rows tuner_phase_margin and cmfb_phase_margin, with
       cm_pm_estimate_deg beside them in CI; trim_step.pm_estimate_deg from
       ``make trim-step`` (doc/crossings.rst).
   * - R20
     - The corner ran from -0.5% to +3.4% over the three corners, and its
       parts were not known.
     - major
     - The phase-lead resistors are now triode devices on vcp, so their
       zeros track the tuned corner instead of the poly and MIM; the zeros
       moved down to 30.8, 12.0 and 11.1 MHz, and the capacitor factor was
       set again. The offset, replica and master prints are built.
     - Row corner_frequency (+0.0, -0.0 and +1.6% at tt, ss_cold and
       ff_hot); doc/crossings.rst gives the budget per corner. The goal of
       +/-2% at every crossing is missed at two crossings (doc/crossings.rst).
   * - R21
     - THD was only measured without mismatch, where H2 is absent.
     - major
     - A 16-sample tone run at tt records the worst THD and H2.
     - ``make mismatch-tone`` (doc/crossings.rst): the worst sample has
       THD of -75.5 dBc with H2 at -76.6 dBc; row thd.
   * - R22
     - The model would leave out the lead resistors and read the corner
       about 5% high.
     - critical
     - The model carries the lead devices and an exact update.
     - Row model_agreement at the three corners of CI (the model bench).
       At tt, -0.15% with -0.05% from the model and +0.09% from the
       transistors. tests/test_model.py checks that ideal op amps give the
       design script's corner within 0.1%; the fault int2_resistor_slip must
       move the row.
   * - R23
     - A clock detector on the phases is blind to a clock stopped high, and
       ready never returns after a stop.
     - major
     - clkdet watches the buffered clock and clk_ok holds the resets.
     - Row logic_bench (clock stopped high and low for 5 us and
       restarted, ready counted again after each), the clkdet bench's
       rows at the three corners of CI, and the clock-stop runs of
       doc/crossings.rst.
   * - R24
     - bias_ok read high at once on a supply ramp with en high, because
       okb's capacitor went to vss.
     - major
     - okb's capacitor goes to vdd. The supply-ramp run then still
       released the resets 0.3 us before nb1 had settled at ff_hot, so the
       capacitor grew from 36 to 64 um square (about 2 us of delay).
     - signoff/crossings.toml, row reset_hold (reset_ramp at ss_cold,
       ff_hot and ff_hot_low_vdd). Row logic_reset, whose Icarus cases
       start with en high from time zero and bias_ok rising later, and the
       supply start of row logic_bench.
   * - R25
     - slice1.spice took its sizes from a file it did not include, and two
       leaves lost their .subckt line.
     - major
     - slice1.spice includes values.spice, and every leaf is netlisted
       through its symbol. LVS reads build/lvs/slice1.spice, slice1.spice
       with the two leaves it holds.
     - signoff/slice1.toml in CI (drc, lvs, pex and row phase_margin).
   * - R26
     - Trim loaded on the falling clock edge would kick the summing node as
       phi2 begins.
     - minor
     - Trim loads on the rising edge, before phi1.
     - Row logic_bench checks that trim follows the pins only on a rising
       edge, and its fault trim_falling_edge (the register on the falling
       edge) must fail it. trim_step changes the trim pins on a rising
       clock edge.
   * - R27
     - A mended crossing could drop out of CI.
     - minor
     - Mended cases are rows in signoff/crossings.toml.
     - signoff/crossings.toml in CI.
   * - R28
     - The master's op amp slews on the 0.7 pC that each phi2 moves, so
       its Req is off by +1.5, -1.4 and +2.8% at tt, ss_cold and ff_hot,
       and the capacitor factor hides it at tt.
     - major
     - ota_ctl has a class AB output, the C1 switches are W = 10 um, and
       capacitors switched from vss and vdd return each C1's reference
       charge. At the master's own level its Req lies within -0.56 and
       +0.40% at the corners and crossings (code 1000) and at the end
       codes at tt, ss_cold and ff_hot; at 0.28 VDD it is +1.19% at
       ff_hot. The capacitor factor is re-centred to 0.966. The
       0.3% aim stays open in signoff/pending (master_transfer).
     - The noise bench's master figures at the eight corners and at codes
       0000 and 1111 at tt, ss_cold and ff_hot, recorded in
       doc/crossings.rst.
   * - R29
     - The corner reaches +4.2% at ss, 1.62 V, -40 C with passives low and
       +2.9% at ff, 1.62 V, 85 C with passives low, and 5.6% of spread
       between ss_cold and the first has no known cause.
     - major
     - The corner is +4.73% at ss_cold_fast_rc and +2.52% at
       ff_hot_low_vdd, now rows. AC runs of the filter at the settled gates
       place the spread in the op amps' lift of the corner, 4.4% at tt and
       10.7% at ss_cold_fast_rc, mostly from an offset of the op amps'
       common-mode loop. Its repair through slice1's layout is open
       (signoff/pending, corner_centring).
     - Row corner_crossings of signoff/crossings.toml (response at both
       crossings); the budget per corner and the AC split in
       doc/crossings.rst.
   * - R30
     - The clocked benches were not shown to be converged, and the
       transistor-level counter counted 130 clocks in the whole circuit.
     - major
     - tune_ctrl runs as its RTL in the whole-circuit benches, where
       ngspice forces trtol=1; tone and response at tt and ff_hot give the
       same corner within 0.02%, Fm within 0.0001 and THD within 0.05 dB at
       xtrtol=7, which the configurations set. The gates' bench counts at
       trtol=1.
     - ``make convergence`` (doc/simulation.rst); rows tone_ready and
       logic_gates_ready (exactly 128 clocks) at the three corners.
   * - R31
     - vcn settles at 1.50 V at ff, 1.62 V, 85 C, where the gate driver's
       output device has about 0.12 V left, and a lower code needs more.
     - major
     - The gate drivers are ota_gate amplifiers, whose driven pfet output
       keeps 29 to 32 dB of loop gain 50 mV below VDD (18 to 24 dB with
       ota_se). The quads' gate drive is still open: at code 0000 vcn
       settles 70 mV below VDD at that crossing.
     - Rows gate_headroom and gate_floor of signoff/crossings.toml (bench
       gate_lines, codes 1111, 1000 and 0000 in one run); gate_headroom is
       missed at code 0000 and stands in signoff/pending.
   * - R32
     - The model's agreement is partly made by construction: its charge
       factor comes from the master with the gates held, and several
       parameters are typed in.
     - minor
     - The model bench measures the charge per phi2 at codes 0000, 1000
       and 1111 against the replica's own current, interpolates by code,
       and takes CTL_LIMIT, CLK_TIMEOUT_NS, BIAS_DELAY_NS, IREF_MIN and
       F_RATE from block runs. The model lies within 0.4% of the
       transistors, and within 0.8% at a charge factor of 1. The factors
       reach 1.014 at ss_cold, so the aim of 1 +/- 0.003 stays open in
       signoff/pending (model_charge_factor).
     - Rows model_agreement and model_agreement_typical, with the agreement
       at a charge factor of 1 and the three factors printed beside them.
   * - R33
     - CI took 70 minutes on 8 cores and about 500 CPU-minutes, and could
       not finish on 2 cores.
     - major
     - tune_ctrl runs in d_cosim with kit buffers at its outputs, the
       benches run at xtrtol=7, and simulated time that no row needs is
       taken out (R37).
     - The CPU minutes of each configuration that .ci/run prints, recorded
       in the README. The 110 CPU-minute budget is missed and stands in
       signoff/pending.
   * - R34
     - With en low the chip drew 25.3 uA at tt and 32.6 uA at ff_hot.
     - minor
     - The reference ladder has a pfet switch driven by pb1, which the
       disabled bias opens; 2.2 nA at tt and 11.8 nA at ff_hot.
     - Rows powerdown_current (tt) and powerdown_current_hot (printed at
       ff_hot), with tune_ctrl's gates at transistor level.
   * - R35
     - A dac_bridge is an ideal source, so the resets and code lines could
       switch the analog blocks with ideal edges at a fixed level.
     - major
     - Every input of the RTL is an adc_bridge at VDD/2 with the gates'
       pin capacitance from the kit's Liberty, and every output a
       dac_bridge at the corner's supply into a kit buffer (buf_4 on rst
       and rstb, buf_2 on the code lines and ready).
     - Every whole-circuit bench; row logic_gates_skew and the others of
       logic_gates at the three corners.
   * - R36
     - The fifth order's wider trim asks alpha to cover 0.28 to 0.79, beyond
       the gate drivers' headroom at ff, 1.62 V, 85 C.
     - major
     - Open: built with the fifth-order version (signoff/pending,
       blatune5).
     - End-code runs of the fifth-order filter, once built.
   * - R37
     - Priced at the plan's ceilings, the third order's configurations
       needed about 130 CPU-minutes.
     - critical
     - trim_step leaves CI for ``make trim-step``; noise settles for 16 us;
       tone runs 41 us with its window after ready; response runs 32 us,
       with the settling check on a window 2 us earlier; the model fault
       runs at tt only, on row model_agreement_typical; logic_gates loads
       clkin with clkgen's pin capacitance.
     - The run times of doc/simulation.rst and the CPU minutes that
       .ci/run prints.
   * - R38
     - The fifth order's offset gains give about 3.9 mV of output offset
       sigma against 4 mV with the shared ota.
     - major
     - Open: built with the fifth-order version (signoff/pending,
       blatune5).
     - offset_sigma of blatune5, once built.
   * - R39
     - Without a timescale the RTL never leaves time zero in d_cosim, and
       unbridged trim pins would load 0000.
     - major
     - rtl/tune_ctrl.sv carries ```timescale 1ns/1ps``, every input is
       bridged, and the tone bench prints the release and ready in clocks.
     - Row tone_ready (exactly 128 clocks at the three corners) and the
       supply ramp of logic_gates.
   * - R40
     - The clock kept running into clkbuf_4 and clkdet with en low, and the
       logic's own leakage would drop out of a d_cosim run.
     - minor
     - An and2_4 of clk and en replaces the clock buffer, and powerdown
       runs tune_ctrl's gates.
     - Rows powerdown_current and powerdown_current_hot.
   * - R41
     - At 10 MHz the phases fall below 50 ns, and the op amps' lag moves the
       corner by about 1% per 1.6 MHz of clock.
     - minor
     - Run at 6.4 and 9.6 MHz at tt and ss_cold: within 2% of fclk/16 at
       tt, +5.09 and +2.72% at ss_cold, and clkgen's phases 49.85 and 48.82
       ns at 9.6 MHz. Open in signoff/pending (clock_set_corner).
     - Response, noise and clkgen runs with tclk set, recorded in
       doc/crossings.rst.
   * - R43
     - A clock stopped high and then returned put 3.05 V across clkdet's
       pulse device at ff_hot.
     - minor
     - An and2b of the clock and its RC-delayed copy makes the pulse, so
       every node stays between the rails.
     - Row clkdet_stress at the three corners.
