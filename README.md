# willow-trim

willow-trim is a 600 mV reference macro for the LDOs and buck controllers of a
power-management chip on IHP SG13G2. It runs from the 3.3 V rail (2.7 to 3.6 V,
-40 to 125 C) and is trimmed once on the tester to within ±0.25% of 600 mV with
at most 12 measurements. A Banba current-mode core on npn13G2 feeds a two-stage
cascaded current-mirror DAC, whose output current develops the reference across
a 300 kΩ rppd resistor.

## 1. Design

The core makes a temperature-independent current of 2.0 µA from V_BE/R2 and
ΔV_BE/R0, and a cascoded copy of it feeds the trim DAC. The DAC scales it by
A = alpha(B1)·beta(B2), so that Vref = A · Icore · Rout. Every resistor is
rppd, so the resistor ratios and not the sheet resistance set the output. The
trim follows S. Szczęsny, "Current-Mode FPAA with CMRR Elimination and Low
Sensitivity to Mismatch" (Sect. 2.1, the two-stage DAC, and Sect. 3,
programming by a grid of solutions).

```
  vdd (2.7 to 3.6 V) feeds every block below; vddd (1.2 V) feeds the shifters' inputs

  startup ---inj---> banba_core <---ctl--- ota5t
     ^                 |    |                 ^
     +------ va -------+    +---- va, vb -----+
                       |
                       | icore, 2 uA (cascoded copy)
                       v
  trim_dac: stage 1 (NMOS, alpha) --> stage 2 (PMOS, beta) --> vref --+-- Rout 300 k -- vss
                 ^ b1[4:0], b2[4:0] at 3.3 V                          +-- Cload 2 pF (bench)
                 |
  level_shift x10 <-- d[9:0] at 1.2 V <-- trim_reg (sdi, sclk, sle, otp_load, otp_code)
```

The blocks are hand-written SPICE subcircuits in `netlists/`, listed in the
table below. The trim DAC core is also drawn, by `layout/trim_dac.py`, and
every bench of the reference simulates its extracted netlist.

| Block | File | Ports |
|---|---|---|
| banba_core | netlists/banba_core.sp | vdd vss ctl va vb pg pc icore |
| ota5t | netlists/ota5t.sp | vdd vss pg inp inn out |
| startup | netlists/startup.sp | vdd vss pg va ctl |
| trim_dac | netlists/trim_dac.sp, layout/trim_dac.py | vdd vss iin out b1_0..b1_4 b2_0..b2_4 |
| level_shift | netlists/level_shift.sp | vdd vddd vss pg in out outb |
| willow_ref (top) | netlists/willow_ref.sp | vdd vddd vss vref d9..d0 |
| trim_reg | rtl/trim_reg.sv | sclk rst_n sdi sle otp_load otp_code[9:0] sdo d[9:0] |

## 2. Trim code

The DAC words are B1 (alpha = 0.875 + B1/128) and B2 (beta = 1 + B2/1024). The
register word d[9:0] stores them so that all zeros is the reset code A = 1.000,
as the next table shows.

| Bits | Content |
|---|---|
| d[9:5] | B1 XOR 10000, most significant bit first |
| d[4:0] | B2, most significant bit first |

## 3. Trim procedure

The tester measures vref at 3.3 V and 27 C. It takes eleven readings: both
words at zero, each bit of B1 alone with B2 = 31, and each bit of B2 alone with
B1 = 31. `willow.trim` fits the base and unit weights from them in closed form,
predicts all 1024 codes and picks the one nearest 600 mV. A twelfth reading at
that code verifies it: the die is a miss outside ±0.25%, and a suspect miss
when the reading stands too far from the fit's prediction (Sect. 3.4). These
twelve are the only readings taken from the die.
The untrimmed output is not read but predicted by the fit at the reset code
(B1 = 16, B2 = 0).

### 3.1 Readings

Each reading is the mean of vref over an aperture of 100 ms (5 cycles of
50 Hz and 6 of 60 Hz), taken after the word has settled, and is rounded to
0.1 mV. A 100 ms mean has a noise bandwidth of 5 Hz, and the twelve readings
take a few seconds, so a reading sees the output noise from 0.1 Hz to 5 Hz.
The table gives that noise from the noise_tester bench (reset code, 3.3 V,
27 C, schematic).

