* Bottom-plate sampler, one side

.subckt sampler vdd vss vin vcm top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd sample_bot sample_top

* bottom switch drive
* Both polarities come from one input so that NMOS and PMOS open together.
xbot_a_n sb_x sample_bot vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbot_a_p sb_x sample_bot vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbot_b_n sb_on sb_x vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.6p ad=1.6p ps=11.4u pd=11.4u
xbot_b_p sb_on sb_x vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.2p ad=3.2p ps=19.4u pd=19.4u
xbot_c_n sb_off sb_on vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.6p ad=1.6p ps=11.4u pd=11.4u
xbot_c_p sb_off sb_on vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.2p ad=3.2p ps=19.4u pd=19.4u

* input gates, width follows the bit weight
* L = 0.3 um gives the lowest mid-scale resistance at ss, 1.08 V, -40 C
* (short devices lose to the reverse short-channel rise of Vth there).
* 128 um of total width keeps the spread of the time constant under 1 ns.
xn9 vin sb_on b9 vss sg13_lv_nmos w=64u l=0.3u ng=16 as=12.8p ad=12.8p ps=75.6u pd=75.6u
xp9 vin sb_off b9 vdd sg13_lv_pmos w=64u l=0.3u ng=16 as=12.8p ad=12.8p ps=75.6u pd=75.6u
xn8 vin sb_on b8 vss sg13_lv_nmos w=32u l=0.3u ng=8 as=6.4p ad=6.4p ps=38.1u pd=38.1u
xp8 vin sb_off b8 vdd sg13_lv_pmos w=32u l=0.3u ng=8 as=6.4p ad=6.4p ps=38.1u pd=38.1u
xn7 vin sb_on b7 vss sg13_lv_nmos w=16u l=0.3u ng=4 as=3.2p ad=3.2p ps=19.4u pd=19.4u
xp7 vin sb_off b7 vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=3.2p ad=3.2p ps=19.4u pd=19.4u
xn6 vin sb_on b6 vss sg13_lv_nmos w=8u l=0.3u ng=2 as=1.6p ad=1.6p ps=10u pd=10u
xp6 vin sb_off b6 vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=1.6p ad=1.6p ps=10u pd=10u
xn5 vin sb_on b5 vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp5 vin sb_off b5 vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn4 vin sb_on b4 vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp4 vin sb_off b4 vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3 vin sb_on b3 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 vin sb_off b3 vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 vin sb_on b2 vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 vin sb_off b2 vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1 vin sb_on b1 vss sg13_lv_nmos w=0.25u l=0.3u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xp1 vin sb_off b1 vdd sg13_lv_pmos w=0.25u l=0.3u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xn0 vin sb_on b0 vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp0 vin sb_off b0 vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnd vin sb_on bd vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd vin sb_off bd vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input bus wire, estimated 40 fF
xcbus vin vss cap_cmim w=5u l=5u

* top switch drive
* The later stages only drive the gates of the bootstrap's small devices.
xtop_a_n st_x sample_top vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtop_a_p st_x sample_top vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtop_b_n st_on st_x vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtop_b_p st_on st_x vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtop_c_n st_off st_on vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtop_c_p st_off st_on vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* boost capacitor
* About 300 fF, some ten times the gate node, so the gate rises by 0.85 to
* 0.9 vdd. A MOS capacitor would take a seventh of the area, but its gate
* current at ff, 125 C drains the gate during long tracking phases. The
* bottom plate goes on the driven node.
xboost boost_top boost_bot cap_cmim w=14u l=14u

* charge to vdd while open
* The wells of the PMOS devices on boost_top are tied to it, so no
* junction opens when it rises above vdd. The charger is narrow because
* it leaks the boosted node at ff, 125 C and has microseconds to recharge.
xchg boost_top gate vdd boost_top sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbot_dn boost_bot st_off vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* lift onto vcm while closed
* The pass gate follows boost_bot, so it sees vdd at most. Its pull-down
* is driven from st_on rather than from the boosted gate, to start the loop.
* Sized to close the switch within 1 ns at ss, -40 C.
xbot_cm vcm gate boost_bot vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpass boost_top pass_g gate boost_top sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpass_up pass_g st_on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpass_dn pass_g st_on boost_bot vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* discharge the gate
* The cascode at vdd keeps the devices below it within vdd while the gate
* sits near vcm + vdd. Two devices under it cut the ff, 125 C leakage that
* would droop the gate. Widths of 1 um still open the switch in 0.5 ns.
xgate_cas gate vdd gate_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_dn gate_mid st_off gate_low vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_dn2 gate_low st_off vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top plate to vcm
* 10 um gives about 150 ohm at ss, -40 C with the boosted gate. The
* leakage at the 0.1 V end of the swing (0.6 nA/um at ff, 125 C) bounds
* the width. Longer devices have a lower threshold and leak more.
xnt vcm gate top vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends sampler
