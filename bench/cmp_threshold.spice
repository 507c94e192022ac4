sith comparator threshold in the channel's trim mode, against its dc threshold

.param fclk=25e6
.param edge=110p

* Trim rises after six clocks and falls with the last of six bits. Each bit is
* released at a rising edge and read at the falling edge where sith_trim
* samples cmp.
.param trim_on={6/fclk + edge}
.param first_release={10/fclk}
.param trim_off={(10 + 35)/fclk + edge}
.param tend={(10 + 35 + 8)/fclk}
.csparam tend={tend}
.csparam first_read={(10 + 4.5)/fclk + edge}
.csparam bit_period={6/fclk}
.csparam rough_stop={6/fclk - 0.4n}
.csparam held_a_from={5/fclk - 2.5n}
.csparam held_a_to={5/fclk - 0.5n}
.csparam held_b_from={6/fclk - 2.5n}
.csparam held_b_to={6/fclk - 0.5n}
.csparam samples_from={(10 + 35 + 2)/fclk}
.csparam half_vdd={vdd/2}

vdd vdd 0 {vdd}

* clock, reference, input and output as in the channel's fixture
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p {0.5/fclk-200p} {1/fclk})
rclk clk_source clk 1k

iref 0 iref_source 10u
rref iref_source 0 10meg
cref iref_source 0 0.5p
vsense_iref iref_source iref 0

iin 0 iin_stimulus 0
vsense_stimulus iin_stimulus iin_source 0
rin iin_source 0 5meg
cin iin_source 0 1p
vsense_iin iin_source iin 0

vhalf half 0 {vdd/2}
rload half iout_load 1k
cload iout_load 0 0.5p
vsense_iout iout_load iout 0

.include ../ip/sith_top.spice
.include ../ip/sith_core.spice
xdut vdd 0 clk iref iin iout ph cmp ready trim crst d5 d4 d3 d2 d1 d0 sith_top

* logic pins as the bridges drive them: code 32, trim and crst from sources
vtrim trim_b 0 pwl(0 0 {trim_on} 0 {trim_on+150p} {vdd} {trim_off} {vdd} {trim_off+150p} 0)
rtrim trim_b trim 2k
vcrst crst_b 0 pwl(0 {vdd}
+ {first_release+edge} {vdd} {first_release+edge+150p} 0 {first_release+5/fclk+edge} 0 {first_release+5/fclk+edge+150p} {vdd}
+ {first_release+6/fclk+edge} {vdd} {first_release+6/fclk+edge+150p} 0 {first_release+11/fclk+edge} 0 {first_release+11/fclk+edge+150p} {vdd}
+ {first_release+12/fclk+edge} {vdd} {first_release+12/fclk+edge+150p} 0 {first_release+17/fclk+edge} 0 {first_release+17/fclk+edge+150p} {vdd}
+ {first_release+18/fclk+edge} {vdd} {first_release+18/fclk+edge+150p} 0 {first_release+23/fclk+edge} 0 {first_release+23/fclk+edge+150p} {vdd}
+ {first_release+24/fclk+edge} {vdd} {first_release+24/fclk+edge+150p} 0 {first_release+29/fclk+edge} 0 {first_release+29/fclk+edge+150p} {vdd}
+ {first_release+30/fclk+edge} {vdd} {first_release+30/fclk+edge+150p} 0 {first_release+35/fclk+edge} 0 {first_release+35/fclk+edge+150p} {vdd})
rcrst crst_b crst 2k
vd5 d5 0 {vdd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
cph ph 0 5f
ccmp cmp 0 5f

* A second sith_cmp with its own bias, at dc, as the model's fit finds its
* threshold: window open, integrator in reset, the held current sunk from y.
iref_dc 0 iref_dc_source 10u
rref_dc iref_dc_source 0 10meg
vsense_iref_dc iref_dc_source iref_dc 0
xbias_dc vdd 0 iref_dc vbp_dc vbd_dc vcn_dc vcna_dc vcnb_dc ready_dc sith_bias
iheld_dc y_dc 0 10u
xcmp_dc vdd 0 y_dc iout_dc full full full 0 cmp_dc iref_dc vbp_dc vbd_dc vcn_dc sum_dc sum_dc sith_cmp
vfull full 0 {vdd}
rload_dc half iout_dc 1k
ccmp_dc cmp_dc 0 5f

.options method=gear klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* static threshold, where the reset switch carries nothing
dc iheld_dc 9.9u 10.05u 0.005u
let across = v(sum_dc) - v(xcmp_dc.out)
meas dc held when across=0
meas dc zero find i(vsense_iref_dc) when across=0
let static = (held - zero)*1e6
set static = "$&static"

* The held value at zero input with trim low, at the end of two holds, puts
* the search's first level near the threshold. The run stops there and at every
* read, so each bit's level follows the decisions before it.
stop when time = $&rough_stop
tran 50p $&tend 0 500p
meas tran held_a avg i(vsense_iout) from=$&held_a_from to=$&held_a_to
meas tran held_b avg i(vsense_iout) from=$&held_b_from to=$&held_b_to
meas tran zero_mean avg i(vsense_iref) from=$&held_a_from to=$&held_b_to
let first = $static*1e-6 - (0.5*(held_a + held_b) - zero_mean)
set level = "$&first"
alter iin dc = $level

* bisection over six input levels; a high decision means the held current
* reads above the reference
set step = 0.16e-6
set trial = 0
set highs = 0
while $trial < 6
  let moment = first_read + $trial*bit_period
  stop when time = $&moment
  resume
  let decision = v(cmp)[length(v(cmp)) - 1]
  if decision > half_vdd
    let next = $level - $step
    let high_count = $highs + 1
    set highs = "$&high_count"
  else
    let next = $level + $step
  end
  let half_step = $step/2
  let count = $trial + 1
  set level = "$&next"
  set step = "$&half_step"
  set trial = "$&count"
  alter iin dc = $level
end

* the held value at the last level, with trim low again, for the measurement
resume
let ga = v(xdut.ga)
let gb = v(xdut.gb)
let ya = v(xdut.ya)
let yb = v(xdut.yb)
let iout = i(vsense_iout)
let stimulus = i(vsense_stimulus)
let iin = i(vsense_iin)
let iref = i(vsense_iref)
let static_threshold = ga*0 + $static
let samples_start = ga*0 + samples_from
let decisions_high = ga*0 + $highs
wrdata cmpthreshold.txt ga gb ya yb iout stimulus iin iref static_threshold samples_start decisions_high
.endc
.end
