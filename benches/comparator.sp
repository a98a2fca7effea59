comparator decision bench
.param tper=195.3n tfirst=100n

* SUPPLY AND DUT
Vdd vdd 0 {vdd}
Xcmp inp inn strobe y y_b ibias vdd 0 comparator
Ibias ibias 0 5u

* STROBE
Vstb stb 0 pulse(0 {vdd} {tfirst} 0.2n 0.2n 97.45n {tper})
Rstb stb strobe 1k

* INPUTS
* Differential steps of alternating sign, applied 60 ns before each strobe
* rise. The 100 mV cycles check that a large input leaves no memory.
Vd vd 0 pwl(0n 1m 235.3n 1m 236.3n -1m 430.6n -1m 431.6n 0.5m 625.9n 0.5m 626.9n -0.5m
+ 821.2n -0.5m 822.2n 0.25m 1016.5n 0.25m 1017.5n -0.25m 1211.8n -0.25m 1212.8n 0.1m
+ 1407.1n 0.1m 1408.1n -0.1m 1602.4n -0.1m 1603.4n 100m 1797.7n 100m 1798.7n -0.1m
+ 1993n -0.1m 1994n 0.1m 2188.3n 0.1m 2189.3n -100m 2383.6n -100m 2384.6n 0.1m
+ 2578.9n 0.1m 2579.9n -0.1m)
Bsp sp 0 v = {vdd/2} + 0.5*v(vd)
Bsn sn 0 v = {vdd/2} - 0.5*v(vd)
Rsp sp inp 10k
Rsn sn inn 10k
Cip inp 0 0.5p
Cin inn 0 0.5p

* OUTPUT LOADS
Cy y 0 20f
Cyb y_b 0 20f
Cwy y 0 15f $ wire load estimate
Cwyb y_b 0 15f $ wire load estimate

* LOOP CONDITIONS
* A second comparator sees what integrator 2 gives it in the modulator: the
* strobe from clockgen's loaded p1 bus, its y driving the DAC gates, the bias
* from biasgen, 1 ohm in the supply, x2 from about 2.5 kohm and 1.5 pF, and a
* common mode about 30 mV below vcm at the strobe and still recovering. Each
* test cycle follows a 250 mV cycle of either sign, so that the preamp and
* the last decision carry the loop's history into the decision.
.param tclk=10n period=195.3125n
Vddl vddl_src 0 {vdd}
Rddl vddl_src vddl 1
Vclk clk_src 0 pulse(0 {vdd} {tclk} 0.2n 0.2n {period/2-0.2n} {period})
Rclk clk_src clk 200
Xclk clk yl 0 0 p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dy dy_b dyn dyn_b cha cha_b chb chb_b rst rst_b
+ vddl 0 clockgen
Cp1 p1 0 210f $ switch gates and wire, as the drivers are sized
Cp1b p1_b 0 150f
Cp2 p2 0 210f
Cp2b p2_b 0 150f
Cp1d p1d 0 160f
Cp1db p1d_b 0 100f
Cp2d p2d 0 160f
Cp2db p2d_b 0 100f
Cdy dy 0 60f
Cdyb dy_b 0 60f
Cdyn dyn 0 60f
Cdynb dyn_b 0 60f

Xbias ib_ota1 ib_ota2 ib_cmp vcmi vddl 0 biasgen
XMd1 ib_ota1 ib_ota1 vddl vddl sky130_fd_pr__pfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMd2 ib_ota2 ib_ota2 vddl vddl sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* Cycle c is set in the middle of the phi2 before its strobe. Pairs run
* through 4, 1, 0.5, 0.25 and 0.1 mV, each as (+250, +m), (+250, -m),
* (-250, +m) and (-250, -m) mV.
Bcyc cyc 0 v = floor((time - {tclk} - 0.75*{period})/{period})
Bxd xd 0 v = v(cyc) < 0 ? 0 : (floor(v(cyc)/2) > 19 ? 0 :
+ (v(cyc) - 2*floor(v(cyc)/2) < 0.5 ?
+ (floor(v(cyc)/2) - 4*floor(v(cyc)/8) < 1.5 ? 0.25 : -0.25) :
+ (floor(v(cyc)/2) - 2*floor(v(cyc)/4) < 0.5 ? 1 : -1) *
+ (floor(v(cyc)/8) < 0.5 ? 4m : (floor(v(cyc)/8) < 1.5 ? 1m : (floor(v(cyc)/8) < 2.5 ? 0.5m :
+ (floor(v(cyc)/8) < 3.5 ? 0.25m : 0.1m))))))
Bcm cm 0 v = {vdd/2} - 5m - 40m*exp(-(time - {tclk} - {period}*floor((time - {tclk})/{period}))/20n)
Bxp xp_src 0 v = v(cm) + 0.5*v(xd)
Bxn xn_src 0 v = v(cm) - 0.5*v(xd)
Rxp xp_src x2p 2.5k
Rxn xn_src x2n 2.5k
Cxp x2p 0 1.5p
Cxn x2n 0 1.5p
Vib ib_cmp ib_loop 0 $ ammeter
Xloop x2p x2n p1 yl yl_b ib_loop vddl 0 comparator
Xout yl 0 0 vddl vddl dout sky130_fd_sc_hd__buf_2
Cdout dout 0 20f
Cwyl yl 0 15f $ wire load estimate
Cwylb yl_b 0 15f $ wire load estimate

