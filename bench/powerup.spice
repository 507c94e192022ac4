sith power-up from an unpowered channel, supply and reference ramped from zero

.param fclk=25e6
.param supply_rise=1u
.param iref_rise=1u
.param trelease=1.5u
* DONE came 68.5 (ff) to 74.5 (ss) clocks after the release, then the trim
* bench's sweep of 24 clocks
.param tend={max(trelease + 108/fclk, iref_rise + 2u)}

.csparam trelease={trelease}
.csparam tend={tend}

vdd vdd 0 pwl(0 0 {supply_rise} {vdd})
.include drive.spice
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sith_trim_sweep.vvp"]

* the fixture's 10 ua, drawn away at first and let through over iref_rise
iramp iref_source 0 pwl(0 10u {iref_rise} 0)

* power-on reset, low until trelease and then at the supply
vpor por_unit 0 pwl(0 0 {trelease} 0 {trelease+150p} 1)
brstn rstn 0 v = v(por_unit)*v(vdd)
iin 0 iin_stimulus 0

.options method=gear klu

* Every node starts at 0 v, and the cosimulated logic runs from the first step.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.ga) v(xdut.gb) v(xdut.ya) v(xdut.yb) i(vsense_iout) i(vsense_stimulus) i(vsense_iin) i(vsense_iref)
+ v(done) v(rail) v(crst) v(trim) v(vdd) v(ready) v(iref) v(xdut.vbp) v(xdut.vbd) v(xdut.vcn) v(xdut.vcna) v(xdut.vcnb)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(cmp) v(clk) v(xdut.xcmp.lat_a) v(xdut.xcmp.lat_b) v(xdut.xcmp.s1) v(xdut.xcmp.s2)
tran 50p $&tend 0 500p uic
let ga = v(xdut.ga)
let gb = v(xdut.gb)
let ya = v(xdut.ya)
let yb = v(xdut.yb)
let pin = v(iref)
let vbp = v(xdut.vbp)
let vbd = v(xdut.vbd)
let vcn = v(xdut.vcn)
let vcna = v(xdut.vcna)
let vcnb = v(xdut.vcnb)
let iout = i(vsense_iout)
let stimulus = i(vsense_stimulus)
let iin = i(vsense_iin)
let iref = i(vsense_iref)
let release = ga*0 + trelease
wrdata powerup.txt ga gb ya yb iout stimulus iin iref v(done) v(rail) v(crst) v(trim) v(vdd) v(ready) pin vbp vbd vcn vcna vcnb v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) release
+ v(cmp) v(clk) v(xdut.xcmp.lat_a) v(xdut.xcmp.lat_b) v(xdut.xcmp.s1) v(xdut.xcmp.s2)
.endc
.end
