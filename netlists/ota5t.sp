* ----------------------------------------------------------------------------
* ota5t.sp   five-transistor OTA closing the core loop
* ----------------------------------------------------------------------------

.subckt ota5t vdd vss pg inp inn out

* ---- tail -------------------------------------------------------------------
xmt   tail pg   vdd  vdd sg13_hv_pmos w=2u  l=4u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u    $ 1.0 uA, gm/ID 5

* ---- input pair -------------------------------------------------------------
* The pair's bodies sit at vdd. The raised threshold lifts the tail node and
* keeps xm2 well out of triode with ctl near 0.8 V at 125 C.
xm1   d1   inp  tail vdd sg13_hv_pmos w=10u l=4u  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u   $ 0.5 uA, gm/ID 13
xm2   out  inn  tail vdd sg13_hv_pmos w=10u l=4u  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u   $ 0.5 uA, gm/ID 13

* ---- mirror load ------------------------------------------------------------
xm3   d1   d1   vss  vss sg13_hv_nmos w=4u  l=10u as=1.36p ad=1.36p ps=8.68u  pd=8.68u    $ 0.5 uA, gm/ID 10
xm4   out  d1   vss  vss sg13_hv_nmos w=4u  l=10u as=1.36p ad=1.36p ps=8.68u  pd=8.68u    $ 0.5 uA, gm/ID 10

* ---- wire loads -------------------------------------------------------------
xwtl  tail vss cparasitic c=3f
xwd1  d1   vss cparasitic c=3f
xwout out  vss cparasitic c=5f
.ends ota5t
