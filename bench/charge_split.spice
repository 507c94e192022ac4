sith charge split of cell a's gate switch as it opens

.param iin=0

vdd vdd 0 {vdd}

.include ../ip/sith_bias.spice
.include ../ip/sith_ggi.spice
.include ../ip/sith_core.spice

* Run by sith/charge_split.py on a copy of the netlist in which the gate switch
* of cell a meets the memory gate through vsense_gate, the cell node through
* vsense_node, and its dummies meet the memory gate through vsense_dummy.

iref 0 iref 10u
rref iref 0 10meg
cref iref 0 0.5p
xbias vdd 0 iref vbp vbd vcn vcna vcnb ready sith_bias
iin 0 pin {iin}
rin pin 0 5meg
cin pin 0 1p
xggi vdd 0 pin x vbp vbd sith_ggi
cx x 0 10f
vy y 0 0.6
rheld held vcnb 1g

* cell a tracks on x until its gate switch opens with 150 ps edges; cell b holds on y
vga ga 0 pwl(0 {vdd} 2n {vdd} 2.15n 0)
vgan gan 0 pwl(0 0 2n 0 2.15n {vdd})
xcore vdd 0 x y vcna vcnb ga gan vdd 0 0 vdd 0 vdd 0 vdd vdd 0 gma held
+ sw_gate sw_node dummy_gate node_a sith_core
vsense_gate sw_gate gma 0
vsense_node sw_node node_a 0
vsense_dummy dummy_gate gma 0

.options method=gear

.control
set num_threads=1
foreach level 0 100e-6
  alterparam iin = $level
  reset
  tran 2p 4n
  * charge out of each group of terminals over the edge and 0.5 ns after it
  meas tran q_gate integ i(vsense_gate) from=1.95n to=2.65n
  meas tran q_node integ i(vsense_node) from=1.95n to=2.65n
  meas tran q_dummy integ i(vsense_dummy) from=1.95n to=2.65n
  let released = q_gate + q_node
  let gate_share = q_gate/released
  let dummy_share = -q_dummy/released
  let left = (q_gate + q_dummy)/released
  let fc = released*1e15
  let ua = $level*1e6
  echo "level_ua = $&ua"
  echo "released_fc = $&fc"
  echo "gate_share = $&gate_share"
  echo "dummy_share = $&dummy_share"
  echo "left_share = $&left"
end
.endc
.end
