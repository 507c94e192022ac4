# Design failures

Each entry is a failure met while the first cut was built, with its cause and fix.

## Cascode gate window with a plain diode

A single nfet diode (w=1, l=2) for VCN gave 0.97 V at ff, 100 C, above the 0.95 V top of the window, so the tracking cell lost about 0.8 uA at zero input. The window runs from about 0.9 to 1.2 V at ss, -20 C and from 0.7 to 0.95 V at ff, 100 C, and a diode's overdrive grows with temperature where the window falls. VCN is now a replica of the memory at its 110 uA current density (twice that density since the memory was doubled to w=400) plus 0.3 V across a high-resistance poly resistor, which gives 0.87 to 0.89 V at tt and stays inside the window at ss and ff (core DC runs at each corner, with the w=200 memory).

## Output steering as a complementary switch

At ss, -20 C, 1.62 V a complementary switch has a dead band from about 0.8 to 1.0 V, because the nfet threshold with body effect and the pfet threshold add to more than the supply. The IOUT pin sits near 0.8 V, so the steering switch could not meet 1 kOhm at any size. The steering devices are now single nfets whose gate is at VDD when on. They carry the sunk current as cascodes, and Y settles below VDD - Vgs, which the memory cascode tolerates.

## Comparator input loop

The first comparator held its input with a regulated pmos mirror. The mirror gate (about 0.8 pF) put a pole below the regulation loop's crossover and the input node wandered between 0.4 and 1.3 V, and a pmos mirror fast enough for 50 MHz was too small to match within 0.15 uA. The comparator now sums currents at the integrator input. A static pmos copy of IREF plus half an LSB feeds the node, the held current leaves it, and only the difference reaches the integrator, so no mirror sits in the signal path and the reference devices can be large.

## Comparator reference low at ss

With the nfet copy of IREF at 0.38 V of drain voltage and the reference diode at 0.79 V, the copy ran 1.3 % low at ss and the comparator threshold sat 0.17 uA below the reference. The reference diode and the comparator's copy are now both cascoded at VCN, so both drains sit near 0.25 V. The remaining threshold error is -0.06 uA at ss and +0.03 uA at ff (comparator operating point at each corner).

## Loop gain bench copies coupled through the bias

The loop bench builds each loop twice, for voltage and current injection. With one bias block shared by the copies, the injected signal reached the other copy through VBP and VCN and the return ratio came out near -1 over a wide band. Each copy now has its own bias and input source.

## Input current at the opening edge

The IIN sense source carries the kickback of every switching edge, about 3 uA at the opening edge, so the input read at that instant was wrong by that much. sith/measure.py then took the input as the mean of the pin current over one clock period centred on the opening edge. That mean still carried the 0.17 to 0.22 uA that the source's 5 MOhm draws at the pin voltage, which the zero-input trim takes out, and a term that follows the input's slope, which no stimulus contains. At tt it read 0.31 uA rms where the held value against the stimulus gives 0.58 uA rms (gain -0.75 %, a tracking lag of 2.9 ns and 0.17 uA of residual). The input is now the stimulus itself, read from a 0 V source in series with the ideal source, ahead of its 5 MOhm and 1 pF, at the opening edge. The pin current is printed apart (pin_draw, the mean of stimulus less pin over the samples).

## Trim sweep samples across a code change

The trim bench changes the code at a clock edge, which falls inside the last 2 ns of the sample then being held. Those samples mixed two codes and moved the per-code offsets by up to 0.3 uA. Samples whose end-of-hold window sees a code change are now dropped, and each code is judged on the samples after the first.

## Held window caught the opening edge's kick

The end-of-hold window first ended at the holding cell's Y switch, which opens together with the other cell's gate switch. That edge kicks Y through the other cell's open Y switch, by up to 7 uA for 0.2 ns at ff, and moved the held value of each sample by up to 0.37 uA. The window now ends 1 ns before the Y switch opens, where the held current is flat.

## DAC weights at the major carry

Binary sinks drawn as single devices of w=0.5 to w=16 (l=16) gave a step of 0.39 uA from code 31 to 32 at ff against 0.13 uA elsewhere, because the narrow unit and the wide MSB differ in current density. Each bit is now built from repeated unit sinks, typed out by tools/gen_sith_dac.py.

## Held current between trim and use

With the output steering gate at VDD, Y sat near 0.8 to 1.0 V in use and near the integrator's trip point (0.55 to 0.66 V) during the trim. The DAC's fixed source and the cells' output conductance moved the held current by up to 0.2 uA between the two, so the trim ended up to two codes high. The steering gate is now one output-nfet vgs above a replica of the trip point, so Y sits at the same level in both modes.

## Gain error at ff

The channel read 1.5 % low at 100 uA at ff (0.92 uA rms held error) once Y had come down. With ideal phases the cell alone was 1.2 % low at ff, from the charge that the dummies do not take back, which scales with the memory's gm. Doubling the memory width (w=400, 2 pF of gate) halves the injected step at equal gm, and the held error at ff fell to 0.53 uA rms. Each cell also got a cascode gate line of its own, because the cell that leaves Y kicks its cascode gate and a shared line carried that kick into the holding cell. That change alone did not move the gain at ff measurably (-1.6 % before and after, in a 400 ns run with the w=200 memory), and each line still swings by up to 0.25 V at its own cell's transitions (tt, 100 uA).

## Trim code error, eight attempts

All runs are signoff run on the schematic, five corners with five mismatch samples each.

