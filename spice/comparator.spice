.subckt comparator inp inn strobe y y_b ibias vdd vss

* BIAS
XMb0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA at 0.7 uA/sq, as in ota1
XMb1 nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, Vdsat 65 mV
XMt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 units, 10 uA
XMt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PREAMP
XMi1 pa_n inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, tail 0.14 V at ss_cold with vcm 0.81 V
XMi2 pa_p inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRl1 vdd pa_n vss sky130_fd_pr__res_high_po_0p35 l=59.3 $ 60 k, gain 6, latch input at vdd - 0.3 V
XRl2 vdd pa_p vss sky130_fd_pr__res_high_po_0p35 l=59.3

* STROBE BUFFER
XMsn1 sb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the p1 bus
XMsp1 sb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn2 clk sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 10 fF of latch gates
XMsp2 clk sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STRONGARM LATCH
* la falls when pa_p is higher, that is when inp is above inn.
* The tail is kept weak so that the input pair integrates on da and db before
* the cross pair conducts. A short tail emptied them in about 0.1 ns, and at
* ss_cold the coupling through the cross-pair gates then reversed small inputs.
XMc ls clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 31 to 63 uA peak, da and db integrate for 0.2 ns
XMl1 da pa_p ls vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2 db pa_n ls vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxn1 la lb da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the input pair, less load on la
XMxn2 lb la db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxp1 la lb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxp2 lb la vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMra la clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets in the 97 ns low phase
XMrb lb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrc da clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrd db clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HOLD LATCH
* The inverters give la and lb the same load whatever state the latch holds,
* which would otherwise add more than 1 mV of hysteresis.
XMia_n sa la vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum load on la
XMia_p sa la vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMib_n sr lb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib_p sr lb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMya_n y_b sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR latch, 35 fF on each output
XMyb_n y_b y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMya_p ny sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ double width for the series pair
XMyb_p y_b y ny vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMza_n y sr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMzb_n y y_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMza_p nz sr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMzb_p y y_b nz vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator
