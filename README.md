# sith

sith is a switched-current track-and-hold for SKY130 (nfet_01v8 and pfet_01v8, 1.62 to 1.98 V, -20 to 100 C). It samples a 0 to 100 uA sense current at 25 MS/s and holds each sample for one clock period for a next-stage converter. Two cascoded NMOS memory cells work in ping-pong behind a PMOS grounded-gate input stage. Each memory gate is sampled through a complementary switch whose NMOS and PMOS devices each carry a half-size dummy on the memory gate, driven in antiphase. A 6-bit trim DAC on the output bus is set at start-up by a successive-approximation search that reads a windowed integrating current comparator.

```
            VDD
             |
      [10 uA pedestal]                     +-- sith_dac (6 bit, IREF/64, fixed 32 LSB) --+
             |                             |                                             |
 IIN >--+----+--[pfet, gate at VSS]-- X --[cell A]-- Y ---+--[steer, gate at trip + vgs]--> IOUT
        |          sith_ggi           \--[cell B]--/      |
     [clamp]                            sith_core         +--[steer]--> sith_cmp --> CMP
                                     (own VCN per cell)                 (IREF + LSB/2)
 IREF >-- sith_bias (reference diode cascoded at VCN; VBP, VBD, VCN, VCNA, VCNB, READY)
 CLK  >-- sith_clk (divide by 2, non-overlap, drivers) --> 12 phases, WIN, PH
 CMP, PH, READY, RSTN --> sith_trim (SystemVerilog, d_cosim) --> D[5:0], TRIM, CRST, DONE, RAIL
```

The memory carries I_ZS + i_in, where I_ZS is the current delivered into IREF (10 uA nominal), so IOUT sinks 10 to 110 uA and no mirror in the path carries a negative current. Cell A tracks while cell B holds, and the roles swap at every rising CLK edge.

## Results