1. First comparator in the channel: code error 2 in 24 of 25 runs, offsets 0.14 to 0.89 uA. Causes: the edge kick in the held window, the DAC carry step and the Y level difference above.
2. Those three fixed, reference devices enlarged: offsets 0.05 to 0.38 uA, code error 2 in most runs.
3. Cascode lines per cell and the wider memory: offsets 0.04 to 0.38 uA, code error 0 to 2, 17 of 25 runs at 2.

The remaining error was then put down to the input source's 5 MOhm, which draws 0.17 to 0.22 uA from the IIN pin at zero input. The offset row counts it as input, while the comparator can only round the held current to its own reference, so the best code lies 1.1 to 1.4 LSB below the comparator's target. The pin sits a pfet vsg above ground (0.83 to 1.09 V over corners) because the grounded gate is at VSS, so the design cannot lower it further. A truncating comparator (IREF without the half LSB) would land nearer by accident of this source impedance, but it was rejected, because it leaves the offset of an ideal source between 0 and -1 LSB.

The input is now read from the stimulus (Input current at the opening edge, above), so the source's draw no longer enters the offset, and three more attempts followed, each with signoff sim on the extracted core.

4. Input read from the stimulus: code error 0 and 2 in two samples at tt. The failing sample's offset was -0.12 uA.
5. The comparator's pmos reference pair four times larger (Comparator reference pair, below): 0 or 1 in five of five samples at tt. At the five corners with five samples each, 2 in 3 of 24 runs (ss samples 2 and 4 and fs sample 2, offsets -0.23, -0.15 and -0.11 uA), 1 in 12 and 0 in 9, with offsets from -0.23 to +0.16 uA. The 25th run (ff sample 1) lost its last swept code to a repeated logic edge in the bench wrapper, which now steps on a change of PH as the search does.
6. The same pair at w=256 l=16, to test whether the drain voltages of the pair (0.28 V apart at ss, the other way at ff) set the spread: ss samples 2 and 4 still ended 2 codes off (-0.20 and -0.12 uA), and ff moved to +0.10 to +0.20 uA. The pair was left at w=128 l=8.

The measured LSB at the output is 0.10 to 0.12 uA, not the nominal 0.156 uA, so 1.5 LSB of threshold error is enough for a code error of 2. The comparator's threshold sat about 0.1 uA low at ss and about 0.1 uA high at ff over the samples, with a spread of about 0.07 uA, and where that corner shift came from was not found in these six attempts.

7. The model's fit reads the comparator's threshold from a DC run of sith_cmp with its integrator held in reset (bench/model_cmp.spice): the held current at which the reset switch carries nothing, less the zero scale. Nominal, it was 0.061 (tt), -0.064 (ss) and 0.190 uA (ff) against half an LSB of 0.060, 0.050 and 0.072 uA. Device currents in a copy of that deck put the shift in the pmos pair that copies IREF plus half an LSB into the integrator's input: the diode's drain sits a vsg below VDD and the copy's drain at the input node, 0.28 V apart at ss and 0.37 V the other way at ff, and the copy ran 1.1 % low at ss and 1.2 % high at ff. The nmos copy of IREF and the half-LSB units were within 0.01 uA. Both pmos devices got a cascode (w=256 l=4, resized in attempt 8) with its gate at VBP, so both drains sat at the same level, and the threshold error was -0.008 (tt), -0.026 (ss), +0.009 (ff), -0.009 (sf) and -0.008 uA (fs) (cmp_offset of the model's fit at each corner). The comparator's phase margin was 97 to 99 degrees. With `signoff sim signoff/sith.toml trim --samples 5` on the extracted core the code errors were 2, 0, 1, 1, 0 at ss (before: 2, 1, 2, 2, 1) and 1, 0, 0, 1, 1 at ff (before: 0, 1, 1, 0, 0), so ss sample 1 still ends 2 codes off, at an offset of -0.17 uA. In the CI run with this change 1 of 25 runs ended 2 codes off (that sample).
8. The comparator's DC deck with eight mismatch samples at ss gave a threshold sigma of 0.056 uA with the cascodes against 0.047 uA without them. The cascodes left the pmos pair only 0.05 to 0.09 V of drain voltage, where the copy follows its drain closely, so the cascodes' own mismatch moved it. The cascodes are now w=512 l=2, with the same area, which leaves the pair 0.11 to 0.15 V: the sigma fell back to 0.047 uA and the threshold error to -0.005 (tt), -0.013 (ss), +0.007 (ff), -0.006 (sf) and -0.004 uA (fs). With `signoff sim signoff/sith.toml trim --corner tt,ss,ff,sf,fs --samples 5` on the extracted core every one of the 25 runs ended 0 or 1 code from the best code (offsets -0.168 to +0.083 uA), and the row is met. The comparator's phase margin is 99.8 to 101.6 degrees.

## Logic clock edges delivered twice

Some bits of the trim took five clocks instead of six (trim_clocks 44 to 47, and 42 in one run, instead of 46 to 47) although the logic clock comes from an ideal pulse. The trim_edges bench writes every rising clock edge as the cosimulated Verilog sees it (bench/sith_trim_edges.sv). In one run at tt on the schematic it saw 60 edges where the pulse source has 59, with the extra one 21 ps after the edge at 1.2001 us. The analog ramp crosses the bridge's threshold once, so the logic was handed the same edge twice, which fits a rejected analog time step that ngspice repeats after the Verilog has already taken the edge. Icarus cannot be rolled back.

