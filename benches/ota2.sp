kerchop ota2 loop gain in integrator 2, both phase states, and clocked common-mode check

.param period=195.3125n
* phase state of the loop-gain network, 1 for phi1 and 0 for phi2
.param ph1=1
* injection magnitudes, set by the control block for each Tian run
.param dmv=0 dmi=0 cmv=0 cmi=0

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddt vddt 0 {vdd}
Vcm vcm 0 {vdd/2}
Vrefp vrefp 0 {vdd/2+0.5}
Vrefn vrefn 0 {vdd/2-0.5}
* BIAS
* One bias generator for the network under test and one for the clocked
* copy, so each OTA has its own sink. The first also makes vcmi.
xbias ibx1 ibias ibx3 vcmi vdd 0 biasgen
xbiast ibt1 ibiast ibt3 vcmit vdd 0 biasgen
rbx1 ibx1 vdd 100k
rbx3 ibx3 vdd 100k
rbt1 ibt1 vdd 100k
rbt3 ibt3 vdd 100k
* integrator 1 output at rest
Rx1p vcm x1p 1k
Rx1n vcm x1n 1k

* STATIC PHASE LEVELS
Vp1 p1 0 {vdd*ph1}
Vp1b p1_b 0 {vdd*(1-ph1)}
Vp2 p2 0 {vdd*(1-ph1)}
Vp2b p2_b 0 {vdd*ph1}
* integrator gates: phi2 with y = 1, bootstrapped gates at vcm + vdd
Vdy dy 0 {vdd*(1-ph1)}
Vdyb dy_b 0 {vdd*ph1}
Vdyn dyn 0 0
Vdynb dyn_b 0 {vdd}
Vboot1 boot1 0 {ph1*(vdd/2+vdd)}
Vboot2 boot2 0 {(1-ph1)*(vdd/2+vdd)}
Voff off 0 0

* OTA UNDER TEST
* ota2 is exactly ota2_core plus ota2_cmfb. They are placed apart here so
* the common-mode loop can be opened at ctl.
Xcore gn gp x2p x2n ctlb ibias vdd 0 ota2_core
Xcmfb x2p x2n ctla vcm ibias p1 p1_b p2 p2_b off vdd 0 ota2_cmfb

* LOOP BREAKS
* Tian injection, differential at the OTA inputs and common mode at ctl
Vxp gp sp dc 0 ac {dmv}
Vxn gn sn dc 0 ac {dmv} 180
Ixp 0 gp dc 0 ac {dmi}
Ixn 0 gn dc 0 ac {dmi} 180
Vxc ctlb ctla dc 0 ac {cmv}
Ixc 0 ctlb dc 0 ac {cmi}

* DC FIXTURES
* The summing nodes, ctl and the shorted bottom plates only see capacitors
* in one state or both, so they are held through 1 Gohm, which is open
* above a few hundred Hz and over the clocked run. ctl gets the level that
* the refresh capacitors give it in steady state, ibias + vocm - vcm. The
* bootstrap capacitor of a closed bootswitch is held at v(in) + vdd.
* The summing nodes follow vod, so the differential loop is closed at DC.
* Held at a fixed vcmi, the OTA offset drove x2p and x2n into saturation
* under mismatch and the gain was read there.
Rsp sp spset 1e9
Rsn sn snset 1e9
Esp spset 0 vol='v(vcmi) + (v(x2p) - v(x2n))/2'
Esn snset 0 vol='v(vcmi) - (v(x2p) - v(x2n))/2'
Rct ctla ctlset 1e9
Ect ctlset 0 vol='v(ibias) + (v(x2p) + v(x2n))/2 - v(vcm)'
Rbop xcmfb.xsw_op.top bop 1e9
Ebop bop 0 vol='v(vdd) + (1-ph1)*v(x2p)'
Rbon xcmfb.xsw_on.top bon 1e9
Ebon bon 0 vol='v(vdd) + (1-ph1)*v(x2n)'
Rbvp xcmfb.xsw_vp.top bvp 1e9
Ebvp bvp 0 vol='v(vdd) + ph1*v(vcm)'
Rbvn xcmfb.xsw_vn.top bvn 1e9
Ebvn bvn 0 vol='v(vdd) + ph1*v(vcm)'
Rbs bs_p vcm 1e9
Rbd bd_p vcm 1e9