doc/datasheet.md is the reference manual: design, pins, operation, the table of electrical characteristics, the model, the trim logic and special cases. The table below follows it. Every figure comes from one run, `.ci/run` from a fresh clone of this release with ../shared beside it and an empty HOME (the release run), unless the row names another. In that run every row of the specification is met, and both configurations end in SIGNOFF PASS. sith_core is simulated there from its drawn layout with the capacitance that Magic extracts (`parasitics = "c"`), and the other blocks from their schematics; model rows come from the real-number model. The corners are those of the specification (tt 1.8 V 27 C, ss 1.62 V -20 C, ff 1.98 V 100 C, sf and fs 1.8 V 27 C), and the mismatch rows use signoff's fixed seeds.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| held_error, 25 MHz, after trim | at most 1.5 uA rms | 0.492 (fs), 0.554 (tt), 0.558 (ss), 0.571 (sf), 0.595 (ff) uA | five corners | met |
| held_error_tt | at most 1.5 uA rms | 0.554 uA | tt | met |
| held_error_mismatch | at most 1.5 uA rms | 0.499 to 0.561 uA | tt, 8 samples | met |
| held_error_mismatch_corners | at most 1.5 uA rms | 0.543 to 0.559 uA (ss), 0.590 to 0.632 uA (ff) | ss and ff, 3 samples each | met |
| held_error_tt_stretch | at most 0.5 uA rms | 0.554 uA | tt | missed (stretch) |
| held_error_50mhz | at most 2 uA rms | 0.561 (fs) to 0.678 (ff) uA | five corners | met (stretch) |
| dc_residual | at most 0.5 uA peak | 0.074 (sf) to 0.089 (ss) uA | five corners | met |
| dc_offset, after trim | -0.5 to 0.5 uA | -0.153 to +0.034 uA | five corners, 5 samples each | met |
| dc_offset_pretrim | reported | -2.26 to +0.22 uA | five corners, 5 samples each | reported |
| trim_clocks | at most 64 | 46 to 47 | five corners, 5 samples each | met |
| trim_code_error | at most 1 LSB | 0 in 14 runs, 1 in 11 | five corners, 5 samples each | met |
| dac_step | at most 0.2 uA | 0.106 (ss) to 0.170 (ff) uA | five corners, 5 samples each, schematic | met |
| power | at most 2 mW | 0.262 mW | tt | met |
| loop_pm_a, loop_pm_b at 0, 50, 100 uA | at least 45 deg | 47.6 (ss, 100 uA) to 66.8 deg | five corners | met |
| comparator_pm | at least 45 deg | 105.3 to 107.0 deg | five corners | met |
| model_agreement | at most 0.3 uA | 0.015 (tt) to 0.054 (sf) uA | five corners | met |
| model_held_error, 4096-sample record | at most 1.5 uA rms | 0.528 (fs) to 0.640 (ff) uA | five corners, model | met |
| model_sndr, model_sfdr | reported | 46.5 to 48.6 dB, 48.0 to 50.1 dB | five corners, model | reported |
| logic_failures, logic_reset_unknowns | 0 | 0 and 0 | Icarus | met |
| flow_violations | 0 | 0 | OpenROAD, sky130hd | met |
| setup and hold slack, slow corner, 5 % derate | at least 0 | 1.075 and 0.208 ns | 50 MHz | met |
| setup and hold slack, fast corner, 5 % derate | at least 0 | 3.148 and 0.210 ns | 50 MHz | met |
| trim_after_done (project), the sample opened at DONE's edge and every later one at the final code | within 0.05 uA of settled | -0.014 to +0.008 uA (the first: +0.003 to +0.010 uA) | five corners, 5 samples each | met |
| powerup_search_margin (project) | at least 4 clocks | 10 (ss), 6 (ff) | ss and ff | met |
| powerup_ready_once (project) | exactly 1 | 1 and 1 | ss and ff | met |
| powerup_code_error (project) | at most 1 LSB | 0 (ss), 0 (ff) | ss and ff | met |
| powerup_trim_exit (project) | within 0.05 uA of settled | +0.004 (ss), -0.012 (ff) uA | ss and ff | met |
| cmp_dynamic_threshold (project), trim mode against dc | within 0.0156 uA (0.1 LSB) | -0.006 (ff) to +0.009 (ss) uA | five corners | met |
| cmp_device_voltage (project), largest gate-source, gate-drain, gate-bulk or drain-source voltage of any MOS of sith_cmp, held for 1 ns, trim and normal use | at most 1.97 V (1.95 V and 0.02 V) | 1.622 (ss) to 1.806 (fs) V | tt, ss, sf and fs | met |
| cmp_device_voltage_ff (project), the same at 1.98 V | at most 2.00 V (the supply and 0.02 V) | 1.980 V | ff | met |
| dac_drive_pins (project), each code pin of sith_dac driven by the logic's output cell, code 0 to 63 and back | within 10 % of the supply from its rail | 2.2e-5 % at most (ff) | five corners, schematic | met |
| dac_drive_current (project), the same block's current against an ideal drive, every step | within 0.0156 uA (0.1 LSB) | 1e-7 uA at most (ss) | five corners, schematic | met |
| altstep_shift (project), held sample while the other cell moves full scale | within 0.4 uA | +0.093 to +0.324 (ff) uA | five corners | met |
| model_sample_agreement (project) | at most 0.3 uA rms | 0.031 (tt) to 0.139 (ff) uA | five corners | met |
| model_pretrim_agreement (project) | at most 0.3 uA | 0.000 (ss) to 0.020 (ff) uA | five corners | met |
| model_injection (project) | at most 0.4 uA rms | 0.176 uA | tt, model fit | met |
| clamp_recovery_low, third sample after -20 uA | within 0.25 uA of settled | -0.001 to +0.013 uA | five corners | met |
| clamp_recovery_high, first sample after 150 uA | within 0.25 uA of settled | -0.020 to -0.008 uA | five corners | met |
| clock non-overlap, both ends of the swap | 0.5 to 1.5 ns | 0.565 (ff) to 1.138 (ss) ns | five corners | met |
| clock switch skews (gate, X, Y) | at most 50 ps | 14 ps at most (fs) | five corners | met |
| X make-before-break, X-to-Y, Y-to-X, WIN lead | positive | 0.143, 0.083, 0.120, 0.284 ns at least (ff) | five corners | met |
| core_loop_pm (`signoff run signoff/sith_core.toml`) | at least 45 deg | 47.6 (ss, 100 uA) to 66.8 deg | five corners | met |