| Corner | Noise, 0.1 Hz to 5 Hz |
|---|---|
| typ | 135 µVrms |
| slow (ss) | 140 µVrms |
| fast (ff) | 130 µVrms |

The noise is flicker noise, mostly of the core's PMOS mirror and the OTA input
pair (80% of the power at typ). Averaging therefore does little: flicker noise
holds the same power in every decade, so a longer aperture, which also
lengthens the session, leaves a reading's noise about where it is. The
readings at B1 = 31 run at up to 1.15 times the gain of the reset code, so the
trim bench adds a Gaussian error of 0.16 mV rms to every reading before
rounding. It is seeded from the run's sample (SIGNOFF_SEED) and the step, so a
rerun gives the same readings, and the bench fails if the seed is missing or
is not a whole number. The drift bench trims nominal devices, which have no
seed, and takes its readings without noise.

vref has no buffer, so the tester's input must load it by at most 0.01% of
the output. The tester's input resistance must be at least 3 GΩ and its input
current at most 0.2 nA. The trim bench applies exactly that load during all
twelve readings.

Every reading goes through the same meter, so the fit can't tell the meter's
error from the die's output. The meter's error at 600 mV passes into the
trimmed error about one to one: an offset of +1 mV on every reading leaves
-0.150% on the nominal die and -0.161% on a die whose core is 1.05 times it,
and -1 mV leaves +0.168% (tests/test_trim_suspect.py). A gain error acts in
the same way, since the fit scales with the readings. The tester's meter must
therefore read 600 mV within ±0.06 mV (0.01%), with an offset of at most
±0.03 mV and a gain error of at most ±50 ppm (0.03 mV at 600 mV), which a
6½-digit meter on its 1 V range is commonly specified to meet.

The trim bench counts every reading of its tester session and prints the count
as measurements. After the verify reading it looks once more at vref, at the
chosen code with the tester's load removed and without reading noise, and
reports the trimmed error (error_pct) from that value. No tester takes that
reading. It is the testbench's measure of the die's true output, and it is not
counted.

The bench simulates the session in two transients, each from the die's own
operating point at the reset word: the eleven readings, then the verify
reading and the unloaded look. Each word is held for 40 µs and applied
through 1 kΩ with a 1 µs edge, and a reading that still moves by more than
0.02 mV over its last 10 µs is refused. Newton finds the operating point in
under 20 iterations from the nominal die's node voltages at the same process,
supply and temperature, which `make nodesets` keeps in benches/nodesets
(design notes 5.8).

### 3.2 Error budget

The specification allows ±0.25% (1.5 mV) after trim. The code grid, the
tester's resolution and the reading noise act together through the fit, so
they are budgeted by their joint worst case on synthetic dies, as the next
table shows.

| Contribution | Budget |
|---|---|
| Code grid, tester resolution of 0.1 mV and reading noise of 0.16 mV rms, through the fit | 0.17% |
| Meter error at 600 mV, offset ±0.03 mV and gain error ±50 ppm | 0.01% |
| Departure from the product model (finite output resistance, Vref moving with the code, leakage) | 0.05% |
| Margin | 0.02% |

The next table breaks the first line down, from the unit tests of the trim
(tests/test_trim.py). Their dies have every bit at 4σ of the kit's mismatch
in all 1024 sign patterns, each at seven core voltages across the trim's
reach, or are 300 dies drawn from the same σ.

| Dies | Code grid alone | With 0.1 mV rounding | With rounding and 0.16 mV rms noise |
|---|---|---|---|
| Every bit at 4σ, either sign | 0.085% (half the largest gap of A) | 0.056% | 0.162% |
| 300 dies drawn from the kit's σ | | 0.047% | 0.130% |

With 0.5 mV rms of reading noise the same 300 dies reach 0.357%, outside the
limit, so the reading noise must stay near the figure above. Read through a
meter at each corner of its offset and gain error, the dies at 4σ with the
reading noise stay within 0.18%, the first two lines together
(tests/test_trim_suspect.py).

