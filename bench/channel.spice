sith channel, trim then one period of a 500 khz sine of 50 ua on 50 ua

.param fclk=25e6
.param trelease={8.25/fclk}
* DONE rises 46 or 47 clocks after the release (trim bench), so the sine starts
* 2.75 clocks or more after it
.param tsine={(ceil(8.25)+49)/fclk}
.param tstart={tsine+2/fclk}
.param tstop={tstart+2u}
.param tend={tstop+3/fclk}

.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam tend={tend}
.csparam supply={vdd}

.include fixture.spice
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sith_trim.vvp"]

vrstn rstn 0 pwl(0 0 {trelease} 0 {trelease+150p} {vdd})

* 50 - 50 cos from zero at a clock edge after done
bin 0 iin_stimulus i = time > tsine ? 50u*(1 - cos(2*pi*500k*(time - tsine))) : 0

.options method=gear klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.ga) v(xdut.gb) v(xdut.ya) v(xdut.yb) i(vsense_iout) i(vsense_stimulus) i(vsense_iin) i(vsense_iref) v(done) v(vdd) i(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 50p $&tend 0 500p
let ga = v(xdut.ga)
let gb = v(xdut.gb)
let ya = v(xdut.ya)
let yb = v(xdut.yb)
let iout = i(vsense_iout)
let stimulus = i(vsense_stimulus)
let iin = i(vsense_iin)
let iref = i(vsense_iref)
let done = v(done)
let start = ga*0 + tstart
let stop = ga*0 + tstop
wrdata channel.txt ga gb ya yb iout stimulus iin iref done v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) start stop
meas tran supply_current avg i(vdd) from=$&tstart to=$&tstop
let power = -supply_current*supply*1e3
echo "power = $&power"
.endc
.end