The held error is taken against the bench's stimulus (see Measurement). Its main term is a gain error of -0.59 % (fs) to -0.72 % (ss), from the dcsweep bench, which the zero-input trim cannot take out; the model puts the injected step at 100 uA at -0.39 and -0.37 uA at tt and -0.41 and -0.36 uA at ff (cells A and B). The aim of 0.75 uA rms or less at every corner, with nominal models and in the ss and ff mismatch samples, is met, and so is the aim of a valid window of 10 ns or less: 7.1 (ff) to 8.5 (ss) ns with nominal models and up to 8.5 ns with mismatch. IOUT is valid from the valid window after the rising CLK edge at which DONE rises: the sample opened at that edge and every later one at the final code are within 0.05 uA of their settled values (+0.003 to +0.010 uA for that first sample and -0.014 to +0.008 uA for the worst of the four, over the 25 trim runs of the release run). An earlier README said that the first samples after DONE carried no extra error; then the first was off by 4.5 to 12.7 uA and the second by about 0.8 uA, until sith_cmp's output steering was changed (doc/failures.md, sample held across TRIM's fall).

Every row of the specification is met, and the run ends in SIGNOFF PASS. The tool item about signoff's netlist label and the blocks that later work draws are listed in signoff/pending, which CI prints. doc/crossings.md holds each block's shortest bench at the crossings of the ranges that the five corners do not reach (`make crossings`, outside CI, run on the release before this one and not rerun on this one: no row missed and no run failed at the ten crossings).

## What the complementary gate switch does here

Each memory gate is sampled through an nfet and a pfet (w=4 l=0.15), and each carries a half-size dummy (w=2) on the memory gate, driven in antiphase. `make ablation` runs the trimmed channel at tt and ff on the schematic with parts of the switch removed and writes doc/ablation.md. In its run on the release before this one (not rerun on this one, whose comparator, bias and core layout differ), the held error was 0.495 uA rms at tt and 0.649 at ff with the full technique, 0.493 and 0.658 with both pfets held off, 1.616 and 1.786 without the dummies, and 1.856 and 2.162 as a plain nfet. The schematic carries none of the drawn core's wiring, so these differ from the release run's figures on the extracted core.

- The nfet does the sampling. The memory gate sits at 0.40 to 0.64 V over the corners, where the nfet has over 0.1 V of overdrive (doc/switch_conductance.md).
- The pfet hardly conducts at the memory gate's level: its source-gate voltage stays below its threshold at every corner, and at ss, -20 C, 1.62 V no gate level lets both halves conduct. Holding both pfets off changes little (see the figures above). It stays because the technique is specified with it.
- The dummies take back about half of the switch's channel charge. The chargesplit bench (signoff/sith_core.toml, extracted core, `signoff sim signoff/sith_core.toml chargesplit --corner tt` and `--corner ff` on the release before this one, before the core's shields; no row reads it, so CI does not run it) integrates the charge through the switch and dummy terminals of cell A as its gate switch opens: at tt 53.5 % of the charge that the switch releases reaches the memory gate at 0 uA and 52.2 % at 100 uA, and the dummies take back 50.5 % and 50.4 %, which leaves 3.0 % and 1.8 % of -5.0 and -4.5 fC. At ff the gate receives 56.7 % and 54.8 % and the dummies take back 50.4 %. Without the dummies the held error is about three times larger, mostly as an offset that grows with the input, which the zero-input trim cannot remove.
- The switch was halved from w=8 in an earlier release, which halves the charge that the dummies must match. The loop margin that the narrower switch cost at ss was won back in the cascode and the X bus switch (doc/failures.md, half-size gate switch).

