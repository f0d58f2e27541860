.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met while building, with fixes
.. ---------------------------------------------------------------------------

=========================
willow-trim design notes
=========================

Each failure below was met in simulation while the blocks were built. The
note gives the case, its cause and the fix that is now in the netlists. The
bench is named where the failure showed, with its corner and the netlist kind
(schematic throughout). The drawn trim DAC core, its checks and the failures
met while drawing it are in Sect. 6.

1. Core
=======

1.1 Zero-TC ratio of the core
-----------------------------

The core was first built with R2/R0 = 7.55, the ratio estimated from the
npn13G2's bandgap parameter (EA = 1.056 eV). A temperature sweep of the core from
-40 to 125 C at typical (a core bench with the output current into a 300 kΩ
rppd load, schematic) gave -70 ppm/C, falling steadily, so the PTAT term was
too weak. At 7.97 the curve peaked at 80 C with 17.7 ppm/C. The core now uses
R2/R0 = 7.88 (R2a 536.8 kΩ, R2b 526.6 kΩ, R0 68.1 kΩ), which centres the peak
and gave a box drift of 7.9 ppm/C untrimmed at typical, 19.7 at slow and 12.7
at fast on that bench. Icore·R2a is 1.074 V at 2.000 µA.

1.2 Junction areas off by 10^6
------------------------------

The first netlists gave as and ad with the suffix u (2.72u, in m²), so every
source and drain carried a junction of square millimetres and nanofarads of
capacitance. The loop crossed over near 100 Hz. Areas are now written in p
(µm²) and perimeters in u.

1.3 Cascode headroom at fast
----------------------------

With the cascode bias resistor Rb at 150 kΩ, the PMOS mirror units kept only
0.07 V above saturation at fast. Rb is now 200 kΩ, which leaves at least
0.14 V at every corner.

1.4 Rout retuned in the top
---------------------------

Setting Rout to 300.0 kΩ (l = 115.6 µm, b = 9) moved vref to 603.3 mV at
typical. R2a, R2b and R0 were scaled by 1.0054 together, which keeps their
ratio and brings Icore back to 2.000 µA.

1.5 Loop recovery as vdd rises
------------------------------

Below about 1.55 V at fast the master branch lacks headroom: xmg sits in
triode with pc within a few tens of mV of ns, the loop is open and the OTA
drives ctl to its ceiling, about 0.27 V above its regulated value. Once vdd
allows the master current, ctl has to come back down at the OTA's gm over
the 0.95 pF at ctl, while the loop gain is still low, so the core current
overshoots. A 1 ms ramp of vdd from 0 V took vref 11.7 mV above its final
value at fast (1.59 V, supply_sweep bench, extracted DAC, the DAC fix of 4.7
in place), a 0.2 ms ramp 41 mV, and a 5 ms ramp nothing. The return edge of
a 1 µs dip to 1.56 V peaked 93.6 mV high for the same reason. Half the
compensation capacitance halved the ramp's overshoot and twice the OTA's
tail current took it to 6.7 mV, but both move the phase margin, and the
larger ctl capacitor that a later noise cut plans would make it worse.

Fix: xmcl, a 0.5/4 µm NMOS with gate and drain on ctl and source on pc,
holds ctl a threshold above pc while xmg is in triode, so that ctl has
almost nothing to slew back. In regulation pc stands over a volt above ctl
and xmcl is off. After the fix the 1 ms and the 0.2 ms ramps rise by 0 mV
at typ, slow and fast, and the fast return edge peaks 29.7 mV high
(supply_sweep and supply_dip benches, extracted DAC). The startup row was
run again at every corner and at both of its temperatures: 15.7 to 20.1 µs,
against 15.6 to 19.9 µs before (startup bench, schematic core). The
clamp's leakage in regulation is a few pA at 125 C into the OTA's output,
which the loop takes out.

2. OTA
======

2.1 Output out of range at 125 C
--------------------------------

With the input pair's bodies at their sources and a stronger gain device,
ctl came within 0.12 V of the tail node at 125 C, and the loop kept a 6 mV
error. The pair's bodies now sit at vdd, and the gain device is 8/1 µm with a
100 kΩ source resistor, so ctl rests between 0.77 and 1.0 V.

3. Start-up
===========

3.1 Injector partly on at cold
------------------------------

The first leak stack (8 devices, 0.38 µA, with a pull-down on the injector
gate at a quarter of it) sank 0.16 µA against a sense current of 0.2 µA. At
cold the injector stayed partly on and fought the OTA, and the drift bench
read 1400 ppm/C. The stack now has 16 devices (0.19 µA) and the pull-down is
an eighth of it (0.03 µA), so the sense current wins by about five times at
every corner.

3.2 Sense transistor near saturation
------------------------------------

The sense transistor's collector first sat at va, so its base-collector
junction was nearly forward biased. A weaker bias diode (xmb2) lifts the
cascode gate, and Vbc is now -0.07 to -0.19 V.

3.3 Time step too small at fast and cold
----------------------------------------

The start-up transient at ff and -40 C stopped with "timestep too small" in
the sense transistor, at the npn13G2 self-heating node. Every bench runs with
method=gear and reltol=1e-4, which cures it.

4. Trim DAC
===========

4.1 Separate small unit moved the weights
-----------------------------------------

The first DAC built the small bits from a second, weaker unit (0.5/10 µm bits
against an 8/10 µm stage-2 diode unit, and 1/10 µm against 2/10 µm in
stage 1). The weights came out 22% and 7% off nominal, moved by 18% and 5%
from -40 to 125 C, and changed with the stage-2 current, so the departure from
the product model reached 0.035% at slow (DAC bench with an ideal 2.0 µA
input, schematic). Every ratioed device of a stage is now the same unit
(2/10 µm in stage 1, 0.5/10 µm in stage 2), with the small bits as series
stacks of it. The departure is now under 0.001% at every corner, and every
weight stays within 0.3% from -40 to 125 C.

4.2 Bit edges from ideal sources stopped the transient
------------------------------------------------------

With ideal voltage sources on the bit pins, a transient stopped at the first
bit edge with 'timestep too small' at iin, whatever the integration method or
tolerance. The long series stacks (8 and 16 devices) were the cause. Driven
by the real shifters the same transient runs at every corner. The benches
carry 10 fF from every node to ground (cshunt), next to the netlists' own
wire loads.

4.3 Each bit steers its current
-------------------------------

A bit that only cut its output would leave its mirror unit at another drain
voltage when off, so the weight measured with the bit on would differ from
its share in other codes. Each bit now steers its current between the output
and a rail, which keeps the mirror's current and drain voltage the same in
both states. It costs up to 0.48 µA at codes with stage-1 bits off. The
steering was first done with a second, dump cascode a bit and later moved
after a single cascode (4.5).

4.4 Stage-2 saturation margin
-----------------------------

The dac_margin bench sets the word for A = 0.875 and then A = 1.151 in one
transient from power-up and reads vds - vdsat (PSP's vsat) of one device of
each group, and of the drain-side unit of each series stack, at the end of
each word. The stage-2 bit stacks had too little margin, because their
drain-side unit sees only part of the source-drain voltage that p2cas sets
for the single units, and the stage-2 current grows with alpha while p2cas
stays put. The bit cascodes (and, before 4.5, their dump cascodes) now take
p2casb from one more triode device (0.5/10 µm, gate at vss) under the bias
replica, since replaced by a replica of its own (4.7). The shift
is larger at slow than at fast, which suits the diode cascode, whose margin at
fast is what the mirror's V_SG leaves over the units' own.

Widening the stage-2 units to 2/10 µm was tried first. It raised the units'
margin but took the diode cascode's margin at fast to -8 mV, so it was
dropped. A fourth triode device in the replica raised every margin by 8 mV
and cost the diode cascode 12 mV at fast, and a second device under the
replica starved the n1x sink at slow, so neither was kept.

The table gives the worst margin of each group, in mV, over both words
(`signoff sim signoff/willow.toml dac_margin --corner slow`, and
`--corner fast`, schematic netlists).

.. list-table::
   :header-rows: 1

   * - Group
     - Slow before
     - Slow after
     - Fast before
     - Fast after
   * - Stage 1 cascode bias diode
     - 807
     - 807
     - 481
     - 481
   * - Stage 1 diode and fixed units
     - 631
     - 631
     - 349
     - 349
   * - Stage 1 bit units, drain side
     - 602
     - 602
     - 318
     - 318
   * - Stage 1 cascodes
     - 649
     - 497
     - 1760
     - 1760
   * - Stage 2 diode and fixed units
     - 109
     - 109
     - 160
     - 160
   * - Stage 2 diode cascode
     - 546
     - 546
     - 133
     - 133
   * - Stage 2 b2_4 unit
     - 112
     - 218
     - 158
     - 181
   * - Stage 2 bit stacks, drain side
     - 77
     - 184
     - 100
     - 122
   * - Stage 2 cascodes
     - 819
     - 819
     - 536
     - 536

Every group now keeps at least 100 mV at both ends of the code range at slow
and fast. The thinnest are the stage-2 diode and fixed units at slow with
A = 1.151 (109 mV), set by p2cas.

4.5 Bit edges shorted the bias lines
------------------------------------

Each bit first switched its cascodes' gates between the bias line and a
rail, and during an edge both switches of a pair conducted. A stage-1 edge
then tied iin towards vss and a stage-2 edge tied p2casb towards vdd, so all
the DAC's current stopped for a moment. On the DAC alone (dac bench, typ,
schematic) a b2_0 edge of 0.2 µs took out from 525 mV down to 31 mV and up to
1.3 V, and the output was still 10 mV off 8 µs later. A code sweep with 2 ns
edges stopped with 'timestep too small' at iin, and on the extracted DAC at
vdd, after about 95 codes.

Each bit's cascode now keeps its gate on the bias line (iin in stage 1,
p2casb in stage 2), and two switches after it steer the current. In stage 1
a PMOS passes it to p2g, or a second PMOS returns it to vdd. In stage 2 an
NMOS passes it to out, or a second NMOS returns it to vss. While both
switches of a pair conduct, a bit's current is shared between its two paths,
and iin, p2cas and p2casb no longer move. A stage-1 pair still ties p2g
towards vdd for a few nanoseconds on each edge, which design review R19
estimates and lists. The unit keeps its current and drain voltage in both
states as before. The dump cascodes and four switches a bit are gone, so the
DAC has 268 MOS instead of 298. The margins of 4.4 were run again with the
new switches (dac_margin bench, slow and fast, schematic) and moved by under
4 mV, the worst being 109 mV at slow and 125 mV at fast.

Correction. The paragraph above wrongly called the overlap of a pair
harmless. While both switches of a stage-2 pair conduct, they tie out to vss
in series, and a stage-1 pair ties p2g to vdd in the same way; the bit's
current is not just shared. On the whole top at fast the B2 edge from 15 to
16 took vref 143.8 mV beyond its old and new values (word_change bench, fast,
extracted DAC, the netlists of commit eb64999). 4.6 gives the cause and the
fix that replaced these switches.

4.6 Word changes
----------------

A word change, at the boot load or later, must move vref from its old value
to its new one without taking it far beyond either. The word_change bench
(willow/word_change.py) starts the whole top at the reset word from its
operating point and takes twelve more words on its d pins, driven through
1 kΩ with 5 ns edges, 15 µs each: the boot change from the reset word to
B1 = 15, B2 = 31, the carries from 15 to 16 of each stage, which change all
five bits of the stage, and the carries from 7 to 8, each taken both ways.
On all of them but B1 from 15 to 16, whose top bit is stored inverted, the
d pins move in both directions. Each slot must settle to
0.05 mV over its last 5 µs. For each change it prints how far vref leaves
the span between the settled values before and after it, and the largest of
these is the row word_change (at most 6 mV, 1% of vref, at typ, slow and
fast).

