Preamp gain, bandwidth and headroom

.include ../spice/comparator.spice

* bias and the comparator core
* The preamp is loaded as in the product: the trim DAC's switches and
* dummies, the estimated wire and the latch all sit on its outputs.
xbias vdd 0 vbn vbt bias
xcmp vdd 0 inp inn clk vbt vref trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo decp decn comparator
vclk clksrc 0 0
rclk clksrc clk 100

* reference for the trim DAC's replica, trim code 0 from the host's register
vref_src vref_s 0 {vref}
rref vref_s vref 100
vtrim_src trim_s 0 0
rtrim trim_s trim_lo 1k

* inputs at vcm through 1 kohm
vcm cm 0 {vcm}
vdp inpsrc cm dc 0 ac 0.5
vdn innsrc cm dc 0 ac -0.5
rinp inpsrc inp 1k
rinn innsrc inn 1k

vsup vdd 0 {vdd}
.option method=gear reltol=1e-4

* one tail unit outside the core, for the saturation voltage
* The extracted core's devices carry no names to probe, so a unit with the
* same gate and its drain set to the tail's voltage stands in.
vprobe_d probe_d 0 0
xprobe probe_d vbt 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start every operating point from a decided latch
* With clk high and a small input, the solver otherwise lands on the
* latch's metastable point at ss_cold.
.nodeset v(xcmp.xlatch.on)={vdd} v(xcmp.xlatch.op)=0

.control
save all @n.xprobe.nsg13_lv_nmos[vdss] @n.xprobe.nsg13_lv_nmos[ids]

* operating point, latch in reset
op
let tail_v = v(xcmp.xpreamp.tail)
set tail_v = $&tail_v
alter vprobe_d dc = $tail_v
op
let out_cm_v = (v(xcmp.amp_p) + v(xcmp.amp_n))/2
let tail_ua = 16e6*@n.xprobe.nsg13_lv_nmos[ids]
let headroom_v = v(xcmp.xpreamp.tail) - @n.xprobe.nsg13_lv_nmos[vdss]
let tail_v = v(xcmp.xpreamp.tail)
print out_cm_v tail_ua tail_v headroom_v
let supply = v(vdd)
set supply = $&supply

* gain and its sign from +-1 mV
alter vdp dc = 1m
alter vdn dc = -1m
op
let high = v(xcmp.amp_p) - v(xcmp.amp_n)
set high = $&high
alter vdp dc = -1m
alter vdn dc = 1m
op
let gain_dc = ($high - (v(xcmp.amp_p) - v(xcmp.amp_n)))/4m
print gain_dc
alter vdp dc = 0
alter vdn dc = 0

* bandwidth with the latch in reset
ac dec 50 100k 1g
let diff = vm(xcmp.amp_p, xcmp.amp_n)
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
let latch_split_v = abs(v(xcmp.xlatch.on) - v(xcmp.xlatch.op))
print latch_split_v
ac dec 50 100k 1g
let diff = vm(xcmp.amp_p, xcmp.amp_n)
meas ac gain_eval find diff at=100k
let corner = gain_eval/sqrt(2)
meas ac bw_eval when diff=corner fall=1
let bw_eval_mhz = bw_eval/1e6
print bw_eval_mhz
.endc

.end
