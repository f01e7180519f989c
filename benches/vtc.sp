* Noise margins of the central logic cells
Vdd vpwr 0 {vdd}
Vin in 0 0

* Inverters
Xinv1 in 0 0 vpwr vpwr y_inv_1_a edtrak__inv_1
Xinv4 in 0 0 vpwr vpwr y_inv_4_a edtrak__inv_4

* a21oi_1 for each input and side state (A1 A2 B1 VGND VNB VPB VPWR Y)
Xa21oi_a1 in vpwr 0 0 0 vpwr vpwr y_a21oi_1_a1 edtrak__a21oi_1
Xa21oi_a2 vpwr in 0 0 0 vpwr vpwr y_a21oi_1_a2 edtrak__a21oi_1
Xa21oi_b1_00 0 0 in 0 0 vpwr vpwr y_a21oi_1_b1_00 edtrak__a21oi_1
Xa21oi_b1_01 0 vpwr in 0 0 vpwr vpwr y_a21oi_1_b1_01 edtrak__a21oi_1
Xa21oi_b1_10 vpwr 0 in 0 0 vpwr vpwr y_a21oi_1_b1_10 edtrak__a21oi_1

* Sweep in steps of 0.1% of VDD
.dc Vin 0 {vdd} {vdd/1000}

.control
run
let supply = v(vpwr)[0]
let nml_share = 1
let nmh_share = 1
foreach name inv_1_a inv_4_a a21oi_1_a1 a21oi_1_a2 a21oi_1_b1_00 a21oi_1_b1_01 a21oi_1_b1_10
  * Take the first and the last unity-gain point, so that a curve with a kink gives the narrower margins
  let gain = deriv(v(y_$name))
  meas dc vil_$name when gain=-1 fall=1
  meas dc vih_$name when gain=-1 rise=last

  * Read VOH and VOL with the input at each rail, as the output levels of a logic 1 and 0
  let voh_$name = v(y_$name)[0]
  let vol_$name = v(y_$name)[length(v(y_$name)) - 1]
  print voh_$name vol_$name

  * Margins as shares of VDD
  let nml_$name = (vil_$name - vol_$name) / supply
  let nmh_$name = (voh_$name - vih_$name) / supply
  print nml_$name nmh_$name

  * Keep the least
  if nml_$name < nml_share
    let nml_share = nml_$name
  end
  if nmh_$name < nmh_share
    let nmh_share = nmh_$name
  end
end
print nml_share
print nmh_share
.endc
.end
