* Offset trim DAC

.subckt trimdac vdd vss vref vbt outp outn trim4 trim3 trim2 trim1 trim0 trim_search

* reference divider, taps 29 mV apart around 0.6 V
* About 4 uA from vref. Lengths put the taps at 0.5855 and 0.6145 of vref
* with the contact heads included. The spacing centres the extracted
* core's step between its corners.
xrtop vref tap_high vss rppd w=1u l=370.45u
xrmid tap_high tap_low vss rppd w=1u l=27.6u
xrbot tap_low vss vss rppd w=1u l=561.45u

* replica of the preamp input pair, same units and tail
* The high tap side draws delta = gm x 29 mV more than the low side.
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
* even at l=20u, so every group has a cascode from this rail, which holds
* its sink drain near the unit diode's own.
xcd1 cascode cascode unit_gate vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcd2 cascode cascode unit_gate vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* unit diode, twenty units, so one unit carries delta / 40
* Every unit of a group steers between the outputs, so moving one unit
* moves the difference current by two units. The taps see half the load,
* so one trim step is 2 x delta / 40 / gm / 2 = 0.73 mV at the input.
* Units are w=1u l=20u, for about 2 % current mismatch at 44 nA.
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

* sinks, two equal groups a bit
* Group a of a bit sinks from outp and group b from outn while the bit is
* off, so the outputs always share the same total current and their
* common mode does not follow the code.
xsa0 sink_a0 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa1_1 sink_a1 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa1_2 sink_a1 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2_1 sink_a2 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2_2 sink_a2 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2_3 sink_a2 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2_4 sink_a2 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3_1 sink_a3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3_2 sink_a3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3_3 sink_a3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3_4 sink_a3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3_5 sink_a3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3_6 sink_a3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3_7 sink_a3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3_8 sink_a3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb0 sink_b0 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb1_1 sink_b1 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb1_2 sink_b1 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2_1 sink_b2 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2_2 sink_b2 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2_3 sink_b2 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2_4 sink_b2 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb3_1 sink_b3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb3_2 sink_b3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb3_3 sink_b3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb3_4 sink_b3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb3_5 sink_b3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb3_6 sink_b3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb3_7 sink_b3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb3_8 sink_b3 unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* half-unit sinks for trim_search, two units in series each
xsah1 sink_ah unit_gate half_a vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsah2 half_a unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbh1 sink_bh unit_gate half_b vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbh2 half_b unit_gate vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sign
xsign_bn sign_b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsign_bp sign_b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsign_n sign sign_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsign_p sign sign_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* gate rail for the steering cells
* A copy of the cascode rail on its own branch. A code change takes the
* charge of the steering gates from it, and when that came from the
* cascode rail itself, the unit diode gate moved and every sink was 5 %
* low for microseconds. Four units at two and a half times the unit
* density put it about 35 mV above the cascode rail, which moves every
* sink by the same 1 %.
xpg gate_rail sense vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xgd1 gate_rail gate_rail rail_low vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgd2 gate_rail gate_rail rail_low vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgu1 rail_low rail_low vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgu2 rail_low rail_low vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgu3 rail_low rail_low vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgu4 rail_low rail_low vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_rail_cap gate_rail vss cap_cmim w=11.5u l=11.5u

