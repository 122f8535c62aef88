Blatune datasheet
=================

Blatune is a self-tuned third-order Bessel low-pass filter with a 500 kHz
corner for the zero-IF baseband of a narrowband IoT receiver, on SKY130. It
runs from 1.62 to 1.98 V over -40 to 85 C. Three fully differential
R-MOSFET-C integrators form a leapfrog ladder, and their triode quads sit
inside the filter loops, so that their distortion is divided by the voltage
scale factor F and by the loop gain (Moon, *Linearity Improvement Technique
for CMOS Continuous-Time Filters*, sections 2.1 to 2.3). A switched-capacitor
master clocked at 8 MHz holds Req = 1/(fclk C1) and F at every corner (same
work, chapter 3), and a 4-bit code trims C1.

::

               +------------------------------ filter -------------------------------+
    vinp/n --->| INT1 (damped) ---------> INT2 (lossless) ---------> INT3 (damped)   |---> voutp/n
               |  ota + quad + R + C       ota + quad + R + C        ota + quad + R + C |
               |  replica quad + Rm (the master's, beside INT1's quad)                |
               +------------------------------^--------^------------------------------+
                                         vcp  |        |  vcn
    clk ---> buffer -+-> clkgen --> phi1, phi2 --> master integrator -> vd -+-> gate drivers
                     +-> clkdet --> clk_ok                                    |
    trim[3:0] ---> tune_ctrl --> C1 code          F loop on the replica --> vgcm
    en ----------> tune_ctrl --> rst, rstb, ready
    iref --------> bias --> bias_ok, bias lines      ladder and buffers --> vcm, vrefp, vrefn

Figures are marked by where they come from: X, a run of the whole circuit
with slice1 (INT1 and the replica) extracted from its layout with
capacitance only and every other block as its schematic with estimated wire
loads; S, a schematic run; M, the real-number model. Each names its run. The
corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, res and cap high)
and ff_hot (ff, 85 C, 1.98 V, res and cap low); min and max are taken over
those three, and typical is tt.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - differential input, common mode at vcm
   * - voutp, voutn
     - output
     - differential output, common mode at vcm, 0.8 Vpp differential full scale
   * - vcm
     - output
     - buffered signal common mode, 0.28 VDD, for the driving stage
   * - clk
     - input
     - 8 MHz reference clock, CMOS levels
   * - iref
     - input
     - 10 uA bias reference current, sunk by the pin
   * - en
     - input
     - enable, high active; low powers the filter down and resets the tuning
   * - trim0 to trim3
     - input
     - C1 code, trim3 the most significant bit, nominal 1000
   * - ready
     - output
     - high once the tuning has settled, 128 clocks after the resets release
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - clock
     - 8 MHz, 1 ns edges; it must run while en is high
   * - reference current
     - 10 uA into iref
   * - source
     - 2 x 100 ohm, common mode from the vcm pin
   * - load
     - 2 pF and 50 kohm to vcm on each output

Gains are referred to the source voltage.

Electrical characteristics
--------------------------

