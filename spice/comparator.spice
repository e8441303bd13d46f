* Comparator core

.subckt comparator vdd vss inp inn clk vbt vref trim4 trim3 trim2 trim1 trim0 trim_search outp outn

* preamp with trim on its load taps
xpreamp vdd vss inp inn amp_p amp_n tap_p tap_n vbt preamp
xtrim vdd vss vref vbt tap_p tap_n trim4 trim3 trim2 trim1 trim0 trim_search trimdac

* decision
xlatch vdd vss amp_p amp_n clk outp outn latch

.ends comparator
