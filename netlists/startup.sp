* ----------------------------------------------------------------------------
* startup.sp   injector into ctl, released by a Q1 sense
* ----------------------------------------------------------------------------

.subckt startup vdd vss pg va ctl

* ---- leak branch ------------------------------------------------------------
* A 160 um stack with grounded gates runs from the supply alone, so the
* injector gate is held low in the all-off state.
xml1  l1   vss vdd  vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u   $ stack, 0.19 uA, triode
xml2  l2   vss l1   vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml3  l3   vss l2   vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml4  l4   vss l3   vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml5  l5   vss l4   vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml6  l6   vss l5   vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml7  l7   vss l6   vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml8  l8   vss l7   vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml9  l9   vss l8   vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml10 l10  vss l9   vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml11 l11  vss l10  vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml12 l12  vss l11  vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml13 l13  vss l12  vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml14 l14  vss l13  vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml15 l15  vss l14  vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xml16 nb2  vss l15  vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
xmb2  nb2  nb2 nb1 vss sg13_hv_nmos w=0.5u l=4u  as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ cascode bias, 0.19 uA, gm/ID 10
xmb1  nb1  nb1 vss vss sg13_hv_nmos w=2u   l=2u  as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 0.19 uA, gm/ID 19

* ---- injector gate pull-down ------------------------------------------------
xmk   ng   nb1 vss vss sg13_hv_nmos w=0.5u l=4u  as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 0.03 uA, gm/ID 19

* ---- Q1 sense ---------------------------------------------------------------
* xqs copies one of the four Q1 units. Its current stays near zero while the
* core rests with its diodes off, whatever the OTA offset. xmcs holds its
* collector near va, well under the 1.6 V Vce limit. Self-heating is off, as
* in the core's diodes.
xqs   qc   va  vss vss npn13G2 selft=0
xmcs  s    nb2 qc  vss sg13_hv_nmos w=2u   l=1u  as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 0.21 uA, gm/ID 25
xmps  s    s   vdd vdd sg13_hv_pmos w=1u   l=2u  as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 0.21 uA, gm/ID 10
xmsm  ng   s   vdd vdd sg13_hv_pmos w=1u   l=2u  as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 0.03 uA, triode once released

* ---- injector ---------------------------------------------------------------
xmi   ctl  ng  vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u   $ 2 to 3 uA at start, off after

* ---- wire loads -------------------------------------------------------------
xwng  ng   vss cparasitic c=3f
xws   s    vss cparasitic c=3f
xwqc  qc   vss cparasitic c=2f
xwnb  nb2  vss cparasitic c=2f
.ends startup