## Sign-off

`signoff` is a required tool: it runs the benches at every corner and sample, checks the drawn core (Magic and KLayout DRC, netgen LVS, capacitance extraction) and the planted faults, and holds each figure to the specification's locked limits. Only a last line of SIGNOFF PASS is signed off. The release run of signoff/sith.toml and the run of signoff/sith_core.toml both end in SIGNOFF PASS; a row of the specification listed in signoff/pending would turn the first into SIGNOFF OPEN. Nothing in this project re-implements or wraps its checks.

Four planted faults, each a patch that signoff applies to a copy and whose first lines say that it is a deliberate test bug, show that the checks see a slip:

- tests/faults/clk_gate_close_tap.patch closes cell A's gate switch from the wrong delay tap of sith_clk. The clock bench's clk_nov_close_min row catches it at every corner.
- tests/faults/layout_dummy_off_gate.patch connects the nfet dummies' source and drain to the cell node instead of the memory gate in tools/draw_sith_core.py. LVS catches it.
- tests/faults/cell_dummy_in_phase.patch drives the nfet dummy of each gate switch from PG, in phase with the switch, in the schematic and the drawing alike, so LVS still matches. The model's fit picks up the larger injected step and the project row model_injection catches it (1.82 uA rms against the limit of 0.4 at tt in the release run's fault check, 0.177 without the fault).
- tests/faults/trim_rail_register.patch takes RAIL in sith_trim from the code register, which still holds the last trial, instead of the decided code. The logic bench's RAIL checks fail (12 failed checks in the release run's fault check).

## Use

On a machine with ngspice 45, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with its flow in $FLOW_HOME, and signoff on PATH:

    make channel            # the main job: trim, then the 500 kHz sine at 25 MHz, at tt (CORNER=ss for another), with its figures
    make channel-mismatch   # the same with 8 mismatch samples
    make channel-50mhz      # the same at a 50 MHz clock
    make sim BENCH=loop CORNER=ss   # any bench at one corner
    make sim BENCH=iref_late CORNER=ss   # the reference arriving 1 us after the reset release
    make sim BENCH=powerup CORNER=ss     # power-up from zero supply and reference, then the trim
    make sim BENCH=dacdrive CORNER=ss    # sith_dac driven by the logic's output cells against an ideal drive
    make model              # the model bench at one corner: fit, the model's trim and records, the transistor channel
    make model-records      # doc/model_records.md: long records on the model at every corner, outside CI
    make logic              # the self-checking bench and reset test of sith_trim
    make flow               # sith_trim through the OpenROAD flow, into build/flow
    make noise              # doc/noise.md, the .noise estimate at every corner, outside CI
    make droop              # held current with the clock stopped, at ff, outside CI
    make plots              # the datasheet's plots from build/signoff/sith, outside CI
    make gds                # draws build/gds/sith_core.gds
    make layout-png         # redraws doc/sith_core_layout.png from the GDS
    make ablation           # doc/ablation.md, outside CI
    make crossings          # doc/crossings.md, outside CI
    make switch-table       # doc/switch_conductance.md, outside CI
    .ci/run                 # installs what is used and runs `make test`, as CI does

`make test` runs the pytest tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending.

## Blocks

