# Self-test front end

The production test compares two peak detectors in lintu_pkdet with the StrongARM comparator in lintu_cmp, once in each of the three amplifier states. This note describes both cells and the offset bench, and lists what has been measured on the schematics so far.

## Peak detectors

Each detector is an nMOS source follower (nfet_01v8, W/L = 1/0.5) acting as the diode, a 0.1 uA bleed on its source, and a 0.25 pF MIM hold capacitor behind an nMOS switch. The bleed sits on the follower side of the switch, so a detector that holds has nothing discharging its capacitor. The two bleeds are mirrored 50:1 from the 5 uA that the bias block sources into IBD (0.067 uA at ss_cold, where the narrow bleed devices sit at a higher threshold than the wide diode).

Detector A sees OUT through a MIM attenuator (80 fF in series, 9.6 fF to VSS, with the follower gate making up the rest), which gives k = 0.86. Its gate node is biased at VREF through a 50 kohm res_high_po resistor, so it draws no DC current from VREF. Detector B sees OUT through a 160 fF coupling capacitor, which gives a coupling ratio of 0.975 to 0.979, and its gate node is biased at VTH through an equal resistor. While TRKB is low, an lvt transmission gate also shunts B's gate node to VTH and B's hold switch is open. A's hold switch has its gate tied to VDD, so the two detectors see the same switch resistance. VTH is decoupled inside the cell with 2 pF, because it arrives through about 1 kohm on the board.

RSTA and RSTB clear the hold capacitors to VSS through long nMOS switches. After release, the follower charges the capacitor back up to its rest level, or to the level set by the tone. Every logic input passes through two inverters inside the cell.

The follower is small because its gate capacitance sets B's coupling ratio (the 0.97 bound leaves about 5 fF for the whole gate node). The bleed is small because a follower in weak inversion loses the least of the tone. At 0.1 uA and 0.25 pF, the ripple at 500 MHz is under 1 mV and the recharge time constant is near 70 ns, which leaves five to six time constants in A's 400 ns charging window.

Note that the detector's conversion gain is only about 0.28 to 0.36 at these amplitudes, against the 0.8 gain that a DC step at the gate sees (the rest levels differ by about 0.83 dTH). A tone of peak A at the gate raises the output by roughly Vt ln I0(A/(n Vt)), not by A. So the NOFB window at the comparator is much smaller than k A_NOFB - dTH suggests. With 100 mV NOFB and dTH = 25 mV it is 2.3 mV at ss_hot, and the detector pair's own offset (the followers' pair sigma is about 6.7 mV from the kit's matching constant) is larger than that. The window budget in the architecture needs to be redone with the real conversion gain before the ptest row is relied on.

## Comparator

The detectors rest between 0.15 V (ss_cold) and 0.37 V (ff_cold), so the comparator has a pMOS input pair (pfet_01v8, W/L = 20/0.5, about 2.6 mV pair sigma). CLK passes through the cell's own inverter; CLK high turns on the pMOS tail and releases the nMOS resets on both the pair drains and the latch outputs. A cross-coupled pMOS pair (W/L = 4/0.5) sits on the pair drains, and a cross-coupled lvt nMOS pair (W/L = 4/0.5) completes the latch. A standard-Vt nMOS pair took 5.2 ns to decide at ss_cold, so the lvt pair was chosen. Both latch outputs rest low during reset and feed a NOR SR latch, so OUTP is set when INP is above INN and holds until the next strobe.

## Offset bench

benches/offset.sp ramps INP - INN from -20 mV to +20 mV by 0.1 mV per strobe (one strobe every 40 ns, clock through 100 ohm with 200 ps edges). The common mode comes from a replica of the detector follower and bleed. Each input is driven through 10 kohm into 0.25 pF, which stands in for a held detector, and each output drives a minimum inverter. The bench finds the first strobe at which OUTP rises and prints vos_mv as the differential half a step below it, so the resolution is 0.1 mV. If the offset lies outside the ramp, the measure of the rise fails, and vos_mv fails with it.

## Measured figures

| figure | value | deck | corner |
|---|---|---|---|
| offset sigma, 30 samples | 4.32 mV (mean -0.95 mV, range -10.35 to 8.95 mV) | benches/offset.sp through signoff | tt |
| vos_mv without mismatch | -0.05 mV at each corner | benches/offset.sp | tt, ss_hot, ss_cold, ff_cold |
| result word (100 mV NOFB, 170 mV FB, dTH 25 mV) | 6 at each corner | benches/pkdet_char.sp | tt, ss_hot, ss_cold, ff_cold |
| result word with the FB tone equal to the NOFB tone | 2 | benches/pkdet_char.sp with fb = 100m | tt, ss_hot |
| VDET - VREFD at the OFF strobe | -20.8, -21.4, -21.0, -20.4 mV | benches/pkdet_char.sp | tt, ss_hot, ss_cold, ff_cold |
| VDET - VREFD at the NOFB strobe | 5.7, 2.3, 7.2, 8.7 mV | benches/pkdet_char.sp | tt, ss_hot, ss_cold, ff_cold |
| VDET - VREFD at the FB strobe | 12.4, 10.4, 11.8, 13.1 mV | benches/pkdet_char.sp | tt, ss_hot, ss_cold, ff_cold |
| rest level of A | 0.30, 0.24, 0.16, 0.34 V | benches/pkdet_char.sp | tt, ss_hot, ss_cold, ff_cold |
| detector gain, A and B (step over gate peak) | 0.31 and 0.32, 0.28 and 0.28, 0.34 and 0.35, 0.35 and 0.36 | benches/pkdet_char.sp | tt, ss_hot, ss_cold, ff_cold |
| B droop, hold to FB strobe (1.38 us) | 0.69, 0.61, 0.60, 0.57 mV | benches/pkdet_char.sp | tt, ss_hot, ss_cold, ff_cold |
| decision time at the NOFB strobe, CLK to OUTP | 1.56, 2.57, 3.88, 1.05 ns | benches/pkdet_char.sp | tt, ss_hot, ss_cold, ff_cold |
| k and B's coupling ratio at 500 MHz | 0.861 and 0.977, 0.862 and 0.975, 0.858 and 0.978, 0.858 and 0.979 | tests/cases/pkdet_ac.sp | tt, ss_hot, ss_cold, ff_cold |
| load on IN at 500 MHz, tracking and holding | 15 and 24 fF, 14 and 15 fF, 17 and 18 fF, 17 and 53 fF | tests/cases/pkdet_ac.sp | tt, ss_hot, ss_cold, ff_cold |

In the characterisation deck, OUT is a 40 ohm source into 1 pF that moves from 0.5 V (off) to 0.75 V (on) at the start of NOFB, and the sequencer's schedule is played from PWL sources through 100 ohm. The differences are read 2 ns before each strobe. B's droop is measured from 20 ns after it starts holding. After the FB strobe, B moves by about 1.5 mV from the comparator's kickback, which does not matter because B is not read again.

## Not run

- Detector mismatch. The pair's offset from follower and bleed mismatch has not been simulated.
- The offset bench at corners other than tt with mismatch.
- IN's DC level at the ends of its range (0.4 V and 1.1 V), and IBD off in the OFF state.
- The whole ptest bench with the amplifier, bias block and sequencer.
