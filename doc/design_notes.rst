LINTU design notes
==================

Each section is one design failure met while building the first cut or the
second front end: what was seen, in which run, its cause and its fix. Runs are
``signoff sim`` of the named bench on the schematics; "before X" means the
working tree just before commit X.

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
settling time is 0.94 us at ss_cold. The pair went to L = 4 later, with the low-gain mode
(section on the loop amplifier's pair at L=4).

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

Noise figure and S11 of the first cut
-------------------------------------

The first cut missed the rows nf and s11. These changes were tried on ``ac`` and ``noise``, each at tt, ss_hot and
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

Second front end: the attempts
------------------------------

The first cut's input had 41+j22 mS at 900 MHz, because MF's lagging current put
about 3 pF on the input. doc/front_end_plan.md has the analysis and the final
sizes; this table is the record of the attempts. Attempts 1 to 3 and 5 to 7 ran
the ac and noise benches' circuit (board, mission-mode tester levels, noiseless
source) with scratch copies of the cells, in ngspice 45 with signoff's corner
model headers, outside signoff; attempts 4, 7 and 8 are ``signoff sim`` runs
(attempt 7 at commit bda9697). NF is the worst over 200-900 MHz against a
noiseless 50 ohm source, S11 the worst over 170-900 MHz, both over the four
corners, at ss_hot unless named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 12 32

   * - no.
     - change from the one before
     - S11, dB
     - NF, dB
     - outcome
   * - 1
     - RL 320 ohm (three units), MF 11/0.5 at 0.33 mA, CN 0.5 pF from OUTD
       to INN
     - -8.6
     - 3.86 (tt 3.20)
     - matched at every corner; MP2 still short of its vdsat at ss_hot
   * - 2
     - MP2 standard 200/0.15, its VCP replica resized
     - -10.4
     - 3.72
     - MP1 at 95 mV under its vdsat at ss_hot: VCP sat at the replica's
       floor (0.10 V)
   * - 3
     - OUTD and VMID at 0.4 VDD, detectors on a new VDD/2 tap (VRD)
     - -10.5
     - 3.70
     - MP1 still 31 mV under at ss_hot; VMID 80 mV above VREF at ss_cold
   * - 4
     - MP2's gate at VSS, class-A VMID follower, MF 12/0.5, CN 0.58 pF,
       chokes 135 nH
     - -10.6
     - 3.67
     - every stack device 69 mV or more above vdsat; model IIP3 -14.5 dBm
       at ff_cold, under the -14 dBm limit
   * - 5
     - MF 16/1 at 0.6 mA (twice the overdrive)
     - -9.6
     - 4.16
     - IIP3 -9.9 dBm, but MF made 32 % of the circuit's noise at ss_hot;
       dropped
   * - 6
     - RL 240 ohm (four units), MF 16/0.5
     - -9.8
     - 4.21
     - RL's noise term; dropped
   * - 7
     - back to RL 320 ohm; MF 24/0.5 at 0.7 mA with 240 ohm of RL's strip
       in its source
     - -10.3
     - 3.64 (tt 3.10)
     - model IIP3 -8.1 dBm worst; the reviewed plan (commit bda9697)
   * - 8
     - RL 480 ohm (two units), MF 12/0.5 at 0.43 mA with the same 240 ohm,
       CN 0.72 pF, OTA tail 1.9 uA and sense resistors of 10 kohm
     - -11.0 (ss_cold)
     - 3.15 (tt 2.70)
     - model IIP3 -10.7 dBm worst; PM 57.9 deg or more and settling 756 ns
       at worst, both with mismatch
   * - 9
     - attempt 8 with RL 640 ohm, estimated by the scan only
       (doc/design_scan.md)
     - -11.7
     - 3.07
     - IIP3 -13.4 dBm at ff_cold, under the -12 dBm target; not built

Attempt 8 is the design. The joint scan, fitted on attempt 7, predicts 3.28 dB
and -11.6 dB at ss_hot and -10.9 dBm for attempt 8, against 3.15 dB, -11.6 dB and
-10.7 dBm from the benches.

Cascode gate replica out of room at ss_hot
------------------------------------------

Attempt 2 and 3 runs: with a standard-Vt MP2, its gate replica put VCP at
0.10 V at ss_hot, where the replica's nMOS sink leaves saturation, and p1 at
1.27 V, so MP1 had 0.28 V against a vdsat of 0.37 V. At 5.5 mA and 1.62 V the
standard device needs 1.15 V of Vsg, so no VCP above the sink's floor works.
MP2's gate now sits at VSS; p1 is MP2's own Vsg, and OUTD at 0.4 VDD leaves MP2
its margin.

