sith bias-ready threshold and draw, sith_bias alone, reference swept at the pin

vdd vdd 0 {vdd}

* reference through the fixture's 10 mohm and 0.5 pf
iref 0 iref_source 0
rref iref_source 0 10meg
cref iref_source 0 0.5p
vsense_iref iref_source iref 0

xbias vdd 0 iref vbp vbd vcn vcna vcnb ready sith_bias
cready ready 0 5f

.control
set num_threads=1
save v(vdd) v(ready) v(xbias.sense) i(vsense_iref) @m.xbias.xrdp.msky130_fd_pr__pfet_01v8[id] @m.xbias.xrdl1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xrdn.msky130_fd_pr__nfet_01v8[id]
dc iref 0 12u 0.02u
let half = v(vdd)[0]/2
meas dc rise_at find i(vsense_iref) when v(ready)=$&half rise=1
let pdraw = @m.xbias.xrdp.msky130_fd_pr__pfet_01v8[id]
let leak = @m.xbias.xrdl1.msky130_fd_pr__nfet_01v8[id]
let ncopy = @m.xbias.xrdn.msky130_fd_pr__nfet_01v8[id]
meas dc draw_at_nominal find pdraw at=10u
meas dc leak_at_nominal find leak at=10u
meas dc copy_at_nominal find ncopy at=10u
meas dc ready_nominal find v(ready) at=10u
meas dc ready_absent find v(ready) at=0

* currents in ua, READY in v
let threshold = rise_at*1e6
let draw = draw_at_nominal*1e6
let leakage = leak_at_nominal*1e6
let copy = copy_at_nominal*1e6
echo "threshold = $&threshold"
echo "draw = $&draw"
echo "leakage = $&leakage"
echo "copy = $&copy"
echo "ready_nominal = $&ready_nominal"
echo "ready_absent = $&ready_absent"
.endc
.end