| Block | File | Ports |
|---|---|---|
| sith_bias | ip/sith_bias.spice | VDD VSS IREF VBP VBD VCN VCNA VCNB READY |
| sith_ggi | ip/sith_ggi.spice | VDD VSS IIN X VBP VBD |
| sith_cell | ip/sith_cell.spice | VDD VSS X Y VCN PG PGN PX PXN PY PYN GS GM |
| sith_core | ip/sith_core.spice; drawn by tools/draw_sith_core.py | VDD VSS X Y VCNA VCNB GA GAN XA XAN YA YAN GB GBN XB XBN YB YBN GMA GMB |
| sith_dac | ip/sith_dac.spice (generated by tools/gen_sith_dac.py) | VDD VSS Y D5 D4 D3 D2 D1 D0 VBP VBD |
| sith_cmp | ip/sith_cmp.spice | VDD VSS Y IOUT TRIM WIN CRST CLK CMP VBN VBP VBD VCN SUM AMP |
| sith_clk | ip/sith_clk.spice (generated by tools/gen_sith_clk.py) | VDD VSS CLK PH WIN GA GAN XA XAN YA YAN GB GBN XB XBN YB YBN |
| sith_top | ip/sith_top.spice | VDD VSS CLK IREF IIN IOUT PH CMP READY TRIM CRST D5 D4 D3 D2 D1 D0 |
| sith_trim | rtl/sith_trim.sv; flow/sith_trim/ for the OpenROAD flow | clk rst_n cmp ph bias_ready, code[5:0] trim crst done rail |
| sith_model | model/sith_model.sv, the real-number model of the channel | clk trim crst code[5:0] iin (real), ph cmp iout (real) |

Each cell's memory gate is drawn whole inside sith_core, from the gate switch and dummies through a strap to the memory fingers, and GMA and GMB are probe ports on it. The loop benches break each loop at the strap in a copy of the extracted netlist that sith/loop.py makes, with the switch and dummy terminals moved to a port of their own. The comparator's integrator input is split into SUM and AMP, which sith_top ties, and the comparator bench breaks its loop there. The wire loads of sith_core's nets come from its layout; sith_top carries estimated loads only for the nets outside the core.

The design differs from the plan in a few places, each for a reason recorded in doc/failures.md or doc/design_review.rst:

- The fixed DAC source is 32 LSB, and the comparator compares the held current with IREF plus half an LSB, so the search rounds.
- Each cell has a cascode gate line of its own, with a 0.13 pF capacitor, and the reference diode and the comparator's copy of it are cascoded at a third line, VCN.
- The grounded gate's gate is at VSS. With a pfet threshold near 1 V, the input stage keeps 0.3 V or more across it at every corner without a replica bias.
- Both output steering paths are single nfets. The IOUT path is a cascode whose gate sits one vgs above a replica of the integrator's trip point at all times, so Y is at the same level in use and during the trim, and a switch between its source and Y steers it, so the gate never has to recharge when TRIM falls (doc/failures.md, sample held across TRIM's fall).
- The memory is w=400 l=1, so the gate stays at 0.64 V or below at ss, -20 C, 1.62 V and the gate switch keeps over 0.1 V of nfet overdrive (doc/switch_conductance.md).
- The holding cell keeps Y until shortly before the sampled cell joins X, so the output is undriven for 0.38 ns (ff) to 0.86 ns (ss) at each hand-over.
- Every register of sith_trim that counts clocks, the reset synchronizer and TRIM included, advances only where the cell phase PH differs from its value at the last clock edge, once per period, because ngspice can hand the cosimulated logic the same clock edge twice (doc/failures.md, logic clock edges delivered twice, and doubled clock edge at the reset release).
- The comparator's pmos pair that copies IREF plus half an LSB into the integrator's input is cascoded at VBP, so both drains sit at one level (doc/failures.md, trim code error, attempt 7).
- The comparator's latch sits behind a preamplifier, its window and reset switches carry dummies, and its integrator input and replicas are 16 um2, so its threshold in trim mode is within 0.010 uA of its dc threshold in the release run (doc/failures.md, comparator threshold in the trim and under mismatch).
- The comparator's latch inputs are small (w=1 l=0.15), each preamplifier output carries about 20 fF and a floor current of about 1.2 uA below its 122 kOhm load, and each side of the latch carries about 9 fF, so the latch's precharge lifts the preamplifier outputs by a few percent of the tail's rise, and no node of sith_cmp stays more than 0.009 V beyond a rail for 1 ns in any channel run of the release run. Its set-reset latch has no series nfets (doc/failures.md, preamplifier outputs lifted above VDD by the latch's precharge).
- The keep-alive copy of IREF in sith_cmp is steered to the supply during the trim, not cut off in its drain, so TRIM's edges no longer kick the IREF line (doc/failures.md, keep-alive copy switched off in its drain).
- sith_bias raises READY from a latch once the slope of VCN has stayed small for about 0.2 us with the reference present, because a comparison of copies taken from the bias lines cannot see where the lines are while they come up (doc/failures.md, READY ahead of the bias lines at power-up). sith_trim waits 2 more ticks beside its 8 settling clocks, so a trim from a settled channel takes 46 or 47 clocks in the release run. The count counts as run out only while the synchronized READY is still high (doc/failures.md, READY glitch that the hold-off missed). A reference that is missing or lost ends the trim with DONE and RAIL high (doc/failures.md, bias hold-off ahead of the settling count).