* steering cells
* Each group's sink feeds a pair of cascodes, one drain on each output tap,
* and its gates steer the current. The outputs always carry the same
* drains, on or off, so the latch's kick meets the same capacitance
* whatever the code. Lengths follow the group's current, so the
* conducting cascode runs at the density of the cascode diodes. They are
* as narrow as the kit allows, short of the eight-unit pair, because at
* 0.3 um wide the longer ones moved the threshold by up to 0.04 mV for each
* group that the code steered, through their channel charge under the
* latch's kick.
* The gates swing between vss and the gate rail, driven by a nand and an
* inverter on that rail, with their wells on it too.
* group a0
xka0p outp stay_a0 sink_a0 vss sg13_lv_nmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xka0n outn leave_a0 sink_a0 vss sg13_lv_nmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsa0_pa stay_a0 trim0 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa0_pb stay_a0 sign_b gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa0_na stay_a0 trim0 stay_a0_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa0_nb stay_a0_mid sign_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xla0_p leave_a0 stay_a0 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xla0_n leave_a0 stay_a0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* group b0
xkb0n outn stay_b0 sink_b0 vss sg13_lv_nmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkb0p outp leave_b0 sink_b0 vss sg13_lv_nmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb0_pa stay_b0 trim0 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb0_pb stay_b0 sign gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb0_na stay_b0 trim0 stay_b0_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb0_nb stay_b0_mid sign vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlb0_p leave_b0 stay_b0 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlb0_n leave_b0 stay_b0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* group a1
xka1p outp stay_a1 sink_a1 vss sg13_lv_nmos w=0.15u l=1.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xka1n outn leave_a1 sink_a1 vss sg13_lv_nmos w=0.15u l=1.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsa1_pa stay_a1 trim1 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa1_pb stay_a1 sign_b gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa1_na stay_a1 trim1 stay_a1_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa1_nb stay_a1_mid sign_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xla1_p leave_a1 stay_a1 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xla1_n leave_a1 stay_a1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* group b1
xkb1n outn stay_b1 sink_b1 vss sg13_lv_nmos w=0.15u l=1.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkb1p outp leave_b1 sink_b1 vss sg13_lv_nmos w=0.15u l=1.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb1_pa stay_b1 trim1 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb1_pb stay_b1 sign gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb1_na stay_b1 trim1 stay_b1_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb1_nb stay_b1_mid sign vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlb1_p leave_b1 stay_b1 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlb1_n leave_b1 stay_b1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* group a2
xka2p outp stay_a2 sink_a2 vss sg13_lv_nmos w=0.15u l=0.625u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xka2n outn leave_a2 sink_a2 vss sg13_lv_nmos w=0.15u l=0.625u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsa2_pa stay_a2 trim2 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa2_pb stay_a2 sign_b gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa2_na stay_a2 trim2 stay_a2_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa2_nb stay_a2_mid sign_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xla2_p leave_a2 stay_a2 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xla2_n leave_a2 stay_a2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* group b2
xkb2n outn stay_b2 sink_b2 vss sg13_lv_nmos w=0.15u l=0.625u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkb2p outp leave_b2 sink_b2 vss sg13_lv_nmos w=0.15u l=0.625u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb2_pa stay_b2 trim2 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb2_pb stay_b2 sign gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb2_na stay_b2 trim2 stay_b2_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb2_nb stay_b2_mid sign vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlb2_p leave_b2 stay_b2 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlb2_n leave_b2 stay_b2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* group a3
xka3p outp stay_a3 sink_a3 vss sg13_lv_nmos w=0.3u l=0.625u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xka3n outn leave_a3 sink_a3 vss sg13_lv_nmos w=0.3u l=0.625u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa3_pa stay_a3 trim3 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa3_pb stay_a3 sign_b gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa3_na stay_a3 trim3 stay_a3_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsa3_nb stay_a3_mid sign_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xla3_p leave_a3 stay_a3 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xla3_n leave_a3 stay_a3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* group b3
xkb3n outn stay_b3 sink_b3 vss sg13_lv_nmos w=0.3u l=0.625u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkb3p outp leave_b3 sink_b3 vss sg13_lv_nmos w=0.3u l=0.625u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb3_pa stay_b3 trim3 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb3_pb stay_b3 sign gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb3_na stay_b3 trim3 stay_b3_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb3_nb stay_b3_mid sign vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlb3_p leave_b3 stay_b3 gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlb3_n leave_b3 stay_b3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* group ah
xkahp outp stay_ah sink_ah vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkahn outn leave_ah sink_ah vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsah_pa stay_ah trim_search gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsah_pb stay_ah sign gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsah_na stay_ah trim_search stay_ah_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsah_nb stay_ah_mid sign vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlah_p leave_ah stay_ah gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlah_n leave_ah stay_ah vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* group bh
xkbhn outn stay_bh sink_bh vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkbhp outp leave_bh sink_bh vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsbh_pa stay_bh trim_search gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsbh_pb stay_bh sign_b gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsbh_na stay_bh trim_search stay_bh_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsbh_nb stay_bh_mid sign_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlbh_p leave_bh stay_bh gate_rail gate_rail sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlbh_n leave_bh stay_bh vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends trimdac
