# Production-test sequencer

lintu_seq steps the amplifier through four states (OFF, NOFB, FB and LG) and latches the comparator's decisions into a 5-bit result. A run starts two clocks after the first rising CLK edge that samples TEST high and lasts 86 clocks, which is 8.6 us at the tester's 10 MHz. Every control is registered from the next state and cycle, so it changes only on a rising CLK edge and never glitches into the analog switches. Between runs the block is in mission mode, where AMP_EN follows EN_REQ and LG follows LG_REQ (each one clock later), FB_EN, RSTA and RSTB are high, and TRKB, CMP_CLK and ALOW are low. The same levels are held in reset, except that AMP_EN and LG are low.

The cycle numbers below count from 0 at the start of each state.

| state | cycles | AMP_EN | FB_EN | LG | RSTA high | ALOW high | CMP_CLK high | captured at the end of |
|---|---|---|---|---|---|---|---|---|
| OFF | 0-19 | 0 | 0 | 0 | 0-9 | never | 14 | 15 (result[0]) |
| NOFB | 0-19 | 1 | 0 | 0 | 0-9 | never | 14 | 15 (result[1]) |
| FB | 0-25 | 1 | 1 | 0 | 0-9 and 15-19 | 15-25 | 14 and 24 | 15 (result[2]) and 25 (result[3]) |
| LG | 0-19 | 1 | 1 | 1 | 0-9 | never | 14 | 15 (result[4]) |

Detector B is cleared by RSTB in OFF cycles 0-3 and tracks OUT while TRKB is high, in OFF cycles 4-9 and NOFB cycles 16-19. It then holds the NOFB peak through the FB and LG states, and all three later strobes compare against it. DONE rises at the end of LG cycle 19. RESULT and DONE clear when a run starts and hold until the next one.

The first FB comparison is the lower bound on the feedback that we had before. The second one is its upper bound. At cycle 15 we put A back into reset and raise ALOW, which selects A's lower gain, and A then charges from the FB tone again from cycle 20. The strobe at cycle 24 sets result[3] only if the FB tone seen through the lower gain still beats B's NOFB peak by the threshold, so a set bit means the feedback is too strong. ALOW changes only while RSTA is high, because a gain step while A charges would leave a wrong peak on the hold capacitor. It rises together with the second reset and falls with the reset at the start of LG.

The LG state checks the amplifier's low-gain mode. LG rises on the same edge as RSTA, and A stays in reset for the first 10 cycles while the amplifier settles into the new mode (under 300 ns). A then charges at its first gain, and the strobe at cycle 14 compares it with B's held NOFB peak. In low gain the stage turns MF off itself, so FB_EN stays high as in mission mode. A good die's low gain is well under its NOFB gain and result[4] reads 0. A die whose gain does not step stays in FB, and the comparison is then the first FB comparison over again, so result[4] reads 1 on every die that sets result[2]. LG falls when the run ends, while RSTA goes back high.

| bit | state and strobe | good die |
|---|---|---|
| result[0] | OFF, cycle 14 | 0 |
| result[1] | NOFB, cycle 14 | 1 |
| result[2] | FB, cycle 14 | 1 |
| result[3] | FB at A's lower gain, cycle 24 | 0 |
| result[4] | LG, cycle 14 | 0 |

