# sith switched-current track-and-hold

sith samples a 0 to 100 uA sense current at 25 MS/s and holds each sample for one clock period for a next-stage converter. It is built for SKY130 with nfet_01v8 and pfet_01v8 and works from 1.62 to 1.98 V and -20 to 100 C. Two cascoded NMOS memory cells work in ping-pong behind a PMOS grounded-gate input stage. Each memory gate is sampled through a complementary switch, and each device of that switch has a half-size dummy on the memory gate, driven in antiphase. A 6-bit trim DAC on the output bus is set at start-up by a successive-approximation search, sith_trim, that reads a windowed integrating current comparator.

Every figure in this document names its source: the extracted layout (sith_core from its drawn layout with the capacitance that Magic extracts, the other blocks from their schematics), the schematic, or the real-number model. Unless a line names another run, figures come from the release run, `signoff run signoff/sith.toml` on this release, as CI runs it.

## Design

```
            VDD
             |
      [10 uA pedestal]                     +-- sith_dac (6 bit, IREF/64, fixed 32 LSB) --+
             |                             |                                             |
 IIN >--+----+--[pfet, gate at VSS]-- X --[cell A]-- Y ---+--[steer]--> IOUT
        |          sith_ggi           \--[cell B]--/      |
     [clamp]                            sith_core         +--[steer]--> sith_cmp --> CMP
                                                                        (IREF + LSB/2)
 IREF >-- sith_bias (every bias current is a copy of IREF, and READY)
 CLK  >-- sith_clk (divide by 2, non-overlap, drivers) --> 12 phases, WIN, PH
 CMP, PH, READY, RSTN --> sith_trim --> D[5:0], TRIM, CRST, DONE, RAIL
```

The input stage passes the input current, with a 10 uA pedestal copied from IREF, into the input bus X. The tracking cell closes its loop by connecting its memory gate to the top of its own cascode, so its memory carries I_ZS + i_in, where I_ZS is the current delivered into IREF (10 uA nominal). When the gate switch opens the cell holds that current, moves to the output bus Y and sinks it from the load, so IOUT sinks 10 to 110 uA. No mirror in the signal path carries a negative current.

| Block | Function |
|---|---|
| sith_ggi | PMOS grounded-gate input stage with its pedestal, and a clamp that conducts only below the input range |
| sith_core | Cells A and B: memory nfet (w=400 l=1) and cascode, complementary gate switch (4/0.15) with half-size antiphase dummies, X and Y bus switches, the memory gate strapped inside the block. Drawn by tools/draw_sith_core.py |
| sith_bias | Copies IREF into every bias, with a cascode gate line of its own for each cell, and raises READY once the lines have settled |
| sith_dac | Fixed source of 32 LSB into Y and six binary sinks of repeated unit devices, IREF/64 each |
| sith_cmp | Output steering, a windowed integrator against IREF plus half an LSB, a preamplifier and a clocked latch |
| sith_clk | Divide-by-two, non-overlap network and drivers for the twelve switch phases, WIN and PH |
| sith_trim | Start-up successive-approximation search (SystemVerilog, rtl/sith_trim.sv) |

