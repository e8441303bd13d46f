Comparator input-referred noise

* ngspice has no periodic noise analysis, so this is an estimate from
* .noise: the preamp's output noise over its whole band divided by its
* gain, plus the latch input pair at its evaluation bias, weighted by
* the latch's integration window and divided by the same gain.

.include ../spice/comparator.spice
.include ../spice/latch.spice

* supplies and references through 100 ohm
vdd vdd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref 100
vclk_src clk_s 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
rclk clk_s clk 100

* inputs shorted at vcm through 1 kohm
* The source resistors are kept silent, because they belong to the
* testbench and not to the comparator.
vinp_src inp_s 0 dc {vcm} ac 1
vinn_src inn_s 0 dc {vcm}
rinp inp_s inp 1k noisy=0
rinn inn_s inn 1k noisy=0

* trim at zero
vtrim_lo trim_lo 0 0
xbias vdd 0 vbn vbt bias
xcomp vdd 0 inp inn clk vbt vref trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo outp outn comparator

* latch outputs into logic inputs
xloadp qp outp vdd 0 sg13g2_inv_1
xloadn qn outn vdd 0 sg13g2_inv_1

* copy of the latch input stage at its evaluation bias
* Gates sit at the preamp output common mode, set below from the
* operating point. Drains are held 0.35 V under vdd, midway through the
* integration, by silent 100 ohm loads.
vpair_gp pair_gp 0 dc 0.9 ac 1
vpair_gn pair_gn 0 dc 0.9
vpair_clk pair_clk 0 {vdd}
vpair_d pair_d 0 {vdd-0.35}
rpair_p pair_d pair_dp 100 noisy=0
rpair_n pair_d pair_dq 100 noisy=0
xpair 0 pair_gp pair_gn pair_clk pair_dp pair_dq latch_input

* rppd thermal noise check, against a plain resistor of the same value
ircheck 0 rcheck dc 1u ac 1
xrcheck rcheck 0 0 rppd w=0.5u l=152u
icompare 0 compare dc 0 ac 1
rcompare compare 0 1k

.control

* preamp gain and operating point
op
set bias_plot = "$curplot"
ac lin 1 1k 1k
set ac_plot = "$curplot"
setplot const
let common_mode = ({$bias_plot}.v(xcomp.amp_p) + {$bias_plot}.v(xcomp.amp_n))/2
let rcheck_ohm = {$bias_plot}.v(rcheck)/1u
let gain = abs({$ac_plot}.v(xcomp.amp_p) - {$ac_plot}.v(xcomp.amp_n))
echo "preamp_gain = $&gain"

* preamp output noise over its band
noise v(xcomp.amp_p, xcomp.amp_n) vinp_src dec 20 1k 10g
set preamp_plot = "$curplot"
setplot const
let preamp_mv = 1e3*{$preamp_plot}.onoise_total/gain
echo "preamp_noise_mv = $&preamp_mv"

* latch pair spectrum
alter vpair_gp dc=$&common_mode
alter vpair_gn dc=$&common_mode
noise v(pair_dp, pair_dq) vpair_gp dec 50 1k 100g
setplot previous
set pair_plot = "$curplot"

* rppd noise over 1 to 2 MHz, against a plain resistor of the same value
alter rcompare = $&rcheck_ohm
noise v(rcheck) ircheck lin 2 1meg 2meg
set rppd_plot = "$curplot"
noise v(compare) icompare lin 2 1meg 2meg
set plain_plot = "$curplot"
setplot const
let rppd_thermal_ratio = ({$rppd_plot}.onoise_total/{$plain_plot}.onoise_total)^2
echo "rppd_thermal_ratio = $&rppd_thermal_ratio"

* integration window
* It ends when the latch nodes have fallen by about one pmos threshold
* on average, where regeneration takes over.
save v(vdd) v(clk) v(xcomp.xlatch.on) v(xcomp.xlatch.op)
* The latch's own steps resolve the window; a step of at most 250 ps
* elsewhere gave the same window within 0.1 % as 20 ps, in half the time.
tran 20p 60n 0 250p
let supply = v(vdd)[0]
let half = supply/2
let drop = supply - 0.35
let latch_mid = (v(xcomp.xlatch.on) + v(xcomp.xlatch.op))/2
meas tran clk_at when v(clk)=half rise=1
meas tran window_at when latch_mid=drop fall=1
set window_plot = "$curplot"
setplot const
let tint = {$window_plot}.window_at - {$window_plot}.clk_at
let window_ns = tint*1e9
echo "latch_window_ns = $&window_ns"

* latch pair, weighted by the integration window
setplot $pair_plot
let arg = pi*frequency*const.tint
let window = (sin(arg)/arg)^2
let weighted = integ(inoise_spectrum^2*window)
setplot const
let latch_mv = 1e3*sqrt({$pair_plot}.weighted[length({$pair_plot}.weighted)-1])
let latch_referred_mv = latch_mv/gain
echo "latch_noise_mv = $&latch_mv"
echo "latch_referred_mv = $&latch_referred_mv"

* total, input-referred
let input_noise_mv = sqrt(preamp_mv^2 + latch_referred_mv^2)
echo "input_noise_mv = $&input_noise_mv"
.endc

.end
