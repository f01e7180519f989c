* Tie cell levels from power-up
Vdd vpwr 0 pwl(0 0 1u {vdd})
Xdut hi lo 0 0 vpwr vpwr edtrak__tie_1
Chi hi 0 10f
Clo lo 0 10f

.tran 5n 3u
.measure tran hi find v(hi) at=3u
.measure tran lo find v(lo) at=3u
.measure tran hi_share param='hi / vdd'
.measure tran lo_share param='lo / vdd'
.end