A first fix counted a tick whenever the registered cell phase PH differed from its previous registered value. A repeated edge then advanced the sequencer twice and left the next period without a tick, so bits of 5 and 7 clocks appeared (bits of 6, 7, 6, 6, 5 and 7 clocks in sample 1 at tt). The tick is now the live PH against its value registered at the last edge. PH changes once per period, shortly after the edge, so a repeated edge sees no change and the sequencer moves once. The trim bench prints the shortest bit in clocks (shortest_bit).

## Comparator reference pair

Once the input was read from the stimulus, the trim ended 2 codes from the best code in one of two mismatch samples at tt, with the comparator's threshold about 0.2 uA below IREF plus half an LSB. The pmos pair that copies IREF plus half an LSB into the integrator's input (w=64 l=4, 256 um2 each) ran in moderate inversion and set most of the threshold's spread. It is now w=128 l=8, with the same w/l so the cascode below it keeps its headroom at ss, and four times the area. With it the code error was 0 or 1 in five of five samples at tt.

## Wide pfet half of the gate switch

On a short DC sweep of the schematic (0, 50 and 100 uA), widening the gate switch pfet to w=64 with a w=32 dummy moved the gain from -0.76 % to -0.52 % at tt and from -1.19 % to -0.26 % at ff, and ss stayed at -0.34 %. With the same wide pfet held off the gain went back to -0.70 % and -1.17 %, so the gain came from the charge that the pfet returns as it turns off, not from its capacitance. Drawn, the wide pfet's source and drain strips coupled the cell node to the switch side of the memory gate by 12.3 fF instead of 2.9 fF, and the node moves by -0.06 to +0.16 V at every hand-over. On the extracted core the trimmed channel's gain error grew from -0.97 % to -1.49 % at tt and to -1.62 % at ss (held error 0.84 and 1.02 uA rms), and only ff improved. The pfet is back at w=8 with a w=4 dummy.

## Output collapse at the hand-over

The holding cell released Y at the opening edge, and the sampled cell joined Y only after the non-overlap, the X overlap and the X-to-Y spacing, 1.2 ns later at ff and 2.4 ns later at ss (clk bench, schematic). While nothing sank from Y, IOUT lost most of its value and Y rose by up to 0.16 V. The sampled cell's node, which had sunk its current from nothing between X and Y, then pulled Y below its final level. Both steps reached the gate of the output steering nfet in sith_cmp through its gate capacitance. That gate is fed from a 2.5 uA diode stack through a small pmos and took several ns to return, and Y and IOUT followed it, so IOUT settled within 0.25 uA only 12.9 ns after the opening edge at tt (channel bench, valid_window). In a reduced channel deck (code 32, no trim, 1 MHz sine) with 20 pF added on that bias node, the settling at mid-scale fell from 11 to 5 ns.

The holder now keeps Y until shortly before the other cell joins X, and the three bus spacings were shortened towards the edge rates. Y goes undriven for 0.38 ns at ff to 0.86 ns at ss, and the clk rows hold the order and the spacings at every corner.

## Cascode line kick at low current

With the shorter hand-over alone, samples near zero input still took 13.4 ns to settle at tt (a copy of the channel deck, schematic). A cell that joins Y steps its node from the X level to the Y level, 0.16 V up at zero input, and kicks its own cascode gate line by about 20 mV through the cascode's gate capacitance. The line (30 kOhm and about 0.2 pF of its own) recovers with a time constant near 5 ns, the memory drain follows it, and IOUT carries the charging current of the drain node, 3 to 4 uA at first. A 0.13 pF MIM capacitor on each line cuts the kick to about 12 mV.

The size was chosen in a reduced channel deck (code 32, no trim, 1 MHz sine). With 0.05 pF the samples near zero input still took 12 ns at ff and fs, against 7.6 to 7.9 ns with 0.07 pF. The settling falls off that edge abruptly, so 0.13 pF was taken for margin. Larger fixes were tried in the copy of the channel deck and moved the held error. With 1.8 pF the line recovered with a time constant near 60 ns, the gain error at tt went from -0.76 % to -0.82 %, and the rms of the held error about its mean went from 0.450 to 0.472 uA. A quarter of the line resistance (four times the current) with 0.5 pF raised that rms by 0.005 to 0.020 uA at all five corners.

## Held error after the faster hand-over

With both fixes the rms of the held error about its mean is within 0.005 uA of its earlier value at every corner at 25 MHz (channel bench, schematic, nominal). The mean moved at ff and sf, because the trim now ends one code lower there (34 and 38 instead of 35 and 39). At the same code the comparator reads 0.02 to 0.03 uA more in the last bit than before (copy of the channel deck), and the trim bench puts the new codes nearest zero offset (0.009 and -0.009 uA, code error 0, against 0.14 and 0.12 uA, code error 1). On the sine the mean error is dominated by the gain error (-1.2 % at ff), so the lower code raised the held error there from 0.79 to 0.88 uA (ff) and from 0.68 to 0.76 uA (sf). At 50 MHz the trim ends two codes lower at tt and the gain error grew from -0.64 % to -0.87 %, so the stretch figure rose from 0.55 to 0.78 uA (tt) and from 0.99 to 1.13 uA (ff). Every line variant tried in the copy of the channel deck, and the new clock on its own, raised the 50 MHz figure at tt.

## Trim sweep read before the output settled

The trim bench first held the final code for four clocks after DONE and then stepped through the neighbouring codes. The output path is still settling from the trim then: in the trim bench at tt, sample 1 (signoff run of this release, extracted core), the held error at the final code was 0.93, 0.36, 0.18 and 0.08 uA in the first four samples after DONE and reached its settled -0.14 uA only about ten clocks later, with the same shape at ss. The first code of the sweep was therefore judged against a moving output. The final code is now held for twelve clocks before the sweep, and each code is judged on its last run of samples, less its first sample, so the return to the final code at the end of the sweep is what counts for it. The same settling applies in use: the first samples after DONE carry up to about 1 uA of extra error (see the README, Measurement).

