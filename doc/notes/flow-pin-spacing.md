# Routing left one Metal3 spacing violation at a side pin

## Cause

With pins on all four edges, the clk pin on the right edge sat beside a via stack from the followpins to the power ring. One Metal3 spacing violation there stayed open from the third to the twenty-sixth of 27 detailed routing iterations, and the flow ended with one violation.

## Fix

The pins are placed on the top and bottom edges only (`PLACE_PINS_ARGS` in `flow/config.mk`). Routing then ends clean after four iterations.