Class-AB VMID driver at 0.4 VDD
-------------------------------

Attempt 3 run at ss_cold: VMID sat 80 mV above VREF, so about 0.25 mA flowed
through RL and the two branches carried different currents. The pMOS half's
level shifter put its gate 35 mV above VSS, which starved its mirror sink, and
the nMOS shifter's current then lifted the divider. VMID is now an lvt follower
with a 0.2 mA mirror sink. Its level shifter first lifted m0 by 0.19 V at tt,
because nothing returned the shifter's 10 uA; XMVP now does.

VMID above VREF at 1.98 V
-------------------------

Attempt 4 run at ff_cold: VMID sat 44 mV above VREF. The follower at L = 0.15
runs with 1.2 V across it and its shifter with its Vgs only, and the follower's
DIBL lowered its threshold. Both are now at L = 0.5, and VMID is within 5 mV
of VREF at every corner.

Feedback transistor's distortion with the larger load
-----------------------------------------------------

``model --corner ff_cold`` in attempt 4 gave -14.5 dBm against the -14 dBm limit.
MF's gate follows OUTD, whose swing had grown with RL. Taking out one part at a
time in the model at ff_cold, MF's cubic term, its square term and MN1's square
term each cost about 1.5 dB. Raising MF's overdrive (attempt 5) fixed IIP3 but
made MF the largest noise source, since the device's channel noise grew with its
overdrive faster than its gm fell. Degeneration by 240 ohm of RL's strip
(attempts 7 and 8) linearises MF without that noise, and its replica in the bias
block carries a strip in its source too, so that MF's current still tracks.

Loop phase margin with the larger load
--------------------------------------

``loop --corner ff_cold`` before bda9697: RL at 320 ohm raised the loop's gain
and its unity-gain frequency at ff_cold to 8.3 MHz, and the phase margin fell
to 55 deg. The OTA's tail went from 2.5 to 1.9 uA. For RL at 480 ohm a tail of
1.25 uA gave 61 deg or more with mismatch, and a CGP 1.5 times larger gave
66 deg but slowed the enable preset, so that settling passed 1.2 us at ss_cold
with mismatch. ``make kick`` then showed the 1.25 uA tail too slow as well: with
OUTD released from VSS, the loop first drives VGP down to 0.18 V, OUTD and VMID
overshoot to 1.66 and 1.55 V (VMID's follower cannot sink MP1's excess), and
VGP then slews back at 0.15 V/us, so OUTD came into its band only after 4.1 us
at tt. A 0.35 mA VMID sink did not help. The tail is back at 1.9 uA and the
sense resistors went from 15 to 10 kohm, which moves the sense pole from 25 to
37 MHz: PM is 57.9 deg or more with mismatch, settling 756 ns at worst, and the
kick recovers in 3.8 us or less at every corner.

Settle deck left with an empty line
-----------------------------------

The first ``settle`` run after VCP was removed reported an ngspice error:
removing VCP's probe from the deck had also emptied the ``let node =`` line that
read it. The line and the check after it are gone.

Stack headroom at ff, 1.98 V, 85 C
----------------------------------

The second review (RV-4) found that with MP2's gate at VSS, MP2's margin is
least where VDD is high and Vsg low. ``headroom --corner ff_cold --at temp=85``
at the final design gives MP2 73 mV into triode, with 4.3 mA in the stack. Two
ways to keep OUTD from rising with VDD were tried: VREF as 0.6 of an MP2
replica's Vsg, and VREF at 0.34 VDD with a wider MN2. Both failed on the loop:
its lvt pMOS pair sits at VREF, so VGP can rise only to about VREF + 0.5 V, and
MP1 at 4.3 mA needs VGP near 1.2 V there; the loop then left OUTD up to 0.2 V
above VREF. OUTD stays at 0.4 VDD. At that point gain is 17.7 dB, S11 -9.8 dB and NF
3.28 dB, within their limits; the case is listed in signoff/pending. The stack
current at 85 C also rises by 65 % between 1.62 and 1.98 V, so the constant-gm
core is not independent of VDD when hot.

Stack current with mismatch
---------------------------