The distinguishing part is the gate switch. Its nfet does the sampling, because the memory gate sits at 0.40 to 0.64 V over the corners. As the switch opens, 52 to 57 % of the charge that it releases reaches the memory gate, and the dummies take back 50 % of it, so 2 to 6 % is left (chargesplit bench, extracted layout, tt and ff, 0 and 100 uA, `signoff sim signoff/sith_core.toml chargesplit` on the release before this one, before the core's shields, outside CI). The pfet hardly conducts at the gate's level and changes little on its own; it stays because the technique is specified with it.

## Pins

| Pin | Direction | Function | Bench drive or load |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | corner supply |
| CLK | in | sample clock, 25 MHz (50 MHz in the stretch mode) | pulse 0 to VDD, 200 ps edges, through 1 kOhm |
| IREF | in | zero-scale reference, 10 uA sunk | current source with 10 MOhm and 0.5 pF |
| IIN | in | input, 0 to 100 uA sunk; the pin sits 0.7 to 1.4 V over corners | current source with 5 MOhm and 1 pF |
| IOUT | out | I_ZS + i_in sunk, one sample per clock period | VDD/2 through 1 kOhm, 0.5 pF to ground |
| RSTN | in | active low, restarts the trim (sith_trim) | logic level |
| DONE | out | trim finished (sith_trim) | logic |
| RAIL | out | the trim ended on code 0 or 63 (sith_trim) | logic |

Between the analog blocks and sith_trim the channel exposes PH (cell phase), CMP (comparator decision), READY (the bias is up), TRIM (steers Y into the comparator), CRST (integrator reset) and D5 to D0 (DAC code). Each logic input enters its block through that block's own inverters. Each of D5 to D0 loads only the gates of one minimum inverter (nfet w=0.5, pfet w=1, l=0.15), so the output cell that the flow places on code[5:0], sky130_fd_sc_hd__clkdlybuf4s15_1, takes each pin to its rail at every corner (dacdrive bench, release run).

## Operation

### Sampling

sith_clk divides CLK by two. At each rising CLK edge the cell that was tracking opens its gate switch first; this falling nfet gate edge is the opening edge, and the sample is the input at that instant. After a non-overlap gap the two cells exchange buses, X make-before-break, and after a second gap the other cell closes its gate switch and starts tracking. Each cell tracks for one period and holds for the next.

| Figure | Min | Max | Source |
|---|---|---|---|
| Non-overlap, opening edge to the other cell joining X | 0.56 ns (ff) | 1.10 ns (ss) | clk bench, schematic |
| Non-overlap, sampled cell joining Y to the other cell closing its gate switch | 0.62 ns (ff) | 1.14 ns (ss) | clk bench, schematic |
| Skew of a switch's nmos and pmos gates | | 14 ps (fs) | clk bench, schematic |
| WIN falling ahead of the opening edge | 0.28 ns (ff) | | clk bench, schematic |
| Valid window, opening edge to IOUT within 0.25 uA of its held value | 7.1 ns (ff) | 8.5 ns (ss), 8.5 ns with mismatch | channel bench, extracted layout |

IOUT carries a sample from the valid window after the opening edge until the next rising CLK edge. The converter should take the held value late in the period; the figures here are measured as the mean of IOUT over 2 ns ending 1 ns before the holding cell leaves Y.

### Trim

RSTN low sets the code to 32. After RSTN rises, sith_trim raises TRIM two clocks later, which steers Y into sith_cmp. The search starts when the comparator has had 8 clocks to settle and READY, through a two-stage synchronizer, has been high for 2 clocks and still is, which with the reference present from the start is 10 or 11 clocks after the release. Each of the six bits then takes 6 clocks: CRST resets the integrator in the first, the difference between the held current and IREF plus half an LSB is integrated while WIN is high (the late half of each hold) in four windows, two holds of each cell, and the latch decides at the sixth rising edge. The search ends 46 or 47 clocks after the release, lowers TRIM and raises DONE. RAIL rises with DONE when the code is 0 or 63, or when the bias was missing or lost (special cases).

The input must be at zero during the trim, and IOUT carries no signal while TRIM is high. The DAC's step is 0.10 (ss) to 0.14 uA (ff) rather than the nominal IREF/64, and an offset before trim (at code 32) of -3.1 to +3.2 uA at ss, -3.7 to +3.8 uA at tt and -4.5 to +4.6 uA at ff can be trimmed (the model's fit of sith_dac, below).

In the release run the trim took 46 or 47 clocks in all 25 runs (five corners, five mismatch samples each), every bit lasted six clocks, and the mean offset of both cells after trim was -0.153 to +0.034 uA, from -2.26 to +0.22 uA before it. The final code was the best code in 14 of the 25 runs and one code from it in 11, within the specification's limit of one code. The comparator's threshold in trim mode is within 0.010 uA of its dc threshold at every corner (cmpthreshold bench), so the remaining code errors come from mismatch in the comparator's reference path and the DAC.

The trim takes out the offset at the supply and temperature at which it runs. After the supply or the temperature has moved, pulse RSTN with the input at zero to trim again.

IOUT is valid from the valid window after the rising CLK edge at which DONE rises. TRIM falls at that edge, and the sample opened there is the first one that IOUT carries: sith_cmp hands Y back to the output before it lets go of it, so this sample and every later one at the final code are within 0.05 uA of their cell's settled value (project row trim_after_done). In the release run the sample opened at DONE's edge was +0.003 to +0.010 uA from its settled value and the worst of it and the next three -0.014 to +0.008 uA, over the 25 runs. The samples opened before that edge are never on IOUT.

### Power-up

