LINTU design review
===================

The plan was reviewed before any design work against the requirements alone, and
again later by reading it against the specification. Each finding below is a
failing case worked through in arithmetic from the plan, with no simulation, then
the fix that went into the design and the test or run that now covers it. Rows are
the sign-off rows of signoff/lintu.toml, run by ``signoff run`` in CI at every
corner they name. Where a row is still missed, it is listed in signoff/pending
with its figure.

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
     - A constant-gm core whose resistor is one strip type with RL (RL is five
       units in parallel, the core's resistor two in series) sets MN1 and MF.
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
     - Rows function_tt and function; make ptest-nofb gives 3'b010 for a die
       whose MF gets no signal (doc/ptest-nofb.md); the sequencer's bench runs
       every result word.
   * - DR-8
     - high
     - The NOFB-to-FB step at ss_hot was smaller than the comparator's 3 sigma.
     - FB bit as a ratio test against B's held NOFB peak through the
       attenuator k; tone at -20 dBm and dTH of 15 mV.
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
