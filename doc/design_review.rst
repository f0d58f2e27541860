.. ---------------------------------------------------------------------------
.. design_review.rst   review findings, fixes and the runs that cover them
.. ---------------------------------------------------------------------------

===========================
willow-trim design review
===========================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had no part in
it, working concrete cases by reading and arithmetic. A second reading of the
plan and the specification later added cases R9 to R12. The table gives each
finding with its failing case, its severity, the fix now in the design, the
run or test that covers it, and its result so far. Results name the bench,
the corner and the netlist kind (schematic, since no block is drawn yet).

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 6 24 12 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - R1
     - Core ratio set for a silicon bandgap
     - R2/R0 of 9.5 with the npn13G2 (EA 1.056 eV) over-corrects to +250 to
       +400 ppm/C and leaves 570 mV at the reset code.
     - high
     - R2/R0 from a temperature sweep of the core at typical. The sweep put
       the zero TC at 7.88 (design notes 1.1).
     - drift and ref benches at every corner
     - met: box drift after trim 7.9 ppm/C at typ, 20.3 at slow and 10.8 at fast (drift bench); 600.14 mV at the reset code at typ (ref bench); schematic
   * - R2
     - Start-up released inside the Banba dead zone
     - A release by a branch-current copy lets a die with a wrong-sign OTA
       offset rest with the injector half on and vref near 280 mV.
     - high
     - The injector is released by an npn13G2 across Q1, and R2b is 1.9%
       below R2a, so vb lies below va while the diodes are off.
     - startup bench at every corner and both temperature ends; 20
       mismatch samples at slow, once outside CI
     - met: 16.6 to 20.6 µs at every corner and both temperature ends (startup bench, schematic); 20 of 20 mismatch samples at slow started with stand-ins for the DAC and shifters; on the whole top, 76 of 80 samples at slow and fast and both temperature ends settled in 16.9 to 22.4 µs and four stopped with 'timestep too small' at -40 C, as did the nominal die at fast and -40 C (startup bench, schematic, design notes Sect. 6.1), listed
   * - R3
     - No inverted shifter output for B1[4]
     - A reset register or an absent vddd gives B1 = 0 and 525 mV.
     - high
     - level_shift has out and outb, and b1_4 takes outb.
     - ref bench (word at zero), startup bench (vddd at 0 V)
     - met: 600.14 mV at typ, 601.65 at slow and 597.34 at fast with the word at zero (ref bench); 596.8 to 603.6 mV with vddd at 0 V (startup bench); schematic
   * - R4
     - Noise budget counted only Rout
     - The core's noise reaches vref with a gain of about Rout/R0; the
       estimate is about 100 µVrms against the 50 µVrms stretch row.
     - medium
     - Per-source estimate; the stretch row is printed with its figure.
     - noise bench at typical, with its largest sources
     - missed as expected: 245 µVrms at typ (noise bench, schematic), led by the OTA pair and load and the core mirrors; printed, listed as a stretch miss
   * - R5
     - Untrimmed spread underestimated
     - A 10% area spread on every npn13G2 instance and the OTA offset give
       a 3σ spread of 8 to 9%.
     - medium
     - Q1 of 4 and Q2 of 32 separate npn13G2; OTA load devices of 40 µm².
     - trim bench, 20 samples at every corner (untrimmed_pct)
     - reported: untrimmed error from -2.5% to +6.5% (mean +1.0%, σ 2.2%) over 60 dies, 20 at each corner, all inside the trim's reach (trim bench, schematic)
   * - R6
     - Trim budget lines too small
     - Tester rounding through the quadratic and 15% bit mismatch widen the
       code grid and the fit error.
     - medium
     - Grid 0.08%, tester 0.04%, model departure 0.05%, margin 0.08%.
     - trim unit tests (rounded readings, 15% mismatch); trim bench
     - met: unit tests on 12 seeded dies with 15% mismatch and 0.1 mV rounding; worst trimmed error 0.051% over 60 dies, 20 at each corner (trim bench, schematic)
   * - R7
     - Unknown code while vddd ramps after vdd
     - With the core running, the shifters follow a register that may still
       hold its power-up state.
     - medium
     - rst_n is held low from the chip's vddd power-on reset and clears every
       flop.
     - startup bench with vddd ramping after vdd, outside CI; Icarus reset
       test
     - not built yet (register), listed in signoff/pending
   * - R8
     - Reset did not reach the shift register
     - sdo is unknown after reset, so the reset test fails.
     - high
     - rst_n clears every flop, the shift register included.
     - logic_reset row
     - not built yet (register), listed in signoff/pending
   * - R9
     - Tester loading of the unbuffered 300 kΩ output
     - A 100 MΩ tester reads 0.30% low; the trim absorbs it and the die is
       0.30% high once the tester is removed.
     - high
     - The trim procedure allows a tester load of at least 3 GΩ and at most
       0.2 nA. The trim bench applies that load to all twelve readings and
       takes the error with it removed.
     - trim bench
     - met: the trim bench reads with the tester load and reports the unloaded error; worst trimmed error 0.051% over 60 dies, 20 at each corner (trim bench, schematic)
   * - R10
     - Start-up, PSRR and loop rows can pass with the core at rest
     - settle_us to 1% of a wrong final value, and a PSRR or loop figure
       taken around a core with its diodes off, each pass their rows.
     - high
     - The startup, psrr, loop and noise benches give no figure unless the
       output is within 540 to 660 mV; the start-up's final value is the
       operating point at the same corner and temperature.
     - startup, psrr, loop and noise benches; test_measure
     - fixed: the benches print no figure outside 540 to 660 mV (test_measure covers the start-up case); every corner gave a figure
   * - R11
     - otp_load has no defined timing
     - With sclk idle after reset, an otp_load pulse that is sampled by sclk
       never loads the code, and the output stays untrimmed.
     - high
     - sle and otp_load are sampled on the rising edge of sclk, otp_load wins
       over sle, and the chip must clock sclk during otp_load after reset.
     - logic bench boot sequence from an idle sclk
     - not built yet (register), listed in signoff/pending
   * - R12
     - No defined mapping of B1 and B2 to the register word
     - A die that needs A = 1.000 (B1 = 16, B2 = 0) written as 10000 00000
       turns B1[4] off and gives 525 mV.
     - high
     - d[9:5] = B1 XOR 10000 and d[4:0] = B2, most significant bit first. The
       trim prints this word, and the trim bench applies it at the top's d
       pins, through the shifters, to the DAC.
     - trim unit tests (word mapping); trim bench (code through the
       shifters); register path from sdi and otp_code
     - partly: the mapping is tested both ways, and the trim bench drives every chosen word through the shifters; the register path from sdi and otp_code is not built yet, listed

