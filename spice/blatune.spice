.include "spice/filter.spice"
.include "spice/tuner.spice"

.subckt blatune vinp vinn voutp voutn vcm clk iref en trim0 trim1 trim2 trim3 ready vdd vss

xbias iref en nb1 nb2 pb1 pb2 zb bias_ok vdd vss bias

* clock input for clkgen, clkdet and tune_ctrl, held low while en is low
xclkgate clk en vss vss vdd vdd clkin sky130_fd_sc_hd__and2_4

* resets held while en, bias_ok or clk_ok is low; ready 128 clocks after release
xclkdet clkin en pb1 clk_ok vdd vss clkdet
* tune_ctrl is the bench's: its RTL in d_cosim, or its gate netlist
xctrl clkin en bias_ok clk_ok trim0 trim1 trim2 trim3 rstq rstbq codeq0 codeq1 codeq2 codeq3 readyq vdd vss tune_ctrl

* its outputs to the analog nets
xbrst rstq vss vss vdd vdd rst sky130_fd_sc_hd__buf_4
xbrstb rstbq vss vss vdd vdd rstb sky130_fd_sc_hd__buf_4
xbcode0 codeq0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbcode1 codeq1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbcode2 codeq2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbcode3 codeq3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xready readyq vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

xfilter vinp vinn voutp voutn y1p y1n y1p y1n y2p y2n y2p y2n voutp voutn vcmr vrefp vrefn xmp xmn smp smn vcp vcn
+ rst nb1 nb2 pb1 pb2 zb vdd vss filter
xtuner clkin code0 code1 code2 code3 rst rstb vcm vcmr vrefp vrefn xmp xmn smp smn
+ vcp vcn vcm vrefp vrefn ctlp ctln ctlp ctln vgcm vgcm vcpd vcpd vcnd vcnd vocm vocm nb1 pb1 vdd vss tuner

* bias, clock, code and reset distribution
cwnb1 nb1 vss 200f
cwnb2 nb2 vss 200f
cwpb1 pb1 vss 200f
cwpb2 pb2 vss 200f
cwzb zb vss 100f
cwclk clkin vss 100f
cwcode0 code0 vss 50f
cwcode1 code1 vss 50f
cwcode2 code2 vss 50f
cwcode3 code3 vss 50f
cwrst rst vss 150f
cwrstb rstb vss 150f
.ends blatune
