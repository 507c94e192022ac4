sith trim search through d_cosim and Icarus Verilog

.param vdd=1.8
.param tclk=40n

* clock, phase and reset
* Case 2 is released one clock later than the others, so its settling needs
* no extension. Case 5 gets a second reset pulse about 40 clocks after its
* first release, in the middle of the search.
vclk clk 0 pulse(0 {vdd} 20n 200p 200p {tclk/2-200p} {tclk})
vph ph 0 pulse(0 {vdd} 40n 200p 200p {tclk-200p} {2*tclk})
vrst rst_n 0 pwl(0 0 200n 0 200.2n {vdd}
+ 3.2u {vdd} 3.2002u 0 3.44u 0 3.4402u {vdd}
+ 6.4u {vdd} 6.4002u 0 6.6u 0 6.6002u {vdd}
+ 9.6u {vdd} 9.6002u 0 9.8u 0 9.8002u {vdd}
+ 12.8u {vdd} 12.8002u 0 13.0u 0 13.0002u {vdd}
+ 14.62u {vdd} 14.6202u 0 14.72u 0 14.7202u {vdd})

* bias ready from the start
vready ready 0 {vdd}

* comparator stand-in, target in code units
vtarget target 0 pwl(0 20.3 3.2u 20.3 3.21u 63.9 6.4u 63.9 6.41u 0.2
+ 9.6u 0.2 9.61u 20.3 12.8u 20.3 12.81u 41.6)
vhold hold 0 pwl(0 0 9.6u 0 9.61u 1 12.8u 1 12.81u 0)
* With hold high, cmp sits at vdd/2 between the bridge thresholds, so the
* logic sees x.
bvalue value 0 v = (32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vdd}
bcmp cmp 0 v = v(hold) > 0.5 ? {vdd/2} : {vdd/2} * (1 + tanh(20 * (v(value) - v(target))))

* search logic
* Bridge delays are set explicitly because the XSPICE defaults are 1 ns.
aadc [ready ph cmp rst_n clk] [ready_d ph_d cmp_d rst_n_d clk_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2-5m} in_high={vdd/2+5m} rise_delay=10p fall_delay=10p

atrim [ready_d ph_d cmp_d rst_n_d clk_d]
+ [rail_d done_d crst_d trim_d c5_d c4_d c3_d c2_d c1_d c0_d] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["build/rtl/sith_trim.vvp"]

adac [rail_d done_d crst_d trim_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [rail_b done_b crst_b trim_b c5_b c4_b c3_b c2_b c1_b c0_b] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p

* output loads
.subckt load in out
r1 in out 2k
c1 out 0 20f
.ends
xrail rail_b rail load
xdone done_b done load
xcrst crst_b crst load
xtrim trim_b trim load
xc5 c5_b c5 load
xc4 c4_b c4 load
xc3 c3_b c3 load
xc2 c2_b c2 load
xc1 c1_b c1 load
xc0 c0_b c0 load

.options method=gear

.control
set num_threads=1
tran 0.1n 17.6u

compose release values 200.2n 3.4402u 6.6002u 9.8002u 14.7202u
compose finish values 3.1u 6.3u 9.5u 12.7u 17.5u
let supply = 1.8
let tclk = 40n
let tedge = 20n
let k = 0
while k < 5
  let tr = release[k]
  let tf = finish[k]
  meas tran tdone when v(done)=0.9 rise=1 from=$&tr
  meas tran vcode find v(value) at=$&tf
  meas tran vrail find v(rail) at=$&tf
  meas tran vtarget find v(target) at=$&tf
  meas tran vhold find v(hold) at=$&tf
  let casenum = k + 1
  let code = floor(vcode + 0.5)
  let clocks = floor((tdone - tedge) / tclk) - floor((tr - tedge) / tclk)
  let railbit = vrail gt supply / 2
  let held = vhold gt 0.5
  echo "case = $&casenum"
  echo "target = $&vtarget"
  echo "cmp_held = $&held"
  echo "code = $&code"
  echo "settle_clocks = $&clocks"
  echo "rail = $&railbit"
  let k = k + 1
end
.endc

.end
