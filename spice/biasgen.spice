.subckt biasgen ib_ota1 ib_ota2 ib_cmp vcmi vdd vss

* CORE
XMp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 20 keeps Vsg near 1.1 V at 5 uA
XMp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, Vdsat 0.1 V at 5 uA
XM2a vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4
XM2b vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2c vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2d vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRs rs vss vss sky130_fd_pr__res_high_po_0p35 l=10.8 $ sets 5 uA

* START-UP
* Once the core conducts, Md carries the divider current and holds st a few mV
* above vss, which cuts Ms off. With the core off, st follows vdd and Ms feeds
* vbn from vbp. The start-up adds no current of its own.
XMs vbp st vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to lift vbn
XMd st vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ triode, 9 mV at the divider current

* VCMI DIVIDER
XRb1 st rb vss sky130_fd_pr__res_high_po_0p35 l=44.2 $ 45 k units, 5 uA
XRb2 rb vref vss sky130_fd_pr__res_high_po_0p35 l=44.2
XRt1 vref rt1 vss sky130_fd_pr__res_high_po_0p35 l=44.2
XRt2 rt1 rt2 vss sky130_fd_pr__res_high_po_0p35 l=44.2
XRt3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 l=44.2
XRt4 rt3 rt4 vss sky130_fd_pr__res_high_po_0p35 l=44.2
XRt5 rt4 rt5 vss sky130_fd_pr__res_high_po_0p35 l=44.2
XRt6 rt5 vdd vss sky130_fd_pr__res_high_po_0p35 l=44.2
XCref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, filters the divider

* VCMI FOLLOWER
* Mr runs at the current density of the follower, so vcmi sits at vref. Mnr
* takes the replica current back out of vref, so only the mirror mismatch
* reaches the divider.
XMpr vg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ core unit, 5 uA
XMr vg vg vref vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one follower unit
XMnr vref vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core unit, 5 uA
XMf1 vdd vg vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units, 20 uA, about 3 kohm out
XMf2 vdd vg vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMf3 vdd vg vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMf4 vdd vg vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnf1 vcmi vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 core units
XMnf2 vcmi vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnf3 vcmi vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnf4 vcmi vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCv1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 20 pF against the 2 pF samplers
XCv2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCv3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCv4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* OUTPUTS
XMo1a ib_ota1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units, 20 uA, saturated above 0.2 V
XMo1b ib_ota1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo1c ib_ota1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo1d ib_ota1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo2a ib_ota2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units, 10 uA
XMo2b ib_ota2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo3 ib_cmp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit, 5 uA
.ends biasgen
