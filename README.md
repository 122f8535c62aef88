# Blatune

Blatune is a self-tuned third-order Bessel low-pass filter with a 500 kHz corner for the zero-IF baseband of a narrowband IoT receiver, on SKY130. It runs from 1.62 to 1.98 V over -40 to 85 C.

The filter is a leapfrog ladder of three fully differential R-MOSFET-C integrators. Passive res_high_po resistors carry the signal into a node X of each integrator, and a quad of nfet_01v8 devices in triode steers a tunable share of that current into the op amp's summing node and dumps the rest. The quads sit inside the filter loops, so their distortion is divided by the voltage scale factor F and by the loop gain (Moon, *Linearity Improvement Technique for CMOS Continuous-Time Filters*, sections 2.1 to 2.3). A switched-capacitor master holds Req = 1/(fclk C1) and F at every corner (same work, chapter 3).

```
            +------------------------------- filter --------------------------------+
 vinp/n --->| slice1: INT1 (damped) -----> INT2 (lossless) -----> INT3 (damped)     |---> voutp/n
            |   ota + quad + R + C          ota + quad + R + C     ota + quad + R + C |
            |   replica quad + Rm (the master's, beside INT1's quad)                |
            +-------------------------------^--------^-------------------------------+
                                       vcp  |        |  vcn   (gate lines of every quad)
 clk ----> clkgen --> phi1, phi2 --> tuner: differential SC integrator -> vd -+-> gate driver -> vcp, vcn
 trim[3:0] ------------------------>        F loop on the replica ----> vgcm -+
 iref ---> bias --> nb1 nb2 pb1 pb2 zb      ladder and buffers: vcm, vrefp, vrefn
 en -----> bias, ladder, clock gate (power-down); tune_ctrl: resets, ready   vcm ---> vcm pin
 clk ----> clkdet: clk_ok holds the resets while the clock stops            ready -> ready pin
```

## Results

Marks: X, a whole-circuit or slice bench on the extracted slice1 (Magic, capacitance only) with every other block as its schematic with estimated wire loads; S, a block bench on its schematic; M, the real-number model (beside the transistors where a row compares the two); RTL, tune_ctrl's SystemVerilog in Icarus; flow, tune_ctrl routed by the OpenROAD flow. In the whole-circuit benches tune_ctrl runs as its RTL in Icarus through ngspice's d_cosim, behind bridges at VDD/2 with its gates' pin loads and in front of kit buffers; its synthesised gates have a transistor-level bench of their own (logic_gates), and run in place of the RTL in the powerdown and noise benches (doc/simulation.rst). The three corners are those of a CI run on a clean clone (`.ci/run`, which runs `signoff run` on signoff/blatune.toml, signoff/crossings.toml and signoff/slice1.toml), and the crossings and mismatch sets are the runs of doc/crossings.rst.

