sith sampling loop gain of each cell, broken at the memory gate

.param iin=0

vdd vdd 0 {vdd}

.include ../ip/sith_bias.spice
.include ../ip/sith_ggi.spice
.include ../ip/sith_core.spice

* Run by sith/loop.py on a copy of the netlist in which sith_core has two
* more ports, GSA and GSB, that carry the gate switch side of each memory gate.

* y is held where the steering leaves it
vy y 0 0.6

* Each loop has its own bias and input source, because shared bias nets would
* couple the copies, and is built twice, once for the voltage and once for the current
* injection, so that one ac run gives both halves of the return ratio.
.subckt loop_a VDD Y GS GM
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 0.5p
xbias VDD 0 iref VBP vbd vcn vcn_a vcn_b ready sith_bias
iin 0 pin {iin}
rin pin 0 5meg
cin pin 0 1p
xggi VDD 0 pin x VBP vbd sith_ggi
cx x 0 10f
xcore VDD 0 x Y vcn_a vcn_b VDD 0 VDD 0 0 VDD 0 VDD 0 VDD VDD 0 GM held GS held sith_core
rheld held vcn_b 1g
.ends

.subckt loop_b VDD Y GS GM
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 0.5p
xbias VDD 0 iref VBP vbd vcn vcn_a vcn_b ready sith_bias
iin 0 pin {iin}
rin pin 0 5meg
cin pin 0 1p
xggi VDD 0 pin x VBP vbd sith_ggi
cx x 0 10f
xcore VDD 0 x Y vcn_a vcn_b 0 VDD 0 VDD VDD 0 VDD 0 VDD 0 0 VDD held GM held GS sith_core
rheld held vcn_a 1g
.ends

xav vdd y gs_av gm_av loop_a
vzav gm_av gs_av dc 0 ac 1
xai vdd y gs_ai gm_ai loop_a
vzai gm_ai gs_ai dc 0
izai 0 gm_ai dc 0 ac 1

xbv vdd y gs_bv gm_bv loop_b
vzbv gm_bv gs_bv dc 0 ac 1
xbi vdd y gs_bi gm_bi loop_b
vzbi gm_bi gs_bi dc 0
izbi 0 gm_bi dc 0 ac 1

.control
set num_threads=1
foreach level 0 50e-6 100e-6
  alterparam iin = $level
  reset
  ac dec 40 1e4 1e11

  * middlebrook: t = (tv ti - 1) / (tv + ti + 2)
  let tva = -v(gs_av)/v(gm_av)
  let tia = i(vzai)/(1 - i(vzai))
  let ta = (tva*tia - 1)/(tva + tia + 2)
  let tvb = -v(gs_bv)/v(gm_bv)
  let tib = i(vzbi)/(1 - i(vzbi))
  let tb = (tvb*tib - 1)/(tvb + tib + 2)

  let gain_a = db(ta)
  let phase_a = 180/pi*cph(ta)
  let gain_b = db(tb)
  let phase_b = 180/pi*cph(tb)
  meas ac crossover_a when gain_a=0 fall=1
  meas ac phase_at_a find phase_a at=crossover_a
  meas ac crossover_b when gain_b=0 fall=1
  meas ac phase_at_b find phase_b at=crossover_b
  let pm_a = 180 + phase_at_a
  let pm_b = 180 + phase_at_b
  let mhz_a = crossover_a/1e6
  let mhz_b = crossover_b/1e6
  let ua = $level*1e6
  echo "level_ua = $&ua"
  echo "pm_a = $&pm_a"
  echo "pm_b = $&pm_b"
  echo "pm = $&pm_a"
  echo "pm = $&pm_b"
  echo "ugf_a = $&mhz_a"
  echo "ugf_b = $&mhz_b"
  wrdata loop_{$&ua}.txt gain_a phase_a gain_b phase_b
end
.endc
.end
