* Offset trim DAC

.subckt trimdac vdd vss vref vbt outp outn trim4 trim3 trim2 trim1 trim0 trim_search

* reference divider, taps 30 mV apart around 0.6 V
* About 4 uA from vref. Lengths put the taps at 0.585 and 0.615 of vref
* with the contact heads included.
xrtop vref tap_high vss rppd w=1u l=370u
xrmid tap_high tap_low vss rppd w=1u l=28.5u
xrbot tap_low vss vss rppd w=1u l=561u

* replica of the preamp input pair, same units and tail
* The high tap side draws delta = gm x 30 mV more than the low side.
xra1 sense tap_high replica_tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra2 sense tap_high replica_tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb1 mirror tap_low replica_tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb2 mirror tap_low replica_tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb3 mirror tap_low replica_tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb4 mirror tap_low replica_tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra3 sense tap_high replica_tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra4 sense tap_high replica_tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt1 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt2 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt3 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt4 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt5 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt6 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt7 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt8 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt9 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt10 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt11 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt12 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt13 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt14 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt15 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt16 replica_tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica load mirror, eight pmos units a side
* Units are w=8u l=4u, wide enough to keep the replica drains near
* 0.6 V at ss, 1.08 V, -40 C.
xpb1 mirror mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb2 mirror mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb3 mirror mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb4 mirror mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb5 mirror mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb6 mirror mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb7 mirror mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb8 mirror mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpa1 sense mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpa2 sense mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpa3 sense mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpa4 sense mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpa5 sense mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpa6 sense mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpa7 sense mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpa8 sense mirror vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* difference diode, four units
* It supplies the deficit delta at sense, at nearly the density of the
* load mirror, so both replica drains sit at the same voltage.
xpd1 sense sense vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpd2 sense sense vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpd3 sense sense vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpd4 sense sense vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* delta / 2 into the unit diode
xpo1 cascode sense vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpo2 cascode sense vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascode bias, two diodes at ten units each
* The sinks lose about 15 % of their current per 0.6 V of drain voltage
* even at l=20u, so the enable switches run as cascodes from this rail
* and hold every sink drain near the unit diode's own.
xcd1 cascode cascode unit_gate vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcd2 cascode cascode unit_gate vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* unit diode, twenty units, so one unit carries delta / 40
* Units are w=1u l=20u, for about 2 % current mismatch at 45 nA.
xnd1 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd2 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd3 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd4 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd5 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd6 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd7 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd8 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd9 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd10 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd11 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd12 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd13 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd14 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd15 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd16 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd17 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd18 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd19 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd20 unit_gate unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* binary sinks
xs0 sink0 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1a sink1 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1b sink1 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2a sink2 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2b sink2 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2c sink2 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2d sink2 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3a sink3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3b sink3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3c sink3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3d sink3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3e sink3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3f sink3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3g sink3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3h sink3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* half-unit sink, two units in series
xsh1 sink_half unit_gate half_mid vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsh2 half_mid unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink cascodes
* Lengths follow the bit weight, so every cascode runs at the density of
* the cascode diodes and every sink drain sits at the same voltage.
xk0 cascode_top0 cascode sink0 vss sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk1 cascode_top1 cascode sink1 vss sg13_lv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk2 cascode_top2 cascode sink2 vss sg13_lv_nmos w=0.3u l=2.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk3 cascode_top3 cascode sink3 vss sg13_lv_nmos w=0.3u l=1.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkh cascode_top_half cascode sink_half vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sign drive
xsign_bn sign_b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsign_bp sign_b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsign_n sign sign_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsign_p sign sign_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* enable drive
xoff0_n off0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff0_p off0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoff1_n off1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff1_p off1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoff2_n off2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff2_p off2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoff3_n off3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff3_p off3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoff_half_n off_half trim_search vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff_half_p off_half trim_search vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* enable switches, pmos
* A disabled bit's switch has its gate at vdd, above its source near the
* preamp output, so it leaks nothing. An nmos switch at vgs = 0 leaks
* about half a unit at ff, 1.32 V, 125 C.
xen0 steer0 off0 cascode_top0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xen1 steer1 off1 cascode_top1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xen2 steer2 off2 cascode_top2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xen3 steer3 off3 cascode_top3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xenhalf steer_half off_half cascode_top_half vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* dump switches, pmos
* A disabled sink keeps its current, taken from vdd, so its cascode and
* drain stay biased. Switched off instead, a 20 nA sink took microseconds
* to recharge its cascode, and a code was not settled at the next test.
xdump0 cascode_top0 trim0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdump1 cascode_top1 trim1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdump2 cascode_top2 trim2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdump3 cascode_top3 trim3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdumphalf cascode_top_half trim_search vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* steering switches, pmos, smallest size
* The preamp outputs sit at 0.8 to 1.0 V, where a pmos with its gate at
* vss is well on at every corner and an nmos is not. The latch kicks
* both outputs by a few hundred mV when it fires, so any capacitance
* that the code moves from one output to the other becomes an offset.
* Each bit therefore has a dummy node on the other output.
xsp0 outp sign_b steer0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn0 outn sign steer0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp1 outp sign_b steer1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn1 outn sign steer1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp2 outp sign_b steer2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn2 outn sign steer2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp3 outp sign_b steer3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn3 outn sign steer3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* half unit on the other side
xsphalf outp sign steer_half vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsnhalf outn sign_b steer_half vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* dummy steering paths, without sinks
* Each mirrors its bit's switches and cascode on the other output, and
* its enable follows the bit, so both outputs carry the same capacitance
* whatever the code.
xdp0 outp sign dummy0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdn0 outn sign_b dummy0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xde0 dummy0 off0 dummy_top0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdk0 dummy_top0 cascode dummy_sink0 vss sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp1 outp sign dummy1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdn1 outn sign_b dummy1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xde1 dummy1 off1 dummy_top1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdk1 dummy_top1 cascode dummy_sink1 vss sg13_lv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp2 outp sign dummy2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdn2 outn sign_b dummy2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xde2 dummy2 off2 dummy_top2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdk2 dummy_top2 cascode dummy_sink2 vss sg13_lv_nmos w=0.3u l=2.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp3 outp sign dummy3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdn3 outn sign_b dummy3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xde3 dummy3 off3 dummy_top3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdk3 dummy_top3 cascode dummy_sink3 vss sg13_lv_nmos w=0.3u l=1.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdphalf outp sign_b dummy_half vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdnhalf outn sign dummy_half vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdehalf dummy_half off_half dummy_top_half vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdkhalf dummy_top_half cascode dummy_sink_half vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends trimdac