* INTEGRATOR 2 NETWORK
* Each capacitor is one MIM of the same area as the unit array.
XCs_p ts_p bs_p sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCs_n ts_n bs_n sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCd_p td_p bd_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCd_n td_n bd_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCi_p sp x2p sky130_fd_pr__cap_mim_m3_1 w=22.06 l=22.06
XCi_n sn x2n sky130_fd_pr__cap_mim_m3_1 w=22.06 l=22.06
XCl_p x2p 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCl_n x2n 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XMsx_p x1p boot1 bs_p 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsx_n x1n boot1 bs_n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsx_short bs_p boot2 bs_n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst1_p ts_p p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst1_n ts_n p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst2_p ts_p p2 sp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst2_n ts_n p2 sn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsd_short bd_p boot1 bd_n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_pp bd_p dy_b vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac_pn bd_p dyn vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_np bd_n dyn_b vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac_nn bd_n dy vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdt1_p td_p p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdt1_n td_n p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdt2_p td_p p2 sp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdt2_n td_n p2 sn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrst_p sp off vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrst_n sn off vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrst_x x2p off x2n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_sp sp 0 30f $ wire load estimate
Cw_sn sn 0 30f $ wire load estimate
Cw_bsp bs_p 0 30f $ wire load estimate
Cw_bsn bs_n 0 30f $ wire load estimate
Cw_bdp bd_p 0 20f $ wire load estimate
Cw_bdn bd_n 0 20f $ wire load estimate
Cw_xp x2p 0 50f $ wire load estimate
Cw_xn x2n 0 50f $ wire load estimate
Ccmp_p x2p 0 20f $ comparator preamp gate estimate
Ccmp_n x2n 0 20f $ comparator preamp gate estimate

* CLOCKED CLOSED LOOP
* Same OTA in integrator 2 with both bottom plates on vcm, so nothing is
* integrated and x2 keeps the 0.5 V differential it starts from. Clocks
* come through 1 kohm with 0.2 ns edges and 3 ns gaps. The two bootstrap
* capacitors closed at t = 0 and the summing nodes are held as above.
Vk1 k1 0 pulse({vdd} 0 94.85n 0.2n 0.2n 100.2625n {period})
Vk1b k1b 0 pulse(0 {vdd} 94.85n 0.2n 0.2n 100.2625n {period})
Vk2 k2 0 pulse(0 {vdd} 98.25n 0.2n 0.2n 93.3625n {period})
Vk2b k2b 0 pulse({vdd} 0 98.25n 0.2n 0.2n 93.3625n {period})
Rk1 k1 q1 1k
Rk1b k1b q1_b 1k
Rk2 k2 q2 1k
Rk2b k2b q2_b 1k
Xtr sn_t sp_t y2p y2n vcm ibiast q1 q1_b q2 q2_b off vddt 0 ota2
XCst_p tst_p vcm sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCst_n tst_n vcm sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCdt_p tdt_p vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCdt_n tdt_n vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCit_p sp_t y2p sky130_fd_pr__cap_mim_m3_1 w=22.06 l=22.06
XCit_n sn_t y2n sky130_fd_pr__cap_mim_m3_1 w=22.06 l=22.06
XClt_p y2p 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XClt_n y2n 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XMst1t_p tst_p q1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst1t_n tst_n q1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst2t_p tst_p q2 sp_t 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst2t_n tst_n q2 sn_t 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdt1t_p tdt_p q1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdt1t_n tdt_n q1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdt2t_p tdt_p q2 sp_t 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdt2t_n tdt_n q2 sn_t 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwt_sp sp_t 0 30f $ wire load estimate
Cwt_sn sn_t 0 30f $ wire load estimate
Cwt_p y2p 0 70f $ wire load and comparator gate estimate
Cwt_n y2n 0 70f $ wire load and comparator gate estimate
Rspt sp_t vcmi 1e9
Rsnt sn_t vcmi 1e9
Rctt xtr.ctl ctlsett 1e9
Ectt ctlsett 0 vol='v(ibiast) + (v(y2p) + v(y2n))/2 - v(vcm)'
Rbvpt xtr.xcmfb.xsw_vp.top bvpt 1e9
Ebvpt bvpt 0 vol='v(vddt) + v(vcm)'
Rbvnt xtr.xcmfb.xsw_vn.top bvnt 1e9
Ebvnt bvnt 0 vol='v(vddt) + v(vcm)'
.ic v(y2p)={vdd/2+0.25} v(y2n)={vdd/2-0.25}

