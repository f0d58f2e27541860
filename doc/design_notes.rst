.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met while building, with fixes
.. ---------------------------------------------------------------------------

=========================
willow-trim design notes
=========================

Each failure below was met in simulation while the blocks were built. The
note gives the case, its cause and the fix that is now in the netlists. The
bench is named where the failure showed, with its corner and the netlist kind
(schematic throughout, since no block is drawn yet).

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
cascode and a dump cascode to vdd, which keeps the mirror's current and drain
voltage the same in both states. It costs up to 0.48 µA at codes with
stage-1 bits off.

5. Benches
==========

5.1 Operating point at -40 C
----------------------------

At slow (-40 C) the operating point of the whole reference failed: gmin
stepping, source stepping and the transient fallback all stopped, with the
npn13G2 self-heating node at NaN. With 1 TΩ and 10 fF from every node to
ground (rshunt and cshunt), Newton and gmin stepping converge at the three
corners. The resistors move vref by under 1 ppm. At typical process, 2.7 V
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
and 80 µs at each later one, paused at the end of each slot. Each word is
applied through 1 kΩ with 1 µs edges, because 20 ns edges kicked pg through
the shifters and stopped the transient at the start-up's sense transistor. A
reading that still moves by more than 0.02 mV over its last 10 µs is refused.
At the end of a power-up transient the output agreed with a converged
operating point to 1 µV (B1 = 2, B2 = 31 at typical, sample 1).

5.3 Power-up transient stopped at its first point
-------------------------------------------------

In the drift bench, the power-up transient at 65 C stopped at its first time
point with the npn13G2 self-heating node at NaN. The start is now tried again
with a print step of 0.2 µs and then 0.1 µs before the run fails.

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

6. Corners and mismatch
=======================

The runs below are too long for CI and are kept as make targets (README,
Sect. 4). Each target calls `signoff sim` once a bench and condition, on the
whole top with the schematic netlists of every block and with signoff's fixed
sample seeds. The figures come from the netlists of the commit that records
them. A target prints a table of every run and fails when a run stops, prints
no figure or misses a row.

6.1 Start-up under mismatch
---------------------------

`make startup-mismatch` runs the startup bench on 20 mismatch samples at slow
and at fast, each at -40 and 125 C, with vdd ramped to 2.7 V and vddd held at
0 V. Each condition is one command, shown here for slow and -40 C::

    signoff sim signoff/willow.toml startup --corner slow -j 2 \
        --out build/longruns/startup-mismatch/startup_slow_-40C \
        --at vdd=2.7 --at temp=-40 --samples 20

Mismatch runs take the corner's supply and not the one that the startup row
gives, so vdd is set on the command line. Each command runs the nominal die
too. Every transient that ran to its end settled, in 20.6 to 22.4 µs at slow
and 16.9 to 18.1 µs at fast. The next table sums up each condition (startup
bench, schematic).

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
run in CI, where `signoff run` reports the row as not measured. The startup
row was met at every corner in the results of the README (Sect. 7), which
were taken before the stage-2 bit cascodes got their own bias. The circuit
has not been changed for these runs.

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