Three causes took vref far off. Each stage-2 pair, in series from out
through its bit's node to vss, conducted for a few nanoseconds on every edge,
and each stage-1 pair tied p2g to vdd the same way. Each bit's node after its
cascode swung between the output's voltage and a rail, so a bit that turned
on drew its node's 40 to 50 fF through that swing from the output: about
0.6 V on out and 1.1 V on p2g. And a shifter took about 240 ns to follow a
falling d pin, on the 110 nA of its pull-up, against a few ns for a rising
one, so on a carry whose pins move both ways the bits that turn off lag
those that turn on, and the DAC passes through the OR of the two words.

The fix has four parts.

1. Each bit's switches sit at its unit's drain, before two cascodes of one
   current density on one gate line, one to the output (p2g or out) and one,
   its dump twin, to a rail. While both switches conduct, the unit's
   current only splits between the cascodes, and no switch pair reaches the
   output. The twins hold the unit's drain at the same voltage in both
   states.
2. A cascode that carries no current lets its source float by about half a
   volt, and a bit that turns on must first pull it back with its own
   current: the boot change still settled by 0.3 mV over 5 µs at 40 µs,
   from the small bits (typ). Each transfer cascode therefore carries one of
   its stage's fixed units in both states (xn1f10 to xn1f14, xp2f60 to
   xp2f64). The fixed units still all reach the output, so alpha and beta
   keep their ranges. Each dump twin carries a keep-alive of 31 nA to its
   rail (xn1k0 to xn1k4 on n1g, xp2k0 to xp2k4 on p2g, 0.31 µA of supply in
   all), so that neither side of a pair has floated when it closes.
3. The shifter is a latch (netlists/level_shift.sp): each edge of d is now a
   pull-down, of node when d rises and of nodeb, through a thin-oxide
   inverter on vddd, when it falls, and the cross-coupled PMOS finish the
   flip. At B2 from 15 to 16 (typ) b2_4 rose 25 ns after its d pin and b2_3
   fell 65 ns after its own, where the old shifter took about 240 ns to
   follow the falling pin. xen and xenb hold both sides off
   while vddd is absent, and xpu's 110 nA then holds node high as before,
   so out rests low. The static current is as before: 110 nA for a set
   bit.
4. In the layout the bias and output nets (iin, n1g, p2g, p2cas, p2casb and
   out), the cascodes' sources and the units' drains are kept away from the
   bit lines and the switched nodes, with vss and vdd between the groups
   (6.9).