The bit errors are drawn from the σ in the next table, each bit's current
against its stage's diode. They come from the bit_match bench (typ, 2 samples
of 24 copies of each stage, so 48 a bit, schematic), which applies the kit's
mismatch model to the DAC's own units: sg13_hv_nmos W/L = 2/10 µm in stage 1
and sg13_hv_pmos W/L = 0.5/10 µm in stage 2. Each figure is known to about
±10%. By hand, the model's Pelgrom coefficients (7 mV·µm for the NMOS and
4.5 mV·µm for the PMOS threshold, with a 3 nm width spread) give 1.9% for
either unit, as the single-unit bits show.

| Bit | Built as | σ | Bit | Built as | σ |
|---|---|---|---|---|---|
| b1_4 | 2 units in parallel | 1.59% | b2_4 | 1 unit | 1.83% |
| b1_3 | 1 unit | 1.93% | b2_3 | stack of 2 | 1.53% |
| b1_2 | stack of 2 | 1.41% | b2_2 | stack of 4 | 1.14% |
| b1_1 | stack of 4 | 1.34% | b2_1 | stack of 8 | 0.76% |
| b1_0 | stack of 8 | 0.80% | b2_0 | stack of 16 | 0.47% |

The unit tests cover every bit out to 4σ with either sign. Further out, the
step of alpha from B1 = 15 to 16 can exceed the span of beta, and no code may
lie within the limit. The test case tests/cases/die_mixed_signs.txt is
such a die, with bits within ±15% of mixed signs (up to 11σ): alpha jumps
3.8% while beta spans 2.9%, its best code is 601.83 mV (+0.31%), and the trim
prints it as a miss. The bench also shows stacked bits 0.6% to 1.4% above
their nominal weight on every copy, which the trim measures like any other
error.

### 3.3 Measurement file

The measurement file holds one reading a line, `step b1 b2 value_mv`, with the
steps base, b1_0 to b1_4, b2_0 to b2_4 and verify, in that order (see
`tests/cases/die_met.txt`). `python -m willow.trim FILE` prints the fitted
weights, the chosen code and register word, and the verify reading with its
error, and marks a die outside ±0.25% as a miss and a die whose verify
reading is suspect (Sect. 3.4) as a suspect miss. Both exit with status 1.

### 3.4 Suspect readings

Eleven readings fix the eleven weights, so the fit leaves no residual and
can't see a wrong reading by itself. The verify reading is the one reading
left over: it is compared with the fit's prediction at its code. With no
wrong reading, the two differ by the reading noise of the verify reading and
that of the prediction, which carries the eleven readings' noise through the
fit, σ = σr·√(1 + Σ(∂P/∂vk)²), where σr is 0.16 mV rms with the 0.1 mV
rounding (0.163 mV). The fit's gradient is taken at the chosen code. The
threshold is 3.3 σ plus 0.02 mV for the transistors' departure from the
fit's product form (the model bench's worst over 64 codes is 0.0034 mV),
from 0.62 to 1.02 mV on the 20000 dies below. A die whose verify
reading stands further than that from the prediction is printed as a
suspect miss: one of its twelve readings is likely wrong, and no reading is
left to take again.

On dies with reading noise alone the test marks 16 of 20000 (0.08%, against
0.097% for 3.3 σ of a normal distribution without the 0.02 mV). The test case
tests/cases/die_glitch_b1_4.txt is the nominal die with its b1_4 reading
2 mV high: the fit chooses B1 = 14, B2 = 18 at +0.168%, and the verify
reading passes the ±0.25% test but stands 1.04 mV from the prediction,
beyond its threshold of 0.98 mV, so the die is a suspect miss. The next
table gives each 2 mV glitch on the nominal die (tests/test_trim_suspect.py,
no reading noise).

