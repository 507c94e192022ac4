.subckt sith_cell VDD VSS X Y VCN PG PGN PX PXN PY PYN GS GM

* memory and cascode
xmem drain GM VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=1 ad=58 as=58 pd=448 ps=448 $ gate under 0.67 v at ss for the switch, 2 pf halves the injected step
xcas node VCN drain VSS sky130_fd_pr__nfet_01v8 w=50 l=0.35 ad=7.25 as=7.25 pd=56 ps=56 $ short and narrow, so its gate capacitance on the memory drain costs less loop margin

* gate switch with antiphase half-size dummies
xgn node PG GS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 1.5 kohm at ss, -20 c, 1.62 v over the gate range; w=8 left twice the charge on the gate
xgp node PGN GS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as xgn so the overlap charges match; hardly conducts at the gate's 0.40 to 0.64 v, and wider it coupled the node into gs when drawn (doc/failures.md)
xdn GS PGN GS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xgn takes back its channel charge
xdp GS PG GS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xgp

* bus switches
xxn node PX X VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ about 0.5 kohm at ss with x near 0.7 v, for loop margin with the narrow gate switch
xxp node PXN X VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ conducts only at ff and high supply
xyn node PY Y VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ passes 110 ua with the drop the cascode allows
xyp node PYN Y VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ conducts only at ff and high supply
.ends
