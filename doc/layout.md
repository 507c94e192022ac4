# sith_core layout

sith_core holds both memory cells with their cascodes, gate switches, dummies and bus switches. It is drawn by tools/draw_sith_core.py with klayout.db into build/gds/sith_core.gds (`make gds`). The kit's KLayout PCell library is missing, so every transistor is drawn from its layers (diff, poly, licon, li, mcon, met1, via, met2, nwell, nsdm, psdm, tap, npc). Every device size is a constant at the top of the script, so a change of size is one edit and a rerun. `make layout-png` renders doc/sith_core_layout.png from the GDS.

![sith_core](sith_core_layout.png)

## Floorplan

The core is 53.45 um wide and 86.92 um tall (4646 um2). The shield lines described below add 1 um of width and 4.28 um of height, 7.2 % more area than the 4334 um2 (52.45 by 82.64 um) of the core without them. Cell A is drawn above the horizontal centre line and cell B below it, as its mirror image. From the centre outward, each half contains:

1. its half of the shared memory row (the row is common to both cells),
2. a p tap row across the memory, tied to the VSS ring on met2,
3. the cascode, 10 fingers of w = 5 um, with its gate bar (VCNA or VCNB) on the outer side,
4. a channel of met2 lines: cell node, a VSS shield, Y, a VSS shield, X, a 1 um gap and GS (the switch side of the memory gate),
5. the switch row, with the pfets left of the centre line in an n tap ring and the nfets right of it, the gate switch and its dummies innermost,
6. the six phase lines on met2 at the outer edge.

The GS line ends at a strap that joins it to the memory gate bar. The strap sits between the gate switch nfet and the X switch nfet, 1 um from each, and drops on met1 across the channel, clear of the cascode, and on met2 across the p tap row, whose met1 spans the memory row. It is about 14 um long, and B's is its mirror image. The memory gate is therefore one net from the switch to the memory fingers, and it is extracted and checked by LVS as such.

VDD runs on met1 along the left side and reaches both n wells. X and Y run on met1 along the right side and join the X and Y lines of both cells, Y on the inside and X on the outside, with a VSS shield line between them that is tied to the middle VSS line. X meets its side line on the outermost channel level and Y on a level nearer the memory, so neither side line crosses the other's channel line. A p tap ring tied to VSS surrounds the core, and the memory sources reach it on a met2 line through the middle of the row.

| Device | Schematic | Drawn |
|---|---|---|
| memory (xmem) | w=400 l=1 | 16 fingers of 25 um, interleaved with the other cell |
| cascode (xcas) | w=50 l=0.35 | 10 fingers of 5 um |
| gate switch (xgn, xgp) | w=4 l=0.15 | 2 fingers of 2 um each |
| dummies (xdn, xdp) | w=2 l=0.15 | 1 finger of 2 um each, source and drain both on GS |
| X bus switches (xxn, xxp) | w=20 l=0.15 | 4 fingers of 5 um each |
| Y bus switches (xyn, xyp) | w=10 l=0.15 | 2 fingers of 5 um each |

## Shielding of X

When one cell holds, its node follows Y through the closed Y switch, and the tracking cell's node follows X, so the X to Y, X to node and Y to node couplings all inject into X whatever moves on Y. The layout keeps them low in four ways:

- VSS shield lines, 0.32 um wide and 0.5 um from their neighbours, run between the cell node and Y and between Y and X in each channel. The first is tied to the ring on the left, and the second to the side shield line on the right.
- Under its own two switches X runs on the GS level, next to the switch row, and it drops by two levels on met2 risers to pass under the gate switches and the strap. Y does the same under its pfet, the leftmost device. The strips of X and of the Y pfet are then 1.55 um long and those of GS no longer than before, so they run only a short way beside the cell node strips, and no Y strip crosses X on the left.
- GS and the X line below it are 1 um apart, with nothing between them.
- The switches' contact columns are 0.23 um of met1 over 0.17 um of li, the least that encloses the contacts, in place of 0.32 and 0.33 um.

