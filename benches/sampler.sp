Sampler settling and tracking time constant

* supplies and references through 100 ohm
vdd vdd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref 100
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 100

* inputs through 1 kohm
* Full-scale step to mid-scale at the start of sampling, then small
* steps at nine levels across the range with the switches closed.
vinp_src vinp_s 0 pwl(0 1.0 122n 1.0 123n 0.5
+ 1000n 0.5 1001n 0 1150n 0 1151n 0.005 1300n 0.005 1301n 0.125 1450n 0.125 1451n 0.13
+ 1600n 0.13 1601n 0.25 1750n 0.25 1751n 0.255 1900n 0.255 1901n 0.375 2050n 0.375 2051n 0.38
+ 2200n 0.38 2201n 0.5 2350n 0.5 2351n 0.505 2500n 0.505 2501n 0.625 2650n 0.625 2651n 0.63
+ 2800n 0.63 2801n 0.75 2950n 0.75 2951n 0.755 3100n 0.755 3101n 0.875 3250n 0.875 3251n 0.88
+ 3400n 0.88 3401n 1 3550n 1 3551n 1.005)
vinn_src vinn_s 0 pwl(0 0 122n 0 123n 0.5
+ 1000n 0.5 1001n 1 1300n 1 1301n 0.875 1600n 0.875 1601n 0.75 1900n 0.75 1901n 0.625
+ 2200n 0.625 2201n 0.5 2500n 0.5 2501n 0.375 2800n 0.375 2801n 0.25 3100n 0.25 3101n 0.125
+ 3400n 0.125 3401n 0)
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* control phases from logic buffers
* Sampling from 123 ns, sampling instant at 685 ns, bottom switches open
* at 747 ns, then tracking again from 900 ns for the level sweep.
vtop_src top_s 0 pwl(0 0 122n 0 123n {vdd} 684.5n {vdd} 685.5n 0 899.5n 0 900.5n {vdd})
vbot_src bot_s 0 pwl(0 0 122n 0 123n {vdd} 746.5n {vdd} 747.5n 0 899.5n 0 900.5n {vdd})
vref_en_src ren_s 0 pwl(0 {vdd} 59.5n {vdd} 60.5n 0)
xbuf_top sample_top top_s vdd 0 sg13g2_buf_4
xbuf_bot sample_bot bot_s vdd 0 sg13g2_buf_4
xbuf_ren ref_en ren_s vdd 0 sg13g2_buf_4
xtie_hi code_hi vdd 0 sg13g2_tiehi
xtie_lo code_lo vdd 0 sg13g2_tielo

* DAC codes from the logic
* While ref_en is low each bottom plate is still joined to the rail of its
* own code, so the codes follow the logic: full scale (1023 and 1) from the
* last conversion, then mid-scale from the falling edge of the first
* sampling cycle.
vdown_src down_s 0 pwl(0 {vdd} 185n {vdd} 186n 0)
vup_src up_s 0 pwl(0 0 185n 0 186n {vdd})
xbuf_down code_down down_s vdd 0 sg13g2_buf_4
xbuf_up code_up up_s vdd 0 sg13g2_buf_4

* both sides
xsp vdd 0 vinp vcm topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd sample_bot sample_top sampler
xsn vdd 0 vinn vcm topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd sample_bot sample_top sampler
xdp vdd 0 vref topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd
+ code_hi code_down code_down code_down code_down code_down code_down code_down code_down code_down ref_en cdac
xdn vdd 0 vref topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd
+ code_up code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_down ref_en cdac

* top plates from the last sampling
* Every switch starts open, so without this the operating point has two
* floating nodes and fails at tt.
.ic v(topp)={vcm} v(topn)={vcm}

.tran 1n 3700n

* error at the sampling instant
.meas tran err_v find par('v(bp9)-v(topp)-v(bn9)+v(topn)-v(vinp_s)+v(vinn_s)') when v(sample_top)={vdd/2} fall=1
.meas tran settle_error_lsb param='abs(err_v)/1.953125m'

