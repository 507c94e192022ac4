# sith_core layout

sith_core holds both memory cells with their cascodes, gate switches, dummies and bus switches. It is drawn by tools/draw_sith_core.py with klayout.db into build/gds/sith_core.gds (`make gds`). The kit's KLayout PCell library is missing, so every transistor is drawn from its layers (diff, poly, licon, li, mcon, met1, via, met2, nwell, nsdm, psdm, tap, npc). Every device size is a constant at the top of the script, so a change of size is one edit and a rerun. `make layout-png` renders doc/sith_core_layout.png from the GDS.

![sith_core](sith_core_layout.png)

## Floorplan

The core is 52.45 um wide and 82.64 um tall (4334 um2). Cell A is drawn above the horizontal centre line and cell B below it, as its mirror image. From the centre outward, each half contains:

1. its half of the shared memory row (the row is common to both cells),
2. a p tap row across the memory, tied to the VSS ring on met2,
3. the cascode, 20 fingers of w = 5 um, with its gate bar (VCNA or VCNB) on the outer side,
4. a channel of four met2 lines: cell node, Y, X and GS,
5. the switch row, with the pfets left of the centre line in an n tap ring and the nfets right of it, the gate switch and its dummies innermost,
6. the six phase lines on met2 at the outer edge.

VDD runs on met1 along the left side and reaches both n wells. X and Y run on met1 along the right side and join the X and Y lines of both cells. A p tap ring tied to VSS surrounds the core, and the memory sources reach it on a met2 line through the middle of the row.

| Device | Schematic | Drawn |
|---|---|---|
| memory (xmem) | w=400 l=1 | 16 fingers of 25 um, interleaved with the other cell |
| cascode (xcas) | w=100 l=0.5 | 20 fingers of 5 um |
| gate switch (xgn, xgp) | w=8 l=0.15 | 2 fingers of 4 um each |
| dummies (xdn, xdp) | w=4 l=0.15 | 1 finger of 4 um each, source and drain both on GS |
| bus switches (xxn, xxp, xyn, xyp) | w=10 l=0.15 | 2 fingers of 5 um each |

## Memory finger order

The memory row has 34 gates of l = 1 um and w = 25 um on one diffusion, with 0.3 um source and drain regions:

    D  AABBBBAA AABBBBAA AABBBBAA AABBBBAA  D

The centroids of A and B both fall on the centre of the row. Neighbouring fingers of different cells share a source region (VSS), and the two fingers of one cell inside a group share a drain region, so no drain of A touches a gate of B. The end dummies (D) have gate, source and drain on VSS, and LVS drops them as shorted dummies. The gates of A are contacted above the row and those of B below it, each onto a met1 bar that spans the whole row, so the two gate wires are mirror images. The drains of A and B are collected on met2 lines in their own halves of the row, and each reaches its cascode through one met2 strap on the centre line.

## Matching

Everything outside the memory row is drawn once and mirrored, so the gate switch, its two dummies, the GS line and the phase lines of B are the mirror images of those of A. The phase lines lie beyond the switch gates, on the far side from the GS line and the memory gate bar. They reach the switches only through the gate contact stubs, and no phase line crosses a GS or GM wire. The dummies sit between the gate switches and the centre line, next to the GS line.

The extraction (Magic, capacitance only, from the CI run of this release, as simulated in signoff/sith.toml) gives these wiring capacitances, in fF:

| Net or pair | Cell A | Cell B |
|---|---|---|
| GM, total | 64.59 | 64.37 |
| GM to own memory drain | 24.95 | 24.93 |
| GM to the other cell's drain | 1.51 | 1.50 |
| GS, total | 7.80 | 7.80 |
| GS to G phase | 0.248 | 0.248 |
| GS to GN phase | 0.225 | 0.225 |
| GS to own cell node | 3.20 | 3.20 |
| cell node, total | 34.27 | 34.27 |
| memory drain, total | 76.24 | 76.23 |

The two memory gates couple to each other by 2.6 fF through the interleaved fingers.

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
| GSA, GSB | met2 | GS line of each channel |
| GMA, GMB | met1 | memory gate bars |

GS and GM of each cell are separate ports, which sith_top joins, so that the loop bench can break each loop on the extracted core.

## Sign-off

signoff/sith_core.toml judges the drawn core. Its one row, core_loop_pm, is read from bench/loop.spice (bench coreloop) on the extracted core, with sith_bias and sith_ggi as schematics. In signoff/sith.toml, sith_core carries its layout key and `parasitics = "c"`, so every deck that includes ip/sith_core.spice simulates the extracted netlist. bench/switch.spice instantiates sith_cell directly and includes its schematic.

The planted fault tests/faults/layout_dummy_off_gate.patch routes the nfet dummy's source and drain to the cell node instead of GS. LVS catches it (GSA and GSB each lack two nfet source/drain terminals).

Results of `signoff run signoff/sith_core.toml` in the CI run of this release, all from the extracted layout:

| Check | Result |
|---|---|
| drc | 0 errors in Magic's full rules, 0 in the kit's KLayout deck |
| lvs | match, 20 devices and 22 ports |
| pex | 390.9 fF of wiring capacitance |
| faults | layout_dummy_off_gate caught by lvs |
| verdict | SIGNOFF PASS |

core_loop_pm (at least 45 deg), the lowest of cells A and B at each input level, in deg, from `signoff run signoff/sith_core.toml` in the CI run of this release (extracted core, sith_bias and sith_ggi as schematics).

| Corner | 0 uA | 50 uA | 100 uA |
|---|---|---|---|
| tt, 1.8 V, 27 C | 61.6 | 58.9 | 57.9 |
| ss, 1.62 V, -20 C | 60.1 | 56.1 | 52.1 |
| ff, 1.98 V, 100 C | 64.3 | 60.2 | 59.5 |
| sf, 1.8 V, 27 C | 62.7 | 60.2 | 59.2 |
| fs, 1.8 V, 27 C | 60.6 | 57.7 | 56.5 |

Cells A and B agree within 0.01 deg at every point. The margin is least at ss and 100 uA. The first draft, with 0.5 um source and drain regions in the memory and cascode rows, gave 46.2 deg there, and narrowing the regions to 0.3 um raised it to 48.5 deg. The shorter hand-over and the capacitors on the cascode gate lines then raised it to 52.1 deg.

In the CI run of this release signoff reported 4.8 s for drc, 4.2 s for spec, 2.0 s for faults and 1.0 s each for lvs and pex.
