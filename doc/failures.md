# Design failures

Each entry is a failure met while the first cut was built, with its cause and fix.

## Cascode gate window with a plain diode

A single nfet diode (w=1, l=2) for VCN gave 0.97 V at ff, 100 C, above the 0.95 V top of the window, so the tracking cell lost about 0.8 uA at zero input. The window runs from about 0.9 to 1.2 V at ss, -20 C and from 0.7 to 0.95 V at ff, 100 C, and a diode's overdrive grows with temperature where the window falls. VCN is now a replica of the memory at its 110 uA current density plus 0.3 V across a high-resistance poly resistor, which gives 0.87 V at tt and stays inside the window at ss and ff (core DC runs at each corner).

## Output steering as a complementary switch

At ss, -20 C, 1.62 V a complementary switch has a dead band from about 0.8 to 1.0 V, because the nfet threshold with body effect and the pfet threshold add to more than the supply. The IOUT pin sits near 0.8 V, so the steering switch could not meet 1 kOhm at any size. The steering devices are now single nfets whose gate is at VDD when on. They carry the sunk current as cascodes, and Y settles below VDD - Vgs, which the memory cascode tolerates.

## Comparator input loop

The first comparator held its input with a regulated pmos mirror. The mirror gate (about 0.8 pF) put a pole below the regulation loop's crossover and the input node wandered between 0.4 and 1.3 V, and a pmos mirror fast enough for 50 MHz was too small to match within 0.15 uA. The comparator now sums currents at the integrator input. A static pmos copy of IREF plus half an LSB feeds the node, the held current leaves it, and only the difference reaches the integrator, so no mirror sits in the signal path and the reference devices can be large.

## Comparator reference low at ss

With the nfet copy of IREF at 0.38 V of drain voltage and the reference diode at 0.79 V, the copy ran 1.3 % low at ss and the comparator threshold sat 0.17 uA below the reference. The reference diode and the comparator's copy are now both cascoded at VCN, so both drains sit near 0.25 V. The remaining threshold error is -0.06 uA at ss and +0.03 uA at ff (comparator operating point at each corner).

## Loop gain bench copies coupled through the bias

The loop bench builds each loop twice, for voltage and current injection. With one bias block shared by the copies, the injected signal reached the other copy through VBP and VCN and the return ratio came out near -1 over a wide band. Each copy now has its own bias and input source.

## Input current at the opening edge

The IIN sense source carries the kickback of every switching edge, about 3 uA at the opening edge, so the input read at that instant was wrong by that much. sith/measure.py now takes the input as the mean over one clock period centred on the opening edge, and the zero scale as the mean over the last period of the hold. On the 500 kHz sine this is off by at most 0.03 uA.

## Trim sweep samples across a code change

The trim bench changes the code at a clock edge, which falls inside the last 2 ns of the sample then being held. Those samples mixed two codes and moved the per-code offsets by up to 0.3 uA. Samples whose end-of-hold window sees a code change are now dropped, and each code is judged on the samples after the first.