2. Points without a failing case
================================

The gate area of the shifters' bias sources on pg moves a pole of the core
loop, so the loop bench carries all ten shifters and the DAC. HV MOS see up to
3.6 V across drain and source, above the 3.0 V that the model's
safe-operating-area flags use, and the datasheet must say so.

3. Crossings run outside CI
===========================

The ref, psrr, startup and loop benches were run once on the whole top at the
crossings of process with temperature and supply that the corners leave out,
with `signoff sim` and the schematic netlists. The table gives their figures.
Every bench gave its figure and every row held. The crossings were run again
after the change to the stage-2 bit cascodes, together with the passives
against the transistors, and are recorded in the design notes (Sect. 6.2).

.. list-table::
   :header-rows: 1

   * - Crossing
     - vref at reset code
     - PSRR DC / 1 kHz
     - Start-up (2.7 V)
     - Phase margin
   * - ss, 2.7 V, 125 C
     - 603.64 mV
     - 70.4 / 70.2 dB
     - 20.6 µs
     - 71.8 deg at 231 kHz
   * - ff, 3.6 V, -40 C
     - 598.03 mV
     - 60.9 / 60.9 dB
     - 16.6 µs
     - 63.0 deg at 519 kHz
   * - ff, 2.7 V, 125 C
     - 596.75 mV
     - 70.5 / 70.5 dB
     - 16.7 µs
     - 66.9 deg at 330 kHz