Runs at commit 4ae6ff3 with ten mismatch samples: ``idd --corner tt`` gives 6.1 to
10.1 mA, and ``headroom`` puts MN1's current at 2.0 to 5.2 mA at tt and 3.5 to
6.7 mA at ss_hot. The constant-gm core (MNA and MNB) and VGN's copy (MNA2) are
small lvt devices in moderate inversion, so a few mV of threshold mismatch
between MNA and MNB moves the core's current, and MN1's with it, by tens of
percent. ``ac`` and ``noise`` with the same samples keep S11 at -10.7 dB or
better, NF at 3.26 dB or less and gain at 16.6 dB or more at tt, and NF at
3.46 dB or less at ss_hot. The rows with samples (zin_real, loop_pm and settle)
hold. The stack margin does not: at ss_hot one sample with 6.7 mA in the stack
leaves 3 mV, against 80 mV without mismatch. The stack_headroom row is judged
without samples.

Fixed at commit 7e54753 (doc/bias_notes.md). The core's two branches now run at
different currents: MNA is 6 um at MN1's density on four times MPB's current,
MNB is 66 um, and RB is five of RL's strips in series, so the core balances at
176 mV on RB and 1 mV between MNA and MNB moves the current by 0.6 % instead of
1.6 %. MNA2 is 15 um. Over the same ten samples MN1's current now spans -10 % to
+8 % at tt and -7 % to +6 % at ss_hot, the least stack margin with samples is
79 mV (ss_hot), and the supply current at tt is 8.55 mA without samples and
8.0 to 9.2 mA with them. The same change narrowed the self-test's windows with
mismatch (doc/ptest-mc.md).

Buffer output slow after enable (review case R3-6)
--------------------------------------------------

Seen with the settle bench extended to OUT and the follower's gate, at commit
cbb961b (the new bench on the former cells): OUT came within 10 mV of its final
level 2.1 to 3.6 us after enable, against OUTD's 0.5 to 0.8 us. The follower's
gate is AC-coupled from OUTD by 2 pF and fed from VBB, which is off while the
amplifier is disabled, so the coupling capacitor's voltage changes by up to
2.5 V at enable and that charge flowed through 215 kohm. The feed is now 21 kohm
from a 5.7 + 30.6 kohm divider, about 55 ns in all, with VBB's level kept within
3 mV. The high-pass corner moves to 3.2 MHz, XRGB makes about 1 % of the output
noise at 200 MHz, and S11 loses about 0.25 dB at tt, ss_hot and ss_cold. The
measurement and the before and after figures are in doc/settle_notes.md.

Preset not repeated after a short disable (review case R3-7)
------------------------------------------------------------

Seen in the settle bench's dip case at commit cbb961b: after EN was low for
150 ns, OUTD settled 0.85 us (tt) to 1.70 us (ss_cold) after EN's return. The
one-shot's timing node discharged through the same 194 kohm that charges it and
was still at 0.9 to 1.3 V, so the preset did not repeat and VGP slewed down from
VDD on the OTA's tail current. A minimum nMOS (XMRA in lintu_opl) now clears the
node while EN is low. The preset itself lasts 80 to 95 ns, not the 220 ns that
the cell's comment used to give.

VGN low-pass slower than the loop
---------------------------------

With both fixes in place, the slow corners were still near 0.9 us, set by OUTD's
own start-up: VGN, behind 5.3 kohm and 8.4 pF, reached 1 % of its final value
220 to 260 ns after enable, well after the preset had ended, so the nMOS branch
lagged the pMOS branch and OUTD swung further. XRGN is now 2.8 kohm (about
7 MHz), VGN settles in 140 to 175 ns, and the settle row reads 786 ns at worst
over ten samples at every corner (ss_cold, dip case).

Self-test FB window spread by compression
-----------------------------------------

Seen in make ptest-mc at commit 7b05ec9, the first run with mismatch at every corner:
at ss_cold the FB window spread with a sigma of 30.5 mV over ten samples, from -3.3 to
88.5 mV, and one sample read 4'b0010. With the tone at -20 dBm OUTD swung about 0.9 V
peak-to-peak in FB and the stage compressed, so the FB/NOFB ratio followed each
sample's operating point. The tone is now -23 dBm: at commit 7bbe5f3 the same corner
gives a sigma of 21.2 mV and 86.6 mV at the least, against 64.4 mV needed for three
sigma. dTH went from 15 to 18 mV at the same time, since the OFF window was under
three sigma at tt and ff_cold.

Upper bound on the feedback (review case R3-8)
----------------------------------------------

