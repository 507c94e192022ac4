sith held current with the clock stopped, code 32

.param fclk=25e6
.param level=50u
.param clocks=12
.param tstop_clock={(clocks - 0.5)/fclk}
.param tend={tstop_clock + 1.05u}

.csparam tstop_clock={tstop_clock}
.csparam tend={tend}
.csparam level={level}
.csparam period={1/fclk}
.csparam width={0.5/fclk - 200p}
.csparam count={clocks}

.include fixture.spice
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sith_trim.vvp"]

* reset held low keeps the code at 32 and the output steered to iout
vrstn rstn 0 0
bin 0 iin_stimulus i = level

.options method=gear

* The clock stops low after its last rising edge, so the cell that sampled
* there holds for the rest of the run.
.control
set num_threads=1
alter @vclk[pulse] = [ 0 1 0 200p 200p $&width $&period $&count ]
save i(vsense_iout) i(vsense_iref)
tran 50p $&tend 0 500p
let held = i(vsense_iout) - i(vsense_iref)
meas tran start_value avg held from=$&tstop_clock+50n to=$&tstop_clock+60n
meas tran end_value avg held from=$&tstop_clock+1.04u to=$&tstop_clock+1.05u
let droop = (end_value - start_value)*1e6
echo "droop = $&droop"
.endc
.end
