sith comparator transimpedance loop gain, reset open, integrating

vdd vdd 0 {vdd}

* One copy of the comparator for the voltage and one for the current injection,
* each with its own bias. A servo with a 1e9 s time constant sets the held
* current so that the open integrator has an operating point, and is gone at ac.
.subckt stage VDD SUM AMP
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 0.5p
xbias VDD 0 iref vbp vbd vcn vcn_a vcn_b ready sith_bias
iheld y 0 10u
bservo y 0 i = -1e-6*v(slow)
rslow probe slow 1g
cslow slow 0 1
bprobe probe 0 v = v(out_copy) - v(trip_copy)
cy y 0 100f
rload half iout 1k
vhalf half 0 {vdd/2}
xcmp VDD 0 y iout VDD VDD 0 0 cmp iref vbp vbd vcn SUM AMP sith_cmp
vout out_copy xcmp.out 0
vtrip trip_copy xcmp.trip 0
ccmp cmp 0 20f
.ends

xv vdd sum_v amp_v stage
vzv amp_v sum_v dc 0 ac 1
xi vdd sum_i amp_i stage
vzi amp_i sum_i dc 0
izi 0 amp_i dc 0 ac 1

.control
set num_threads=1
ac dec 40 1e3 1e11

* middlebrook: t = (tv ti - 1) / (tv + ti + 2)
let tv = -v(sum_v)/v(amp_v)
let ti = i(vzi)/(1 - i(vzi))
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = db(t)
let phase = 180/pi*cph(t)
meas ac crossover when gain=0 fall=1
meas ac phase_at find phase at=crossover
meas ac peak_gain max gain
let pm = 180 + phase_at
let ugf = crossover/1e6
echo "pm = $&pm"
echo "ugf = $&ugf"
echo "loop_gain_db = $&peak_gain"
.endc
.end