sith_bias raises READY once the reference is present and its lines have stopped moving, and holds it until the reference goes. The reference counts as present when a quarter-unit copy of VBP's current exceeds an eighth-unit copy of IREF's and a leak, which happens at a few uA of IREF. Settling is judged on VCN, which carries the reference diode's error about eight times over and VBP's about twice. Its slope reaches a diode node as a current through a 0.5 pF capacitor, against a standing 0.1 uA, so neither the lines' levels nor their mismatch enters the decision. Once the slope has stayed below about 0.1 V/us in both directions for about 0.2 us, a latch sets READY. The latch ignores the small kicks that the clock and the search give the lines, and it is cleared when the reference is lost. A capacitor to VDD keeps it clear while the supply ramps.

The powerup bench starts from an unpowered channel. VDD and IREF ramp from zero over 1 us with every node at 0 V, the clock and the logic levels follow the supply, and RSTN rises at 1.5 us, as a power-on reset would release it. The lines count as settled once every two-clock mean stays within 0.25 mV of its value before the search, and the code is judged with the sweep after DONE that the trim bench uses.

| Corner | READY rises | READY (us) | Lines settled, from READY (clocks) | CRST falls, from READY (clocks) | Search margin (clocks) | DONE, from release (clocks) | Code | Code error |
|---|---|---|---|---|---|---|---|---|
| ss | 1 | 2.83 | -3.8 | 6.2 | 10 | 74.5 | 50 | 0 |
| tt | 1 | 2.83 | -1.7 | 6.3 | 8 | 74.5 | 41 | 0 |
| ff | 1 | 2.59 | 0.4 | 6.4 | 6 | 68.5 | 33 | 0 |

The ss and ff figures come from the release run, the tt figures from `signoff sim signoff/sith.toml powerup --corner tt` on this release (extracted layout). The comparator's latches start undefined at zero supply. In the release run's powerup waveforms at ss, CMP sits at a rail at every falling clock edge after 0.58 us (VDD near 0.95 V), long before the release, and at all 35 falling edges of the search, where sith_trim reads it. In the same waveforms the clocked latch has decided (lat_a and lat_b 90 % of the supply apart) within 0.78 ns of each of the 35 rising edges of the search.

After the power-up the sample opened at DONE's edge and the three after it are within 0.012 uA of their settled values at the final code (project row powerup_trim_exit, release run, ss and ff).

A reference that rises much more slowly than the lines settle is judged only by READY's slope threshold of about 0.1 V/us on VCN. With IREF rising over 10 us at ss (`signoff sim signoff/sith.toml powerup --corner ss --samples 0 --at iref_rise=10e-6` on this release, extracted layout, outside CI), READY rose once, at 5.75 us, with IREF still near 5.7 uA, the search started 5.3 clocks after it and 2 clocks after the lines had last moved by 0.25 mV, and the trim ended at 7.36 us, before the reference was up, on code 51, two codes from the best code found by the sweep after DONE, and the bias lines moved by up to 47 mV between the search's start and DONE. The samples after TRIM fell were 0.16 uA from their settled values, since the reference was still rising under them. A system whose reference can rise that slowly must hold RSTN low until the reference is up, or pulse RSTN once it is, with the input at zero.

## Electrical characteristics

Release run on this release (`.ci/run` from a fresh clone, running `signoff run signoff/sith.toml`). Min and max are over the five corners (tt 1.8 V 27 C, ss 1.62 V -20 C, ff 1.98 V 100 C, sf and fs 1.8 V 27 C) and, where the conditions say so, over the mismatch samples; typ is tt with nominal models. The table is typed out by tools/characteristics.py from the run folders.

