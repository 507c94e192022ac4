sith_clk testbench: phase sequence, non-overlap and supply current

.param fclk=25e6
.param tclk={1/fclk}
.param tedge=200p

* supply and clock source
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_src clk 1k

xclk vdd 0 clk ph win ga gan xa xan ya yan gb gbn xb xbn yb ybn sith_clk

* loads, switch gates plus estimated wire
cph ph 0 20f
cwin win 0 30f
cga ga 0 40f
cgan gan 0 40f
cxa xa 0 40f
cxan xan 0 40f
cya ya 0 40f
cyan yan 0 40f
cgb gb 0 40f
cgbn gbn 0 40f
cxb xb 0 40f
cxbn xbn 0 40f
cyb yb 0 40f
cybn ybn 0 40f

* invariant margins in volts, negative on a violation
bxya mxya 0 v = max({vdd/2}-v(xa), {vdd/2}-v(ya))
bxyb mxyb 0 v = max({vdd/2}-v(xb), {vdd/2}-v(yb))
bga mga 0 v = max({vdd/2}-v(ga), min(v(xa)-{vdd/2}, {vdd/2}-v(ya)))
bgb mgb 0 v = max({vdd/2}-v(gb), min(v(xb)-{vdd/2}, {vdd/2}-v(yb)))
bx mx 0 v = max(v(xa)-{vdd/2}, v(xb)-{vdd/2})

.control
set num_threads=1
* 10 ps steps move the edge times by under 1 ps against 2 ps steps, in a fifth of the time
tran 2p 405n 0 10p
let vh = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
meas tran tclk trig v(clk) val=$&vh rise=2 targ v(clk) val=$&vh rise=3

* sequence at eight rising edges after the first two
* the stop cell ends tracking at the edge, the start cell begins
let open_min = 1
let open_max = 0
let close_min = 1
let close_max = 0
let skew_g = 0
let skew_x = 0
let skew_y = 0
let space_x = 1
let space_y = 1
let lag_y = -1
let space_yx = 1
let gap_y = 0
let win_lead = 1
let win_clear = 1
let k = 2
while k lt 10
  let tk = 5e-9 + k*tclk - 1e-9
  let tq = tk + tclk/4
  meas tran ph_after find v(ph) at=$&tq
  if ph_after lt vh
    set g_stop = ga
    set gn_stop = gan
    set g_start = gb
    set gn_start = gbn
    set x_stop = xa
    set xn_stop = xan
    set x_start = xb
    set xn_start = xbn
    set y_stop = ya
    set yn_stop = yan
    set y_start = yb
    set yn_start = ybn
  else
    set g_stop = gb
    set gn_stop = gbn
    set g_start = ga
    set gn_start = gan
    set x_stop = xb
    set xn_stop = xbn
    set x_start = xa
    set xn_start = xan
    set y_stop = yb
    set yn_stop = ybn
    set y_start = ya
    set yn_start = yan
  end
  meas tran t_g_stop when v($g_stop)=$&vh fall=1 td=$&tk
  meas tran t_gn_stop when v($gn_stop)=$&vh rise=1 td=$&tk
  meas tran t_y_start when v($y_start)=$&vh fall=1 td=$&tk
  meas tran t_yn_start when v($yn_start)=$&vh rise=1 td=$&tk
  meas tran t_x_start when v($x_start)=$&vh rise=1 td=$&tk
  meas tran t_xn_start when v($xn_start)=$&vh fall=1 td=$&tk
  meas tran t_x_stop when v($x_stop)=$&vh fall=1 td=$&tk
  meas tran t_xn_stop when v($xn_stop)=$&vh rise=1 td=$&tk
  meas tran t_y_stop when v($y_stop)=$&vh rise=1 td=$&tk
  meas tran t_yn_stop when v($yn_stop)=$&vh fall=1 td=$&tk
  meas tran t_g_start when v($g_start)=$&vh rise=1 td=$&tk
  meas tran t_gn_start when v($gn_start)=$&vh fall=1 td=$&tk
  meas tran t_win when v(win)=$&vh fall=1 td=$&tk
  meas tran t_win10 when v(win)=$&v10 fall=1 td=$&tk
  meas tran t_g_stop90 when v($g_stop)=$&v90 fall=1 td=$&tk
  let d = t_x_start - t_g_stop
  if d lt open_min
    let open_min = d
  end
  if d gt open_max
    let open_max = d
  end
  let d = t_g_start - t_y_stop
  if d lt close_min
    let close_min = d
  end
  if d gt close_max
    let close_max = d
  end
  let d = abs(t_g_stop - t_gn_stop)
  if d gt skew_g
    let skew_g = d
  end
  let d = abs(t_g_start - t_gn_start)
  if d gt skew_g
    let skew_g = d
  end
  let d = abs(t_x_stop - t_xn_stop)
  if d gt skew_x
    let skew_x = d
  end
  let d = abs(t_x_start - t_xn_start)
  if d gt skew_x
    let skew_x = d
  end
  let d = abs(t_y_stop - t_yn_stop)
  if d gt skew_y
    let skew_y = d
  end
  let d = abs(t_y_start - t_yn_start)
  if d gt skew_y
    let skew_y = d
  end
  let d = t_x_stop - t_x_start
  if d lt space_x
    let space_x = d
  end
  let d = t_y_stop - t_x_stop
  if d lt space_y
    let space_y = d
  end
  let d = t_y_start - t_g_stop
  if d gt lag_y
    let lag_y = d
  end
  let d = t_x_start - t_y_start
  if d lt space_yx
    let space_yx = d
  end
  let d = t_y_stop - t_y_start
  if d gt gap_y
    let gap_y = d
  end
  let d = t_g_stop - t_win
  if d lt win_lead
    let win_lead = d
  end
  let d = t_g_stop90 - t_win10
  if d lt win_clear
    let win_clear = d
  end
  let k = k + 1
