Preamp recovery from a full-scale decision

.include ../spice/comparator.spice

* supplies and reference through 100 ohm
vdd vdd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref 100
xvref_wire vref 0 cap_cmim w=5u l=5u

* latch clock from a logic output cell, 8 MHz
vclk_src clk_s 0 pulse(0 {vdd} 99.5n 1n 1n 61.5n 125n)
rclk clk_s clk_in 100
xclk_buf clk clk_in vdd 0 sg13g2_buf_2
xclk_wire clk 0 cap_cmim w=3.5u l=3.5u

* trim at zero from the host's register
vtrim_src trim_s 0 0
rtrim trim_s trim_lo 1k

xbias vdd 0 vbn vbt bias

* top plates
* Each comparator input is a 3.7 pF plate driven through 500 ohm, the
* array behind its most significant switch. The plates of copies a sit
* at the full-scale first decision, vcm +- 0.5 V, and move to a residue
* of 0.25 LSB of the other sign 3 ns after the falling clock edge, as the
* DAC does. Copies b hold that residue from the start, so the
* difference between a and b at the second edge is the recovery error.
* The residues are taken from the core's own threshold, which the bench's
* command bisects as a first decision after idle and sets here.
.param threshold=0
.param residue = {0.25*1.953125m}
.param low = {threshold-residue}
.param high = {threshold+residue}
vap1 ap1_s 0 pwl(0 {vcm+0.5} 164.5n {vcm+0.5} 167.5n {vcm+low/2})
van1 an1_s 0 pwl(0 {vcm-0.5} 164.5n {vcm-0.5} 167.5n {vcm-low/2})
vap2 ap2_s 0 pwl(0 {vcm-0.5} 164.5n {vcm-0.5} 167.5n {vcm+high/2})
van2 an2_s 0 pwl(0 {vcm+0.5} 164.5n {vcm+0.5} 167.5n {vcm-high/2})
vbp1 bp1_s 0 {vcm+low/2}
vbn1 bn1_s 0 {vcm-low/2}
vbp2 bp2_s 0 {vcm+high/2}
vbn2 bn2_s 0 {vcm-high/2}
rap1 ap1_s ap1 500
ran1 an1_s an1 500
rap2 ap2_s ap2 500
ran2 an2_s an2 500
rbp1 bp1_s bp1 500
rbn1 bn1_s bn1 500
rbp2 bp2_s bp2 500
rbn2 bn2_s bn2 500
xcap1 ap1 0 cap_cmim w=49.6u l=49.6u
xcan1 an1 0 cap_cmim w=49.6u l=49.6u
xcap2 ap2 0 cap_cmim w=49.6u l=49.6u
xcan2 an2 0 cap_cmim w=49.6u l=49.6u
xcbp1 bp1 0 cap_cmim w=49.6u l=49.6u
xcbn1 bn1 0 cap_cmim w=49.6u l=49.6u
xcbp2 bp2 0 cap_cmim w=49.6u l=49.6u
xcbn2 bn2 0 cap_cmim w=49.6u l=49.6u

* four comparator cores, outputs into logic inputs
xa1 vdd 0 ap1 an1 clk vbt vref trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo oa1 oa1_b comparator
xa2 vdd 0 ap2 an2 clk vbt vref trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo oa2 oa2_b comparator
xb1 vdd 0 bp1 bn1 clk vbt vref trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo ob1 ob1_b comparator
xb2 vdd 0 bp2 bn2 clk vbt vref trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo ob2 ob2_b comparator
xla1 qa1 oa1 vdd 0 sg13g2_inv_1
xla2 qa2 oa2 vdd 0 sg13g2_inv_1
xlb1 qb1 ob1 vdd 0 sg13g2_inv_1
xlb2 qb2 ob2 vdd 0 sg13g2_inv_1

.tran 1n 290n

* preamp outputs just before the second edge, and the gain from copies b
.meas tran out_a1 find par('v(xa1.amp_p)-v(xa1.amp_n)') at=224n
.meas tran out_a2 find par('v(xa2.amp_p)-v(xa2.amp_n)') at=224n
.meas tran out_b1 find par('v(xb1.amp_p)-v(xb1.amp_n)') at=224n
.meas tran out_b2 find par('v(xb2.amp_p)-v(xb2.amp_n)') at=224n
.meas tran gain param='(out_b2-out_b1)/(2*residue)'
.meas tran recovery_error_lsb param='max(abs(out_a1-out_b1),abs(out_a2-out_b2))/gain/1.953125m'

* second decisions of a and b must agree
* Copies b must decide low and high, one each, or the comparison tests
* nothing; each that does not counts two.
.meas tran dec_a1 find v(oa1) at=280n
.meas tran dec_a2 find v(oa2) at=280n
.meas tran dec_b1 find v(ob1) at=280n
.meas tran dec_b2 find v(ob2) at=280n
.meas tran holding_wrong param='(dec_b1 > vdd/2)+(dec_b2 < vdd/2)'
.meas tran decisions_wrong param='(abs(dec_a1-dec_b1) > vdd/2)+(abs(dec_a2-dec_b2) > vdd/2)+2*holding_wrong'

.end