| Parameter | Conditions | Min | Typ | Max | Unit | From |
|---|---|---|---|---|---|---|
| Held error, rms | 25 MHz, 500 kHz sine of 50 uA on 50 uA, after trim | 0.492 | 0.554 | 0.595 | uA | extracted layout |
| Held error, rms, mismatch | as above, 8 samples at tt, 3 each at ss and ff | 0.499 | - | 0.632 | uA | extracted layout |
| Held error, rms, 50 MHz | 50 MHz clock, 500 kHz sine | 0.561 | - | 0.678 | uA | extracted layout |
| Held error, peak | 25 MHz, 500 kHz sine | 0.642 | 0.742 | 0.806 | uA | extracted layout |
| Valid output window | opening edge to within 0.25 uA of the held value | 7.09 | 7.49 | 8.45 | ns | extracted layout |
| Valid output window, mismatch | as above, with mismatch | 7.08 | - | 8.46 | ns | extracted layout |
| Supply power | sampling the sine | 0.224 | 0.262 | 0.318 | mW | extracted layout |
| DC residual, peak | 0 to 100 uA, best-fit gain and offset, code 32 | 0.0743 | 0.0754 | 0.0893 | uA | extracted layout |
| Gain | 0 to 100 uA, code 32 | 0.993 | 0.994 | 0.994 |  | extracted layout |
| Offset after trim | zero input, mean of both cells, 5 samples per corner | -0.153 | - | 0.0341 | uA | extracted layout |
| Offset before trim | zero input, code 32 | -2.26 | - | 0.221 | uA | extracted layout |
| Trim time | reset release to DONE | 46 | - | 47 | clocks | extracted layout |
| Trim code error | final code against the best code | 0 | - | 1 | LSB | extracted layout |
| Sample held across TRIM's fall | opening edge at DONE's rise, held error less its cell's settled error at the final code | 0.0027 | - | 0.0103 | uA | extracted layout |
| Samples after TRIM falls, worst | that sample and the next three at the final code, as above | -0.0139 | - | 0.00835 | uA | extracted layout |
| Search margin after power-up | supply and IREF ramped from zero over 1 us, bias lines within 0.25 mV to the first CRST fall, ss and ff | 6 | - | 10 | clocks | extracted layout |
| Samples after TRIM falls, after power-up | as for the trim, ss and ff | -0.0119 | - | 0.00417 | uA | extracted layout |
| Comparator threshold, windows against dc | trim mode with the channel's clock, code 32 | -0.00604 | -0.0025 | 0.00943 | uA | extracted layout |
| DAC step, largest | any of the 63 transitions, 5 samples per corner | 0.106 | - | 0.17 | uA | schematic |
| DAC range, driven by the logic's output cells | code 0 to 63, each pin driven by sky130_fd_sc_hd__clkdlybuf4s15_1 | 6.31 | 7.48 | 9 | uA | schematic |
| DAC code pin, distance from its rail | as above, code 0 to 63 and back, of the supply | 4.44e-07 | 4.44e-07 | 2.2e-05 | % | schematic |
| DAC current, output cells against ideal drive | largest difference at any step of that sweep | 1e-09 | 2e-09 | 1e-07 | uA | schematic |
| Held sample while the other cell moves full scale | input alternating 0 and 100 uA, code 32, against settled | 0.0934 | 0.173 | 0.324 | uA | extracted layout |
| Loop phase margin, cell A | 0, 50 and 100 uA | 47.6 | - | 66.8 | deg | extracted layout |
| Loop unity-gain frequency, cell A | 0, 50 and 100 uA | 15.3 | - | 138 | MHz | extracted layout |
| Comparator phase margin | transimpedance stage, reset open | 105 | 105 | 107 | deg | schematic |
| Comparator device voltage | largest terminal-to-terminal voltage of any sith_cmp MOS held for 1 ns, through the trim and the sine after it | 1.62 | 1.8 | 1.98 | V | schematic comparator, extracted core |
| Comparator node beyond a rail | as above, any node of sith_cmp beyond VDD or VSS, held for 1 ns | 0.000385 | 0.00194 | 0.00566 | V | schematic comparator, extracted core |
| Recovery from -20 uA | third sample after the input returns to 50 uA | -0.00106 | -0.000703 | 0.0128 | uA | extracted layout |
| Recovery from 150 uA | first sample after the input returns to 50 uA | -0.0204 | -0.0122 | -0.00807 | uA | extracted layout |
| Non-overlap at the opening edge | shortest swap | 0.565 | 0.73 | 1.09 | ns | schematic |
| Non-overlap at the closing edge | shortest swap | 0.624 | 0.781 | 1.14 | ns | schematic |
| Model held error, rms | 4096-sample coherent record, after the model's own trim | 0.528 | 0.542 | 0.64 | uA | model |
| Model against transistors | difference of the rms held errors over one 500 kHz period, each after its own trim | 0.015 | 0.015 | 0.0536 | uA | model, extracted layout |
| Model against transistors, per sample | rms of the sample-by-sample difference of the held errors over that period | 0.0305 | 0.0305 | 0.139 | uA | model, extracted layout |
| Model against transistors, before trim | held value at zero input and code 32 | 0.000196 | 0.00577 | 0.02 | uA | model, extracted layout |
| Model SNDR | 4096-point spectrum, 83 cycles | 46.5 | 46.5 | 48.6 | dB | model |
| Model SFDR | 4096-point spectrum, 83 cycles | 48 | 48 | 50.1 | dB | model |
| Model injected step at 100 uA, cell A | from the fit at each corner | -0.414 | -0.389 | -0.342 | uA | model |
| Residual injection | rms over the 500 kHz sine of the injected step less its mean, the larger cell (tt only) | 0.176 | 0.176 | 0.176 | uA | model |

