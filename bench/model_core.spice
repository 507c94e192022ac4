sith core runs for the model fit, five dc levels then a falling ramp, code 32

.param fclk=25e6
.param tfirst={1.5/fclk}
.param tlevel={3/fclk}
.param tramp={tfirst + 5*tlevel}
.param slope=157.08
.param tfall={100u/slope}
.param tend={tramp + tfall + 2/fclk}

.csparam first={tfirst}
.csparam level_time={tlevel}
.csparam ramp_time={tramp}
.csparam ramp_slope={slope}
.csparam tend={tend}

.include fixture.spice
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sith_trim.vvp"]

* reset held low keeps the code at 32 and the output steered to iout
vrstn rstn 0 0

* 0 to 100 ua in 25 ua steps between clock edges, then down at the sine's peak slope
bin 0 iin_stimulus i = time < tramp ? 25u*max(0, floor((time - tfirst)/tlevel)) : max(0, 100u - slope*(time - tramp))

.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.ga) v(xdut.gb) v(xdut.ya) v(xdut.yb) v(xdut.gate_a) v(xdut.gate_b) i(vsense_iout) i(vsense_stimulus) i(vsense_iin) i(vsense_iref)
tran 50p $&tend 0 500p
let ga = v(xdut.ga)
let gb = v(xdut.gb)
let ya = v(xdut.ya)
let yb = v(xdut.yb)
let gate_a = v(xdut.gate_a)
let gate_b = v(xdut.gate_b)
let iout = i(vsense_iout)
let stimulus = i(vsense_stimulus)
let iin = i(vsense_iin)
let iref = i(vsense_iref)
let start = ga*0 + first
let step = ga*0 + level_time
let ramp = ga*0 + ramp_time
let slope = ga*0 + ramp_slope
wrdata model_core.txt ga gb ya yb gate_a gate_b iout stimulus iin iref start step ramp slope
.endc
.end
