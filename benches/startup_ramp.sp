Start-up from a slow supply ramp, with the reference arriving later

* The supply takes 1 ms to rise, as a power-management chip's slowest rail
* may, and the reference rises 20 us after the supply has arrived, as from
* a reference buffer that starts on its own. The bias must start during the
* slow ramp, and the trim DAC's unit current, which a replica driven from a
* slice of the reference sets, must settle once the reference is there.

.include ../spice/comparator.spice

* supply: 1 ms ramp
vsup vdd 0 pwl(0 0 1m {vdd})

* reference through 100 ohm, rising in 1 us from 1.02 ms
vref_src vref_s 0 pwl(0 0 1.02m 0 1.021m {vref})
rref vref_s vref 100

* the bias on its own supply meter
vbias_meter vdd vdd_bias 0
xbias vdd_bias 0 vbn vbt bias

* trim magnitude 15 with the sign low (level -15), from logic on the same
* rail through 1 kohm, so every sink steers; trim_search low.
vcode code 0 pwl(0 0 1m {vdd})
rtrim3 code trim3 1k
rtrim2 code trim2 1k
rtrim1 code trim1 1k
rtrim0 code trim0 1k
rtrim_lo 0 trim_lo 1k
xcomp vdd 0 inp inn clk vbt vref trim_lo trim3 trim2 trim1 trim0 trim_lo outp outn comparator

* latch held in reset through 100 ohm, its outputs into logic inputs
rclk 0 clk 100
xloadp qp outp vdd 0 sg13g2_inv_1
xloadn qn outn vdd 0 sg13g2_inv_1

* inputs at vcm through 100 ohm, the common mode rising with the supply
vcm cm 0 pwl(0 0 1m {vcm})
rcmp cm inp 100
rcmn cm inn 100

* steps of at most 0.2 us resolve the settling times below
.tran 0.2u 1.1m 0 0.2u
.option method=gear reltol=1e-4

.csparam vdd_v={vdd}
.csparam vref_v={vref}
.csparam vcm_v={vcm}

.control
set num_threads=1
save v(xcomp.amp_p) v(xcomp.amp_n) i(vbias_meter)
run

* bias: time from the start of the ramp, and after the supply has arrived
* (1 ms), until its current stays within 5 % of its final value. A bias
* that never starts is reported as 1000 us.
let ibias = abs(i(vbias_meter))
meas tran bias_final avg ibias from=1.095m to=1.1m
let bias_final_ua = 1e6*bias_final
let bias_out = abs(ibias - bias_final) gt 0.05*bias_final
let bias_in_band_us = 1e6*vecmax(bias_out*time)
let bias_settle_us = bias_in_band_us - 1000
if bias_settle_us lt 0
  let bias_settle_us = 0
end
if bias_final_ua lt 0.5
  let bias_settle_us = 1000
end
print bias_final_ua bias_in_band_us bias_settle_us

* preamp outputs at level -15, and how far they lie from their final value
let diff = v(xcomp.amp_p) - v(xcomp.amp_n)
meas tran diff_final avg diff from=1.095m to=1.1m
set diff_final = "$&diff_final"
let tv = time
let dev = abs(diff - diff_final)

* preamp outputs at level 0, every source at its final value
alter @vsup[pwl] = [ 0 $&vdd_v 1 $&vdd_v ]
alter @vref_src[pwl] = [ 0 $&vref_v 1 $&vref_v ]
alter @vcm[pwl] = [ 0 $&vcm_v 1 $&vcm_v ]
alter @vcode[pwl] = [ 0 0 1 0 ]
op
let diff_level0 = v(xcomp.amp_p) - v(xcomp.amp_n)

* trim DAC: time after the reference starts to rise (1.02 ms) until the
* output shift of level -15 stays within a quarter of one level of its final
* value. The shift is 30 unit currents through the load taps, so this sees
* the unit current itself settle. A DAC whose shift never appears is
* reported as 1000 us.
let shift_mv = 1e3*($diff_final - diff_level0)
let band = abs($diff_final - diff_level0)/15/4
let trim_out = tran1.dev gt band
let trim_settle_us = 1e6*vecmax(trim_out*tran1.tv) - 1020
if abs(shift_mv) lt 1
  let trim_settle_us = 1000
end
print shift_mv trim_settle_us
.endc

.end