Three more steps on the way failed, besides those in part 2 and in 6.9. The first cut of part 1, with the switches in
the bias rows, gave out an excursion of 10.5 mV on the DAC alone at typ
(dac_edge bench, extracted DAC) against 0.3 mV on the schematic: the b1_0
line ran beside iin (10.8 fF of iin's 33.5 fF) and nb2_4 beside p2cas and
p2b0, so a bit edge kicked the cascode gates and a bit unit's drain. A
pull-up from pg on the shifter's first inverter, meant to slow its rising
output to the pace of its falling one, made the largest excursion 9.2 mV
(b1_down, typ), because the bit lines' loads differ; the latch replaced it.
The latch's first cut had pull-downs of 4/0.5 µm and flipped in a few ns,
and three of the model bench's four transients at typ stopped at a flip
with 'timestep too small' and ran again at the finer settings (5.2); on two
mismatch dies at slow the trim bench took 91 CPU-seconds against 22 before.
With 1/0.5 µm pull-downs (the latch still flips at slow, 2.7 V, vddd at
1.08 V and -40 C, in every bench run there) and a gate capacitor of 5/5 µm
on node and on nodeb, a flip takes 25 to 65 ns, the readings' transient
takes 2320 Newton iterations instead of 3324 (2225
with the old shifter, trim bench, slow, sample 1), and the two dies took
28 CPU-seconds. The other stops came from vref itself (5.9).

The table gives the excursion of each change in mV, before (the netlists and
layout of commit eb64999) and after, from the word_change bench on the whole
top with the extracted DAC and the other blocks' schematics, each corner run
with signoff sim; the CI runs of commits 2571d6e and 67bcb99 gave the same
figures for the row.

.. list-table::
   :header-rows: 1

   * - Change
     - Typ before
     - Typ after
     - Slow before
     - Slow after
     - Fast before
     - Fast after
   * - boot, reset word to B1 = 15, B2 = 31
     - 135.1
     - 2.73
     - 108.4
     - 2.20
     - 147.6
     - 2.49
   * - B2 from 31 to 15
     - 23.2
     - 0.00
     - 17.1
     - 0.02
     - 34.2
     - 0.00
   * - B2 from 15 to 16
     - 66.8
     - 1.89
     - 39.3
     - 1.62
     - 143.8
     - 2.14
   * - B2 from 16 to 15
     - 90.6
     - 1.70
     - 69.7
     - 0.94
     - 100.8
     - 1.74
   * - B1 from 15 to 16
     - 26.7
     - 0.59
     - 22.5
     - 0.32
     - 27.0
     - 0.94
   * - B1 from 16 to 15
     - 52.4
     - 0.67
     - 52.2
     - 0.56
     - 47.5
     - 0.87
   * - B1 from 15 to 7
     - 0.45
     - 0.22
     - 0.42
     - 0.20
     - 0.45
     - 0.24
   * - B1 from 7 to 8
     - 17.2
     - 0.41
     - 16.0
     - 0.19
     - 16.1
     - 0.65
   * - B1 from 8 to 7
     - 26.9
     - 0.30
     - 26.0
     - 0.47
     - 24.7
     - 0.77
   * - B2 from 15 to 7
     - 9.82
     - 0.15
     - 5.46
     - 0.15
     - 24.4
     - 0.13
   * - B2 from 7 to 8
     - 74.0
     - 0.54
     - 41.6
     - 0.46
     - 128.9
     - 0.70
   * - B2 from 8 to 7
     - 69.8
     - 0.56
     - 54.4
     - 0.47
     - 76.9
     - 0.62
   * - largest, the row's figure
     - 135.1
     - 2.73
     - 108.4
     - 2.20
     - 147.6
     - 2.49

On the DAC alone, the dac_edge bench (B1 from 15 to 16 with 13 ns edges on
the bit pins, extracted DAC) now prints excursion_mv beside dip_mv, which
holds the step of about 4.4 mV too. The excursion fell from 22.7 to
0.056 mV at typ, from 28.4 to 0.056 mV at slow and from 16.0 to
0.044 mV at fast.

The DAC has 288 MOS instead of 268 and the shifters 13 instead of 7 each.
The margins of 4.4 moved by under 15 mV (dac_margin bench, slow and fast,
schematic, which the bench needs because it reads devices by name): the
thinnest are still the stage-2 diode and fixed units at slow, 109 mV, and
the stage-2 bit stacks at fast, now 132 mV.

4.7 Stage-2 cascode bias at low supply
--------------------------------------

A DC sweep of vdd downward on the whole top, at the word B1 = 26, B2 = 12,
put vref more than 1% above its value at the corner's supply from about 2.0
to 1.4 V at typ, with a peak 634 mV high at 1.66 V, and from about 2.2 to
1.4 V at slow, 1005 mV high at 1.94 V (supply_sweep bench, extracted DAC;
the band's edges from the same sweep on the schematic DAC). A 1 ms ramp from 0 V passed the same band on
the way up. p2casb was taken from p2cas through xp2xr, a triode PMOS with its
gate at vss and its body at vdd. As vdd fell below about 2.5 V, p2cas fell
towards the threshold of xp2xr, raised by its body effect, and xp2xr cut
off. The n1x sink then pulled p2casb to vss and lost its own current, so the
p2cas replica carried almost none and p2cas rose towards vdd. The diode's
cascode starved, and p2g fell until the diode units, pressed into triode,
passed the stage-1 current, at 0.08 V at 1.6 V and typ. The units behind
the bit cascodes, whose gates sat at vss, kept their full source-drain
voltage at that gate drive and passed many times their current into out.

Fix: p2casb comes from a replica of its own, four triode devices under a
cascode replica diode (xp2ya to xp2yd, xp2ycas), with a sink of its own
from stage 1 (xn1ya, xn1yb, xn1ycas, 63 nA). Both replicas conduct whatever
vdd is, and at low vdd the two lines lose their currents together, so the
bit units can no longer pass more than the diode units. The bit stacks now
get a third more source-drain voltage than the diode at every supply,
which was the intent of xp2xr. vref no longer rises above its final value
at any vdd, at typ, slow or fast, in the sweep or on a 1 ms ramp (the next
table, supply_sweep bench, extracted DAC; before: the tree as landed at
commit 104f6df, each corner by signoff sim; after: commit 9041d3a).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, ramp
     - Before, DC sweep
     - After, both
   * - typ
     - 665.5 mV at 1.68 V
     - 633.9 mV at 1.66 V
     - 0 mV
   * - slow
     - 1017.8 mV at 1.95 V
     - 1005.2 mV at 1.94 V
     - 0 mV
   * - fast
     - 35.0 mV at 1.59 V
     - 16.2 mV at 1.56 V
     - 0 mV

The DAC fix alone left the 11.7 mV of 1.5 on the fast ramp. The DAC now has
295 MOS and draws 63 nA more. The code grid stays at 0.04977% at fast
(signoff run signoff/trim_dac.toml, extracted DAC), with DRC clean and LVS
matching. The margins of 4.4 rose for the bit stacks, and at ss, 3.6 V and
-40 C with A = 1.151 the b2_2 stack keeps 125 mV and the b2_1 stack 124 mV,
against 93 and 95 mV before (dac_margin bench, crossing corner
slow_cold_high, schematic). Over the six crossing corners of 7.2 the
thinnest margin is 109 mV, on the stage-2 diode and fixed units at ss,
-40 C, as before.

5. Benches
==========

5.1 Operating point at -40 C
----------------------------

At slow (-40 C) the operating point of the whole reference failed: gmin
stepping, source stepping and the transient fallback all stopped, with the
npn13G2 self-heating node at NaN. With 1 TΩ and 10 fF from every node to
ground (rshunt and cshunt), Newton and gmin stepping converge at the three
corners. The resistors were first thought to move vref by under 1 ppm. With
the drawn DAC they move it by +0.11 mV (185 ppm) at typ (600.12 mV with them
and 600.01 mV without, ref bench, extracted DAC), because each draws a few pA
from nodes of the DAC's nA stacks. Every row of the reference carries that
offset. The DAC's own configuration runs without them. At typical process, 2.7 V
and -40 C the operating point still fails, so the start-up bench takes its
final value from the end of its own run (5.5).

5.2 Trim readings after a word change
-------------------------------------

Operating points taken one after another at the eleven trim words failed on
some words (B1 = 31 with B2 = 1 at typical, sample 1), although a transient
from power-up settled there at 660.03 mV. ngspice's operating point by
transient (optran) converged, but its result differed from Newton's by up to
0.1 mV, because the 16-device stack of b2_0 carries 2 nA and charges its
nodes in about 200 µs after power-up. The readings are now taken as the
tester takes them: one transient from power-up, held 400 µs at the first word
and 40 µs at each later one (80 µs until the run-time changes of 5.7),
paused at the end of each slot. Each word is
applied through 1 kΩ with 1 µs edges, because 20 ns edges kicked pg through
the shifters and stopped the transient at the start-up's sense transistor. A
reading that still moves by more than 0.02 mV over its last 10 µs is refused.
At the end of a power-up transient the output agreed with a converged
operating point to 1 µV (B1 = 2, B2 = 31 at typical, sample 1).
The readings now start from the die's own operating point (5.8).

5.3 Power-up transient stopped at its first point
-------------------------------------------------

In the drift bench, the power-up transient at 65 C stopped at its first time
point with the npn13G2 self-heating node at NaN. The start is now tried again
with a print step of 0.2 µs and then 0.1 µs before the run fails. The first
try now uses 1 µs (5.7), which is also the largest step.

5.4 Loop break that a transient can cross
-----------------------------------------

The loop bench first broke ctl with a 1 GH inductor and a 1 F injection
capacitor. Any operating point found by a transient then held ctl at 0 V and
gave a wrong state (-5 dB loop gain at slow). A unity buffer now closes the
loop at DC, with the AC test voltage in series.

5.5 Figures around a core at rest
---------------------------------

The startup, psrr, loop and noise benches give no figure unless the output is
within 540 to 660 mV, so that a core resting with its diodes off fails those
rows. The start-up's final value is the mean of its last 20 µs; an operating
point at the same corner and temperature did not converge at typical, 2.7 V
and -40 C. The first PSRR deck lost the operating-point vector when the
AC analysis made a new plot, and so gave no figure at all; it now reads the
operating-point plot by name.

5.6 Code grid on the DAC alone
------------------------------

The dac bench first swept a code source in one DC analysis, with each bit
decoded from it. Every code needed dynamic gmin stepping, about 2400 Newton
iterations and 4.7 s, and ramping each bit over 20 steps still failed where
its switches crossed over (4.5). The codes are now visited in one transient
in Gray order, so that each slot changes one bit. The bit sources have 10 ns
edges through 1 kΩ, each slot is 10 µs, and the output is read at the end of
each slot, where the next edge puts a breakpoint. With the switches of 4.5
the first 128 codes took 0.55 s each (dac bench, typ, schematic).

On the extracted DAC the single transient of 1024 codes stopped with
'timestep too small' at iin (typ and slow) or at the supply (fast) after 995
to 1007 codes and 22 minutes (dac bench, all corners, extracted). The sweep
now runs in eight parts of 128 codes, each from its own operating point, and
a part that stops is run again with a largest step of 2 µs and then 1 µs.

In the first whole run of the DAC's configuration (CI, all corners, extracted
DAC) the largest gap was 0.0509% at typ and 0.0508% at fast, but 0.0998% at
slow, above the 0.06% of the code_grid row, with the codes spanning 0.87508
to 1.15188 times the reset output. At typ one part stopped with 'timestep
too small' at iin, and the message of its retry quoted the simulator's
error, which voided the run. The message now names the part's log instead.

Cause of the miss at slow: over the first eight codes of the first two
parts the steps were 0.005, 0.188, 0.007 and 0.200% where b2_0 adds 0.098%,
and every later step was right, so b2_0 gave no current for its first 80 µs
(dac bench, slow, extracted; the first part on the schematic showed the
same). At slow every operating-point method fails, and ngspice's fallback
ramp ends with the 16-unit stack of b2_0 at 0.10 to 0.11 V, where its 2 nA
take about 130 µs to charge the stack to 2.6 V (the same stack that sets the
tester's 400 µs power-up, 5.2). With b2_0 clear its current goes to the dump
switch, so out hid the wrong state, and the 60 µs at the first code did not
cover it.

Fix: each part now starts with every bit set for 400 µs, so that every
stack's current reaches out, and the bench refuses a part whose out moves by
more than 0.002% over the last 100 µs of that interval (a fiftieth of the
finest step); a part refused there is not run again. The parts run four at
a time, each ngspice on one thread. With every bit set at the start, a 5 µs
largest step stopped every part at typ within the first 55 µs ('timestep
too small' at iin), and the retry at 2 µs went through, so the sweep starts
at 2 µs. After the fix (dac bench, extracted DAC, signoff sim one corner at
a time, 5 µs first): gap 0.05097% at typ (reset 600.19 mV, span 0.87504 to
1.15171), 0.05298% at slow (653.75 mV, 0.87501 to 1.15175) and 0.05093% at
fast (551.52 mV, 0.87506 to 1.15190); the typ run retried every part at
2 µs. In the whole CI run of commit a6509b3 (2 µs first) the gaps were
0.05097% at typ, 0.05068% at slow and 0.04968% at fast.

The fallback ramp itself took 41 s of each part's 67 s (16 codes at typ), so
each part now starts from 0 V on every node (uic), as the tester's readings
do, and the 400 µs with every bit set covers the stacks' charging from
there. Then (dac bench, extracted DAC, one corner at a time, no part
retried): gap 0.05003% at typ (reset 600.09 mV, span 0.87501 to 1.1518),
0.05005% at slow (653.67 mV, 0.875 to 1.1518) and 0.04968% at fast
(551.52 mV, 0.87507 to 1.1519), with 19 CPU-minutes at typ.

The start moves these figures within the Newton tolerance. Over 16 codes at
typ, out from the fallback ramp was 0.084 to 0.099 mV (0.013%) above out
from 0 V, and both were flat to 1 µV over the 100 µs before the first code.
At the end of the 400 µs the node voltages of the mirrors' sources and the
cascode bias differed by 0.14 to 0.27 mV, p2g by 18 µV, which is what
reltol = 1e-4 leaves on nodes at 2 to 3 V. With KLU in place of Sparse 1.3
and the ramp's start, out over 64 codes at typ was 0.08 to 0.10 mV lower as
well. The steps between neighbouring codes agreed within 12 µV in both
comparisons, 2% of the smallest step (0.61 mV), so the code grid hardly
depends on the start, while each output carries about 0.015% of simulator
tolerance.

With the DAC of 4.6, every part stopped with 'timestep too small' at iin
within its first 25 µs at one corner or another: at typ with vdd stepped
onto the nodes at 0 V, at slow with vdd ramped over 10 µs, whatever the
largest step, and even at reltol = 1e-4 at fast (part 0, one corner at a
time). Run again with trtol = 1, the same part got through at all three
corners at about 1.5 times the time. vdd now ramps from 0 V in 10 µs as in
the startup bench, and a part that stops is run again with trtol = 1 before
the largest step is cut (willow/dac.py); a first attempt that stops has
cost only its first few µs.

5.7 Run time in CI
------------------

The whole of CI took 49 minutes on commit b2d0c6b (345 CPU-minutes on 8
cores), against the 30 minutes that CI aims at.
Each bench's print step also capped ngspice's largest step, and most time
points fell where nothing moved. Timed with `signoff sim` at typ, one bench at
a time, the ref and supply benches went from 88 and 104 s to 32 and 38 s with
a 0.5 µs step in place of 0.05 µs, with the same figures to the last printed
digit (600.12 mV, 13.8 µA). The startup bench went from 160 to 60 s with a
0.2 µs step in place of 0.1 µs, and its settling times moved by 0.1 µs at
most at typ, slow and fast (16.51 / 18.71 µs at typ). The tester holds each
later word 40 µs in place of 80 µs and starts its power-up at a 1 µs step;
two dies at typ chose the same codes with the same errors (0.0209 and
0.0397%), and two dies at slow and at fast needed no retry. A 5 µs largest
step in the tester stopped its power-up at every print step, so it was
left at the print step, and 20 µs a later word failed the tester's own
settling check at b2_0 (0.023 mV over 10 µs at typ), so it stays at 40 µs.
The DAC's code sweep no longer retries every part at typ and no longer
waits for a failing operating point (5.6), and its parts run four at a
time, so that the slowest corner no longer sets the length of the run
alone.

KLU in place of Sparse 1.3 gave the same trim results 10 to 25% faster, but
ngspice refuses .noise with KLU, and the PSRR at slow moved from 72.9 to
75.2 dB with it, so the configurations keep Sparse 1.3. A trtol of 20 in
the DAC's sweep took 22% fewer time points but moved the steps between
neighbouring codes by up to 23 µV, twice what the start of a part moves
them, so the sweep keeps ngspice's default.

The whole of CI on a clean clone, with shared/ beside it, run as
`time bash .ci/run` with CI=true and HOME an empty folder (8 cores). The CPU
time is user plus sys.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - CPU time
     - Changes since the run before
   * - b2d0c6b
     - 49 min
     - 345 min
     - (first whole run with the drawn DAC)
   * - a6509b3
     - 41 min 11 s
     - 279 min
     - print steps and tester slots above, code sweep settled and in
       parallel parts (a long run of 3 more ngspice sessions shared the
       machine)
   * - 35667f8
     - 35 min 21 s
     - 250 min
     - code sweep from 0 V; the machine otherwise idle
   * - bf5af81
     - 31 min 17 s
     - 235 min
     - drift sweep shared by four more sessions; the reference's run took
       30.3 minutes, its drift runs ending with the other benches
   * - f46d0bc
     - 34 min 25 s
     - 259 min
     - tester transients with a largest step of twice the print step
       (2 µs); two dies at each corner had given the same codes and errors
       in about 15% less time beside other runs, but in CI the 60 trims ran
       slower and one die at slow retried its power-up, so the change was
       taken back
   * - 7c4c45e
     - 42 min 17 s
     - 291 min
     - every row and part of the specification built: the model bench at
       three corners, the chain, logic and flow benches, and five planted
       faults in the reference's configuration
   * - 6050b16
     - 46 min 47 s
     - 345 min
     - the model bench in eight sessions in place of four; the faults took
       6.4 minutes in place of 8.1, but the reference's run 39.5 in place of
       33.4, so the change was taken back
   * - 1339943
     - 51 min 11 s
     - 342 min
     - the benches of 7c4c45e again, after the change above was taken back;
       the same code took 17% more CPU time than in that run, and the
       planted faults 12.4 minutes, so the machine's own speed moves the
       run time by that much from one run to the next
   * - f998481
     - 51 min 32 s
     - 343 min
     - the benches of 1339943, with only documents changed; every figure
       the same
   * - 1263435
     - 15 min 44 s
     - 86.4 min
     - benches from the die's own operating point, the code sweep at
       reltol 1e-3 with 20 µs slots (5.8); both configurations at once on
       every core, up to 20 processes
   * - 28b89ec
     - 18 min 32 s
     - 112.7 min
     - the benches of 1263435, with only documents changed; every figure
       the same. KLayout's DRC, one thread on a fixed layout, took 55 s in
       place of 35 s, so the machine itself ran slower
   * - c816460
     - 12 min 54 s
     - 76.7 min
     - the DAC's corners one at a time (four ngspice) and five runs of the
       reference at once, so that about as many processes run as there are
       cores; every figure the same as in 1263435
   * - e93cb7f
     - 14 min 0 s
     - 83.5 min
     - the benches of c816460, with the datasheet's commit read before its
       plots; every figure the same
   * - 4f33c63
     - 14 min 10 s
     - 85.4 min
     - the tester benches' ngspice runs through one helper; every figure the
       same

In the run of 35667f8 the DAC's configuration ended after 16 minutes, and
the 60 trims of the reference ended at 28 minutes after its start. signoff
runs the benches in the order of the rows, so the three drift runs started
only then and ran alone for their last 4 minutes, 8 minutes each, and the
reference's run ended at 34.7 minutes. Listing the drift bench first in
willow.toml did not move it. Each drift run's sweep is now shared by four
more ngspice sessions of the same deck and seed, three temperatures each,
while the first reads the output at 27 C: the drift at typ took 3.5 minutes
in place of about 8, with the same figures (7.967 ppm/C, least 599.35 mV,
greatest 600.14 mV; drift bench, typ, extracted DAC). With mismatch the
sessions draw the same die: sample 1 gave 14.811 ppm/C, 599.1226 and
600.5892 mV, as in one session (7.3).

With the whole specification built (commit 7c4c45e) the run needs 291
CPU-minutes, and 342 in the run of 1339943 with the same benches, so even a
perfect packing on 8 cores takes 36 minutes. In that
run the 60 trims ended 25.6 minutes into the reference's run, the drift runs
at 29.3, and the model and chain benches, which come last in the order of
the rows, at 33.4. The planted faults then ran alone for 8.1 minutes, most
of it the model fault, whose check runs the model bench at all three
corners, two at a time. The trims take about half of the CPU time, the three
code sweeps of the extracted DAC a fifth, and the model bench with its fault
another fifth. None of these can shrink without dropping dies, codes or
corners that the rows require. What shrank instead was the cost of each:
the benches now start from the die's own operating point, and the code
sweep reads settled codes at a looser reltol (5.8). The run of 1263435 took
86.4 CPU-minutes and 15 min 44 s, with every row met. In it the DAC's
configuration ended after 11 minutes and the reference's spec check after
10.7 minutes, and the five planted faults took 4.5 minutes more, most of it
the model fault's three corners. Ten transients stopped at reltol = 1e-3
and were run again at 1e-4 (4 of the 120 trim transients, the rest in the
model bench and its fault), in every run since. The same tree took
112.7 CPU-minutes in the next run, on a slower machine, and with up to 20
processes on 8 cores the CPU time grows with the load. make signoff now runs
the DAC's corners one at a time and five runs of the reference at once, and
the runs of c816460, e93cb7f and 4f33c63 took 76.7, 83.5 and 85.4
CPU-minutes, 12 min 54 s to 14 min 10 s. The run of 2cf3bcf, which adds the
suspect test to the trim (11.2) and 35 unit tests, took 84.5 CPU-minutes
(83 min 38 s user, 51 s sys) and 14 min 43 s, with every row met and the
same figures as the run of 4f33c63 in every row of that run. The run of
2b40b54, which differs from it in the model bench's noise run (now through
the tester's ngspice helper) and in how the results table reads the cells of
each bench, gave the same figures in every row and took 50.2 CPU-minutes
(49 min 35 s user, 36 s sys) and 8 min 52 s. KLayout's DRC took 102 s in it
against 341 s in the run of 2cf3bcf, so the machine, not the tree, made most
of the difference.

The run of 2571d6e, with the DAC, shifters and word_change bench of 4.6,
took 85.6 CPU-minutes (84 min 54 s user, 44 s sys) and 14 min 7 s, with
every row met, and KLayout's DRC took 340 s in it, as in the run of 2cf3bcf
(84.5 CPU-minutes). Against that run the DAC's configuration took 334 s of
wall time in place of 551 s, the reference's spec check 620 s in place of
601 s with the word_change bench at three corners, and the planted faults
178 s in place of 199 s. 19 of the 120 trim transients and 4 of the 12
model transients stopped at reltol = 1e-3 and were run again at 1e-4, and
all eight parts of the code sweep at slow were run again with trtol = 1
(5.6).
The run of 67bcb99, which differs from it only in how the tester and the
word_change bench write their sources and how the DAC layout script lists
its net groups (the same decks and the same geometry), gave the same figure
in every row and took 82.7 CPU-minutes (82 min 1 s user, 42 s sys) and
13 min 40 s, with KLayout's DRC at 255 s.

The run of b8ce75d, with the second cascode replica of 4.7, the ctl clamp
of 1.5 and the supply_sweep, supply_dip and boot benches at three corners,
took 88.8 CPU-minutes (87 min 59 s user, 51 s sys) and 15 min 10 s on a
clean clone, with every row met and KLayout's DRC at 269 s. The
reference's spec check took 623 s of wall time and its planted faults
240 s, and the nine new bench runs took about 5 CPU-minutes of it (their signoff sim runs, 22 to 60 CPU-s each). The run of 3c900d5, whose tree
differs from it in how the supply benches check vref's range (the same
test and message) and in the datasheet generator's text, gave the same
figure in every row and took 107.4 CPU-minutes (106 min 27 s user, 59 s
sys) and 18 min 29 s, on a slower machine: KLayout's DRC took 523 s in it
against 269 s, and the DAC's code sweep 513 s against 428 s.
The run of cf1a818, whose simulations, benches and layout are those of
3c900d5 (it changes only the results table's and the datasheet's generators
and their tests), gave the same figure in every row and took 183.4
CPU-minutes (182 min 4 s user, 1 min 18 s sys) and 31 min 35 s on a clean
clone, past the 150 CPU-minutes that CI allows. KLayout's DRC took 947 s
in it against 269 s on the same layout in the run of b8ce75d, and the
reference's spec check 1260 s of wall time against 623 s, so the machine and
not the tree made the difference. The miss stays on the pending list until
a whole run fits again.

5.8 Readings from the die's own operating point
-----------------------------------------------

Most of the run time of 5.7 went into power-ups. Every trim, every model
session and every temperature of the drift bench powered the die up from
0 V and waited 400 µs for the 2 nA stack of b2_0, because operating points failed at some
trim words with the npn13G2's thermal node at NaN (5.2). A power-up cost
about 1000 time points, and the eleven readings about 3000 more, at
reltol = 1e-4 and a largest step of 1 µs (18 s and 43 s of one die's 70 s at
typ, sample 1, schematic blocks and extracted DAC, alone on the machine).

Fix, in four parts.

Self-heating is off in every npn13G2 (selft = 0). A diode dissipates under
0.2 µW, a rise of about 2 mK. vref rose by 0.011 mV at every word (592.5370
to 592.5475 mV at the reset word and 600.2383 to 600.2489 mV at the chosen
code, trim bench, typ, sample 1).

The nominal die's node voltages at the reset word are kept as nodesets in
benches/nodesets, one file for each process, supply and temperature that a
bench starts from (make nodesets). From them Newton converges in 13 to 17
iterations (0.4 s) where dynamic gmin stepping took 3341 (14.5 s), on
another mismatch die as well. The DAC's stack nodes matter most, because
without them the nodeset still needed gmin stepping. A nodeset only guides
Newton, so a stale file costs time and not accuracy, and a node that is no
longer in the netlists is ignored with a warning. tests/test_nodesets.py
checks that every node is a net of the netlists. Newton from the nodeset of
the reset word still needs gmin stepping at a far word (B1 = 15, B2 = 31) or
at 125 C from a 27 C nodeset.

Each transient starts from that operating point and holds a schedule known
beforehand, with the words as PWL sources. A transient from an operating
point that was paused, altered and resumed at each word stopped with
'timestep too small' at the second or third word, whether the word was set
by altering a DC source or a PWL source, or the start was set by .ic with
uic, while the same words as PWL sources ran through. The trim therefore
takes two transients, the eleven readings and then the verify reading with
the unloaded look, each starting at the reset word, whose first slot is not
read. The tester's load is a B source (3 GΩ and 0.2 nA while connected).

The transients run with reltol = 1e-3, trtol = 50 and a largest step of
2 µs, and a run that stops is run again at reltol = 1e-4, trtol = 7 and
1 µs. The slot ends are settled, where Newton converges far below the
tolerance. Against the second settings the readings agreed within 0.3 µV
(model bench words, fast, 19 slots) and every reading still moved by under
1 µV over its last 10 µs, against the 20 µV the bench allows. A 5 µs largest
step stopped about one run in three as a shifter flipped, with or without
extra breakpoints after each edge, and trapezoidal integration left the
readings 1.7 mV off, ringing. At 1e-3 a few runs of the model bench still
stop at a word change (two of twelve at the three corners), so the retry is
kept. A gmin of 1e-15 let one of those runs through but moved vref by
10 µV, so it is not used. The drift bench reads its twelve temperatures from one DC
sweep over temperature at the chosen code, in 1 C steps, and the model bench
takes its temperature curve from the same sweep at the reset code. The first
point of the drift's sweep still needs gmin stepping (about 15 s), because
the chosen code is not the nodeset's word. One DC sweep through the model
bench's 76 words, with the d pins as functions of the swept source, took
207,000 Newton iterations (765 s) and was dropped.

The psrr and noise decks include the nodeset of typ, where their operating
points now need no gmin stepping (noise bench 19 s in place of 37 s at
typ). At slow and fast Newton falls back to gmin stepping from it, as it
did from the core's own nodeset.

Timed alone on the machine, a trim at typ now takes about 25 s (was 70 s),
a drift run about 60 s (was 290 s), and the model bench about 170 to 190
CPU-seconds a corner with its four runs, sweep and noise run beside each
other.

The next table compares the figures of the whole CI run of commit f998481
(before) with those of commit 1263435 (after), both with the DAC extracted
and the other blocks as schematics. Each tolerance is the one the change was
held to.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Tolerance
   * - ref, vout_mv at typ, slow, fast
     - 600.12, 601.64, 597.32 mV
     - 600.14, 601.64, 597.34 mV
     - 0.02 mV, the self-heating
   * - trim, error_pct over 60 dies
     - 0.0007 to 0.1046 %
     - 0.0002 to 0.1063 %
     - the code grid, 0.085 %, as a reading that rounds the other way
       moves a die's code
   * - trim, untrimmed_pct over 60 dies
     - -2.9286 to 5.6781 %
     - -2.9352 to 5.6781 %
     - 0.01 %, a rounding of the readings through the fit
   * - drift, tc_ppm at typ, slow, fast
     - 7.967, 20.051, 10.64 ppm/C
     - 7.979, 20.258, 10.631 ppm/C
     - 0.05 ppm/C at the same code; the code at slow moved, see below
   * - model, max_err_mv at typ, slow, fast
     - 0.0034, 0.0033, 0.0029 mV
     - 0.0034, 0.0033, 0.0029 mV
     - 0.001 mV
   * - dac, gap_pct at typ, slow, fast
     - 0.05003, 0.05005, 0.04968 %
     - 0.04968, 0.04977, 0.04986 %
     - 0.0005 %
   * - chain, sdi and otp errors at typ
     - 0.0189, 0.0189 mV
     - 0.0091, 0.0092 mV
     - 0.02 mV
   * - psrr, startup, loop, supply, noise
     - 54.281 dB, 15.44 to 19.92 µs, 66.896 deg, 13.8 µA, 244.53 µVrms
     - 54.281 dB, 15.43 to 19.88 µs, 66.896 deg, 13.8 µA, 244.52 µVrms
     - 0.1 dB, 0.1 µs, 0.1 deg, 0.1 µA, 0.1 µVrms

At slow the drift bench's trim now picks B1 = 13, B2 = 19 in place of
B1 = 12, B2 = 27, because its b2_2 reading rounds to 676.8 in place of
676.7 mV. At the old code the new sweep gives 20.065 ppm/C (598.449 to
600.435 mV) against 20.051 ppm/C (598.441 to 600.425 mV) before, and at the
new code 20.258 ppm/C. The nominal die at typ trims to the reset code in
both runs, with 7.967 and 7.979 ppm/C (599.35 to 600.14 mV and 599.36 to
600.15 mV). On one mismatch die at typ (sample 2) the same kind of rounding
moved the chosen code from 896 to 827 and the trimmed error from 0.0209 to
0.0304 %.

The same change in the DAC's code sweep (willow/dac.py) is reltol = 1e-3 for
its own transient and 20 µs in place of 10 µs a code. The 10 µs slots were
read while the glitch after each edge still moved out by a few µV, so the
steps between neighbouring codes of the old sweep differed by up to 12.9 µV
from a sweep with 20 µs slots (part 0, typ). The new sweep lies within
0.65 µV of that settled sweep and takes 6.4 CPU-minutes a corner in place of
12 to 15 (dac bench, extracted DAC, alone on the machine). Its steps differ
from the old sweep's by up to 21 µV, the old sweep's own settling error. The
code grid moved from 0.05003, 0.05005 and 0.04968 % to 0.04968, 0.04977 and
0.04986 % at typ, slow and fast, within a tolerance of 0.0005 %. reltol = 1e-3
with 10 µs slots moved the steps by up to 30 µV, 1 µs edges cost more time
points, and one part of 256 codes saved 12 % but moved the steps by 12 µV.

5.9 Pin load of the tester bench
--------------------------------

With the DAC of 4.6, out carries 33 fF and no switch, against 62 fF before,
and vref's only other load in the tester's transients was the 300 kΩ of
Rout: six of the model bench's twelve transients at the three corners
stopped at a word change with 'timestep too small', often at vref, and ran
again at the finer settings, against two before (model bench sessions
rerun alone, extracted DAC, the old shifter). The tester bench and the chain
bench now load vref with 2 pF, the specification's load, for the pin's pad
and the probe, which a real tester adds anyway. One of fourteen transients
(the twelve and two trim dies at slow) then stopped. vref now settles with a
time constant of 0.6 µs, far inside the 30 µs before a reading, and the
twelve slot-end values of one die agreed within 0.01 µV with and without the
capacitor (trim bench readings, slow, sample 1, extracted DAC).

6. Trim DAC layout
==================

6.1 Arrangement
---------------

The DAC core is drawn by ``make layout`` (layout/trim_dac.py). The kit's
nmosHV and pmosHV PCells are generated one size at a time through KLayout's
Python, and gdstk places them and draws every strap. Devices stand in rows.
Each row has a channel of Metal2 gate tracks below it and a channel of Metal2
source and drain tracks above it, reached by Metal1 straps and Via1. Series
units that sit side by side are joined by a Metal1 jumper. Every net that
leaves a row runs on a Metal3 trunk in a spine left of the rows, and trunks
whose spans do not overlap share a column. A substrate or well tie runs under
every row and above the last. The rows are listed below, from the bottom.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Rows
     - Device
     - Content
   * - stage 1 array, 9 rows of 9
     - NMOS 2/10 µm
     - 16 diode, 14 fixed, 2 b1_4 and 1 b1_3 units in a 5 by 7 common-centroid
       core with 2 inner dummies, a ring of dummies, and strips above and below
       with half of each stack (b1_2, b1_1, b1_0 and the n1x bias stack); five
       of the fixed units drain into the bit cascodes' sources (4.6)
   * - stage 1 bias
     - NMOS
     - input cascode diode, fixed-output cascode, the five bit cascodes to
       p2g, their dump twins to vdd and their keep-alives, n1x cascode
   * - NMOS switches
     - NMOS 0.5/0.5 µm
     - the inverter NMOS of every bit and both steering switches of each b1
       bit
   * - PMOS switches
     - PMOS 0.5/0.5 µm
     - the inverter PMOS of every bit and both steering switches of each b2
       bit
   * - stage 2 bit cascodes
     - PMOS
     - the five bit cascodes to out, their dump twins to vss and their
       keep-alives
   * - stage 2 bias
     - PMOS
     - diode and output cascodes, the p2cas replica stack and p2xr
   * - stage 2 array, 22 rows of 10
     - PMOS 0.5/10 µm
     - 64 diode and 64 fixed units, four middle rows with the b2 stacks
       (16, 8, 4 and 2 units) and the b2_4 unit, a ring of dummies; five of
       the fixed units drain into the bit cascodes' sources

Every row of both arrays reads the same from either end, and the rows
mirror through the array's centre in content and in place, so a linear
gradient along the gate lines and the source rails, or across the array,
moves the diode and each output by the same amount. The pitch from one row
to the next is the lower row's source and drain channel plus the upper row's
gate channel, so layout/trim_dac.py gives every row of an array the same
difference between its two channels, and each pitch then equals its mirror
image. The stage-1 pitches, bottom to top, are 11.36, 9.56, 10.16, 9.56,
9.56, 10.16, 9.56 and 11.36 µm. Until the redraw of 4.6 they were 11.36,
7.16, 8.36, 8.36, 9.56, 8.36, 7.76 and 7.16 µm, so the b1_4 and b1_3 units
sat 0.53 µm and the b2_1 to b2_3 stacks about 1.5 µm from the diode's
centroid, although the text here called the arrays symmetric. Each stage-2 row holds four diode and four fixed units
(pattern D F F D D F F D or its complement). Each stack is split into two
strips that mirror each other through the centre. The single b2_4 unit cannot
sit on the centre of an even array and lies 3.5 columns off it. Its weight is
measured by the trim. Rows that mirror each other get the same channel
heights. Dummies have gate, source and drain on their own rail, so that LVS
drops them. The maps are written at the top of layout/trim_dac.py. The plot
below is made from the GDS by layout/plot_trim_dac.py, with stage 2 at the top.

.. image:: trim_dac_layout.png
   :width: 40%

6.2 Results
-----------

The table gives the results of ``signoff run signoff/trim_dac.toml``
(signoff 1.6c) on the layout of 4.6, before the whole CI run of 5.7.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Result
   * - Size
     - 141.2 by 372.1 µm, 52538 µm² (trim_dac.area_um2), 288 devices and
       93 dummies; 140.1 by 319.6 µm and 44763 µm² before 4.6
   * - DRC
     - no violation of the kit's deck (density and antenna rules not run)
   * - LVS
     - match, 288 devices and 14 ports
   * - Extraction
     - passes, 4212 fF of wiring (trim_dac.wiring_fF)
   * - Planted fault
     - b1_3_via_missing caught by LVS (104 nets in the layout, 103 in the
       schematic)
   * - code_grid
     - 0.04977% worst (fast), 0.04964% at typ and 0.04968% at slow (dac bench,
       extracted)

The extracted load of the main nets is given below, summed over every
capacitor of the netlist that ``signoff extract signoff/trim_dac.toml
trim_dac`` writes. These loads replace the 5 fF wire loads once estimated for
iin, n1g, p2g and p2cas, which were taken out of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Net
     - Load
     - Largest part
   * - n1g
     - 455 fF
     - 411 fF to vss, its own source rail
   * - p2g
     - 873 fF
     - 706 fF to vdd, its own source rail
   * - iin
     - 46 fF
     - 27 fF to n1g
   * - p2cas
     - 53 fF
     - 16 fF to vdd
   * - p2casb
     - 110 fF
     - 48 fF to p2g
   * - out
     - 42 fF
     - 17 fF to vss
   * - ct1_0 to ct1_4
     - 56 to 93 fF
     - up to 44 fF to a neighbouring ct1 trunk
   * - ct2_0 to ct2_4
     - 103 to 131 fF
     - up to 65 fF to a neighbouring ct2 trunk
   * - b1_0 to b2_4
     - 17 to 32 fF
     - up to 14 fF to a neighbouring bit line

The code_grid row of the configuration needs the DAC bench, which is not part
of this layout.

6.3 NWell enclosure of the outer ties
-------------------------------------

The first DRC run failed NW.e1 twice, at the lowest and highest well ties of
the PMOS rows. The NWell ended 0.5 µm past those ties, and inside thick oxide
the rule is 0.62 µm. The NWell and the thick oxide of the PMOS rows now reach
1.0 µm past the outer ties.

6.4 Long bit lines
------------------

With the NMOS switches at the bottom of the block and the PMOS switches at
the top, every bit line ran the full height on its trunk. The extraction gave
81 fF on b1_0, of which 59 fF was to b1_1. Both switch rows now sit at the
NWell edge, and b1_0 carries 14 fF.

6.5 Jumpers at the first spine width
------------------------------------

After trunks began to share columns, LVS found 136 nets against 103. The
jumpers of the series stacks had been placed with the spine of one column a
net, before the rows moved left. They are now drawn from the straps' final
positions.

6.6 Planted layout fault
------------------------

tests/faults/b1_3_via_missing.patch drops the Via1 that joins the drain of
the b1_3 unit to its track in the stage-1 array. The unit's drain is then
left on its own, and the node that joins the b1_3 switches reaches no unit.
signoff's faults check builds the patched copy with ``make layout``, and LVS
must fail on it (104 nets in the layout against 103 in the schematic, 6.2).

6.7 Steering switches
---------------------

The redraw of 4.6 replaced the switches described here (6.9); this
section records the layout they had.

Each bit now steers its current after its cascode, which stays biased. The
dump cascodes left the layout, and each bit has four switch devices instead
of six, so the block holds 30 devices fewer. The bit cascodes' drains (k1_0
to k1_4 and k2_0 to k2_4) cross the NWell edge, because each stage-1 bit
steers with PMOS switches and each stage-2 bit with NMOS switches. These ten
trunks pass the edge where the bit lines already crowd the spine, which grew
by five columns (3.0 µm). The twelve stage-2 bias devices then fit in one
row. This saved 5.1 µm of height and raised the load of p2g from 914 fF to
940 fF and of p2cas from 67 fF to 79 fF. The load of iin fell from 51 fF to
23 fF, because iin no longer reaches the switch rows, and the load of out
fell from 62 fF to 38 fF. The arrays and their maps did not change.

6.8 Long dump switches
----------------------

The redraw of 4.6 replaced the switches described here (6.9); this
section records the layout they had.

The five stage-1 dump switches (xs10d to xs14d) are now 0.5/10 µm instead of
0.5/0.5 µm (4.5). layout/trim_dac.py takes every size from
netlists/trim_dac.sp, so the script did not change. Each dump switch has an
active area 9.5 µm longer, and the PMOS switch row grew from 42.6 µm to
90.1 µm. It still ends well inside the width of the stage-2 array, so the
block keeps its size. The b1 and k1 tracks of that row now run further
beside each other, and the p2g track reaches the b1_4 transfer switch further
right. Compared with the same script on the previous netlist, the loads
given in 6.2 rose from 940 fF on p2g, from 37 to 43 fF on k1_0 to k1_4, and
from 3650 fF for the wiring in all. The bit lines b1_0 to b1_4 now carry 17
to 44 fF, against 14 to 30 fF before.

The row keeps its order (inverter, transfer and dump switch of each b1 bit,
then the b2 inverters). With the five b2 inverters moved to the start of the
row, the wiring fell to 3700 fF, but every k1 load rose by a further 3.5 fF.
The k1 nodes swing on every stage-1 edge, so the order was kept.

6.9 Twin cascodes and quiet trunks
-----------------------------------

The redraw of 4.6 moved every steering switch to the rows at the NWell edge,
beside the bit inverters, and left the cascodes, their dump twins and the
keep-alives in the bias rows, with the stage-2 bit cascodes and their
keep-alives in a row of their own, so that no row is wider than the stage-2
array. No gate channel of a bias row then carries a bit line. The global nets fall into three groups:
the bias and output nets (iin, n1g, p2g, p2cas, p2casb and out), the nets
that steer the output current by their voltage (the sources of the cascodes
into p2g and out, n1f and p2f, and the bit units' drains), and the rest,
with the bit lines and the switched nodes. Each group is packed into trunk
columns of its own, with vss between the first two and vdd between the
last two, and the tracks of every row's channels follow the same order.

The first layout of 4.6 put the switches in the bias rows and packed all
trunks together. There the b1_0 line carried 10.8 fF to iin, nb2_4 11.0 fF to
p2cas, and cd2_0 20 fF to out; after the first regrouping, nb2_4 still ran
beside p2b0 (5.3 fF), so the turn-off of b2_4 lifted the b2_0 unit's drain and
with it ct2_0 by 94 mV, and the b2_0 cascode passed a burst of current into
out (B2 from 31 to 15: 5.7 mV beyond the span, typ). The grouping above
leaves every net of the first two groups with under 1 fF to a bit line or a
switched node; their largest parts are to each other and to the rails (6.2).
The block grew from 140.1 by 319.6 µm to 141.2 by 372.1 µm, the width by
the spine's new trunks, the height by the row of stage-2 bit cascodes, the
channel tracks of the ten fixed units that now drain apart, and the equal
channel differences of 6.1.

6.10 Second cascode replica
---------------------------

The replica of 4.7 takes the two dummies at the left end of the top row and
the right end of the bottom row of the stage-1 array for its sink units,
so that xn1ya and xn1yb mirror each other through the centre as the n1x
pair does. Its cascode sits beside xn1xcas in the NMOS bias row, and the
four triode devices and the cascode replica of p2casb take the place of xp2xr
in the PMOS bias row. The block grew from 141.2 by 372.1 µm to 141.2 by
375.7 µm (53046 µm²), by the channel tracks of the new nets. DRC is clean and
LVS matches (signoff run signoff/trim_dac.toml, commit 9041d3a), and
doc/trim_dac_layout.png was drawn again.

7. Corners and mismatch
=======================

The runs below are too long for CI and are kept as make targets (README,
Sect. 4). Each target calls `signoff sim` once a bench and condition, on the
whole top with signoff's fixed sample seeds. A target prints a table of every
run and fails when a run stops, prints no figure or misses a row. The first
runs of all three targets used the netlists of commit affc32e, before the
DAC was drawn and before its bit switches were moved after the cascodes
(4.5), with every block as its schematic. All three were repeated on the
final netlists, with the DAC extracted from its layout.

7.1 Start-up under mismatch
---------------------------

`make startup-mismatch` runs the startup bench on 20 mismatch samples at slow
and at fast, each at -40 and 125 C, with vdd ramped to 2.7 V and vddd held at
0 V. Each condition is one command, shown here for slow and -40 C::

    signoff sim signoff/willow.toml startup --corner slow -j 2 \
        --out build/longruns/startup-mismatch/startup_slow_-40C \
        --at vdd=2.7 --at temp=-40 --samples 20

Mismatch runs take the corner's supply and not the one that the startup row
gives, so vdd is set on the command line. Each command runs the nominal die
too. On the final netlists (commit fddbb2d, `make startup-mismatch JOBS=8`,
DAC extracted) all 84 runs settled and gave their figures, as the next table
shows (startup bench).

.. list-table::
   :header-rows: 1

   * - Condition
     - Settled within 100 µs
     - settle_us
     - Final vout
   * - slow, 2.7 V, -40 C
     - 21 of 21
     - 17.06 to 18.63 µs
     - 587.6 to 630.3 mV
   * - slow, 2.7 V, 125 C
     - 21 of 21
     - 19.27 to 20.82 µs
     - 586.2 to 637.4 mV
   * - fast, 2.7 V, -40 C
     - 21 of 21
     - 15.08 to 16.21 µs
     - 583.8 to 626.1 mV
   * - fast, 2.7 V, 125 C
     - 21 of 21
     - 16.91 to 18.11 µs
     - 579.3 to 630.3 mV

Each count includes the nominal die. The first run, on commit affc32e with
the schematic DAC and its first switches, gave the next table. Every
transient that ran to its end settled, in 20.6 to 22.4 µs at slow and 16.9 to
18.1 µs at fast (startup bench, schematic).

.. list-table::
   :header-rows: 1

   * - Condition
     - Settled within 100 µs
     - settle_us
     - Final vout
     - No figure
   * - slow, 2.7 V, -40 C
     - 19 of 20
     - 20.61 to 22.34 µs
     - 588.6 to 639.3 mV
     - sample 7
   * - slow, 2.7 V, 125 C
     - 20 of 20
     - 20.92 to 22.38 µs
     - 587.8 to 637.2 mV
     - none
   * - fast, 2.7 V, -40 C
     - 17 of 20
     - 16.89 to 18.14 µs
     - 585.5 to 634.5 mV
     - samples 7, 15 and 18, and the nominal die
   * - fast, 2.7 V, 125 C
     - 20 of 20
     - 16.89 to 17.97 µs
     - 580.9 to 630.1 mV
     - none

Five transients stopped with 'timestep too small' at the start-up's sense
transistor (xstart.xqs, npn13G2), with its self-heating node at NaN, 2.95 to
3.46 µs into the supply ramp and always at -40 C. They give no figure and
count as misses. The nominal run at fast and -40 C is the startup row's own
run in CI. None of these stops came back on the final netlists, where the
same conditions and seeds all settled. The cause was not traced, and the
npn13G2 self-heating node remains the weak point of every transient at
-40 C (5.1, 5.3).

The next table gives every run of the target. A stopped run is one that
ngspice aborted (startup bench, schematic).

.. list-table::
   :header-rows: 1

   * - Sample
     - slow, -40 C, settle (µs)
     - slow, -40 C, vout (mV)
     - slow, 125 C, settle (µs)
     - slow, 125 C, vout (mV)
     - fast, -40 C, settle (µs)
     - fast, -40 C, vout (mV)
     - fast, 125 C, settle (µs)
     - fast, 125 C, vout (mV)
   * - nominal
     - 21.03
     - 601.7
     - 21.21
     - 603.6
     - stopped
     - stopped
     - 17.07
     - 596.8
   * - 1
     - 21.13
     - 595.0
     - 21.39
     - 596.9
     - 17.29
     - 591.0
     - 17.20
     - 590.0
   * - 2
     - 21.89
     - 612.4
     - 22.30
     - 618.5
     - 18.03
     - 608.4
     - 17.87
     - 611.5
   * - 3
     - 20.98
     - 604.6
     - 21.17
     - 612.1
     - 17.13
     - 601.0
     - 17.06
     - 605.5
   * - 4
     - 20.73
     - 614.7
     - 20.92
     - 617.0
     - 17.04
     - 610.8
     - 16.89
     - 610.1
   * - 5
     - 21.09
     - 598.5
     - 21.24
     - 598.4
     - 17.27
     - 594.8
     - 17.09
     - 591.6
   * - 6
     - 21.45
     - 597.7
     - 21.82
     - 600.5
     - 17.59
     - 594.0
     - 17.44
     - 593.8
   * - 7
     - stopped
     - stopped
     - 21.93
     - 621.1
     - stopped
     - stopped
     - 17.61
     - 613.8
   * - 8
     - 20.83
     - 606.1
     - 21.00
     - 603.0
     - 16.98
     - 601.9
     - 16.96
     - 596.0
   * - 9
     - 20.61
     - 639.3
     - 21.09
     - 637.1
     - 16.89
     - 634.5
     - 16.98
     - 629.5
   * - 10
     - 21.28
     - 618.2
     - 21.53
     - 615.0
     - 17.37
     - 613.4
     - 17.29
     - 607.4
   * - 11
     - 21.64
     - 594.5
     - 21.82
     - 603.7
     - 17.64
     - 591.3
     - 17.50
     - 597.4
   * - 12
     - 22.34
     - 602.8
     - 22.38
     - 608.6
     - 18.14
     - 599.2
     - 17.97
     - 602.0
   * - 13
     - 21.48
     - 588.6
     - 21.90
     - 596.2
     - 17.70
     - 585.5
     - 17.58
     - 590.0
   * - 14
     - 20.81
     - 621.3
     - 21.33
     - 620.2
     - 17.14
     - 616.7
     - 17.15
     - 612.7
   * - 15
     - 21.33
     - 607.6
     - 21.42
     - 612.6
     - stopped
     - stopped
     - 17.22
     - 605.6
   * - 16
     - 21.34
     - 589.4
     - 21.67
     - 587.8
     - 17.49
     - 585.5
     - 17.44
     - 580.9
   * - 17
     - 21.56
     - 609.0
     - 21.86
     - 603.5
     - 17.81
     - 604.6
     - 17.56
     - 596.3
   * - 18
     - 21.71
     - 605.1
     - 21.56
     - 602.5
     - stopped
     - stopped
     - 17.44
     - 595.1
   * - 19
     - 21.13
     - 589.7
     - 21.56
     - 595.1
     - 17.41
     - 586.2
     - 17.42
     - 588.5
   * - 20
     - 21.16
     - 629.3
     - 21.27
     - 637.2
     - 17.30
     - 625.2
     - 17.14
     - 630.1

With the ctl clamp of 1.5 and the cascode replica of 4.7 (commit 9041d3a,
``make startup-mismatch JOBS=4``, DAC extracted) all 84 runs settled again
and gave their figures: 17.3 to 19.0 µs at slow and -40 C, 19.3 to 20.7 µs
at slow and 125 C, 15.0 to 16.4 µs at fast and -40 C and 16.9 to 18.0 µs at
fast and 125 C, with the nominal dies at 18.09, 20.11, 15.70 and 17.43 µs
(startup bench). These draws differ from the table's, because the added
DAC devices take their own mismatch.

7.2 Crossings
-------------

`make crossings` runs the ref, startup, loop and psrr benches at the corners
that the specification's ranges allow but the locked corners leave out. The
corners are defined in a configuration outside signoff/ (benches/crossings.toml),
which includes the sign-off configuration and adds them, because CI runs
every configuration in signoff/. Each bench and corner is one command, shown
here for the ref bench at fast_mos_wcs::

    signoff sim benches/crossings.toml ref --corner fast_mos_wcs -j 2 \
        --out build/longruns/crossings/ref_fast_mos_wcs

The next table defines the crossing corners. slow_hot, fast_cold and
fast_low were run before (design review, Sect. 3) and are run again after the
change to the stage-2 bit cascodes. slow_cold_high is the slow and cold
crossing at the high supply, and the last two set the passives against the
transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - vdd
     - Temperature
     - vddd
   * - slow_hot
     - ss
     - wcs
     - 2.7 V
     - 125 C
     - 1.08 V
   * - slow_cold_high
     - ss
     - wcs
     - 3.6 V
     - -40 C
     - 1.32 V
   * - fast_cold
     - ff
     - bcs
     - 3.6 V
     - -40 C
     - 1.32 V
   * - fast_low
     - ff
     - bcs
     - 2.7 V
     - 125 C
     - 1.08 V
   * - fast_mos_wcs
     - ff
     - wcs
     - 2.7 V
     - 125 C
     - 1.08 V
   * - slow_mos_bcs
     - ss
     - bcs
     - 3.6 V
     - -40 C
     - 1.32 V

The ref, loop and psrr benches run at the corner's supply and temperature.
The startup bench runs at 2.7 V and at both temperature ends, as its row
gives, so at the first four corners it repeats the start-up of the slow and
fast corners, and slow_cold_high and fast_cold give no start-up at 3.6 V.

The crossings were last run on the final netlists (commit bac97e9, the drawn
DAC extracted, the other blocks schematic) with ``make crossings JOBS=1``, 24
commands in 36 minutes. Every bench gave its figures at every corner, and
every row held. The next table gives them (ref, psrr, startup and loop
benches, extracted DAC).

.. list-table::
   :header-rows: 1

   * - Corner
     - vref at the reset code
     - PSRR DC / 1 kHz
     - Start-up, 2.7 V, -40 / 125 C
     - Phase margin
   * - slow_hot
     - 603.62 mV
     - 70.4 / 69.9 dB
     - 17.67 / 19.95 µs
     - 71.8 deg at 231 kHz
   * - slow_cold_high
     - 601.87 mV
     - 64.4 / 64.3 dB
     - 17.67 / 19.95 µs
     - 68.4 deg at 367 kHz
   * - fast_cold
     - 598.02 mV
     - 60.6 / 60.6 dB
     - 15.42 / 17.41 µs
     - 63.0 deg at 519 kHz
   * - fast_low
     - 596.74 mV
     - 70.7 / 70.3 dB
     - 15.42 / 17.41 µs
     - 66.9 deg at 330 kHz
   * - fast_mos_wcs
     - 603.48 mV
     - 70.5 / 69.8 dB
     - 16.29 / 18.31 µs
     - 70.9 deg at 243 kHz
   * - slow_mos_bcs
     - 597.99 mV
     - 65.7 / 65.6 dB
     - 16.59 / 18.93 µs
     - 64.3 deg at 494 kHz

With the passives against the transistors, vref stays within 598.0 to
603.5 mV, PSRR above 65.6 dB and the phase margin above 64.3 deg. The lowest
figures of all are at fast_cold: PSRR 60.6 dB against the row's 40 dB, and
phase margin 63.0 deg against 50 deg.

An earlier run on the netlists of commit affc32e (schematic DAC, its first
switches) gave vref, PSRR and phase margin within 0.02 mV, 0.4 dB and
0.1 deg of these, and start-up times up to 3.4 µs apart; the start-up at ff, 2.7 V and -40 C stopped there with 'timestep too small' at
the start-up's sense transistor 2.97 µs into the ramp, so the startup row
was not measured at fast_cold and fast_low. On the final netlists that
start-up settles in 15.42 µs.

7.3 Drift of trimmed dies under mismatch
----------------------------------------

`make drift-mismatch` runs the drift bench on 10 mismatch samples at typical.
Each die is trimmed at 3.3 V and 27 C, and its output at the chosen code is
then swept from -40 to 125 C in 15 C steps, with the box method on the mean
of the sweep. The drift row judges the nominal die alone, which gives
7.97 ppm/C. On the final netlists (commit ec2b3ae, the DAC extracted, the
other blocks schematic) the target was run as `make drift-mismatch JOBS=4`,
which calls::

    signoff sim signoff/willow.toml drift --corner typ -j 4 \
        --out build/longruns/drift-mismatch/drift_typ --samples 10

All ten dies were trimmed and swept. Their drift ranged from 4.3 to
51.9 ppm/C (mean 17.2, standard deviation 13.8 ppm/C), every one
within the 100 ppm/C of the drift row, and one (sample 10) above the
40 ppm/C of the stretch row at typical. The trim does not correct the
temperature coefficient, so a die keeps the curvature and slope that its
mismatch gives it. The next table gives every die (drift bench, typ,
extracted DAC).

.. list-table::
   :header-rows: 1

   * - Sample
     - B1
     - B2
     - d[9:0]
     - Trimmed error (%)
     - vout at 27 C (mV)
     - Least vout (mV)
     - Greatest vout (mV)
     - Drift (ppm/C)
   * - nominal
     - 16
     - 0
     - 0000000000
     - 0.0209
     - 600.125
     - 599.35
     - 600.14
     - 7.967
   * - 1
     - 14
     - 30
     - 1111011110
     - 0.0397
     - 600.238
     - 599.12
     - 600.59
     - 14.811
   * - 2
     - 12
     - 0
     - 1110000000
     - 0.0209
     - 599.874
     - 598.85
     - 600.40
     - 15.748
   * - 3
     - 9
     - 26
     - 1100111010
     - 0.0075
     - 600.045
     - 598.53
     - 600.39
     - 18.778
   * - 4
     - 11
     - 15
     - 1101101111
     - 0.0681
     - 600.409
     - 599.60
     - 600.41
     - 8.191
   * - 5
     - 18
     - 3
     - 0001000011
     - 0.0441
     - 599.736
     - 598.62
     - 599.77
     - 11.580
   * - 6
     - 15
     - 0
     - 1111100000
     - 0.0007
     - 599.995
     - 598.94
     - 600.01
     - 10.807
   * - 7
     - 12
     - 5
     - 1110000101
     - 0.0083
     - 600.050
     - 599.63
     - 600.05
     - 4.267
   * - 8
     - 14
     - 21
     - 1111010101
     - 0.1046
     - 600.628
     - 598.39
     - 601.10
     - 27.389
   * - 9
     - 11
     - 8
     - 1101101000
     - 0.0641
     - 600.385
     - 599.57
     - 600.42
     - 8.633
   * - 10
     - 10
     - 23
     - 1101010111
     - 0.0246
     - 599.852
     - 596.41
     - 601.54
     - 51.908

A first run beside a whole CI run (commit bac97e9, the same netlists,
`JOBS=3`) lost samples 6, 7
and 8 to signoff's 30-minute limit on a run, which the drift bench now sets
to 60 minutes; the trims of those three dies had finished and agree with
the table.

The first run of the target, on the netlists of commit affc32e (schematic
DAC, its first switches), gave 5.2 to 57.0 ppm/C over nine dies (mean 27.2,
standard deviation 19.2 ppm/C). Its sample 8 gave no figure, because its
power-up transient at 27 C stopped with 'timestep too small' within the
first 15 µs at every print step the bench tried. On the final netlists that
die trims to +0.105% and drifts 27.4 ppm/C.

8. Trim register through the reference
======================================

8.1 Chain bench
---------------

The chain bench (``willow.chain chain``) drives the top's d pins from the
trim register itself. rtl/trim_reg.sv is compiled by iverilog into the run's
folder and runs in ngspice's d_cosim under Icarus, with one input vector
(sclk, rst_n, sdi, sle, otp_load, otp_code[9:0]) and one output vector (sdo,
d[9:0]). Each logic input comes from a source with 100 ns edges through
1 kΩ into an adc_bridge whose threshold is half of vddd. Each output leaves
through a dac_bridge (0 V and vddd, 20 ns edges), 1 kΩ and 1 nF at the d pin,
which gives the d pins the same 1 µs edges as the trim bench.

The bench first trims the die with the tester's own sequence (5.2), without
reading noise, and takes the fit's prediction for the chain word. The nominal
die trims to the reset code, where every d pin would stay low, so the chain
word is fixed at 1010101010 (B1 = 5, B2 = 10). A shift by one place, a
reversed word and swapped B1 and B2 all give other words. The tester's input
load stays on, as for the readings of the fit. The next table gives the
chain's transient, which starts from 0 V on every node (sclk at 1 MHz).

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0 to 245 µs
     - power-up with rst_n low and vddd present
   * - 250 to 260 µs
     - ten bits on sdi, most significant first, each taken on a rising sclk edge
   * - 260.5 µs
     - sclk edge with sle high, which loads d from the shift register
   * - 300.5 µs
     - sdi reading, after a 40 µs slot
   * - 301 to 306 µs
     - rst_n low, which clears d
   * - 307.5 and 308.5 µs
     - sclk edges with otp_load high, which load d from otp_code
   * - 347.5 µs
     - otp reading, after a 40 µs slot

A reading that moves by more than 0.02 mV over its last 10 µs is refused, as
in the trim bench. The bench also reads the word on the d pins at both
readings and at the end of the reset, and fails unless it is the chain word,
then zero, then the chain word again. Every stack carries its current from
power-up whether its bit is set or not, and vref at the reset code was flat
to 1 µV from 200 µs, so the sdi bits start at 250 µs rather than after the
tester's 400 µs.

The figures come from ``make chain CORNER=typ``, which runs::

    signoff sim signoff/willow.toml chain --corner typ --at vdd=3.3 --at temp=27 \
        --out build/chain/typ

The next table gives them (chain bench, typ, 3.3 V, 27 C, extracted DAC, the
other blocks schematic, netlists of commit 0a32806). Both rows hold.

.. list-table::
   :header-rows: 1

   * - Load
     - vref
     - Prediction
     - Error
   * - sdi, sle
     - 554.0789 mV
     - 554.0978 mV
     - 0.0189 mV
   * - otp_code, otp_load
     - 554.0789 mV
     - 554.0978 mV
     - 0.0189 mV

The bench took 178 CPU-seconds with ``make layout`` and the extraction, of
which the trim took 124 s and the chain's transient 50 s. The first run, with
the trim's own code, loaded the reset code and so drove no pin at all. A later
run gave an error of 0.0189 mV, which signoff took for a figure without its
unit prefix and did not measure, so the bench lists both figures in
``as_printed``.

Note that b2_0 moves vref by only 0.54 mV at the chain word, so a limit of
1 mV would let a fault between the d pins and the DAC that touches b2_0
alone pass. The rows are therefore held to 0.3 mV. The register's side of
such a fault is also caught by the bench's own check of the word on the d
pins.

Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit.
The chain deck sets ``xtrtol=7`` so that the analog part keeps the trim
bench's time-step control. With trtol at 1 the same transient took 115 s in
place of 68 s, and the readings moved by 0.02 µV at most. Logic edges of
100 ns in place of 20 ns then cut its time points from 2484 to 1896 and its
time to 58 s, with the same readings. The RTL has no
timescale, so Icarus would count in seconds, and the shim would then never
advance the simulation past time 0, leaving d unchanged. The bench compiles
with a 1 ns unit.

8.2 Start-up with vddd late
---------------------------

The vddd_late bench (``willow.chain vddd_late``) has no row and runs outside
CI. vdd ramps to the corner's supply in 10 µs as in the startup bench, and
vddd ramps to the corner's vddd 200 µs later, also in 10 µs. rst_n comes from
a model of the chip's power-good detector, an adc_bridge that sees vddd above
90% of its final value followed by a 10 µs delay, so the register is held in
reset from power-up until about 219 µs. sclk then idles until the boot
sequence, which raises otp_load at 230 µs and gives two sclk edges, at 230.5
and 231.5 µs, with otp_code at 1111011110 (B1 = 14, B2 = 30). vref is loaded
by 2 pF.

The disturbance is the largest distance of vref from its value at 200 µs,
over the time from the start of the vddd ramp to the first boot edge. The
bench refuses the run unless vref at 200 µs moves by less than 0.02 mV over
the 10 µs before, so vdd has settled there. It also fails if a d pin rises
above a quarter of vddd before the boot edge, or if the d pins do not hold the
boot word 40 µs after it. Each corner was run with::

    signoff sim signoff/willow.toml vddd_late --corner slow --out build/vddd-late/slow

which is what ``make vddd-late CORNER=slow`` runs after ``make layout``. The
next table gives the figures (vddd_late bench, extracted DAC, the other
blocks schematic, netlists of commit 0a32806).

.. list-table::
   :header-rows: 1

   * - Corner
     - vref at 200 µs
     - Largest disturbance
     - vref after the boot load
   * - typ
     - 600.1253 mV
     - 0.00001 mV
     - 608.4287 mV
   * - slow
     - 601.6363 mV
     - 0.00001 mV
     - 609.9461 mV
   * - fast
     - 597.3235 mV
     - 0.00060 mV
     - 605.6698 mV

While vddd is absent, each shifter's xen holds its node high (with the latch
of 4.6, xen and xenb, with xpu), which is the same state that a low d pin
gives once vddd is present. The ramp therefore
switches nothing, and the disturbance stays within the simulator's
tolerance. At typ the boot value agrees with the fit of 8.1 at B1 = 14,
B2 = 30 (608.30 mV with the tester's load, which lowers vref by about
0.12 mV). Each run took 37 to 50 CPU-seconds.

With the DAC and the latch shifter of 4.6 the three corners were run again
in the same way (vddd_late bench, extracted DAC, the other blocks
schematic). vref at 200 µs was 600.21, 601.76 and 597.49 mV at typ, slow
and fast, the largest disturbance 0.0905, 0.0830 and 0.0946 mV, and vref
after the boot load 608.49, 610.04 and 605.79 mV. The disturbance is no
longer within the simulator's tolerance: as vddd rises, each latch's xinb
turns on and pulls nodeb low wherever it had floated high while vddd was
absent, and out does not change. The disturbance stays under 0.1 mV,
0.016% of vref.

8.3 Boot of a trimmed die
-------------------------

The startup row takes the output at the reset code, which an untrimmed die
reaches, but a trimmed die reaches its own output only at the boot load,
and the untrimmed error runs from -3.3% to +6.1% over CI's 60 dies. In the
vddd_late bench at typ vref went from 600.21 to 608.49 mV at the boot load,
1.38% from its final value. The boot bench (``willow.chain boot``) runs the
whole top with the register of 8.2 in d_cosim and its power-good model: vdd
ramps to the corner's supply in 10 µs from 0 µs, vddd in 10 µs from 20 µs,
rst_n is released 10 µs after vddd reaches 90%, and otp_load loads B1 = 26,
B2 = 12 at 50 µs with two sclk edges. vref is loaded by 2 pF, and the
settled value is read at 250 µs, where it must move by under 0.02 mV over
10 µs. The figure is the time from the start of the vdd ramp until vref
stays within 1% of that value, held by the row boot to 100 µs at typ, slow
and fast. The datasheet states 20 µs and 50 µs as the latest times at
which the chip must have vddd ramping and the word loaded.

The next table gives the figures (boot bench, extracted DAC; before: the
tree as landed at commit 104f6df; after: commit 9041d3a). Most of each is the
50 µs of the load, and the DAC settles about 4 µs after it. Each run takes
about 22 CPU-s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled value
     - Before
     - After
   * - typ
     - 654.85 mV
     - 53.68 µs
     - 53.42 µs
   * - slow
     - 656.49 mV
     - 54.63 µs
     - 53.95 µs
   * - fast
     - 651.88 mV
     - 53.06 µs
     - 53.14 µs

The por_dip bench (``willow.chain por_dip``, make por-dip, no row) boots the
same way, then takes vdd to 0.8 V and vddd to 0 V for 50 µs with 1 µs edges
at 250 µs, so that the chip's power-on reset fires, and the boot sequence
loads the word again 30 µs after vddd is good. The d pins must hold the
word before the dip, read zero before the second load and hold the word
after it. In this bench rst_n is a source with the power-good model's
timing, because with the model's own edge ngspice rejected the time point
at which the register cleared d after Icarus had passed it ('time reversal'
in the shim), also with a 2 µs fall delay.

8.4 Supply ramps and dips
-------------------------

A power-management chip ramps its rail slowly, lets it dip and brings it
back, and its regulators need the trimmed value once the supply has
settled. Two benches hold the nominal die at the word B1 = 26, B2 = 12 on
its d pins through 1 kΩ, with vddd present and vref loaded by 2 pF
(willow/supply_events.py). supply_sweep ramps vdd from 0 V to the corner's
supply in 1 ms from all nodes at 0 V and holds it 300 µs, then sweeps vdd
in DC from the corner's supply down to 0.8 V in 10 mV steps. Its figure is
how far vref rises above its final value at any vdd in either part, and
the ramp's end must agree with the sweep's operating point within 0.2 mV.
supply_dip takes vdd from the corner's supply to 1.64 V (typ), 1.93 V
(slow) or 1.56 V (fast), and later to 0.8 V, where the core stops, each
with 1 µs edges and 50 µs at the bottom and 300 µs after each return, and
ends with a plain step from 2.7 to 3.6 V in 1 µs. Its figure is how far vref
rises above its settled value before the dip while vdd is held low and from
10 µs after vdd is back on. Each edge with the 10 µs after it is set by the
supply rejection above 100 kHz, which a later issue takes, so its peak is
printed beside the figure with no row (fall_peak_mv, return_peak_mv and
step_peak_mv). vref must settle within 0.2 mV of its value before each
dip. Both rows, supply_sweep and supply_dip, allow 6 mV at typ, slow and
fast. Each run takes 30 to 60 CPU-s.

The next table gives supply_dip's figures in mV (supply_dip bench,
extracted DAC; before: the tree as landed at commit 104f6df; after: commit
9041d3a). Before the fixes of 1.5 and 4.7 the 1.64 V dip held vref 608 mV
high at typ.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure before
     - Figure after
     - Fall edge before / after
     - Return edge before / after
     - Step 2.7 to 3.6 V before / after
   * - typ
     - 607.7
     - 0
     - 538.2 / 0
     - 1627.8 / 5.4
     - 22.0 / 19.8
   * - slow
     - 992.4
     - 0
     - 857.0 / 11.8
     - 1788.4 / 18.1
     - 20.2 / 19.6
   * - fast
     - 16.2
     - 0
     - 135.4 / 0
     - 184.4 / 29.7
     - 22.7 / 20.1

