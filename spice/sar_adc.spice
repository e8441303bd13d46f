* SAR ADC analog core

.subckt sar_adc vdd vss vinp vinn vref vcm sample_top sample_bot ref_en latch_clk
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim4 trim3 trim2 trim1 trim0 trim_search cmp

* bias
xbias vdd vss vbn vbt bias

* estimated wire loads, reference and common-mode lines
* Each runs past both arrays, about 250 um, near 40 fF.
xvref_wire vref vss cap_cmim w=5u l=5u
xvcm_wire vcm vss cap_cmim w=5u l=5u

* positive array
xsamp_p vdd vss vinp vcm top_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd sample_bot sample_top sampler
xdac_p vdd vss vref top_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 ref_en cdac

* negative array
xsamp_n vdd vss vinn vcm top_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd sample_bot sample_top sampler
xdac_n vdd vss vref top_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ref_en cdac

* comparator
* top_p falls as vinp rises, so it goes to the inverting input and cmp is
* high when the input lies above the DAC's trial level.
xcmp vdd vss top_n top_p latch_clk vbt vref trim4 trim3 trim2 trim1 trim0 trim_search cmp cmp_b comparator

.ends sar_adc
