kerchop ota1 loop gain in integrator 1, both phase states, and clocked common-mode check

.param period=195.3125n
* phase state of the loop-gain network, 1 for phi1 and 0 for phi2
.param ph1=1
* chopper state, 0 straight and 1 crossed
.param chop=0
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
xbias ibias ibx2 ibx3 vcmi vdd 0 biasgen
xbiast ibiast ibt2 ibt3 vcmit vdd 0 biasgen
rbx2 ibx2 vdd 100k
rbx3 ibx3 vdd 100k
rbt2 ibt2 vdd 100k
rbt3 ibt3 vdd 100k

* STATIC PHASE LEVELS
Vp1 p1 0 {vdd*ph1}
Vp1b p1_b 0 {vdd*(1-ph1)}
Vp2 p2 0 {vdd*(1-ph1)}
Vp2b p2_b 0 {vdd*ph1}
Vcha cha 0 {vdd*(1-chop)}
Vchab cha_b 0 {vdd*chop}
Vchb chb 0 {vdd*chop}
Vchbb chb_b 0 {vdd*(1-chop)}
* integrator gates: phi2 with y = 1, bootstrapped gates at vcm + vdd
Vdy dy 0 {vdd*(1-ph1)}
Vdyb dy_b 0 {vdd*ph1}
Vdyn dyn 0 0
Vdynb dyn_b 0 {vdd}
Vboot1 boot1 0 {ph1*(vdd/2+vdd)}
Rinp vcm vinp 1k
Rinn vcm vinn 1k
Voff off 0 0

* OTA UNDER TEST
* ota1 is exactly ota1_core plus ota1_cmfb. They are placed apart here so
* the common-mode loop can be opened at ctl.
Xcore gn gp x1p x1n ctlb ibias cha cha_b chb chb_b vdd 0 ota1_core
Xcmfb x1p x1n ctla vcm ibias p1 p1_b p2 p2_b off vdd 0 ota1_cmfb

* LOOP BREAKS
* Tian injection, differential at the OTA inputs and common mode at ctl
Vxp gp sp dc 0 ac {dmv}
Vxn gn sn dc 0 ac {dmv} 180
Ixp 0 gp dc 0 ac {dmi}
Ixn 0 gn dc 0 ac {dmi} 180
Vxc ctlb ctla dc 0 ac {cmv}
Ixc 0 ctlb dc 0 ac {cmi}

* DC FIXTURES
* The summing nodes and ctl only see capacitors in either state, so they
* are held through 1 Gohm, which is open above a few hundred Hz and over
* the clocked run. ctl gets the level that
* the refresh capacitors give it in steady state, ibias + vocm - vcm. The
* bootstrap capacitor of a closed bootswitch is held at v(in) + vdd.
* The summing nodes follow vod, so the differential loop is closed at DC.
* Held at a fixed vcmi, the OTA offset drove x1p and x1n into saturation
* under mismatch and the gain was read there.
Rsp sp spset 1e9
Rsn sn snset 1e9
Esp spset 0 vol='v(vcmi) + (v(x1p) - v(x1n))/2'
Esn snset 0 vol='v(vcmi) - (v(x1p) - v(x1n))/2'
Rct ctla ctlset 1e9
Ect ctlset 0 vol='v(ibias) + (v(x1p) + v(x1n))/2 - v(vcm)'
Rbop xcmfb.xsw_op.top bop 1e9
Ebop bop 0 vol='v(vdd) + (1-ph1)*v(x1p)'
Rbon xcmfb.xsw_on.top bon 1e9
Ebon bon 0 vol='v(vdd) + (1-ph1)*v(x1n)'
Rbvp xcmfb.xsw_vp.top bvp 1e9
Ebvp bvp 0 vol='v(vdd) + ph1*v(vcm)'
Rbvn xcmfb.xsw_vn.top bvn 1e9
Ebvn bvn 0 vol='v(vdd) + ph1*v(vcm)'

