# Self-test front end

The production test compares two peak detectors in lintu_pkdet with the StrongARM comparator in lintu_cmp, once in each of the amplifier's states (OFF, NOFB, FB with a second strobe against A's lower gain, and low gain). This note describes both cells and the offset bench, and lists what has been measured on the schematics so far.

## Peak detectors

Detectors A and B share one signal chain: an input coupling capacitor, a pMOS preamplifier, a coupling capacitor to the follower gate, one nMOS source follower (nfet_01v8, W/L = 1/0.5) and one 0.1 uA bleed. The chain ends in two 0.25 pF MIM hold capacitors, VDET for A and VREFD for B, each behind its own nMOS switch. This works because A and B never charge at the same time. A charges after RSTA falls and B charges while TRKB is high, and the sequencer never asserts TRKB while A is being read. The chain is set to A or B by TRKB alone:

| TRKB | follower gate biased at | shunt capacitor at the preamplifier input | follower drives |
|---|---|---|---|
| low (A) | VREF | switched in | VDET, once RSTA is low |
| high (B) | VTH | open | VREFD |

Both rest levels therefore come from the same follower and bleed, so their threshold and current mismatch cancel. The gate is biased through a 50 kohm res_high_po resistor that carries no DC current, and the two rest levels differ by the follower's DC gain times dTH (0.80 to 0.88 of dTH in the characterisation deck). Neither VREF nor VTH supplies DC current. The bias switches are lvt transmission gates. VTH is decoupled inside the cell with 2 pF because it arrives through about 1 kohm on the board.

OUT reaches the preamplifier through 160 fF. A 22 fF MIM capacitor is switched from the preamplifier input to VSS while A is selected, which sets A's gain to 0.88 of B's (the ratio of the earlier attenuator's k = 0.86 to B's coupling ratio of 0.975). Because A and B pass through the same preamplifier, the ratio depends only on the capacitors and holds at every corner (0.876 to 0.886). The load on OUT is 26 to 32 fF while A is selected and about 11 fF while B is.

The preamplifier is a pMOS common-source stage (pfet_01v8, W/L = 10/0.15) with about 1.5 kohm of source degeneration and a 28 um res_high_po load. IBD's mirror sinks 4 uA from a 1/10 replica of the input device, so the stage draws about 40 uA whenever IBD is on. Its gain from OUT to the follower gate at 500 MHz is 1.9 to 2.4 for A and 2.2 to 2.7 for B. It is there to raise the detector's conversion. A follower in weak inversion turns a gate tone of peak amplitude V into an output step of roughly Vt ln I0(V/(n Vt)), which is only about 0.3 of V at the 100 mV level that the attenuator used to deliver. With twice the amplitude at the gate the step is about 0.55 to 0.65 of the gate amplitude, which is more than one times OUT's amplitude, while dTH still reaches the gate at unity gain. The stage is pMOS because the follower detects the positive peak at the preamplifier output. That peak comes from a rise in the pMOS current, which cannot clip at cutoff.

RSTA and RSTB clear the hold capacitors to VSS through long nMOS switches. A's switch opens while RSTA or TRKB is high, so the clear switch never fights the follower. After release, the follower charges the capacitor back up to its rest level, or to the level set by the tone. Every logic input passes through two inverters inside the cell. At 0.1 uA and 0.25 pF, the ripple at 500 MHz is under 1 mV and the recharge time constant is near 70 ns, which leaves five to six time constants in A's 400 ns charging window.

A has a second, lower gain for the upper bound on the feedback. ALOW switches a 9.3 um x 9.3 um MIM capacitor (XCSL) from the preamplifier input to VSS through a 6 um nMOS, wide enough that its on-resistance barely moves the ratio. With both shunts in, A's gain is 0.466 to 0.477 of B's over the four corners (tests/cases/pkdet_ac.sp, the same run as the gain row of the table below). The sequencer raises ALOW only while A is in reset, in the second half of the FB state. While ALOW is high the load on OUT is 80 to 104 fF, against 28 to 35 fF with A at its first gain.

