Bias start-up from a supply ramp

* supply ramp from zero
vsup vdd 0 pwl(0 0 1u {vdd})

* bias loaded by the preamp
xbias vdd 0 vbn vbt bias
vtail vdd vddpre 0
xpre vddpre 0 inp inn outp outn vbt preamp

* inputs at vcm through 100 ohm
vcm cm 0 {vcm}
rcmp cm inp 100
rcmn cm inn 100

.tran 5n 20u
.option method=gear reltol=1e-4

.control
save all @n.xbias.xsu3.nsg13_lv_nmos[ids] @n.xbias.xsu1.nsg13_lv_pmos[ids]
run

* final tail current
let itail = i(vtail)
meas tran tail_final avg itail from=18u to=20u
let tail_final_ua = tail_final*1e6
print tail_final_ua

* last sample outside the 5 % band
* A bias that never starts has no band at all, so it is reported as
* 1000 us instead of a settling time of zero.
let outside = abs(itail - tail_final) gt 0.05*tail_final
let settle_us = 1e6*vecmax(outside*time)
if tail_final_ua lt 1
  let settle_us = 1000
end
print settle_us

* start-up branch at the end
let last = length(time) - 1
let injector_vgs = v(xbias.start) - v(vbn)
let startup_vgs_mv = 1e3*injector_vgs[last]
let injector_ids = @n.xbias.xsu3.nsg13_lv_nmos[ids]
let startup_leak_ua = 1e6*abs(injector_ids[last])
let pullup_ids = @n.xbias.xsu1.nsg13_lv_pmos[ids]
let startup_branch_ua = 1e6*abs(pullup_ids[last])
print startup_vgs_mv startup_leak_ua startup_branch_ua
.endc

.end
