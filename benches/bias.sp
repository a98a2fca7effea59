biasgen start-up bench
.param flat=1 hold=0 tramp=10u

* SUPPLY AND DUT
Vdd vdd 0 pwl(0 {flat*vdd} {tramp} {vdd})
Xbias ib_ota1 ib_ota2 ib_cmp vcmi vdd 0 biasgen

* BLOCK LOADS
Vm1 ld1 ib_ota1 0
Vm2 ld2 ib_ota2 0
Vm3 ld3 ib_cmp 0
XL1 ld1 ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XL2 ld2 ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XL3 ld3 ld3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
Cw1 ib_ota1 0 50f $ wire load estimate
Cw2 ib_ota2 0 50f $ wire load estimate
Cw3 ib_cmp 0 50f $ wire load estimate
Cwv vcmi 0 100f $ wire load estimate

* ZERO-CURRENT HOLD
* Bench fixture: with hold = 1 ideal switches clamp vbp to vdd and vbn to
* vss until 5 us, which puts the core and the start-up in their off state.
Vhold hctl 0 pwl(0 {hold} 5u {hold} 5.02u 0)
Shp xbias.vbp vdd hctl 0 clamp
Shn xbias.vbn 0 hctl 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=100 roff=1e12

* Gear, because trapezoidal ringing in the diode capacitances leaves the
* ammeter currents 0.5 % off after the release.
.option method=gear

* The nodeset puts the operating point on the conducting solution.
.nodeset v(xbias.vbn)=0.65 v(xbias.vbp)=0.75

.control
save vcmi i(vm1) i(vm2) i(vm3) i(vdd)

* INTENDED POINT
op
let iop1 = i(vm1)
let iop2 = i(vm2)
let iop3 = i(vm3)
let iua = iop1*1e6
echo "iop_ota1_ua = $&iua"
let iua = iop2*1e6
echo "iop_ota2_ua = $&iua"
let iua = iop3*1e6
echo "iop_cmp_ua = $&iua"
set iop1 = "$&iop1"
set iop2 = "$&iop2"
set iop3 = "$&iop3"

* FAST RAMP
alterparam flat=0
reset
tran 20n 40u
let n = length(time) - 1
let ratio1 = i(vm1)[n]/$iop1
let ratio2 = i(vm2)[n]/$iop2
let ratio3 = i(vm3)[n]/$iop3
let worst = ratio1
if abs(ratio2 - 1) > abs(worst - 1)
  let worst = ratio2
end
if abs(ratio3 - 1) > abs(worst - 1)
  let worst = ratio3
end
echo "startup_ratio_fast = $&worst"
set ratio_fast = "$&worst"

* SLOW RAMP
alterparam tramp=10m
reset
tran 1u 11m 0 20u
let n = length(time) - 1
let ratio1 = i(vm1)[n]/$iop1
let ratio2 = i(vm2)[n]/$iop2
let ratio3 = i(vm3)[n]/$iop3
let worst = ratio1
if abs(ratio2 - 1) > abs(worst - 1)
  let worst = ratio2
end
if abs(ratio3 - 1) > abs(worst - 1)
  let worst = ratio3
end
echo "startup_ratio_slow = $&worst"
set ratio_slow = "$&worst"

* RELEASE FROM ZERO CURRENT
alterparam flat=1
alterparam hold=1
reset
tran 20n 30u
let n = length(time) - 1
let ratio1 = i(vm1)[n]/$iop1
let ratio2 = i(vm2)[n]/$iop2
let ratio3 = i(vm3)[n]/$iop3
let worst = ratio1
if abs(ratio2 - 1) > abs(worst - 1)
  let worst = ratio2
end
if abs(ratio3 - 1) > abs(worst - 1)
  let worst = ratio3
end
echo "startup_ratio_held = $&worst"
let held = worst
let clamped = i(vm1)[0]*1e6
echo "clamped_ota1_ua = $&clamped"
let vcmi_v = v(vcmi)[n]
let idd_ua = -i(vdd)[n]*1e6

* WORST RUN
let worst = $ratio_fast
let slow = $ratio_slow
if abs(slow - 1) > abs(worst - 1)
  let worst = slow
end
if abs(held - 1) > abs(worst - 1)
  let worst = held
end
echo "startup_ratio = $&worst"
echo "vcmi_v = $&vcmi_v"
echo "idd_ua = $&idd_ua"
.endc
.end