* INTEGRATOR 1 NETWORK
* Cs1 and Ci1 use one MIM of the same area as the unit arrays.
XCs_p tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=31.32 l=31.32
XCs_n tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=31.32 l=31.32
XCi_p sp x1p sky130_fd_pr__cap_mim_m3_1 w=62.64 l=62.64
XCi_n sn x1n sky130_fd_pr__cap_mim_m3_1 w=62.64 l=62.64
XCl_p x1p 0 sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XCl_p2 x1p 0 sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XCl_n x1n 0 sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XCl_n2 x1n 0 sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XMtop1_p tp_p p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtop1_n tp_n p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtop2_p tp_p p2 sp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtop2_n tp_n p2 sn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsin_p vinp boot1 bp_p 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsin_n vinn boot1 bp_n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdac_pp bp_p dy_b vrefp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdac_pn bp_p dyn vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdac_np bp_n dyn_b vrefp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdac_nn bp_n dy vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMrst_p sp off vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrst_n sn off vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrst_x x1p off x1n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cp_p sp 0 0.3p $ summing node parasitic estimate
Cp_n sn 0 0.3p $ summing node parasitic estimate
Cw_bp bp_p 0 80f $ wire load estimate
Cw_bn bp_n 0 80f $ wire load estimate
Cw_tp tp_p 0 40f $ wire load estimate
Cw_tn tp_n 0 40f $ wire load estimate
Cw_xp x1p 0 100f $ wire load estimate
Cw_xn x1n 0 100f $ wire load estimate

* INTEGRATOR 2 SAMPLING LOAD
XMsx_p x1p boot1 bs_p 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsx_n x1n boot1 bs_n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsx_short bs_p p2 bs_n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCs2_p ts_p bs_p sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCs2_n ts_n bs_n sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XMst_p ts_p vdd vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst_n ts_n vdd vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_bsp bs_p 0 30f $ wire load estimate
Cw_bsn bs_n 0 30f $ wire load estimate
* in phi2 the shorted bottom plates float, so hold them at the x1 common mode
Rbs bs_p bsset 1e9
Ebs bsset 0 vol='(v(x1p) + v(x1n))/2'

* CLOCKED CLOSED LOOP
* Same OTA in integrator 1 with Cs1 on vcm, so nothing is integrated and
* x1 keeps the 0.5 V differential it starts from. After 20 periods the Cs1
* bottom plates step by 0.5 V a side as phi2 begins, which makes x1 slew.
* Clocks come through 1 kohm with 0.2 ns edges and 3 ns gaps, and the
* chopper reverses 10 ns into every phi1 with a 2 ns gap. The bootstrap
* capacitors closed at t = 0, the summing nodes and ctl are held as above.
Vk1 k1 0 pulse({vdd} 0 94.85n 0.2n 0.2n 100.2625n {period})
Vk1b k1b 0 pulse(0 {vdd} 94.85n 0.2n 0.2n 100.2625n {period})
Vk2 k2 0 pulse(0 {vdd} 98.25n 0.2n 0.2n 93.3625n {period})
Vk2b k2b 0 pulse({vdd} 0 98.25n 0.2n 0.2n 93.3625n {period})
Rk1 k1 q1 1k
Rk1b k1b q1_b 1k
Rk2 k2 q2 1k
Rk2b k2b q2_b 1k
Vc1 c1 0 pulse({vdd} 0 205.3125n 0.2n 0.2n 197.3125n {2*period})
Vc1b c1b 0 pulse(0 {vdd} 205.3125n 0.2n 0.2n 197.3125n {2*period})
Vc2 c2 0 pulse(0 {vdd} 207.5125n 0.2n 0.2n 192.9125n {2*period})
Vc2b c2b 0 pulse({vdd} 0 207.5125n 0.2n 0.2n 192.9125n {2*period})
Rc1 c1 r1 1k
Rc1b c1b r1_b 1k
Rc2 c2 r2 1k
Rc2b c2b r2_b 1k
Xtr sn_t sp_t y1p y1n vcm ibiast q1 q1_b q2 q2_b r1 r1_b r2 r2_b off vddt 0 ota1
XCst_p tt_p bt_p sky130_fd_pr__cap_mim_m3_1 w=31.32 l=31.32
XCst_n tt_n bt_n sky130_fd_pr__cap_mim_m3_1 w=31.32 l=31.32
Vbt_p bts_p 0 pwl(0 {vdd/2} 4005n {vdd/2} 4005.2n {vdd/2+0.5})
Vbt_n bts_n 0 pwl(0 {vdd/2} 4005n {vdd/2} 4005.2n {vdd/2-0.5})
Rbt_p bts_p bt_p 50
Rbt_n bts_n bt_n 50
XCit_p sp_t y1p sky130_fd_pr__cap_mim_m3_1 w=62.64 l=62.64
XCit_n sn_t y1n sky130_fd_pr__cap_mim_m3_1 w=62.64 l=62.64
XClt_p y1p 0 sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XClt_p2 y1p 0 sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XClt_n y1n 0 sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XClt_n2 y1n 0 sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
XMtt1_p tt_p q1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtt1_n tt_n q1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtt2_p tt_p q2 sp_t 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtt2_n tt_n q2 sn_t 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cpt_p sp_t 0 0.3p $ summing node parasitic estimate
Cpt_n sn_t 0 0.3p $ summing node parasitic estimate
Cwt_p y1p 0 100f $ wire load estimate
Cwt_n y1n 0 100f $ wire load estimate
Xsxt_p y1p bst_p q1 q1_b q2 vddt 0 bootswitch
Xsxt_n y1n bst_n q1 q1_b q2 vddt 0 bootswitch
Xsxt_short bst_p bst_n q2 q2_b q1 vddt 0 bootswitch
XCs2t_p tst_p bst_p sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCs2t_n tst_n bst_n sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XMs2t1_p tst_p q1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2t1_n tst_n q1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2t2_p tst_p q2 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2t2_n tst_n q2 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rspt sp_t vcmi 1e9
Rsnt sn_t vcmi 1e9
Rctt xtr.ctl ctlsett 1e9
Ectt ctlsett 0 vol='v(ibiast) + (v(y1p) + v(y1n))/2 - v(vcm)'
Rbvpt xtr.xcmfb.xsw_vp.top bvpt 1e9
Ebvpt bvpt 0 vol='v(vddt) + v(vcm)'
Rbvnt xtr.xcmfb.xsw_vn.top bvnt 1e9
Ebvnt bvnt 0 vol='v(vddt) + v(vcm)'
Rbxp xsxt_p.top bxp 1e9
Ebxp bxp 0 vol='v(vddt) + v(y1p)'
Rbxn xsxt_n.top bxn 1e9
Ebxn bxn 0 vol='v(vddt) + v(y1n)'
.ic v(y1p)={vdd/2+0.25} v(y1n)={vdd/2-0.25}

