.subckt sith_cmp VDD VSS Y IOUT TRIM WIN CRST CLK CMP VBN VBP VBD VCN SUM AMP

* input inverters
xtin trim_n TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the logic bridge
xtip trim_n TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuin iout_on TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter, one stage ahead of trim_on, so xos closes before xin opens
xuip iout_on TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xton trim_on trim_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop trim_on trim_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrin reset_n CRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrip reset_n CRST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron reset reset_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrop reset reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin window_n WIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwip window_n WIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwon window window_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwop window window_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcin clock_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcip clock_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcon clock clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch tail and precharge
xcop clock clock_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output steering
* Both paths are single nfets, because a pmos half would never conduct with y
* below 0.9 v. The output nfet is a cascode whose gate sits one vgs (at 30 ua)
* above a replica of the integrator's trip point, so y stays within 0.05 v of
* its trim-time level at the bottom of the range and the held current does not
* move between trim and use.
* The cascode's gate stays at its level through the trim, and a switch between
* its source and y steers the output. When the gate itself was switched, the
* 2.5 ua level took 60 ns to recharge it as trim fell, and y collapsed under the
* holding cell. With the switch in the cascode's drain instead, the cascode
* stayed on through the trim and hung its floating drain on y, which moved the
* comparator's threshold in the trim by -0.015 ua at ff.
xout IOUT steer out_src VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=241 ps=241 $ weak inversion up to 120 ua, so y moves 0.1 v over the range
xos out_src iout_on Y VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 40 mv at 110 ua at ss from y's headroom; w=40 and w=80 put their capacitance on y and lengthened the valid window at ss to 9.0 and 9.8 ns, against 8.5
xin input trim_on Y VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ carries about 10 ua

* steering gate level, trip point plus the output nfet's vgs at 10 ua
xsrc steer VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit, 2.5 ua
xsd steer steer steer_base VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ xout at 30 ua, mid-scale, so y sits near the trip point
xsb steer_base steer_base VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ amplifier replica, same current density

* keep-alive, into the input node while trim is low
* The copy's current is steered to the supply during the trim rather than cut
* off. Cut off, its drain fell to 0 v and stepped back when trim fell, and the
* channel charge of its l=8 gate kicked the iref line.
xka input trim_n keep VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkv VDD trim_on keep VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the copy's drain near 1 v, in saturation
xkeep keep VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ iref copy, the cell current it stands for

* reference, iref plus half an lsb, into the input node
xref ref_drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ equal to the iref diode, 512 um2 for matching
xrefc ref_gate VCN ref_drain VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ same cascode as the iref diode
xhalf1 ref_gate VBD half VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two dac units in series, half an lsb
xhalf2 half VBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrefd ref_top ref_gate VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=8 ad=37.1 as=37.1 pd=258.6 ps=258.6 $ w/l of 16 keeps the cascode 0.12 v at ss; four times the area of w=64 l=4, which set most of the threshold spread
xrefdc ref_gate VBP ref_top VDD sky130_fd_pr__pfet_01v8 w=512 l=2 ad=148.5 as=148.5 pd=1033 ps=1033 $ cascode at vbp; w/l of 256 leaves each mirror 0.11 to 0.15 v, alike in both branches; at 0.05 v the cascodes' mismatch moved the copy too
xrefs input_top ref_gate VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=8 ad=37.1 as=37.1 pd=258.6 ps=258.6 $ static, so its size costs no speed
xrefsc input VBP input_top VDD sky130_fd_pr__pfet_01v8 w=512 l=2 ad=148.5 as=148.5 pd=1033 ps=1033 $ without it the copy's drain followed the input node, and the threshold moved 0.11 uA at ss and ff

* window
xws input window SUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwsd SUM window_n SUM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy, takes back the charge xws leaves on sum
xwd input window_n dump VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator
* With the window open, sum carries the input node and the output bus, a few
* hundred ff. At 2.5 ua through w=8 l=2 the loop settled with a time constant
* near 11 ns, so out was still moving after each window had closed and the
* latch read it mid-settling.
xamp out AMP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 16 um2, so the dump and trip replicas match it within about 2 mv; four times that area slowed the integrator
xload out VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ the unit pmos w/l on sixteen times its area, matched to xdp and xtp
xcf SUM out sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 ff, 0.02 ua over four windows gives 40 mv
xrst SUM reset out VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsd SUM reset_n SUM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy for the charge that xrst leaves on sum as it opens

* replicas of the amplifier at its trip point
xdn dump dump VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdp dump VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6
xtn trip trip VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ quiet reference for the latch
xtp trip VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6

* preamplifier
* The latch sits behind a stage of its own, because its precharge at every
* window opening kicked out and sum by 35 mv while sum joined the input node.
xqa pre_a out VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 3 ua at tt in weak inversion, so the load drops about 0.35 v for it and the gain, that drop over n vt, is about 10
xqb pre_b trip VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqla pre_a VDD VSS sky130_fd_pr__res_high_po w=0.35 l=125 $ about 122 kohm at tt; with pmos diode loads the latch inputs sat a pmos vgs below vdd and the latch read one way at every level at ss
xqlb pre_b VDD VSS sky130_fd_pr__res_high_po w=0.35 l=125
xqfa pre_a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ an eighth of the iref diode's w/l, about 1.2 ua, so pre_a stays about 0.15 v below vdd with xqa off, room for the latch's kick
xqfb pre_b VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clocked latch, out above trip reads high
* The precharge lifts the tail towards the sides' level, and each input nfet's
* gate charge carries its preamplifier output up with its channel. The inputs
* are small and each preamplifier output has about 20 ff of its own, so the
* lift is a few percent of the tail's, and the floor current keeps it under
* vdd. With w=4 l=0.5 inputs, no capacitor and no floor the outputs rose 1.2
* to 1.4 v above vdd at every precharge.
xcpa pre_a VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 ff
xcpb pre_b VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcsa side_a VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 ff, so an input turning off or on beside its floating side moves that side by less than 0.01 v; without it a side stayed 0.03 v below vss for 1 ns at ff and 50 mhz
xcsb side_b VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlt tail clock VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla side_a pre_b tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.3 ff of gate; at this size all 25 mismatch samples of the trim bench end within one code of the best, where at w=0.5 one sample's offset passed the preamplifier's range and its trim ended on code 0; at w=2 the rise of its gate, with its input off, lifted its floating side 0.04 v above vdd for 1 ns at ss
xlb side_b pre_a tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna lat_a lat_b side_a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb lat_b lat_a side_b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa lat_a lat_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb lat_b lat_a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra lat_a clock VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb lat_b clock VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra side_a clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprb side_b clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch holds the decision while the clock is low
* Two cross-coupled inverters, each set high by a pmos when its latch side
* falls. Its nmos has no series device, because the node between two series
* nmos floated and was left up to 0.23 v below vss for nanoseconds by the
* channel charge of the lower one turning off.
xs1a s1 lat_a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets s1 against the weak nmos below
xs1b s1 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1m s1 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about a third of the set pmos's current at tt, so the set wins
xs2a s2 lat_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b s2 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2m s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
xo1n cmp_n s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1p cmp_n s1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n CMP cmp_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the bridge and its wire
xo2p CMP cmp_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
