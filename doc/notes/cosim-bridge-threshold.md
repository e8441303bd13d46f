# Clock seen twice through adc_bridge

The first d_cosim run of the SAR logic counted two cycles for every clock period, never closed the reference switches and left the top plates open after the first conversion. The clock's adc_bridge had in_low = 0.3 V and in_high = 0.9 V, and the bridge outputs an unknown state between the two. Icarus takes 0 to x and x to 1 as two rising edges, so the cycle counter stepped by two and the falling-edge phases never matched.

Both thresholds are now set to mid-supply (0.6 V at 1.2 V), so every bridge input switches straight between 0 and 1. Any deck that drives the logic through d_cosim must do the same.
