sith trim dac, code pins driven by the output cell that the flow places on code[5:0], against the same dac driven ideally

* The routed sith_trim drives code[5:0] through sky130_fd_sc_hd__clkdlybuf4s15_1
* output cells (output5 to output10 in build/flow/results/sky130hd/sith_trim/base/6_final.v
* of make flow). Each pin of xdac is driven by
* one such cell, whose input comes from an ideal source with 200 ps edges. xdac_ideal
* is the same block driven as bench/drive.spice drives the channel, an ideal
* source through 2 kohm. The code steps from 0 to 63 and back, one step each
* 50 ns, in one transient, so a pin that latches against its driver shows on
* the way up or on the way down. The two dacs are equal only with nominal
* models, so the bench runs at the corners without mismatch samples.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}

* zero-scale reference, 10 ua with 10 mohm and 0.5 pf
iref 0 iref_source 10u
rref iref_source 0 10meg
cref iref_source 0 0.5p
vsense_iref iref_source iref 0

xbias vdd 0 iref vbp vbd vcn vcna vcnb ready sith_bias

* comparator in reset, its integrator input at the trip point, as in dacsteps
xcmp vdd 0 y_cmp iout_cmp vdd vdd vdd 0 cmp iref vbp vbd vcn sum sum sith_cmp
ey_cmp y_cmp 0 sum 0 1
rload half iout_cmp 1k
vhalf half 0 {vdd/2}
ccmp cmp 0 5f

* code bits at the supply's levels; .control writes their steps
vcode5 code5 0 pwl(0 0 1n 0)
vcode4 code4 0 pwl(0 0 1n 0)
vcode3 code3 0 pwl(0 0 1n 0)
vcode2 code2 0 pwl(0 0 1n 0)
vcode1 code1 0 pwl(0 0 1n 0)
vcode0 code0 0 pwl(0 0 1n 0)

* dac under test: each code pin driven by the flow's output cell
xcell5 code5 0 0 vdd vdd d5 sky130_fd_sc_hd__clkdlybuf4s15_1
xcell4 code4 0 0 vdd vdd d4 sky130_fd_sc_hd__clkdlybuf4s15_1
xcell3 code3 0 0 vdd vdd d3 sky130_fd_sc_hd__clkdlybuf4s15_1
xcell2 code2 0 0 vdd vdd d2 sky130_fd_sc_hd__clkdlybuf4s15_1
xcell1 code1 0 0 vdd vdd d1 sky130_fd_sc_hd__clkdlybuf4s15_1
xcell0 code0 0 0 vdd vdd d0 sky130_fd_sc_hd__clkdlybuf4s15_1
xdac vdd 0 y_cell d5 d4 d3 d2 d1 d0 vbp vbd sith_dac
ey_cell y_cell_hold 0 sum 0 1
vsense_cell y_cell_hold y_cell 0

* reference dac: each code pin driven by an ideal source through 2 kohm
ride5 code5 e5 2k
ride4 code4 e4 2k
ride3 code3 e3 2k
ride2 code2 e2 2k
ride1 code1 e1 2k
ride0 code0 e0 2k
xdac_ideal vdd 0 y_ideal e5 e4 e3 e2 e1 e0 vbp vbd sith_dac
ey_ideal y_ideal_hold 0 sum 0 1
vsense_ideal y_ideal_hold y_ideal 0

.csparam supply={vdd}
.options klu method=gear

* One transient steps the code 0, 1, ..., 63, 63, 62, ..., 0; each step's
* figures are read 2 ns before its end.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let step_length = 50n
let edge = 200p
let codes = vector(128)
let index = 0
while index < 128
  if index < 64
    let codes[index] = index
  else
    let codes[index] = 127 - index
  end
  let index = index + 1
end
foreach bit 0 1 2 3 4 5
  let points = vector(4*128)
  let index = 0
  while index < 128
    let level = (floor(codes[index]/2^$bit) - 2*floor(codes[index]/2^($bit+1)))*supply
    let points[4*index] = index*step_length + edge
    let points[4*index+1] = level
    let points[4*index+2] = (index+1)*step_length
    let points[4*index+3] = level
    let index = index + 1
  end
  let points[0] = 0
  * ngspice ignores @vcode$bit[pwl] without a word; this form reaches the source
  alter vcode$bit pwl = points
end
* steps of at most 10 ns between the edges; with the trapezoidal rule the
* currents rang from one time step to the next after each edge
tran 1n 6.4u 0 10n
linearize v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) i(vsense_cell) i(vsense_ideal)
let pin5 = vector(128)
let pin4 = vector(128)
let pin3 = vector(128)
let pin2 = vector(128)
let pin1 = vector(128)
let pin0 = vector(128)
let rail = vector(128)
let cell = vector(128)
let ideal = vector(128)
let index = 0
while index < 128
  let at = floor(((index+1)*step_length - 2n)/1n + 0.5)
  let pin5[index] = v(d5)[at]
  let pin4[index] = v(d4)[at]
  let pin3[index] = v(d3)[at]
  let pin2[index] = v(d2)[at]
  let pin1[index] = v(d1)[at]
  let pin0[index] = v(d0)[at]
  let rail[index] = v(vdd)[at]
  let cell[index] = i(vsense_cell)[at]
  let ideal[index] = i(vsense_ideal)[at]
  let index = index + 1
end
setplot new
let step = vector(128)
let code = const.codes
let d5 = tran2.pin5
let d4 = tran2.pin4
let d3 = tran2.pin3
let d2 = tran2.pin2
let d1 = tran2.pin1
let d0 = tran2.pin0
let supply_level = tran2.rail
let cell = tran2.cell
let ideal = tran2.ideal
setscale step
wrdata dacdrive.txt code d5 d4 d3 d2 d1 d0 supply_level cell ideal
.endc
.end
