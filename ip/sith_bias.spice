.subckt sith_bias VDD VSS IREF VBP VBD VCN VCNA VCNB READY

* reference diode
* The diode is cascoded at vcn like the comparator's copy of it, so both sit at
* the same drain voltage. vcn comes from the uncascoded copy below, which starts
* as soon as iref lifts the pin.
xref ref_drain IREF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ unit nmos, 512 um2 so the comparator's copy matches within 0.35 %
xrefc IREF VCN ref_drain VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ low vov leaves the unit 0.25 v at ss

* pmos reference
xnp VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ unit copy, 10 ua
xpd VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ unit pmos, vsg near 1.2 v leaves headroom at 1.62 v

* dac unit reference
xpdac VBD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ unit pmos, 10 ua
xdac VBD VBD VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 64 units of w=0.5 l=16, one lsb each

* cascode gates
* Each memory cell has a cascode gate of its own. A cell that leaves Y sinks
* its current from nothing until it reaches X, its cascode source collapses
* and kicks the gate line, and on a shared line that kick would reach the
* holding cell. VCN itself serves only the reference diode and the comparator.
xpvcn VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ unit pmos, 10 ua
xrvcn VCN vcn_base VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ about 0.3 v, the memory vds margin that every corner allows
xmvcn vcn_base vcn_base VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=37.2 ps=37.2 $ memory replica at twice its 110 ua density, clear of the low edge of the ss window
xpvcna VCNA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ unit pmos, 10 ua
xrvcna VCNA vcna_base VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ about 0.3 v, the memory vds margin that every corner allows
xmvcna vcna_base vcna_base VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=37.2 ps=37.2 $ memory replica at twice its 110 ua density, clear of the low edge of the ss window
xpvcnb VCNB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ unit pmos, 10 ua
xrvcnb VCNB vcnb_base VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ about 0.3 v, the memory vds margin that every corner allows
xmvcnb vcnb_base vcnb_base VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=37.2 ps=37.2 $ memory replica at twice its 110 ua density, clear of the low edge of the ss window

* The holding cell's node steps from the X level to the Y level as it joins Y
* and kicks its own line through the cascode's gate capacitance. On the bare
* line (about 0.2 pf) that kick kept IOUT moving for over 10 ns at 10 ua. Keep
* the capacitor near this size: 0.05 pf still left 12 ns at ff and fs, while
* 1.8 pf, or a quarter of the line resistance, added to the held error.
xcvcna VCNA VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pf, kick down to 60 %, line time constant near 10 ns
xcvcnb VCNB VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pf, kick down to 60 %, line time constant near 10 ns

* reference present
* A quarter-unit copy of VBP's current against an eighth-unit copy of IREF's
* and a fixed leak, so the sense node sits low with no reference and rises once
* VBP carries more than half of what IREF asks for. The leak sets the threshold
* at a few ua of IREF.
xrdp sense VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit, 2.5 ua
xrdn sense IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eighth unit, 1.25 ua
xrdl1 sense VDD leak1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four in series, 0.7 to 0.95 ua; no single nfet this long has a model bin
xrdl2 leak1 VDD leak2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdl3 leak2 VDD leak3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdl4 leak3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpsn present_n sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long enough to starve the crossing current
xpsp present_n sense VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the slow sense edge
xprn present present_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ present, for the latch
xprp present present_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ present, for the latch

* settling detector
* VCN carries the reference's error eight times over and VBP's about twice.
* Its slope reaches the slope node through the capacitor as a current, against
* a standing 0.1 ua in the diode, so the lines' level never enters. The node
* follows anything faster than about 0.2 us, which keeps the clock's kicks out.
xslc VCN slope sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, 0.05 ua at 0.1 v/us
xslb1 slope VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ detector unit, about 0.05 ua
xslb2 slope VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two units, 0.1 ua standing in the diode
xsld slope slope VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode; 4 um2 per device, so the copies match well inside the 50 % thresholds
xrsn rise_ok slope VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the diode current
xrsp1 rise_ok VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three units, low once the diode carries half as much again
xrsp2 rise_ok VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three units
xrsp3 rise_ok VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three units
xfln fall slope VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the diode current
xflp fall VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, high once the diode carries half as much

* quiet for a while
xfin fall_n fall VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverts fall for the nand
xfip fall_n fall VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverts fall for the nand
xqn1 quiet_n rise_ok quiet1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quiet_n low while neither slope is seen
xqn2 quiet1 fall_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quiet_n low while neither slope is seen
xqp1 quiet_n rise_ok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quiet_n high on either slope
xqp2 quiet_n fall_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quiet_n high on either slope
xqin quiet quiet_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quiet, for the settle switches
xqip quiet quiet_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quiet, for the settle switches
* The settle node falls on one dac unit and is pulled back up at once, so a
* slope that only passes through zero at a turn of the lines does not set the
* latch. The unit sits on VBD rather than VBP, because the channel charge it
* gives up at the end of its swing kicked VBP, and VCN three times over.
xstc settle VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 ff, a quiet spell of 0.2 us; also lifts settle with the supply
xstu settle_unit VBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dac unit, off until the lines are up
xstn settle quiet settle_unit VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lets the unit discharge settle while quiet
xstp settle quiet VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges settle at once when a slope returns
xsdn settled settle VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ settled, squares the slow settle edge
xsdp settled settle VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settled, squares the slow settle edge

* ready latch, set once the lines are quiet, cleared when the reference goes
xhs held_n settled held1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the latch once settled
xhp held1 present VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only with the reference present
xhr held_n present VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the latch when the reference goes
xhc held_n VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ lifts held_n with the supply, so the latch powers up clear
xhin held held_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ held, for the keeper
xhip held held_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held, for the keeper
xhkn held_n held VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak keeper, overridden by the set and clear devices
xhkp held_n held VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak keeper, overridden by the set and clear devices
xron READY held_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic pin and its bridge
xrop READY held_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