A good die therefore reads 5'b00110. A die whose feedback transistor gets no signal read 4'b0010 with the four-bit sequencer (doc/ptest-nofb.md), and with the LG state, which turns MF off anyway, it reads 5'b00010 (make ptest-nofb at 3f978ce, LG window -252.4 mV). A set result[3] (5'b01110) means that the feedback is too strong, but a clear bit 3 does not prove the opposite: doc/selftest_upper_bound.md gives the over-fed copies that the whole-circuit bench catches and those it passes. A set result[4] (5'b10110) means that the gain does not step down.

## LG window

The LG window is VDET - VREFD 1 ns before the LG strobe. With k = 0.88 the ratio of A's first gain to B's, it is roughly f(k A_LG) - f(A_NOFB) - 0.85 dTH, where f is the detectors' shared conversion and A_LG and A_NOFB are OUT's amplitudes in the two states. A good die must keep the window below zero by three sigma of the comparator's offset (3.44 mV sigma at tt) and of the detector pair's (0.31 mV sigma at ss_hot), 10.4 mV together, and by three sigma of the window's own spread over mismatch. The good die has k A_LG near a third of A_NOFB, so its window sits more than 140 mV beyond that line at every corner. A die whose gain does not step stays in FB, so its LG window is the FB window again and has the FB bit's margin above zero. The bit flips once k A_LG passes roughly A_NOFB plus dTH. It therefore tells that the mode changes, not how large the step is: at tt the low-gain swing on OUT would have to rise to about 1 dB over the NOFB swing, while the design's is 8.6 dB under it.

The windows below are from `signoff sim signoff/lintu.toml ptest --schematic --samples 0` at commit ecee2c9 with the LG state added to the sequencer, every cell on its schematic. OUT is peak to peak over the 200 ns before each strobe, and the FB window of the same run is given beside the LG window.

| corner | OUT in NOFB | OUT in LG | LG window | margin over 10.4 mV | FB window | word |
|---|---|---|---|---|---|---|
| tt | 317 mV | 118 mV | -178.7 mV | 168.3 mV | 132.2 mV | 5'b00110 |
| ss_hot | 307 mV | 118 mV | -167.7 mV | 157.3 mV | 72.8 mV | 5'b00110 |
| ss_cold | 331 mV | 128 mV | -220.0 mV | 209.6 mV | 125.2 mV | 5'b00110 |
| ff_cold | 284 mV | 116 mV | -152.9 mV | 142.5 mV | 186.8 mV | 5'b00110 |

With the stage, loop and buffer extracted, the CI run of `signoff run signoff/lintu.toml` at commit 3f978ce (rows function and function_tt, no mismatch) reads 5'b00110 at every corner with LG windows of -163.5, -158.2, -201.8 and -137.6 mV at tt, ss_hot, ss_cold and ff_cold (FB windows 98.8, 53.1, 100.5 and 139.0 mV). The planted fault lg_stuck (tests/faults/lg_stuck.patch, drawn and in the schematic) fails row function_tt in the same run's faults check.

A copy whose first LG inverter has its input tied to VSS, so that the stage never leaves high gain, reads 5'b10110 with an LG window of +132.1 mV at tt and +72.5 mV at ss_hot, against FB windows of +132.2 and +72.8 mV in the same runs. In the tt run of the design, OUT's swing is within 3% of its final value 200 ns after LG rises, and OUTD's mean within 5 mV of its final level, well inside A's 1 us of reset. A is still charging at the LG strobe (VDET rises by 11 mV over the last 200 ns), so it reads a few millivolts under its settled level, which favours a clear bit. B's held level 1 ns before the LG strobe is 0.3 mV under its level before the first FB strobe.

`make seq-test` runs the self-checking testbench (tests/seq/tb_lintu_seq.sv), which compares every output with a cycle model on every clock, runs all 32 result words, toggles EN_REQ and LG_REQ during runs, resets the block in NOFB, FB and LG, and checks that ALOW and LG only move while RSTA is high. The d_cosim smoke deck (tests/seq/cosim_smoke.sp, run by tests/test_seq.py) plays the words 5'b00110 and 5'b11010 through the logic bridges and reads LG in FB, in LG, in mission mode with LG_REQ high, and in the next run's OFF state.

## Not run

- The LG window with mismatch (make ptest-mc). The window's margin is over 127 mV beyond the 10.4 mV of the comparator and detectors at every corner without mismatch, against a spread of the other windows of a few millivolts sigma, but no mismatch run covers it (signoff/pending, row selftest-budget).
- A die whose gain steps only in part, for example with the RL shunt open.