The fourth result bit was first sized to flip the planted doubled-MF copy at ff_cold,
with a narrow ALOW switch whose on-resistance set A's second gain. The review of that
plan (rows UB in doc/design_review.rst) showed that the good die's FB2 window at
ff_cold was then inside three sigma with the spread known at the time, that the gain
ratio moved with the switch over corners, and that the FB/NOFB ratio at 500 MHz is
not monotonic in the feedback's strength. The switch is now 6 um, the bias core's fix
cut the FB2 window's sigma at ff_cold to 2.9 mV, and the second gain was set from the
good die's margin first (4.2 mV over three sigma at ff_cold). The doubled copy then
reads 4'b1110 at ff_cold only, and the over-fed copies that pass are listed in
signoff/pending (doc/selftest_upper_bound.md).

Power-down deck on the comparator latch's balanced solution
-----------------------------------------------------------

A first power-down deck (an op with EN low and IREF at zero, run on the cells at
commit dae23ec and not kept) read 26 uA at tt and 57 uA at ff_cold. Reading the
device currents showed the comparator's NOR latch at its balanced DC solution,
both outputs near 0.9 V and 13 to 27 uA through each gate, which a real latch
leaves at power-up. A .nodeset and a 1 uA tip on one output did not move the op off
it at tt and ff_cold, and a power-up transient had not settled its decaps within
4 us. With the latch resolved at ss_cold, 17 uA remained and was not traced. The
power-down target stays open in signoff/pending until a deck resolves the latch and
the remaining current is read. The transient deck and the current that remained are in the section on
the loop's pair below.

Drawn buffer: plate side and divider widths
-------------------------------------------

The first drawing of lintu_buf needed three schematic changes. The MIM generator stops
at 30 um a side, so the 2 pF coupling capacitor is two 22.35 um MIMs in parallel. No
res_high_po generator draws w=1, so the VBB divider moved to w=0.69 strips with l scaled
(VBB moved from 1.4982 to 1.4980 V at tt). The lower leg is six strips in series in both
the schematic and the layout, so both carry the same resistor heads.

The coupling capacitor's bottom plates sit on OUTD, the driven side. Extracted, they
put 21.7 fF of OUTD on VSS, and the pad-to-OUTD gain at 900 MHz fell by 0.22 dB at tt
(whole amplifier 19.78 to 19.49 dB lowest in the band, ``ac`` at tt in a scratch
configuration with the buffer drawn, commit c09989a). The other side would cost about
0.09 dB flat through gb's divider against the follower's gate. We kept the plates on
OUTD, since the gain row keeps 4.7 dB of margin, and the loss is listed here.

Layout fault: parasitics that no row sees
-----------------------------------------

The planted layout fault was to be a wiring slip of the stage (MF's gate wire beside
INN, or OUTD the long way round). Before drawing it, each candidate's wiring was added
to the schematic as a capacitor in scratch copies and run through ``ac``, ``zin`` and
``noise`` at ss_cold and ff_cold (ss_hot too for the last three, no mismatch, circuit
of f9291c7). No row moved past its limit:

=========================  ==========================================================
added capacitance          worst figure
=========================  ==========================================================
150 fF OUTD to VSS         gain 17.8 dB (ss_cold), S11 -11.0 dB, Re(Zin) 2.29 ohm
100 fF OUTD to INN         gain 18.1 dB, S11 -10.4 dB (ss_cold), Re(Zin) 2.21 ohm
50 fF gf to INN            gain 18.5 dB, S11 -10.2 dB (ss_cold), Re(Zin) 2.03 ohm
300 fF gf to VSS           gain 17.3 dB, S11 -9.1 dB (ss_hot), NF 3.41 dB
=========================  ==========================================================

The core tolerates more wiring than a drawn slip adds, so a wiring fault is no test of
the extracted sign-off. We then read signoff's LVS as blind to a resistor's length,
since its help says that resistor bodies are not compared. That was wrong: the body is
the resistor's third terminal, and LVS compares w and l within 1 %. RL's units drawn at
l=1.48 failed LVS (``signoff run signoff/lintu_cg.toml --only drc,lvs`` on a scratch
copy), and the extraction then writes no netlist. Since RL and RF share one generator
row, that slip would also have halved RF, and S11 reached only -8.47 dB at ss_hot in the
scratch ``sim``, which passes.

