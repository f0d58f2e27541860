* ----------------------------------------------------------------------------
* level_shift.sp   one trim bit from vddd to vdd
* ----------------------------------------------------------------------------

.subckt level_shift vdd vddd vss pg in out outb

* ---- input and its complement on vddd --------------------------------------
* The latch below needs both polarities of the bit, so that each edge of in
* is a pull-down and the bits of a word change together whichever way they
* go. Thin-oxide devices, which see vddd only.
xinvp   inb    in     vddd   vddd  sg13_lv_pmos  w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn   inb    in     vss    vss   sg13_lv_nmos  w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- latch ------------------------------------------------------------------
* A pull-down on node when in is set, on nodeb when it is clear; the long
* cross-coupled PMOS pass a few uA, which the pull-downs overcome at vddd of
* 1.08 V and -40 C. Four times wider pull-downs flipped the latch so fast
* that the tester's transients stopped at the flip (design notes 4.6). xen
* and xenb hold both sides off while vddd is absent, whatever in does, and
* xpu then holds node high, so out rests low and outb high. With in set,
* xpu's 110 nA flows to vss as before.
xpu     node   pg     vdd    vdd   sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ source, 110 nA, sets the state without vddd
xpa     node   nodeb  vdd    vdd   sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ latch, about 3 uA at full drive
xpb     nodeb  node   vdd    vdd   sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin     node   in     mid    vss   sg13_hv_nmos  w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ pull-down, above the latch's current at slow
xen     mid    vddd   vss    vss   sg13_hv_nmos  w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinb    nodeb  inb    midb   vss   sg13_hv_nmos  w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenb    midb   vddd   vss    vss   sg13_hv_nmos  w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gate capacitors of 25 um2 slow each flip of the latch to a few tens of ns.
* Without them the transients of the trim and model benches took about half
* as many Newton iterations again at every flip (design notes 4.6).
xcn     vss    node   vss    vss   sg13_hv_nmos  w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcnb    vss    nodeb  vss    vss   sg13_hv_nmos  w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- output inverters ------------------------------------------------------
xi1p    out    node   vdd    vdd   sg13_hv_pmos  w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1n    out    node   vss    vss   sg13_hv_nmos  w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p    outb   out    vdd    vdd   sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2n    outb   out    vss    vss   sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends level_shift
