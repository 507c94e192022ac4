sith trim with the reference arriving after reset release, or never

.param fclk=25e6
.param trelease={8.25/fclk}
.param iref_delay=1u
.param tend={trelease + (iref_delay < 10u ? iref_delay + 1u + 95/fclk : 136/fclk)}

.csparam trelease={trelease}
.csparam iref_time={trelease + iref_delay}
.csparam tend={tend}

.include fixture.spice
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sith_trim_sweep.vvp"]

* The reference is held off by drawing the fixture's 10 ua away until
* iref_delay after release. A delay of 10 us or more leaves it absent.
ilate iref_source 0 pwl(0 10u {trelease + iref_delay} 10u {trelease + iref_delay + 10n} 0)

vrstn rstn 0 pwl(0 0 {trelease} 0 {trelease+150p} {vdd})
iin 0 iin_stimulus 0

.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.ga) v(xdut.gb) v(xdut.ya) v(xdut.yb) i(vsense_iout) i(vsense_stimulus) i(vsense_iin) i(vsense_iref) i(vdd)
+ v(done) v(rail) v(crst) v(rstn) v(vdd) v(ready) v(iref) v(xdut.vbp) v(xdut.vbd) v(xdut.vcn) v(xdut.vcna) v(xdut.vcnb)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 50p $&tend 0 500p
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
let supply = -i(vdd)
let release = ga*0 + trelease
let arrival = ga*0 + iref_time
wrdata iref_late.txt ga gb ya yb iout stimulus iin iref supply v(done) v(rail) v(crst) v(rstn) v(vdd) v(ready) pin vbp vbd vcn vcna vcnb v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) release arrival
.endc
.end