| Row | Limit | tt | ss_cold | ff_hot | Mark | Run |
|---|---|---|---|---|---|---|
| THD, 100 kHz, 0.8 Vpp (dBc) | <= -60 | -82.3 | -100.9 | -76.2 | X | CI |
| THD under mismatch, worst of 16 samples (dBc) | <= -60 | -75.7 |  |  | X | `make mismatch-tone` |
| output amplitude of the tone (Vpp) | >= 0.8 | 0.809 | 0.813 | 0.803 | X | CI |
| corner against 500 kHz (%) | +/-5 | -0.01 | +3.15 | -0.43 | X | CI |
| corner at ss_cold_fast_rc and ff_hot_low_vdd (%) | +/-5 | +4.72, +2.59 |  |  | X | CI, crossings |
| master's Req against 1/(fclk C1), at its own level (%) | +/-0.3 (aim) | -0.17 | -0.35 | +0.12 | X | CI, noise |
| model's corner against the transistors' (%) | +/-2 | +0.04 | +0.17 | -0.38 | M, X | CI, model bench |
| corner sigma, 16 samples (%) | <= 2.5 | 2.30 |  |  | X | CI |
| corner sigma, 48 samples (%) | <= 2.5 | 2.20 |  |  | X | `make mismatch-response` |
| corner sigma split, master's and filter's shares, 48 samples (%) |  | 1.37, 1.71 |  |  | X | `make mismatch-split` |
| output offset sigma, 16 samples (mV) | <= 4 | 2.98 |  |  | X | CI |
| output offset sigma, 48 samples (mV) | <= 4 | 2.86 |  |  | X | `make mismatch-response` |
| passband gain (dB) | +/-0.5 | -0.07 | -0.04 | -0.13 | X | CI |
| deviation from the Bessel magnitude (dB) | <= 0.5 | 0.21 | 0.48 | 0.34 | X | CI (row at tt) |
| group-delay variation to 500 kHz (ns) |  | 29.1 | 26.0 | 28.8 | X | CI |
| supply power (mW) | <= 7 | 3.36 | 2.99 | 3.72 | X | CI (row at tt) |
| supply current with en low, clock running (uA) | <= 1 at tt | 0.0023 |  | 0.0124 | X | CI, powerdown (tune_ctrl's gates) |
| start-up (us) | <= 40 | 6.01 | 6.26 | 4.72 | X | CI |
| reset release after en (clocks) |  | 26 | 30 | 24 | X | CI, tone |
| ready after the release (clocks) | 128 | 128 | 128 | 128 | X | CI, tone |
| ready after the release, tune_ctrl's gates (clocks) | 128 | 128 | 128 | 128 | S | CI, logic_gates |
| the same on a 10 us supply ramp with en high (clocks) | 128 | 128 | 128 | 128 | S | CI, logic_gates |
| rst against rstb at the release, gates, supply up and on the ramp (ns) | <= 1 | 0.036, 0.054 | 0.16, 0.16 | 0.038, 0.058 | S | CI, logic_gates |
| op-amp differential phase margin (deg) | >= 55 | 61.4 | 65.5 | 59.1 | X | CI |
| op-amp common-mode phase margin, AC (deg) | >= 50 | 71.2 | 94.4 | 70.1 | X | CI |
| op-amp common-mode margin from a step, estimate (deg) |  | 68.7 | 67.1 | 69.6 | X | CI |
| tuning-loop phase margin, AC (deg) | >= 45 | 52.3 | 49.2 | 49.7 | X | CI |
| tuning-loop margin from a trim step, estimate (deg) |  | 76.3 | 73.0 | 72.4 | X | `make trim-step`, before the master's repair |
| dynamic range, 100 Hz to 100 MHz, estimate (dB) | >= 70 (stretch) | 64.1 | 66.3 | 62.3 | X | CI, missed |
| dynamic range to 500 kHz, estimate (dB) |  | 71.2 | 73.0 | 69.7 | X | CI |
| F of the master (Fm) | 4 +/-1% | 4.017 | 4.019 | 4.012 | X | CI, tone |
| clkdet time-out, clock stopped high (us) | 0.5 to 2 | 1.173 | 1.094 | 1.165 | S | CI |
| clkdet time-out, clock stopped low (us) | 0.5 to 2 | 1.111 | 1.032 | 1.102 | S | CI |
| clkdet, largest voltage held across a device as the clock returns (V) | <= 1.98 | 1.80 | 1.62 | 1.98 | S | CI |
| slice1 loop phase margin, extracted (deg) | >= 55 | 64.8 | 66.3 | 65.7 | X | CI, slice1 |
| slice1 DRC, LVS, extraction | pass | pass |  |  | X | CI, slice1 |
| resets held past the bias on a supply ramp (us) | >= 0 |  | 2.76 | 1.27 (0.97 at 1.62 V) | X | CI, crossings |
| gate lines below VDD at ff_hot_low_vdd, codes 0000 to 1111 (mV) | >= 100 | 70 |  |  | X | CI, crossings, missed |
| failed checks of the logic bench | 0 | 0 |  |  | M | CI, Icarus |
| tune_ctrl outputs unknown after reset | 0 | 0 |  |  | RTL | CI, Icarus |
| tune_ctrl slack, slow and fast corners, routed (ns) | >= 0 | 0.69, 0.21 |  |  | flow | CI, OpenROAD |
| tune_ctrl routing and antenna violations | 0 | 0 |  |  | flow | CI, OpenROAD |

The 16 mismatch samples of CI are the first 16 of the 48-sample set, with the same draws. The rows of the crossings (ss_cold_fast_rc, ff_hot_low_vdd) give their figures in the tt column. The dynamic range is an estimate: ngspice has no periodic noise analysis, so the output noise of a copy of the filter held at the settled gate voltages is integrated from 100 Hz to 100 MHz. It misses the stretch goal. doc/datasheet.rst is the reference manual, with the pins, the electrical table over the corners, the trim codes, the model's THD against frequency and its long spectrum.

![slice1 as drawn](doc/slice1_layout.png)

slice1, INT1 with the master's replica quad, drawn by `layout/slice1.tcl` (204 x 154 um): the op amp on the left with its halves mirrored, the quads, lead devices and resistors in the middle, and the integrating capacitors in quarters on the right. It passes the kit's KLayout DRC and Magic's full rules and matches its schematic in netgen (`signoff run signoff/slice1.toml`).

CI took 30 minutes on 8 cores on a clean clone (`.ci/run`: build and tests about a minute, then the three sign-offs), against its aim of 30. It printed 25.5 minutes of wall time and 146.1 CPU-minutes for signoff/blatune.toml (its three planted faults 333 s), 3.4 and 14.6 for signoff/crossings.toml and 0.2 and 0.5 for signoff/slice1.toml: 161.3 CPU-minutes in all, against a budget of 110 that stays open in signoff/pending. The response runs take most of them (doc/simulation.rst has every bench). A second clean-clone run of the same circuits took 242.2 CPU-minutes and 44 minutes, with its Python tests at 95 s against 53 s, and earlier runs of the tree before clkdet's pulse was rebuilt took 164.6 and 186.6, because the machine's speed varies. No run took more than 11.3 minutes among eight side by side (noise, in the slower run), against the 30-minute time-out. signoff/blatune.toml and signoff/slice1.toml end in SIGNOFF PASS, and signoff/crossings.toml in SIGNOFF OPEN, whose one failed row (gate_headroom) is listed in signoff/pending with the fifth-order version, the open findings of the design review and the CPU budget.

## Set-up and use

The project needs these tools on the machine: `signoff` (the sign-off command; only a last line of SIGNOFF PASS is signed off, while SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`), ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, GNU make, Python 3 with the klayout module (for the layout's picture only) and the SKY130 PDK under `$PDK_ROOT`.

Each of these two commands does its own set-up (the Python packages of `requirements.txt`, the netlists and the design script's values) on a fresh machine. Run the whole circuit at typical, which prints the figures of the tone and response benches at tt:

    make typical

Run the tests, which build everything (the leaves' netlists, tune_ctrl's gate netlist, the design script's values, the model's planning parameters, slice1's layout and the top's testbench netlist) and run the tests of the measurement code and the model:

    make test

`make signoff` runs the sign-off of the whole circuit, `make layout` draws slice1, `make model` runs the model bench at tt, `make model-sweeps` runs the model's THD against frequency, long spectrum and trim codes, `make datasheet-plots` draws the transistor runs of the datasheet, `make logic` and `make flow` run tune_ctrl's benches and its OpenROAD flow, `make trim-step` runs the trim step at the three corners, `make convergence` compares tone and response at xtrtol=7, trtol=1 and with KLU (doc/simulation.rst), `make tb-netlist` netlists the top's xschem testbench, `make crossings` runs the crossings and mismatch sets of doc/crossings.rst (about 130 runs; the two mismatch sets alone took 40 minutes side by side, four jobs each, on 8 cores), and `.ci/run` does what CI does.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf blocks: ota, ota_ctl, ota_se, ota_gate, bias, rmos_quad, c1_array, clkgen, clkdet; the top's symbol and its testbench |
| rtl/ | tune_ctrl, the control logic |
| synth/ | tune_ctrl's synthesis onto the kit's cells and its SPICE netlist |
| flow/ | tune_ctrl through the stock OpenROAD flow |
| model/ | the real-number model, its bench and its sweeps |
| spice/ | levels above the leaves: slice1, integ2, integ3, filter, tuner, blatune, tune_ctrl_cosim (tune_ctrl's RTL in d_cosim), and values.spice from the design script |
| design/ | the design script, which solves node scaling and the loading correction |
| benches/ | ngspice testbenches, with the chip's bench fixture (board.spice) and the chip with tune_ctrl in d_cosim (chip.spice) |
| measure/ | THD, response and settling measurements used by the benches |
| layout/ | the Magic script that draws slice1 (`make layout`) and the script that draws its picture (`make layout-png`) |
| signoff/ | the sign-off configurations (blatune, slice1, crossings), the locked limits and the list of open items |
| sweeps/ | the configuration of the runs outside CI |
| doc/ | the datasheet, design review, design failures, crossings and mismatch, simulation settings and run time, and the script that draws the datasheet's transistor plots |
| tests/ | tests of the measurement code and the model, the logic's testbenches, and the planted faults |