end

* worst 10-90 edge of the phase outputs
let t0 = 5e-9 + 2*tclk - 1e-9
let edge_max = 0
foreach out ga gan xa xan ya yan gb gbn xb xbn yb ybn
  meas tran tr trig v($out) val=$&v10 rise=1 td=$&t0 targ v($out) val=$&v90 rise=1 td=$&t0
  meas tran tf trig v($out) val=$&v90 fall=1 td=$&t0 targ v($out) val=$&v10 fall=1 td=$&t0
  if tr gt edge_max
    let edge_max = tr
  end
  if tf gt edge_max
    let edge_max = tf
  end
end
meas tran ph_rise trig v(ph) val=$&v10 rise=1 td=$&t0 targ v(ph) val=$&v90 rise=1 td=$&t0
meas tran win_rise trig v(win) val=$&v10 rise=1 td=$&t0 targ v(win) val=$&v90 rise=1 td=$&t0
meas tran win_delay trig v(clk) val=$&vh fall=1 td=$&t0 targ v(win) val=$&vh rise=1 td=$&t0

* supply current over eight clocks
let t1 = t0 + 8*tclk
meas tran isup avg i(vdd) from=$&t0 to=$&t1

* start state, 1 when cell a tracks first
meas tran ph_start find v(ph) at=4n
let start_a = ph_start gt vh

* invariant margins, positive when the rule holds
meas tran margin_xy_a min v(mxya) from=1n
meas tran margin_xy_b min v(mxyb) from=1n
meas tran margin_gate_a min v(mga) from=1n
meas tran margin_gate_b min v(mgb) from=1n
meas tran margin_x min v(mx) from=1n

* results, times in ns, current in uA
let t_nov_open_min = open_min*1e9
let t_nov_open_max = open_max*1e9
let t_nov_close_min = close_min*1e9
let t_nov_close_max = close_max*1e9
let skew_g_max = skew_g*1e9
let skew_x_max = skew_x*1e9
let skew_y_max = skew_y*1e9
let xb_to_xa_min = space_x*1e9
let xa_to_ya_min = space_y*1e9
let y_lag_max = lag_y*1e9
let yb_to_xb_min = space_yx*1e9
let y_gap_max = gap_y*1e9
let win_lead_min = win_lead*1e9
let win_clear_min = win_clear*1e9
let edge_10_90_max = edge_max*1e9
let ph_edge = ph_rise*1e9
let win_edge = win_rise*1e9
let win_rise_delay = win_delay*1e9
let supply_current = -isup*1e6
echo
print t_nov_open_min t_nov_open_max t_nov_close_min t_nov_close_max
print skew_g_max skew_x_max skew_y_max
print yb_to_xb_min xb_to_xa_min xa_to_ya_min y_lag_max y_gap_max win_lead_min win_clear_min
print edge_10_90_max ph_edge win_edge win_rise_delay supply_current
print start_a margin_xy_a margin_xy_b margin_gate_a margin_gate_b margin_x
.endc
.end
