* Level shifter levels and static current from power-up in either supply order
* Each supply ramps from 0 over 2 us, the first from 0 and the second from 5 us. Every copy of the cell has
* its own sources, so that each copy's currents are measured alone.

* VPWR first, A held at 0 and A tied to LVPWR
Vpwr_v0 vpwr_v0 0 pwl(0 0 2u {vdd})
Vlv_v0 lvpwr_v0 0 pwl(0 0 5u 0 7u {vlv})
Xv0 0 lvpwr_v0 0 0 vpwr_v0 vpwr_v0 x_v0 edtrak__lsbuf_lv2hv_1
Vpwr_v1 vpwr_v1 0 pwl(0 0 2u {vdd})
Vlv_v1 lvpwr_v1 0 pwl(0 0 5u 0 7u {vlv})
Xv1 lvpwr_v1 lvpwr_v1 0 0 vpwr_v1 vpwr_v1 x_v1 edtrak__lsbuf_lv2hv_1

* LVPWR first, A held at 0 and A tied to LVPWR
Vpwr_l0 vpwr_l0 0 pwl(0 0 5u 0 7u {vdd})
Vlv_l0 lvpwr_l0 0 pwl(0 0 2u {vlv})
Xl0 0 lvpwr_l0 0 0 vpwr_l0 vpwr_l0 x_l0 edtrak__lsbuf_lv2hv_1
Vpwr_l1 vpwr_l1 0 pwl(0 0 5u 0 7u {vdd})
Vlv_l1 lvpwr_l1 0 pwl(0 0 2u {vlv})
Xl1 lvpwr_l1 lvpwr_l1 0 0 vpwr_l1 vpwr_l1 x_l1 edtrak__lsbuf_lv2hv_1

.option gmin=1e-15
.tran 10n 12u

* X with one supply up alone, and once both are up
.measure tran x_early_vpwr_first_a0 find v(x_v0) at=4.5u
.measure tran x_early_vpwr_first_a1 find v(x_v1) at=4.5u
.measure tran x_early_lvpwr_first_a0 find v(x_l0) at=4.5u
.measure tran x_early_lvpwr_first_a1 find v(x_l1) at=4.5u
.measure tran x_vpwr_first_a0 find v(x_v0) at=12u
.measure tran x_vpwr_first_a1 find v(x_v1) at=12u
.measure tran x_lvpwr_first_a0 find v(x_l0) at=12u
.measure tran x_lvpwr_first_a1 find v(x_l1) at=12u

* Settled supply currents, drawn from VPWR and LVPWR together, in nA
.measure tran ipwr_v0 avg i(vpwr_v0) from=10u to=12u
.measure tran ilv_v0 avg i(vlv_v0) from=10u to=12u
.measure tran ipwr_v1 avg i(vpwr_v1) from=10u to=12u
.measure tran ilv_v1 avg i(vlv_v1) from=10u to=12u
.measure tran ipwr_l0 avg i(vpwr_l0) from=10u to=12u
.measure tran ilv_l0 avg i(vlv_l0) from=10u to=12u
.measure tran ipwr_l1 avg i(vpwr_l1) from=10u to=12u
.measure tran ilv_l1 avg i(vlv_l1) from=10u to=12u
.measure tran current_na_vpwr_first_a0 param='-(ipwr_v0 + ilv_v0) * 1e9'
.measure tran current_na_vpwr_first_a1 param='-(ipwr_v1 + ilv_v1) * 1e9'
.measure tran current_na_lvpwr_first_a0 param='-(ipwr_l0 + ilv_l0) * 1e9'
.measure tran current_na_lvpwr_first_a1 param='-(ipwr_l1 + ilv_l1) * 1e9'
.end
