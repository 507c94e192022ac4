.subckt sith_core VDD VSS X Y VCNA VCNB GA GAN XA XAN YA YAN GB GBN XB XBN YB YBN GMA GMB
xa VDD VSS X Y VCNA GA GAN XA XAN YA YAN GMA GMA sith_cell
xb VDD VSS X Y VCNB GB GBN XB XBN YB YBN GMB GMB sith_cell
.ends
