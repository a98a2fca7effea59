kerchop offset of the chopped integrator 1, input shorted at vcm, DAC +1 -1 -1 +1

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

.param period=195.3125n
.param tclk=10n
* reset, the chopped cycles and the phi1 that ends the last
.param chopped=32
.param tstop={tclk+(16+chopped+0.75)*period}
* patterns=2 runs the same sample again with the DAC pattern inverted
.param patterns=1
.param invert=0
.csparam patterns={patterns}

* SUPPLY AND REFERENCES
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 20
vrp_src vrefp_s 0 {vdd/2+0.5}
rrp vrefp_s vrefp 20
vrn_src vrefn_s 0 {vdd/2-0.5}
rrn vrefn_s vrefn 20

* INPUT SHORTED AT VCM
rinp vcm_s inp 1k
rinn vcm_s inn 1k

* CLOCK, HOLD, RESET, CHOP, DAC PATTERN
* hold is high from t = 0 and falls eight cycles before int_reset, as rst_n
* does on the chip, so the common-mode loops run free and settle while the
* integrators are still reset. int_reset is held for 16 cycles and falls just
* after the clk edge that starts cycle 0.
* chop toggles 2 ns after every clk edge from cycle 1 on, as the
* sequencer's flip-flop does at fs/2. y follows +1 -1 -1 +1
* from cycle 0 and changes 10 ns after the edge, after p1 has risen, as the
* comparator strobed by p1 does. At 3 ns it fell inside p2d at ss_cold and
* glitched the DAC gates.
vclk clk_s 0 pulse(0 {vdd} {tclk} 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_s clk 200
vhold hold_s 0 pwl(0 {vdd} {tclk+8*period} {vdd} {tclk+8*period+0.2n} 0)
rhold hold_s hold 200
vrst rst_s 0 pwl(0 {vdd} {tclk+16*period+1n} {vdd} {tclk+16*period+1.2n} 0)
rrst rst_s int_reset 200
vchop chop_s 0 pulse(0 {vdd} {tclk+17*period+2n} 0.2n 0.2n {period-0.2n} {2*period})
rchop chop_s chop 200
vy y_s 0 pulse({invert*vdd} {(1-invert)*vdd} {tclk+3*period+10n} 0.2n 0.2n {2*period-0.2n} {4*period})
ry y_s y 200

* BLOCKS
* Integrator 2 is the load: its Cs2 samples x1 in phi1.
xbias ib_ota1 ib_ota2 ib_cmp vcmi vdd 0 biasgen
xclk clk y chop int_reset p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dy dy_b dyn dyn_b cha cha_b chb chb_b rst rst_b
+ vdd 0 clockgen
xint1 inp inn x1p x1n vrefp vrefn vcm vcmi ib_ota1 p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ dy dy_b dyn dyn_b cha cha_b chb chb_b rst rst_b hold vdd 0 integrator1
xint2 x1p x1n x2p x2n vrefp vrefn vcm vcmi ib_ota2 p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ dy dy_b dyn dyn_b rst rst_b hold vdd 0 integrator2
* comparator input load and bias sink
rcmp ib_cmp vdd 100k

* Trapezoidal integration with KLU read 7.9 uV with mismatch off at tt,
* against 12.8 uV from gear at reltol 1e-4, in a third of the time.
.options method=trap reltol=1e-3 klu
.tran 1n {tstop} 0 5n

.control
set wr_singlescale
set wr_vecnames
save v(x1p) v(x1n) v(p1) v(p2d) v(int_reset)
run
wrdata offset.dat v(x1p) v(x1n) v(p1) v(p2d) v(int_reset)
if patterns > 1
  alterparam invert=1
  reset
  run
  wrdata offset_inverted.dat v(x1p) v(x1n) v(p1) v(p2d) v(int_reset)
end
.endc
.end