With the sequencer's schedule (doc/seq_notes.md) the four comparisons are as follows, with G the gain to the follower gate and f the follower's conversion:

| strobe | VDET | VREFD | VDET - VREFD | good die |
|---|---|---|---|---|
| OFF | VRD rest | VTH rest | about -0.85 dTH | 0 |
| NOFB | f(G_A A_NOFB) above VRD rest | VTH rest | positive once the tone is present | 1 |
| FB | f(G_A A_FB) above VRD rest | f(G_B A_NOFB) above VTH rest | positive only if A_FB exceeds about 1.13 A_NOFB | 1 |
| FB, second | f(G_A2 A_FB) above VRD rest | as above | positive only if A_FB exceeds about twice A_NOFB | 0 |

Note that with equal NOFB and FB tones the FB difference is negative for any monotonic chain, because G_A is below G_B and dTH adds to B. A die whose feedback is ineffective therefore reads 4'b0010. B is read at both FB strobes, so its droop and the comparator's kickback after the first FB strobe reach the second comparison (0.02 mV between the two strobes in the whole-circuit ptest at tt). The upper bound, what it catches and what it does not, is in doc/selftest_upper_bound.md.

## Comparator

The detectors sit between 0.16 V (ss_cold, at rest) and about 0.7 V (ff_cold, FB tone), so the comparator has a pMOS input pair (pfet_01v8, W/L = 20/0.5, about 2.6 mV pair sigma). CLK passes through the cell's own inverter. CLK high turns on the pMOS tail and releases the nMOS resets on both the pair drains and the latch outputs. A cross-coupled pMOS pair (W/L = 8/0.5) sits on the pair drains, and a cross-coupled lvt nMOS pair (W/L = 8/0.5) completes the latch. Both latch pairs are twice the width of the first cut, which took the latch's share of the offset from about 3.4 mV to about 2.4 mV. A standard-Vt nMOS pair took 5.2 ns to decide at ss_cold, so the lvt pair was chosen. Both latch outputs rest low during reset and feed a NOR SR latch, so OUTP is set when INP is above INN and holds until the next strobe.

## Offset bench

benches/offset.sp ramps INP - INN from -20 mV to +20 mV by 0.1 mV per strobe (one strobe every 40 ns, clock through 100 ohm with 200 ps edges). The common mode comes from a replica of the detector follower and bleed. Each input is driven through 10 kohm into 0.25 pF, which stands in for a held detector, and each output drives a minimum inverter. The bench finds the first strobe at which OUTP rises and prints vos_mv as the differential half a step below it, so the resolution is 0.1 mV. If the offset lies outside the ramp, the measure of the rise fails, and vos_mv fails with it.

## Measured figures

The whole-circuit figures of the present circuit (tone at -23 dBm, dTH = 18 mV, four strobes) are in doc/ptest.md, with ten mismatch samples at every corner in doc/ptest-mc.md, and their budget is in doc/selftest_upper_bound.md. The table below is the characterisation of the three-strobe cells (tone at -20 dBm, dTH = 15 mV, before A's second gain and the bias core's mismatch fix), kept because the cells' own figures did not change except where noted. The whole-circuit rows in it are from that circuit.

