sith trim at zero input, code 32 before it and final-2 to final+2 after it

.param fclk=25e6
.param trelease={8.25/fclk}
* DONE at 46 or 47 clocks after the release, then six codes of four clocks, and
* the final code again for 6 or 7 clocks, so that its last run holds both cells
* after its first sample is dropped (at 73 clocks it held one in 3 of 5 runs at sf)
.param tend={trelease + 77/fclk}

.csparam pre_start_time={2/fclk}
.csparam pre_stop_time={8/fclk}
.csparam tend={tend}

.include fixture.spice
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sith_trim_sweep.vvp"]

vrstn rstn 0 pwl(0 0 {trelease} 0 {trelease+150p} {vdd})
iin 0 iin_stimulus 0

.options method=gear klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.ga) v(xdut.gb) v(xdut.ya) v(xdut.yb) i(vsense_iout) i(vsense_stimulus) i(vsense_iin) i(vsense_iref) v(done) v(trim) v(crst) v(rstn) v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 50p $&tend 0 500p
let ga = v(xdut.ga)
let gb = v(xdut.gb)
let ya = v(xdut.ya)
let yb = v(xdut.yb)
let iout = i(vsense_iout)
let stimulus = i(vsense_stimulus)
let iin = i(vsense_iin)
let iref = i(vsense_iref)
let pre_start = ga*0 + pre_start_time
let pre_stop = ga*0 + pre_stop_time
wrdata trim.txt ga gb ya yb iout stimulus iin iref v(done) v(trim) v(crst) v(rstn) v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) pre_start pre_stop
.endc
.end
