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
plan and the specification later added cases R9 to R12. A review of the
circuit at the slow and fast corners from its operating points, and of the
trim from its code and tests, added R13 to R18. R19 and R20 come from a
review of the DAC's new bit switches and bit cascode bias by a reviewer with
no part in them, by reading, arithmetic and two dac_margin runs. R21 to R23
come from a review of the release, as a designer would review it, from its
operating points, its word changes, its trim code and its documents, and R24
from the same review of its word changes on the whole top. R25 and R26 come
from a third review of the release, of its supply ramps and dips and of the
boot of a trimmed die. The table
gives each finding with its failing case, its severity, the fix now in the
design, the run or test that covers it, and its result so far. Results name
the bench, the corner and the netlist kind.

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
     - met: box drift after trim 7.79 ppm/C at typ, 20.18 at slow and 10.26 at fast (drift bench, extracted DAC, other blocks schematic, CI run of commit b8ce75d); 600.22 mV at the reset code at typ (ref bench, same run). The first cut gave 20.3 and 10.8 on the schematic DAC
   * - R2
     - Start-up released inside the Banba dead zone
     - A release by a branch-current copy lets a die with a wrong-sign OTA
       offset rest with the injector half on and vref near 280 mV.
     - high
     - The injector is released by an npn13G2 across Q1, and R2b is 1.9%
       below R2a, so vb lies below va while the diodes are off.
     - startup bench at every corner and both temperature ends; 20
       mismatch samples at slow, once outside CI
     - met: 15.70 to 20.11 µs at every corner and both temperature ends (startup bench, DAC extracted, the rest schematic, CI run of commit b8ce75d); on the whole top, 20 mismatch samples and the nominal die at slow and fast, -40 and 125 C, all settled in 15.0 to 20.7 µs with the ctl clamp and cascode replica of R25 (make startup-mismatch on commit 9041d3a; 15.1 to 20.8 µs before, design notes Sect. 7.1); an earlier run on the schematic DAC had five stops at -40 C, which did not come back
   * - R3
     - No inverted shifter output for B1[4]
     - A reset register or an absent vddd gives B1 = 0 and 525 mV.
     - high
     - level_shift has out and outb, and b1_4 takes outb.
     - ref bench (word at zero), startup bench (vddd at 0 V)
     - met: 600.22 mV at typ, 601.74 at slow and 597.50 at fast with the word at zero (ref bench); 596.9 to 603.7 mV with vddd at 0 V (startup bench); extracted DAC, other blocks schematic, CI run of commit b8ce75d
   * - R4
     - Noise budget counted only Rout
     - The core's noise reaches vref with a gain of about Rout/R0; the
       estimate is about 100 µVrms against the 50 µVrms stretch row.
     - medium
     - Per-source estimate; the stretch row is printed with its figure.
     - noise bench at typical, with its largest sources
     - missed as expected: 244.8 µVrms at typ (noise bench, extracted DAC, other blocks schematic, CI run of commit b8ce75d), led by the OTA pair and load and the core mirrors; printed, listed as a stretch miss
   * - R5
     - Untrimmed spread underestimated
     - A 10% area spread on every npn13G2 instance and the OTA offset give
       a 3σ spread of 8 to 9%.
     - medium
     - Q1 of 4 and Q2 of 32 separate npn13G2; OTA load devices of 40 µm².
     - trim bench, 20 samples at every corner (untrimmed_pct)
     - reported: untrimmed error from -5.86% to +4.25% (mean +0.17%, σ 2.74%) over 60 dies, 20 at each corner, all inside the trim's reach (trim bench, extracted DAC, other blocks schematic, CI run of commit b8ce75d, whose added DAC devices drew another set of mismatch; -3.34% to +6.09% in the run of 67bcb99); the first cut gave -2.5% to +6.5% on the schematic
   * - R6
     - Trim budget lines too small
     - Tester rounding through the quadratic and 15% bit mismatch widen the
       code grid and the fit error.
     - medium
     - Grid 0.08%, tester 0.04%, model departure 0.05%, margin 0.08%.
     - trim unit tests (rounded readings, 15% mismatch); trim bench
     - met: unit tests on 12 seeded dies with 15% mismatch and 0.1 mV rounding; worst trimmed error 0.125% over 60 dies, 20 at each corner, with 0.16 mV rms of reading noise (trim bench, slow sample 8, extracted DAC, other blocks schematic, CI run of commit b8ce75d); the first cut gave 0.051% on the schematic without reading noise. The budget now stands in README Sect. 4.2 with the lines of R13 and R21
   * - R7
     - Unknown code while vddd ramps after vdd
     - With the core running, the shifters follow a register that may still
       hold its power-up state.
     - medium
     - rst_n is held low from the chip's vddd power-on reset and clears every
       flop.
     - startup bench with vddd ramping after vdd, outside CI; Icarus reset
       test
     - met: with vddd 200 µs late and rst_n released 10 µs after vddd is good, vref moved by at most 0.6 µV before the boot load (vddd_late bench, typ, slow and fast, extracted DAC, design notes 8.2); the reset test finds no unknown output (logic bench, CI run of commit 7c4c45e)
   * - R8
     - Reset did not reach the shift register
     - sdo is unknown after reset, so the reset test fails.
     - high
     - rst_n clears every flop, the shift register included.
     - logic_reset row
     - met: unknown_outputs = 0 after reset with sclk idle low, idle high and running (logic bench, CI run of commit 7c4c45e)
   * - R9
     - Tester loading of the unbuffered 300 kΩ output
     - A 100 MΩ tester reads 0.30% low; the trim absorbs it and the die is
       0.30% high once the tester is removed.
     - high
     - The trim procedure allows a tester load of at least 3 GΩ and at most
       0.2 nA. The trim bench applies that load to all twelve readings and
       takes the error with it removed.
     - trim bench
     - met: the trim bench reads with the tester load and reports the unloaded error; worst trimmed error 0.125% over 60 dies, 20 at each corner (trim bench, extracted DAC, other blocks schematic, CI run of commit b8ce75d); the first cut gave 0.051% on the schematic without reading noise
   * - R10
     - Start-up, PSRR and loop rows can pass with the core at rest
     - settle_us to 1% of a wrong final value, and a PSRR or loop figure
       taken around a core with its diodes off, each pass their rows.
     - high
     - The startup, psrr, loop and noise benches give no figure unless the
       output is within 540 to 660 mV. The start-up's final value is the
       mean of the last 20 µs of its own transient.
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
     - met: the directed boot case passes in the logic bench (failures = 0, CI run of commit 7c4c45e), and the datasheet states the boot rule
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
     - met: the mapping is tested both ways, the trim bench drives every chosen word through the shifters, and the chain bench loads 1010101010 into the register from sdi and from otp_code in d_cosim, with vref 0.0081 mV from the trim's prediction both times (chain bench, typ, extracted DAC, CI run of commit b8ce75d)
   * - R13
     - Reading noise missing from the trim
     - The output's flicker noise, about 145 µVrms from 0.1 to 10 Hz at typ
       (noise bench with that band, schematic), is 1.5 times the tester's
       0.1 mV step, and no reading had a defined band. Through the fit on
       synthetic dies, 0.145, 0.25 and 0.5 mV rms raise the worst trimmed
       error to about 0.14%, 0.21% and 0.41%.
     - high
     - A reading is the mean of vref over 100 ms, so it sees 0.1 Hz to 5 Hz.
       The trim bench adds 0.16 mV rms to every reading, seeded from the
       sample and the step, and the budget carries it.
     - noise_tester bench at typ, slow and fast; trim unit tests with
       reading noise; trim bench
     - met: 135 µVrms at typ, 140 at slow and 130 at fast, 0.1 Hz to 5 Hz (noise_tester bench, 3.3 V, 27 C, schematic); worst trimmed error 0.047% without noise and 0.130% with 0.16 mV rms on 300 dies, 0.162% on 4σ dies (unit tests); 0.357% at 0.5 mV rms, kept as a listed case; trimmed error 0.0035% and 0.0625% with the noise (trim bench, typ, samples 1 and 2, extracted DAC, other blocks schematic, CI run of commit 67bcb99; the first cut gave 0.060% and 0.023% on the schematic)
   * - R14
     - Test dies with bit errors of one sign
     - Bits within ±15% of mixed signs (a_i·128 = 1.05, 1.70, 3.81, 6.85,
       18.13 and c_j·1024 = 1.12, 2.13, 3.92, 7.72, 14.81 at V0 = 591.98 mV)
       make alpha jump 3.8% from B1 = 15 to 16 while beta spans 2.9%, and
       the best code is 601.83 mV (+0.31%).
     - medium
     - Test dies drawn with both signs from the kit's mismatch (σ of 0.47% to
       1.93% a bit), and every sign pattern at 4σ. The code grid line is
       set from these. The ±15% die is kept as a case outside that cover.
     - trim unit tests; bit_match bench at typ
     - met: code grid 0.085% at 4σ of either sign, against 0.08% stated before for mismatch of no given size; worst trimmed error 0.056% on 4σ dies with rounding (unit tests); σ from the bit_match bench (typ, 2 samples of 24 copies, schematic); the ±15% die is printed as a miss at +0.300%, listed
   * - R15
     - Measurement count fixed by construction
     - measurements was the parsed file's length plus one, which the parser
       holds at 12, while the bench took a thirteenth, uncounted reading at
       the reset code for the untrimmed figure.
     - medium
     - The tester session counts every reading it takes, loaded or not, and
       the bench prints that count. The untrimmed figure is the fit's
       prediction at the reset code. The final unloaded look at vref for
       error_pct is the testbench's own, not a tester reading, and is not
       counted.
     - trim unit test with a fake session; trim bench
     - met: 13 readings taken and 12 printed before; 12 counted of 12 taken now (unit test); measurements = 12 on all 60 dies, untrimmed error +1.54% and -2.02% from the fit on samples 1 and 2 at typ (trim bench, extracted DAC, other blocks schematic, CI run of commit b8ce75d); the first cut gave -1.02% and +1.91% on the schematic
   * - R16
     - make trim simulates more dies than it prints
     - make trim SAMPLE=7 runs seven dies to print one, because signoff sim
       gets --samples of at least SAMPLE.
     - low
     - None: signoff sim can't select one sample (--samples sets a count,
       --seed draws another set). The README gives the cost beside the
       command.
     - signoff sim options; README Sect. 5
     - open: SAMPLE=N runs N dies of about half a minute each, stated
   * - R17
     - Stage-2 units short of saturation margin
     - At slow with B1 = 31 and B2 = 31 (A = 1.151) the drain-side units of
       the stage-2 bit stacks had vds - vdsat of 77 to 93 mV and the diode
       units 109 mV, and at fast the b2_2 stack 100 mV. The stage-2 current
       grows with alpha while the cascode bias p2cas stays put.
     - medium
     - The bit cascodes take p2casb, 0.02 to 0.11 V
       below p2cas, from a triode device (0.5/10 µm, gate at vss) under the
       bias replica. The diode and fixed cascodes stay on p2cas, because the
       diode cascode's own margin at fast is what the mirror's V_SG leaves.
     - dac_margin bench at slow and fast, A = 0.875 and A = 1.151
     - met: worst stage-2 margin 109 mV at slow (diode units, A = 1.151) and 122 mV at fast (b2_2 stack), against 77 and 100 mV before; every group in design notes 4.4 (dac_margin bench, schematic)
   * - R18
     - R10's fix named the wrong final value
     - The table said that the start-up's final value is the operating point,
       while the bench takes the mean of the last 20 µs of its own run,
       because the operating point at typ, 2.7 V and -40 C does not
       converge.
     - low
     - The text of R10 now names the mean of the last 20 µs.
     - startup bench, willow/measure.py
     - fixed: the text matches the bench
   * - R19
     - Stage-1 steering pair ties p2g to vdd at each edge
     - With the switches after the cascodes, both PMOS of a stage-1 pair
       conduct for a few nanoseconds on a falling bit, which ties p2g, the
       gate of every stage-2 unit, towards vdd. At fast, B1 from 15 to 16
       with 13 ns edges dipped out by 100.1 mV.
     - medium
     - The dump switches xs10d to xs14d are 0.5/10 µm, so the overlap
       current is small while each still passes its bit's current with a
       drop of about 0.1 V.
     - dac_edge bench, B1 from 15 to 16, DAC alone
     - replaced by R24: dip_mv (100.1 mV before and 5.2 mV after at fast, 8.4 mV at typ and 8.5 mV at slow after, dac_edge bench, schematic) holds the step of about 4.4 mV; the bench now prints excursion_mv beside it, the distance beyond the old and new values, which was 22.7 mV at typ, 28.4 at slow and 16.0 at fast with these switches (extracted DAC, commit eb64999) and is 0.056, 0.056 and 0.044 mV with those of R24 (dac_edge bench, extracted DAC)
   * - R20
     - Bit cascode bias moves with the supply
     - xp2xr has its gate at vss, so its drop, and with it the extra
       source-drain voltage of the bit stacks, shrinks as vdd rises: 109 mV
       at slow (2.7 V) and 21 mV at fast (3.6 V). At ss, -40 C and 3.6 V
       with A = 1.151 the b2_2 stack keeps 93 mV and the b2_1 stack 95 mV.
     - low
     - p2casb comes from a replica of its own, four triode devices under a
       cascode replica diode with a sink of its own, so that the bits get a
       third more source-drain voltage than the diode at every supply. The
       same change removes the cause of R25 (design notes 4.7).
     - dac_margin bench at the six crossing corners
     - fixed: 125 mV on the b2_2 stack and 124 mV on the b2_1 stack at ss, 3.6 V, -40 C, A = 1.151, against 93 and 95 mV; the thinnest margin over the six crossing corners is 109 mV, on the stage-2 diode and fixed units (dac_margin bench, schematic, commit 9041d3a)
   * - R21
     - No budget line for the tester's meter
     - Every reading goes through the same meter, and the fit takes its
       error for the die's. An offset of +1 mV on every reading leaves
       -0.150% on the nominal die and -0.161% on a die at 1.05 times it,
       -1 mV leaves +0.168%, and a gain error acts in the same way, while
       the budget's margin was 0.03% (0.18 mV).
     - medium
     - The meter must read 600 mV within ±0.06 mV: offset at most ±0.03 mV
       and gain error at most ±50 ppm. The budget carries it as a line of
       0.01%, and the margin is 0.02% (README Sect. 4.1 and 4.2, datasheet
       Sect. 4.1).
     - trim unit tests with the meter at each corner of its offset and gain
       error (tests/test_trim_suspect.py)
     - met: before, no line, and 1 mV of offset gave -0.150%, -0.161% and +0.168% (unit tests, model); after, dies at 4σ of the kit's mismatch with 0.16 mV rms of reading noise, read through the meter at ±0.03 mV and ±50 ppm, stay within 0.18%, the fit's line and the meter's line together (unit tests, model)
   * - R22
     - The fit can't see a wrong reading
     - Eleven readings fix eleven weights, so the fit leaves no residual. On
       the nominal die one reading 2 mV high on b1_4 moves the code to
       B1 = 14, B2 = 18 at +0.168%, and the verify reading passes the ±0.25%
       test although it stands 1.04 mV from the prediction.
     - medium
     - The verify reading is compared with the fit's prediction at its
       code. A distance beyond 3.3 σ of the reading noise carried through
       the fit, plus 0.02 mV for the model's departure, marks the die as a
       suspect miss (README Sect. 4.4). The trim bench prints the distance
       over the threshold as suspect_ratio, a row of the project's own.
     - trim unit tests with one glitched reading at each step, on the
       nominal die and on 300 kit dies, and on 20000 dies with reading noise
       alone; tests/cases/die_glitch_b1_4.txt; trim bench (trim_suspect row)
     - met: the b1_4 glitch is marked, 1.04 mV against a threshold of 0.98 mV (unit test, model); 16 of 20000 dies with reading noise alone marked (0.08%); over 6600 sessions with a ±2 mV glitch on one step, dies shipped beyond 0.17% fall from 1410 to 134 and beyond 0.20% from 718 to 8, the worst at 0.252% (unit tests, model); the unseen glitches on the nominal die leave at most 0.150% (README Sect. 4.4); no die of the trim bench marked, worst suspect_ratio 0.814 (typ, sample 4) over 60 dies (trim bench, extracted DAC, other blocks schematic, CI run of commit 67bcb99)
   * - R23
     - Documents quote what the current run doesn't show
     - R1, R5, R6, R9 and R13 quoted first-cut figures on the schematic
       (drift 20.3 and 10.8 ppm/C, untrimmed -2.5% to +6.5%, worst trimmed
       0.051%, samples at 0.060% and 0.023%). The README's results tables
       gave signoff's "met on the schematic" for rows that ran the extracted
       DAC, and the datasheet named the commit of its runs but not their
       verdicts.
     - low
     - Each result above now quotes the CI run that the README's tables come
       from, with the first cut named as such. The results tables have a
       column Extracted, read from the cells that the run gave each bench,
       and a note on signoff's wording under each table. The datasheet gives
       each configuration's verdict beside the commit.
     - willow/results.py and willow/datasheet.py with their unit tests;
       this table against the CI run
     - fixed: R1, R2, R3, R4, R5, R6, R9, R12, R13 and R15 quote the CI run of commit b8ce75d, and the later ones, of commits 3c900d5 and cf1a818, gave the same figure in every row; every row of the results tables names its extracted blocks (trim_dac, or no netlist for logic and flow)
   * - R24
     - Word changes take vref far beyond its old and new values
     - Each stage-2 steering pair (xs2Nt, xs2Nd) conducts at once for a few
       nanoseconds on every B2 edge, which ties out to vss, and each
       stage-1 pair ties p2g to vdd. Each bit's node after its cascode swings
       between the output and a rail, and a shifter follows a falling d pin
       about 240 ns after a rising one, so a carry passes through far
       codes. On the whole top, d driven through 1 kΩ with 5 ns edges, the
       boot change from the reset word to B1 = 15, B2 = 31 went 135.1 mV
       beyond its old and new values at typ, 108.4 mV at slow and 147.6 mV
       at fast, and B2 from 15 to 16 143.8 mV at fast.
     - high
     - Each bit's switches sit at its unit's drain, before twin cascodes to
       the output and to a rail, so that an overlap only splits the bit's
       current. Each transfer cascode carries one fixed unit and each twin a
       keep-alive, so no cascode turns off. The shifter is a latch, whose
       edges are both pull-downs. The bias and output nets and the nets that
       set the output current are laid out apart from the bit lines
       (design notes 4.6 and 6.9).
     - word_change bench, the boot change and the carries from 15 to 16 and
       from 7 to 8 of both stages, each both ways (row word_change, at most
       6 mV at typ, slow and fast); dac_edge prints excursion_mv
     - met: largest excursion 2.73 mV at typ, 2.20 mV at slow and 2.49 mV at fast, against 135.1, 108.4 and 147.6 mV before (word_change bench, extracted DAC, other blocks schematic; after: CI run of commit 67bcb99, and 2.83, 2.34 and 2.63 mV in the CI run of commit b8ce75d with the DAC of R25; before: the netlists and layout of commit eb64999, each corner by signoff sim); design notes 4.6 gives each change

   * - R25
     - vref rises to twice its value while vdd sits between about 1.4 and 2.2 V
     - A DC sweep of vdd downward on the whole top at B1 = 26, B2 = 12 lifts
       vref 634 mV above its final value at 1.66 V (typ) and 1005 mV at
       1.94 V (slow); a 1 ms ramp from 0 V lifts it 666, 1018 and 35 mV at
       typ, slow and fast, and a 50 µs dip to 1.64 V holds it 608 mV high
       at typ. xp2xr cuts off as vdd falls, p2casb and then p2g fall to vss,
       and the bit cascodes pass their units' full current. With that fixed,
       the loop's recovery from the master branch's headroom limit still
       overshoots by 11.7 mV on a 1 ms ramp at fast.
     - high
     - p2casb from a replica of its own (R20, design notes 4.7), and xmcl,
       which holds ctl a threshold above pc while xmg is in triode, so that
       the OTA has little to slew back (design notes 1.5)
     - supply_sweep bench (1 ms ramp and DC sweep) and supply_dip bench
       (dips to the process's depth and to 0.8 V, 1 µs edges, 50 µs held),
       rows supply_sweep and supply_dip, at most 6 mV at typ, slow and fast;
       make supply-long (other depths, 10 µs returns, 5 ms ramps on mismatch
       dies, a dip that fires the power-on reset)
     - met: supply_sweep 0 mV and supply_dip 0 mV at typ, slow and fast, against 665.5, 1017.8 and 35.0 mV and 607.7, 992.4 and 16.2 mV before (extracted DAC, other blocks schematic; before: commit 104f6df, each corner by signoff sim; after: the CI run of commit b8ce75d, which gave the same figures as signoff sim on commit 9041d3a). Edge peaks printed without a row: the fall to 1.93 V at slow 11.8 mV (listed in signoff/pending), the return edges 5.4, 18.1 and 29.7 mV against 1627.8, 1788.4 and 184.4 mV, the plain step 19.8, 19.6 and 20.1 mV
   * - R26
     - The start-up row is met against the untrimmed output
     - The startup bench never loads a code, while a trimmed die reaches its
       own output only at the boot load. In the vddd_late bench at typ vref
       went from 600.21 to 608.49 mV at the boot load, 1.38% from its final
       value.
     - medium
     - A boot bench on the whole top with the register in d_cosim and the
       power-good model: vdd from 0 µs, vddd from 20 µs, the boot load of
       B1 = 26, B2 = 12 at 50 µs. The datasheet states 20 µs and 50 µs as the
       latest times for vddd and the boot load (design notes 8.3).
     - boot bench, row boot, at most 100 µs from the start of the vdd ramp to
       within 1% of the word's settled output, at typ, slow and fast
     - met: 53.42, 53.95 and 53.14 µs at typ, slow and fast, against 53.68, 54.63 and 53.06 µs on the tree as landed (boot bench, extracted DAC, other blocks schematic; before: commit 104f6df, each by signoff sim; after: the CI run of commit b8ce75d)
   * - R27
     - Datasheet overstated three figures
     - The untrimmed row gave one die's 1.54%, the drift rows did not name
       nominal devices, and Sect. 6.3 named no vddd ramp.
     - low
     - Spread over 60 dies, drift rows nominal, ramp named
     - make datasheet
     - fixed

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
against the transistors, and last on the final netlists with the DAC
extracted, where every bench again gave its figure and every row held; those
runs are recorded in the design notes (Sect. 7.2).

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
