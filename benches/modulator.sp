kerchop modulator, +1/4 FS DC from reset, 200 counted cycles, chopping at fs/2

.include $ROOT/spice/kerchop.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/build/seq/chopper_seq.spice

.param period=195.3125n
.param tclk=10n
.param vin=0.25
* release=0.5 moves the rise of rst_n into phi2, for the second release phase
.param release=0
* reset, then 200 counted cycles and the phi1 that ends the last
.param tstop={tclk+(240.75+2*release)*period}

* SUPPLY AND REFERENCES
* The references come from the bench through a small series resistance.
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 20
vrp_src vrefp_s 0 {vdd/2+0.5}
rrp vrefp_s vrefp 20
vrn_src vrefn_s 0 {vdd/2-0.5}
rrn vrefn_s vrefn 20

* INPUT
* +1/4 FS differential DC through 1 kohm a side.
vinp_src inp_s 0 {vdd/2+vin/2}
rinp inp_s inp 1k
vinn_src inn_s 0 {vdd/2-vin/2}
rinn inn_s inn 1k

* CLOCK, RESET, RATE
* rst_n is held low for 32 cycles, the power-up minimum. While it is low both
* CMFB control nodes are held at their bias and the outputs at vcm. It rises
* in phi1, and int_reset falls on the eighth clk edge after it, the one that
* starts counted cycle 0, once the common-mode loops have settled.
vclk clk_s 0 pulse(0 {vdd} {tclk} 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_s clk 200
vrst rst_s 0 pwl(0 0 {tclk+(32.3+release)*period} 0 {tclk+(32.3+release)*period+0.2n} {vdd})
rrst rst_s rst_n 200
rrate0 rate0 0 1k
rrate1 rate1 0 1k

xdut inp inn vrefp vrefn vcm clk rst_n rate0 rate1 dout vdd 0 kerchop
cdout dout 0 20f

* Trapezoidal integration with KLU runs about four times faster than gear at
* reltol 1e-4, and kept x1 within 0.3 mV of it over ten cycles. The latch
* nodes of the comparator hold less charge than the default chgtol, so the
* step control would not see them regenerate and the latch could resolve
* against its input; chgtol=1e-15 shortens the steps across each decision.
.options method=trap reltol=1e-3 chgtol=1e-15 klu
.tran 1n {tstop} 0 5n

* The post script finds the cycles from p1, p2d and int_reset, and the input
* from the source nodes, so nothing here is repeated there. The cascode source
* nodes carry the names of the extracted integrator 1, so this deck needs the
* drawn block.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.y) v(xdut.p1) v(xdut.p2d) v(xdut.int_reset)
+ v(xdut.xint1.s_p) v(xdut.xint1.s_n) v(xdut.vcmi) v(inp_s) v(inn_s) v(vdd_src) i(vdd)
+ v(xdut.xint1.xota_xcore_srcp) v(xdut.xint1.xota_xcore_srcn) v(xdut.xint1.xota_xcore_cascp) v(xdut.xint1.xota_xcore_cascn)
run
wrdata modulator.dat v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.y) v(xdut.p1) v(xdut.p2d)
+ v(xdut.int_reset) v(xdut.xint1.s_p) v(xdut.xint1.s_n) v(xdut.vcmi) v(inp_s) v(inn_s) v(vdd_src) i(vdd)
+ v(xdut.xint1.xota_xcore_srcp) v(xdut.xint1.xota_xcore_srcn) v(xdut.xint1.xota_xcore_cascp) v(xdut.xint1.xota_xcore_cascn)
rusage all
.endc
.end
