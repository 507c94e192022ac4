.subckt sith_core VDD VSS X Y VCNA VCNB GA GAN XA XAN YA YAN GB GBN XB XBN YB YBN GSA GMA GSB GMB
xa VDD VSS X Y VCNA GA GAN XA XAN YA YAN GSA GMA sith_cell
xb VDD VSS X Y VCNB GB GBN XB XBN YB YBN GSB GMB sith_cell
.ends
