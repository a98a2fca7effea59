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

.control
save vdd strobe y y_b inp inn sp sn i(vdd)
tran 0.05n 2840n

* The cycles are read from a 50 ps grid, so an index stands for a time.
linearize vdd strobe y y_b inp inn sp sn vdd#branch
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
.endc
.end