| Glitch | Code chosen | Trimmed error | Marked |
|---|---|---|---|
| base +2 mV | 13, 25 | +0.040% | no |
| base -2 mV | 15, 7 | -0.103% | no |
| b1_0 to b1_3 +2 mV | 15, 7 | -0.103% | no |
| b1_0 to b1_3 -2 mV | 15, 9 | +0.091% | no |
| b1_4 +2 mV | 14, 18 | +0.168% | yes |
| b1_4 -2 mV | 13, 23 | -0.150% | no |
| b2_0 +2 mV | 16, 0 | +0.000% | no |
| b2_0 to b2_3 -2 mV | 14, 16 | -0.024% | no |
| b2_1 to b2_3 +2 mV | 14, 17 | +0.072% | no |
| b2_4 +2 mV | 15, 9 | +0.091% | no |
| b2_4 -2 mV | 16, 0 | +0.000% | no |

A glitch moves the prediction at the chosen code by its gradient times the
glitch, 0.2 to 0.5 times it for most steps, so a 2 mV glitch is marked on
some dies and not on others. Over 300 dies drawn from the kit's mismatch,
each step glitched by ±2 mV in turn (6600 sessions, no reading noise), the
±0.25% test alone ships 1410 dies beyond 0.17% and 718 beyond 0.20%. With the
suspect test it ships 134 and 8, the worst at 0.252%, whose verify reading of
601.5 mV is rounded onto the limit. A glitch of the verify reading itself
marks a good die as suspect.

## 4. Use

Every target runs from the project's root. The next table lists them.

| Command | What it does |
|---|---|
| `make tables` | sweeps sg13_hv_nmos and sg13_hv_pmos at typical into gm/ID tables in build/tables |
| `make sizing` | lists every MOS of the blocks with the current and gm/ID it was sized for, against the tables |
| `make sim CORNER=slow TEMP=-40` | runs the whole reference at one corner and temperature from power-up, and prints vref, the supply current and the key node voltages |
| `make trim SAMPLE=7 CORNER=typ` | treats mismatch sample 7 as a die, trims it on the transistors, and prints the readings, the chosen code and the trimmed error (see below for its cost) |
| `make check` | the test command: pytest, then `signoff run` on each configuration in signoff/ |
| `make layout` | draws the trim DAC core into build/gds/trim_dac.gds from the kit's PCells (layout/trim_dac.py) |
| `make nodesets` | writes the nominal die's operating point at the reset word into benches/nodesets, one file for each process, supply and temperature that a bench starts from; run it again after a change to the netlists or the layout |
| `make startup-mismatch` | the startup bench on 20 mismatch samples at slow and fast, -40 and 125 C, 2.7 V, outside CI |
| `make crossings` | the ref, startup, loop and psrr benches at the crossing corners of `benches/crossings.toml`, outside CI |
| `make drift-mismatch` | the drift bench on 10 mismatch samples at typical, outside CI |
| `make model` | writes the model's records into build/model from the model that the last signoff run fitted at each corner: vref over all 1024 codes at typ, vref against temperature and the noise density from 0.1 Hz to 1 MHz at each corner |
| `make soa` | runs the kit's safe-operating-area flags on the whole reference at the fast corner (soa bench) into build/soa |
| `make datasheet` | runs `make model` and `make soa`, then writes doc/datasheet.rst and its plots from the last signoff run |
| `make logic` | runs the trim register's Icarus testbenches and prints failures and unknown_outputs |
| `make chain CORNER=typ` | runs the chain bench at one corner, 3.3 V and 27 C |
| `make vddd-late CORNER=slow` | runs the start-up with vddd late at one corner, outside CI |
| `make flow` | runs the trim register through the stock OpenROAD flow (ihp-sg13g2) in build/flow and prints the slack at the slow and fast corners and the routing violations |
| `make flow-plot` | draws the routed register into doc/trim_reg_layout.png with KLayout's Python (`$PYTHON_EXE`) |

The corners are typ, slow and fast, as `signoff/willow.limits.toml` defines them.
`make check` builds the layout before it runs signoff.

`signoff sim` can't select one mismatch sample, because `--samples` sets how
many are drawn and `--seed` draws another set. `make trim SAMPLE=N` therefore
simulates samples 1 to N (at least 2) and prints sample N, so it costs N trims
of about half a minute each.

The three long runs print a table of every run, keep it in
`build/longruns/TARGET.txt`, and fail when a run stops, prints no figure or
misses. `SAMPLES=2` shortens a mismatch run, and every `signoff sim` runs under
`nice -n 10` on `JOBS` cores (2 by default).