## Layout

doc/layout.md describes the drawn core: the two memory devices interleaved in 16 fingers each on one centroid with dummy fingers at the ends, the gate switches, dummies and memory gate wires of both cells drawn as mirror images, each memory gate strapped from its switch to its fingers, guard rings and ties, and every port labelled on metal. Each cell's memory gate poly reaches only its own gate bar, which brings the coupling between the two memory gates to 1.33 fF in the extraction. VSS shield lines keep X apart from Y and from the cell nodes, which brings the coupling from X to Y to 1.67 fF. The core is 53.45 by 86.92 um. In the release run's `signoff run signoff/sith_core.toml`, Magic and KLayout DRC report no errors on the shielded core and netgen LVS matches.

![sith_core](doc/sith_core_layout.png)

## Measurement

sith/measure.py reads the waveform table that each transient bench writes and prints the figures.

- The input is the bench's stimulus, read from a 0 V source in series with the ideal current source, ahead of its 5 MOhm and 1 pF, at the opening edge. The IIN pin current carries the source's draw at the pin voltage and the kickback of every edge, so it is only printed apart (pin_draw).
- The opening edge of a cell is the mid-level fall of its gate-switch phase. The held value of that sample is the mean of IOUT over 2 ns ending 1 ns before the cell's Y switch opens at the end of its hold, less I_ZS, the IREF pin current averaged over the last period of the hold. The held error is the held value less the input.
- held_error_rms is over the 50 samples of one 500 kHz period (100 at 50 MHz), taken after the trim's DONE has risen once and stayed high; a record without it is an error.
- valid_window is the time from the opening edge until IOUT stays within 0.25 uA of the end-of-hold value, the largest over the samples.
- The dcsweep bench steps the input from 0 to 100 uA in 21 levels of four clocks each, at code 32, and takes the samples opened in the last two periods of each level, with the stimulus at each opening edge; residual_peak is the largest distance from a straight-line fit, and gain its slope.
- The trim bench holds code 32 for six clocks with RSTN low (offset_pretrim), runs the search, and from DONE steps the code through final-2 to final+2 for four clocks each from a bench wrapper (bench/sith_trim_sweep.sv). Each code is judged on its last run of samples less the first; the best code is the one with the smallest offset, and code_error is its distance from the final code. shortest_bit is the shortest bit of the search in clocks, from CRST. exit_across is the sample opened at the edge where TRIM falls (and DONE rises), exit_first the one after it, and exit_worst the largest in magnitude of those and the later samples at the final code until the sweep moves the code (exit_samples, four), each less its own cell's error on the final code's last run. The trim bench records TRIM, and a record in which TRIM does not fall exactly once is an error.
- The dacsteps bench drives one sith_dac with its own sith_bias, Y held by a source at the level of a sith_cmp's integrator input in reset, and steps the code from 0 to 63 in one run, each code an operating point, so every code sees the same mismatch draw. step_max is the largest change of the output current between adjacent codes.
- The dacdrive bench drives each code pin of one sith_dac from the output cell that the flow places on code[5:0] (sky130_fd_sc_hd__clkdlybuf4s15_1, whose input an ideal source drives), and a second sith_dac, with the same bias and Y level as in dacsteps, from ideal sources through 2 kOhm as bench/drive.spice does. One transient steps the code from 0 to 63 and back, 50 ns a step, and each step is read 2 ns before its end. pin_off_rail_max is the largest distance of a pin from the rail that its bit asks for, in percent of the supply, and difference_max the largest difference of the two blocks' currents at any step. The two blocks are equal only with nominal models, so the bench has no mismatch samples.
- The channel bench also writes every node of sith_cmp (cmpstress.txt), and `measure.py cmpstress` reads it against the netlist that the run simulated (cells.spice in the run folder). For each MOS of sith_cmp it takes the magnitudes of the gate-source, gate-drain, gate-bulk and drain-source voltages, each as the highest level held for 1 ns without a break, on a 10 ps grid, so that the kicks of switching edges drop out. cmp_level is the largest over the devices and cmp_level_device that device's place among sith_cmp's MOS in netlist order; cmp_over_rail is how far any node of sith_cmp stays beyond a rail for 1 ns. The figures cover the trim and the 500 kHz sine from 0 to 100 uA after it; the inputs beyond the range in the clamp bench are not read this way.
- The cmpthreshold bench runs the channel at code 32 with TRIM and CRST from sources at sith_trim's bit timing and bisects the input over six bits of one transient, starting 0.16 uA from the expected threshold, each level set from the decision before it. It then holds the last level with TRIM low and takes the held value less the zero scale as the threshold in trim mode, against the dc threshold of a second sith_cmp found as the model's fit finds it. The model bench's fit runs this deck at each corner for the model's comparator, and the row cmp_dynamic_threshold reads that run (model.cmp_dynamic), so CI runs the deck once per corner; `make sim BENCH=cmpthreshold` runs it alone.
- The altstep bench holds code 32 with the logic in reset, runs the input at 0 and at 100 uA for six clocks each, then alternates it every clock, so each cell holds while the other tracks a full-scale step. shift_worst is the largest change of a held error against the same cell's settled error at the same input.
- The powerup bench ramps VDD and IREF from zero over 1 us with every node at 0 V (uic), with the clock and the logic levels following the supply, and releases RSTN at 1.5 us. It prints how often READY rises, read against half the supply as it stands, the clocks from READY until the bias lines settle within 0.25 mV (as iref_late), the search's margin over that settling, the code against the best code of the sweep after DONE (as trim), and the exit figures of the trim bench, taken the same way.
- The iref_late bench (outside CI) lets IREF through 1 us after the reset release, or never, and prints READY's timing, the clocks until the bias lines settle within 0.25 mV, the trim's end, code and RAIL, and the supply current at the end.
- The clamp bench steps the input from 50 uA to -20 uA and to 150 uA for four clocks each at code 32, and prints the error of the first three samples after each step against each cell's settled error before it.
- sith/model.py fits the real-number model from the block runs of the model bench and compares it with the transistor channel, whose samples it takes through the same functions of sith/measure.py. The model's own samples are the input at each clock edge and its output 2 ns before the next one. The agreement figures compare held errors over the same 500 kHz period after each side's own trim, the sample-by-sample difference over that period, and the held value at zero input and code 32 before the trim. SNDR and SFDR come from the 4096-point spectrum of the model's held output, with the signal in bin 83 and every other bin but DC counted as noise and distortion.

