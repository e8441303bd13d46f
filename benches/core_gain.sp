Preamp gain of the drawn comparator core

.include ../spice/comparator.spice

* bias from its schematic, as a fixture of this bench
* The bias is not drawn, and a listed cell without a layout would hold the
* row on the schematic, so the deck brings its netlist itself.
.include ../spice/bias.spice

* bias and the comparator core, latch in reset
xbias vdd 0 vbn vbt bias
xcmp vdd 0 inp inn clk vbt vref trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo decp decn comparator
rclk 0 clk 100

* reference and trim code 0
vref_src vref_s 0 {vref}
rref vref_s vref 100
rtrim 0 trim_lo 1k

* inputs at vcm through 1 kohm
vcm cm 0 {vcm}
vdp inpsrc cm dc 0
vdn innsrc cm dc 0
rinp inpsrc inp 1k
rinn innsrc inn 1k

vsup vdd 0 {vdd}
.option method=gear reltol=1e-4

.control
* measure the gain and its sign from +-1 mV
alter vdp dc = 1m
alter vdn dc = -1m
op
let high = v(xcmp.amp_p) - v(xcmp.amp_n)
set high = $&high
alter vdp dc = -1m
alter vdn dc = 1m
op
let gain_dc = ($high - (v(xcmp.amp_p) - v(xcmp.amp_n)))/4m
let out_cm_v = (v(xcmp.amp_p) + v(xcmp.amp_n))/2
print gain_dc out_cm_v
.endc

.end
