sith dc sweep, 21 levels from 0 to 100 ua, four clocks each, code 32

.param fclk=25e6
.param tfirst={4.5/fclk}
.param tstep={4/fclk}
.param tend={tfirst + 21*tstep + 2/fclk}

.csparam first={tfirst}
.csparam step_time={tstep}
.csparam tend={tend}

.include fixture.spice
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sith_trim.vvp"]

* reset held low keeps the code at 32 and the output steered to iout
vrstn rstn 0 0

* steps between clock edges
bin 0 iin_stimulus i = time < tfirst ? 0 : 5u*min(20, floor((time - tfirst)/tstep))

.options method=gear klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.ga) v(xdut.gb) v(xdut.ya) v(xdut.yb) i(vsense_iout) i(vsense_stimulus) i(vsense_iin) i(vsense_iref)
tran 50p $&tend 0 500p
let ga = v(xdut.ga)
let gb = v(xdut.gb)
let ya = v(xdut.ya)
let yb = v(xdut.yb)
let iout = i(vsense_iout)
let stimulus = i(vsense_stimulus)
let iin = i(vsense_iin)
let iref = i(vsense_iref)
let start = ga*0 + first
let step = ga*0 + step_time
let levels = ga*0 + 21
wrdata dcsweep.txt ga gb ya yb iout stimulus iin iref start step levels
.endc
.end
