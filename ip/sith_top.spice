.subckt sith_top VDD VSS CLK IREF IIN IOUT PH CMP READY TRIM CRST D5 D4 D3 D2 D1 D0
xbias VDD VSS IREF vbp vbd vcn vcna vcnb READY sith_bias
xggi VDD VSS IIN x vbp vbd sith_ggi
xcore VDD VSS x y vcna vcnb ga gan xa xan ya yan gb gbn xb xbn yb ybn gate_a gate_b sith_core
xdac VDD VSS y D5 D4 D3 D2 D1 D0 vbp vbd sith_dac
xcmp VDD VSS y IOUT TRIM win CRST CLK CMP IREF vbp vbd vcn sum sum sith_cmp
xclk VDD VSS CLK PH win ga gan xa xan ya yan gb gbn xb xbn yb ybn sith_clk

* estimated wire loads between the blocks; the drawn core carries its own
cx x VSS 10f $ input bus from the input stage to the core's edge
cy y VSS 60f $ output bus to the dac and the steering
* phase lines from the clock generator to the core's edge
cga ga VSS 15f
cgan gan VSS 15f
cxa xa VSS 15f
cxan xan VSS 15f
cya ya VSS 15f
cyan yan VSS 15f
cgb gb VSS 15f
cgbn gbn VSS 15f
cxb xb VSS 15f
cxbn xbn VSS 15f
cyb yb VSS 15f
cybn ybn VSS 15f
cwin win VSS 10f
cvcn vcn VSS 20f
cvcna vcna VSS 20f
cvcnb vcnb VSS 20f
.ends
