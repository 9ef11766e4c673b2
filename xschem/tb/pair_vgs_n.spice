* pair_vgs_n: VGS difference of the nmos interdigitated pair dp_n_w5_l2_f4

.param iside = 10u
.csparam iside = {iside}

* tighter than the default, whose solver error of a few microvolts is as large as the systematic figures
.options reltol=1e-6 vntol=1e-9

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* both sides diode-connected, equal currents
IA vdd da {iside}
IB vdd db {iside}
XDUT da db da db vss vss dp_n_w5_l2_f4

.control
set num_threads=1
op
let vgs_diff = v(da) - v(db)
let vgs = v(da)
print vgs_diff vgs

* gm/ID of side A from a 2 % step of its current
let low = 0.99 * iside
let step = 0.02 * iside
let high = low + step
dc IA $&low $&high $&step
let gm_id = 0.02 / (v(da)[1] - v(da)[0])
print gm_id
.endc

.end
