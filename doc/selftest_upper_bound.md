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
compares it with B's held NOFB peak.

| state | cycles | AMP_EN FB_EN | RSTA high | ALOW high | strobes | bits |
|---|---|---|---|---|---|---|
| OFF | 0-19 | 0 0 | 0-9 | never | 14 | result[0] = 0 |
| NOFB | 0-19 | 1 0 | 0-9 | never | 14 | result[1] = 1 |
| FB | 0-25 | 1 1 | 0-9, 15-19 | 15-25 | 14, 24 | result[2] = 1, result[3] = 0 |

ALOW changes only while RSTA is high, so a gain step never lands on a charging hold
capacitor. A run takes 66 clocks (6.6 us at 10 MHz). B is read at both FB strobes, so
its droop and the comparator's kickback after the first FB strobe reach the second
comparison. In a probe copy of the ptest deck at tt (commit 7bbe5f3, waveform read once),
VREFD 1 ns before the two FB strobes differs by 0.02 mV. The same run shows ALOW
rising with the second reset at 6.05 us and falling with the run's end at 7.15 us,
and A still charging at the second strobe: VDET rises by 13 mV over its last 200 ns,
so A reads about 3 mV under its settled level, in the direction that makes result[3]
less likely. The first FB strobe has the same 400 ns of charging.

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
VDET - VREFD 1 ns before each strobe, from make ptest-mc at commit f27a763 with the core
extracted (doc/ptest-mc.md, ten samples a corner); the schematic's run at 7bbe5f3 gave FB2
at ff_cold -17.7 mV, 4.2 mV over its three sigma. Three sigma combines the window's spread over the samples with
the comparator's 3.44 mV, and a window must clear it on its own side.

| corner | window | design | ten samples | sigma | three sigma | margin over it |
|---|---|---|---|---|---|---|
| tt | OFF (below) | -13.2 mV | -14.9 to -11.7 mV | 1.01 mV | 10.8 mV | +2.4 mV |
| tt | NOFB (above) | 164.3 mV | 155.8 to 172.5 mV | 5.74 mV | 20.1 mV | +144.2 mV |
| tt | FB (above) | 112.6 mV | 104.4 to 119.0 mV | 4.46 mV | 16.9 mV | +95.7 mV |
| tt | FB2 (below) | -64.9 mV | -67.5 to -61.7 mV | 1.94 mV | 11.9 mV | +53.1 mV |
| ss_hot | OFF (below) | -14.7 mV | -16.2 to -13.3 mV | 0.91 mV | 10.7 mV | +4.1 mV |
| ss_hot | NOFB (above) | 153.4 mV | 142.6 to 159.9 mV | 6.06 mV | 20.9 mV | +132.5 mV |
| ss_hot | FB (above) | 62.1 mV | 54.3 to 66.9 mV | 4.44 mV | 16.9 mV | +45.3 mV |
| ss_hot | FB2 (below) | -86.1 mV | -90.6 to -80.7 mV | 2.70 mV | 13.1 mV | +73.0 mV |
| ss_cold | OFF (below) | -14.7 mV | -16.1 to -13.3 mV | 0.90 mV | 10.7 mV | +4.0 mV |
| ss_cold | NOFB (above) | 228.7 mV | 211.2 to 232.1 mV | 7.39 mV | 24.5 mV | +204.3 mV |
| ss_cold | FB (above) | 114.3 mV | 77.5 to 130.7 mV | 16.60 mV | 50.9 mV | +63.5 mV |
| ss_cold | FB2 (below) | -80.6 mV | -89.6 to -67.4 mV | 7.65 mV | 25.2 mV | +55.5 mV |
| ff_cold | OFF (below) | -12.0 mV | -13.8 to -10.3 mV | 1.06 mV | 10.8 mV | +1.2 mV |
| ff_cold | NOFB (above) | 147.1 mV | 140.2 to 152.6 mV | 4.60 mV | 17.2 mV | +129.9 mV |
| ff_cold | FB (above) | 160.3 mV | 151.8 to 164.7 mV | 4.82 mV | 17.8 mV | +142.6 mV |
| ff_cold | FB2 (below) | -30.6 mV | -34.2 to -27.5 mV | 2.17 mV | 12.2 mV | +18.4 mV |

Every window clears three sigma at every corner. The tightest is the OFF window at ff_cold
(1.2 mV over); FB2 at ff_cold now clears by 18.4 mV, which is the room that the extracted
stage left between the good die and the second gain. The FB window's
largest spread is at ss_cold, where the stage is slowest and its operating point moves
most with the bias core's mismatch. Every sample of every corner read 4'b0110.

## What it catches

make ptest-overfed runs the whole self-test on drawn copies of the stage at every corner
(each patch changes the schematic and the drawing together, and the copy is extracted). The
table is doc/ptest-overfed.md at commit ef74269, with the design's row from make ptest
(doc/ptest.md) at the same commit, FB2 window beside each word:

| copy | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| design (make ptest) | 4'b0110, FB2 -64.9 mV | 4'b0110, -86.1 mV | 4'b0110, -80.6 mV | 4'b0110, -30.6 mV |
| MF twice as wide, strips kept | 4'b0110, -57.0 mV | 4'b0110, -76.7 mV | 4'b0110, -75.1 mV | 4'b0110, -24.6 mV |
| MF and strips twice (planted fault) | 4'b0110, -44.7 mV | 4'b0110, -64.5 mV | 4'b0110, -65.4 mV | 4'b0110, -11.1 mV |
| MF and strips three times | 4'b0110, -53.0 mV | 4'b0110, -61.0 mV | 4'b0110, -80.1 mV | 4'b0110, -24.9 mV |
| MF and strips four times | 4'b1110, +259 mV | 4'b1110, +20.8 mV | 4'b1110, +165 mV | 4'b1110, +376 mV |

With four times the feedback the stage oscillates in FB (OUT swings 0.77 to 1.5 V
peak-to-peak against 0.44 to 0.53 V for the design), which the upper bound catches at every
corner. Nothing weaker is caught. On the schematic (the same target at commit 7bbe5f3) the
doubled and tripled copies read 4'b1110 at ff_cold, with FB2 windows of +15.1 and +6.9 mV;
on the extracted stage the feedback raises OUT less at 500 MHz, for the design as well
(FB2 -30.6 mV against -17.7 mV at ff_cold), and the second gain of A, set on the schematic,
no longer separates them (doc/design_notes.rst).

The planted fault (tests/faults/mf_doubled.patch) is the doubled copy. Its input
resistance is negative at ff_cold (-408 ohm without mismatch), so signoff's faults check
judges it on row zin_real, not on the self-test.

## What it does not catch

- MF and its strips twice or three times the design's read 4'b0110 at every corner,
  although the doubled copy's input resistance is -408 ohm at ff_cold.
- MF twice as wide with its strips kept reads 4'b0110 at every corner.

These are listed in signoff/pending (row selftest-upper-bound). A real bound on the
input conductance would need the tester to measure the reflection in the FB state, or a
second tone frequency; neither is in the specification's tester conditions. A second gain
of A nearer the design's FB level would need the budget above redone with mismatch on the
extracted core, whose windows at ff_cold differ from the schematic's by 13 mV.

## Not run

- The comparator's offset at the detectors' FB common mode (about 0.55 to 0.65 V) and
  at corners other than tt.
- Thirty or more mismatch samples where a window's margin is under four sigma.
- The detector's step against gate amplitude at the ptest amplitudes (UB-5).
