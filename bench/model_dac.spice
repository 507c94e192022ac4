sith trim dac output at code 0 and at each bit alone, for the model fit

vdd vdd 0 {vdd}

.include ../ip/sith_bias.spice
.include ../ip/sith_dac.spice

* each code has its own bias and reference source, with y held at the comparator's input level
.subckt dac_probe VDD Y D5 D4 D3 D2 D1 D0
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 0.5p
xbias VDD 0 iref vbp vbd vcn vcn_a vcn_b ready sith_bias
xdac VDD 0 Y D5 D4 D3 D2 D1 D0 vbp vbd sith_dac
.ends

x0 vdd y0 0 0 0 0 0 0 dac_probe
vy0 y0 0 {vdd/2}
x1 vdd y1 0 0 0 0 0 vdd dac_probe
vy1 y1 0 {vdd/2}
x2 vdd y2 0 0 0 0 vdd 0 dac_probe
vy2 y2 0 {vdd/2}
x4 vdd y4 0 0 0 vdd 0 0 dac_probe
vy4 y4 0 {vdd/2}
x8 vdd y8 0 0 vdd 0 0 0 dac_probe
vy8 y8 0 {vdd/2}
x16 vdd y16 0 vdd 0 0 0 0 dac_probe
vy16 y16 0 {vdd/2}
x32 vdd y32 vdd 0 0 0 0 0 dac_probe
vy32 y32 0 {vdd/2}

.control
set num_threads=1
op
let dac_0 = -1e6*i(vy0)
echo "dac_0 = $&dac_0"
let dac_1 = -1e6*i(vy1)
echo "dac_1 = $&dac_1"
let dac_2 = -1e6*i(vy2)
echo "dac_2 = $&dac_2"
let dac_4 = -1e6*i(vy4)
echo "dac_4 = $&dac_4"
let dac_8 = -1e6*i(vy8)
echo "dac_8 = $&dac_8"
let dac_16 = -1e6*i(vy16)
echo "dac_16 = $&dac_16"
let dac_32 = -1e6*i(vy32)
echo "dac_32 = $&dac_32"
.endc
.end