Unless a row says otherwise, the figures come from the sign-off of
signoff/blatune.toml in a CI run on a clean clone (``.ci/run``), where the
model bench gives the model's agreement at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Mark, run
   * - corner against 500 kHz, code 1000
     - -0.43
     - -0.01
     - 3.15
     - %
     - X, row corner_frequency
   * - corner at ss_cold_fast_rc and ff_hot_low_vdd, code 1000
     - 2.59
     - 
     - 4.72
     - %
     - X, row corner_crossings of signoff/crossings.toml
   * - master's Req against 1/(fclk C1), at its own level, code 1000
     - -0.35
     - -0.17
     - 0.12
     - %
     - X, noise bench
   * - corner of the model against the transistors
     - -0.38
     - 0.04
     - 0.17
     - %
     - M and X, row model_agreement
   * - corner sigma, 16 mismatch samples at tt
     - 
     - 2.30
     - 
     - %
     - X, row corner_sigma
   * - output offset sigma, 16 mismatch samples at tt
     - 
     - 2.98
     - 
     - mV
     - X, row offset_sigma
   * - passband gain at 50 kHz
     - -0.132
     - -0.068
     - -0.037
     - dB
     - X, row passband_gain
   * - deviation from the Bessel magnitude to 1 MHz
     - 0.21
     - 0.21
     - 0.48
     - dB
     - X, response bench (row at tt)
   * - group-delay variation to 500 kHz
     - 26.0
     - 29.1
     - 29.1
     - ns
     - X, response bench
   * - THD, 100 kHz, 0.8 Vpp output
     - -100.9
     - -82.3
     - -76.2
     - dBc
     - X, row thd
   * - output amplitude of the 100 kHz tone
     - 0.803
     - 0.809
     - 0.813
     - Vpp
     - X, tone bench
   * - start-up, en to gate lines within 1%
     - 4.72
     - 6.01
     - 6.26
     - us
     - X, row startup
   * - reset release after en
     - 24
     - 26
     - 30
     - clocks
     - X, tone bench
   * - ready after the reset release
     - 128
     - 128
     - 128
     - clocks
     - X, row tone_ready; S, rows logic_gates_ready and
       logic_gates_ramp_ready (tune_ctrl's gates, also on a 10 us supply
       ramp with en high)
   * - supply power, running
     - 2.99
     - 3.36
     - 3.72
     - mW
     - X, tone bench (row at tt)
   * - supply current, en low
     - 0.0023
     - 0.0023
     - 0.0124
     - uA
     - X, powerdown bench with tune_ctrl's gates (row at tt, printed at ff_hot)
   * - output noise, 100 Hz to 100 MHz (estimate)
     - 136.5
     - 176.7
     - 217.1
     - uVrms
     - X, noise bench
   * - dynamic range, 100 Hz to 100 MHz (estimate)
     - 62.3
     - 64.1
     - 66.3
     - dB
     - X, row dynamic_range
   * - dynamic range, 100 Hz to 500 kHz (estimate)
     - 69.7
     - 71.2
     - 73.0
     - dB
     - X, noise bench
   * - op-amp differential phase margin, least of three
     - 59.1
     - 61.4
     - 65.5
     - deg
     - X, row opamp_phase_margin
   * - op-amp common-mode phase margin, least of three
     - 70.1
     - 71.2
     - 94.4
     - deg
     - X, row cmfb_phase_margin
   * - tuning loops' least phase margin
     - 49.2
     - 52.3
     - 52.3
     - deg
     - X, row tuner_phase_margin
   * - slice1 op-amp loop phase margin
     - 64.8
     - 64.8
     - 66.3
     - deg
     - X, signoff/slice1.toml
   * - master's F (Fm)
     - 4.012
     - 4.017
     - 4.019
     - 
     - X, tone bench
   * - clkdet time-out, clock stopped high
     - 1.094
     - 1.173
     - 1.173
     - us
     - S, row clkdet_timeout_high
   * - clkdet time-out, clock stopped low
     - 1.032
     - 1.111
     - 1.111
     - us
     - S, row clkdet_timeout_low
   * - clkdet, largest voltage across a device as the clock returns
     - 1.62
     - 1.80
     - 1.98
     - V
     - S, row clkdet_stress

The dynamic range is an estimate. ngspice has no periodic noise analysis,
so the noise bench lets the whole circuit settle, stops the clock, and runs
.noise on a copy of the filter held at the settled gate voltages. It leaves
out the noise that the clock folds down and the gate lines' own noise. The
figure of the specification's row is integrated over the bench's whole band
(100 Hz to 100 MHz); the passband figure is integrated to 500 kHz.

Trim
----

The code switches binary units of C1 in both arrays of the master, about
1.5% of the corner a step.

