# Upper bound on the feedback in the self-test

The first circuit's self-test only checked that the feedback raises OUT by more than
1/k (the FB bit). A copy of that circuit with MF twice as wide had an input resistance
of -690 ohm at ff_cold and still read 3'b110. We added a second comparison in the FB
state against a lower gain of detector A. Its bit (result[3]) must stay 0, so a good
die reads 4'b0110. The three states and their first three bits are unchanged. This note
gives the schedule, the second gain, the tone, the budget of both FB thresholds with
mismatch, and what the upper bound catches and what it does not. A reviewer with no
part in the change read its first version by arithmetic; the findings (UB-1 to UB-9)
and what was done with them are in doc/design_review.rst.

## Schedule

The FB state grows from 20 to 26 clocks. After the first FB strobe, A goes back into
reset with ALOW high and charges again from cycle 20, and the second strobe at cycle 24
compares it with B's held NOFB peak. The LG state, which checks the amplifier's low-gain
mode, came later and follows FB (doc/seq_notes.md gives its bit and window).

| state | cycles | AMP_EN FB_EN LG | RSTA high | ALOW high | strobes | bits |
|---|---|---|---|---|---|---|
| OFF | 0-19 | 0 0 0 | 0-9 | never | 14 | result[0] = 0 |
| NOFB | 0-19 | 1 0 0 | 0-9 | never | 14 | result[1] = 1 |
| FB | 0-25 | 1 1 0 | 0-9, 15-19 | 15-25 | 14, 24 | result[2] = 1, result[3] = 0 |
| LG | 0-19 | 1 1 1 | 0-9 | never | 14 | result[4] = 0 |

ALOW changes only while RSTA is high, so a gain step never lands on a charging hold
capacitor. A run takes 86 clocks (8.6 us at 10 MHz), and a good die reads 5'b00110. The
words elsewhere in this note are from runs of the four-bit sequencer, whose run took 66
clocks. B is read at both FB strobes, so its droop and the comparator's kickback after
the first FB strobe reach the second comparison. In a probe copy of the ptest deck at tt
(commit 7bbe5f3, waveform read once), VREFD 1 ns before the two FB strobes differs by
0.02 mV. The same run shows ALOW rising with the second reset at 6.05 us and falling
with the run's end at 7.15 us, and A still charging at the second strobe: VDET rises by
13 mV over its last 200 ns, so A reads about 3 mV under its settled level, in the
direction that makes result[3] less likely. The first FB strobe has the same 400 ns of
charging.

## Detector A's second gain

ALOW switches a 9.3 um x 9.3 um MIM capacitor (XCSL) from the preamplifier input of
lintu_pkdet to VSS through a 6 um nMOS. With A's first shunt also in, A's gain is 0.47
of B's. The switch is wide so that its on-resistance (about 1 kohm in a first cut with
a 0.84 um switch) no longer sets the ratio, and the ratio now holds over corners:

| corner | A over B | A's second gain over B | load on OUT, second gain |
|---|---|---|---|
| tt | 0.883 | 0.471 | 92 fF |
| ss_hot | 0.889 | 0.477 | 80 fF |
| ss_cold | 0.884 | 0.470 | 104 fF |
| ff_cold | 0.878 | 0.466 | 104 fF |

These are from tests/cases/pkdet_ac.sp at 500 MHz with signoff's corner headers, at
commit 7bbe5f3. The load is there only while ALOW is high, in the self-test.

## Tone and threshold

The tone is now -23 dBm and dTH 18 mV. At -20 dBm OUTD swung about 0.9 V peak-to-peak
in FB and the stage compressed, so the FB/NOFB ratio depended on each die's operating
point. At ss_cold the FB window then spread with a sigma of 30.5 mV over ten mismatch
samples, and one sample read 4'b0010 (make ptest-mc at commit 7b05ec9 with the tone at
-20 dBm). At -23 dBm the same ss_cold samples give a sigma of 21.2 mV and 86.6 mV at the
least. dTH went from 15 to 18 mV because the OFF window (-10.7 mV at tt and -9.5 mV at
ff_cold) was under three sigma of the comparator and the detector pair (10.9 mV).

## What the ratio can and cannot tell

With the source conductance Gs = 20 mS, OUT's gain is roughly proportional to
1/|Gs + Yin|, so the FB/NOFB ratio is r = |Gs + Yin,NOFB|/|Gs + Yin,FB|. Once the match
holds, Gs is as large as the feedback-reduced Yin,FB. At 500 MHz part of the feedback
term is a susceptance, so r depends on the magnitude only and is not monotonic in the
feedback's strength. The table gives r from the small-signal gain at 500 MHz for
copies with MF and its four degeneration strips repeated (scratch decks on signoff's
corner headers, cells at commit dae23ec).

