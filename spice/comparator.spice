* Comparator core

.subckt comparator vdd vss inp inn clk vbt vref trim4 trim3 trim2 trim1 trim0 trim_search outp outn

* preamp with trim on its outputs
xpreamp vdd vss inp inn amp_p amp_n vbt preamp
xtrim vdd vss vref vbt amp_p amp_n trim4 trim3 trim2 trim1 trim0 trim_search trimdac

* estimated wire load, preamp to latch and trim DAC
* About 60 um of routing a side, near 10 fF, drawn as the smallest
* practical cap_cmim until the core is extracted.
xwire_p amp_p vss cap_cmim w=2.6u l=2.6u
xwire_n amp_n vss cap_cmim w=2.6u l=2.6u

* decision
xlatch vdd vss amp_p amp_n clk outp outn latch

.ends comparator