The X to node coupling that is left comes mostly from inside the X switches, between the source and drain columns of neighbouring fingers, where no shield fits. A one-off extraction of one X switch nfet with its columns alone (a test layout, not committed) gave 2.40 fF between them, against 2.76 fF with the former 0.32 um columns. Cutting it further would need wider source and drain regions, whose junction capacitance the loop pays for, or shorter met1 on one side, which leaves resistance in the li that the extraction does not see.

## Memory finger order

The memory row has 34 gates of l = 1 um and w = 25 um on one diffusion, with 0.3 um source and drain regions:

    D  AABBBBAA AABBBBAA AABBBBAA AABBBBAA  D

The centroids of A and B both fall on the centre of the row. Neighbouring fingers of different cells share a source region (VSS), and the two fingers of one cell inside a group share a drain region, so no drain of A touches a gate of B. The end dummies (D) have gate, source and drain on VSS, and LVS drops them as shorted dummies. The gates of A are contacted above the row and those of B below it, each onto a met1 bar that spans the whole row, so the two gate wires are mirror images. A gate's poly reaches only its own cell's bar, 0.5 um past the diffusion, and ends 0.15 um past the diffusion on the other side, so no bar runs over the other cell's poly. The drains of A and B are collected on met2 lines in their own halves of the row, and each reaches its cascode through one met2 strap on the centre line.

## Matching

Everything outside the memory row is drawn once and mirrored, so the gate switch, its two dummies, the GS line and the phase lines of B are the mirror images of those of A. The phase lines lie beyond the switch gates, on the far side from the GS line and the memory gate bar. They reach the switches only through the gate contact stubs, and no phase line crosses a GS or GM wire. The dummies sit between the gate switches and the centre line, next to the GS line.

The extraction (Magic, capacitance only, `signoff extract signoff/sith_core.toml sith_core` on this layout, the netlist that signoff/sith.toml simulates) gives these wiring capacitances, in fF. GM is the whole memory gate net, from the switch and dummies through the strap to the memory fingers. The column "before" is the same extraction of the layout without shields (commit b733c05).

| Net or pair | Cell A | Cell B | Before (A, B) |
|---|---|---|---|
| GM, total | 71.84 | 71.58 | 73.57, 73.31 |
| GM to own memory drain | 24.98 | 24.90 | 24.88, 24.80 |
| GM to the other cell's drain | 1.41 | 1.35 | 1.41, 1.35 |
| GM to G phase | 0.128 | 0.128 | 0.138, 0.138 |
| GM to GN phase | 0.108 | 0.108 | 0.120, 0.120 |
| GM to own cell node | 2.68 | 2.68 | 2.96, 2.96 |
| GM to X | 1.00 | 1.00 | 2.07, 2.07 |
| GM to Y | 0.108 | 0.106 | 0.366, 0.366 |
| cell node, total | 30.56 | 30.56 | 31.00, 31.00 |
| memory drain, total | 68.32 | 68.33 | 68.33, 68.34 |
| X to the cell node | 6.37 | 6.37 | 7.88, 7.88 |
| Y to the cell node | 4.07 | 4.07 | 6.14, 6.14 |

X couples to Y by 1.67 fF (9.51 fF before), and the totals on X and Y are 33.51 and 31.60 fF (39.78 and 32.67 fF before). What X and Y lose to each other now lands on the shields. The total on X fell because its line no longer runs under the Y pfet and its strips are short.

The two memory gates couple to each other by 1.33 fF (1.329 fF, 1.325 fF before; about 6e-4 of the gate capacitance), down from 2.62 fF when each gate bar crossed the 16 poly ends of the other cell. What is left comes through the neighbouring fingers of the interleaved row, which the common centroid needs. GM to X is now mostly the strap crossing the X line in the channel.

## Ports

Every port is labelled on metal in the top cell.

| Port | Layer | Where |
|---|---|---|
| VDD | met1 | left side line |
| VSS | met1 | outer p tap ring |
| X, Y | met1 | right side lines |
| VCNA, VCNB | met1 | cascode gate bars |
| GA, GAN, XA, XAN, YA, YAN | met2 | phase lines above cell A |
| GB, GBN, XB, XBN, YB, YBN | met2 | phase lines below cell B |
| GMA, GMB | met1 | memory gate bars |

