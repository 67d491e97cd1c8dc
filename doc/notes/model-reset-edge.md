# Model bench: cold start stuck at ss

At ss the first model bench run never asserted lock: the band stayed at its reset code 8 and the feedback divider gave one edge. The testbench initialised `rst_n` to 0 in its declaration, so the logic's asynchronous resets saw no falling edge at time 0. The feedback-domain flops then held P as unknown, the counter model loaded state 0, which is a terminal count on every pclk edge, and fb stayed high, so the feedback reset synchroniser never got the clock edges it needed. At tt the same run happened to lock.

We now drive `rst_n` low from an initial block at time 0, which is an edge, as a power-on reset is. The ss cold start then locks in band 1 at 1.594 us.
