* mirror_ratio_p_0p95: output to reference current ratio of the pmos 0.95:1 mirror mr_p_0p95

.param iref = 8u
.csparam iref = {iref}

* tighter than the default, whose solver error of a few microvolts is as large as the systematic figures
.options reltol=1e-6 vntol=1e-9

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* reference diode-connected, DB held at the voltage of DA
IREF da 0 {iref}
XDUT da db da vdd vdd vss mr_p_0p95
EHOLD hold 0 da 0 1
* VOUT reads the current out of DB, the sense of the reference
VOUT db hold 0

.control
set num_threads=1
op
let ratio = i(VOUT) / iref
let vsg = v(vdd) - v(da)
print ratio vsg

* gm/ID of the reference from a 2 % step of its current
let low = 0.99 * iref
let step = 0.02 * iref
let high = low + step
dc IREF $&low $&high $&step
let gm_id = 0.02 / (v(da)[0] - v(da)[1])
print gm_id
.endc

.end