* OFFSET SEARCH
* A third comparator, fed like Xloop, looks for its two trip points by
* successive approximation, one trial a cycle in every second cycle. Cycles
* of four run (-250 mV, up trial, +250 mV, down trial), so each trial follows
* the opposite decision after a fully switched preamp. The trial steps halve
* from 16 mV over ten cycles of four, which covers +/-32 mV to 0.03 mV.
* Its bias is a copy of what biasgen delivers to Xloop, and it shares p1.
Fofs ib_ofs 0 Vib -1
Xofs xop xon p1 yo yo_b ib_ofs vddl 0 comparator
Xofsout yo 0 0 vddl vddl douto sky130_fd_sc_hd__buf_2
Cdouto douto 0 20f
Cwyo yo 0 15f $ wire load estimate
Cwyob yo_b 0 15f $ wire load estimate

Bko ko 0 v = floor((v(cyc) + 0.5)/4)
Bjo jo 0 v = v(cyc) - 4*v(ko)
Bph ph 0 v = time - {tclk} - {period}*floor((time - {tclk})/{period})
Bxo xo 0 v = (v(cyc) < -0.5) || (v(cyc) > 39.5) ? 0 :
+ (v(jo) < 0.5 ? -0.25 : (v(jo) < 1.5 ? v(trial_up) : (v(jo) < 2.5 ? 0.25 : v(trial_down))))
Bxop xop_src 0 v = v(cm) + 0.5*v(xo)
Bxon xon_src 0 v = v(cm) - 0.5*v(xo)
Rxop xop_src xop 2.5k
Rxon xon_src xon 2.5k
Cxop xop 0 1.5p
Cxon xon 0 1.5p

* Each trial level is held on a capacitor and moved in two windows of phi1.
* The next level is set from the decision just after the trial strobe, and
* copied to the level in use one cycle later, when that level is not applied.
Bstep step 0 v = 16m*exp(-0.693147*v(ko))
Bwin win 0 v = (v(cyc) > -0.5) && (v(ph) > 30n) && (v(ph) < 90n) ? 1 : 0
Bupn 0 trial_up_next i = (v(win) > 0.5) && (abs(v(jo) - 1) < 0.5) ?
+ 0.5m*(v(trial_up) + (v(yo) > {vdd/2} ? -v(step) : v(step)) - v(trial_up_next)) : 0
Bup 0 trial_up i = (v(win) > 0.5) && (abs(v(jo) - 2) < 0.5) ? 0.5m*(v(trial_up_next) - v(trial_up)) : 0
Bdnn 0 trial_down_next i = (v(win) > 0.5) && (abs(v(jo) - 3) < 0.5) ?
+ 0.5m*(v(trial_down) + (v(yo) > {vdd/2} ? -v(step) : v(step)) - v(trial_down_next)) : 0
Bdn 0 trial_down i = (v(win) > 0.5) && (abs(v(jo)) < 0.5) ? 0.5m*(v(trial_down_next) - v(trial_down)) : 0
Cupn trial_up_next 0 1p
Cup trial_up 0 1p
Cdnn trial_down_next 0 1p
Cdn trial_down 0 1p
Rupn trial_up_next 0 1e12 $ DC path only
Rup trial_up 0 1e12
Rdnn trial_down_next 0 1e12
Rdn trial_down 0 1e12

* The default charge tolerance exceeds the whole charge of a latch node, so
* the step control would not see the latch regenerate. Steps longer than the
* regeneration time let trapezoidal integration flip a decision.
.options chgtol=1e-16

.control
set num_threads=1
save vdd strobe y y_b inp inn sp sn i(vdd) p1 yl x2p x2n xd i(vib) trial_up_next trial_down_next
tran 0.05n 7950n 0 1n

* The cycles are read from a 50 ps grid, so an index stands for a time.
linearize vdd strobe y y_b inp inn sp sn vdd#branch p1 yl x2p x2n xd vib#branch trial_up_next trial_down_next
let dt = 0.05n
let vs = v(vdd)[0]
let half = vs/2
let hi = 0.9*vs
let lo = 0.1*vs
let dsrc = v(sp) - v(sn)
let dkick = v(inp) - v(inn) - dsrc
let ckick = (v(inp) + v(inn))/2 - half