What LVS does not see is a resistor split into a chain: it merges series strips and sums
their lengths, while the kit's model puts its end resistance (about 255 ohm) in every
strip. RL drawn as two chains of four l=0.74 strips matches LVS and comes out near
1.7 kohm a chain against 0.94 kohm for one unit. On the extracted stage S11 is -3.3 dB at
ff_cold and -8.1 to -8.5 dB at the other corners (``ac`` at the four corners in a scratch
copy, circuit of 29a38d8). That is the planted layout fault
(tests/faults/rl_short_strips.patch, row s11). The stage's own row, cg_gin, still passes
on that copy (11.7 mS at ff_cold), so only the whole amplifier's S11 sees it.

Headroom bench blind to the extracted stage
-------------------------------------------

With lintu_cg's layout key in signoff/lintu.toml, the ``headroom`` bench stopped with
"no such device": it read vds and vdsat of MN1, MN2, MP1 and MP2 by instance name, and
the extracted stage is one renumbered device a finger. The bench now reads a one-finger
replica of each device, driven at its four terminals by unity VCVS copies of the stage's
nets, and takes the stack current as 20 times the replica MN1's. On the schematic the new
bench agrees with the old one within 0.9 mV per device at tt, ss_hot, ss_cold and ff_cold;
on the extracted stage the replicas read the same vds, vdsat and id as a real finger to
every printed digit (scratch copies, this commit's circuit). The replicas take mismatch
draws of their own, so the row must not gain samples without another method. A known-answer
test (tests/test_replica_probe.py) holds a replica to a biased kit transistor at tt, ss
and ff.

Over-fed stage passed by the self-test once extracted
-----------------------------------------------------

With the stage extracted, the planted copy with MF and its strips pasted twice (drawn as a
second MF and a second row of strips) reads 4'b0110 at ff_cold, where the schematic read
4'b1110. Its FB2 window is -11.1 mV against +15.1 mV on the schematic, and the good die's
is -30.6 mV against -17.7 mV (``ptest`` at tt and ff_cold in scratch copies, circuit
of 29a38d8). The extracted stage's feedback raises OUT less at 500 MHz than the
schematic's, for the good and the doubled die alike, so the second gain of detector A,
set on the schematic at ff_cold, is now too low to separate them. The copy's input
resistance is -408 ohm at ff_cold without mismatch, so the fault is now judged on row
zin_real, and the self-test's miss is listed in signoff/pending (selftest-upper-bound).
With the window budget redone on the extracted core (make ptest-mc at f27a763), the good
die's FB2 window at ff_cold has 18.4 mV of room under its three sigma (12.2 mV), and the
doubled copy would need its window raised by 23 mV to sit three sigma above zero. No
second gain of A does both, so A's second gain stays as it is.

Two-tone transient stopped on the extracted core
------------------------------------------------

The first ``make two-tone`` with the stage extracted stopped at 1.5 ns with "timestep too
small" (ngspice named node cmpclk), so no figure came out. The bench ran at abstol 1e-14 A,
far below any current that its smallest products carry (about 30 uV at OUT into
kilohm-level nodes). Method gear did not help (it stopped at 18 ns). At abstol 1e-12 the
extracted core runs, and on the schematic the two tolerances give IIP3 -9.796 and
-9.801 dBm and IIP2 +2.759 and +2.758 dBm (scratch ``signoff sim --schematic`` at tt,
commit e68bdf1), so the bench now uses 1e-12.

Stack current riding on the choke's resistance (review case R4-1)
-----------------------------------------------------------------

Seen in the review of the drawn core (main at 12315ea): MN1's source sits at INN,
which the board choke holds up by the stack current times its series resistance,
while VGN's replica MNA2 had its source on VSS. With a 0.3 ohm choke instead of the
board model's 4.8 ohm, the stack went from 3.59 to 4.54 mA at tt and the supply
current from 8.55 to 9.52 mA, over the 9 mA row. MN1's gm/I is about 15 per volt, so
the 17 mV on INN was worth a quarter of its current.

MNA2's source now sits on INN itself. Both devices see the same source voltage, and
MNA2's own 80 uA adds a fraction of a millivolt to INN. At tt the stack carries
3.60 mA with the 4.8 ohm choke and 3.68 mA with 0.2 ohm (headroom bench on the extracted
stage, tree of 5df4466), the rest being MN1's DIBL against the diode's. Three attempts led there, all
at tt on the extracted stage:

* MNA2 at 19 um (340 uA) on INN: NF rose from 2.77 to 3.15 dB. MNA2's gate and
  drain are isolated from RF only by XRGN and CGN, so XMPA2's channel noise passes
  through the diode into INN; it was 37 % of the output noise voltage.
* MNA2 at 4.4 um (80 uA, a 1:45 replica): NF 2.93 dB. XMPA2 still made 16 %.
* The same with 2 kohm and 5 pF between XMPA2 and MNA2: NF 2.95 dB. The filter
  lowered vgr's RF impedance, so MNA2's own noise and the filter resistor's reached
  INN instead.

The 1:45 replica without the filter is kept: NF 2.89 dB at tt and 3.41 dB at ss_hot
(spec run on the tree of 5df4466, core extracted), 0.12 dB above the former stage at both. Two
circuits that keep the replica off INN were worked through and dropped. A pMOS level
shift that puts MNA2's source at INN's low-passed level would need vgr at 1.59 V at
ss_cold, with 1.62 V of supply. An amplifier that servos the replica's source to
that level must sink the replica's current at 1 to 30 mV above VSS, where its output
device is deep in triode and the loop gain falls to near zero at the low end. The
smaller replica matches MN1 less well than the former 15 um; its mismatch is
recorded with the supply current in doc/bias_notes.md.

Cascode out of saturation at heat and high supply (review case R4-2)
--------------------------------------------------------------------

Seen in the review's headroom runs at 12315ea: with MP2's gate on VSS, p1 sat one
Vsg above VSS while OUTD sits at 0.4 VDD, and the constant-gm core raises the stack
current from 2.3 mA at -40 C to 3.9 mA at 85 C (tt, 1.62 V). MP2 was 3 mV below its
vdsat at tt, 85 C and 1.98 V, and 80 mV below at ff, 85 C and 1.98 V, while MP1 had
500 to 600 mV to spare there.

MP2's gate is now VCP from lintu_bias: VDD less a resistor drop, the Vsg of an MP2
replica at MP2's density and an lvt follower's Vgs. MP1 keeps about 0.4 V, and MP2
takes the rest of the room, which grows with VDD. Where the chain asks for less
than 0 V (slow, 1.62 V) the follower turns off and VCP rests on VSS as before. On the
extracted stage, over -40, 27 and 85 C and 1.62, 1.8 and 1.98 V, the least margin of
the four devices is 94 mV (MN2 at ss_hot, 85 C, 1.62 V, the spec run above); at the
skewed corners sf and fs it is 75 mV (MP2, fs, 85 C, 1.62 V, scratch runs on the
same tree), and 73 mV with the 0.2 ohm choke (make crossings at 04b44db). The first cut of the chain had no resistor and left MP1 69 mV (on the schematic) at ss_hot,
85 C, 1.62 V; 2.2 kohm moved 0.1 V from MP2 to MP1. An enable switch that pulled the
replica's node to VSS drew 200 uA through the replica in power-down and was removed.

Loop bench's current-injection sign (review case R4-3)
------------------------------------------------------

The double-injection bench took the current loop gain as -i(vinj)/ib. ngspice's
current through VINJ runs from OUTDS back into the stage at OUTD, so the ratio is
+i(vinj)/ib for negative feedback. On a loop of known T = 4.545 (5 mS into 1 kohm
against 10 kohm) the old formula read 5.80. The phase margin moved by 0.3 to 0.6 deg
at the four corners (66.6 to 66.1 deg at tt on the circuit of 1135ea3, core extracted), because the
current loop gain is far larger than the voltage loop gain there.
tests/test_loop_bench.py runs the bench's own formula on three loops from ideal
parts and fails on either sign flipped (tests/cases/loop_ti_sign.patch and
loop_tv_sign.patch).

Power-down current through the loop's pair
-------------------------------------------

The transient deck (benches/pdown.sp) resolves the comparator's latch, but its first
runs, on a copy of 1135ea3 with the core extracted, read 30 uA at tt, 51 uA at ss_cold and 90 uA at
ff_cold. With EN low the loop parks VGP at VDD, and with IREF gone VREF falls to VSS.
XMI2 then conducts backwards from VGP into the pair's tail, and XMI1 passes the
current into the mirror, since OUTD floats well below VDD on leakage. VREF is now
parked at VDD while IREF is absent (a pull-up, with a switch at the bottom of the
divider so that the pull-up draws nothing), which turns XMI2 off. The row power_down
reads 0.01 to 2.2 uA over -40 and 85 C and 1.62 and 1.98 V at the four corners, the
highest at ff, 85 C, 1.98 V, where subthreshold leakage of the larger switches
remains.

Stage bench with ideal stand-ins (review case R4-4)
---------------------------------------------------

benches/lintu_cg_alone.sp held OUTD with a tanh source in place of lintu_opl, with
1 H chokes and 1 F between INP and INN. It now places the stage with the real loop,
the buffer and the board, and reads the current into the stage's two pins through
0 V probes, so the pads, chokes and coupling capacitor stay outside the figure.
Both pins must be counted: with feedback on, INN alone carries about 1 mS of the
22 mS at tt. A 50 ohm resistor in place of the stage reads 20.000 mS at tt and
ff_cold (tests/test_cg_alone_bench.py).

Values once kept in the netlists' comments
------------------------------------------

Figures from earlier cuts that explained a choice now live here, and the netlists
keep the reason alone. Without MF's degeneration strips, IIP3 was -14.5 dBm at
ff_cold, because MF's gate swings with OUTD. An lvt mirror in the loop's OTA gave 13 mV of
input offset at ff_cold, through the pair's DIBL on unequal drain voltages.
With a 1.25 uA tail the loop took over 4 us to bring OUTD back from VSS. The buffer
gate's feed and the one-shot's re-arm are in the sections on review cases R3-6 and
R3-7, and VGN's low-pass in the section after them.

Loop's amplifier out of range at ff, 85 C, 1.98 V
-------------------------------------------------

With MP2 on VCP the stack has room at the hot, high-supply crossing, but make crossings at
04b44db shows the loop there leaving OUTD 13.9 mV above VREF, outside the 10 mV band of the
settle bench, so settling never completes. VGP must sit at INP less MP1's Vsg, 1.14 V with
MP1's low threshold, and the lvt pMOS pair's tail is only VREF plus the pair's Vsg (1.23 V)
above it, so XMI2 is 97 mV from triode and its drain voltage, far from the mirror diode's,
turns the pair's DIBL into offset. The error grows with VDD at every corner (2 to 5 mV at
1.98 V elsewhere). Raising VREF at high supply is the only lever outside lintu_opl, and MP2's
headroom at 1.62 V and 85 C bounds it, since VREF is a fixed fraction of VDD (probe decks and
``headroom`` on scratch copies of 887f872, core extracted):

