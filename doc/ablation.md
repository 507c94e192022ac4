# Gate switch ablation

The memory gate of sith_cell is sampled through a complementary switch (nfet and pfet w=4 l=0.15), each device with a half-size dummy driven in antiphase. Each variant edits the device lines of a copy of ip/sith_cell.spice, and the trimmed channel is run on the schematic with `signoff sim signoff/sith.toml channel --corner tt,ff --samples 0 --at fclk=25e6 --schematic -j 2` by tools/ablation.py (`make ablation`). The nfet variant keeps both pfets with their gates at VDD, so their capacitance stays on the gate node. The variants without dummies delete xdn and xdp, and the plain nfet also xgp. The schematic has none of the drawn core's wiring capacitance, so its figures are lower than those of the extracted core in the README. Holding both pfets off changes the held error by -0.002 uA rms at tt and +0.009 uA rms at ff, because the memory gate sits where the pfet half of the switch hardly conducts. Without the dummies the held error is 3.3 times at tt and 2.8 times at ff that of the full technique, and with the plain nfet 3.8 times at tt and 3.3 times at ff. The offsets are each cell's mean error over the sine period after trim. Without the dummies they make up 68 % of the mean-square held error at tt, because the charge left on the memory gate grows with the input and the trim at zero input removes only its zero-input part.

| Variant | Corner | Held error (uA rms) | Offset A (uA) | Offset B (uA) | Valid window (ns) |
|---|---|---|---|---|---|
| full technique | tt | 0.495 | -0.246 | -0.243 | 5.88 |
| full technique | ff | 0.649 | -0.401 | -0.401 | 5.85 |
| nfet with its dummy, pfets off | tt | 0.493 | -0.242 | -0.242 | 5.90 |
| nfet with its dummy, pfets off | ff | 0.658 | -0.414 | -0.410 | 5.91 |
| complementary, no dummies | tt | 1.616 | -1.329 | -1.328 | 6.08 |
| complementary, no dummies | ff | 1.786 | -1.445 | -1.441 | 6.09 |
| plain nfet | tt | 1.856 | -1.518 | -1.517 | 6.10 |
| plain nfet | ff | 2.162 | -1.788 | -1.785 | 6.12 |
