sith full-scale steps on alternate samples, code 32, trim logic in reset

.param fclk=25e6
.param tlead=4n
.param thigh={8/fclk + tlead}
.param talternate={14/fclk + tlead}
.param tend={27.5/fclk}

.csparam high_time={thigh}
.csparam alternate_time={talternate}
.csparam tend={tend}

.include fixture.spice
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sith_trim.vvp"]

* reset held low keeps the code at 32 and the output steered to iout
vrstn rstn 0 0

* 0 ua, then 100 ua, for six samples each, then 0, 0, 100, 100 and so on
* Each level lasts two periods and moves 4 ns after an opening edge, so every
* cell's samples alternate between 0 and 100 ua and the other cell tracks a
* full-scale step while it holds.
bin 0 iin_stimulus i = time < thigh ? 0 : time < talternate ? 100u :
+ 100u*(floor((time - talternate)*fclk/2) - 2*floor((time - talternate)*fclk/4))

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
let high_start = ga*0 + high_time
let alternate_start = ga*0 + alternate_time
wrdata altstep.txt ga gb ya yb iout stimulus iin iref high_start alternate_start
.endc
.end
