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
