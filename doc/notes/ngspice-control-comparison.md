# Comparison read as redirection in a control block

The d_cosim smoke deck first decoded the output code with `let first = first + (first_bit > 0.6) * 2^$bit`. ngspice takes `>` in a control line as output redirection, so the `let` failed and the code read 0 although the data outputs were right. The deck now uses the `gt` operator.
