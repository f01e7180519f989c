* Noise margins of every logic cell
Vdd vpwr 0 {vdd}
Vin in 0 0

* Inverters (A VGND VNB VPB VPWR Y)
Xinv1 in 0 0 vpwr vpwr y_inv_1_a edtrak__inv_1
Xinv2 in 0 0 vpwr vpwr y_inv_2_a edtrak__inv_2
Xinv4 in 0 0 vpwr vpwr y_inv_4_a edtrak__inv_4
Xinv8 in 0 0 vpwr vpwr y_inv_8_a edtrak__inv_8

* Buffers (A VGND VNB VPB VPWR X)
Xbuf2 in 0 0 vpwr vpwr y_buf_2_a edtrak__buf_2
Xbuf4 in 0 0 vpwr vpwr y_buf_4_a edtrak__buf_4

* nand2 with the other input high (A B VGND VNB VPB VPWR Y)
Xnand2_1_a in vpwr 0 0 vpwr vpwr y_nand2_1_a edtrak__nand2_1
Xnand2_1_b vpwr in 0 0 vpwr vpwr y_nand2_1_b edtrak__nand2_1
Xnand2_2_a in vpwr 0 0 vpwr vpwr y_nand2_2_a edtrak__nand2_2
Xnand2_2_b vpwr in 0 0 vpwr vpwr y_nand2_2_b edtrak__nand2_2

* a21oi_1 for each input and side state (A1 A2 B1 VGND VNB VPB VPWR Y)
Xa21oi1_a1 in vpwr 0 0 0 vpwr vpwr y_a21oi_1_a1 edtrak__a21oi_1
Xa21oi1_a2 vpwr in 0 0 0 vpwr vpwr y_a21oi_1_a2 edtrak__a21oi_1
Xa21oi1_b1_00 0 0 in 0 0 vpwr vpwr y_a21oi_1_b1_00 edtrak__a21oi_1
Xa21oi1_b1_01 0 vpwr in 0 0 vpwr vpwr y_a21oi_1_b1_01 edtrak__a21oi_1
Xa21oi1_b1_10 vpwr 0 in 0 0 vpwr vpwr y_a21oi_1_b1_10 edtrak__a21oi_1

* a21oi_2 in the same states
Xa21oi2_a1 in vpwr 0 0 0 vpwr vpwr y_a21oi_2_a1 edtrak__a21oi_2
Xa21oi2_a2 vpwr in 0 0 0 vpwr vpwr y_a21oi_2_a2 edtrak__a21oi_2
Xa21oi2_b1_00 0 0 in 0 0 vpwr vpwr y_a21oi_2_b1_00 edtrak__a21oi_2
Xa21oi2_b1_01 0 vpwr in 0 0 vpwr vpwr y_a21oi_2_b1_01 edtrak__a21oi_2
Xa21oi2_b1_10 vpwr 0 in 0 0 vpwr vpwr y_a21oi_2_b1_10 edtrak__a21oi_2

* Sweep in steps of 0.1% of VDD
.dc Vin 0 {vdd} {vdd/1000}

.control
run
let supply = v(vpwr)[0]
let top = length(v(in)) - 1
set inverting = ( inv_1_a inv_2_a inv_4_a inv_8_a nand2_1_a nand2_1_b nand2_2_a nand2_2_b a21oi_1_a1 a21oi_1_a2 a21oi_1_b1_00 a21oi_1_b1_01 a21oi_1_b1_10 a21oi_2_a1 a21oi_2_a2 a21oi_2_b1_00 a21oi_2_b1_01 a21oi_2_b1_10 )
set buffers = ( buf_2_a buf_4_a )

* Turn the slope of an inverting curve over, so that every curve is read where its slope passes +1
foreach name $inverting
  let slope_$name = -deriv(v(y_$name))
  let voh_$name = v(y_$name)[0]
  let vol_$name = v(y_$name)[top]
end

* Buffers, low at input 0
foreach name $buffers
  let slope_$name = deriv(v(y_$name))
  let vol_$name = v(y_$name)[0]
  let voh_$name = v(y_$name)[top]
end

let nml_share = 1
let nmh_share = 1
foreach name $inverting $buffers
  * Take the first and the last unity-gain point, so that a curve with a kink gives the narrower margins
  let slope = slope_$name
  meas dc vil_$name when slope=1 rise=1
  meas dc vih_$name when slope=1 fall=last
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
