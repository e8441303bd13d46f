# Icarus limits met by the logic testbench

Three Icarus Verilog 13 limits came up while the SAR logic testbench was written.

- `$isunknown` on a concatenation returned 1 although every bit was 0 or 1, so the reset test failed on a clean design. The testbench now flags unknown bits with the reduction XOR (`^bits === 1'bx`), which gives the right answer.
- `wait (queue.size() == 0)` stopped vvp with "vvp_fun_anyedge_aa: recv_object(...) not implemented". The testbench polls the queues once a clock instead.
- The kit's cell models in sg13g2_stdcell.v use `ifnone` with edge-sensitive paths in their specify blocks, which Icarus does not support. The gate-level run compiles with `-gno-specify`, so it checks function with zero delay and no timing.
