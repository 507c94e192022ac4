sith gate switch conductance over the memory gate range

.param vgate=0.6

vdd vdd 0 {vdd}

.include ../ip/sith_cell.spice

* cell a with only its gate switch closed, cascode and bus switches off
xcell vdd 0 x y 0 vdd 0 0 vdd 0 vdd gs 0 sith_cell
vx x 0 0
vy y 0 0
vgs gs 0 {vgate}
vnode xcell.node 0 {vgate + 0.01}

* cell b tracking a fixed current, for the memory gate range
xtrack vdd 0 xb yb cascode vdd 0 vdd 0 0 vdd gb gb sith_cell
vcascode cascode 0 0.9
vyb yb 0 0.6
itrack 0 xb 10u

.control
set num_threads=1
foreach level 400 450 500 550 600 650 700 750 800 850 900 950 1000
  alterparam vgate = $level/1000
  reset
  op
  let conductance = -i(vnode)/0.01*1e3
  echo "ms_at_$level = $&conductance"
end
foreach level 10 110
  alter itrack dc = $level*1e-6
  op
  echo "gate_v_at_$level = $&v(gb)"
end
.endc
.end
