* Resistively loaded preamp

* Sized by scripts/size_preamp.py from the tt gm/ID tables:
*   bandwidth alone: RL 137 kohm, gm 29 uS, ID 1.9 uA, sigma 1.35 mV at L = 4 um
*   offset sets the area: WL = 30.4 um2, and L = 4 um needs the least current
*   in bias units: 4 fingers of 2/4 um a side, tail 8 units, gm/ID 14.6,
*   gm 58.5 uS, RL 74 kohm, 37 MHz, Cgg 203 fF, sigma 0.97 mV
* The loads are drawn at 78 kohm, 5 % above the table value, which puts the
* gain at tt on 4.0 in the preamp check.

.subckt preamp vdd vss inp inn outp outn vbn

* input pair, 4 x 2/4 um a side in common-centroid order (WL for 0.97 mV)
xm1a outn inp tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1b outn inp tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2a outp inn tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2b outp inn tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2c outp inn tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2d outp inn tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1c outn inp tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1d outn inp tail vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* loads, 78 kohm for a gain of 4
xrp vdd outp vss rppd w=0.5u l=152u
xrn vdd outn vss rppd w=0.5u l=152u

* tail, eight bias units (8 uA at tt)
xmt1 tail vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2 tail vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt3 tail vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt4 tail vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt5 tail vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt6 tail vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt7 tail vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt8 tail vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