## 5. Benches

Every row of the specification is judged by `signoff run signoff/willow.toml`
on the benches below, at the corners typ (tt, 3.3 V, 27 C), slow (ss, 2.7 V,
-40 C, wcs passives and HBT) and fast (ff, 3.6 V, 125 C, bcs). Each bench
instantiates the top, netlists/willow_ref.sp, with every block as
transistors. The trim DAC is its extracted netlist, so `make layout` must run
first, and the other blocks are their schematics.

| Bench | Kind | Figures |
|---|---|---|
| ref | deck, transient from all nodes at 0 V | vout_mv at the reset code |
| trim | command, `willow.tester trim`, 20 mismatch samples at 3.3 V and 27 C | error_pct, measurements (tester readings counted), untrimmed_pct (predicted by the fit), suspect_ratio (the verify reading's distance from the prediction over its threshold, Sect. 3.4, a row of the project's own at most 1) |
| drift | command, `willow.tester drift`: trim, then a DC sweep from -40 to 125 C at the chosen code and the corner's supply | tc_ppm (box method on the mean of twelve temperatures, 15 C apart) |
| psrr | deck, .ac with a 2 pF load | dc_db, khz_db |
| startup | deck, 10 µs ramp to 2.7 V, vddd at 0 V, -40 and 125 C | settle_us |
| loop | deck, loop broken at ctl by a unity buffer | pm_deg, with loop gain and crossover |
| supply | deck, transient from 0 V | idd_ua, with the key node voltages |
| noise | deck, .noise from 10 Hz to 100 kHz | vn_uvrms, with the largest sources in post.log |
| noise_tester | deck, .noise from 0.1 Hz to 5 Hz, no row | vn_uvrms, the noise of one tester reading |
| bit_match | deck, 24 copies of each DAC stage's diode and outputs, with mismatch, no row | stage1_b4_sigma_pct and the like, the bit errors of the unit tests |
| dac_margin | deck, A = 0.875 then A = 1.151 in one transient, no row; it reads devices by name, so it runs with `signoff sim ... --schematic` | vds - vdsat in V of each DAC device group (design notes 4.4) |
| word_change | command, `willow.word_change`: the reset word, then twelve words on the d pins through 1 kΩ with 5 ns edges, 15 µs each (the boot change to B1 = 15, B2 = 31 and the carries from 15 to 16 and from 7 to 8 of both stages, each both ways) | excursion_mv, the largest distance of vref beyond the settled values before and after a change (a row of the project's own, at most 6 mV), with each change's figure (design notes 4.6) |
| model | command, `willow.model_bench`: fits the model at the corner, then reads 64 codes on the transistors in four transients, with a DC sweep over temperature at the reset code | max_err_mv, rms_err_mv, with the fitted weights, the temperature curve and the noise fit |
| soa | deck, operating point with the kit's SOA flags set, no row | devices_over and the largest voltage of each flagged quantity |
| chain | command, `willow.chain chain`, typ at 3.3 V and 27 C: the trim register in d_cosim (Icarus) loads 1010101010 from sdi and then from otp_code through the shifters to the DAC | sdi_error_mv, otp_error_mv against the trim's prediction (rows of the project's own, 0.3 mV) |
| vddd_late | command, `willow.chain vddd_late`, no row: vddd ramps 200 µs after vdd with rst_n held low until vddd is good, then the boot load | vddd_disturb_mv, boot_vref_mv |
| logic | command, `benches/logic.sh`, Icarus, no corner | failures, unknown_outputs |
| flow | command, `flow/trim_reg.py`, stock OpenROAD flow, no corner | slack_slow_ns, slack_fast_ns, route_violations |

The startup, psrr, loop and noise benches give no figure unless the output
lies within 540 to 660 mV, so that a core resting with its diodes off fails
their rows. Five planted faults are kept as [[fault]] entries: the OTA's
inputs swapped in the top (caught by reference_typical), B2's largest bit on
the DAC's b1_4 pin in the top (caught by model_agreement), sle winning over
otp_load in the trim register (caught by logic_bench), and the trim's B1 and
B2 swapped and one unit weight halved (each caught by tests/test_trim.py).

