Bias start-up from a supply ramp

.include ../spice/comparator.spice

* supply and reference ramp from zero together
vsup vdd 0 pwl(0 0 1u {vdd})
vref_src vref_s 0 pwl(0 0 1u {vref})
rref vref_s vref 100

* bias loaded by the whole comparator core
* vbt feeds both the preamp tail and the trim DAC's replica tail, so both
* load the start-up. vtail measures what the core draws from vdd: the preamp
* and the replica's mirrors. The latch is held in reset and draws none.
xbias vdd 0 vbn vbt bias
vtail vdd vddcmp 0
xcmp vddcmp 0 inp inn clk vbt vref trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo outp outn comparator
rclk 0 clk 100
rtrim 0 trim_lo 1k

* latch outputs into logic inputs
xloadp qp outp vdd 0 sg13g2_inv_1
xloadn qn outn vdd 0 sg13g2_inv_1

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