| feedback, times the design's | r tt | r ss_hot | r ss_cold | r ff_cold |
|---|---|---|---|---|
| 1 (design) | 1.88 | 1.64 | 1.81 | 2.16 |
| 1.5 | 2.10 | 1.85 | 1.95 | 2.38 |
| 2 | 2.24 | 2.03 | 2.01 | 2.48 |
| 2.5 | 2.23 | 2.12 | 1.97 | 2.42 |
| 3 | 2.09 | 2.08 | 1.85 | 2.24 |
| 4 | 1.69 | 1.77 | 1.53 | 1.78 |

r peaks near twice the design's feedback and falls back to the design's value near
three to four times, while the input conductance keeps falling (S11 is above 0 dB at
170 MHz at every corner with three times the feedback). The design's own r spreads over
the corners (1.64 to 2.16) about as much as doubling the feedback moves it at one
corner. A threshold that passes the good die at ff_cold with its mismatch therefore
cannot fail the doubled copy at tt, and no threshold on r alone catches a die with
three or four times the feedback.

MF drawn twice as wide with its four strips kept is a milder case. Its degeneration
holds its effective transconductance to about 1.05 to 1.2 times the design's (fitted
from r), it keeps Re(Zin) positive, and its S11 is -8.9 dB at ff_cold, inside the
specification's -8 dB but outside the -9 dB circle that the design keeps as room for
extraction (scratch decks as above, cells at commit 4b32e9e). Its r lies within 4 to
10 % of the design's, which no threshold with the offsets below can separate.

## Budget

The second gain was set from the good die first, on the schematic: at ff_cold, where the
design's FB2 window is highest, it must stay below three sigma of the comparator offset
(3.44 mV) and of the window's own spread over the mismatch samples. The windows below are
VDET - VREFD 1 ns before each strobe, from make ptest-mc at commit 04b44db with the core
extracted and the bias of the range and board work (doc/ptest-mc.md, ten samples a corner); the schematic's run at 7bbe5f3 gave FB2
at ff_cold -17.7 mV, 4.2 mV over its three sigma. Three sigma combines the window's spread over the samples with
the comparator's 3.44 mV (its sigma at tt), and a window must clear it on its own side.

| corner | window | design | ten samples | sigma | three sigma | margin over it |
|---|---|---|---|---|---|---|
| tt | OFF (below) | -12.4 mV | -14.2 to -11.4 mV | 0.86 mV | 10.6 mV | +1.8 mV |
| tt | NOFB (above) | 163.8 mV | 143.9 to 164.5 mV | 5.82 mV | 20.3 mV | +143.5 mV |
| tt | FB (above) | 115.7 mV | 106.0 to 121.4 mV | 4.76 mV | 17.6 mV | +98.1 mV |
| tt | FB2 (below) | -61.6 mV | -66.5 to -54.6 mV | 3.86 mV | 15.5 mV | +46.1 mV |
| ss_hot | OFF (below) | -13.6 mV | -15.2 to -12.7 mV | 0.77 mV | 10.6 mV | +3.0 mV |
| ss_hot | NOFB (above) | 153.4 mV | 132.4 to 155.9 mV | 6.63 mV | 22.4 mV | +131.0 mV |
| ss_hot | FB (above) | 62.9 mV | 57.8 to 68.8 mV | 2.99 mV | 13.7 mV | +49.2 mV |
| ss_hot | FB2 (below) | -84.6 mV | -90.4 to -71.7 mV | 5.20 mV | 18.7 mV | +65.9 mV |
| ss_cold | OFF (below) | -14.1 mV | -15.7 to -13.2 mV | 0.82 mV | 10.6 mV | +3.5 mV |
| ss_cold | NOFB (above) | 227.3 mV | 198.6 to 230.9 mV | 10.21 mV | 32.3 mV | +195.0 mV |
| ss_cold | FB (above) | 115.3 mV | 95.2 to 124.4 mV | 7.49 mV | 24.7 mV | +90.6 mV |
| ss_cold | FB2 (below) | -79.3 mV | -87.5 to -61.7 mV | 8.32 mV | 27.0 mV | +52.3 mV |
| ff_cold | OFF (below) | -11.5 mV | -13.5 to -10.4 mV | 0.96 mV | 10.7 mV | +0.8 mV |
| ff_cold | NOFB (above) | 144.9 mV | 128.9 to 145.2 mV | 4.86 mV | 17.9 mV | +127.1 mV |
| ff_cold | FB (above) | 162.8 mV | 147.7 to 167.7 mV | 6.78 mV | 22.8 mV | +140.0 mV |
| ff_cold | FB2 (below) | -26.9 mV | -31.3 to -23.3 mV | 2.70 mV | 13.1 mV | +13.8 mV |

