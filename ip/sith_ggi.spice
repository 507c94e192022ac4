.subckt sith_ggi VDD VSS IIN X VBP

* pedestal
xped IIN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ unit pmos copy of iref, 10 ua

* grounded gate
xgg X VSS IIN IIN sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ wide for gm at 10 ua against the 1 pf pin, own well at the source removes body effect
.ends
