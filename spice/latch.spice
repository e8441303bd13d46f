* StrongARM latch

.subckt latch vdd vss inp inn clk outp outn

* clocked input stage
xinput vss inp inn clk dp dq latch_input

* regenerative pairs
xcn_p on op dp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcn_n op on dq vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp_p on op vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp_n op on vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset to vdd while clk is low
xrst_on on clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_op op clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_dp dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_dq dq clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* isolating inverters
* The set-reset latch loads its inputs differently in each state, which
* would leave the last decision as an offset, so it sits behind two
* inverters whose load does not depend on that state.
xion_n onb on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xion_p onb on vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xiop_n opb op vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xiop_p opb op vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xion2_n set onb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xion2_p set onb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xiop2_n rst opb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xiop2_p rst opb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* set-reset latch, srp = nand(set, srn)
xsrp_pa srp set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrp_pb srp srn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrp_na srp set srp_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrp_nb srp_mid srn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* srn = nand(rst, srp)
xsrn_pa srn rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrn_pb srn srp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrn_na srn rst srn_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrn_nb srn_mid srp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffers
xoutp_n outp srn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutp_p outp srn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoutn_n outn srp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutn_p outn srp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends latch

* Clocked tail and input pair, a cell of its own so that the noise
* testbench can bias exactly these devices.
.subckt latch_input vss inp inn clk dp dq

* clocked tail
* Drawn as two mirrored 2 um units, drains outside and sources inside, so
* that dp and dq each face a tail drain; the junction areas are the same.
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* Long and wide to keep its offset near 0.7 mV behind the preamp gain.
xin_p dp inp tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xin_n dq inn tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends latch_input