| figure | value | deck | corner |
|---|---|---|---|
| comparator offset sigma, 30 samples | 3.44 mV (range -7.95 to 7.55 mV) | benches/offset.sp through signoff | tt |
| windows with mismatch, 10 samples (mean and sigma) | OFF -15.4 and 1.0 mV, NOFB 103.7 and 4.9 mV, FB 45.1 and 4.1 mV, word 6 in every sample | ptest with the kit's mismatch switched on, seeds 1 to 10 | ss_hot |
| VTH - VREF on the die, same samples | 16.5 mV mean, 1.15 mV sigma (16.1 mV without mismatch) | as above | ss_hot |
| detector pair offset sigma | 0.31 mV | as above, OFF window less 0.936 times VTH - VREF | ss_hot |
| word with the feedback capacitor of MF tied to VSS | 2 (FB window -49.9 and -41.5 mV) | ptest with that fault | tt, ss_hot |
| VDET - VREFD at OFF, NOFB and FB strobes (115 mV NOFB, 158 mV FB) | -12.5, 111.2, 32.3 mV / -13.2, 111.1, 35.9 mV / -12.8, 161.9, 45.5 mV / -12.0, 112.8, 32.2 mV | benches/pkdet_char.sp | tt / ss_hot / ss_cold / ff_cold |
| word, and FB difference, with the FB tone equal to the NOFB tone (115 mV) | 2, with -32.4, -31.5, -35.5, -31.6 mV | benches/pkdet_char.sp with fb = 115m | tt, ss_hot, ss_cold, ff_cold |
| rest levels of A and B | 0.299 and 0.312, 0.245 and 0.258, 0.160 and 0.172, 0.345 and 0.357 V | benches/pkdet_char.sp | tt, ss_hot, ss_cold, ff_cold |
| conversion, A and B (step over gate peak) | 0.55 and 0.57, 0.55 and 0.56, 0.66 and 0.66, 0.57 and 0.58 | benches/pkdet_char.sp | tt, ss_hot, ss_cold, ff_cold |
| B droop, hold to FB strobe (1.38 us) | 0.59, 0.52, 0.56, 0.51 mV | benches/pkdet_char.sp | tt, ss_hot, ss_cold, ff_cold |
| decision time at the NOFB strobe, CLK to OUTP | 1.28, 1.84, 2.27, 0.91 ns | benches/pkdet_char.sp | tt, ss_hot, ss_cold, ff_cold |
| gain from IN to the follower gate at 500 MHz, A, B and A's second gain | 1.93, 2.19 and 1.03; 1.94, 2.19 and 1.04; 2.33, 2.64 and 1.24; 1.89, 2.15 and 1.00 | tests/cases/pkdet_ac.sp with signoff's corner headers, commit 7bbe5f3 | tt, ss_hot, ss_cold, ff_cold |
| load on IN at 500 MHz, A, B and A's second gain | 31, 15 and 92; 28, 15 and 80; 35, 15 and 104; 34, 14 and 104 fF | as above | tt, ss_hot, ss_cold, ff_cold |
| supply current of lintu_pkdet from VDD, IBD apart | 36.6, 38.3, 30.5, 35.4 uA | operating point of the cell alone | tt, ss_hot, ss_cold, ff_cold |

In the characterisation deck, OUT is a 40 ohm source into 1 pF that moves from 0.5 V (off) to 0.75 V (on) at the start of NOFB, and the sequencer's schedule is played from PWL sources through 100 ohm. Its tones are those of ptest at ss_hot, and VREF is exactly VDD/2. The differences are read 2 ns before each strobe. B's droop is measured from 20 ns after it starts holding. After the FB strobe, B moved by about 2 mV from the comparator's kickback in this deck. B is now read again at the second FB strobe; in the whole-circuit ptest at tt (commit 7bbe5f3) VREFD differs by only 0.02 mV between the two FB strobes. This deck was not rerun with the fourth strobe.

The mismatch samples were run on a copy of the ptest deck with the kit's mismatch switch on, because no row asks for ptest samples. Most of the spread of the OFF window comes from VREF, whose distance from VDD/2 varies by about 1.15 mV (sigma) with the bias block's mismatch. The detector pair's own share is what remains once that is taken out. With 3.44 mV for the comparator (its sigma at tt) and 0.31 mV for the pair, three sigma is about 10.4 mV, which the OFF window (13.0 mV at ff_cold) and the other two windows clear at every corner. The comparator's own offset at ff_cold is larger, and with it the OFF window there does not clear three sigma ("Upper bound on the feedback in the self-test", Budget).

## Not run

- Mismatch samples of ptest at corners other than ss_hot.
- IN's DC level at the ends of its range (0.4 V and 1.1 V), and IBD off in the OFF state.
- A tone other than 500 MHz.
