Top plate hold at both ends of the swing

* supplies, vcm through 100 ohm
vdd vdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 100
vin_src vin_s 0 0.5
rin vin_s vin 1k
xtie_lo lo vdd 0 sg13g2_tielo

* switches open, top plates left at the extremes of the first decision
* Each top plate carries its array, 3.7 pF, as one kit capacitor.
xhigh vdd 0 vin vcm top_high bh9 bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bh0 bhd lo lo sampler
xlow vdd 0 vin vcm top_low bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 bld lo lo sampler
xc_high top_high 0 cap_cmim w=49.6u l=49.6u
xc_low top_low 0 cap_cmim w=49.6u l=49.6u
.ic v(top_high)={vcm+0.5} v(top_low)={vcm-0.5}

* one clock cycle, as in the first decision
.tran 1n 125n
.meas tran droop_high find par('vcm+0.5-v(top_high)') at=125n
.meas tran droop_low find par('v(top_low)-vcm+0.5') at=125n
.meas tran droop_lsb param='max(abs(droop_high),abs(droop_low))/1.953125m'

.end