.. list-table::
   :header-rows: 1

   * - Code
     - Model, tt (%)
     - Model, ss_cold (%)
     - Transistors, ss_cold (%)
     - Model, ff_hot (%)
     - Transistors, ff_hot (%)
   * - 0000
     - -12.06
     - -8.40
     - -8.76
     - -12.57
     - -12.17
   * - 0001
     - -10.56
     - 
     - 
     - 
     - 
   * - 0010
     - -9.06
     - 
     - 
     - 
     - 
   * - 0011
     - -7.56
     - 
     - 
     - 
     - 
   * - 0100
     - -6.05
     - 
     - 
     - 
     - 
   * - 0101
     - -4.54
     - 
     - 
     - 
     - 
   * - 0110
     - -3.02
     - 
     - 
     - 
     - 
   * - 0111
     - -1.50
     - 
     - 
     - 
     - 
   * - 1000
     - +0.03
     - +3.33
     - +3.15
     - -0.81
     - -0.43
   * - 1001
     - +1.56
     - 
     - 
     - 
     - 
   * - 1010
     - +3.09
     - 
     - 
     - 
     - 
   * - 1011
     - +4.63
     - 
     - 
     - 
     - 
   * - 1100
     - +6.17
     - 
     - 
     - 
     - 
   * - 1101
     - +7.72
     - 
     - 
     - 
     - 
   * - 1110
     - +9.28
     - 
     - 
     - 
     - 
   * - 1111
     - +10.84
     - +13.90
     - +13.89
     - +9.72
     - +10.08

The model's corner at every code comes from ``make model-trim`` at tt and
``make model-trim-extremes`` at ss_cold and ff_hot (M), on the parameters
that the model bench wrote with the master repaired. The transistors' corner
at 0000 and 1111 comes from the trim stress runs (X, ``signoff sim
sweeps/crossings.toml trim_0000 --corner ss_cold --samples 0``, likewise
trim_1111 and ff_hot), and at 1000 from the model bench's transistor runs
(X). The range is -12.1 to +10.8% at tt, about 1.53% a step, and the model
lies within 0.5% of the transistors at every code run on both.

.. image:: model_trim.png


Distortion and spectrum
-----------------------

The model gives THD at full scale against frequency and a long spectrum with
the clock's spurs, which are too long for the transistors
(``make model-thd``, ``make model-spectrum``, model at tt). The model's
distortion comes from the quads' cubic term, fitted from their DC sweeps at
40 mV, and from the op amps' output limit; it leaves out the op amps' own
nonlinearity.

.. list-table::
   :header-rows: 1

   * - Tone (kHz)
     - THD, model (dBc)
     - output (Vpp)
   * - 10
     - -151.1
     - 0.820
   * - 20
     - -135.4
     - 0.820
   * - 50
     - -112.0
     - 0.818
   * - 100
     - -94.7
     - 0.810
   * - 150
     - -85.1
     - 0.796
   * - 200
     - -79.4
     - 0.778
   * - 300
     - -73.1
     - 0.728

At 100 kHz the transistors give -83.1 dBc at tt (X, CI), against -94.7
dBc from the model, so the model's distortion is a lower bound: the op amps'
own third harmonic dominates on the transistors and the model leaves it out.
The source is held at full scale (0.206 V peak a side), so the output falls
with the Bessel response above 100 kHz.

.. image:: model_thd.png

The long spectrum is 500 us of a 100 kHz full-scale tone after 20 us of
settling (``make model-spectrum``, M, tt). The ripple of the gate lines at
fclk modulates the quads, which puts sidebands at 7.9 and 8.1 MHz of -81.7
and -81.5 dBc and smaller ones around 16 MHz. The model is symmetric, so
the clock itself does not reach the differential output; on the chip its
feedthrough is set by the matching of the two sides and is not modelled.

.. image:: model_spectrum.png

Response and start-up
---------------------

.. image:: response_corners.png