``make supply-long`` runs the benches of benches/supply_long.toml at slow
and fast on the nominal die and five mismatch dies: supply_sweep with a 5 ms
ramp, supply_dip with dips to 2.2, 1.8, 1.4 and 1.0 V in turn, and supply_dip
with 10 µs returns, and the por_dip bench of 8.3 at typ, slow and fast on the
nominal die. It was run once on commit 9041d3a (extracted DAC, the other
blocks schematic) with every figure met, and the next table gives the worst
die of each run in mV. The 10 µs returns cut the return edge's peak to under
4 mV, and the falling edges are the only part above 6 mV. The por_dip runs
held the word before the dip, read zero before the second load and the word
after it, and came back within 1% 34.2 to 35.1 µs after vdd returned.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figure
     - Fall edge
     - Return edge
     - Step
   * - supply_sweep_5ms
     - slow, fast
     - 0
     - -
     - -
     - -
   * - supply_dip_depths
     - slow
     - 0
     - 11.12
     - 12.96
     - 19.82
   * - supply_dip_depths
     - fast
     - 0
     - 33.50
     - 35.34
     - 20.20
   * - supply_dip_10us
     - slow
     - 0
     - 12.47
     - 0.49
     - 19.78
   * - supply_dip_10us
     - fast
     - 0
     - 0
     - 3.97
     - 20.19
   * - por_dip
     - typ, slow, fast
     - 0.47, 0.37, 0.36
     - -
     - -
     - -