## Square-law memory in the model

The first fit of the model took the memory as I = k (Vg - vt)^2 through the tracked gate voltages at 0 to 100 uA. Near zero input the memory is in moderate inversion, so the fitted vt came out 0.22 V low and gm at 110 uA 1.42 mS, where a held copy of the memory in the noise bench reads 2.29 mS (tt, extracted core). The model still agreed with the transistors on the held error (0.029 uA at tt), because the cell gain took up what the injection term missed, but its injected step, and the model_injection figure built on it, read about a third low at full scale. The memory law is now the weak-to-strong inversion form Vg = vt + 2 n phit ln(exp(sqrt(I / Is)) - 1), fitted by a grid over n and Is. It meets the tracked gate voltages within 25 uV rms, and its gm at 10, 60 and 110 uA is within 2 % of the noise bench's (231, 1312 and 2307 uS against 234, 1318 and 2293 uS). model_injection at tt went from 0.20 to 0.31 uA.

## Model defaults

The model's first default parameters mixed units (k = 6000 where the code took A/V^2), so the model run without a parameter file held -148 uA at zero input and its trim railed at code 63. The fitted runs were not affected, because every parameter comes from the file there. The defaults are now a tt fit of the extracted core, rounded, and the logic bench, which runs on the defaults, sets its cell offsets from the model's own output at code 32.

## Doubled clock edge at the reset release

The logic bench repeats every logic clock edge 21 ps later, as ngspice was seen to do (Logic clock edges delivered twice, above). The sequencer stepped once per period, but the reset synchronizer and the TRIM register were not gated by the tick, so a repeated first edge after the release raised TRIM one clock early and could start the search a clock early, ending it after 45 clocks instead of 46 or 47 (5 failed checks in three cases). Both now advance only on a tick, and the register that holds PH for the tick follows PH through reset as well, so the first edge after the release is a tick whatever the divider's phase. The clock counts of every other case are unchanged.

## Half-size gate switch and the ss loop margin

With the gate switch halved (nfet and pfet w=4, dummies w=2) on the drawn core, the loop margin at ss and 100 uA fell from 52.1 to 43.9 deg (coreloop, extracted core, loop broken between the switch terminals and the memory gate), against 53.6 to 47.4 deg on the schematic. The switch's on-resistance and the 2.3 pF memory gate put a pole near the crossover, so w=6 with w=3 dummies still kept 48.9 deg. The lost margin was first sought in copies of the extracted netlist (ss, 100 uA). Every change that adds capacitance at X or on the memory drain cost margin: 100 fF more at X gave 42.6 deg, and a wider cascode (w=150) 42.5 deg. A smaller memory gate (w=320 l=0.8) gave 38.6 deg, because it raised the crossover from 130 to 161 MHz. A cascode of l=0.25 gave 47.2 deg but moved the gain error at ff from -0.78 % to -0.93 % and the dc residual from 0.061 to 0.105 uA (dcsweep, extracted core), because the cascode then holds the memory's drain less firmly. The cascode is now w=50 l=0.35, with less gate capacitance on the memory drain, and the X bus switch is w=20, so the cell node sees X through less resistance. Together they give 47.5 deg at ss.

## Memory gate bars over the other cell's poly

Each memory gate bar spanned the whole memory row and crossed the 16 poly ends of the other cell, which coupled GMA and GMB by 2.62 fF. The gates of each cell now end 0.15 um past the diffusion on the other cell's side, and the bars sit 0.5 um past the diffusion instead of 0.3 um. Shortening the poly alone brought the coupling to 1.50 fF and moving the bars to 1.33 fF. The rest comes through the neighbouring fingers of the interleaved row, which the common centroid needs.

## Bias-ready leak device

The leak that holds the bias-ready sense node low without a reference was first drawn as one nfet of w=0.42 with its gate at VDD. At l=20 it drew 1.98 uA at tt, more than the 1.25 uA margin between the two copies, so READY stayed low at 10 uA (bias_ready bench, schematic). Longer single devices (l=60 and l=100 at w=0.42 and w=0.5) have no model bin in the kit and stopped ngspice. The leak is now four w=0.5 l=20 nfets in series, 0.67 uA (ss) to 0.95 uA (ff), which puts the threshold between 2.4 and 3.4 uA of IREF.

## Bias hold-off ahead of the settling count

The hold-off was first placed in series with the settling count, so that the settling clocks started only after READY had been high for ReadyClocks ticks. At ss the bias lines need about 20 clocks after READY rises (iref_late bench, schematic), and a trim with the reference present from the start then took 2 + 20 + 8 + 36 = 66 clocks, above the 64 of the trim_clocks row. The hold-off cannot run during reset, because its counter must be cleared by RSTN to stay free of unknown states. It now runs beside the settling count, and the search starts when both have run out, 59 or 60 clocks after the release.

## Trim code error at ss after the bias-ready devices

With the bias-ready detector in sith_bias, the trim bench at ss ended 2 codes from the best code in 3 of 5 mismatch samples (seed 1) and in 2 of 5 (seed 2), with offsets after trim of -0.06 to -0.20 uA (schematic blocks, extracted core). The release before it gave 1 in all 5 samples of seed 2. Without mismatch both read code 50, offset -0.078 uA and code error 1, and the bias lines of the two sith_bias versions agree within 3 pV at every corner at 10 uA. The hold-off is not the cause, because the same netlist with ReadyClocks set to 0 gives the same codes, and offsets within 0.01 nA. The same devices placed as a separate subcircuit after every other block of sith_top gave code errors of 0 and 1 (seed 1). The circuit is the same in both places and only the order of the mismatch draws differs, so the row holds at ss only for some draws. It was left as it was at first; the comparator's threshold at ss decided it, and the fix is under comparator threshold under mismatch, below.

