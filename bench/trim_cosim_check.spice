sith trim search through d_cosim and Icarus Verilog

.param vdd=1.8
.param tclk=40n

* clock, phase and reset
* Case 2 is released one clock later than the others, so its settling needs
* no extension. Case 5 gets a second reset pulse 25 clocks after its first
* release, in the middle of the search.
vclk clk 0 pulse(0 {vdd} 20n 200p 200p {tclk/2-200p} {tclk})
vph ph 0 pulse(0 {vdd} 40n 200p 200p {tclk-200p} {2*tclk})
vrst rst_n 0 pwl(0 0 200n 0 200.2n {vdd}
+ 2.4u {vdd} 2.4002u 0 2.64u 0 2.6402u {vdd}
+ 4.8u {vdd} 4.8002u 0 5.0u 0 5.0002u {vdd}
+ 7.2u {vdd} 7.2002u 0 7.4u 0 7.4002u {vdd}
+ 9.6u {vdd} 9.6002u 0 9.8u 0 9.8002u {vdd}
+ 10.82u {vdd} 10.8202u 0 10.92u 0 10.9202u {vdd})

* comparator stand-in, target in code units
vtarget target 0 pwl(0 20.3 2.4u 20.3 2.41u 63.9 4.8u 63.9 4.81u 0.2
+ 7.2u 0.2 7.21u 20.3 9.6u 20.3 9.61u 41.6)
vhold hold 0 pwl(0 0 7.2u 0 7.21u 1 9.6u 1 9.61u 0)
* With hold high, cmp sits at vdd/2 between the bridge thresholds, so the
* logic sees x.
bvalue value 0 v = (32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vdd}
bcmp cmp 0 v = v(hold) > 0.5 ? {vdd/2} : {vdd/2} * (1 + tanh(20 * (v(value) - v(target))))

* search logic
* Bridge delays are set explicitly because the XSPICE defaults are 1 ns.
aadc [ph cmp rst_n clk] [ph_d cmp_d rst_n_d clk_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2-5m} in_high={vdd/2+5m} rise_delay=10p fall_delay=10p

atrim [ph_d cmp_d rst_n_d clk_d]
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
tran 0.1n 13.2u

compose release values 200.2n 2.6402u 5.0002u 7.4002u 10.9202u
compose finish values 2.3u 4.7u 7.1u 9.5u 13.1u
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