A figure of a row with several levels or samples has no single typical value (-). The specification's limits are in signoff/sith.limits.toml. Every row of the specification is met. The stretch row of 0.5 uA rms at tt is missed (0.554 uA).

## What the technique buys

`make ablation` (tools/ablation.py, doc/ablation.md) runs the trimmed channel at tt and ff on the schematic with parts of the gate switch removed. Its run on the release before this one (not rerun on this one) gave:

| Variant | Held error, tt (uA rms) | Held error, ff (uA rms) |
|---|---|---|
| full technique | 0.495 | 0.649 |
| nfet with its dummy, pfets held off | 0.493 | 0.658 |
| complementary switch without dummies | 1.616 | 1.786 |
| plain nfet | 1.856 | 2.162 |

The dummies buy a factor of 3.3 at tt and 2.8 at ff; without them most of the error is an offset that grows with the input, which the zero-input trim cannot remove. The pfet half changes the held error by -0.002 uA rms at tt and +0.009 uA rms at ff. The schematic has none of the drawn core's wiring capacitance, so these figures differ from the release run's on the extracted core.

## Noise

The figures in this section are an estimate from ngspice's .noise analysis. ngspice has no periodic noise analysis and its devices are silent in transient, so no channel bench carries noise. The noise bench (bench/noise.spice, `make noise`, extracted core) holds cell A in its tracking state with the input stage and the bench's sources, integrates the noise on the memory gate from 1 kHz to 10 GHz, which the opening switch samples (the kT/C noise, shaped by the loop), and refers it to the held current through the memory's gm. doc/noise.md holds the full table and each group's share.

| Input (uA) | Held noise, all sources (uA rms) | Of it, input stage (uA rms) |
|---|---|---|
| 0 | 0.020 to 0.021 | 0.013 to 0.014 |
| 50 | 0.090 to 0.095 | 0.039 to 0.041 |
| 100 | 0.151 to 0.160 | 0.058 to 0.063 |