.control
save sp sn gp gn x1p x1n ctla ctlb vxp#branch vxn#branch vxc#branch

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
  let a = (v(x1p) - v(x1n))/(v(gn) - v(gp))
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

* crossed chopper, gain and its sign at 10 Hz
alterparam ph1=0
alterparam chop=1
alterparam dmv=0.5
alterparam dmi=0
alterparam cmv=0
alterparam cmi=0
reset
ac lin 1 10 10
let ax = (v(x1p) - v(x1n))/(v(gn) - v(gp))
let gx = db(ax)
let sx = real(ax)/abs(real(ax))
set rx = $curplot

* clocked closed loop, 20 periods
alterparam chop=0
alterparam dmv=0
alterparam dmi=0
alterparam cmv=0
alterparam cmi=0
reset
save y1p y1n vcm vddt#branch
tran 0.2n 4080n 0 0.5n
let vocm = (v(y1p) + v(y1n))/2
let vod = v(y1p) - v(y1n)
meas tran ocm avg vocm from=3710.9375n to=3906.25n
meas tran od avg vod from=3710.9375n to=3906.25n
meas tran ivdd avg vddt#branch from=3710.9375n to=3906.25n
meas tran vref avg v(vcm) from=3710.9375n to=3906.25n
let slope_p = deriv(v(y1p))
let slope_n = deriv(v(y1n))
meas tran fall_p min slope_p from=4006n to=4045n
meas tran rise_n max slope_n from=4006n to=4045n
let slew = -fall_p/1e6
if rise_n/1e6 < slew
  let slew = rise_n/1e6
end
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
let gx = {$rx}.gx
let sx = {$rx}.sx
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
echo "gain_db_crossed = $&gx"
echo "gain_sign_crossed = $&sx"
echo "idd_ua = $&idd"
echo "cm_shift_mv = $&shift"
echo "vod_v = $&od"
echo "slew_vus = $&slew"
.endc
.end
