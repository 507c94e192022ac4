.subckt sith_ggi VDD VSS IIN X VBP VBD

* pedestal
xped IIN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ unit pmos copy of iref, 10 ua

* grounded gate
xgg X VSS IIN IIN sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ wide for gm at 10 ua against the 1 pf pin, own well at the source removes body effect

* out-of-range clamp
* A small copy of the grounded gate carries a 1 lsb sink while the input is in
* range. Once the input falls 5 to 7 ua below zero it can no longer supply it,
* sense drops, and the clamp pmos feeds the pin until the input returns.
xsense sense VSS IIN IIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a twentieth of the grounded gate, own well as well
xsink sense VBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one dac unit, 0.16 ua
xamp flag sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls flag low while sense sits near the pin
xload flag VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit, 2.5 ua
xinvn drive flag VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp drive flag VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp IIN drive VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 ua when on, so the pin cannot run away
.ends
