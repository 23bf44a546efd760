# flow: setup at the slow library

With the platform's defaults the routed logic failed setup at ss_n40C_1v60 by up to 0.67 ns on the compare into at_last (make flow, then bench flow). ABC had mapped against the typical library, extract_fa had turned the LFSR taps and the compare into half adders, the seed bit sat on a set flop (1.45 ns from clock to output at slow, against 0.93 ns for a reset flop), and the compare used OR4 and NOR4 cells with four PMOS in series (up to 1.5 ns at slow).

Fix: flow/config.mk maps against the slow library with no adder map, and keeps set flops, OR4 and NOR4 out, so the seed bit is a reset flop between inverters. Utilisation went from 40% to 60%, which doubled the slack. With the kit's dlclkp_1 as the clock gate, setup slack is then 0.18 ns at slow and 0.91 ns at fast, and the worst path runs from the LFSR state into at_last (bench flow in the CI run of 7be3889).
