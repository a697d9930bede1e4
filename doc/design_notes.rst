LINTU design notes
==================

Each section is one design failure met while building the first cut: what was
seen, in which run, its cause and its fix. Runs are ``signoff sim`` of the named
bench on the schematics; "before X" means the working tree just before commit X.

Enable input shorted to its own buffer
--------------------------------------

Seen in a settle debug run at commit 9ad593e: the node ``xopl.en`` did not
exist. SPICE names are case-insensitive, so the internal buffered enable ``en``
of lintu_opl and lintu_bias was the port ``EN`` itself, and the two enable
inverters drove the pin back through the tester's 100 ohm. The internal node is
now ``enbuf`` (commit ddc85aa).

Start-up device left on at ff_cold
----------------------------------

Seen in ``ac --corner ff_cold`` before ddc85aa: gm*RL of the core was 70% above
tt and MN1 ran at 7.6 mA. The start-up sense device was a standard-Vt nMOS whose
gate sits on the lvt core's gate node, only about 0.45 V at ff_cold, so the
start-up pull-down stayed on and kept injecting current into the core. The sense
device is now lvt and twice as wide, and the start-up node falls to a few mV at
every corner.

Slow bias settling
------------------

``settle`` before ddc85aa took 1.4 to 3.0 us at the ss corners. The 10 pF of
VGN's low-pass hung on the core's gate node, which only the core current can
charge, and the preset did not act because of the enable short above. VGN now
comes from a 4x copy of the core's diode, the cascode gates have 2 pF behind
5 kohm, and settling is 0.4 to 1.0 us with mismatch (row settle).

VMID driver starved at 1.62 V
-----------------------------

``loop --corner ss_cold`` before 7d7a68a gave 33 to 50 deg of phase margin and
``settle`` missed in some samples. The class-AB follower pair needs
Vgs(n) + Vsg(p) plus two saturation voltages, which standard devices do not fit
into 1.62 V at ss_cold; the pMOS half was off and VMID had about 1.25 kohm behind
40 pF, which put a pole-zero pair under the loop's UGF. The pair is now lvt with
0.2 mA quiescent, VMID is 125 to 190 ohm, and the phase margin is above 80 deg
at every corner with mismatch.

Bias replicas too small for their mismatch
------------------------------------------

``loop --corner ss_cold`` with mismatch before 7d7a68a had a sample with VCP at
0.84 V, MP1 in triode and VGP at VSS, so the loop could not reach VREF. VCP and
VCN came from 1 um replicas fed by sub-micron mirrors. The replicas are now 2 to
4 um at 73 uA, and VCP's resistor was raised so that MP1 keeps its saturation
voltage plus 50 mV at ss_cold.

OTA offset larger than the settling band
----------------------------------------

``settle`` with mismatch before 9f9a156 missed the 10 mV band at tt and ff_cold
with up to 19 mV of loop error. Part was the pair's own mismatch (4 um2), part
was systematic: the pair's drain-induced barrier lowering turned the difference
between the diode's and VGP's drain voltages into input offset, 13 mV at
ff_cold once an lvt mirror had pulled the diode down to 0.3 V. The pair is now
64 um2 at L = 2 with a standard-Vt mirror whose diode sits mid-range of VGP, and
the sense resistors fell to 15 kohm to keep the sense pole above 15 MHz with the
larger gates; the mirror grew to 16 um2 at commit f9acadf. The loop error is
within -7.8 to +5.3 mV over 40 samples (``settle`` with mismatch), and the worst
settling time is 0.94 us at ss_cold.

Detectors without bias in the test's OFF state
----------------------------------------------

``ptest`` before 7d7a68a read an OFF window of -327 mV. The bias block turned
VREF and IBD off with EN, but the self-test's OFF state disables the amplifier
while the detectors still need their rest level and bleeds. VREF's divider and
IBD now follow IREF instead of EN; power-down removes IREF.

Self-test windows smaller than the offsets
------------------------------------------

``ptest`` at commit 9f9a156 gave the right word at every corner, but with
windows of 3.6 mV (FB) and 14 mV (NOFB) at ss_hot (the recorded run then in
doc/ptest.md), against a comparator offset sigma of 4.32 mV and a detector pair
estimated at 6.7 mV. The weak-inversion follower detectors converted only about
0.3 of the tone into output step, and the two followers' mismatch added straight
to the comparator's. A and B now share one follower and one bleed behind a
degenerated pMOS preamplifier (gain 2 to 2.7), switched between A's and B's
inputs by TRKB, and the comparator's latch pairs are twice as wide. The smallest
window is now 13 mV (OFF at ff_cold) and the comparator's sigma 3.44 mV
(doc/ptest.md and doc/selftest_front_end.md).

Buffer bias out of headroom at ss_hot
-------------------------------------

``ac --corner ss_hot`` before 7d7a68a showed the follower at 1.2 mA instead of
2.8 mA. Its gate bias was a replica stacked on the sink's diode and fed from the
bias block's pMOS source, which ran out of compliance at 1.62 V. The sink diode
now takes IBB directly and the gate bias is a switched divider.

Follower swing at ss_cold (second review, case R2-1)
----------------------------------------------------

With the follower gate at 0.75 VDD, ``swing`` before 7d7a68a gave OUT at 0.39 V
at ss_cold and 0.36 dB of compression at ss_hot for 0.35 V peak on OUTD. The
gate now sits at 0.84 VDD; compression is 0.13 dB or less and the project row
buf_swing holds it at every corner.

Test tone in the loop bench
---------------------------

The first ``loop`` run showed a flat -1.4 dB loop gain above 10 MHz. The board's
source had its AC magnitude fixed at 1, so it drove the input during the loop's
injections. board.inc now takes the magnitude as the parameter srcac, which the
loop bench sets to 0.

Noise figure and S11 not met yet
--------------------------------

The rows nf and s11 are still missed (figures in README and signoff/pending).
These changes were tried on ``ac`` and ``noise``, each at tt, ss_hot and
ff_cold, between commits 9ad593e and 7d7a68a:

- MN1 at L = 0.3 instead of 0.15 cut NF at tt from 4.75 to 4.42 dB but S11 at tt
  fell from -7.3 to -5.2 dB.
- lvt for MN1 and MF cut NF by 0.5 dB at tt and 0.4 dB at ss_hot; it was kept.
- 5 mA in the stack instead of 4 mA cut NF at tt to 3.9 dB but made S11 -6.2 dB
  and moved supply current to 9.2 mA at tt.
- A larger MF (1.5x and 2x the gm) raised Re(Zin) at low frequency but S11 at
  900 MHz fell to -5.3 dB and went positive at ff_cold, since the feedback
  capacitance grows with gmF.
- A smaller MP2 cascode (120 um) improved S11 to -7.9 dB at tt but cut gain at
  ss_hot to 15.5 dB with MP2 near triode.

S11 is set by the real part of Zin (20 to 27 ohm at tt) together with the
feedback capacitance, which grows as gmF*G*RL*Cout; the loop gain G*gmF*RL also
spreads by about +-28% over corners because gm*RL of MN1 and MF track RL only to
+-12%. NF is dominated at 200 MHz by MN1's channel and flicker noise, then RL
and MF.