## Run time

CI runs the pytest tests, the run of signoff/sith.toml and the run of signoff/sith_core.toml. The release run (.ci/run from a fresh clone with an empty HOME and ../shared beside it, on this 8-core machine, signoff's default parallelism, one thread per ngspice run; two ngspice runs of another folder were still running in its first few minutes) took 38 min 59 s of wall time and 263.4 CPU-minutes (15528 s user, 275 s system). That is over the budget of 3 CPU-hours. A later CI run of this release (at 04c693d, after documents, plots and a change to the measurement's speed only) gave the same figures and took 40 min 57 s and 256.0 CPU-minutes (15120 s user, 239 s system). The release before this one, with the earlier sith_cmp, took 281.7 and 264.7 CPU-minutes in its two CI runs on this machine on the same day, and the one before that 168.6 and 177.5 CPU-minutes on the machine of an earlier session. In the session of those two runs the decks of that older release were measured here again: its dacsteps deck (tt, sample 1) took 8.9 and 9.1 CPU-seconds where its own ledger gives 5 s, and its channel deck at tt 158 and 204 s where its ledger gives 144 s, with the same Newton iterations (139135 against 139292), so the rise is this machine's speed, not the circuits. On a 2-core machine of this speed CI would need about 132 minutes of wall time, over the 120 that CI may take; CI was not run on a 2-core machine.