GMA and GMB are probe ports. sith_top connects them to the nets gate_a and gate_b, which carry nothing else, so that benches can read each memory gate on the extracted core.

## Sign-off

signoff/sith_core.toml judges the drawn core. Its one row, core_loop_pm, is read from bench coreloop on the extracted core, with sith_bias and sith_ggi as schematics. Because the memory gate is drawn whole, the loop cannot be opened at a port. The bench is a command, sith/loop.py, that copies the netlist signoff hands over (the run folder's cells.spice) and moves the source and drain terminals of the gate switch and dummies on GMA and GMB to two new ports, GSA and GSB. bench/loop.spice then instantiates this copy of sith_core and injects at the break for a Middlebrook measurement. The loop bench of signoff/sith.toml runs the same command. The bench chargesplit (sith/charge_split.py with bench/charge_split.spice) copies the netlist the same way to read the charge through the switch and dummy terminals of cell A as its gate switch opens; no row uses it. In signoff/sith.toml, sith_core carries its layout key and `parasitics = "c"`, so every deck that includes ip/sith_core.spice simulates the extracted netlist. bench/switch.spice instantiates sith_cell directly and includes its schematic.

The planted fault tests/faults/layout_dummy_off_gate.patch routes the nfet dummy's source and drain to the cell node instead of GS. LVS catches it (GMA and GMB each lack two nfet source/drain terminals).

Results of `signoff run signoff/sith_core.toml -j 2` on this layout, all from the extracted layout:

| Check | Result |
|---|---|
| drc | 0 errors in Magic's full rules, 0 in the kit's KLayout deck |
| lvs | match, 20 devices and 20 ports |
| pex | 391.8 fF of wiring capacitance (383.8 fF without the shields) |
| faults | layout_dummy_off_gate caught by lvs (GMA and GMB each lack 2 nfet source/drain terminals) |
| verdict | SIGNOFF PASS |

core_loop_pm (at least 45 deg), the lowest of cells A and B at each input level, in deg, from the same run (extracted core, sith_bias and sith_ggi as schematics).

| Corner | 0 uA | 50 uA | 100 uA |
|---|---|---|---|
| tt, 1.8 V, 27 C | 65.3 | 61.1 | 58.8 |
| ss, 1.62 V, -20 C | 63.8 | 55.3 | 47.6 |
| ff, 1.98 V, 100 C | 66.8 | 62.6 | 60.9 |
| sf, 1.8 V, 27 C | 66.2 | 62.4 | 60.3 |
| fs, 1.8 V, 27 C | 64.5 | 59.7 | 57.0 |

Cells A and B agree within 0.01 deg at every point. The shields moved no point by more than 0.05 deg (47.51 deg at ss and 100 uA without them, 47.55 deg with them), because the loop's poles sit at the memory gate and drain, whose wiring they hardly change. The margin is least at ss and 100 uA, where the half-size gate switch's resistance and the memory gate put a pole near the 137 MHz crossover. With the earlier cascode (w=100 l=0.5) and X bus switch (w=10), the half-size switch gave 43.9 deg there, and the present cascode and X bus switch raise it to 47.5 deg (doc/failures.md, half-size gate switch and the ss loop margin). The first draft, with 0.5 um source and drain regions in the memory and cascode rows, had lost margin the same way, and 0.3 um regions are kept for that reason.

The loop bench of signoff/sith.toml (`signoff sim signoff/sith.toml loop --corner ss`) gives the same 47.56 and 47.55 deg for cells A and B at ss and 100 uA on the shielded core.

The trimmed channel on the shielded core, with the other blocks as schematics (`signoff sim signoff/sith.toml channel --corner tt --samples 0`, and the same at ss, nominal models), against the release run on the core without shields:

| Corner | held_error_rms, uA | valid_window, ns | Release run |
|---|---|---|---|
| tt | 0.538 | 7.11 | 0.545 uA, about 7.1 ns |
| ss | 0.521 | 8.38 | 0.533 uA, 8.6 ns |

At 50 MHz the same runs give 0.623 uA rms at tt and 0.616 uA rms at ss.
