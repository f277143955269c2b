# HYDRAC design failures

Each entry gives what failed, its cause and the fix, in the order met.

## 1. Tail current 12 % low at typical and 26 % low at slow_cold

The first bias block mirrored iref through a plain nfet diode, a pfet mirror and a four-unit nfet diode. The unit cell carried 176 uA instead of 200 uA at typical and 148 uA at slow_cold (cascode_op). The tails sit at 0.35 to 0.8 V of drain voltage while every diode sat at its gate voltage, and at 0.35 um the nfet's length modulation moved the current by about 0.3 per volt. The pfet mirror lost a further 6 to 14 % for the same reason.

Fix: the four-unit vbias diode carries a native nfet_03v3_nvt above it, which holds the diode drains near 0.4 V, close to the tails' own drain voltage. The input and times-four mirror take the same native cascode, and the pfet mirror moved to l = 1 um. The cell now carries 201, 185 and 213 uA at typical, slow_cold and fast_hot.

## 2. Transmitter deck at 43 CPU seconds per simulated ns

The first timing run of both arrays, the bias and the balun took 868 s for 20 ns. The deck asked for a 5 ps print step, which ngspice also takes as its largest internal step, and it ran the default Sparse solver on 19,400 equations.

Fix: a 50 ps print step, so that the time step follows the truncation error alone, and KLU through the configuration's spice options. The same circuit then ran at 7 s per ns.

## 3. ngspice killed by the kernel with nine runs in parallel

Nine transmitter runs at once ended with one ngspice killed for lack of memory. Each run holds 2.9 GB, because ngspice copies the kit's binned model cards into every device instance, and nine runs asked for 26 GB of the machine's 24 GB.

Fix: the Makefile passes `-j` to `signoff run` as the smaller of the core count and the free memory over 3.0 GB, seven on this machine with nothing else running.

## 4. Code-edge offsets of 0.625 and 0.875 found no full-code segment

With reset shortened to 5 ns, a code edge 0.625 or 0.875 of a clk_code period ahead of the first capture fell while reset was still asserted. The measurement counts only code changes after reset, so tx_modes had no (63,63) segment and refused every figure.

Fix: `make offsets` captures at the second clk_code edge after reset (t_capture = 19.15 ns), which leaves every lead after reset.