## Keep-alive copy switched off in its drain

sith_cmp keeps an IREF copy (xkeep, w=16 l=8, gate on the IREF line) sinking from the input node while TRIM is low. It was switched off during the trim by an nfet in its drain, so its drain fell to 0 V and the device left saturation. When TRIM fell, the drain stepped back by about 0.6 V and the channel charge of the l=8 gate kicked the IREF line, which carries about 14 pF of l=16 gates on one 10 uA diode. VBP, VBD and the cascode lines followed, and the held error at the final code relaxed from 0.83 uA to the settled -0.029 uA over about ten clocks after DONE (trim bench, tt). The trim bench held the final code for twelve clocks after DONE, which hid this from the sweep.

The copy's current is now steered to VDD through a second nfet while TRIM is high, so its drain stays in saturation in both states. The twelve-clock hold is gone, and the trim bench reports the second sample after DONE against its cell's settled error (trim_after_done).

## Comparator threshold in the trim

The cmpthreshold bench holds code 32 in trim mode and finds, by bisection over six input levels, where the comparator's decision turns with the channel's clock, windows and bit timing. With the comparator of the previous release the threshold sat 0.057 uA below the dc threshold at tt (0.37 LSB), so the comparator read the held current high.

The first form of the bench restarted the channel from its operating point for every level and ran it for six clocks before the bit. Its result still moved with that settling time (at tt, -0.015 uA after four clocks and -0.031 uA after six with the old comparator, and +0.031 and +0.003 uA after three and six clocks with the new one), because the bias lines take several clocks to settle once the clock runs. The bench now runs the search in one transient that stops at each read and sets the next level, as the trim does, so every bit but the first follows the ones before it.

Four changes were tried one at a time in that first form of the bench, none of which helped on its own:

- A preamplifier stage ahead of the latch with pmos diode loads, and half-size dummies on the window and reset switches, with the old integrator. The threshold moved to -0.027 uA (preamplifier and window dummy) and -0.035 uA (both dummies, no preamplifier) below the dc one.
- CRST released half a clock later, at a falling clock edge, so the reset opens as a window opens rather than as one closes. With the old comparator this gave -0.025 uA, and -0.045 uA with the preamplifier and dummies.
- The dump switch closed only after the window switch opened (a NOR of WIN and the window), and the dummy driven one inverter after the switch. The step on the integrator output at the window's close changed sign (+22 to -19 mV at ff) and out drifted 25 mV per period at the threshold.
- Window and dump switches at w=1 instead of w=4. The threshold moved to +0.034 uA at ff.

The waveforms showed why: with the window open, SUM carries the input node and the output bus (a few hundred fF). With 2.5 uA through a w=8 l=2 amplifier the integrator settled with a time constant near 11 ns, so out was still moving by 50 mV after each window had closed, and the latch read it mid-settling. The amplifier was then run at 10 uA through w=8 l=0.5, the same current density (later w=16 l=1, under comparator threshold under mismatch), so its trip point and the replicas' levels hold, with four times the gm on a quarter of the gate. Out then settles within each clock phase. With pmos diode loads on the preamplifier, whose outputs then sit a pmos vgs below VDD, the search at ss read the same decision at all six levels. Poly resistors of about 150 kOhm replaced them.

With both changes the threshold in trim mode is -0.002 uA from the dc one at tt, +0.011 at ss, -0.021 at ff, -0.014 at sf and +0.011 at fs (cmpthreshold, extracted core), against -0.057 at tt and -0.092 at ff with the comparator of the previous release. The rest comes from the window switch: each period it leaves a step of about 20 mV on out as it opens, which a half-size dummy moves between the opening and closing edges but does not remove, because the share of its channel charge that goes to the input node is taken by the dump node. The half-clock CRST release was not kept, and sith_trim's bit timing is unchanged. Its count already gives four integrated windows per bit, two per cell, in the model and in the transistor waveforms. The reset clock's window ends as CRST opens (10 ps apart at tt), so only the step of its closing edge is kept, not its current.

## Comparator threshold under mismatch

With the integrator input at w=8 l=0.5 (4 um2) and its dump replica the same size, the merged channel ended two codes from the best in one of five ss mismatch samples (ss sample 1, code 47, offset -0.177 uA; trim bench, extracted core), and the offset after trim spread with a sigma of 0.084 uA at ss. When the window closes, the input node and the output bus (about 1 pF with the reference cascode's drain and the steering device) move from SUM's level to the dump replica's, which differ by the mismatch of two 4 um2 devices, about 3 mV. Every window then carries a charge of about 3 fC that is not the held current's, worth up to 0.15 uA over a 20 ns window. The integrator input and both replicas are now w=16 l=1 and their pmos loads w=64 l=4. The five ss samples then end within one code (sigma 0.047 uA), and all 25 runs of the five corners do. At w=32 l=2 the trim spread the same, but the extra gate on SUM slowed the integrator and the threshold in trim mode sat 0.073 uA above the dc one at tt; w=16 l=1 with the steering replica at the same current density gives -0.001 to +0.013 uA over the corners (cmpthreshold, extracted core).

## Tracking lag at ff

With the halved gate switch, the shorter cascode and the wider X switch, the model's fit at ff failed in the release run: the lag times gm from the falling ramp rose from 2.3 pF at 2.5 uA to 3.7 pF at 84 uA (cell B, spread 15 %, the fit's limit), so a single tracking capacitance no longer described the loop. A fit of lag = ctrack / gm + delay gave 2087 fF and 0.97 ns for cell A with every point within 2 % (model_core run of the release run at ff). The model now carries that fixed delay per cell, fitted with ctrack from the ramp, and the fit passes at every corner.

