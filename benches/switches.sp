kerchop switch on-resistance and bootstrap stress
* Run by scripts/ron_sweep.tcl, which adds the models, temperature and vdd.
.include $ROOT/spice/bootswitch.spice

.param level=0.8
.param dv=10m

Vdd vdd 0 {vdd}

* RON FIXTURES
* Ideal sources hold each switch 5 mV either side of the level and read its current.
Vn_a n_a 0 {level+dv/2}
Vn_b n_b 0 {level-dv/2}
XMn n_a vdd n_b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Cs1 top plate switch

Vp_a p_a 0 {level+dv/2}
Vp_b p_b 0 {level-dv/2}
XMp p_a 0 p_b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ vrefp DAC switch

Vt_a t_a 0 {level+dv/2}
Vt_b t_b 0 {level-dv/2}
XMtn t_a vdd t_b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CMFB gate, estimate
XMtp t_a 0 t_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CMFB gate, estimate

* The bootstrap capacitor needs an off phase first, so the switch is turned on at 100 ns.
Vb_a b_a 0 {level+dv/2}
Vb_b b_b 0 {level-dv/2}
Von on_src 0 pulse(0 {vdd} 100n 0.2n 0.2n 1u 2u)
Von_b on_b_src 0 pulse({vdd} 0 100n 0.2n 0.2n 1u 2u)
Ron_src on_src on 1k
Ron_b_src on_b_src on_b 1k
Con on 0 5f
Con_b on_b 0 5f
Xb b_a b_b on on_b on_b vdd 0 bootswitch

* STRESS FIXTURE
* A full-swing input sampled onto 2 pF at 5.12 MHz, phases from sources through 1 kohm.
Vs_in s_src 0 sin({vdd/2} {vdd/2-0.2} 250k 0 0 -90)
Rs_in s_src s_in 1k
Vs_on s_on_src 0 pulse(0 {vdd} 2n 0.2n 0.2n 95n 195.3n)
Vs_on_b s_on_b_src 0 pulse({vdd} 0 2n 0.2n 0.2n 95n 195.3n)
Rs_on s_on_src s_on 1k
Rs_on_b s_on_b_src s_on_b 1k
Vs_off s_off_src 0 pulse(0 {vdd} 100n 0.2n 0.2n 92n 195.3n)
Rs_off s_off_src s_off 1k
Cs_out s_out 0 2p
Xs s_in s_out s_on s_on_b s_off vdd 0 bootswitch

.control
set noaskquit

* STRESS AT THIS CORNER
save v(s_in) v(s_out) v(s_on) v(s_on_b) v(s_off) v(vdd) v(xs.gate) v(xs.top) v(xs.bottom) v(xs.pass) v(xs.mid) v(xs.stack)
tran 0.05n 4.1u 0.2u
let vin = v(s_in)
let vout = v(s_out)
let von = v(s_on)
let vonb = v(s_on_b)
let voff = v(s_off)
let vsup = v(vdd)
let vg = v(xs.gate)
let vt = v(xs.top)
let vbt = v(xs.bottom)
let vps = v(xs.pass)
let vm = v(xs.mid)
let vst = v(xs.stack)

* gate oxide of every device, gate against source and drain
let oxide_v = 0
foreach pair vg-vin vg-vout vg-vt vg-vsup voff-vbt voff vps-vg vps-vt vg-vbt vg-vps von-vps von-vbt von-vsup vt-vg vt-vst vsup-vst vsup-vm vonb-vm vonb vonb-vsup
  let peak = vecmax(abs($pair))
  echo "pair $pair $&peak"
  let oxide_v = oxide_v*(oxide_v ge peak) + peak*(oxide_v lt peak)
end
echo "stress_oxide_v = $&oxide_v"

* source and drain junctions against each device's own body
let junction_v = 0
foreach pair vin vout vsup-vt vg-vt vbt vps vps-vsup vm vm-vsup
  let peak = vecmax(abs($pair))
  echo "pair $pair $&peak"
  let junction_v = junction_v*(junction_v ge peak) + peak*(junction_v lt peak)
end
echo "stress_junction_v = $&junction_v"

* drain to source
let channel_v = 0
foreach pair vin-vout vt-vsup vbt vg-vt vbt-vin vps-vbt vps-vsup vg-vst vst-vm vm vm-vsup
  let peak = vecmax(abs($pair))
  echo "pair $pair $&peak"
  let channel_v = channel_v*(channel_v ge peak) + peak*(channel_v lt peak)
end
echo "stress_channel_v = $&channel_v"

* The gate node and the top plate reach v(in)+vdd, which the drain junction
* of XM8 and the n-well of XM1 and XM3 see against the substrate. The source
* junction of XM8 and the drain junction of XM11 (stack) see less.
let substrate_v = vecmax(vg)*(vecmax(vg) ge vecmax(vt)) + vecmax(vt)*(vecmax(vg) lt vecmax(vt))
let stack_v = vecmax(vst)
echo "stress_substrate_v = $&substrate_v"
echo "stress_stack_v = $&stack_v"

* overdrive at the end of an on phase, input high and low
let overdrive = vg-vin
meas tran boost_hi_v find overdrive at=2.045u
meas tran level_hi find vin at=2.045u
meas tran boost_lo_v find overdrive at=3.998u
meas tran level_lo find vin at=3.998u
echo "boost_hi_v = $&boost_hi_v at $&level_hi"
echo "boost_lo_v = $&boost_lo_v at $&level_lo"

* time from on falling to the gate within 0.4 V of the input
let on_mid = von-vsup/2
meas tran off_hi when overdrive=0.4 fall=1 td=2.04u
meas tran edge_hi when on_mid=0 fall=1 td=2.04u
meas tran off_lo when overdrive=0.4 fall=1 td=3.99u
meas tran edge_lo when on_mid=0 fall=1 td=3.99u
let turnoff_hi = (off_hi-edge_hi)*1e9
let turnoff_lo = (off_lo-edge_lo)*1e9
echo "turnoff_hi_ns = $&turnoff_hi"
echo "turnoff_lo_ns = $&turnoff_lo"

* RON SWEEP
destroy all
save i(vn_b) i(vp_b) i(vt_b) i(vb_b)
let lv = 0.2
while lv < 1.6001
  alterparam level = $&lv
  reset
  tran 0.1n 400n 300n
  meas tran in_n avg i(vn_b) from=350n to=400n
  meas tran in_p avg i(vp_b) from=350n to=400n
  meas tran in_t avg i(vt_b) from=350n to=400n
  meas tran in_b avg i(vb_b) from=350n to=400n
  let rn = 0.01/in_n
  let rp = 0.01/in_p
  let rt = 0.01/in_t
  let rb = 0.01/in_b
  echo "ron $&lv $&rn $&rp $&rt $&rb"
  destroy all
  let lv = lv + 0.05
end
.endc

.end
