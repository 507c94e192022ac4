sith comparator threshold at its operating point, for the model fit

vdd vdd 0 {vdd}

.include ../ip/sith_bias.spice
.include ../ip/sith_cmp.spice

* zero-scale reference, as the channel's bench drives it
iref 0 iref_source 10u
rref iref_source 0 10meg
cref iref_source 0 0.5p
vsense_iref iref_source iref 0
xbias vdd 0 iref vbp vbd vcn vcn_a vcn_b ready sith_bias

* held current sunk from y in trim, window open, integrator held in reset
iheld y 0 10u
vtrim trim 0 {vdd}
vwin win 0 {vdd}
vcrst crst 0 {vdd}
vclk clk 0 0
vhalf half 0 {vdd/2}
rload half iout 1k
xcmp vdd 0 y iout trim win crst clk cmp iref vbp vbd vcn sum sum sith_cmp

* The difference from the reference leaves the integrator's input through
* its reset switch, so the threshold is where the switch carries nothing.
.control
set num_threads=1
dc iheld 9u 11.5u 0.01u
let across = v(sum) - v(xcmp.out)
meas dc held when across=0
meas dc zero find i(vsense_iref) when across=0
let threshold = (held - zero)*1e6
echo "threshold = $&threshold"
.endc
.end