The model (willow/model.py) writes the output as alpha(B1) · beta(B2) · V0(T),
with the DAC's weights from the trim's eleven readings, V0(T) as a cubic
through the reset-code output at five temperatures, and the output noise as
white and flicker terms with one pole, fitted to .noise. The model bench fits
it at each corner from its own simulations and writes it to model.json in its
run folder, where `make model` reads it.

The trim register is checked in Icarus by the logic bench. Its self-checking
testbench compares d and sdo with a behavioural model after every edge, over
4000 seeded random cycles of shift, load and asynchronous reset, and over
directed cases (boot from an idle sclk, otp_load against sle, readback, full
frames and the reset code). The reset testbench counts every bit of d and sdo
that is unknown after reset. The flow bench runs the kit's stock OpenROAD
flow on the register at 50 MHz on sclk with a 5% derate at the slow and fast
library corners, with 30% of the period outside the block on every port.

The drawn DAC core has its own configuration, `signoff/trim_dac.toml` (kind
analog), which checks build/gds/trim_dac.gds for DRC, LVS and extraction and
holds the code_grid row. Its bench, dac (`willow.dac`), feeds iin with 2.0 µA,
loads out with a 300 kΩ rppd resistor and 2 pF, and visits all 1024 codes in
Gray order, 20 µs a code, in eight transients of 128 codes, four at a time.
Each transient ramps vdd from 0 V in 10 µs and holds every bit set for
400 µs, so that every bit's stack has charged, and a transient whose output still moves at the end of
that time fails the bench (design notes 5.6). It prints gap_pct, the largest
distance from a target between 0.875 and 1.15 times the reset code's output
to the nearest code, in percent of the target. Its planted fault, a missing
via on the b1_3 output, is caught by LVS (willow-trim design notes, Sect. 6).
A second bench without a row, dac_edge, steps B1 from 15 to 16 on the DAC
alone and prints the step, dip_mv (the final value less the lowest, which
holds the step), and excursion_mv, the distance beyond the values before and
after the edge.

## 6. Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make,
Python 3.11 with the packages in `requirements.txt` (installed into `.venv` by
`make venv` or `.ci/run`), Icarus Verilog with ngspice's Icarus shim for
d_cosim (ivlng.so, ivlng.vpi), Yosys with read_slang, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python
(`$PYTHON_EXE`) for the layout plots, and `signoff`, the sign-off command of
this design flow. `signoff run` prints a verdict as its last line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands on the pending list,
`signoff/pending`, which CI prints.

## 7. Results

The tables below are written by `.venv/bin/python -m willow.results` from
the reports that `make check` leaves in build/signoff/. Each names the
configuration, the commit it ran on, the netlists, and each row's bench.

<!-- results: generated by willow/results.py from a signoff run; do not edit -->

From `signoff run signoff/trim_dac.toml` (signoff 1.6c) on commit 67bcb99, corners typ, slow and fast, extracted netlist of trim_dac; verdict SIGNOFF PASS.

| Row | Bench | Extracted | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|---|
| Largest distance from a target between 0.875 and 1.15 times the reset code's gain to the nearest of the 1024 codes, in percent of the target, nominal devices, extracted DAC | dac | trim_dac | at most 0.06 | 0.04977 | % | fast | 0.04964 | 0.04977 | met |

Status is signoff's own wording, in which 'on the schematic' means that at least one block of the bench ran from its schematic. Extracted names the blocks that each bench ran from their extracted layout, read from the cells that the run gave the bench (build/signoff/NAME/spec/BENCH/*/cells.spice); its other blocks ran from their schematics, and 'no netlist' marks a bench that simulates no transistors.

From `signoff run signoff/willow.toml` (signoff 1.6c) on commit 67bcb99, corners typ, slow and fast, extracted netlist of trim_dac and schematic netlists of banba_core, level_shift, ota5t, startup, willow_ref; verdict SIGNOFF PASS.