* PER CYCLE
* A decision is read 2 ns before the next strobe rise. The delay runs from
* the strobe crossing vdd/2 to both outputs within 10 % of their rails.
let wrong = 0
let delay = 0
let kd = 0
let kc = 0
let k = 0
while k < 14
  let tr = 100n + k*195.3n
  let a = floor((tr - 2n)/dt)
  let b = floor((tr + 90n)/dt)
  let c = floor((tr + 193.3n)/dt)
  let ka = floor((tr - 10n)/dt)
  let kb = floor((tr + 134n)/dt)
  let up = (k - 2*floor(k/2)) eq 0
  let ynow = v(y)[c] gt half
  let ybnow = v(y_b)[c] gt half
  if (ynow ne up) or (ybnow eq up)
    let wrong = wrong + 1
  end
  let sw = v(strobe)[a,b]
  let yw = v(y)[a,b]
  let ybw = v(y_b)[a,b]
  let npts = length(sw)
  let nstb = mean(sw lt half)*npts
  if up
    let ny = mean(yw lt hi)*npts
    let nyb = mean(ybw gt lo)*npts
  else
    let ny = mean(yw gt lo)*npts
    let nyb = mean(ybw lt hi)*npts
  end
  if nyb > ny
    let ny = nyb
  end
  let d = (ny - nstb)*dt
  if d > delay
    let delay = d
  end
  let dk = vecmax(abs(dkick[ka,kb]))
  let ck = vecmax(abs(ckick[ka,kb]))
  if dk > kd
    let kd = dk
  end
  if ck > kc
    let kc = ck
  end
  let k = k + 1
end

* LOOP CYCLES
* Cycle c is strobed by the phi1 that follows its value, and read 2 ns
* before that phi1 ends. The kickback is the x2 disturbance against the
* source value from the strobe to the end of phi1.
let lwrong = 0
let ldelay = 0
let lkick = 0
let lcm = 0
let c = 0
while c < 40
  let ts = 10n + (c + 1)*195.3125n
  let a = floor((ts - 2n)/dt)
  let b = floor((ts + 90n)/dt)
  let r = floor((ts + 95.65n)/dt)
  let xs = xd[floor((ts + 3n)/dt)]
  let up = xs gt 0
  let ynow = yl[r] gt half
  if ynow ne up
    let lwrong = lwrong + 1
  end
  let pw = p1[a,b]
  let yw = yl[a,b]
  let npts = length(pw)
  let nstb = mean(pw lt half)*npts
  if up
    let ny = mean(yw lt hi)*npts
  else
    let ny = mean(yw gt lo)*npts
  end
  let d = (ny - nstb)*dt
  if d > ldelay
    let ldelay = d
  end
  let xw = x2p[a,b] - x2n[a,b] - xd[a,b]
  let kk = vecmax(abs(xw))
  if kk > lkick
    let lkick = kk
  end
  let sc = floor((ts + 5n)/dt)
  let lcm = lcm + (x2p[sc] + x2n[sc])/2 - half
  let c = c + 1
end

* TOTALS
let p = floor(100n/dt)
let q = floor((100n + 14*195.3n)/dt)
let idd = -mean(vdd#branch[p,q])
let delay_ns = delay*1e9
let idd_ua = idd*1e6
let kick_diff_uv = kd*1e6
let kick_cm_mv = kc*1e3
echo "decisions_wrong = $&wrong"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
echo "kick_diff_uv = $&kick_diff_uv"
echo "kick_cm_mv = $&kick_cm_mv"
let lib = abs(mean(vib#branch[p,q]))*1e6
let ldelay_ns = ldelay*1e9
let lkick_uv = lkick*1e6
let lcm_mv = lcm/40*1e3
echo "loop_decisions_wrong = $&lwrong"
echo "loop_delay_ns = $&ldelay_ns"
echo "loop_kick_diff_uv = $&lkick_uv"
echo "loop_cm_mv = $&lcm_mv"
echo "loop_ibias_ua = $&lib"

* OFFSET
* The last levels lie within 0.03 mV of the trip points. Rounding to 1 uV keeps
* a zero offset from printing as a residue of 1e-5 mV.
let nend = length(trial_up_next) - 1
let trip_up = trial_up_next[nend]
let trip_down = trial_down_next[nend]
let offset_mv = floor(abs(trip_up + trip_down)/2*1e6 + 0.5)/1e3
let hysteresis_mv = floor(abs(trip_up - trip_down)*1e6 + 0.5)/1e3
let trip_up_mv = floor(trip_up*1e6 + 0.5)/1e3
let trip_down_mv = floor(trip_down*1e6 + 0.5)/1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
.endc
.end
