# Gate switch ablation

The memory gate of sith_cell is sampled through a complementary switch (nfet and pfet w=8 l=0.15), each device with a half-size dummy driven in antiphase. Each variant edits the device lines of a copy of ip/sith_cell.spice, and the trimmed channel is run on the schematic with `signoff sim signoff/sith.toml channel --corner tt,ff --samples 0 --at fclk=25e6 --schematic -j 2` by tools/ablation.py (`make ablation`). The nfet variant keeps both pfets with their gates at VDD, so their capacitance stays on the gate node. The variants without dummies delete xdn and xdp, and the plain nfet also xgp. The schematic has none of the drawn core's wiring capacitance, so its figures are lower than those of the extracted core in the README. Holding both pfets off changes the held error by +0.007 uA rms at tt and +0.073 uA rms at ff, because the memory gate sits where the pfet half of the switch hardly conducts. Without the dummies the held error is 4.6 times at tt and 3.9 times at ff that of the full technique, and with the plain nfet 5.5 times at tt and 4.6 times at ff. The offsets are each cell's mean error over the sine period after trim. Without the dummies they make up 71 % of the mean-square held error at tt, because the charge left on the memory gate grows with the input and the trim at zero input removes only its zero-input part.

| Variant | Corner | Held error (uA rms) | Offset A (uA) | Offset B (uA) | Valid window (ns) |
|---|---|---|---|---|---|
| full technique | tt | 0.679 | -0.505 | -0.505 | 7.15 |
| full technique | ff | 0.934 | -0.717 | -0.710 | 7.41 |
| nfet with its dummy, pfets off | tt | 0.685 | -0.512 | -0.515 | 7.20 |
| nfet with its dummy, pfets off | ff | 1.007 | -0.788 | -0.783 | 7.46 |
| complementary, no dummies | tt | 3.127 | -2.628 | -2.626 | 7.63 |
| complementary, no dummies | ff | 3.618 | -3.018 | -3.015 | 7.92 |
| plain nfet | tt | 3.738 | -3.140 | -3.140 | 7.66 |
| plain nfet | ff | 4.335 | -3.614 | -3.615 | 7.95 |
