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

RESULTS_TABLE

Every figure moves by less than the bounds set for convergence (0.2% on the
corner, 0.002 on Fm, 1 dB on THD), so the configurations set
``set xtrtol=7`` (``[spice] init``), and the model bench writes the same
line into the .spiceinit of its transistor runs. KLU gives the same figures
but no steady gain, and the benches keep the default solver.
``.option bypass=1`` was also tried, because it halves the time of a 6 us
cut of the response bench; it moved THD at tt from -83.1 to -70.3 dBc and at
ff_hot from -77.2 to -72.5 dBc, so it is not used.

Run time
--------

RUNTIME_TABLE
