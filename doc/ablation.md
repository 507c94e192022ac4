# Gate switch ablation

The memory gate of sith_cell is sampled through a complementary switch (nfet and pfet w=8 l=0.15), each device with a half-size dummy driven in antiphase. Each variant edits the device lines of a copy of ip/sith_cell.spice, and the trimmed channel is run on the schematic with `signoff sim signoff/sith.toml channel --corner tt,ff --samples 0 --at fclk=25e6 --schematic -j 2` by tools/ablation.py (`make ablation`). The nfet variant keeps both pfets with their gates at VDD, so their capacitance stays on the gate node. The variants without dummies delete xdn and xdp, and the plain nfet also xgp. The schematic has none of the drawn core's wiring capacitance, so its figures are lower than those of the extracted core in the README. Holding both pfets off changes the held error by +0.005 uA rms at tt and +0.070 uA rms at ff, because the memory gate sits where the pfet half of the switch hardly conducts. Without the dummies the held error is 5.1 times at tt and 4.2 times at ff that of the full technique, and with the plain nfet 6.1 times at tt and 5.1 times at ff. The offsets are each cell's mean error over the sine period after trim. Without the dummies they make up 69 % of the mean-square held error at tt, because the charge left on the memory gate grows with the input and the trim at zero input removes only its zero-input part.

| Variant | Corner | Held error (uA rms) | Offset A (uA) | Offset B (uA) | Valid window (ns) |
|---|---|---|---|---|---|
| full technique | tt | 0.598 | -0.390 | -0.389 | 7.15 |
| full technique | ff | 0.832 | -0.576 | -0.571 | 7.40 |
| nfet with its dummy, pfets off | tt | 0.603 | -0.396 | -0.398 | 7.20 |
| nfet with its dummy, pfets off | ff | 0.902 | -0.648 | -0.643 | 7.45 |
| complementary, no dummies | tt | 3.029 | -2.511 | -2.510 | 7.56 |
| complementary, no dummies | ff | 3.501 | -2.879 | -2.874 | 7.85 |
| plain nfet | tt | 3.638 | -3.023 | -3.021 | 7.66 |
| plain nfet | ff | 4.218 | -3.474 | -3.474 | 7.96 |