The fall to 1.93 V at slow still lifts vref 11.8 mV for about 2 µs after
the edge, and the DAC alone, fed from an ideal 2 µA, rises 6 mV on the same
edge. 1 pF from p2cas and p2casb to vdd, or 3 pF on p2g, n1g or pg, left it
as it was (scratch decks, extracted DAC, slow). It stays on the pending list
beside the return edge until the supply rejection above 100 kHz is taken.

9. Model
========

9.1 Fit and agreement
---------------------

willow/model.py writes the output as Vref(B1, B2, T) = alpha(B1) · beta(B2) ·
V0(T), with alpha normalised to 1 at the reset code. The model bench takes
the DAC's weights from the trim's eleven readings at the corner's own supply
and temperature (tester removed, no reading noise, no rounding), the
temperature curve V0(T) as a cubic through the reset-code output at the
corner's temperature and four more of -40, 0, 40, 85 and 125 C, and the noise
from .noise at the reset code with the 2 pF load. It then reads 64 codes
drawn with a fixed seed over all 1024 and prints the worst difference from
the model. Every reading is a transient from power-up, as in the trim bench
(5.2).

With the extracted DAC the worst difference was 3.4 µV at typ, 3.3 µV at
slow and 2.9 µV at fast (model bench, one corner at a time with ``signoff
sim``, extracted DAC, netlists of commit dc7e0bd), 300 times below the 1 mV of the model_agreement row, so the product
form holds on the transistors to within the simulator's tolerance on a
reading. The cubic meets the simulated reset-code output within 36 µV at typ
from -40 to 125 C. Taken to the code that the model chooses at 27 C, it gives
a box drift of 7.94 ppm/C at typ, 19.93 at slow and 11.14 at fast, against
7.97, 20.05 and 10.64 ppm/C from the drift bench, which trims and sweeps the
transistors (make model and the drift bench, CI run of commit 7c4c45e).

