* pin drive and loads of the channel on the supply node vdd, which the including deck drives
* The deck sets fclk, drives rstn and the input current into iin_stimulus, and defines the
* d_cosim model trim_logic.

* clock through 1 kohm with 200 ps edges
* The clock and the logic bridges swing to the supply as it stands, so a deck
* that ramps vdd from zero sees no logic level above it.
vclk clk_unit 0 pulse(0 1 0 200p 200p {0.5/fclk-200p} {1/fclk})
bclk clk_source 0 v = v(clk_unit)*v(vdd)
rclk clk_source clk 1k

* zero-scale reference, 10 ua with 10 mohm and 0.5 pf
iref 0 iref_source 10u
rref iref_source 0 10meg
cref iref_source 0 0.5p
vsense_iref iref_source iref 0

* input source impedance, 5 mohm and 1 pf
* The deck drives its ideal source into iin_stimulus. The first sense source
* reads the stimulus ahead of the impedance, the second the pin current.
vsense_stimulus iin_stimulus iin_source 0
rin iin_source 0 5meg
cin iin_source 0 1p
vsense_iin iin_source iin 0

* output load at vdd/2 through 1 kohm, 0.5 pf
vhalf half 0 {vdd/2}
rload half iout_load 1k
cload iout_load 0 0.5p
vsense_iout iout_load iout 0

.include ../ip/sith_top.spice
.include ../ip/sith_core.spice
xdut vdd 0 clk iref iin iout ph cmp ready trim crst d5 d4 d3 d2 d1 d0 sith_top

* A starting guess for the operating point, not a constraint: sith_bias's ready
* latch set, as it stands once the reference is present and the lines are still.
* Without it the clamp bench's operating point at tt failed to converge (gmin
* and source stepping both failed). A deck started with uic ignores it.
.nodeset v(xdut.xbias.held_n)=0

* 1 tohm from every node to ground, 2 pa at the supply, far below any current
* that a figure reads. Without it the dcsweep bench's operating point at ss
* failed with the sparse solver, and with klu the shielded core took 2.7 times
* the newton iterations of the unshielded one at ff (ff trim bench, first
* 1.2 us: 96 thousand against 36 thousand; 36 thousand with it).
.options rshunt=1e12

* trim logic, bridged like a small standard cell: 2 kohm, 150 ps edges
* The logic is clocked from the clock source ahead of the 1 kohm. At the pin the
* input stages' kickback can cross the bridge's narrow threshold band twice.
* input thresholds at half the supply
bready_read ready_read 0 v = v(ready) - v(vdd)/2
bph_read ph_read 0 v = v(ph) - v(vdd)/2
bcmp_read cmp_read 0 v = v(cmp) - v(vdd)/2
brstn_read rstn_read 0 v = v(rstn) - v(vdd)/2
bclk_read clk_read 0 v = v(clk_source) - v(vdd)/2
aadc [ready_read ph_read cmp_read rstn_read clk_read] [ready_d ph_d cmp_d rstn_d clk_d] bridge_in
.model bridge_in adc_bridge in_low=-5m in_high=5m rise_delay=10p fall_delay=10p
atrim [ready_d ph_d cmp_d rstn_d clk_d] [rail_d done_d crst_d trim_d d5_d d4_d d3_d d2_d d1_d d0_d] trim_logic
adac [rail_d done_d crst_d trim_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [rail_u done_u crst_u trim_u d5_u d4_u d3_u d2_u d1_u d0_u] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=150p t_fall=150p

* output levels scaled to the supply
brail_b rail_b 0 v = v(rail_u)*v(vdd)
bdone_b done_b 0 v = v(done_u)*v(vdd)
bcrst_b crst_b 0 v = v(crst_u)*v(vdd)
btrim_b trim_b 0 v = v(trim_u)*v(vdd)
bd5_b d5_b 0 v = v(d5_u)*v(vdd)
bd4_b d4_b 0 v = v(d4_u)*v(vdd)
bd3_b d3_b 0 v = v(d3_u)*v(vdd)
bd2_b d2_b 0 v = v(d2_u)*v(vdd)
bd1_b d1_b 0 v = v(d1_u)*v(vdd)
bd0_b d0_b 0 v = v(d0_u)*v(vdd)
rrail rail_b rail 2k
crail rail 0 20f
rdone done_b done 2k
cdone done 0 20f
rcrst crst_b crst 2k
rtrim trim_b trim 2k
rd5 d5_b d5 2k
rd4 d4_b d4 2k
rd3 d3_b d3 2k
rd2 d2_b d2 2k
rd1 d1_b d1 2k
rd0 d0_b d0 2k
cph ph 0 5f
ccmp cmp 0 5f
cready ready 0 5f
