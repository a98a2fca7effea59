* kerchop integrator 1: Cs1/Ci1 array, bottom-plate sampling, DAC, reset, ota1
.subckt integrator1 inp inn x1p x1n vrefp vrefn vcm vcmi ibias p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ dy dy_b dyn dyn_b cha cha_b chb chb_b rst rst_b hold vdd vss

* INPUT SAMPLING
* The input switches open on p1d, after the top-plate switches open on p1,
* so the charge they inject does not depend on the input.
Xsin_p inp bp_p p1d p1d_b p2 vdd vss bootswitch
Xsin_n inn bp_n p1d p1d_b p2 vdd vss bootswitch

XMtop1_p tp_p p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron about 300 ohm at 0.45 V, 2 pF
XMtop1_n tp_n p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtop2_p tp_p p2 s_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ summing node, same level
XMtop2_n tp_n p2 s_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC
* y = 1 puts vrefp on the positive plate, so the feedback subtracts.
XMdac_pp bp_p dy_b vrefp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ vcm+0.5 V, 2 pF in 9 ns at ss_cold
XMdac_pn bp_p dyn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ vcm-0.5 V
XMdac_np bp_n dyn_b vrefp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdac_nn bp_n dy vrefn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SAMPLING CAPACITORS
* Cs1 2.0 pF a side as four 0.5 pF units, top plate (c0) on the summing side.
XCs_p1 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_p2 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_p3 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_p4 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_n1 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_n2 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_n3 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_n4 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* INTEGRATING CAPACITORS
* Ci1 8.0 pF a side as sixteen 0.5 pF units, a1 = b1 = 1/4.
XCi_p1 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p2 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p3 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p4 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p5 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p6 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p7 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p8 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p9 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p10 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p11 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p12 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p13 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p14 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p15 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p16 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n1 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n2 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n3 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n4 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n5 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n6 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n7 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n8 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n9 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n10 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n11 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n12 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n13 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n14 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n15 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_n16 s_n x1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* OUTPUT LOAD
* 2 pF a side keeps the phi2 kick on x1 near half the step, narrows the
* loop-gain spread between the phases and sets the OTA noise bandwidth (1 pF
* gave 14.1 uVrms at ff_hot).
XCl_p1 x1p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCl_p2 x1p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCl_p3 x1p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCl_p4 x1p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCl_n1 x1n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCl_n2 x1n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCl_n3 x1n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCl_n4 x1n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* RESET
* The summing nodes are tied to vcmi and the outputs shorted together, so
* Ci1 holds the same charge on both sides and x1 starts near zero.
XMrst_p s_p rst vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.45 V, slow duty
XMrst_n s_n rst vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The output short is a transmission gate, because a bootstrapped switch held
* on from power-up never charges its bootstrap capacitor. x1 sits at vcm
* here, below the band where a transmission gate stops at ss_cold.
XMrst_xn x1p rst x1n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1.4 kohm at 0.81 V, ss_cold
XMrst_xp x1p rst_b x1n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries the short above 1 V at tt and ff
* While hold is high (rst_n low), ota1 holds ctl and its common-mode loop is
* open, so the outputs are clamped to vcm and sink or source the OTA's
* common-mode current error.
XMrst_cp x1p hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMrst_xn, 1.4 kohm keeps x1 near vcm at ss_cold
XMrst_cn x1n hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OTA
* The positive summing node drives the inverting input, so x1p follows inp.
Xota s_n s_p x1p x1n vcm ibias p1 p1_b p2 p2_b cha cha_b chb chb_b hold vdd vss ota1

.ends integrator1
