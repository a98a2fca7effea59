* kerchop modulator top level
.subckt kerchop inp inn vrefp vrefn vcm clk rst_n rate0 rate1 dout vdd vss

* BIAS
Xbias ib_ota1 ib_ota2 ib_cmp vcmi vdd vss biasgen

* SEQUENCER AND PHASES
Xseq clk rst_n rate0 rate1 chop int_reset vdd vss chopper_seq
Xclk clk y chop int_reset p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dy dy_b dyn dyn_b cha cha_b chb chb_b rst rst_b
+ vdd vss clockgen

* COMMON-MODE HOLD
* The CMFB hold follows the rst_n pin rather than int_reset. It lets go eight
* cycles before the sequencer drops int_reset, which gives both common-mode
* loops time to settle while the integrators are still reset.
Xhold rst_n vss vss vdd vdd hold sky130_fd_sc_hd__inv_1

* LOOP
Xint1 inp inn x1p x1n vrefp vrefn vcm vcmi ib_ota1 p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ dy dy_b dyn dyn_b cha cha_b chb chb_b rst rst_b hold vdd vss integrator1
Xint2 x1p x1n x2p x2n vrefp vrefn vcm vcmi ib_ota2 p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ dy dy_b dyn dyn_b rst rst_b hold vdd vss integrator2
Xcmp x2p x2n p1 y y_b ib_cmp vdd vss comparator

* OUTPUT
Xout y vss vss vdd vdd dout sky130_fd_sc_hd__buf_2

* WIRE LOADS
Cw_vcmi vcmi vss 100f $ wire load estimate, vcmi runs to both integrators
Cw_p1 p1 vss 60f $ wire load estimate, phase bus
Cw_p2 p2 vss 60f $ wire load estimate, phase bus
Cw_p1d p1d vss 60f $ wire load estimate, phase bus
Cw_p2d p2d vss 60f $ wire load estimate, phase bus
.ends kerchop
