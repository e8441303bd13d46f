Preamp gain, bandwidth and headroom

* bias and preamp
xbias vdd 0 vbn bias
xpre vdd 0 inp inn outp outn vbn preamp

* latch as the load
xlatch vdd 0 outp outn clk decp decn latch
vclk clksrc 0 0
rclk clksrc clk 100

* inputs at vcm through 1 kohm
vcm cm 0 {vcm}
vdp inpsrc cm dc 0 ac 0.5
vdn innsrc cm dc 0 ac -0.5
rinp inpsrc inp 1k
rinn innsrc inn 1k

vsup vdd 0 {vdd}
.option method=gear reltol=1e-4

* start every operating point from a decided latch
* With clk high and a small input, the solver otherwise lands on the
* latch's metastable point at ss_cold.
.nodeset v(xlatch.on)={vdd} v(xlatch.op)=0

.control
save all @n.xpre.xmt1.nsg13_lv_nmos[vdss] @n.xpre.xmt1.nsg13_lv_nmos[ids]

* operating point, latch in reset
op
let out_cm_v = (v(outp) + v(outn))/2
let tail_ua = 8e6*@n.xpre.xmt1.nsg13_lv_nmos[ids]
let tail_v = v(xpre.tail)
let headroom_v = v(xpre.tail) - @n.xpre.xmt1.nsg13_lv_nmos[vdss]
print out_cm_v tail_ua tail_v headroom_v
let supply = v(vdd)
set supply = $&supply

* gain and its sign from +-1 mV
alter vdp dc = 1m
alter vdn dc = -1m
op
let high = v(outp) - v(outn)
set high = $&high
alter vdp dc = -1m
alter vdn dc = 1m
op
let gain_dc = ($high - (v(outp) - v(outn)))/4m
print gain_dc
alter vdp dc = 0
alter vdn dc = 0

* bandwidth with the latch in reset
ac dec 50 100k 1g
let diff = vm(outp, outn)
meas ac gain find diff at=100k
let corner = gain/sqrt(2)
meas ac bw when diff=corner fall=1
let bw_mhz = bw/1e6
print bw_mhz

* bandwidth with the latch decided
* The input pair conducts only while clk is high, so this is the heavier load.
alter vclk dc = $supply
alter vdp dc = 1m
alter vdn dc = -1m
op
let latch_split_v = abs(v(xlatch.on) - v(xlatch.op))
print latch_split_v
ac dec 50 100k 1g
let diff = vm(outp, outn)
meas ac gain_eval find diff at=100k
let corner = gain_eval/sqrt(2)
meas ac bw_eval when diff=corner fall=1
let bw_eval_mhz = bw_eval/1e6
print bw_eval_mhz
.endc

.end
