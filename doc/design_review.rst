LINTU design review
===================

The plan was reviewed before any design work against the requirements alone, and
again later by reading it against the specification. Rows DR and R2 are those
findings, each a failing case worked through in arithmetic from the plan, with no
simulation. Rows R3 come from a review of the first circuit, whose cases were
simulated, and rows R3-P from a reading of the budgets revised after it. Rows RV
come from a review of the second front end's plan (doc/front_end_plan.md, first
version at commit ee75d29) by a reviewer with no part in it, by arithmetic only.
Each row gives the fix that went into the design, or the reason for none, and
the test or run that now covers it. Rows are the sign-off rows of
signoff/lintu.toml, run by ``signoff run`` in CI at every corner they name. Where
a row is still missed, it is listed in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-1
     - high
     - The noise budget used the specification's F, which assumes little loop
       gain. With the match's loop gain near 0.5, RL's and MN1's terms grow and
       NF came to 4.6-5.0 dB at ss_hot.
     - Sized with the full first-order F at the corner temperature. MN1 and MF
       are lvt devices, since the standard device's flicker noise is still half
       of MN1's noise at 200 MHz.
     - Rows nf (every corner) and nf_typ (tt). Still missed at tt and ss_hot;
       see doc/design_notes.rst. The model prints both forms of F
       (doc/model.md); it leaves out the buffer, bias and flicker noise, so it
       reads below .noise.
   * - DR-2
     - high
     - The feedback term adds an input capacitance of about gmT*gmF*RL^2*Cout,
       and S11 at 900 MHz fell to -5 to -7 dB.
     - Device and wiring capacitance on OUTD kept small and chokes chosen for
       the whole input capacitance. The OUTD pole is near 3 GHz, short of the
       3.5 GHz budget.
     - Rows s11 and zin_real at every corner (zin_real with mismatch). S11 is
       still missed; see doc/design_notes.rst.
   * - DR-3
     - high
     - A fixed bias current left gm within +-20% while RL moves +-14%; at
       ff_cold the match failed and at ss_hot gain and NF fell.
     - A constant-gm core whose resistor is one strip type with RL (RL is two
       units in parallel, the core's resistor five in series) sets MN1 and MF.
     - Rows s11, gain and nf at ss_hot and ff_cold; settle covers the core's
       start-up.
   * - DR-4
     - high
     - VMID was both RL's return and the loop's reference, so an OTA offset moved
       VMID by tens of mV, and MN1's start-up current collapsed it.
     - VMID is driven by a class-AB follower pair (lvt, 0.2 mA); VREF is a
       separate unloaded divider.
     - Rows settle and loop_pm with mismatch at every corner; ptest windows.
   * - DR-5
     - high
     - From OFF, VGP parked at VDD kept MP1 off while MN1 turned on, OUTD fell
       to VSS, and the loop could stay dead.
     - VGP is preset to the pMOS replica VGPP for about 220 ns after enable; the
       OTA has a pMOS pair that works with OUTD at either rail.
     - Row settle (a run that ends away from the operating point prints its run
       length); make kick, OUTD released from each rail at every corner
       (doc/kick.md).
   * - DR-6
     - high
     - Slewing VGP needed a fast loop whose phase margin fell below 50 deg at
       ff_cold.
     - Preset instead of slewing; UGF near 2.5 MHz at tt, sense low-pass about
       seven times the UGF.
     - Rows loop_pm and settle with mismatch at every corner.
   * - DR-7
     - high
     - One reset cleared both detectors, so a die with MF open still gave 3'b110.
     - Separate resets; B holds through an opened switch.
     - Rows function_tt and function; make ptest-nofb gives 4'b0010 (3'b010
       before the fourth bit) for a die whose MF gets no signal
       (doc/ptest-nofb.md); the sequencer's bench runs every result word.
   * - DR-8
     - high
     - The NOFB-to-FB step at ss_hot was smaller than the comparator's 3 sigma.
     - FB bit as a ratio test against B's held NOFB peak through the
       attenuator k; tone at -20 dBm and dTH of 15 mV (now -23 dBm and
       18 mV, row R3-P4).
     - Rows function_tt and function; windows at every corner in doc/ptest.md
       (make ptest), and ten mismatch samples at ss_hot in doc/ptest-mc.md
       (make ptest-mc). One shared detector with a preamplifier replaced the
       matched pair, so the FB bit now needs FB to raise OUT by about 13%
       rather than 1/k (doc/selftest_front_end.md).
   * - DR-9
     - medium
     - Gain at 900 MHz at ss_hot fell below 14 dB with a 20 mS follower.
     - Follower gm near 33 mS at tt; gain budgeted at the band edge.
     - Row gain at ss_hot.
   * - DR-10
     - medium
     - The two chokes act in parallel, so the input resonated lower than planned.
     - Chokes of 120 nH each, chosen with the feedback capacitance included.
     - Row s11 at every corner.
   * - R2-1
     - high
     - At ss_cold the DC-coupled follower left OUT near 0.2 V, so the sink
       collapsed on every negative peak while the small-signal rows passed. It
       held for the first cut too: with the gate at 0.75 VDD, OUT rested at
       0.39 V at ss_cold and the buffer compressed by 0.36 dB at ss_hot at the
       budgeted swing.
     - Follower gate AC-coupled from OUTD and biased at 0.84 VDD, so OUT rests
       near 0.55 V at ss_cold.
     - Project row buf_swing (bench swing, every corner); the model's IIP3
       (row iip3) includes the buffer's two-tone products from a buffer-alone
       simulation at the same corner (doc/model.md).
   * - R3-1
     - high
     - The input was matched only to 19-26 ohm (41+j22 mS at 900 MHz at tt), so
       S11 was -6.6 to -7.4 dB at every corner. MF's current lagged the input
       by 8 to 20 deg across the band, and the lag put about 8 mS of
       susceptance on the input at 900 MHz; a larger MF made it worse.
     - A capacitor CN (0.72 pF) from OUTD to INN leads by 90 deg and cancels
       MF's lag, so the feedback is a real conductance
       (doc/front_end_plan.md). S11 is -11.0 dB or better at every corner.
     - Row s11 at every corner; zin_real with mismatch (Re(Zin) positive to
       10 GHz).
   * - R3-2
     - high
     - NF was 3.89 dB at tt and 4.76 dB at ss_hot against a 290 K source. RL's
       noise reached the input through the loop with a share near 2 Rs/RL,
       as large as MN1's.
     - RL raised from 192 to 480 ohm, which the cancelled lag allows, and the
       point chosen with the full first-order F in a joint scan
       (doc/design_scan.md). NF is 2.70 dB at tt and 3.15 dB at ss_hot.
     - Rows nf at every corner and nf_typ at tt; the scan's table, checked
       against the script by tests/test_design_scan.py.
   * - R3-3
     - high
     - At ss_hot the stack carried 5.8 mA and MP2 had 0.44 V against a vdsat
       of 0.56 V; MP1 had 0.35 V against 0.36 V.
     - MP2 is a standard-Vt device with its gate at VSS, and OUTD and VMID sit
       at 0.4 VDD. The least margin is 80 mV (MN2 at ss_hot).
     - Project row stack_headroom (bench headroom, every corner), whose
       measurement tests/test_headroom_bench.py checks on known values. At ff,
       1.98 V, 85 C MP2 is 73 mV into triode (RV-4), and with mismatch one
       ss_hot sample leaves 3 mV; both are listed in signoff/pending.
   * - R3-4
     - medium
     - The noise bench read 0.13 to 0.19 dB high, because ngspice 45 gives a
       resistor with an instance temp= the noise of 317 K.
     - The source resistor is noiseless and F = 1 + inoise^2/(4 k T0 Rs).
     - tests/test_nf_bench.py runs the bench's own measurement on a 6 dB pad at
       290 K and on two networks whose worst NF lies at opposite band edges,
       and fails on a planted factor-of-two error in the normalisation.
   * - R3-5
     - medium
     - The ac sweep had no point between 871 and 912 MHz and the noise sweep
       none above 893 MHz, so S11 at 900 MHz was 0.13 dB worse than printed.
     - Every band sweep runs in 10 MHz steps that hold 170, 200 and 900 MHz.
     - tests/test_band_edges.py reads the ac, noise and curves decks.
   * - R3-6
     - high
     - OUT took 1.5 to 3.2 us to come within 10 mV of its final level after
       enable (0.30 V against 0.51 V at 1 us at ss_cold). The follower's gate
       recovered through 215 kohm and 2 pF, and the settle bench never looked
       at OUT.
     - The gate feed is 21 kohm from a lower-impedance VBB divider (about
       55 ns), with VBB's level kept. The settle bench now holds OUT and the
       follower's gate within 10 mV of their final levels, besides OUTD and
       the bias nodes.
     - Row settle with mismatch at every corner (786 ns at worst, ss_cold,
       dip case); tests/test_settle_bench.py runs the bench's measurement on
       known exponentials, late glitches and dead cases (doc/settle_notes.md).
   * - R3-7
     - high
     - A 150 ns dip on EN left the preset one-shot unarmed, since its timing
       node discharged through the 194 kohm that charges it, and OUTD settled
       in 1.0 to 1.8 us after EN's return.
     - An nMOS clears the timing node while EN is low; VGN's low-pass moved
       from 3.6 to about 7 MHz, since it then set the slow corners. The settle
       bench has a second case, EN low for 150 ns after a settled start,
       judged from EN's return.
     - Row settle with mismatch at every corner (the larger of the two cases);
       doc/design_notes.rst.
   * - R3-8
     - high
     - The FB bit had no upper bound: a copy of the first circuit with MF twice
       as wide had S11 of +1.5 dB and Re(Zin) of -690 ohm at ff_cold and still
       read 3'b110.
     - A second FB strobe against A at 0.47 of B's gain sets result[3], which
       a good die reads 0 (4'b0110); the sequencer's FB state is 26 clocks.
       The second gain was set from the good die's three-sigma margin with
       mismatch at ff_cold. On the schematic it caught MF and its degeneration
       pasted twice at ff_cold only, and with the stage extracted it no longer
       catches that copy at any corner (L-7). With the changed front end, MF
       twice as wide with its
       strips kept meets S11 and keeps Re(Zin) positive, and no threshold
       separates it (doc/selftest_upper_bound.md).
     - Rows function_tt and function; the planted fault mf_doubled (now on
       row zin_real); make ptest-overfed (doc/ptest-overfed.md) and make ptest-mc
       (doc/ptest-mc.md); the sequencer's bench and reset test cover the new
       bit and ALOW. What it does not catch is listed in signoff/pending
       (selftest-upper-bound).
   * - R3-9
     - medium
     - Supply ripple reached OUT with gain (+4.2 dB at 100 MHz, +13 dB at
       12.8 MHz on the first circuit), and the signal gain peaked near 15 MHz,
       out of band.
     - None in the circuit: the datasheet states the supply-to-OUT gain over
       frequency at every corner (+7.6 to +10.0 dB at 170 MHz and up to
       +19.7 dB near 12 MHz on the present circuit), its two paths (INP's
       choke to VDD below about 100 MHz, CGP to VDD in band), the largest VDD
       noise that adds 0.1 dB of NF (0.48 nV/rtHz), an example board network
       that meets it, and the out-of-band pad-to-OUT peak (31.8 dB at
       17.5 MHz, none from the source EMF).
     - make psrr (benches/psrr.sp at every corner, doc/psrr.md);
       tests/test_psrr_bench.py runs the bench's measurement on RC networks of
       known transfer; the datasheet, section Supply rejection.
   * - R3-10
     - low
     - Supply current was 8.69 mA at tt, 0.31 mA under the limit, and 10.7 mA
       at ss_hot.
     - 8.21 mA at tt with the new stage; every corner is in the datasheet.
     - Row idd at tt; the datasheet's supply table from the idd bench.
   * - R3-P1
     - high
     - A net-susceptance budget of 8 mS at 900 MHz could not hold with useful
       feedback, once both pads, the devices, the chokes and the lag term were
       counted.
     - With the lag cancelled, the input capacitance is that of the pads, the
       devices and CN (about 2.3 pF), which the 135 nH chokes resonate near
       390 MHz; S11 is judged on its own circle at 170 and 900 MHz. The
       susceptance stays within -12.3 to +10.3 mS.
     - Row s11; the budget table of doc/front_end_plan.md.
   * - R3-P2
     - high
     - NF at ss_hot needed about 27 dB from pad to OUTD, which pulls OUTD's pole
       under 1.5 GHz and IIP3 towards -14 dBm.
     - One scan over stack current, RL, the input conductance and the follower
       (doc/design_scan.md). The built point has 26.7 to 28.1 dB from pad to
       OUTD at 170 MHz and a pole near 330 MHz, whose lag CN cancels; the
       model's IIP3 is -10.7 dBm at worst, and the scan shows RL at 640 ohm
       missing the -12 dBm target.
     - Rows nf, s11 and iip3; the scan.
   * - R3-P3
     - high
     - At ss_hot MP1 and MP2 shared 0.785 V against 1.02 V needed at the first
       cut's densities.
     - As R3-3: MP2's gate at VSS and OUTD at 0.4 VDD give the pMOS pair
       0.95 V at ss_hot; no clamp on the core's current was needed.
     - Project row stack_headroom.
   * - R3-P4
     - high
     - With the input conductance near 27 mS at the cold corner the FB/NOFB
       ratio was 1.39, leaving the FB window short of three sigma; a fourth
       bit separating an MF twice as wide would be marginal too.
     - The tone went from -20 to -23 dBm, where the stage no longer
       compresses in FB (ratio 1.5 to 2.0 at OUT over the corners), and dTH
       from 15 to 18 mV. Both FB thresholds are budgeted at every corner with
       ten mismatch samples; the FB window's least margin over three sigma
       and the FB2 window's are in doc/selftest_upper_bound.md. The MF-wide
       copy cannot be separated (R3-8).
     - make ptest-mc at every corner (doc/ptest-mc.md); rows function_tt and
       function.
   * - R3-P5
     - medium
     - A 1 MHz bias low-pass takes 0.73 us to settle to 1 %, leaving no room
       for the loop in 1 us.
     - The RF gate biases' low-passes are at 7 MHz (VGN) and about 16 MHz (VCN
       and VBF), the follower's gate feed near 3 MHz, and VGP is preset to
       VGPP at every enable, also after a short disable.
     - Row settle with mismatch at every corner, both cases.
   * - RV-1
     - high
     - CN stays in circuit when FBEN turns MF off, so the NOFB state keeps
       part of the feedback and the FB/NOFB ratio is well under
       (1 + Rs gmT)/(1 + Rs G). At -20 dBm, OUTD's positive peaks in FB pass
       MP2's margin at ff_cold.
     - None in the circuit. With the self-test tone, OUT rises by 1.32 to 1.54
       times from NOFB to FB over the corners, against about 1.13 that the
       shared detector's FB bit needs; the FB window is 41 mV or more at every
       corner. The tone level against compression, and both FB thresholds with
       mismatch at every corner, belong with the FB bit's upper bound, which
       is not built yet.
     - Rows function_tt and function; make ptest and make ptest-mc
       (doc/ptest.md, doc/ptest-mc.md).
   * - RV-2
     - high
     - The model's IIP3 takes the branch currents from sweeps that do not
       reach a cascode leaving saturation, so it may read high; a first
       estimate put P1dB near -20 dBm.
     - A one-off transistor two-tone run at 600 and 610 MHz (tones of -35 to
       -25 dBm, the board's source, outside signoff) gave IIP3 of -9.7 to
       -11.3 dBm over the four corners, with IM3 slopes of 2.5 to 2.9; the
       model reads from 0.1 dB lower (ss_cold) to 3.3 dB higher (tt). Both
       meet -14 dBm.
     - Row iip3 (model). The transistor two-tone make target is still listed
       in signoff/pending.
   * - RV-3
     - high
     - The VMID follower sinks only its 0.2 mA bias, so an enable preset that
       gives MP1 more current than MN1 pushes the difference into VMID.
     - None kept. At ff_cold VGPP sits 53 mV below VGP's final value, so the
       preset does overdrive MP1 there; the settle row, which holds VMID to
       1 % of its final value, passes in 756 ns at worst with mismatch.
       One-off settle runs without mismatch, with VGPP's replica 20 % narrower
       and 20 % wider, settle in 750 ns or less. A 0.5 mA sink slowed
       settling at ss_cold to 1.12 us, and a preset aimed low made it 1.06 us.
     - Row settle with mismatch at every corner.
   * - RV-4
     - medium
     - With MP2's gate at VSS, MP2's margin is least at high VDD and low Vsg,
       which no locked corner has: fast, 1.98 V, 85 C.
     - None found. MP2 is 73 mV into triode there, and gain (17.7 dB), S11
       (-9.8 dB) and NF (3.28 dB) still meet their limits. An OUTD reference
       that does not rise with VDD runs the loop's OTA out of output range
       (doc/design_notes.rst).
     - The headroom bench at that point, run once; listed in signoff/pending.
   * - RV-5
     - medium
     - RL at 320 ohm raised the loop's unity-gain frequency, and the phase
       margin at ff_cold fell to 55 deg nominal.
     - OTA tail at 1.9 uA and the sense low-passes moved from 25 to 37 MHz
       for RL at 480 ohm: UGF 5.3 MHz at tt and 7.9 MHz at ff_cold, PM 57.9 deg
       or more with mismatch. The plan's 2.5 MHz UGF is not kept; the sense
       corner is seven times the UGF at tt and 4.7 times at ff_cold. A 1.25 uA
       tail gave more margin but slewed VGP too slowly back from a rail
       (make kick).
     - Rows loop_pm and settle with mismatch; make kick (doc/kick.md).
   * - RV-6
     - medium
     - CN was larger than its own rule gives, and the plan's conductance did
       not add up without a term that it did not name.
     - CN is set on S11 over the four corners. One-off zin runs with CN at
       0.8 and 1.2 times keep Re(Yin) above 16 mS from 0.1 to 10 GHz at every
       corner. The model now measures the cell's whole OUTD-to-INN transfer.
     - Row zin_real with mismatch; row model_gain.
   * - RV-7
     - low
     - With OUTD 0.1 VDD lower, a DC-coupled follower would leave OUT near
       0.35 V at ss_cold.
     - Held: the follower's gate is AC-coupled and biased at 0.84 VDD, so OUT
       does not move with OUTD's level.
     - Project row buf_swing (0.13 dB at worst).
   * - RV-8
     - low
     - The plan misquoted the pad-to-OUTD gain, OUTD's pole and the tilt.
     - Corrected in doc/front_end_plan.md; the ac bench prints the pad-to-OUTD
       gain at 170 and 900 MHz (27.7 and 21.4 dB at tt).
     - The ac bench's figures gain_outd_170_db and gain_outd_900_db.

Review of the self-test's upper bound
-------------------------------------

The fourth result bit changes the architecture, so its plan (doc/selftest_upper_bound.md,
first version at commit 8e5ea13) was read by a reviewer with no part in it, by
arithmetic on the plan, the cells, the decks and the recorded runs. Rows UB are its
findings.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - UB-1
     - high
     - The FB2 window at ff_cold (-23.1 mV) was inside three sigma of the
       comparator and the window spread then known (36.6 mV), and the design
       and the planted fault were only 40 mV apart there.
     - The bias core's mismatch fix (doc/bias_notes.md) cut the FB2 window's
       spread at ff_cold to a sigma of about 3 mV. The second gain was then
       set from the good die's three-sigma margin at ff_cold first, and the
       planted fault is what that gain catches.
     - make ptest-mc at every corner, with the budget table in
       doc/selftest_upper_bound.md.
   * - UB-2
     - high
     - The FB/NOFB ratio at 500 MHz is not monotonic in the feedback's
       strength: it peaks near twice the design's feedback and falls back near
       three to four times, so a strongly over-fed die can read 4'b0110.
     - None in the circuit: the tester drives one tone at 500 MHz. The small-
       signal ratio against feedback strength and the self-test of copies with
       two, three and four times the feedback are recorded, and what they read
       is listed.
     - make ptest-overfed (doc/ptest-overfed.md); signoff/pending row
       selftest-upper-bound.
   * - UB-3
     - high
     - The planted fault is caught only at ff_cold (-40 C), so a production
       test at room temperature misses it, and the second gain had been chosen
       to flip that one patch.
     - The gain now follows from the good die's margin (UB-1). The misses at
       tt, ss_hot and ss_cold are stated in the datasheet and listed.
     - [[fault]] mf_doubled, on row zin_real since the stage is extracted
       (L-7); signoff/pending row selftest-upper-bound.
   * - UB-4
     - medium
     - A's second gain depended on the ALOW switch's on-resistance (about
       1 kohm against 90 fF), not only on capacitors.
     - The switch is 6 um wide and XCSL was re-sized for the ratio: 0.466 to
       0.477 of B's over the corners.
     - tests/cases/pkdet_ac.sp at every corner (table in
       doc/selftest_upper_bound.md).
   * - UB-5
     - medium
     - The two FB comparisons did not move together as a capacitor ratio
       would suggest, from compression in the shared chain or a change of
       OUT's swing between the strobes.
     - The ptest bench now prints OUT's swing before the second strobe too,
       and it equals the first within 0.2 mV at every corner; the tone at
       -23 dBm keeps the stage out of compression. The detector's step against
       amplitude at the ptest levels was not characterised.
     - ptest's out_fb2_pp (doc/ptest.md); listed as not run in
       doc/selftest_upper_bound.md.
   * - UB-6
     - medium
     - The OFF window (-10.7 mV at tt, -9.5 mV at ff_cold) was under three
       sigma of the comparator and detector offsets (10.9 mV).
     - dTH from 15 to 18 mV.
     - make ptest-mc (doc/ptest-mc.md).
   * - UB-7
     - medium
     - The budget lacked mismatch at every corner but ss_hot, the comparator
       offset at the FB common mode and at other corners, and more samples
       where the margin is small.
     - ptest-mc now runs ten samples at every corner. The comparator offset
       at other common modes and corners, and 30 samples where a margin is
       under four sigma, were not run.
     - make ptest-mc; listed as not run in doc/selftest_upper_bound.md.
   * - UB-8
     - low
     - The plan's argument about MF twice as wide (its strips kept) misread
       its own table and used the lowest Re(Zin) over 10 GHz, which MF does
       not set.
     - Corrected: that copy's feedback is about 1.05 to 1.2 times the
       design's, and its S11 of -8.9 dB at ff_cold is outside the -9 dB design
       circle though inside the specification.
     - doc/selftest_upper_bound.md.
   * - UB-9
     - low
     - Records and notes were out of step with the plan (windows quoted from an
       unrecorded run, B's kickback said not to matter, no over-fed record).
     - make ptest, ptest-mc, ptest-overfed and ptest-nofb recorded from the
       final circuit; the front end's note corrected.
     - doc/ptest.md, doc/ptest-mc.md, doc/ptest-overfed.md,
       doc/ptest-nofb.md, doc/selftest_front_end.md.

Findings while drawing the core
-------------------------------

These were found while the stage, the loop and the buffer were drawn and extracted
(doc/layout.md). They were not put to a separate reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L-1
     - high
     - Two planted circuit faults (MF's coupling capacitor to VSS, MF doubled)
       patched the stage's schematic only. Once the whole amplifier simulates
       the extracted stage, neither patch reaches the simulation.
     - Both stage faults now patch the schematic and the drawing together,
       so LVS matches in the fault's copy and its build writes the GDS again.
       MF's signal loss is now CF's via3 to MF's gate left out
       (cf_via_missing); the doubled MF is a second MF and row of strips.
     - [[fault]] cf_via_missing (row function_tt), mf_doubled (row zin_real),
       make ptest-nofb and make ptest-overfed on the drawn copies.
   * - L-2
     - medium
     - Wiring slips of the stage (OUTD the long way round, MF's gate beside
       INN) moved no row past its limit when tried on the schematic, and RL at
       half its unit length fails LVS, which compares a resistor's w and l.
     - The layout fault is RL drawn as two chains of four short strips: LVS
       sums their lengths, while every strip brings its end resistance, so RL
       rises by about 80 % and S11 reaches -3.3 dB at ff_cold.
     - [[fault]] rl_short_strips (row s11); doc/design_notes.rst.
   * - L-3
     - medium
     - The extracted stage lowers the gain at 600 MHz by 0.49 dB. About a
       third is capacitance that Magic puts between the MIM plates (0.09
       fF/um2), which the kit's MIM model may already count.
     - Left as extracted, since every row holds; not resolved whether it is
       counted twice.
     - doc/layout.md.
   * - L-4
     - low
     - The OTA offset limit of the loop's own row is 6 mV, the settling band
       less two sigma of the pair; at three sigma (4 mV) the schematic misses
       at ff_cold (4.8 mV).
     - Held at two sigma and stated in the row's text; the settle row with
       mismatch covers the loop as a whole.
     - signoff/lintu_opl.toml; settle row.
   * - L-5
     - low
     - The buffer's coupling capacitor has its bottom plates on OUTD, which
       costs 0.22 dB of pad-to-OUTD gain at 900 MHz; on gb it would cost about
       0.09 dB.
     - Kept on OUTD, the driven side, with the gain row's margin of 4.7 dB.
     - doc/design_notes.rst.
   * - L-6
     - medium
     - The headroom bench read MN1, MN2, MP1 and MP2 by instance name, which
       the extracted stage (one renumbered device a finger) does not have.
     - One-finger replicas driven from the stage's nets by unity VCVS; within
       0.9 mV of the old reading on the schematic, and equal to a real
       extracted finger.
     - Row stack_headroom; tests/test_headroom_bench.py and
       tests/test_replica_probe.py.
   * - L-7
     - high
     - With the stage extracted, MF and its strips pasted twice read 4'b0110
       at every corner run (ff_cold FB2 window -11.1 mV, +15.1 mV on the
       schematic), although its input resistance is -408 ohm at ff_cold.
     - None: with the budget redone on the extracted core (make ptest-mc at
       f27a763), lifting the doubled copy's FB2 window three sigma above zero
       at ff_cold needs 23 mV more, while the good die has 18.4 mV of room, so
       no second gain separates them. The fault is judged on row zin_real.
     - [[fault]] mf_doubled; make ptest-overfed (doc/ptest-overfed.md);
       signoff/pending rows selftest-upper-bound and selftest-budget.

Review of the drawn core
------------------------

The landed core (main at 12315ea) was run from a clean clone as a new user would, over the
whole supply and temperature range at three process corners, with a real choke's
resistance, the input open and shorted, and slow and fast supply ramps, with the stage,
loop and buffer extracted. Rows R4 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R4-1
     - high
     - The stack current rode on the board choke's series resistance: MN1's
       source sits 17 mV up on INN with the 4.8 ohm model while its gate
       replica returned to VSS. With 0.3 ohm the stack went from 3.59 to
       4.54 mA at tt and the supply current to 9.52 mA, over its row.
     - MN1's replica (MNA2, now 1:45) has its source on INN. At tt the stack
       carries 3.60 mA with 4.8 ohm and 3.68 mA with 0.2 ohm (CI run at
       6a608f2, core extracted). NF rises by 0.12 dB, since XMPA2's noise reaches INN through the replica
       (doc/design_notes.rst, three attempts).
     - Rows gain_board, s11_board, nf_board, zin_real_board, loop_pm_board,
       idd_board (chokes 0.2 and 4.8 ohm, pads 0.4 and 0.6 pF) and
       stack_headroom; make crossings for settle, ptest and the model at
       0.2 ohm.
   * - R4-2
     - high
     - MP2's gate on VSS put p1 one Vsg up while OUTD sits at 0.4 VDD and the
       stack current rises 20 % from 27 to 85 C: MP2 was 3 mV into triode at
       tt, 85 C, 1.98 V and 80 mV at ff, 85 C, 1.98 V.
     - MP2's gate on VCP, a replica chain that holds p1 a fixed drop below
       VDD and rests on VSS where the chain would go below it. Least stack
       margin 94 mV over -40 to 85 C, 1.62 to 1.98 V and both chokes (CI run
       at 6a608f2, core extracted).
     - Row stack_headroom with that range at every corner; make crossings
       (sf and fs, and the model's IIP3 and buf_swing at 85 C, 1.98 V).
   * - R4-3
     - medium
     - The loop bench took the current loop gain with the wrong sign: on a
       loop of known T = 4.545 it read 5.80.
     - Sign fixed (+i(vinj)/ib); the phase margin moved by 0.3 to 0.6 deg.
     - tests/test_loop_bench.py: three known loops through the bench's own
       formula, failing on either sign flipped.
   * - R4-4
     - medium
     - The drawn stage's own row held OUTD with an ideal tanh source, 1 H
       chokes and 1 F from INP to INN.
     - The bench places the real lintu_opl, the buffer and the board, and
       reads the current into the stage's two pins.
     - Row cg_gin (signoff/lintu_cg.toml); tests/test_cg_alone_bench.py keeps
       the 50 ohm known answer at 20 mS.
   * - R4-5
     - medium
     - The README's main command stopped on a clean clone for want of the
       drawn cells' GDS.
     - Every simulating target builds the layout first; CI runs the README's
       main command and its test command, each from a clean tree.
     - .ci/run.
   * - R4-6
     - medium
     - A die with CN open (one via missing on its plate) has S11 of -5.6 dB at
       tt, yet its self-test read 4'b0110.
     - None in the self-test yet. The copy is recorded: it reads 4'b0110 at
       tt, ss_hot and ss_cold and 4'b1110 at ff_cold, with S11 of -5.1 to
       -5.4 dB (make ptest-overfed at d4d7efd). A check of the match is
       future work.
     - make ptest-overfed (tests/cases/cn_open.patch, doc/ptest-overfed.md);
       signoff/pending row selftest-match.
   * - R4-7
     - low
     - The gain tilts across the band (25.8 dB at 170 MHz and 19.0 dB at
       900 MHz at tt) and the datasheet gave no figure.
     - The datasheet's generated tables give the gain at both band edges and
       the tilt at each corner. A flatter response is not attempted here.
     - ac bench (gain_170_db, gain_900_db, tilt_db); tools/datasheet_tables.py.
   * - R4-8
     - low
     - README and datasheet figures came from different runs; two README rows
       shared a text and nf_typ had none; DR-3 swapped RL's and RB's units;
       the swing bench drove OUTD from 320 ohm against RL's 480.
     - README and datasheet tables from one CI run; every README row gets its
       own text (tools/readme_table.py); DR-3 and the swing bench corrected.
     - tests/test_readme_table.py; the generated blocks name their run.

Review of the low-gain mode
---------------------------

The low-gain mode changes the architecture, so its design (doc/low_gain.md, first version
at commit fc43ddf, with the stage drawn) was read by a reviewer with no part in it, who worked
failing cases through it by arithmetic and by simulation on a copy of fc43ddf, with the stage,
loop and buffer extracted unless a row says otherwise. The sequencer and the model were
being changed at the same time, and LG-1, LG-3 and LG-11 are findings on the state they were
in at fc43ddf. Rows LG are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - LG-1
     - high
     - benches/ptest.sp still placed lintu_ana with the old pins, so ngspice stopped and the
       rows function_tt and function were not measured; the planted fault cf_via_missing then
       failed for any design.
     - The sequencer's LG work (1ddd52b) wires LG from the sequencer to the stage in ptest.sp.
     - Rows function_tt and function; faults cf_via_missing and lg_stuck.
   * - LG-2
     - high
     - nf_board took lg = [0, 1] and held low gain to the 4 dB limit of high gain (6.39 dB at
       tt with 0.6 pF pads and 4.8 ohm chokes).
     - nf_board is high gain again, and lg_nf_board holds low gain to 8 dB over the same
       board cases (e033695).
     - Rows nf_board and lg_nf_board.
   * - LG-3
     - high
     - The model stopped on the stage's new LG port, so iip3, model_gain and their low-gain
       rows were not measured.
     - The model runs in both modes (d13538d, doc/model.md). Low-gain IIP3 then read -0.2 dBm
       at ss_cold, and the shunt switch went to w=80 with one strip fewer (af0f932).
     - Rows iip3, model_gain, lg_iip3 and lg_model_gain; make two-tone in both modes.
   * - LG-4
     - medium
     - LG rising while a strong tone is present: overload in high gain winds VGP up (+156 mV
       at -5 dBm, +264 mV at 0 dBm, tt), and VGP then takes 0.62 and 1.26 us to settle, since
       the loop must slew CGP after all. The mode bench, with a quiet input, reads 0.21 us.
     - Not fixed. Re-firing the enable preset (VGP to VGPP for about 80 ns) on every LG edge
       would remove it, since VGPP is right in both modes; it is a change to the drawn
       lintu_opl, with LG brought to it. The datasheet states the case.
     - signoff/pending, row lg-blocker-settle.
   * - LG-5
     - medium
     - Low gain had no stated maximum input. Its input P1dB is about -3 dBm at tt and -6 dBm at
       ss_hot (high gain -18.5 dBm). From about 0 dBm MF's gate, held by XMS2's 10 kohm,
       rectifies through CF and MF conducts on the peaks (64 uA peak at 0 dBm, tt), and at
       +5 dBm OUTD, INN and INP pass the rails.
     - The datasheet gives the compression points and the overload behaviour. A pMOS switch in
       MF's drain would keep MF off whatever gf does; it adds MF's channel across CN and was not
       taken.
     - doc/datasheet.md (Gain modes). No row.
   * - LG-6
     - medium
     - The mode bench did not watch MF's gate, which recharges through RBF (about 100 ns) after
       low gain; gain within 0.1 dB took 320 to 420 ns and gf within 10 mV 540 to 640 ns,
       against the bench's 237 to 291 ns. The settle bench had the same gap after enable.
     - benches/mode.sp and benches/settle.sp hold gf to 1% of VDD (with known-answer tests).
       With gf watched, one mismatch sample of the settle row read 1.06 us at ss_cold (OUTD's
       step at enable couples onto gf through CF), so RBF went from 100 to 50 kohm and XMS2 to
       l=0.5; gf then recovers in 0.64 us instead of 0.79 us at ss_cold (schematic).
     - Rows lg_settle, settle and lg_enable_settle.
   * - LG-7
     - medium-low
     - The step depends on frequency: 14.1 to 15.4 dB at 170 MHz, 11.5 to 12.3 dB at 600 MHz,
       9.9 to 10.7 dB at 900 MHz over the corners.
     - The step bench prints the step at 170 and 900 MHz and the least over the band, and the
       datasheet's modes table gives all three. The row stays at 600 MHz.
     - Row lg_step; the modes table.
   * - LG-8
     - low
     - Over the datasheet's range the margins in low gain are thin: NF 7.76 dB at ff, 85 C,
       1.62 V (7.84 dB with the board's worst parts), S11 -8.90 dB at ss_hot's process, -40 C,
       1.98 V, step 10.84 dB at ss with high passives, 85 C, 1.62 V. make crossings left out
       ss_hot.
     - make crossings takes the low-gain benches at every locked corner and at sf and fs over
       the range; lg_nf_board holds the board's parts.
     - make crossings (doc/crossings.md); row lg_nf_board.
   * - LG-9
     - low
     - LG has no default level: at VDD/2 it draws 146 uA in power-down (ff_cold, 85 C, 1.98 V).
     - The datasheet says that LG must be driven to a rail in every state; on the die the
       sequencer drives it from reset.
     - doc/datasheet.md; the sequencer's reset test (row seq_reset).
   * - LG-10
     - low
     - The planted fault lg_stuck was not registered.
     - It is a [[fault]] of signoff/lintu.toml, caught by the self-test at tt: the LG bit reads
       1 (5'b10110).
     - Faults check, fault lg_stuck.
   * - LG-11
     - low
     - The self-test did not drive LG at fc43ddf.
     - The sequencer has its LG state and result[4] (1ddd52b, doc/seq_notes.md).
     - Rows seq_bench, seq_reset, function_tt, function; fault lg_stuck.
   * - LG-12
     - low
     - The design note's figures were from the schematic. Extracted, high gain loses 0.32 to
       0.34 dB of band-low gain and 0.26 to 0.30 dB at 600 MHz against 603b341, NF rises 0.04 to
       0.06 dB, and S11 at ss_hot moves from -11.03 to -10.50 dB (-9.93 dB with the board's worst
       parts); the step is 11.5 to 12.3 dB; gf sits at 0.19 V at ss_hot.
     - doc/low_gain.md takes its tables from the CI run, with the stage extracted.
     - The README's results and the datasheet's tables (CI run).
   * - ST-1
     - low
     - Settling at ss, 1.62 V, -40 C with typical passives took 1017 ns in one of 40 samples.
     - VGPP from cascoded replicas; VCP rests at VSS while disabled.
     - Row settle_ss_typ.

The reviewer found sound: the stack in low gain at 0.406 to 0.412 of its high-gain current
(0.38 to 0.43 over ten mismatch samples), VGP moving 6 to 16 mV between the modes and every other
bias unchanged; settling after a change of LG with a quiet input in 211 to 304 ns (at most 308 ns
with mismatch); LG changing while EN is low, during the preset or after it (at most 681 ns from
the later event); power-down with LG high (2.34 uA); the off B halves (reverse-biased junctions,
MP2B leaking at most 5.3 nA at ss_hot); the passes at 1.62 V and -40 C (XMCNP 187 ohm, XMCPN
79 ohm); the loop's phase margin in low gain (76.0 to 80.8 deg with mismatch); Re(Zin) in low
gain (at least 1.52 ohm with mismatch); the stack's margin in low gain (at least 95 mV over the
range); and that the step and mode benches catch a stage that does not step and a loop that does
not recover.
