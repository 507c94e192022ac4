sith memory gate capacitance of each cell while it holds, for the model fit

.param vg_a=0.6
.param vg_b=0.6
.param iin=50u

vdd vdd 0 {vdd}
vy y 0 {vdd/2}

.include ../ip/sith_bias.spice
.include ../ip/sith_ggi.spice
.include ../ip/sith_core.spice

* One cell holds with its gate set through 1 mh, the other tracks the input.
* A resistor would let the held cell's leakage move the gate by tenths of a volt.
.subckt gate_probe VDD Y GSA GSB GA GAN XA XAN YA YAN GB GBN XB XBN YB YBN
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 0.5p
xbias VDD 0 iref vbp vbd vcn vcn_a vcn_b ready sith_bias
iin 0 pin {iin}
rin pin 0 5meg
cin pin 0 1p
xggi VDD 0 pin x vbp vbd sith_ggi
cx x 0 10f
xcore VDD 0 x Y vcn_a vcn_b GA GAN XA XAN YA YAN GB GBN XB XBN YB YBN GSA GSB sith_core
.ends

xa vdd y gate_a track_b 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd gate_probe
xb vdd y track_a gate_b vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 gate_probe
la gate_a vga 1e6
lb gate_b vgb 1e6
vga vga 0 {vg_a}
vgb vgb 0 {vg_b}
iac_a 0 gate_a dc 0 ac 1
iac_b 0 gate_b dc 0 ac 1

.control
set num_threads=1
ac lin 1 1e6 1e6
let cap_a = 1e15/(2*pi*1e6*mag(v(gate_a)))
let cap_b = 1e15/(2*pi*1e6*mag(v(gate_b)))
echo "cap_a = $&cap_a"
echo "cap_b = $&cap_b"
.endc
.end
