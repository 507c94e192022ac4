sith input clamp recovery, 50 ua stepped to -20 ua and to 150 ua for four clocks each, code 32

.param fclk=25e6
.param tlow={12.25/fclk}
.param thigh={28.25/fclk}
.param tout={4/fclk}
.param tedge=100p
.param tend={thigh + tout + 5/fclk}

.csparam before_low_time={6.25/fclk}
.csparam low_time={tlow}
.csparam before_high_time={22.25/fclk}
.csparam high_time={thigh}
.csparam out_time={tout}
.csparam tend={tend}

.include fixture.spice
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sith_trim.vvp"]

* reset held low keeps the code at 32 and the output steered to iout
vrstn rstn 0 0

* steps a quarter period after a rising clock edge
iin 0 iin_stimulus pwl(0 50u
+ {tlow} 50u {tlow+tedge} -20u {tlow+tout} -20u {tlow+tout+tedge} 50u
+ {thigh} 50u {thigh+tedge} 150u {thigh+tout} 150u {thigh+tout+tedge} 50u)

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
let before_low = ga*0 + before_low_time
let low_start = ga*0 + low_time
let before_high = ga*0 + before_high_time
let high_start = ga*0 + high_time
let out_length = ga*0 + out_time
wrdata clamp.txt ga gb ya yb iout stimulus iin iref before_low low_start before_high high_start out_length
.endc
.end
