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
 IREF >-- sith_bias (every bias current is a copy of IREF)
 CLK  >-- sith_clk (divide by 2, non-overlap, drivers) --> 12 phases, WIN, PH
 CMP, PH, RSTN --> sith_trim --> D[5:0], TRIM, CRST, DONE, RAIL
```

The input stage passes the input current, with a 10 uA pedestal copied from IREF, into the input bus X. The tracking cell closes its loop by connecting its memory gate to the top of its own cascode, so its memory carries I_ZS + i_in, where I_ZS is the current delivered into IREF (10 uA nominal). When the gate switch opens the cell holds that current, moves to the output bus Y and sinks it from the load, so IOUT sinks 10 to 110 uA. No mirror in the signal path carries a negative current.

| Block | Function |
|---|---|
| sith_ggi | PMOS grounded-gate input stage with its pedestal, and a clamp that conducts only below the input range |
| sith_core | Cells A and B: memory nfet (w=400 l=1) and cascode, complementary gate switch (8/0.15) with half-size antiphase dummies, X and Y bus switches. Drawn by tools/draw_sith_core.py |
| sith_bias | Copies IREF into every bias, with a cascode gate line of its own for each cell |
| sith_dac | Fixed source of 32 LSB into Y and six binary sinks of repeated unit devices, IREF/64 each |
| sith_cmp | Output steering, a windowed integrator against IREF plus half an LSB, a clocked latch |
| sith_clk | Divide-by-two, non-overlap network and drivers for the twelve switch phases, WIN and PH |
| sith_trim | Start-up successive-approximation search (SystemVerilog, rtl/sith_trim.sv) |

The distinguishing part is the gate switch. Its nfet does the sampling, because the memory gate sits at 0.40 to 0.64 V over the corners. The dummies take back the channel charge and clock feedthrough that each device leaves on the memory gate as it opens. The pfet hardly conducts at the gate's level and changes little on its own; it stays because the technique is specified with it.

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

Between the analog blocks and sith_trim the channel exposes PH (cell phase), CMP (comparator decision), TRIM (steers Y into the comparator), CRST (integrator reset) and D5 to D0 (DAC code). Each enters its block through that block's own inverters.

## Operation

### Sampling

sith_clk divides CLK by two. At each rising CLK edge the cell that was tracking opens its gate switch first; this falling nfet gate edge is the opening edge, and the sample is the input at that instant. After a non-overlap gap the two cells exchange buses, X make-before-break, and after a second gap the other cell closes its gate switch and starts tracking. Each cell tracks for one period and holds for the next.

@@SAMPLING@@

### Trim

RSTN low sets the code to 32. After RSTN rises, sith_trim raises TRIM two clocks later, which steers Y into sith_cmp, and waits 8 clocks for the comparator to settle. Each of the six bits then takes 6 clocks: CRST resets the integrator in the first, the difference between the held current and IREF plus half an LSB is integrated while WIN is high (the late half of each hold) over two holds of each cell, and the latch decides at the sixth rising edge. The search ends 46 or 47 clocks after the release, lowers TRIM and raises DONE. RAIL rises with DONE when the code is 0 or 63.

The input must be at zero during the trim, and IOUT carries no signal while TRIM is high. The DAC corrects the mean of both cells over about -2.7 to +4.8 uA, in steps of 0.10 to 0.14 uA over the corners (the model's fit of sith_dac, below).

@@TRIM@@

## Electrical characteristics

@@TABLE@@

## What the technique buys

@@ABLATION@@

## Noise

@@NOISE@@

## Model

@@MODEL@@

## Trim logic

@@LOGIC@@

## Special cases

@@SPECIAL@@

## Plots

@@PLOTS@@