The ranges are over the five corners (`make noise` on the release before this one, extracted layout before the core's shields; not rerun on this one). The largest estimate, 0.160 uA rms at fs and 100 uA, is about a ninth of the held-error limit of 1.5 uA rms. The poly resistors of sith_bias make noise in .noise (4.1 to 10.0 uV of the gate noise at every corner and level). The estimate leaves out the charge that the gate switch injects as it opens and the holding cell's own noise during the hold.

## Model

model/sith_model.sv is a real-number SystemVerilog model of the channel. It runs with rtl/sith_trim.sv in Icarus and trims itself. Currents are in uA and times in ns.

| Part | Equation or behaviour |
|---|---|
| Tracking | the tracking cell follows d(track)/dt = (i_in - track) / tau, with tau = ctrack / gm(I_ZS + track) + tdelay |
| Memory | Vg = vt + 2 n phit ln(exp(sqrt(I / Is)) - 1), gm = sqrt(I Is) (1 - exp(-sqrt(I / Is))) / (n phit), with I = I_ZS + i_in |
| Injection | Q = q0 + q1 (Vg - vref) on the memory gate, dV = Q / C, dI = gm dV |
| Held value | (1 + gain) track + offset + dI, at the opening edge, per cell |
| Output | held value of the holding cell plus the DAC's net sink at the code |
| DAC | net sink at code 0 plus the step of each set bit |
| Comparator | integrates the output less (half of bit 0 plus its dc offset and the windows' offset) while CLK is low in trim, resets on CRST, latches at the rising edge |

The model bench (`signoff run`, bench model, a command in sith/model.py) fits these parameters at each corner from four block runs of the extracted core and its neighbours, made through signoff's header and netlist:

- bench/model_core.spice: the channel at code 32 with the reset held, five DC levels from 0 to 100 uA and a falling ramp at the sine's peak slope (157 uA/us). The tracked and held memory gate voltages and the held currents give the memory law, dV, the gain and offset, and ctrack and tdelay from the ramp's lag against 1 / gm.
- bench/model_gate.spice: the gate capacitance of each cell while it holds, from its AC impedance at 1 MHz with the gate set at its 50 uA level.
- bench/model_dac.spice: the DAC's sink into Y at code 0 and at each bit alone.
- bench/model_cmp.spice: the comparator's threshold, the held current at which its integrator's reset switch carries nothing, less the zero scale.
- bench/cmp_threshold.spice: what the integration windows add to that threshold in trim mode (the cmpthreshold bench, below).

Fitted parameters at each corner (`make model-records` on the release before this one, whose comparator, bias and core layout differ; not rerun on this release, whose CI run fits the model afresh at each corner):

| Corner | n | vt (V) | gm at 60 uA (uS) | C (fF) | Q at vref (fC) | dQ/dVg (fC/V) | ctrack (fF) | tdelay (ns) | Gain (%) | Offset (uA) | LSB (uA) | Comparator offset (uA) | Windows (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.55 / 1.55 | 0.657 / 0.657 | 1316 / 1316 | 2286 / 2286 | -0.07 / -0.06 | -10.2 / -11.4 | 2598 / 2378 | 0.60 / 0.78 | -0.15 / -0.13 | -0.194 / -0.201 | 0.1192 | -0.005 | +0.001 |
| ss | 1.59 / 1.58 | 0.677 / 0.675 | 1476 / 1480 | 2325 / 2324 | -0.06 / -0.08 | -10.5 / -7.6 | 2305 / 2317 | 0.77 / 0.71 | -0.28 / -0.41 | -0.380 / -0.307 | 0.1003 | -0.013 | +0.013 |
| ff | 1.44 / 1.40 | 0.581 / 0.560 | 1105 / 1105 | 2255 / 2254 | -0.16 / -0.18 | -9.2 / -6.4 | 2088 / 2018 | 0.97 / 0.97 | -0.35 / -0.53 | 0.329 / 0.437 | 0.1437 | +0.007 | -0.001 |
| sf | 1.50 / 1.53 | 0.605 / 0.619 | 1315 / 1315 | 2280 / 2279 | -0.19 / -0.17 | -6.0 / -8.8 | 2229 / 2257 | 0.79 / 0.81 | -0.44 / -0.29 | -0.080 / -0.169 | 0.1347 | -0.006 | +0.002 |
| fs | 1.53 / 1.53 | 0.675 / 0.675 | 1315 / 1315 | 2293 / 2293 | -0.01 / -0.01 | -11.6 / -10.3 | 2363 / 2580 | 0.80 / 0.61 | -0.14 / -0.16 | -0.128 / -0.118 | 0.1047 | -0.004 | +0.003 |

Each pair is cell A / cell B. The offset is each cell's held value at zero input less its injected step, without the DAC. tdelay is the fixed part of the tracking lag, and Windows is what the integration windows add to the comparator's dc offset (cmpthreshold run). The DAC's net sink runs from -4.99 to -4.68 uA at code 0 and from 1.64 to 4.06 uA at code 63 over the corners.

The bench then runs the model with its own trim over the channel bench's 500 kHz period and over a 4096-sample coherent record, and runs the transistor channel (bench/channel.spice, extracted core) over the same period after its own trim. Both read the input as the stimulus at the opening edge.

| Corner | Model held error, period (uA rms) | Transistors (uA rms) | Agreement (uA) | Per sample (uA rms) | Model code | Transistor code | Before trim, model / transistors (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.539 | 0.554 | 0.015 | 0.031 | 41 | 41 | -1.115 / -1.121 |
| ss | 0.596 | 0.558 | 0.038 | 0.086 | 49 | 50 | -1.740 / -1.741 |
| ff | 0.637 | 0.595 | 0.042 | 0.139 | 32 | 33 | +0.035 / +0.055 |
| sf | 0.625 | 0.571 | 0.054 | 0.119 | 36 | 37 | -0.578 / -0.568 |
| fs | 0.524 | 0.492 | 0.033 | 0.092 | 46 | 47 | -1.509 / -1.517 |

The locked row holds the difference of the two rms values to 0.3 uA. Because opposite errors can cancel inside an rms, two project rows also hold the sample-by-sample difference over the period and the held value before the trim to 0.3 uA each. The figures come from the release run. At ss, ff, sf and fs the model's trim ends one code below the transistors', 0.10 to 0.14 uA at the LSB there, which is most of the per-sample difference. The model has no mismatch and no noise. Its comparator carries the dc threshold of the model_cmp run and what the windows add to it from the cmpthreshold deck, which the fit runs at each corner; the row cmp_dynamic_threshold reads that run.

Records too long for CI are run on the model by `make model-records` and kept in doc/model_records.md: a static sweep of 1001 levels, the 4096-point spectrum at 25 and 50 MHz, and 1000 trims at each corner. The records below and in doc/model_records.md come from the release before this one and were not rerun on this release.

| Record (model) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Static residual peak after best-fit gain and offset, 1001 levels (uA) | 0.095 | 0.100 | 0.108 | 0.095 | 0.097 |
| Gain error (%) | -0.63 | -0.77 | -0.88 | -0.82 | -0.59 |
| Held error, 4096 samples at 25 MHz (uA rms) | 0.530 | 0.568 | 0.624 | 0.613 | 0.514 |
| Held error, 4096 samples at 50 MHz (uA rms) | 0.903 | 0.838 | 0.990 | 0.916 | 0.889 |
| SNDR and SFDR at 25 MHz (dB) | 46.4, 47.9 | 48.3, 49.7 | 46.8, 48.4 | 47.5, 49.0 | 46.5, 48.0 |
| SNDR and SFDR at 50 MHz (dB) | 39.2, 41.1 | 41.4, 43.2 | 39.5, 41.3 | 40.4, 42.2 | 39.4, 41.2 |
| Trims one code off the best, of 1000 | 33 | 1 | 40 | 34 | 8 |
| Trims more than one code off | 0 | 0 | 0 | 0 | 0 |

The largest spur lies 47.9 dB below the signal at tt and 48.0 to 49.7 dB at the other corners. At 50 MHz the input is at 1.01 MHz, so the tracking lag costs more. The trims that end one code off number 1 to 40 of 1000; at ss the windows' offset (+0.013 uA) cancels the dc offset (-0.013 uA), and 1 of 1000 does. The 20 or 21 trims of 1000 at each corner that ended on code 0 or 63 and raised RAIL are counted apart.

## Trim logic

sith_trim (rtl/sith_trim.sv) is synthesisable SystemVerilog. Every register that counts clocks advances only where PH differs from its value at the last clock edge, because ngspice can hand the cosimulated logic one clock edge twice, 21 ps apart. The comparator's decision is registered at the falling clock edge, and an unknown or floating CMP reads as 0.

| Port | Direction | Function |
|---|---|---|
| clk | in | CLK, ahead of the channel's 1 kOhm |
| rst_n | in | RSTN, asynchronous, active low |
| cmp | in | comparator decision, 1 when the held current is above IREF plus half an LSB |
| ph | in | cell phase from sith_clk |
| bias_ready | in | READY from sith_bias; an unknown or floating value reads as 0 |
| code[5:0] | out | DAC code, 32 in reset |
| trim | out | steers Y into the comparator |
| crst | out | integrator reset, the first clock of each bit |
| done | out | the search has ended |
| rail | out | the search ended on code 0 or 63, or the bias was missing or lost |

The self-checking bench (bench/sith_trim_tb.sv, around the model with its default tt parameters) and the reset test (bench/sith_trim_reset.sv) run in Icarus as the logic bench (tools/logic_bench.sh). The bench checks the final code against the model's best code, the clocks to DONE against the exact count, TRIM, the code before the first decision, RAIL and unknown outputs in every case: cell offsets across the trim range in both signs, both sides of all 63 code boundaries, searches that rail at both ends, CMP at x or z over the whole search or single bits, a reset asserted in the settling time, in the search and after DONE, every clock edge repeated 21 ps later, cases at 50 MHz, and bias_ready late by 1 us, by 3 clocks and by 2 us at 50 MHz, lost in bits 5, 2 and 0 and in the settling, never high and high too late, high from 4 clocks and from 1 clock before the release and from 1 clock after it, low for one clock and for four clocks during the hold-off count, and late with a glitch of one clock (25 MHz) and of three clocks (50 MHz).

| Figure | Result | Source |
|---|---|---|
| logic.failures, failed checks of the self-checking bench | 0 | logic bench, release run |
| logic.reset_unknowns, output bits unknown after reset, 90 check points | 0 | logic bench, release run |
| flow.violations, routing DRC and antenna violations | 0 | flow bench, release run |
| Setup and hold slack, slow corner (ss, -40 C, 1.60 V Liberty), 5 % derate | 1.075 and 0.208 ns | flow bench, release run |
| Setup and hold slack, fast corner (ff, 100 C, 1.95 V Liberty), 5 % derate | 3.148 and 0.210 ns | flow bench, release run |
| Cell area | 2432 um2 of cells at 38 % utilization | flow bench, release run |

The flow (tools/flow_sith_trim.sh, the stock OpenROAD flow on sky130hd with flow/sith_trim/config.mk) times sith_trim at 50 MHz, the channel's fastest clock, with the slow and fast Liberty in one flow and each corner alone at the end on the routed design and its parasitics. The SDC (flow/sith_trim/constraint.sdc) lets CMP arrive up to 5 ns after the rising edge, because the latch decides there and the logic reads it at the falling edge, and PH 0.25 to 1 ns after it, as sith_clk drives it.

## Special cases

| Condition | Behaviour | Source |
|---|---|---|
| Input above 100 uA, up to 150 uA | The channel clips, and the first sample opened one period after the input returns to 50 uA is within 0.021 uA of its settled value (-0.008 to -0.020 uA over the corners). | clamp bench, extracted layout, release run |
| Input down to -20 uA | A clamp on IIN conducts below the input range. The third sample after the input returns to 50 uA is within 0.014 uA of its settled value; the first two are off by 0.04 to 0.17 uA and 0.04 to 0.10 uA. | clamp bench, extracted layout, release run |
| CLK stopped | The holding cell keeps its value. At ff, 100 C the held current moved by -0.003, -0.018 and -0.034 uA in 1 us at 0, 50 and 100 uA (0.018 uA is 0.04 % of 50 uA). | `make droop` on the previous release, extracted layout; not rerun on this one |
| First samples after DONE | The sample opened at the edge where DONE rises and TRIM falls is the first on IOUT, and it and the samples after it at the final code are within 0.015 uA of their settled values in 25 runs (-0.014 to +0.008 uA). In earlier releases the first was off by 4.5 (ff) to 12.7 uA (ss) and the second by about 0.8 uA (doc/failures.md, sample held across TRIM's fall). | trim bench, extracted layout, release run |
| RSTN pulsed during operation | The trim restarts from code 32 with TRIM high and DONE low. The input must be at zero until DONE; with current flowing every decision goes one way and the code rails with RAIL high. | logic bench, model |
| Near-threshold comparator decision | The latch resolves to a logic level, and sith_trim reads an unknown or floating CMP as 0. | logic bench |
| Best code at 0 or 63 | RAIL rises although the search did not run out of range, because RAIL only reports the end of the range. | logic bench |
| IREF arriving after RSTN rises | READY rises once, 1.93 us after the reference arrives (ss), when the bias lines have already been within 0.25 mV for 4.5 clocks, and the search starts 5.5 clocks after READY. With IREF 1 us late the trim ends 114 clocks after the release on code 50, the best code, with RAIL low, and the supply current afterwards is 138.1 uA. With the logic of an earlier release the same case ended on code 62 with +1.12 uA of offset and no flag. | iref_late bench, extracted layout, `signoff sim signoff/sith.toml iref_late --corner ss` on this release, outside CI |
| IREF rising over 10 us | READY rises while the reference is still rising, and the trim ends before it is up, two codes from the best code at ss (power-up, above). Hold RSTN low until the reference is up. | powerup bench with `--at iref_rise=10e-6`, extracted layout, ss, not a release run |
| IREF missing | Every bias is a copy of IREF, so all currents are zero. READY stays low, and 130 clocks after the release the trim ends with DONE and RAIL high on code 32, with 18.8 uA of supply current (ss). | iref_late bench with `--at iref_delay=20e-6`, extracted layout, ss, this release, outside CI |
| READY falls during the search | The search ends within three clocks with DONE and RAIL high and CRST high, and the code is left where it was. | logic bench |

## Plots

The plots are drawn by tools/plot_datasheet.py (`make plots`) from the release run's folders.

![held error](plot_held_error.png)

Held error of each sample over the 500 kHz period at the five corners (channel bench, extracted layout).

![DC residual](plot_dc_residual.png)

Residual of the DC sweep after a best-fit gain and offset (dcsweep bench, extracted layout).

![trim search](plot_trim.png)

The trim search at tt, mismatch sample 1: the code after each bit, and the held value before the trim and after DONE while the code is stepped around the final one (trim bench, extracted layout).

![loop gain](plot_loop.png)

Loop gain of both cells at 0, 50 and 100 uA, tt (loop bench, extracted layout).

![model spectrum](plot_model_spectrum.png)

The model's 4096-point held-output spectrum at tt after its own trim (model bench).

![sith_core layout](sith_core_layout.png)

The drawn core, 53.45 by 86.92 um, with the memory gate straps and the VSS shield lines around X (tools/draw_sith_core.py; doc/layout.md).
