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
 en -----> bias (power-down), resets released once the bias is up           vcm ---> vcm pin
```

## Results

Every figure below is from the schematic (leaf netlists from xschem, levels above in SPICE, junction areas and estimated wire loads), made by `signoff run signoff/blatune.toml`. Nothing is drawn or extracted yet, and no figure comes from a model.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| THD, 100 kHz, 0.8 Vpp differential output | <= -60 dBc (-70 at tt, stretch) | -83.0 dBc | -99.8 dBc | -77.1 dBc |
| corner against 500 kHz, nominal code | within +/-5% | +1.0% | -0.5% | +3.4% |
| corner sigma, 16 fixed-seed mismatch samples | <= 2.5% | 1.68% | | |
| output offset sigma, same samples | <= 4 mV | 2.65 mV | | |
| passband gain at 50 kHz | within +/-0.5 dB | -0.06 dB | -0.04 dB | -0.12 dB |
| largest deviation from the 500 kHz Bessel, up to 1 MHz | <= 0.5 dB | 0.26 dB | | |
| supply power | <= 7 mW | 3.36 mW | | |
| start-up of the gate lines to 1% | <= 40 us | 2.7 us | 4.8 us | 3.3 us |
| op amp differential margin, least of three | >= 55 deg | 67.5 deg | 69.0 deg | 66.4 deg |
| op amp common-mode margin, least of three | >= 50 deg | 73.6 deg | 96.9 deg | 72.7 deg |
| tuner loops and amplifiers, least margin | >= 45 deg | 57.4 deg | 52.1 deg | 48.8 deg |
| dynamic range, .noise estimate with the clock stopped | >= 70 dB (stretch) | 64.4 dB | 66.5 dB | 62.7 dB |

The dynamic range is an estimate: ngspice has no periodic noise analysis, so the output noise of a copy of the filter held at the settled gate voltages is integrated from 100 Hz to 100 MHz. It misses the stretch goal. The model's agreement, the control logic and its flow, and the layout of slice1 are not built yet; `signoff/pending` lists them, and the verdict is SIGNOFF OPEN.

Run times are wall-clock times of each ngspice run (one thread) during `signoff run signoff/blatune.toml` on a machine with 8 cores, all busy with other runs. The tone bench (60 us) took 6.1 to 6.5 minutes a run (6.2 at ss_cold), the response bench (40 us) 3.8 to 4.3 and the noise bench 3.7 to 3.9, within the 8 and 5 minutes that the plan allows for one core; the whole run took about 16 minutes.

## Set-up and use

The project needs these tools on the machine: `signoff` (the sign-off command; only a last line of SIGNOFF PASS is signed off, while SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`), ngspice, xschem, GNU make, Python 3 and the SKY130 PDK under `$PDK_ROOT`.

Each of these two commands does its own set-up (the Python packages of `requirements.txt`, the netlists and the design script's values) on a fresh machine. Run the whole circuit at typical, which prints the figures of the tone and response benches at tt:

    make typical

Run the tests, which build everything and run the measurement code's tests:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf blocks: ota, ota_ctl, ota_se, bias, rmos_quad, c1_array, clkgen |
| spice/ | levels above the leaves: slice1, integ2, integ3, filter, tuner, blatune, and values.spice from the design script |
| design/ | the design script, which solves node scaling and the loading correction |
| benches/ | ngspice testbenches |
| measure/ | THD, response and settling measurements used by the benches |
| layout/ | the Magic script that draws slice1 (`make layout`) and the script that draws its picture (`make layout-png`) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review and design failures |
