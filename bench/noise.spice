sith noise at the memory gate of a tracking cell, from .noise

vdd vdd 0 {vdd}

.include ../ip/sith_bias.spice
.include ../ip/sith_ggi.spice
.include ../ip/sith_core.spice

* sources as in the loop bench
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 0.5p
iin 0 pin dc 0 ac 1
rin pin 0 5meg
cin pin 0 1p

* cell a tracking on x, cell b holding on y
xbias vdd 0 iref vbp vbd vcn vcna vcnb ready sith_bias
xggi vdd 0 pin ggi_out vbp vbd sith_ggi
vbus ggi_out x 0
vy y 0 0.6
xcore vdd 0 x y vcna vcnb vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 gate held sith_core
rheld held vcnb 1g

* wire loads outside the core, as estimated in sith_top
cx x 0 10f
cvcn vcn 0 20f
cvcna vcna 0 20f
cvcnb vcnb 0 20f

* held copy for gm
* Cell a of a second core holds on y with its gate driven to the tracking
* gate's level. It has its own bias so that its devices add no noise to gate.
.subckt held_copy VDD GATE Y
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 0.5p
xbias VDD 0 iref vbp vbd vcn vcna vcnb ready sith_bias
xcore VDD 0 Y Y vcna vcnb 0 VDD 0 VDD VDD 0 0 VDD 0 VDD VDD 0 GATE 0 sith_core
.ends
xcopy vdd gate_copy y_copy held_copy
vgate_copy gate_copy 0 dc 0.5 ac 1
vy_copy y_copy 0 0.6

.control
set num_threads=1
set nfet = .msky130_fd_pr__nfet_01v8
set pfet = .msky130_fd_pr__pfet_01v8

* contribution groups
set input_stage = ( .m.xggi.xped$pfet .m.xggi.xgg$pfet .m.xggi.xsense$pfet .m.xggi.xsink$nfet .m.xggi.xamp$nfet )
set input_stage = ( $input_stage .m.xggi.xload$pfet .m.xggi.xinvn$nfet .m.xggi.xinvp$pfet .m.xggi.xclamp$pfet )
set input_stage = ( $input_stage .m.xbias.xref$nfet .m.xbias.xrefc$nfet .m.xbias.xnp$nfet .m.xbias.xpd$pfet )
set input_stage = ( $input_stage .m.xbias.xpdac$pfet .m.xbias.xdac$nfet )
set input_stage = ( $input_stage .m.xbias.xpvcn$pfet .m.xbias.xmvcn$nfet _r.xbias.xrvcn.rhead _r.xbias.xrvcn.rbody )
set cascode = ( .m.xbias.xpvcna$pfet .m.xbias.xmvcna$nfet _r.xbias.xrvcna.rhead _r.xbias.xrvcna.rbody )
set cascode = ( $cascode .m.xbias.xpvcnb$pfet .m.xbias.xmvcnb$nfet _r.xbias.xrvcnb.rhead _r.xbias.xrvcnb.rbody )
set sources = ( _rin _rref _rheld )
set poly = ( _r.xbias.xrvcn.rhead _r.xbias.xrvcn.rbody _r.xbias.xrvcna.rhead _r.xbias.xrvcna.rbody )
set poly = ( $poly _r.xbias.xrvcnb.rhead _r.xbias.xrvcnb.rbody )

foreach level 0 50 100
  let amps = $level*1e-6
  alter iin dc = amps

  * gm of the memory at the tracking gate level
  op
  let tracking = i(vbus)*1e6
  echo "tracking_current_$level = $&tracking"
  let vg = v(gate)
  alter vgate_copy dc = vg
  op
  let holding = -i(vy_copy)*1e6
  echo "held_current_$level = $&holding"
  ac lin 1 1e3 1e3
  let gm = -real(i(vy_copy))
  set gm_value = "$&gm"
  let gm_us = gm*1e6
  echo "gm_$level = $&gm_us"

  * noise in band, with each group's share
  * The band is 1 khz to 10 ghz. Below it the flicker noise adds well under 1 %
  * of the power, and above it only the model's body resistors and the switch
  * channel remain. Both ends are printed apart.
  noise v(gate) iin dec 20 1e3 1e10 1
  let total = onoise_total*1e6
  let input_part = 0
  foreach name $input_stage
    let input_part = input_part + onoise_total$name^2
  end
  let input_part = sqrt(input_part)*1e6
  let cascode_part = 0
  foreach name $cascode
    let cascode_part = cascode_part + onoise_total$name^2
  end
  let cascode_part = sqrt(cascode_part)*1e6
  let source_part = 0
  foreach name $sources
    let source_part = source_part + onoise_total$name^2
  end
  let source_part = sqrt(source_part)*1e6
  let poly_part = 0
  foreach name $poly
    let poly_part = poly_part + onoise_total$name^2
  end
  let poly_part = sqrt(poly_part)*1e6
  * the extracted core's devices are renumbered, so the cell takes the rest
  let cell_part = sqrt(total^2 - input_part^2 - cascode_part^2 - source_part^2)
  let total_held = total*$gm_value
  let input_held = input_part*$gm_value
  echo "ktc_gate_$level = $&total"
  echo "ktc_held_$level = $&total_held"
  echo "input_stage_gate_$level = $&input_part"
  echo "input_stage_held_$level = $&input_held"
  echo "cell_gate_$level = $&cell_part"
  echo "cascode_gate_$level = $&cascode_part"
  echo "source_gate_$level = $&source_part"
  echo "poly_gate_$level = $&poly_part"

  * outside the band
  noise v(gate) iin dec 10 1 1e3
  let below = onoise_total*1e6
  echo "below_band_gate_$level = $&below"
  noise v(gate) iin dec 10 1e10 1e11
  let above = onoise_total*1e6
  echo "above_band_gate_$level = $&above"
end
.endc
.end
