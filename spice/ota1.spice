.subckt ota1 inp inn outp outn vcm ibias p1 p1_b p2 p2_b cha cha_b chb chb_b hold vdd vss
* The loop-gain bench opens ctl between the two halves.
Xcore inp inn outp outn ctl ibias cha cha_b chb chb_b vdd vss ota1_core
Xcmfb outp outn ctl vcm ibias p1 p1_b p2 p2_b hold vdd vss ota1_cmfb
.ends ota1

.subckt ota1_core inp inn outp outn ctl ibias cha cha_b chb chb_b vdd vss

* BIAS
XMbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 20 uA reference, 0.7 uA/sq, L=1 so the mirrors track at low vsd
XMpb1 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA, W kept in the same model bin as the reference
XMnb1 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=10 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sink replica at 5 uA, same model bin as the sinks
XMnb2 vbn vcn nref vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ holds the replica drain at the fold level
XMpb2 vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA
XMnc2 vcn vcn ncas vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode replica at 5 uA
XMnc1 ncas vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode, fold 0.08 to 0.1 V over the sinks' Vdsat, low enough for the output swing at ss_hot
XMnb3 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=10 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA
XMpc2 vcp vcp pcas vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode replica at 5 uA
XMpc1 pcas vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.56 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode, sets the top drains near vdd-0.25 V

* INPUT CHOPPER
* cha passes straight and chb crosses. The fold chopper undoes the input
* one, so the outputs never reverse and every current source is chopped.
* Keep these switches narrow. The off pair sits across the summing nodes,
* and at ff_hot its leakage noise grows much faster than W, so a wider
* switch adds more noise than its lower Ron removes (W = 4 doubled the OTA
* term).
XMchi1 inp cha gate1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.45 V level, L = 0.2 to cut the off-state leakage
XMchi2 inn cha gate2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMchi3 inp chb gate2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMchi4 inn chb gate1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
XMtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=246 l=1 ad=71.34 as=71.34 pd=492.6 ps=492.6 $ 168 uA, 84 uA a side for 25 V/us into 3.3 pF
XMin1 fold1 gate1 tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ gm/Id 14, short L keeps vsg low at 0.45 V input
XMin2 fold2 gate2 tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=23.2 as=23.2 pd=160.6 ps=160.6

* SINKS
XMsink1 fold1 vbn vss vss sky130_fd_pr__nfet_01v8 w=216 l=10 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ 169 uA, L = 10 for a low gm, the largest noise source at L = 7
XMsink2 fold2 vbn vss vss sky130_fd_pr__nfet_01v8 w=216 l=10 ad=62.64 as=62.64 pd=432.58 ps=432.58

* FOLD CHOPPER
XMchf1 fold1 cha srcn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 75 ohm, well below the cascode 1/gm of 600 ohm
XMchf2 fold2 cha srcp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMchf3 fold1 chb srcp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMchf4 fold2 chb srcn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS CASCODES
XMcasn_p outp vcn srcp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 91 uA, gm/Id 17
XMcasn_n outn vcn srcn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* TOP SOURCES
XMtop1 top1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA fixed, 91 uA in all keeps the cascode on while slewing
XMtop2 top2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMcm1 top1 ctl vdd vdd sky130_fd_pr__pfet_01v8 w=119 l=1 ad=34.51 as=34.51 pd=238.58 ps=238.58 $ nearly all the top current under common-mode control, for a low residual common-mode error
XMcm2 top2 ctl vdd vdd sky130_fd_pr__pfet_01v8 w=119 l=1 ad=34.51 as=34.51 pd=238.58 ps=238.58

* TOP CHOPPER
XMcht1 top1 cha_b cascp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 200 ohm, carries no signal current
XMcht2 top2 cha_b cascn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcht3 top1 chb_b cascn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcht4 top2 chb_b cascp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS CASCODES
XMcasp_p outp vcp cascp vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 91 uA, 0.6 uA/sq for headroom
XMcasp_n outn vcp cascn vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6

.ends ota1_core

.subckt ota1_cmfb outp outn ctl vcm vbias p1 p1_b p2 p2_b hold vdd vss

* SENSE
XCc_p outp ctl sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 $ 0.15 pF, small to keep the slew load down
XCc_n outn ctl sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66

* REFRESH
* vcm is at the edge of the ss_cold dead band of a plain switch, so its
* switches are bootstrapped like those on the outputs.
XCr_p refp refbp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF, half of Cc
XCr_n refn refbn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xsw_vp vcm refp p1 p1_b p2 vdd vss bootswitch
Xsw_vn vcm refn p1 p1_b p2 vdd vss bootswitch
XMsw_bp refbp p1 vbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.4 kohm, ibias and ctl sit a PMOS vsg below vdd
XMsw_bn refbn p1 vbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The output switches take their bootstrap bottom plate from the output,
* which the OTA drives. While the gate falls at turn-off, the bootstrap
* capacitor drags its in node by about a volt through XM4. On the floating Cr
* plate that pulled ctl down every cycle and held the output common mode
* 0.26 V above vcm.
Xsw_op outp refp p2 p2_b p1 vdd vss bootswitch
Xsw_on outn refn p2 p2_b p1 vdd vss bootswitch
XMsw_cp refbp p2 ctl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsw_cn refbn p2 ctl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD
* ctl is tied to vbias while hold is high (rst_n low), so the operating point
* and the first phase edges find the loop near balance. Left to the operating
* point, ctl started 0.83 V off and the first p1 edges kicked refp over vdd.
* The balanced ctl sits 11 to 32 mV from vbias, so hold falls eight cycles
* before the integrator reset and the loop settles while x1 is still shorted.
XMrst_c ctl hold vbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles the 1.3 pF of ctl in tens of ns, small for little kick at release

.ends ota1_cmfb
