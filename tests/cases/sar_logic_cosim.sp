SAR logic through d_cosim, two conversions

* Logic model
* ngspice lowers the case of sim_args, so the run folder holds a lower-case link to the .vvp.
.model sar_rtl d_cosim simulation="ivlng" sim_args=["sar_logic.vvp"]
* The bridge reads x between in_low and in_high, and an x on clk is a second edge to the
* logic, so both thresholds sit at mid-supply.
.model to_digital adc_bridge in_low=0.6 in_high=0.6
.model to_analog dac_bridge out_low=0 out_high=1.2

* Clock, reset and decisions
* Rising edges cross mid-supply at 100.5 ns + k 125 ns. rst_n rises between edges at 300 ns.
* cmp follows the pattern of codes 718 and 301, each bit set 20 ns after its latch edge.
vclk clk 0 pulse(0 1.2 100n 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 300n 0 301n 1.2)
vcmp cmp 0 pwl(0 0 1245n 0 1246n 1.2 1370n 1.2 1371n 0 1495n 0 1496n 1.2 1745n 1.2 1746n 0
+ 1995n 0 1996n 1.2 2370n 1.2 2371n 0 3370n 0 3371n 1.2 3495n 1.2 3496n 0 3745n 0 3746n 1.2
+ 3870n 1.2 3871n 0 3995n 0 3996n 1.2 4245n 1.2 4246n 0 4370n 0 4371n 1.2)

* Bridges and logic
ainputs [clk rst_n cmp] [clk_d rst_n_d cmp_d] to_digital
alogic [clk_d rst_n_d cmp_d]
+ [sample_top_d sample_bot_d ref_en_d
+ dac_p9_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d
+ dac_n9_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+ latch_clk_d
+ data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ valid_d] sar_rtl
aoutputs [sample_top_d sample_bot_d ref_en_d latch_clk_d valid_d
+ dac_p9_d dac_n9_d dac_p0_d dac_n0_d
+ data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d]
+ [sample_top sample_bot ref_en latch_clk valid dac_p9 dac_n9 dac_p0 dac_n0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0] to_analog

.control
tran 0.5n 4700n

* Phase edges of the first conversion
meas tran top_open_ns when v(sample_top)=0.6 fall=1
meas tran bot_open_ns when v(sample_bot)=0.6 fall=1
meas tran ref_close_ns when v(ref_en)=0.6 rise=1
meas tran latch_first_ns when v(latch_clk)=0.6 rise=1
meas tran latch_tenth_ns when v(latch_clk)=0.6 rise=10
meas tran ref_open_ns when v(ref_en)=0.6 fall=1
meas tran bot_close_ns when v(sample_bot)=0.6 rise=2
meas tran valid_rise_ns when v(valid)=0.6 rise=1
meas tran valid_fall_ns when v(valid)=0.6 fall=1
meas tran latch_eleventh_ns when v(latch_clk)=0.6 rise=11
meas tran dac_p9_mid find v(dac_p9) at=1200n
meas tran dac_n9_mid find v(dac_n9) at=1200n
meas tran dac_p0_mid find v(dac_p0) at=1200n
meas tran dac_n0_mid find v(dac_n0) at=1200n

* Codes at each valid
let first = 0
let second = 0
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran first_bit find v(data$bit) at=2540n
  meas tran second_bit find v(data$bit) at=4540n
  let first = first + (first_bit gt 0.6) * 2^$bit
  let second = second + (second_bit gt 0.6) * 2^$bit
end

* Report
let top_open_ns = top_open_ns * 1e9
let bot_open_ns = bot_open_ns * 1e9
let ref_close_ns = ref_close_ns * 1e9
let latch_first_ns = latch_first_ns * 1e9
let latch_tenth_ns = latch_tenth_ns * 1e9
let latch_eleventh_ns = latch_eleventh_ns * 1e9
let ref_open_ns = ref_open_ns * 1e9
let bot_close_ns = bot_close_ns * 1e9
let valid_rise_ns = valid_rise_ns * 1e9
let valid_fall_ns = valid_fall_ns * 1e9
print top_open_ns bot_open_ns ref_close_ns latch_first_ns latch_tenth_ns latch_eleventh_ns
print ref_open_ns bot_close_ns valid_rise_ns valid_fall_ns
print dac_p9_mid dac_n9_mid dac_p0_mid dac_n0_mid
echo first_code = $&first
echo second_code = $&second
.endc

.end