6.2 Crossings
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
fast corners. The next table gives the figures (ref, psrr, startup and loop
benches, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - vref at the reset code
     - PSRR DC / 1 kHz
     - Start-up, 2.7 V, -40 / 125 C
     - Phase margin
   * - slow_hot
     - 603.64 mV
     - 70.4 / 70.2 dB
     - 21.03 / 21.21 µs
     - 71.8 deg at 231 kHz
   * - slow_cold_high
     - 601.89 mV
     - 64.6 / 64.6 dB
     - 21.03 / 21.21 µs
     - 68.4 deg at 367 kHz
   * - fast_cold
     - 598.03 mV
     - 60.9 / 60.9 dB
     - stopped / 17.07 µs
     - 63.0 deg at 519 kHz
   * - fast_low
     - 596.75 mV
     - 70.5 / 70.5 dB
     - stopped / 17.07 µs
     - 66.9 deg at 329 kHz
   * - fast_mos_wcs
     - 603.50 mV
     - 70.2 / 70.1 dB
     - 18.33 / 17.50 µs
     - 70.9 deg at 243 kHz
   * - slow_mos_bcs
     - 598.00 mV
     - 65.9 / 66.0 dB
     - 19.62 / 20.10 µs
     - 64.3 deg at 494 kHz

Every row held at every crossing corner where its bench gave a figure. vref,
PSRR and phase margin at slow_hot, fast_cold and fast_low agree with the
design review (Sect. 3), which predates the change to the stage-2 bit
cascodes. With the passives against the
transistors, vref stays within 598.0 to 603.5 mV, PSRR above 65.9 dB and the
phase margin above 64.3 deg. The start-up at ff, 2.7 V and -40 C stopped with
'timestep too small' at the start-up's sense transistor 2.97 µs into the ramp
(fast_cold and fast_low, which share that run), as in 6.1, so the startup row
is not measured there. The same start-up with wcs passives (fast_mos_wcs)
settled in 18.33 µs.

6.3 Drift of trimmed dies under mismatch
----------------------------------------

`make drift-mismatch` runs the drift bench on 10 mismatch samples at typical.
Each die is trimmed at 3.3 V and 27 C, and its output at the chosen code is
then swept from -40 to 125 C in 15 C steps, with the box method on the mean
of the sweep. The drift row judges the nominal die alone, which gives
7.9 ppm/C. The target was run as `make drift-mismatch JOBS=3`, which calls::

    signoff sim signoff/willow.toml drift --corner typ -j 3 \
        --out build/longruns/drift-mismatch/drift_typ --samples 10

Nine of the ten dies were trimmed and swept. Their drift ranged from 5.2 to
57.0 ppm/C (mean 27.2, standard deviation 19.2 ppm/C), every one within the
100 ppm/C of the drift row, and four of them (samples 2, 3, 9 and 10) above
the 40 ppm/C of the stretch row at typical. The trim does not correct the
temperature coefficient, so a die keeps the curvature and slope that its
mismatch gives it. The next table gives every die (drift bench, typ,
schematic).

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
     - 0.0227
     - 600.14
     - 599.37
     - 600.15
     - 7.92
   * - 1
     - 15
     - 24
     - 1111111000
     - 0.0191
     - 600.11
     - 599.26
     - 600.27
     - 10.21
   * - 2
     - 12
     - 12
     - 1110001100
     - 0.0382
     - 600.23
     - 597.96
     - 602.32
     - 44.09
   * - 3
     - 13
     - 14
     - 1110101110
     - 0.0345
     - 600.21
     - 597.11
     - 602.75
     - 56.99
   * - 4
     - 12
     - 11
     - 1110001011
     - 0.0284
     - 600.17
     - 599.17
     - 600.22
     - 10.65
   * - 5
     - 16
     - 6
     - 0000000110
     - 0.0059
     - 600.04
     - 597.95
     - 600.17
     - 22.44
   * - 6
     - 15
     - 13
     - 1111101101
     - 0.0247
     - 600.15
     - 598.94
     - 600.25
     - 13.27
   * - 7
     - 9
     - 31
     - 1100111111
     - 0.0461
     - 600.28
     - 599.77
     - 600.29
     - 5.25
   * - 8
     - none
     - none
     - none
     - none
     - none
     - none
     - none
     - none
   * - 9
     - 9
     - 1
     - 1100100001
     - 0.0091
     - 600.05
     - 597.54
     - 600.77
     - 32.64
   * - 10
     - 12
     - 8
     - 1110001000
     - 0.0117
     - 600.07
     - 596.84
     - 601.72
     - 49.28

Sample 8 gives no figure. Its power-up transient at 27 C stopped with
'timestep too small' within the first 15 µs (at nodes d8, vref and d4) at
every print step that the bench tries, both at the first power-up and after
a stop at a word change, so the die was never trimmed. The trim bench uses
the same power-up, so the trim row's sample 8 at typical may stop alike. That
bench was not run here.