.control
save sp sn gp gn x2p x2n ctla ctlb vxp#branch vxn#branch vxc#branch

* ac runs: differential voltage, differential current, cm voltage, cm current
foreach state 1 0
  alterparam ph1=$state
  alterparam dmv=0.5
  alterparam dmi=0
  alterparam cmv=0
  alterparam cmi=0
  reset
  ac dec 20 10 10g
  let tv = -(v(sp) - v(sn))/(v(gp) - v(gn))
  let a = (v(x2p) - v(x2n))/(v(gn) - v(gp))
  let gdb = db(a[0])
  set rv = $curplot

  alterparam dmv=0
  alterparam dmi=0.5
  reset
  ac dec 20 10 10g
  let id = i(vxp) - i(vxn)
  let ti = id/(1 - id)
  let t = ({$rv}.tv*ti - 1)/({$rv}.tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac dm_fc_hz when tmag=1 fall=1
  meas ac dm_phase_deg find tph at=dm_fc_hz
  let pm = 180 + dm_phase_deg
  let fc = dm_fc_hz/1e6
  set ri = $curplot

  alterparam dmi=0
  alterparam cmv=1
  reset
  ac dec 20 10 10g
  let tv = -v(ctla)/v(ctlb)
  set rcv = $curplot

  alterparam cmv=0
  alterparam cmi=1
  reset
  ac dec 20 10 10g
  let ti = i(vxc)/(1 - i(vxc))
  let t = ({$rcv}.tv*ti - 1)/({$rcv}.tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac cm_fc_hz when tmag=1 fall=1
  meas ac cm_phase_deg find tph at=cm_fc_hz
  let cpm = 180 + cm_phase_deg

  if $state = 1
    let g1 = {$rv}.gdb
    let pm1 = {$ri}.pm
    let fc1 = {$ri}.fc
    let cpm1 = cpm
    set s1 = $curplot
  else
    let g2 = {$rv}.gdb
    let pm2 = {$ri}.pm
    let fc2 = {$ri}.fc
    let cpm2 = cpm
    set s2 = $curplot
  end
end

* clocked closed loop, 20 periods
alterparam dmv=0
alterparam dmi=0
alterparam cmv=0
alterparam cmi=0
reset
save y2p y2n vcm vddt#branch
tran 0.2n 3906.25n 0 0.5n
let vocm = (v(y2p) + v(y2n))/2
let vod = v(y2p) - v(y2n)
meas tran ocm avg vocm from=3710.9375n to=3906.25n
meas tran od avg vod from=3710.9375n to=3906.25n
meas tran ivdd avg vddt#branch from=3710.9375n to=3906.25n
meas tran vref avg v(vcm) from=3710.9375n to=3906.25n
let shift = 1000*abs(ocm - vref)
let idd = -1e6*ivdd

let g1 = {$s1}.g1
let g2 = {$s2}.g2
let pm1 = {$s1}.pm1
let pm2 = {$s2}.pm2
let fc1 = {$s1}.fc1
let fc2 = {$s2}.fc2
let cpm1 = {$s1}.cpm1
let cpm2 = {$s2}.cpm2
let gw = g1
if g2 < g1
  let gw = g2
end
let pmw = pm1
if pm2 < pm1
  let pmw = pm2
end
let cpmw = cpm1
if cpm2 < cpm1
  let cpmw = cpm2
end
echo "gain_db = $&gw"
echo "pm_deg = $&pmw"
echo "cm_pm_deg = $&cpmw"
echo "gain_db_phi1 = $&g1"
echo "gain_db_phi2 = $&g2"
echo "pm_deg_phi1 = $&pm1"
echo "pm_deg_phi2 = $&pm2"
echo "cm_pm_deg_phi1 = $&cpm1"
echo "cm_pm_deg_phi2 = $&cpm2"
echo "fc_mhz_phi1 = $&fc1"
echo "fc_mhz_phi2 = $&fc2"
echo "idd_ua = $&idd"
echo "cm_shift_mv = $&shift"
echo "vod_v = $&od"
.endc
.end