=============================  ===========================  ==================================
VREF, XRQ                      OUTD error, ff 85 C 1.98 V   least stack margin, 85 C 1.62 V
=============================  ===========================  ==================================
0.40 VDD, 2.2 kohm (kept)      13.9 mV                      75 mV (MP2, fs)
0.42 VDD, 1.65 kohm            9.3 mV                       58 mV (MP2, fs)
0.45 VDD, 1.1 kohm             7.0 mV                       31 mV (MP2, fs)
=============================  ===========================  ==================================

The two earlier attempts (section on stack headroom at ff, 1.98 V, 85 C) lowered VREF and
failed the same way. A loop amplifier whose output reaches VDD less MP1's Vsg at fast and hot
(a second stage, or a pair whose tail does not sit on VREF) is a change to the drawn lintu_opl
and is left open in signoff/pending with its figure.

Loop amplifier's pair at L=4
----------------------------

The low-gain mode added devices to lintu_cg, and with them the order of the kit's mismatch
draws changed, so every sample of the sign-off run drew new offsets. In the first whole run
after the change (a clean clone of 89ffb63, core extracted) the settle row failed at ff_cold,
sample 3, with OUTD 11.1 mV above VREF: that sample's loop offset sits about 6.7 mV above the
corner's mean, and the mean itself was +4.1 mV. The nominal circuit in high gain had not moved
(4.137 mV at ff_cold before and after, probe deck on the extracted core), so the earlier runs
had passed on the draws they happened to take. The systematic part follows the pair's drain
imbalance, VGP against the mirror diode's dl, at about 13 mV per volt: -3.0, -1.0, +2.0 and
+4.2 mV at ss_cold, ss_hot, tt and ff_cold for -0.22 to +0.32 V of imbalance (schematic).