## Shield lines that lengthened the strips

The first shielded core kept the old channel order and put a VSS line between each pair of channel lines (cell node, Y, X, GS from the cascode outward). X to Y fell from 9.51 to 2.13 fF, but X to each cell node rose from 7.88 to 8.50 fF and GM to Y from 0.366 to 0.446 fF (`signoff extract signoff/sith_core.toml sith_core` on that draft, which was not committed). The shields pushed X and Y two levels farther from the switch row, so the X and Y strips ran that much longer beside the cell node strips of their own switches, and the Y strips of the Y nfet ran longer beside the memory gate strap. X and Y now rise to the GS level under their own switches, and the strap sits between the gate and X switch nfets, which gives 6.37 fF from X to each node and 0.108 fF from GM to Y. Most of what is left from X to the node lies between the source and drain columns inside the X switches (doc/layout.md, shielding of X).

## READY ahead of the bias lines at power-up

The first bias-ready detector compared a quarter-unit copy of VBP's current with an eighth-unit copy of IREF's and a leak. Both copies come from the lines it was meant to judge, so READY rose once the reference diode carried a few uA, whatever the lines were doing. In the powerup bench at ss with ReadyClocks at 20 (`signoff sim signoff/sith.toml powerup --corner ss`, extracted core, other blocks schematic), READY rose at 504 ns with the supply at 0.82 V, fell at 907 ns and rose again at 1366 ns. The lines settled within 0.25 mV 24.9 clocks after that second rise, and CRST fell 26.9 clocks after it, 2 clocks after the lines.

The lines do not come up in order. VBP follows the supply up, so VCN, which is a copy of VBP, is still low when IREF arrives, and the reference diode's cascode is off. In a one-off deck of sith_top with the clock stopped and the logic pins tied (not committed), the IREF pin overshot its final level by 200 mV at ss until VBP came down, and VCN then overshot by 0.55 V. Last of all, the comparator's reference mirror in sith_cmp came down and its cascodes entered saturation, which kicked VBP by 48 mV and VCN by 167 mV at 1.7 us. No comparison of two currents taken from these lines can tell where they are in this sequence. READY is now set by a latch once the slope of VCN has stayed small for about 0.2 us with the reference present, and cleared when the reference goes (doc/datasheet.md, power-up).

## Start-up path through the reference cascode

A bypass nfet across the reference diode's cascode, held on until VCN was up, with boost currents into VBP and VBD, brought the pin up without overshoot. The comparator's reference mirror then came down more slowly, because the pin's overshoot had been pulling it down through the comparator's copy of IREF, and the lines settled within 0.25 mV 0.2 us later than without the bypass (2.61 against 2.39 us at ss, the one-off deck above). The bypass and boosts were removed, and the detector waits for the settling instead.

## Settling detector set at a turn of the lines

The first settling detector charged its qualifying node from two 0.05 uA pmos units on VBP and fed the latch from the node directly. Where VCN turned between its rise and its fall, the slope stayed below the threshold for about 20 ns, the node reached 0.5 V, and the latch was set at 1.45 us at ss, 0.9 us before the lines settled (one-off deck above). The node now carries 35 fF and drives the latch through an inverter, so it needs about 0.2 us of quiet.

## Settling detector kicking VBP

With the qualifying node charged from the two VBP units, the units gave up their channel charge as the node reached VDD, after READY had risen. VBP moved by 0.3 mV and the cascode lines by 0.9 mV four clocks after READY, and at ff the lines settled within 0.25 mV 8.2 clocks after READY rose (powerup bench, ff, ReadyClocks 20), which left ReadyClocks at 8 for a margin of 4 clocks. The node now falls on one DAC unit on VBD, which recovers within a clock and feeds no cascode line. In the powerup bench with ReadyClocks 2 the lines were within 0.25 mV 3.8 clocks before READY at ss and 0.4 clocks after it at ff, and CRST fell 10 and 6 clocks after the lines.

## Sample held across TRIM's fall

The sample held across TRIM's fall, whose opening edge is the rising edge at which the last bit ends, TRIM falls and DONE rises, was far from its cell's settled value at the final code: +9.0 to +11.0 uA in the trim bench at tt with five mismatch samples (the first trim bench that recorded TRIM, extracted core, before this fix), and +12.7 (ss), +8.7 (tt) and +4.6 uA (ff) in the powerup bench. The next sample was off by 0.74 to 0.82 uA, and those after it by 0.03 uA or less. The row trim_after_done then held only the second sample after DONE, so neither was judged.

sith_cmp steered IOUT by switching the gate of its output cascode (xout, w=120 l=0.15) between VSS and the `steer` level, through a small pmos from a 2.5 uA copy. When TRIM fell, that copy recharged xout's gate at about 27 mV/ns and took about 60 ns to reach its level. Meanwhile xout was nearly off, the holding cell had nowhere to put its current, Y fell from 0.61 to 0.19 V and kicked the cell's memory gate by 6 mV, and IOUT overshot. Y then recovered during the last ns of the other cell's track, and the drawn core's coupling from Y and the cell nodes into X put about 0.78 uA into that cell's sample.

