.subckt sith_core VDD VSS X Y VCNA VCNB GA GAN XA XAN YA YAN GB GBN XB XBN YB YBN
xa VDD VSS X Y VCNA GA GAN XA XAN YA YAN gate_a gate_a sith_cell
xb VDD VSS X Y VCNB GB GBN XB XBN YB YBN gate_b gate_b sith_cell
.ends