Every window clears three sigma at every corner with the comparator's offset at tt. At ff_cold
the comparator's own offset is larger, and the OFF window there does not clear three sigma of
it. With the offset at tt the tightest is that OFF window (0.8 mV over); FB2 at ff_cold clears by 13.8 mV, which is the room that the extracted
stage leaves between the good die and the second gain. The FB window's
largest spread is at ss_cold, where the stage is slowest and its operating point moves
most with the bias core's mismatch. Every sample of every corner read 4'b0110.

## What it catches

make ptest-overfed runs the whole self-test on drawn copies of the stage at every corner
(each patch changes the schematic and the drawing together, and the copy is extracted). The
table is doc/ptest-overfed.md at commit d4d7efd, with the design's row from make ptest
(doc/ptest.md) at 04b44db, the same circuit, FB2 window beside each word:

| copy | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| design (make ptest) | 4'b0110, FB2 -61.6 mV | 4'b0110, -84.6 mV | 4'b0110, -79.3 mV | 4'b0110, -26.9 mV |
| MF twice as wide, strips kept | 4'b0110, -52.7 mV | 4'b0110, -74.9 mV | 4'b0110, -73.2 mV | 4'b0110, -19.8 mV |
| MF and strips twice (planted fault) | 4'b0110, -38.8 mV | 4'b0110, -62.4 mV | 4'b0110, -62.5 mV | 4'b0110, -4.5 mV |
| MF and strips three times | 4'b0110, -46.1 mV | 4'b0110, -57.4 mV | 4'b0110, -75.5 mV | 4'b0110, -18.7 mV |
| MF and strips four times | 4'b1110, +242 mV | 4'b0110, -27.5 mV | 4'b1110, +178 mV | 4'b1110, +351 mV |
| CN open (S11 -5.1 to -5.4 dB) | 4'b0110, -46.0 mV | 4'b0110, -79.8 mV | 4'b0110, -50.8 mV | 4'b1110, +3.6 mV |

With four times the feedback the stage oscillates in FB at tt, ss_cold and ff_cold (OUT swings
1.15 to 1.56 V peak-to-peak against 0.51 to 0.54 V for the design), which the upper bound
catches there. At ss_hot the same copy swings 0.73 V against 0.43 V and reads 4'b0110; with
the bias of the range and board work it no longer oscillates there (it read 4'b1110 at ss_hot
at ef74269). Nothing weaker is caught. On the schematic (the same target at commit 7bbe5f3) the
doubled and tripled copies read 4'b1110 at ff_cold, with FB2 windows of +15.1 and +6.9 mV;
on the extracted stage the feedback raises OUT less at 500 MHz, for the design as well
(FB2 -26.9 mV against -17.7 mV at ff_cold), and the second gain of A, set on the schematic,
no longer separates them (doc/design_notes.rst). The doubled copy's FB2 window at ff_cold is
-4.5 mV; lifting it three sigma above zero needs about 18 mV more, while the good die has
13.8 mV of room.

A die with CN open has lost the lag neutralisation, so its match fails (S11 -5.1 to -5.4 dB
at the four corners, `ac` on the patched copy at d4d7efd), yet it reads 4'b0110 at tt, ss_hot
and ss_cold. At ff_cold it reads 4'b1110. The self-test compares OUT's levels at 500 MHz, and
CN's loss moves them little; it has no reading of the match.

The planted fault (tests/faults/mf_doubled.patch) is the doubled copy. Its input
resistance is negative at ff_cold (-408 ohm without mismatch), so signoff's faults check
judges it on row zin_real, not on the self-test.

## What it does not catch

- MF and its strips twice or three times the design's read 4'b0110 at every corner,
  although the doubled copy's input resistance is -408 ohm at ff_cold.
- MF twice as wide with its strips kept reads 4'b0110 at every corner.
- MF and its strips four times the design's read 4'b0110 at ss_hot.
- A die with CN open reads 4'b0110 at tt, ss_hot and ss_cold.

These are listed in signoff/pending (rows selftest-upper-bound and selftest-match). A real bound on the
input conductance would need the tester to measure the reflection in the FB state, or a
second tone frequency; neither is in the specification's tester conditions. A second gain
of A nearer the design's FB level would need the budget above redone with mismatch on the
extracted core, whose windows at ff_cold differ from the schematic's by 9 mV.

## Not run

- The comparator's offset at the detectors' FB common mode (about 0.55 to 0.65 V).
- Thirty or more mismatch samples where a window's margin is under four sigma.
- The detector's step against gate amplitude at the ptest amplitudes (UB-5).