9.2 Noise fit
-------------

A flicker term K/f with white noise W and one pole missed the simulated
0.1 Hz to 10 Hz total by 16% at typ (122 against 145.7 µVrms), because the
spectrum falls as f^-1.13 below 1 kHz. The flicker exponent is now a fitted
parameter, and the fit gives 145.1 µVrms there and 246.9 µVrms from 10 Hz to
100 kHz, against 244.9 µVrms from the noise bench's own integral (model bench,
typ, extracted DAC).

9.3 Planted fault of the model
------------------------------

The first model fault listed b1_4 in place of b2_4 on the DAC instance of the
top, so that B2's largest bit followed B1's. The model missed by only 0.896 mV
at typ, inside the 1 mV of its row, because the fit takes the extra factor
(1 + c_4) into the weight of b1_4 and only the cross terms of about
c_4 · a_i are left. That slip was dropped without a [[fault]] entry. The kept
fault lists b2_4 in place of b1_4, so that B2's largest bit also switches
the largest bit of stage 1, which adds 12.5% of the first stage's current
whatever B1 is. The model then missed by 6.42 mV at typ (model bench, typ,
extracted DAC, patched top) and the row fails.

9.4 Cost of a word change
-------------------------

Timed on one die at typ (tester session, 27 C), 80% of the transient's time
is spent evaluating the devices and 10% in factoring, so the solver matters
little (KLU saved 8%). A power-up takes about 1000 time points, and every
level shifter that flips takes 25 (rising input) to 60 (falling input) points
within 0.2 µs of its input crossing, at steps down to 0.1 ns, whatever the
edge of the drive (100 ns and 1 µs edges gave the same count). A shifter's
pull-up bias buffered from pg gave the same count, so the flips don't come
from the core. The model bench therefore visits its 64 codes along a short
path of bit changes (2.0 flips a word in place of 5.3) and shares its 76
words among four sessions. At typ the bench took 6.6 minutes with the codes
in random order in two sessions, 4.4 minutes in visiting order, and 2.4
minutes in four sessions (model bench, typ, extracted DAC, each run beside
other work on the machine). Eight sessions (the fit's words in one and the
codes in seven) took 1.9 minutes alone, but in the whole CI run (5.7) the
extra power-ups and the oversubscribed cores cost more than the shorter
fault check saved, so the bench keeps four.
An operating point of the top at the reset code
needs dynamic gmin stepping and takes about 20 s at every corner, two thirds
of a power-up, so the power-ups stay. A trtol of 50 in the tester's deck gave
the same output to 1 nV with 40% less time on one die, but a trtol of 20 on
the same die stopped with 'timestep too small' at the start-up's sense
transistor, and with trtol = 50 three of the first seven dies at typ had to
run their power-up again (one of them ten times), where none of the 60 dies
of the CI run of bf5af81 did. Neither was used then. With the nodesets of 5.8
the operating point takes 0.4 s, and the transients from it run at
trtol = 50 with a retry.

