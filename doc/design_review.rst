Design review
=============

The plan was reviewed before design work began, and the cases below were worked through it. Each row gives the failing case, its severity, the fix in the design and the test or run that covers it in this release. Figures quoted come from the runs named in the last column, on the schematic unless the extracted core is named. Findings R1 to R12 come from the review of the plan. S1 and S2 come from a second reading of the plan and the specification. C1 to C8 come from a review of the first release, in which each finding was shown by a run on the schematic. M1 to M6 and L1 to L3 come from a review of the real-number model, its fit and the trim logic's bench and flow, worked through them with Icarus runs of the model and the logic, the stored block runs of the fit and two ngspice runs of the gate-capacitance deck. D1 to D8 come from a review of the following release, run on the extracted core at tt, ff and sf; each was shown by a run except the gate-to-gate coupling in D5, which was computed from the extraction. E1 and E3 to E6 come from a review of the next release, read as at a design review with probe runs of the trim bench and of a power-up deck on the extracted core (tt and ss) and runs of the channel bench at five corners; E2 and E7 belong to a later change and are not rows here yet. F1 comes from runs of sith_dac and of the channel with the code pins driven by the output cell of the routed logic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - ss, -20 C, 1.62 V: the gate switch near threshold over the memory gate range, the gate pole below the loop's unity-gain frequency.
     - serious
     - Memory nfet w=400 l=1, so its gate stays between 0.54 and 0.64 V at ss, -20 C, 1.62 V, with more than 0.1 V of nfet overdrive on the gate switch. The switch was halved to nfet and pfet w=4 l=0.15 (D4), which gives about 1.5 mS at 0.54 V and 0.8 mS at 0.64 V at ss (doc/switch_conductance.md, switch bench on the w=4 switch). The memory, the switch and the loop were sized from that table. No compensation beyond the gate capacitance was needed; the cascode (w=50 l=0.35) and the X bus switch (w=20) carry the margin that the narrower switch cost, and the lowest phase margin is 47.6 degrees (ss, 100 uA) in the release run, 47.6 degrees in core_loop_pm.
     - switch bench at five corners (make switch-table); rows loop_pm_a and loop_pm_b at 0, 50 and 100 uA at every corner
   * - R2
     - ff, 1.98 V, 100 C, zero input: the swap charge drawn from Y is averaged by a comparator that integrates the whole period.
     - serious
     - The integrator takes the difference current only while WIN is high (CLK low, the late half of each hold). While WIN is low the difference goes to a replica of the integrator's input, so Y and the input node stay put.
     - rows dc_offset and trim_code_error at every corner with five mismatch samples
   * - R3
     - A mismatch sample whose cells differ by 0.8 uA leaves A/B ripple in a comparator read at a fixed phase.
     - serious
     - Each bit integrates four windows, two holds of each cell, after a reset clock.
     - row dc_offset with mismatch
   * - R4
     - ss, first bit decided from a 10 uA step on an unfed comparator.
     - serious
     - The comparator input is held by a keep-alive copy of IREF while TRIM is low, the search waits 8 clocks before bit 5, and the integrator is reset at every bit.
     - rows trim_code_error and trim_clocks
   * - R5
     - tt, zero input: a sign-only search truncates, and the IREF shunt moves the zero scale.
     - serious
     - The comparator threshold is IREF plus half an LSB (see S1), and IREF and IIN are read from 0 V sense sources. The 5 MOhm across the input source draws about 0.2 uA from the IIN pin at zero input, which the trim cannot see and which the offset row counts, so it stays as a known part of the offset.
     - row dc_offset; tests/test_measure.py
   * - R6
     - A last-bit residue inside the comparator's linear band leaves CMP mid-rail.
     - moderate
     - sith_cmp ends in a clocked regenerative latch and a set-reset latch. sith_trim registers cmp at the falling edge and reads an unknown as 0.
     - tests/test_trim_cosim.py, case 4 (cmp held mid-rail, read as 0)
   * - R7
     - The memory's gm changes three to six times over the input range.
     - moderate
     - Poles placed from the 100 uA case. The loop bench prints the unity-gain frequency at each level: 123 to 154 MHz at 100 uA, and 16 to 20 MHz at zero input, below the plan's 30 MHz since the memory was doubled (see doc/failures.md, gain error at ff). The held error rows are met with it.
     - loop bench (ugf_a, ugf_b); rows held_error
   * - R8
     - A sine that starts at 50 uA on its steepest slope, or a SIN source that outputs its offset during the trim.
     - moderate
     - The channel bench drives 50 - 50 cos from zero at a clock edge after DONE and measures one period from two clocks later. sith/measure.py refuses a record in which DONE does not rise once, ahead of the measured period, and stay high (C6).
     - channel bench; tests/test_measure.py (known-answer record)
   * - R9
     - The locked rows imply about 80 transient runs.
     - moderate
     - Trim sweep of final-2 to final+2 at four clocks each. The README records the CPU time of the whole sign-off run, of the CI run and of one channel run.
     - README, CI run
   * - R10
     - tt, input at -20 uA: the grounded gate cuts off and the pin has nothing to clamp it.
     - moderate
     - A twentieth-size copy of the grounded gate carries one DAC unit while the input is in range. When the input falls 5 to 7 uA below zero it can no longer supply it, and a pmos feeds the pin until the input returns.
     - DC run of the input stage at tt, ss and ff (clamp off from -1 uA up, on by -7 uA). Recovery from -20 uA and from 150 uA is the clamp bench, held by the rows clamp_recovery_low and clamp_recovery_high at every corner.
   * - R11
     - RSTN pulsed while current flows: the code rails with no flag.
     - minor
     - RAIL rises when the search ends on 0 or 63. A restart needs zero input.
     - tests/test_trim_cosim.py, cases 2, 3 and 5
   * - R12
     - The held-error budget carried too little for the offset left after trim.
     - minor
     - The full post-trim offset is carried in the budget.
     - rows held_error
   * - S1
     - The half-LSB shift in the DAC's fixed source shifts the codes but not the residual, so a sign-only search still leaves 0 to -1 LSB, and with -0.15 uA of comparator offset it can end two codes from the best.
     - serious
     - The fixed DAC source is 32 LSB and the comparator compares the held current with IREF plus half an LSB (two DAC units in series), so the search rounds and the shift never reaches IOUT.
     - rows dc_offset and trim_code_error
   * - S2
     - Comparing the model and the transistors at code 32 lets an untrimmed offset of about 3.3 uA hide a disagreement of 0.8 uA in the trimmed error.
     - serious
     - The model bench compares the transistor channel's trimmed run with the model after its own trim over the same 500 kHz period, never both at code 32. The held value at code 32 before the trim is compared on its own (M4).
     - rows model_agreement, model_sample_agreement and model_pretrim_agreement
   * - C1
     - tt, 500 kHz sine: the held error was taken against the IIN pin current averaged over a clock period, which carries the source's 0.17 to 0.22 uA draw at the pin voltage and a term that follows the input's slope. It read 0.31 uA rms where the stimulus gives 0.58 uA rms, and the same draw put the trim 1 to 2 codes off.
     - serious
     - The input is read from a 0 V source in series with the ideal stimulus source, ahead of its 5 MOhm and 1 pF, at the opening edge, in the channel, dcsweep, trim and clamp benches. The pin current is printed apart (pin_draw).
     - tests/test_measure.py (test_channel_reads_stimulus_not_pin, a record whose pin and stimulus differ); channel, dcsweep and trim rows
   * - C2
     - Every corner: the memory gate sits at 0.40 to 0.64 V, so the pfet half of the gate switch never conducts. At ss, -20 C, 1.62 V no gate level lets both halves conduct.
     - serious
     - The technique stays as specified. make ablation runs the trimmed channel at tt and ff with the pfets held off, without the dummies and as a plain nfet (doc/ablation.md), and the README states what each part does. A pfet of w=64 with a w=32 dummy lowered the gain error on the schematic, but drawn it coupled the cell node into the memory gate and raised the held error on the extracted core, so the pfet stays at w=8 (doc/failures.md, wide pfet half).
     - make ablation; rows held_error
   * - C3
     - Every hand-over: no cell drove Y for 1.2 to 1.6 ns, IOUT fell to 3 to 22 uA and settled within 0.25 uA only 12.9 ns after the opening edge at tt.
     - moderate
     - The holding cell keeps Y until shortly before the other cell joins X, the bus spacings are shorter, and each cell's cascode gate line carries 0.13 pF. The channel bench prints valid_window at every corner. In the release run of this release it is 7.1 (ff) to 8.5 ns (ss) with nominal models and up to 8.5 ns with mismatch on the extracted core, with the steering switch of E1 on Y, so the 10 ns aim is met; the release before read 6.7 to 8.6 ns (8.9 ns with mismatch), the one before it 8.5 to 10.9 ns, and 12.9 ns at tt before the hand-over fix.
     - channel bench (valid_window); clk rows
   * - C4
     - ss and ff: the held error rows ran nominal models, so the cell-to-cell offset was exercised only at tt.
     - moderate
     - Locked row held_error_mismatch_corners, three mismatch samples at ss and at ff.
     - row held_error_mismatch_corners
   * - C5
     - ff: the non-overlap and phase order margins of 0.2 to 0.7 ns were printed by the clock bench but held to no row.
     - moderate
     - Project rows on the clock bench at every corner: non-overlap of at least 0.5 ns and at most 1.5 ns at both ends of the swap, switch skews within 50 ps, positive X overlap, X-to-Y and Y-to-X spacing and WIN lead. A planted fault (cell A's gate switch closed from the wrong delay tap) is caught by the closing non-overlap row.
     - clk rows; fault clk_gate_close_tap
   * - C6
     - A record whose DONE never rose passed the channel guard, and the dcsweep input average ran 0.7 ns into the next level.
     - moderate
     - The channel needs DONE to rise once, ahead of the measured period, against half the supply. The dcsweep input is the stimulus at the opening edge, so nothing is averaged across a step.
     - tests/test_measure.py (test_channel_without_done_fails, dcsweep cases with each step 19.5 ns after an opening edge)
   * - C7
     - Some trim bits lasted 5 clocks instead of 6 in the transistor runs.
     - moderate
     - The trim_edges bench showed the logic receiving one clock edge twice, 21 ps apart. sith_trim now advances only where PH differs from its value at the last edge, which happens once per period, and the trim bench's sweep wrapper steps the same way. The trim bench prints shortest_bit.
     - trim bench (shortest_bit at every corner and sample); trim_edges bench
   * - C8
     - make channel ran ten simulations, and trapezoidal integration rang IOUT by up to 1 uA per step after each hand-over.
     - moderate
     - make channel is one run at the chosen corner, with channel-mismatch and channel-50mhz beside it. The transient benches use gear integration, with a 500 ps maximum step in the channel-length benches. At tt on the extracted core the held error read 0.702 uA rms with gear (release run of signoff/sith.toml at the previous release) and read 0.695 uA rms with the trapezoidal rule in a copy of the channel deck, where the ringing stretched the valid window from 9.6 to 19.3 ns.
     - make channel; bench decks
   * - M1
     - The model took one tracking lag for all levels. On the falling ramp of the fit's core run the lag is 1.4 ns at 84 uA and 6 to 8 ns near zero (tt, extracted core), so over the 500 kHz period the model differed from the transistors by 0.178 uA rms per sample, up to 0.38 uA, while the rms values agreed within 0.033 uA because the differences cancel. The model's SNDR read 63 dB against about 46 dB on transistors.
     - serious
     - The lag follows the memory's gm: tau = ctrack / gm(I), with ctrack fitted from the ramp (2.75 and 2.81 pF at tt, within 15 % over the ramp or the fit fails), and each cell tracks from its own state. The model bench prints the sample-by-sample difference and the project row model_sample_agreement holds it to 0.3 uA rms at every corner. At tt it reads 0.030 uA rms and 0.067 uA peak, and the model's SNDR 45.6 dB.
     - rows model_sample_agreement and model_agreement; tests/test_model.py (test_fit_recovers_a_known_core)
   * - M2
     - The model's tracking took each new input value as if it had been there since the last update, so a 0 to 100 uA step was followed at once, and the 0.5 ns staircase of the model's channel bench gave a lead of 0.25 ns.
     - moderate
     - The tracking cell advances with the input held between updates, and the bench updates the input every 0.1 ns.
     - model bench (sample_difference_rms)
   * - M3
     - The gate-capacitance deck set the held gate through 1 TOhm, so leakage moved it to 0.86 V at tt and 0.14 V at ff instead of 0.56 and 0.49 V, and C read 3348 and 1253 fF instead of about 2275 and 2232 fF. No figure moved, because dI = gm Q / C takes C back out, but Q was wrong by the same factor.
     - moderate
     - The gate is set through a 1 MH inductor, which holds its DC level and leaves it open at the 1 MHz of the measurement. C now reads 2275 fF at tt.
     - modelfit bench (cgate in sith_model.params)
   * - M4
     - The locked agreement row compares two rms values after each side's own trim, so a wrong cell offset or DAC sign in the fit (2 uA added to both cells) moved the model's code from 42 to 25 but its held error only from 0.669 to 0.690 uA. fit() had no test.
     - moderate
     - The model bench also compares the held value at zero input and code 32 before the trim (project row model_pretrim_agreement, 0.3 uA; 0.0065 uA at tt) and prints both final codes (42 and 42 at tt). A test fits a synthetic core run made from known parameters.
     - row model_pretrim_agreement; tests/test_model.py (test_fit_recovers_a_known_core)
   * - M5
     - The comparator's threshold was taken as ideal, so the model's 1000 trims never ended a code off, while the transistor trim did at ss.
     - moderate
     - The fit reads the threshold from a DC run of sith_cmp with its integrator held in reset. That run showed the corner shift of the threshold (-0.11 uA at ss, +0.12 uA at ff against half an LSB) and its cause, the pmos copy's drain voltage, which is now cascoded (doc/failures.md, trim code error, attempts 7 and 8); the trim code error row is now met. Dynamic errors of the integration windows and mismatch are not in the model.
     - modelfit bench (cmp_offset); make model-records
   * - M6
     - The model's trim records counted one clock too many to DONE and released on one divider phase only; the sweep held each level for four clocks where the record said three.
     - minor
     - The count is read after the edge, releases alternate between the phases, and the record says four clocks.
     - make model-records
   * - L1
     - A clock edge repeated 21 ps later, as ngspice hands it over, at the first clock after the reset release raised TRIM one clock early and could start the search a clock early, ending it after 45 clocks (logic bench, edges twice, 5 failed checks).
     - moderate
     - The reset synchronizer and the TRIM register advance only on a tick, and the register that holds PH for the tick follows PH through reset.
     - row logic_failures (edges twice, three cases)
   * - L2
     - An offset that puts the best code at 0 or 63 raises RAIL although the search did not run out of range.
     - minor
     - None. RAIL means that the code ended at an end of the range, as the datasheet states, and the system cannot tell these apart from a railed search without a second measurement.
     - logic bench (boundaries 0|1 and 62|63)
   * - L3
     - The flow's netlist holds one conb_1 tie cell, which signoff's notes on the stock flow say can break the rule npc.2 beside some cells. The flow's own DRC passes and no check of this project reads the GDS.
     - minor
     - None. sith_trim is delivered as RTL with its flow results, and the placement padding that avoids the case was not added.
     - row flow_violations
   * - D1
     - A fresh clone: `make channel` stopped at once with "layout of sith_core: there is no file build/gds/sith_core.gds", because the targets that simulate depended on the logic only.
     - serious
     - Every make target that runs signoff on the drawn core (channel, channel-mismatch, channel-50mhz, sim, clamp, crossings, switch-table, model, model-records, noise, droop) depends on gds.
     - tests/test_make.py: `make -n -B` of every make line of the README must draw the core before the first line that simulates, and a Makefile without the prerequisite is caught
   * - D2
     - tt, trim bench: after DONE the held error at the final code read 0.83, 0.32, 0.28, 0.22 uA and took about ten samples to settle. The comparator's keep-alive copy of IREF was cut off in its drain during the trim, its drain sat at 0 V and stepped 0.6 V when TRIM fell, and the channel charge of its l=8 gate kicked the IREF line, which carries about 14 pF of gates, and every bias line with it. The trim bench's twelve-clock hold after DONE hid this.
     - serious
     - The keep-alive current is steered to the supply by an nfet on trim_on during the trim, so its drain stays in saturation. In a one-off deck of sith_bias, sith_dac and sith_cmp at tt with the clock stopped (not committed), TRIM's edges moved the IREF line by -7.0 and +8.9 mV and VBP by +3.4 and -3.3 mV before the fix, and by at most 0.17 and 0.4 mV after it. The hold was removed from the trim bench, and a project row held the second sample after DONE within 0.05 uA of its cell's settled error at the final code (+0.003 to +0.037 uA in the 25 runs of that release). E1 found the samples before it wrong, and the row now holds every sample at the final code from the one opened at DONE's edge.
     - row trim_after_done, every corner, 5 mismatch samples
   * - D3
     - tt, ff and sf: the comparator's decision turned at a held offset 0.06 to 0.08 uA away from its dc threshold, so most trims ended one code low. WIN's falling edge injected onto SUM, the latch's precharge kicked out and SUM as each window opened, and the weighting of the two cells was reported as 3:2.
     - serious
     - The latch sits behind a resistor-loaded preamplifier, so its precharge no longer reaches out or SUM. The window and reset switches carry half-size dummies. The integrator runs at 10 uA, and its input device and the dump and trip replicas are 16 um2 each, with pmos loads of the unit's w/l on four times its area: at 4 um2 the mismatch between the dump replica and the integrator's input, about 3 mV, charged the output bus at every window and moved the threshold by up to 0.18 uA in one mismatch sample (doc/failures.md, comparator threshold under mismatch). In the trim bench's waveforms CRST releases about 10 ps before WIN falls, so the reset clock's window is not integrated and each bit integrates four windows, A, B, A, B, with equal weight; the bit timing is unchanged. The cmpthreshold bench brackets the threshold in trim mode to 0.005 uA, and the model's comparator carries the remaining difference from that bench at each corner. In the release of that fix the threshold in trim mode was within -0.001 to +0.013 uA of the dc threshold over the corners, and 18 of the 25 trims ended on the best code and 7 one code from it, against 7 and 18 in the release before. In this release's release run it is within -0.006 to +0.009 uA, and 14 trims end on the best code and 11 one code from it; the bisection's result can move by more than its step for a start that moves by nanoamperes (doc/failures.md, comparator threshold bisection and its start).
     - row cmp_dynamic_threshold (within 0.1 LSB, 0.0156 uA) at every corner; rows trim_code_error and dc_offset
   * - D4
     - ff: about 72 % of the gate switch's channel charge landed on the memory gate while the half-size dummy took back 50 %, and the opening step of -1.14 mV at 0 uA and -0.77 mV at 100 uA gave a gain of -1.38 %, the main term of the held error at ff and sf.
     - serious
     - The gate switch is halved (nfet and pfet w=4, dummies w=2). The loop margin at ss and 100 uA then fell to 43.9 deg; the cascode (w=50 l=0.35) and the X bus switch (w=20) won it back to 47.5 deg, without touching the switch (doc/failures.md, half-size gate switch). The chargesplit bench measures the split on the extracted core at the opening edge: at tt 53.5 % (0 uA) and 52.2 % (100 uA) of the switch's released charge reaches the memory gate and the dummies take back 50.5 % and 50.4 %, at ff 56.7 % and 54.8 % against 50.4 %. The review's 72 % was taken on another definition, which was not reconciled. The dcsweep gain and the model's injected step at 100 uA are printed at every corner: a gain of 0.9928 to 0.9941 and a step of -0.342 to -0.414 uA for cell A and -0.326 to -0.430 uA for cell B (this release's release run, the model bench; -0.41 and -0.36 uA at ff, against -0.39 and -0.37 uA at tt, where model_injection reads 0.176 uA rms). The held error was 0.483 to 0.585 uA rms over the corners with nominal models and at most 0.665 in the mismatch samples, against 1.029 at ff before; in this release's release run it is 0.492 to 0.595 uA and at most 0.632.
     - rows held_error, loop_pm_a, loop_pm_b, core_loop_pm, dc_residual, model_injection; chargesplit bench in signoff/sith_core.toml
   * - D5
     - GS and GM were separate pins of sith_core that sith_top joined by name, so the strap from the switch side to the memory gate was neither drawn nor extracted, and LVS matched a core whose memory gate was open. Each GM bar also crossed the other cell's 16 poly ends, which coupled GMA and GMB by 2.62 fF.
     - serious
     - The strap is drawn inside sith_core, mirrored for B, and the core's ports are GMA and GMB. The loop benches run on a copy of the netlist that sith/loop.py makes, in which the switch and dummy terminals on each memory gate are moved to a port of their own, so the loop is broken at the strap on the extracted core. Each cell's gates now end 0.15 um past the diffusion on the other cell's side and the bars sit 0.5 um out, which brings the coupling to 1.33 fF. The altstep bench alternates the input between 0 and 100 uA at code 32, so that each cell holds while the other tracks a full-scale step, and a project row holds the change of the held error within 0.4 uA: -0.189 to +0.329 uA over the corners in the release run of that fix, and +0.093 to +0.326 uA in this release's. The shift of about 0.18 uA appears on samples held while the other cell moves from 100 down to 0 uA, with a sign that follows the held level, so it is not the coupling of the two memory gates; its cause was not found.
     - LVS in signoff/sith_core.toml; rows loop_pm_a, loop_pm_b, core_loop_pm and altstep_shift
   * - D6
     - doc/crossings.md came from an earlier comparator.
     - minor
     - `make crossings` was rerun on this release's circuits, with the DAC step bench added.
     - make crossings (doc/crossings.md)
   * - D7
     - A reference that comes up after RSTN rises left the first bits decided on an unbiased comparator, and the search ended inside the range with RAIL low. In the iref_late bench at ss with IREF 1 us late, the previous logic ended on code 62 with an offset of +1.12 uA and no flag.
     - serious
     - sith_trim starts the search only when READY has been high for a hold-off count and the 8 settling clocks have run. A READY that falls during the search, or that has not held long enough 128 ticks after the release, ends the trim with DONE and RAIL. In this release READY comes from the settling detector of E3 and the count is 2 ticks; the first fix raised READY from a comparison of copies of the bias lines, high from 2.4 to 3.4 uA of IREF, with a count of 20, and E3 showed that READY then rose before the lines had settled. In the iref_late bench at ss on this release (detector of E3, count of 2), with IREF 1 us late READY rises 4.5 clocks after the lines have settled within 0.25 mV, the search starts 5.5 clocks after READY, and the trim ends on code 50, the best code, with RAIL low and 138.1 uA of supply current afterwards; with IREF absent it ends after 130 clocks on code 32 with RAIL high (`signoff sim signoff/sith.toml iref_late --corner ss`, and with `--at iref_delay=20e-6`, outside CI). A normal trim takes 46 or 47 clocks.
     - logic bench (late READY, READY lost in bits 5, 2 and 0 and in the settling, never ready); iref_late bench at ss (`make sim BENCH=iref_late CORNER=ss`, outside CI); flow rows with the new input; row trim_clocks
   * - D8
     - The datasheet blamed the error after DONE on the output path (it was the bias line), said that each bit integrates over two holds of each cell, and said that the dummies take back most of the charge.
     - minor
     - The datasheet and README state the cause of D2 and its fix, the four windows of each bit, and the measured charge split of D4.
     - doc/datasheet.md, README.md
   * - E1
     - Every corner, the two outputs around the end of the trim: the sample opened at the edge where TRIM falls and DONE rises was +4.5 (ff) to +12.5 uA (ss) from its cell's settled value at the final code, and the next +0.60 to +0.81 uA. sith_cmp steered IOUT by switching its output cascode's gate (w=120) from a 2.5 uA level, which took about 60 ns to recharge it, so Y collapsed under the holding cell; the core's coupling from Y and the cell nodes into X then put about 0.78 uA into the next sample.
     - serious
     - The cascode's gate stays at its level, and a switch between its source and Y (w=20 l=0.15), on its own inverter on TRIM, steers the output, closing one inverter ahead of the integrator's input switch opening. A first form with the switch in the cascode's drain moved the comparator's threshold in the trim by -0.016 uA at ff and was replaced (doc/failures.md, steering switch in the cascode's drain). The core's layout puts VSS shields between X, Y and the cell nodes: X to Y fell from 9.51 to 1.67 fF, X to each cell node from 7.88 to 6.37 fF and Y to each node from 6.14 to 4.07 fF (doc/layout.md, shielding of X). DONE still rises at the end of the search. The project row trim_after_done now holds the sample opened at DONE's edge and every later one at the final code within 0.05 uA: +0.003 to +0.010 uA for the first and -0.014 to +0.008 uA for the worst of four in the release run; the held error of this release's release run is 0.492 to 0.595 uA rms and its valid window 7.1 to 8.5 ns (0.483 to 0.585 uA and 6.7 to 8.6 ns in the release of that fix); a w=40 or w=80 switch lengthened the window at ss to 9.0 and 9.8 ns (doc/failures.md, steering switch in the cascode's drain). The datasheet states that IOUT is valid from the valid window after the edge at which DONE rises (doc/failures.md, sample held across TRIM's fall).
     - rows trim_after_done (every corner, 5 mismatch samples) and powerup_trim_exit (ss and ff); channel rows
   * - E3
     - READY rose once IREF was about 5.6 to 7.6 uA, long before the bias lines settled, and the 20-tick count after it was already too short: at ss with VDD and IREF ramped from zero, READY rose at 0.83 V of supply, fell and rose again, and the search started up to 1.4 clocks before the lines were within 0.25 mV. A comparison of two copies taken from the IREF line cannot see that line's own charge-up.
     - serious
     - sith_bias raises READY from a latch once the reference is present and the slope of VCN, taken as a current through a 0.5 pF capacitor into a diode, has stayed below about 0.1 V/us in both directions for about 0.2 us. The latch is cleared when the reference goes and held clear by a capacitor to VDD while the supply ramps. The hold-off count keeps its reset clear and is now 2 ticks, and it counts as run out only while the synchronized READY is still high (doc/failures.md, READY ahead of the bias lines at power-up, and READY glitch that the hold-off missed). In the release run the search starts 10 (ss) and 6 (ff) clocks after the lines settle in the powerup bench at ss and ff, READY rises exactly once, and a trim from a settled operating point takes 46 or 47 clocks. A reference that rises over 10 us at ss still passes READY's slope threshold before it is up, and the trim then ends two codes from the best code; the datasheet says to hold RSTN low until the reference is up.
     - rows powerup_search_margin and powerup_ready_once (ss and ff), trim_clocks; logic bench (READY high from before the release, from 1 clock after it, low for one and for four ticks in the count, late with glitches); powerup bench with IREF over 10 us at ss, outside CI
   * - E4
     - No bench started from an unpowered channel, and iref_late ran outside CI.
     - moderate
     - The powerup bench ramps VDD and IREF from zero over 1 us with uic, with the clock and the logic bridges following the supply (bench/drive.spice, shared with the fixture), releases RSTN at 1.5 us, and runs the trim through. Project rows at ss and ff, nominal: search margin at least 4 clocks, READY rising exactly once, the code within 1 LSB of the best code of the sweep after DONE, and the exit samples within 0.05 uA. In the release run: margin 10 (ss) and 6 (ff) clocks, one rise of READY, code error 0 at ss and ff, exit samples within 0.012 uA. In the release run's powerup waveforms at ss, CMP sits at a rail at every falling clock edge after 0.58 us (VDD near 0.95 V), well before the release, and at all 35 falling edges of the search, where the logic reads it; no latch starts the search metastable.
     - rows powerup_search_margin, powerup_ready_once, powerup_code_error and powerup_trim_exit (ss and ff)
   * - E5
     - The README said that the first samples after DONE carry no extra error; the first was off by several uA and the second by about 0.8 uA.
     - minor
     - The README and datasheet give the figures of E1 from the release run and state from which opening edge IOUT is valid.
     - README.md, doc/datasheet.md (trim, special cases)
   * - E6
     - Row R1 gave the w=8 gate switch and a margin of 54.5 degrees.
     - minor
     - R1 gives the w=4 switch and the margin of the release run; D2 and D7 give the figures that E1 and E3 changed.
     - this table
   * - F1
     - sith_dac's second inverter drove each code pin itself, a latch that the logic's output cells could not overpower.
     - serious
     - That inverter drives its own node (doc/failures.md).
     - rows dac_drive_pins and dac_drive_current, every corner
   * - F2
     - The latch's precharge carried sith_cmp's preamplifier outputs 1.2 to 1.4 V above VDD every period.
     - serious
     - Small latch inputs; capacitance and a floor current on each output (doc/failures.md).
     - rows cmp_device_voltage and cmp_device_voltage_ff