The ledger gives each bench's CPU time in the release run, from /usr/bin/time around every ngspice run, grouped by its run folder (tools/ledger.py typed the table from that log; the Rows column is added by hand). Magic, netgen, KLayout, the flow's OpenROAD steps, Yosys, pytest, the Python measurements and signoff's own work are in the row "everything but ngspice", which is the CI's total less the ngspice runs. The locked set's ngspice runs (channel, trim, model, dcsweep, dacsteps, loop, comparator) took about 218 CPU-minutes, and the project's rows and faults about 32; the channel bench's measurement of sith_cmp's device voltages is in the last row. The model bench's fit runs the cmpthreshold deck at each corner, and the project row cmp_dynamic_threshold reads that run, so CI does not run the deck a second time as its own bench. The transient benches run with `.options klu`, which ran the channel bench 6 % faster at tt with the same figures (one run each, before and after, in an earlier release), and every deck that includes bench/drive.spice with 1 TOhm from each node to ground (`.options rshunt=1e12`): without it, klu took 2.7 times the Newton iterations at ff on the shielded core (doc/failures.md, solver iterations on the shielded core).

| Bench | Runs | CPU per run (s) | CPU (min) | Rows |
|---|---|---|---|---|
| channel | 24 | 236 | 94.2 | locked, and cmp_device_voltage and cmp_device_voltage_ff |
| trim | 25 | 162 | 67.6 | locked, and trim_after_done |
| model (block decks with the cmpthreshold deck, channel and model runs) | 30 | 76 | 38.1 | locked, and cmp_dynamic_threshold and three other project rows |
| dcsweep | 5 | 168 | 14.0 | locked |
| powerup | 2 | 253 | 8.4 | project |
| modelfit, and the injection fault | 10 | 42 | 7.1 | project |
| clamp | 5 | 67 | 5.6 | project |
| clk, and the clock fault | 10 | 29 | 4.9 | project |
| altstep | 5 | 53 | 4.4 | project |
| dacsteps | 25 | 8 | 3.2 | locked |
| dacdrive | 5 | 13 | 1.1 | project |
| coreloop (signoff/sith_core.toml) | 5 | 5 | 0.4 | project |
| loop | 5 | 4 | 0.4 | locked |
| pytest's cosimulation runs | 1 | 10 | 0.2 | tests |
| comparator | 5 | 1 | 0.1 | locked |
| everything but ngspice (logic, flow, extraction, LVS, DRC, pytest, measurements) | | | 13.7 | locked and project |
| total | | | 263.4 | |

## Python

The measurement, the model fit and their tests use Python 3.11 with NumPy and pytest, installed from PyPI by .ci/run. The plots of `make plots` also need Matplotlib, which CI does not install because CI draws no plot.
