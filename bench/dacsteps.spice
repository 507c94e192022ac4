sith trim dac, output current at every code with its bias, y held at the comparator's input level

vdd vdd 0 {vdd}

* zero-scale reference, 10 ua with 10 mohm and 0.5 pf
iref 0 iref_source 10u
rref iref_source 0 10meg
cref iref_source 0 0.5p
vsense_iref iref_source iref 0

xbias vdd 0 iref vbp vbd vcn vcna vcnb ready sith_bias

* comparator in reset, its integrator input at the trip point
xcmp vdd 0 y_cmp iout_cmp vdd vdd vdd 0 cmp iref vbp vbd vcn sum sum sith_cmp
ey_cmp y_cmp 0 sum 0 1
rload half iout_cmp 1k
vhalf half 0 {vdd/2}
ccmp cmp 0 5f

* dac output held at the same level; its current is read in the source
xdac vdd 0 y d5 d4 d3 d2 d1 d0 vbp vbd sith_dac
ey y_hold 0 sum 0 1
vsense_y y_hold y 0

vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

.csparam supply={vdd}

* One run steps the code from 0 to 63, so every code sees the same mismatch draw.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let sunk = vector(64)
let level = vector(64)
let code = 0
while code < 64
  let bits = code
  foreach bit 0 1 2 3 4 5
    let drive = (bits - 2*floor(bits/2))*supply
    alter vd$bit dc = $&drive
    let bits = floor(bits/2)
  end
  op
  let const.sunk[code] = i(vsense_y)
  let const.level[code] = v(y)
  let code = code + 1
end
setplot new
let code = vector(64)
let current = const.sunk
let y = const.level
setscale code
wrdata dacsteps.txt current y
.endc
.end
