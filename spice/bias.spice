* Constant-gm bias

* Unit sink: sg13_lv_nmos w=2u l=4u with its gate on vbn, 1.0 uA at tt
* (0.6 uA at ss_cold, 1.6 uA at ff_hot). Mirror only whole units of this
* size, because a wider device at the same gate voltage draws more than twice
* the current per micron.
* vbt biases the same units at half that current, for tails that need a
* lower saturation voltage.

.subckt bias vdd vss vbn vbt

* reference diode, two units, vbn
xm1a vbn vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1b vbn vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* degenerated side, eight units (K = 4)
xm2a gate vbn source vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2b gate vbn source vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2c gate vbn source vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2d gate vbn source vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2e gate vbn source vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2f gate vbn source vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2g gate vbn source vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2h gate vbn source vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gm-setting resistor, about 37 kohm
xrs source vss vss rppd w=0.5u l=72u

* pmos mirror, 1:1, long for output resistance
xm3 gate gate vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 vbn gate vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* half-density output, vbt
* xm5 copies the two-unit current into a four-unit diode, so a unit on vbt
* carries half a unit current: at ff_hot its saturation voltage falls from
* 0.21 to 0.18 V (kit model, one device at 125 C).
xm5 vbt gate vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6a vbt vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6b vbt vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6c vbt vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6d vbt vbt vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up
* xsu3 pulls the mirror gate into vbn while vbn is low. Once the loop runs,
* xsu2 holds start low and xsu3 is off. xsu1 is long, so the branch leaks
* well under a unit current.
xsu1 start vbn vdd vdd sg13_lv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsu2 start vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsu3 gate start vbn vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
