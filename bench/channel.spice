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
* sith_cmp's nodes, for the voltages across its devices (measure.py cmpstress)
save v(clk) v(cmp) v(crst) v(iout) v(iref) v(trim) v(xdut.sum) v(xdut.vbd) v(xdut.vbp) v(xdut.vcn) v(xdut.win) v(xdut.y)
save v(xdut.xcmp.trim_n) v(xdut.xcmp.iout_on) v(xdut.xcmp.trim_on) v(xdut.xcmp.reset_n) v(xdut.xcmp.reset) v(xdut.xcmp.window_n) v(xdut.xcmp.window) v(xdut.xcmp.clock_n) v(xdut.xcmp.clock) v(xdut.xcmp.steer) v(xdut.xcmp.out_src) v(xdut.xcmp.input) v(xdut.xcmp.steer_base) v(xdut.xcmp.keep) v(xdut.xcmp.ref_drain) v(xdut.xcmp.ref_gate) v(xdut.xcmp.half) v(xdut.xcmp.ref_top) v(xdut.xcmp.input_top) v(xdut.xcmp.dump) v(xdut.xcmp.out) v(xdut.xcmp.trip) v(xdut.xcmp.pre_a) v(xdut.xcmp.pre_b) v(xdut.xcmp.tail) v(xdut.xcmp.side_a) v(xdut.xcmp.side_b) v(xdut.xcmp.lat_a) v(xdut.xcmp.lat_b) v(xdut.xcmp.s1) v(xdut.xcmp.s2) v(xdut.xcmp.cmp_n)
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
* sith_cmp's ports and inner nodes under its own names
let cmp_vdd = v(vdd)
let cmp_y = v(xdut.y)
let cmp_iout = v(iout)
let cmp_trim = v(trim)
let cmp_win = v(xdut.win)
let cmp_crst = v(crst)
let cmp_clk = v(clk)
let cmp_cmp = v(cmp)
let cmp_vbn = v(iref)
let cmp_vbp = v(xdut.vbp)
let cmp_vbd = v(xdut.vbd)
let cmp_vcn = v(xdut.vcn)
let cmp_sum = v(xdut.sum)
let cmp_amp = v(xdut.sum)
let cmp_vss = 0*v(vdd)
let cmp_trim_n = v(xdut.xcmp.trim_n)
let cmp_iout_on = v(xdut.xcmp.iout_on)
let cmp_trim_on = v(xdut.xcmp.trim_on)
let cmp_reset_n = v(xdut.xcmp.reset_n)
let cmp_reset = v(xdut.xcmp.reset)
let cmp_window_n = v(xdut.xcmp.window_n)
let cmp_window = v(xdut.xcmp.window)
let cmp_clock_n = v(xdut.xcmp.clock_n)
let cmp_clock = v(xdut.xcmp.clock)
let cmp_steer = v(xdut.xcmp.steer)
let cmp_out_src = v(xdut.xcmp.out_src)
let cmp_input = v(xdut.xcmp.input)
let cmp_steer_base = v(xdut.xcmp.steer_base)
let cmp_keep = v(xdut.xcmp.keep)
let cmp_ref_drain = v(xdut.xcmp.ref_drain)
let cmp_ref_gate = v(xdut.xcmp.ref_gate)
let cmp_half = v(xdut.xcmp.half)
let cmp_ref_top = v(xdut.xcmp.ref_top)
let cmp_input_top = v(xdut.xcmp.input_top)
let cmp_dump = v(xdut.xcmp.dump)
let cmp_out = v(xdut.xcmp.out)
let cmp_trip = v(xdut.xcmp.trip)
let cmp_pre_a = v(xdut.xcmp.pre_a)
let cmp_pre_b = v(xdut.xcmp.pre_b)
let cmp_tail = v(xdut.xcmp.tail)
let cmp_side_a = v(xdut.xcmp.side_a)
let cmp_side_b = v(xdut.xcmp.side_b)
let cmp_lat_a = v(xdut.xcmp.lat_a)
let cmp_lat_b = v(xdut.xcmp.lat_b)
let cmp_s1 = v(xdut.xcmp.s1)
let cmp_s2 = v(xdut.xcmp.s2)
let cmp_cmp_n = v(xdut.xcmp.cmp_n)
wrdata cmpstress.txt cmp_vdd cmp_y cmp_iout cmp_trim cmp_win cmp_crst cmp_clk cmp_cmp cmp_vbn cmp_vbp cmp_vbd cmp_vcn cmp_sum cmp_amp cmp_vss cmp_trim_n cmp_iout_on cmp_trim_on cmp_reset_n cmp_reset cmp_window_n cmp_window cmp_clock_n cmp_clock cmp_steer cmp_out_src cmp_input cmp_steer_base cmp_keep cmp_ref_drain cmp_ref_gate cmp_half cmp_ref_top cmp_input_top cmp_dump cmp_out cmp_trip cmp_pre_a cmp_pre_b cmp_tail cmp_side_a cmp_side_b cmp_lat_a cmp_lat_b cmp_s1 cmp_s2 cmp_cmp_n
meas tran supply_current avg i(vdd) from=$&tstart to=$&tstop
let power = -supply_current*supply*1e3
echo "power = $&power"
.endc
.end
