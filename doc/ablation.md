# Gate switch ablation

The memory gate of sith_cell is sampled through a complementary switch (nfet and pfet w=8 l=0.15), each device with a half-size dummy driven in antiphase. Each variant edits the device lines of a copy of ip/sith_cell.spice, and the trimmed channel is run on the schematic with `signoff sim signoff/sith.toml channel --corner tt,ff --samples 0 --at fclk=25e6 --schematic -j 2` by tools/ablation.py (`make ablation`). The nfet variant keeps both pfets with their gates at VDD, so their capacitance stays on the gate node. The variants without dummies delete xdn and xdp, and the plain nfet also xgp. Holding both pfets off changes the held error by +0.007 uA rms at tt and +0.063 uA rms at ff, because the memory gate sits where the pfet half of the switch hardly conducts. Without the dummies the held error is 5.2 times at tt and 4.5 times at ff that of the full technique, and with the plain nfet 6.2 times at tt and 5.4 times at ff. The offsets are each cell's mean error over the sine period after trim. Without the dummies they make up 69 % of the mean-square held error at tt, because the charge left on the memory gate grows with the input and the trim at zero input removes only its zero-input part.

| Variant | Corner | Held error (uA rms) | Offset A (uA) | Offset B (uA) | Valid window (ns) |
|---|---|---|---|---|---|
| full technique | tt | 0.579 | -0.364 | -0.366 | 12.88 |
| full technique | ff | 0.793 | -0.530 | -0.529 | 14.73 |
| nfet with its dummy, pfets off | tt | 0.587 | -0.378 | -0.373 | 13.09 |
| nfet with its dummy, pfets off | ff | 0.856 | -0.598 | -0.597 | 14.83 |
| complementary, no dummies | tt | 3.008 | -2.492 | -2.491 | 14.31 |
| complementary, no dummies | ff | 3.576 | -2.982 | -2.979 | 15.68 |
| plain nfet | tt | 3.615 | -3.002 | -3.000 | 14.61 |
| plain nfet | ff | 4.288 | -3.573 | -3.574 | 15.84 |
