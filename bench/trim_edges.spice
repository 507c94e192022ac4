sith trim logic clock edges as the cosimulated logic sees them, zero input

.param fclk=25e6
.param trelease={8.25/fclk}
.param tend={trelease + 50/fclk}

.csparam tend={tend}

.include fixture.spice
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sith_trim_edges.vvp"]

vrstn rstn 0 pwl(0 0 {trelease} 0 {trelease+150p} {vdd})
iin 0 iin_stimulus 0

.options method=gear

.control
set num_threads=1
save v(done) v(crst)
tran 50p $&tend 0 500p
.endc
.end
