* kerchop integrator 2: Cs2, Cd2 and Ci2, bottom-plate sampling, DAC, reset, ota2
.subckt integrator2 x1p x1n x2p x2n vrefp vrefn vcm vcmi ibias p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ dy dy_b dyn dyn_b rst rst_b hold vdd vss

* X1 SAMPLING
* x1 covers the whole signal range, so its switches are bootstrapped. In
* phi2 the two bottom plates are shorted, which passes the differential
* charge a2*x1 whatever the common mode of x1.
Xsx_p x1p bs_p p1d p1d_b p2 vdd vss bootswitch
Xsx_n x1n bs_n p1d p1d_b p2 vdd vss bootswitch
Xsx_short bs_p bs_n p2d p2d_b p1 vdd vss bootswitch

XMst1_p ts_p p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.45 V, 0.5 pF
XMst1_n ts_n p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst2_p ts_p p2 s_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst2_n ts_n p2 s_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cs2 0.5 pF a side as two 0.25 pF units, a2 = 1/2
XCs_p1 ts_p bs_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCs_p2 ts_p bs_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCs_n1 ts_n bs_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCs_n2 ts_n bs_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* DAC
* Cd2 bottom plates are shorted in phi1 and go to the references in phi2.
Xsd_short bd_p bd_n p1d p1d_b p2 vdd vss bootswitch
XMdac_pp bd_p dy_b vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vcm+0.5 V, 0.25 pF
XMdac_pn bd_p dyn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcm-0.5 V
XMdac_np bd_n dyn_b vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac_nn bd_n dy vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMdt1_p td_p p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdt1_n td_n p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdt2_p td_p p2 s_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdt2_n td_n p2 s_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cd2 0.25 pF a side, b2 = 1/4
XCd_p td_p bd_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCd_n td_n bd_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* INTEGRATING CAPACITORS
* Ci2 1.0 pF a side as four 0.25 pF units
XCi_p1 s_p x2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCi_p2 s_p x2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCi_p3 s_p x2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCi_p4 s_p x2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCi_n1 s_n x2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCi_n2 s_n x2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCi_n3 s_n x2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCi_n4 s_n x2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* OUTPUT LOAD
XCl_p1 x2p vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCl_p2 x2p vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCl_n1 x2n vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCl_n2 x2n vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* RESET
XMrst_p s_p rst vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.45 V, slow duty
XMrst_n s_n rst vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* transmission gate, as in integrator 1
XMrst_xn x2p rst x2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 3.4 kohm at 0.81 V, ss_cold
XMrst_xp x2p rst_b x2n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* outputs clamped to vcm while hold is high and ota2 holds ctl, as in integrator 1
XMrst_cp x2p hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMrst_xn, ota2 carries about a third of ota1's current
XMrst_cn x2n hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA
Xota s_n s_p x2p x2n vcm ibias p1 p1_b p2 p2_b hold vdd vss ota2

* WIRE LOADS
Cw_sp s_p vss 30f $ wire load estimate
Cw_sn s_n vss 30f $ wire load estimate
Cw_bsp bs_p vss 30f $ wire load estimate, MIM bottom plate and routing
Cw_bsn bs_n vss 30f $ wire load estimate, MIM bottom plate and routing
Cw_bdp bd_p vss 20f $ wire load estimate
Cw_bdn bd_n vss 20f $ wire load estimate
Cw_xp x2p vss 50f $ wire load estimate, x2 runs to the comparator
Cw_xn x2n vss 50f $ wire load estimate, x2 runs to the comparator
.ends integrator2
