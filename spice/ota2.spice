.subckt ota2 inp inn outp outn vcm ibias p1 p1_b p2 p2_b hold vdd vss
* The loop-gain bench opens ctl between the two halves.
Xcore inp inn outp outn ctl ibias vdd vss ota2_core
Xcmfb outp outn ctl vcm ibias p1 p1_b p2 p2_b hold vdd vss ota2_cmfb
.ends ota2

.subckt ota2_core inp inn outp outn ctl ibias vdd vss

* BIAS
XMbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 10 uA reference, 0.7 uA/sq as in ota1
XMpb1 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA, W kept in the same model bin as the reference
XMnb1 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sink replica at 5 uA, same model bin as the sinks
XMnb2 vbn vcn nref vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ holds the replica drain at the fold level
XMpb2 vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA
XMnc2 vcn vcn ncas vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode replica at 5 uA
XMnc1 ncas vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode, sets the fold nodes near 0.27 V
XMnb3 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA
XMpc2 vcp vcp pcas vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode replica at 5 uA
XMpc1 pcas vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.56 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode, sets the top drains near vdd-0.25 V

* INPUT PAIR
XMtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=1 ad=24.36 as=24.36 pd=168.6 ps=168.6 $ 56 uA, 28 uA a side
XMin1 fold1 inp tail tail sky130_fd_pr__pfet_01v8 w=29.6 l=0.2 ad=8.584 as=8.584 pd=59.78 ps=59.78 $ gm/Id 14, short L keeps vsg low at 0.45 V input
XMin2 fold2 inn tail tail sky130_fd_pr__pfet_01v8 w=29.6 l=0.2 ad=8.584 as=8.584 pd=59.78 ps=59.78

* SINKS
XMsink1 fold1 vbn vss vss sky130_fd_pr__nfet_01v8 w=72.5 l=1 ad=21.02 as=21.02 pd=145.6 ps=145.6 $ 56 uA, vdsat 0.09 V, L for output resistance
XMsink2 fold2 vbn vss vss sky130_fd_pr__nfet_01v8 w=72.5 l=1 ad=21.02 as=21.02 pd=145.6 ps=145.6

* NMOS CASCODES
XMcasn_p outp vcn fold2 vss sky130_fd_pr__nfet_01v8 w=14.8 l=0.5 ad=4.292 as=4.292 pd=30.18 ps=30.18 $ 28 uA, gm/Id 17
XMcasn_n outn vcn fold1 vss sky130_fd_pr__nfet_01v8 w=14.8 l=0.5 ad=4.292 as=4.292 pd=30.18 ps=30.18

* TOP SOURCES
XMtop1 cascp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ 17 uA fixed
XMtop2 cascn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
XMcm1 cascp ctl vdd vdd sky130_fd_pr__pfet_01v8 w=15.5 l=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 $ 11 uA under common-mode control
XMcm2 cascn ctl vdd vdd sky130_fd_pr__pfet_01v8 w=15.5 l=1 ad=4.495 as=4.495 pd=31.58 ps=31.58

* PMOS CASCODES
XMcasp_p outp vcp cascp vdd sky130_fd_pr__pfet_01v8 w=29.6 l=0.5 ad=8.584 as=8.584 pd=59.78 ps=59.78 $ 28 uA, 0.5 uA/sq for headroom
XMcasp_n outn vcp cascn vdd sky130_fd_pr__pfet_01v8 w=29.6 l=0.5 ad=8.584 as=8.584 pd=59.78 ps=59.78
.ends ota2_core

.subckt ota2_cmfb outp outn ctl vcm vbias p1 p1_b p2 p2_b hold vdd vss

* SENSE
XCc_p outp ctl sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, near the gate load on ctl
XCc_n outn ctl sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* REFRESH
* vcm is at the edge of the ss_cold dead band of a plain switch, so its
* switches are bootstrapped like those on the outputs.
XCr_p refp refbp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF, about half of Cc
XCr_n refn refbn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xsw_vp vcm refp p1 p1_b p2 vdd vss bootswitch
Xsw_vn vcm refn p1 p1_b p2 vdd vss bootswitch
XMsw_bp refbp p1 vbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.4 kohm, ibias and ctl sit a PMOS vsg below vdd
XMsw_bn refbn p1 vbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_op outp refp p2 p2_b p1 vdd vss bootswitch
Xsw_on outn refn p2 p2_b p1 vdd vss bootswitch
XMsw_cp refbp p2 ctl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsw_cn refbn p2 ctl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD
* ctl is tied to vbias while hold is high (rst_n low), as in ota1.
XMrst_c ctl hold vbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in ota1, ctl has an eighth of its gate area here

* WIRE LOADS
Cw1 ctl vss 10f $ wire load estimate
.ends ota2_cmfb
