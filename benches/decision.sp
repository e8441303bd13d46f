Comparator decision time at 1 mV overdrive

.include ../spice/comparator.spice

* supplies and references through 100 ohm
vdd vdd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref 100

* latch clock, 8 MHz, through 100 ohm
vclk_src clk_s 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
rclk clk_s clk 100

* inputs through 1 kohm, 1 mV under the threshold for the first decision,
* then 1 mV over it
* The input moves 62 ns before the second clock edge, the time the
* converter leaves the DAC and preamp to settle. The bench's command sets
* threshold to the core's own, bisected on this netlist as its first
* decision with no overdrive.
.param threshold=0
.param overdrive=1m
vinp_src inp_s 0 pwl(0 {vcm+(threshold-overdrive)/2} 83n {vcm+(threshold-overdrive)/2} 84n {vcm+(threshold+overdrive)/2})
vinn_src inn_s 0 pwl(0 {vcm-(threshold-overdrive)/2} 83n {vcm-(threshold-overdrive)/2} 84n {vcm-(threshold+overdrive)/2})
rinp inp_s inp 1k
rinn inn_s inn 1k

* trim at zero, through 1 kohm
vtrim_src trim_s 0 0
rtrim trim_s trim_lo 1k

* comparator core and bias
xbias vdd 0 vbn vbt bias
xcomp vdd 0 inp inn clk vbt vref trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo outp outn comparator

* outputs into register inputs
xregp qp qp_n 0 outp vdd vdd 0 sg13g2_dfrbp_1
xregn qn qn_n 0 outn vdd vdd 0 sg13g2_dfrbp_1

* The latch's own steps resolve the decision; a step of at most 250 ps
* elsewhere gave the same time within 0.7 % as 20 ps, in an eighth of the
* time.
.tran 20p 170n 0 250p

* first decision low, second high
.meas tran first_decision_v find v(outp) at=135n
.meas tran decision_s trig v(clk) val={vdd/2} rise=2 targ v(outp) val={vdd/2} rise=1 td=135n
.meas tran decision_ns param='decision_s*1e9'
.end