| Row | Bench | Extracted | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|---|
| Output at the reset code, typical corner | ref | trim_dac | at least 594, at most 606 | 600.21 | mV | typ | 600.21 | 600.21 | met on the schematic |
| Output at the reset code, inside the trim's reach | ref | trim_dac | at least 540, at most 660 | 597.49 | mV | fast | 597.49 | 601.76 | met on the schematic |
| Trimmed error against 600 mV, magnitude | trim | trim_dac | at most 0.25 | 0.114 | % | typ temp=27 vdd=3.3 sample 13 | 0.0024 | 0.114 | met on the schematic |
| Tester measurements for one trim | trim | trim_dac | at most 12 | 12 |  | typ temp=27 vdd=3.3 sample 1 | 12 | 12 | met on the schematic |
| Untrimmed error at the reset code, reported | trim | trim_dac | no limit | -0.9504 | % | typ temp=27 vdd=3.3 sample 1 | -3.344 | 6.0906 | measured on the schematic (stretch) |
| Box-method drift after trim, -40 to 125 C | drift | trim_dac | at most 100 | 20.004 | ppm/C | slow | 7.795 | 20.004 | met on the schematic |
| Box-method drift after trim, typical corner | drift | trim_dac | at most 40 | 7.795 | ppm/C | typ | 7.795 | 7.795 | met on the schematic (stretch) |
| PSRR at DC, 2 pF load | psrr | trim_dac | at least 40 | 54.37 | dB | fast | 54.37 | 73.896 | met on the schematic |
| PSRR at 1 kHz, 2 pF load | psrr | trim_dac | at least 40 | 54.393 | dB | fast | 54.393 | 70.164 | met on the schematic |
| Output within 1% of final after a 10 us ramp to 2.7 V | startup | trim_dac | at most 100 | 19.91 | us | slow temp=125 vdd=2.7 | 15.64 | 19.91 | met on the schematic |
| Phase margin of the OTA loop | loop | trim_dac | at least 50 | 66.874 | deg | fast | 66.874 | 68.152 | met on the schematic |
| Supply current | supply | trim_dac | at most 25 | 14.088 | uA | typ | 14.088 | 14.088 | met on the schematic |
| Output noise, 10 Hz to 100 kHz | noise | trim_dac | at most 50 | 244.95 | uVrms | typ | 244.95 | 244.95 | missed on the schematic (stretch) |
| Model against transistors, worst of 64 random codes | model | trim_dac | at most 1 | 0.0035 | mV | fast | 0.003 | 0.0035 | met on the schematic |
| Self-checking bench failures of the trim register | logic | no netlist | at most 0 | 0 |  | typ | 0 | 0 | met |
| Unknown outputs after reset | logic | no netlist | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst slack at the slow corner, 50 MHz, 5% derate | flow | no netlist | at least 0 | 0.47 | ns | typ | 0.47 | 0.47 | met |
| Worst slack at the fast corner, 50 MHz, 5% derate | flow | no netlist | at least 0 | 0.165 | ns | typ | 0.165 | 0.165 | met |
| Routing violations of the trim register | flow | no netlist | at most 0 | 0 |  | typ | 0 | 0 | met |
| Output with the word shifted in on sdi, against the trim's prediction | chain | trim_dac | at most 0.3 | 0.0254 | mV | typ | 0.0254 | 0.0254 | met on the schematic |
| Output with the word loaded from otp_code, against the trim's prediction | chain | trim_dac | at most 0.3 | 0.0254 | mV | typ | 0.0254 | 0.0254 | met on the schematic |
| Verify reading against the fit's prediction, in suspect thresholds | trim | trim_dac | at most 1 | 0.814 |  | typ temp=27 vdd=3.3 sample 4 | 0.003 | 0.814 | met on the schematic |
| Largest excursion of vref beyond its old and new settled values over the boot change and the carries of both stages, whole top | word_change | trim_dac | at most 6 | 2.7345 | mV | typ | 2.1982 | 2.7345 | met on the schematic |

Status is signoff's own wording, in which 'on the schematic' means that at least one block of the bench ran from its schematic. Extracted names the blocks that each bench ran from their extracted layout, read from the cells that the run gave the bench (build/signoff/NAME/spec/BENCH/*/cells.spice); its other blocks ran from their schematics, and 'no netlist' marks a bench that simulates no transistors.

<!-- results: end -->