10. Safe operating area
=======================

The HV MOS models of the PDK flag any terminal pair above its limit when
SWSOA is set (VGS_MAX, VDS_MAX, VGD_MAX and VGB_MAX of 3.0 V, VDB_MAX and
VSB_MAX of 1.6 V). The soa bench sets it and takes the operating point of the
whole reference at the reset code, and its post script keeps, for each device
and quantity, the value of the last Newton iteration after the final gmin
step. At the fast corner (ff, 3.6 V, 125 C; soa bench, extracted DAC) 133
devices pass at least one flag: every level shifter, most of the DAC's
switches, cascodes and stacks, and the core's mirrors, with gate and drain
voltages up to the full 3.6 V. The datasheet counts them by block and
states the rating that the design relies on. The run writes about 1.2 million flag
lines into its log, because every gmin step repeats them, so the bench stays
outside CI and is run by ``make soa``.

11. Trim procedure
==================

11.1 Meter error taken for the die's
------------------------------------

The trim's error budget had lines for the code grid, the tester's resolution,
the reading noise and the model's departure, but none for the meter that takes
every reading. The fit scales with the readings, so a gain error of the meter
moves every predicted code by the same fraction and the chosen code by the
opposite one, and an offset acts almost the same way: +1 mV on every reading
left -0.150% on the nominal die, -0.161% on a die whose core is 1.05 times it,
and -1 mV left +0.168% (tests/test_trim_suspect.py, model). The verify reading
goes through the same meter and can't see it. Fix: the trim procedure now
requires the meter to read 600 mV within ±0.06 mV (offset ±0.03 mV, gain
error ±50 ppm), and the budget carries it as a line of 0.01%. Dies at 4σ of
the kit's mismatch with the reading noise, read through the meter at each
corner of that error, stay within 0.18% (same tests).

11.2 A wrong reading that the fit could not see
-----------------------------------------------

Eleven readings fix the eleven weights exactly, so a wrong reading leaves no
residual in the fit and moves the chosen code instead. On the nominal die, one
reading 2 mV high on b1_4 chose B1 = 14, B2 = 18 at +0.168%, and the verify
reading passed the ±0.25% test. Cause: the only reading that the fit does
not use is the verify reading, and it was compared with 600 mV but not with
the fit's own prediction at its code. Fix: the verify reading is compared with
the prediction, and a distance beyond 3.3 σ of the reading noise, carried
through the fit by its gradient at the chosen code, plus 0.02 mV marks the die
as a suspect miss (README Sect. 4.4). The b1_4 glitch stands 1.04 mV from the
prediction against a threshold of 0.98 mV and is marked. A 2 mV glitch on the
other steps of the nominal die moves the prediction by less and is not marked,
leaving at most 0.150%. Over 6600 sessions on 300 kit dies, each step glitched
by ±2 mV in turn, the dies shipped beyond 0.20% fall from 718 to 8, and 16
of 20000 dies with reading noise alone are marked (tests/test_trim_suspect.py,
model). The threshold runs from 0.62 to 1.02 mV on those dies, as the fit's
gradient changes with the chosen code.