xout's gate now stays at `steer` at all times, and a switch between xout's source and Y (xos, w=40 l=0.15) steers the output: off while TRIM is high, on from its own inverter on TRIM, one inverter ahead of the integrator's input switch, so IOUT takes Y before the comparator lets go of it. The core's layout shields X from Y and from the cell nodes (doc/layout.md, shielding of X). With both, the sample held across the fall is +0.004 (ss), +0.007 (tt) and +0.005 uA (ff) from its settled value and the next one -0.001, -0.007 and -0.006 uA (`signoff sim signoff/sith.toml trim --corner ss --samples 0`, and tt and ff, extracted core, nominal models).

## Steering switch in the cascode's drain

The first form of that fix put the switch in xout's drain, between IOUT and xout, so that xout stayed on through the trim with its drain floating on Y. The trim bench's exit samples were as good as above, but in the CI run of that change the comparator's threshold in the trim moved against its dc threshold by -0.016 uA at ff (cmpthreshold bench, limit 0.0156 uA), -0.008 at fs and -0.005 at sf, against -0.001 at ff before (`.ci/run` from a fresh clone, extracted core). A copy of that ff run with the previous sith_cmp read -0.001 uA, and one with the previous sith_bias read -0.016 uA, so the switch's place was the cause: the floating drain, about 100 fF, followed Y through xout at nearly zero current and returned its charge into Y during the integration windows. With the switch between xout's source and Y, Y sees only the off switch during the trim, and the same copy read -0.006 uA, within the bench's 0.005 uA bisection step of the figure before. Y now sits below xout's source by the switch's drop.

The switch in that place lengthened the valid window, because its capacitance sits on Y: at ss the window was 8.96 ns with w=40 and 9.79 ns with w=80, against 8.32 ns with the switch in the drain, and 8.47 ns with w=20 (`signoff sim signoff/sith.toml channel --corner ss --samples 0` on each, extracted core; 8.01 and 7.48 ns at tt for w=40 and w=20). The switch is w=20, which drops 40 mV at 110 uA at ss; the dcsweep bench at ss read a gain of 0.99284 and a residual of 0.089 uA with it, against 0.99325 and 0.085 uA with w=40.

## Solver iterations on the shielded core

In the CI run after the core's shields were drawn, every ff run took about twice as long as the other corners (trim bench 237 s against 103 to 134 s per run), and the whole CI took 215 CPU-minutes, over the 180 allowed. The devices of the extracted core were unchanged and its node count the same; only the capacitances differ. In the first 1.2 us of the ff trim bench, ngspice with the klu solver took 96 thousand Newton iterations for 11 thousand timepoints on the shielded core against 36 thousand on the unshielded one, and the sparse solver took 36 thousand on either (copies of the CI run folders, not committed). The sparse solver also lost the dcsweep bench's operating point at ss. With 1 TOhm from every node to ground (`.options rshunt=1e12` in bench/drive.spice, 2 pA at the supply), klu took 36 thousand iterations on the shielded core at ff and the sparse solver found the dcsweep operating point.


## Operating point of the clamp bench

With the ready latch in sith_bias and the drain switch in sith_cmp both in place, the clamp bench's operating point at tt (50 uA in, the logic in reset) no longer converged: dynamic and true gmin stepping and source stepping all failed (`signoff sim signoff/sith.toml clamp --corner tt`). With either change alone it converged through true gmin stepping (a copy of that run folder with one block's previous netlist, not committed). The latch's weak keeper makes held_n bistable until the set path wins, and Newton's steps did not find that path. The fixture's drive now gives ngspice a starting guess of held_n at 0 V, the latch set, as it stands with the reference present and the lines still; the solution itself is not constrained, and a deck started with uic ignores it. The clamp bench then passed at tt.

## READY glitch that the hold-off missed

With the hold-off count at 2 ticks, the logic bench's case of READY rising 6 clocks after the release, low at clock 8 and high again at clock 9, started the search at clock 11, before any decision was due (code 15 at clock 17, logic bench). The count had filled on the two ticks before the low reached the synchronizer's second stage, and the sequencer read the full count on the same edge at which the low cleared it. The hold-off now counts as run out only while the synchronized READY is also high, so the search starts 3 + ReadyClocks clocks after the last rise (clock 14 here). The case of READY lost in the settling count also changed: the wait for a missing reference counts only ticks in which the hold-off has not run out, and READY now completes the short count before its loss reaches it, so the trim ends at clock 132 instead of 130; the bench's expectation now says so.

## Trim bench ended inside the final code's last run

To save CPU time the trim bench was cut to end 73 clocks after the release. The sweep after DONE returns to the final code after its six codes of four clocks, and each code is judged on its last run less its first sample. At 73 clocks that last run of the final code held one or two samples, so after its first was dropped only one cell was left, and in the CI run of that change the measurement stopped on 3 of the 5 mismatch samples at sf ("codes after the trim [36, 37, 39, 40] are not [36, 37, 38, 39, 40]"), which left four locked rows without a value there. The bench ends at 77 clocks again, where that run holds 6 or 7 samples, as in the 25 runs of the CI run before.

## Comparator threshold bisection and its start

The cmpthreshold bench bisects the trim-mode threshold over six decisions from a level set by the held value before the trim. In a copy of the CI run's ss folder with 1 TOhm from every node to ground, the operating point at time zero was another one (at 5 ns Y at 1.13 V and IOUT at -0.16 uA, against 0.74 V and 33.6 uA without the shunt), the level before the trim came out 5 nA different, and the bisection ended 0.017 uA higher: a threshold difference of +0.027 uA against +0.010 uA, beyond the row's 0.0156 uA (with either solver: +0.027 with klu and sparse alike, +0.010 and +0.008 without the shunt). The shunt was therefore not given to that deck. The bench's result can move by more than its 0.005 uA step for a start that moves by nanoamperes, so the comparator's decisions near the threshold depend on more than the level; this is not resolved here.

