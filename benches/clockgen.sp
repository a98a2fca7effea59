kerchop clock generator timing
Vdd vdd 0 {vdd}

* STIMULUS
* Ideal sources through 1 kohm stand in for the pad clock, the comparator,
* the chopper flip-flop and the sequencer.
Vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 97.45n 195.3n)
Rclk clk_src clk 1k
Vy y_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 195.1n 390.6n)
Ry y_src y 1k
Vchop chop_src 0 pulse(0 {vdd} 12n 0.2n 0.2n 195.1n 390.6n)
Rchop chop_src chop 1k
Vreset reset_src 0 pulse({vdd} 0 300n 0.2n 0.2n 10u 20u)
Rreset reset_src int_reset 1k
Cy y 0 20f
Cchop chop 0 5f
Creset int_reset 0 5f

Xclk clk y chop int_reset p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dy dy_b dyn dyn_b
+ cha cha_b chb chb_b rst rst_b vdd 0 clockgen

* LOADS
* Switch gates and routing of the integrators, OTAs and comparator.
Cp1 p1 0 150f
Cp1_b p1_b 0 150f
Cp2 p2 0 150f
Cp2_b p2_b 0 150f
Cp1d p1d 0 100f
Cp1d_b p1d_b 0 100f
Cp2d p2d 0 100f
Cp2d_b p2d_b 0 100f
Cdy dy 0 60f
Cdy_b dy_b 0 60f
Cdyn dyn 0 60f
Cdyn_b dyn_b 0 60f
Ccha cha 0 100f
Ccha_b cha_b 0 100f
Cchb chb 0 100f
Cchb_b chb_b 0 100f
Crst rst 0 150f
Crst_b rst_b 0 150f

.control
set noaskquit
save v(vdd) v(p1) v(p2) v(p1d) v(p2d) v(cha) v(chb) v(dy) v(dyn) v(rst) i(vdd)
tran 50p 1.05u
let half = vecmax(v(vdd))/2

* PHASE TIMING
* Edge k of each list belongs to the same clock edge, since p2 starts high.
* One of dy and dyn pulses in every p2d, so their upper envelope falls once a cycle.
let dac = v(dy)*(v(dy) ge v(dyn)) + v(dyn)*(v(dy) lt v(dyn))
let gap = 1
let order = 1
let delay_min = 1
let delay_max = 0
let dac_order = 1
let skew = 0
foreach k 1 2 3 4
  meas tran p1_up when v(p1)=$&half rise=$k
  meas tran p1_down when v(p1)=$&half fall=$k
  meas tran p2_up when v(p2)=$&half rise=$k
  meas tran p2_down when v(p2)=$&half fall=$k
  meas tran p1d_down when v(p1d)=$&half fall=$k
  meas tran p2d_down when v(p2d)=$&half fall=$k
  meas tran dac_down when dac=$&half fall=$k
  meas tran p1d_up when v(p1d)=$&half rise=$k
  meas tran p2d_up when v(p2d)=$&half rise=$k
  foreach t p2_up-p1_down p1_up-p2_down
    let d = $t
    let gap = gap*(gap le d) + d*(gap gt d)
  end
  foreach t p1_up-p2d_down p2_up-p1d_down
    let d = $t
    let order = order*(order le d) + d*(order gt d)
  end
  foreach t p1d_down-p1_down p2d_down-p2_down
    let d = $t
    let delay_min = delay_min*(delay_min le d) + d*(delay_min gt d)
    let delay_max = delay_max*(delay_max ge d) + d*(delay_max lt d)
  end
  foreach t p1d_up-p1_up p2d_up-p2_up
    let d = abs($t)
    let skew = skew*(skew ge d) + d*(skew lt d)
  end
  let d = p1_up-dac_down
  let dac_order = dac_order*(dac_order le d) + d*(dac_order gt d)
end

* CHOPPER TIMING
let chop_gap = 1
foreach k 1 2
  meas tran cha_down when v(cha)=$&half fall=$k
  meas tran chb_up when v(chb)=$&half rise=$k
  meas tran chb_down when v(chb)=$&half fall=$k
  meas tran cha_up when v(cha)=$&half rise=$k
  foreach t chb_up-cha_down cha_up-chb_down
    let d = $t
    let chop_gap = chop_gap*(chop_gap le d) + d*(chop_gap gt d)
  end
end

* RESET AND SUPPLY
meas tran rst_down when v(rst)=$&half fall=1
meas tran idd avg i(vdd) from=205.3n to=986.5n

let gap_ns = gap*1e9
let order_ns = order*1e9
let delay_fall_ns = delay_min*1e9
let delay_fall_max_ns = delay_max*1e9
let dac_order_ns = dac_order*1e9
let rise_skew_ns = skew*1e9
let chop_gap_ns = chop_gap*1e9
let reset_release_ns = (rst_down-300.1e-9)*1e9
let idd_ua = -idd*1e6
echo "gap_ns = $&gap_ns"
echo "order_ns = $&order_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_fall_max_ns = $&delay_fall_max_ns"
echo "dac_order_ns = $&dac_order_ns"
echo "rise_skew_ns = $&rise_skew_ns"
echo "chop_gap_ns = $&chop_gap_ns"
echo "reset_release_ns = $&reset_release_ns"
echo "idd_ua = $&idd_ua"
.endc

.end
