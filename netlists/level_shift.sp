* ----------------------------------------------------------------------------
* level_shift.sp   one trim bit from vddd to vdd
* ----------------------------------------------------------------------------

.subckt level_shift vdd vddd vss pg in out outb

* ---- pull-down against a weak source ---------------------------------------
* xen holds node high while vddd is absent, whatever in does, so out then
* rests low and outb high.
xpu     node   pg     vdd    vdd   sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ source, 110 nA, gm/ID 5
xin     node   in     mid    vss   sg13_hv_nmos  w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ switch, triode at 110 nA
xen     mid    vddd   vss    vss   sg13_hv_nmos  w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ switch, triode at 110 nA

* ---- output inverters ------------------------------------------------------
* node rises on 110 nA, so the first inverter is long to limit its
* shoot-through while node crosses the threshold.
xi1p    out    node   vdd    vdd   sg13_hv_pmos  w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1n    out    node   vss    vss   sg13_hv_nmos  w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p    outb   out    vdd    vdd   sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2n    outb   out    vss    vss   sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends level_shift