## DAC code pins latched against the logic's output cells

Each bit of sith_dac took its code pin through two inverters, the second meant to drive the gate of the steering switch to Y. The generator named that second inverter's output d<n>, and SPICE names ignore case, so it was the port D<n>: the two inverters formed a latch on every code pin. The benches drove D5 to D0 from ideal sources through 2 kOhm, which overpower the latch, so no row saw it. In the dacdrive bench, with each pin driven by the output cell that the flow places on code[5:0] (sky130_fd_sc_hd__clkdlybuf4s15_1), the pins stopped 72.3 (fs) to 89.2 (ss) % of the supply from their rail and the block's current did not move over the codes, against a range of 6.31 (ss) to 9.01 (ff) uA driven ideally (`signoff sim signoff/sith.toml dacdrive --corner tt,ss,ff,sf,fs`, schematic). The second inverter now drives a node of its own, steer<n>, and the generator refuses an inner node that is a port once case is ignored. In the same bench every pin is then within 2.2e-5 % of its rail and the two blocks' currents agree within 1e-7 uA at every step. The channel bench at tt with those cells on the code pins in place of the 2 kOhm drive (a copy of bench/drive.spice, extracted core, not committed) gave a held error of 0.555 uA rms and 0.252 mW, as with the ideal drive.

## Preamplifier outputs lifted above VDD by the latch's precharge

No bench looked at the voltages across devices. With every node of sith_cmp written by the channel bench (nominal models, extracted core, `signoff sim signoff/sith.toml channel`), pre_a and pre_b stayed 0.94 V (tt), 0.81 V (ss) and 1.04 V (ff) above VDD for 1 ns at every clock fall, and xqa held 2.74, 2.43 and 3.02 V from drain to source, in normal use and in the trim alike. When CLK falls, the precharge lifts the latch's sides and, through the inputs, its tail to about 1.7 V. The inputs' gates (w=4 l=0.5, about 17 fF) were most of the capacitance of the preamplifier outputs, which only 122 kOhm poly loads held, so the gates followed their channels up to about 3 V and decayed over several nanoseconds.

Three mends that kept those inputs and kept their channels down failed, each in the same bench:

- A clocked switch between each input and its side, with the inputs' sources on VSS, lost the common tail. The inputs ran in triode, the latch decided as it had the time before, and the trim ended 1.4 uA (tt) and 5.0 uA (ff) off.
- With the tail back and each input's drain held at VSS by an nfet on the inverted clock, the trims held. But the precharged sides shared their charge with the drains as the clock rose, fell to about 0.3 V within 50 ps and left the latch little of its input. A drain whose input had turned off also floated 0.09 V below VSS at ff for the rest of the high half.
- A weak nfet that is always on, in place of that clocked one, ended the trim at ff 5.0 uA off.

Shrinking the inputs instead worked with nominal models but not with mismatch. With w=0.5 l=0.15 inputs, 9 fF on each preamplifier output and 42 kOhm loads over w=6 preamplifier nfets, no node stayed more than 0.019 V beyond a rail at tt, ss and ff, but in the trim bench's third mismatch sample the trim ended on code 0 at tt, ff, sf and fs (offset about -5 uA). The preamplifier's output can only rise to VDD, so with out below trip its outputs differ by at most the reference side's drop, then 0.13 V. In that sample's channel bench at tt the latch gave the same decision at each of the 21 clocks of the trim that were read, with its inputs 0.128 V apart in the direction of that drop and 0.02 to 0.06 V apart the other way, so its offset lay beyond that range.

The preamplifier nfets are now w=6 over the 122 kOhm loads, so the reference side drops about 0.35 V and the gain is about 10. A floor current of about 1.2 uA (an eighth of the IREF diode's w/l) under each output keeps it about 0.15 V below VDD when its nfet is off, and each output carries a 20 fF MIM capacitor. The latch inputs are w=1 l=0.15 (about 1.3 fF of gate), so the precharge lifts the outputs by a few percent of the tail's rise, which the floor keeps below VDD. At w=2 the rise of an input's gate, with its side floating, lifted that side 0.04 V above VDD for 1 ns at ss; and with w=1 a side left floating at 0 V as its input turned off stayed 0.03 V below VSS for 1 ns at ff at 50 MHz. Each side now carries a 9 fF MIM capacitor, which keeps that below 0.01 V.

The bench also showed the set-reset latch's nand gates leaving the node between their two series nfets up to 0.23 V below VSS for nanoseconds, from the channel charge of the lower nfet turning off. That gave its upper nfet 2.03 V from drain to source at tt. Each side is now an inverter that a pmos sets from its latch side, with no series nfet.

In the release run of the mended comparator the channel bench reads 1.622 (ss) to 1.806 V (fs) at 1.8 V and below, 1.980 V at ff, and no node of sith_cmp more than 0.006 V beyond a rail for 1 ns. Outside CI, on the same netlist, the corners of the issue that the five do not cover read 1.980 V (ff at -20 C) and 1.983 V (ss at 1.98 V, -20 C), and the 50 MHz runs at tt, ss and ff at most 1.989 V (ff). The trim rows, cmp_dynamic_threshold and comparator_pm hold at every corner (README, results).
