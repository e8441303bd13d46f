* Resistively loaded preamp

* Sized by scripts/size_preamp.py from the tt gm/ID tables:
*   bandwidth alone: RL 137 kohm, gm 29 uS, ID 1.9 uA, sigma 1.35 mV at L = 4 um
*   offset sets the area: WL = 30.4 um2, and L = 4 um needs the least current
*   in bias units: 4 fingers of 2/4 um a side, tail 8 units, gm/ID 14.6,
*   gm 58.5 uS, RL 74 kohm, 37 MHz, Cgg 203 fF, sigma 0.97 mV
* The eight-unit tail of the printout is built as sixteen units at half the
* unit current, the same 8 uA (see the tail below).
* The loads are drawn at 78 kohm, 5 % above the table value, which puts the
* gain at tt on 4.0 in the preamp check.

.subckt preamp vdd vss inp inn outp outn tapp tapn vbt

* input pair, 4 x 2/4 um a side in common-centroid order (WL for 0.97 mV)
xm1a outn inp tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1b outn inp tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2a outp inn tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2b outp inn tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2c outp inn tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2d outp inn tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1c outn inp tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1d outn inp tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* loads, 78 kohm for a gain of 4, tapped at the middle
* The trim DAC feeds the taps, which swing half as far as the outputs. On
* the extracted core, a full-scale decision moved the DAC's sink nodes
* through its cascodes when it fed the outputs, and their wiring gave
* back 0.31 LSB at the next decision.
xrp_top vdd tapp vss rppd w=0.5u l=76u
xrp_bottom tapp outp vss rppd w=0.5u l=76u
xrn_top vdd tapn vss rppd w=0.5u l=76u
xrn_bottom tapn outn vss rppd w=0.5u l=76u

* output clamp
* A full-scale first decision steers the whole tail into one load and
* dropped that output to 0.33 V at ff_hot, which crushed the trim DAC's
* cascodes. The diodes hold the outputs within a threshold of each other,
* about 0.4 V, and sit off near balance.
xclamp_p outp outp outn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclamp_n outn outn outp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, sixteen units on vbt, each at half a unit current (8 uA at tt)
* At full density the tail sat 0.08 V above its saturation voltage at
* ff_hot; half the density gives it the 0.1 V of the headroom row.
xmt1 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt3 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt4 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt5 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt6 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt7 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt8 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt9 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt10 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt11 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt12 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt13 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt14 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt15 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt16 tail vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
