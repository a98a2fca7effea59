.subckt bootswitch in out on on_b off vdd vss

* MAIN SWITCH
XMS in gate out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 6.7, Ron under 1 kohm at ss_cold

* BOOTSTRAP CAPACITOR
XCB top bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 135 fF, keeps 93 % of vdd on the gate

* PRECHARGE WHILE OFF
XM1 top gate vdd top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, a whole off phase to charge
* The plate is pulled down by the next phase (off), not by on_b, so it is
* released before turn-on and never fights XM4 while the gate is still high.
* With on_b, every turn-off pulled the in node toward vss for about 0.2 ns.
XM2 bottom off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, less kick when off falls

* BOOST WHILE ON
XM3 gate pass top top sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ the gate node is only about 10 fF
XM4 bottom gate in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ follows the input with the plate
XM5 pass gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps XM3 on at any input
XM6 pass on bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starts XM3 before the gate rises
XM7 pass on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds XM3 off while off

* GATE DISCHARGE
* XM8 takes its gate from the top plate, so at turn-off it follows the gate
* node down and the drop from v(in)+vdd is shared with XM11. With one cascode
* gated by vdd, it saw v(in)+vt from drain to source until the gate had fallen.
XM8 gate top stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ upper cascode
XM11 stack vdd mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lower cascode
XM9 mid on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate off in 0.2 ns
XM10 mid on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks mid at vdd while on
.ends bootswitch