* tracking time constant at nine input levels
.meas tran tau_0 trig v(vinp_s) val=0.0025 rise=1 td=1100n targ par('v(bp9)-v(topp)') val={0.0+0.00316-vcm} rise=1 td=1100n
.meas tran tau_125 trig v(vinp_s) val=0.1275 rise=1 td=1400n targ par('v(bp9)-v(topp)') val={0.125+0.00316-vcm} rise=1 td=1400n
.meas tran tau_250 trig v(vinp_s) val=0.2525 rise=1 td=1700n targ par('v(bp9)-v(topp)') val={0.25+0.00316-vcm} rise=1 td=1700n
.meas tran tau_375 trig v(vinp_s) val=0.3775 rise=1 td=2000n targ par('v(bp9)-v(topp)') val={0.375+0.00316-vcm} rise=1 td=2000n
.meas tran tau_500 trig v(vinp_s) val=0.5025 rise=1 td=2300n targ par('v(bp9)-v(topp)') val={0.5+0.00316-vcm} rise=1 td=2300n
.meas tran tau_625 trig v(vinp_s) val=0.6275 rise=1 td=2600n targ par('v(bp9)-v(topp)') val={0.625+0.00316-vcm} rise=1 td=2600n
.meas tran tau_750 trig v(vinp_s) val=0.7525 rise=1 td=2900n targ par('v(bp9)-v(topp)') val={0.75+0.00316-vcm} rise=1 td=2900n
.meas tran tau_875 trig v(vinp_s) val=0.8775 rise=1 td=3200n targ par('v(bp9)-v(topp)') val={0.875+0.00316-vcm} rise=1 td=3200n
.meas tran tau_1000 trig v(vinp_s) val=1.0025 rise=1 td=3500n targ par('v(bp9)-v(topp)') val={1.0+0.00316-vcm} rise=1 td=3500n
.meas tran tau_mid_ns param='tau_500*1e9'
.meas tran tau_max_ns param='max(max(max(tau_0,tau_125),max(tau_250,tau_375)),max(max(tau_500,tau_625),max(max(tau_750,tau_875),tau_1000)))*1e9'
.meas tran tau_min_ns param='min(min(min(tau_0,tau_125),min(tau_250,tau_375)),min(min(tau_500,tau_625),min(min(tau_750,tau_875),tau_1000)))*1e9'
.meas tran tau_spread_ns param='tau_max_ns-tau_min_ns'

* stress on the top switch's bootstrap
* Pairs checked: boost_top to gate, boost_bot, pass_g and vdd; gate (the
* switch gate) to boost_bot, pass_g, vdd, vcm, gate_mid and topp; vdd to
* gate_mid. No other pair is checked, among them those of xpass_up and
* xpass_dn, which drive pass_g, and xbot_cm's vcm to boost_bot.
* gate_peak_v is also the NMOS gate-to-bulk voltage.
.meas tran stress_cap max par('abs(v(xsp.boost_top)-v(xsp.boost_bot))')
.meas tran stress_chg_gs max par('abs(v(xsp.gate)-v(xsp.boost_top))')
.meas tran stress_chg_gd max par('abs(v(xsp.gate)-v(vdd))')
.meas tran stress_chg_ds max par('abs(v(xsp.boost_top)-v(vdd))')
.meas tran stress_pass_gs max par('abs(v(xsp.pass_g)-v(xsp.boost_top))')
.meas tran stress_pass_gd max par('abs(v(xsp.pass_g)-v(xsp.gate))')
.meas tran stress_lift_gd max par('abs(v(xsp.gate)-v(vcm))')
.meas tran stress_lift_gs max par('abs(v(xsp.gate)-v(xsp.boost_bot))')
.meas tran stress_cas_gs max par('abs(v(vdd)-v(xsp.gate_mid))')
.meas tran stress_cas_ds max par('abs(v(xsp.gate)-v(xsp.gate_mid))')
.meas tran stress_top_gd max par('abs(v(xsp.gate)-v(topp))')
.meas tran stress_v param='max(max(max(stress_cap,stress_chg_gs),max(stress_chg_gd,stress_chg_ds)),max(max(max(stress_pass_gs,stress_pass_gd),max(stress_lift_gd,stress_lift_gs)),max(max(stress_cas_gs,stress_cas_ds),stress_top_gd)))'
.meas tran gate_peak_v max v(xsp.gate)

* boost just before the sampling instant
.meas tran boost_v find par('v(xsp.gate)-v(vcm)') at=680n

.end