Magnitude and group delay of the response bench's multi-tone on the
transistors at the three corners (X, ``make datasheet-plots``, which runs
the model bench and draws its transistor runs). The group delay varies by
29.4 ns at tt, 30.0 ns at ss_cold and 26.1 ns at ff_hot, about 5% of the
559 ns delay, over the passband to 500 kHz.

.. image:: startup.png

The gate lines vcp and vcn after en rises at 1 us, from the same runs. The
bias is up after about 2 us, the resets release on a clock edge once
tune_ctrl has synchronised en, and the loops settle to 1% within about 7 us;
ready follows 128 clocks (16 us) after the release.

Control and clock
-----------------

tune_ctrl synchronises en with two flip-flops, holds rst and rstb while en,
bias_ok or clk_ok is low (clearing its synchroniser, counter and ready
asynchronously), releases both resets on one rising clock edge, raises ready
128 clocks later and then stops its counter. The trim pins are loaded on the
rising clock edge, ahead of the phi1 that sets a new unit's plates to vcm.
clkdet drops clk_ok when the clock stops high or low, so the loops restart
from their start values and ready counts again when it returns. Each rising
clock edge empties its timing capacitor through a pulse that an and2b makes
from the clock and an RC-delayed copy of it (2.0 ns at ff_hot to 4.3 ns at
ss_cold), so no node of the detector leaves the rails when a stopped clock
returns, and no device holds more than the supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - failed checks of the logic bench around the model
     - 0
     - row logic_bench, Icarus (M and RTL)
   * - outputs unknown after reset
     - 0
     - row logic_reset, Icarus (RTL)
   * - worst slack at the slow corner (ss, 100 C, 1.60 V), 5% derate
     - 0.69 ns
     - row flow_slack_slow, OpenROAD flow, routed
   * - worst slack at the fast corner (ff, -40 C, 1.95 V), 5% derate
     - 0.21 ns
     - row flow_slack_fast
   * - routing and antenna violations
     - 0
     - row flow_violations
   * - clkdet time-out, clock stopped high
     - 1.094 to 1.173 us
     - clkdet bench (S)
   * - clkdet time-out, clock stopped low
     - 1.032 to 1.111 us
     - clkdet bench (S)
   * - clk_ok back after the first rising edge of a returning clock
     - 1.3 to 4.2 ns
     - clkdet bench (S)

tune_ctrl maps onto 32 sky130_fd_sc_hd cells with 14 flip-flops, and the
whole-circuit benches simulate that netlist at transistor level.

Integration
-----------

xschem/blatune.sym has every pin of the top in the order of
spice/blatune.spice. Its netlist includes spice/blatune.spice and
build/blatune_leaves.spice by paths from the Blatune root (``make
tb-netlist`` builds the leaves' netlists and that file), so ngspice must
run from the root or have it on its source path. The testbench must bring
the kit's device models and standard cells, as the kit's examples do (the
sky130 .lib at the corner and sky130_fd_sc_hd.spice), and ngspice needs
``set ngbehavior=hsa``. xschem/blatune_tb.sch places the symbol with the
bench's source and load and runs the 100 kHz tone at tt (``make
tb-netlist``, then ``ngspice -b blatune_tb.spice`` in build/tb); with
slice1 as its schematic it gave THD of -83.3 dBc and 0.810 Vpp (S).

The real-number model in model/ has the same ports with real-valued signal
pins and its power pins under ``ifdef USE_POWER_PINS``. It runs in Icarus
(-g2012) with the parameters that the model bench writes at a corner, or
with the plan's parameters in model/params.

Not run
-------

Mismatch was run at tt only (16 samples in CI, 48 and 16 in
doc/crossings.rst). No figure comes from an RC extraction or from a layout
of any block other than slice1. The op amps' own distortion, the noise that
the clock folds down and the gate lines' noise are in no figure. ready's
timing is judged in Icarus only: at transistor level and ngspice's default
tolerances the counter decides a race within one time step and counted 130
clocks at tt (doc/failures.rst). The whole-circuit runs of doc/crossings.rst
other than its clkdet section were made before the control logic joined the
top.
