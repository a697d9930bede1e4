# Production-test sequencer

lintu_seq steps the amplifier through three states (OFF, NOFB and FB) and latches the comparator's decisions into a 4-bit result. A run starts two clocks after the first rising CLK edge that samples TEST high and lasts 66 clocks, which is 6.6 us at the tester's 10 MHz. Every control is registered from the next state and cycle, so it changes only on a rising CLK edge and never glitches into the analog switches. Between runs the block is in mission mode, where AMP_EN follows EN_REQ, FB_EN, RSTA and RSTB are high, and TRKB, CMP_CLK and ALOW are low. The same levels are held in reset, except that AMP_EN is low.

The cycle numbers below count from 0 at the start of each state.

| state | cycles | AMP_EN | FB_EN | RSTA high | ALOW high | CMP_CLK high | captured at the end of |
|---|---|---|---|---|---|---|---|
| OFF | 0-19 | 0 | 0 | 0-9 | never | 14 | 15 (result[0]) |
| NOFB | 0-19 | 1 | 0 | 0-9 | never | 14 | 15 (result[1]) |
| FB | 0-25 | 1 | 1 | 0-9 and 15-19 | 15-25 | 14 and 24 | 15 (result[2]) and 25 (result[3]) |

Detector B is cleared by RSTB in OFF cycles 0-3 and tracks OUT while TRKB is high, in OFF cycles 4-9 and NOFB cycles 16-19. It then holds the NOFB peak through the whole FB state, and both FB strobes compare against it. DONE rises with the last capture at the end of FB cycle 25. RESULT and DONE clear when a run starts and hold until the next one.

The first FB comparison is the lower bound on the feedback that we had before. The second one is its upper bound. At cycle 15 we put A back into reset and raise ALOW, which selects A's lower gain, and A then charges from the FB tone again from cycle 20. The strobe at cycle 24 sets result[3] only if the FB tone seen through the lower gain still beats B's NOFB peak by the threshold, so a set bit means the feedback is too strong. ALOW changes only while RSTA is high, because a gain step while A charges would leave a wrong peak on the hold capacitor. It rises together with the second reset and falls when the run ends and RSTA goes back high.

| bit | state and strobe | good die |
|---|---|---|
| result[0] | OFF, cycle 14 | 0 |
| result[1] | NOFB, cycle 14 | 1 |
| result[2] | FB, cycle 14 | 1 |
| result[3] | FB at A's lower gain, cycle 24 | 0 |

A good die therefore reads 4'b0110, and a die whose feedback transistor gets no signal reads 4'b0010 (doc/ptest-nofb.md). A set result[3] (4'b1110) means that the feedback is too strong, but a clear bit 3 does not prove the opposite: doc/selftest_upper_bound.md gives the over-fed copies that the whole-circuit bench catches and those it passes.

`make seq-test` runs the self-checking testbench (tests/seq/tb_lintu_seq.sv), which compares every output with a cycle model on every clock, runs all 16 result words, and checks that ALOW only moves while RSTA is high. The d_cosim smoke deck (tests/seq/cosim_smoke.sp, run by tests/test_seq.py) plays the words 4'b0110 and 4'b1010 through the logic bridges.