We doubled the pair's length to L=4, keeping its 8 um fingers, so the pair's area doubles as
well. On the schematic:

=====================  =========================  ==========================  ======================
pair (per side)        offset, four corners (mV)  OUTD error, ff 85 C 1.98 V  loop PM, ff_cold (deg)
=====================  =========================  ==========================  ======================
w=32 l=2 (before)      -3.0 to +4.2               14.2 mV                     69
w=16 l=4               -1.8 to +2.5               9.0 mV                      69
w=32 l=4 (kept)        -1.9 to +2.6               8.9 mV                      65
=====================  =========================  ==========================  ======================

The longer pair also brings the fast, hot, high-supply crossing of the section above inside
the 10 mV band in high gain: extracted, OUTD sits 8.7 mV above VREF at ff, 85 C, 1.98 V and
settles in 930 ns (scratch settle runs on c50bea7's circuit). Low gain, whose loop has 10 dB
less DC gain, still leaves 10.1 mV there and stays in signoff/pending. Settling from enable moved by less than 10 ns at ss_cold,
ss_hot and ff_cold. The sense low-pass now sees 0.8 pF of gate, so its corner falls to about
19 MHz, four times the loop's unity-gain frequency at tt.

Preset left VGP high at slow, cold corners
------------------------------------------

Row settle_ss_typ (settling from enable at ss, 1.62 V, -40 C with typical passives, 40 mismatch
samples) read 1017 ns at sample 11, with a mean of 728 ns and a sigma of 100 ns (``signoff run``
at a87b3c3, core extracted). The settle row's four corners do not reach that tail: its worst was
930 ns at ss_cold. A probe deck that reads VGP at the end of the preset found it 92 mV above its
final level on average over the same 40 samples (42 to 148 mV), and 86, 75, 9 and 59 mV at
ss_cold_typ, ss_cold, tt and ss_hot without mismatch (-27 mV at ff_cold). MP1 then carries too
little current, OUTD falls to about 0.1 V, and the loop slews VGP back at 1.9 uA into 8.4 pF.

Two faults of the bias block made that error. VGPP came from a bare diode, XMPG, at 1.0 to 1.1 V
of drain-source voltage, while MP1 sits at 0.39 to 0.63 V under MP2, and its sink XMNG had VGPP
itself on its drain, so its current against the core's moved from 0.56 to 1.07 times over the
corners with DIBL. Together they put VGPP 73 mV above VGP's final level at ss_cold_typ and 29 mV
below it at ff_cold. And VCP, which the chain parked at 1.0 to 1.5 V while disabled, fell back
through XMQT's 18 uA onto 4.2 pF and reached its level only 0.3 to 0.5 us after enable. While
VCP is high, MP2 starves MP1.

The attempts, each a scratch copy with ``settle`` at ss_cold_typ over the same 40 samples:

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - change
     - mean, worst (ns)
     - what went wrong
   * - VGPP replica cascoded (an MP2 replica on VCP, the sink cascoded on VCN), VCP as before
     - 1564, 2524
     - The MP2 replica followed VCP's slow fall.
   * - and VCP resting at VSS, its feed switched by EN
     - 620, 1148
     - The cascoded sink alone was too slow where the core started late (sample 11: 55 ns after
       enable, VGP 121 mV above VGPP at the preset's end).
   * - and a bare sink beside the cascoded one
     - 538, 752
     - m rose before the core turned XMQS on, so VCP overshot and was still 0.19 to 0.24 V high
       at the preset's end at tt, ss_hot and ff_cold, where the preset then missed by -52 to
       -79 mV (no mismatch).
   * - and the feed switched by vpc, XRQ 5.4 um, the replica 18 um wide
     - 593, 766
     - The replica drew 0.21 mA more than the bare diode at tt.
   * - the cascoded sink halved, the replica 12 um wide
     - 613, 786
     - Kept.

In the kept circuit the chain is fed only once the core runs, so VCP rises to its level from
VSS with no overshoot, and XRQ's 0.6 um less length makes up for the feed switch's drop (VCP
within 2 mV of its former level at the four corners). Without mismatch the preset now ends
within -30 to +37 mV of VGP's final level at tt, ss_hot, ss_cold, ff_cold and ss_cold_typ
(86 mV high at ss_cold_typ before). The replica draws 0.10 mA more than the bare diode at tt, and
the feed switch's leakage raises power-down at ff_cold, 85 C, 1.98 V from 2.34 to 2.84 uA.

The listed misses move little (scratch runs of the settle and mode decks, and of a deck with a
tone, at a87b3c3 and on the kept circuit, core extracted, no mismatch). At ff, 85 C, 1.98 V (ff-hot-high-supply) OUTD sits 8.68 mV above VREF
in high gain and 10.13 mV in low gain, against 8.67 and 10.12 mV before, and high gain settles
in 594 ns against 616 ns; at fs there, 7.64 and 9.84 mV against 7.62 and 9.81 mV, and low gain
settles in 910 ns against 902 ns. With a 500 MHz tone at tt (lg-blocker-settle), VGP winds up by 169
and 312 mV at -5 and 0 dBm before LG rises, against 168 and 311 mV, and the loop slews it back
on the same tail current.
