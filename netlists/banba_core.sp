* ----------------------------------------------------------------------------
* banba_core.sp   Banba current-mode core on npn13G2
* ----------------------------------------------------------------------------

.subckt banba_core vdd vss ctl va vb pg pc icore

* ---- PMOS mirror units ------------------------------------------------------
xmm1  xm    pg vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ master, 1.0 uA, gm/ID 5
xmm2  xm    pg vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ master, 1.0 uA, gm/ID 5
xma1  xa    pg vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ branch A, 1.0 uA, gm/ID 5
xma2  xa    pg vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ branch A, 1.0 uA, gm/ID 5
xmb1  xb    pg vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ branch B, 1.0 uA, gm/ID 5
xmb2  xb    pg vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ branch B, 1.0 uA, gm/ID 5
xmi1  xi    pg vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ icore copy, 1.0 uA, gm/ID 5
xmi2  xi    pg vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ icore copy, 1.0 uA, gm/ID 5

* ---- cascodes ---------------------------------------------------------------
xmmc  pg    pc xm  vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ master, 2.0 uA, gm/ID 10
xmac  va    pc xa  vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ branch A, 2.0 uA, gm/ID 10
xmbc  vb    pc xb  vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ branch B, 2.0 uA, gm/ID 10
xmic  icore pc xi  vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ icore copy, 2.0 uA, gm/ID 10

* The master current drops 0.4 V across xrb, which sets pc below pg and
* leaves every mirror unit about 0.15 V above its saturation voltage.
xrb   pg    pc vss rppd w=1u l=77.2u b=9                                                $ 200 k

* ---- gain device ------------------------------------------------------------
* xrs degenerates the gain device to about 8 uS, so the loop crosses over
* near 400 kHz with under 1 pF at ctl.
xmg   pc    ctl ns vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 2.0 uA, gm/ID 19
xrs   ns    vss vss    rppd w=1u l=38u b=9                                              $ 100 k

* While vdd is too low for the master branch, xmg sits in triode, the loop
* is open and the OTA drives ctl to its ceiling. xmcl then holds ctl a
* threshold above pc, so that ctl has little to slew back once vdd allows
* the current. Without it a 1 ms ramp at fast took vref 11.7 mV above its
* final value. In regulation pc sits over a volt above ctl and xmcl is off.
xmcl  ctl   ctl pc vss  sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ctl clamp, off in regulation

* ---- branch A ---------------------------------------------------------------
* Self-heating is off in every npn13G2 (selft=0). A diode dissipates under
* 0.2 uW, a rise of about 2 mK, and the thermal node stalled Newton at some
* trim words.
xq1a  va va vss vss npn13G2 selft=0
xq1b  va va vss vss npn13G2 selft=0
xq1c  va va vss vss npn13G2 selft=0
xq1d  va va vss vss npn13G2 selft=0
xr2a  va vss vss rppd w=1u l=103.26u b=19                                               $ 537 k

* ---- branch B ---------------------------------------------------------------
* xr2b is 1.9% below xr2a, so vb stays below va while the diodes are off.
xr2b  vb vss vss rppd w=1u l=101.26u b=19                                               $ 527 k
xr0   vb x2  vss rppd w=1u l=65.24u b=3                                                 $ 68.1 k, R2/R0 = 7.88
xq2_1  x2 x2 vss vss npn13G2 selft=0
xq2_2  x2 x2 vss vss npn13G2 selft=0
xq2_3  x2 x2 vss vss npn13G2 selft=0
xq2_4  x2 x2 vss vss npn13G2 selft=0
xq2_5  x2 x2 vss vss npn13G2 selft=0
xq2_6  x2 x2 vss vss npn13G2 selft=0
xq2_7  x2 x2 vss vss npn13G2 selft=0
xq2_8  x2 x2 vss vss npn13G2 selft=0
xq2_9  x2 x2 vss vss npn13G2 selft=0
xq2_10 x2 x2 vss vss npn13G2 selft=0
xq2_11 x2 x2 vss vss npn13G2 selft=0
xq2_12 x2 x2 vss vss npn13G2 selft=0
xq2_13 x2 x2 vss vss npn13G2 selft=0
xq2_14 x2 x2 vss vss npn13G2 selft=0
xq2_15 x2 x2 vss vss npn13G2 selft=0
xq2_16 x2 x2 vss vss npn13G2 selft=0
xq2_17 x2 x2 vss vss npn13G2 selft=0
xq2_18 x2 x2 vss vss npn13G2 selft=0
xq2_19 x2 x2 vss vss npn13G2 selft=0
xq2_20 x2 x2 vss vss npn13G2 selft=0
xq2_21 x2 x2 vss vss npn13G2 selft=0
xq2_22 x2 x2 vss vss npn13G2 selft=0
xq2_23 x2 x2 vss vss npn13G2 selft=0
xq2_24 x2 x2 vss vss npn13G2 selft=0
xq2_25 x2 x2 vss vss npn13G2 selft=0
xq2_26 x2 x2 vss vss npn13G2 selft=0
xq2_27 x2 x2 vss vss npn13G2 selft=0
xq2_28 x2 x2 vss vss npn13G2 selft=0
xq2_29 x2 x2 vss vss npn13G2 selft=0
xq2_30 x2 x2 vss vss npn13G2 selft=0
xq2_31 x2 x2 vss vss npn13G2 selft=0
xq2_32 x2 x2 vss vss npn13G2 selft=0

* ---- wire loads -------------------------------------------------------------
xwva  va    vss cparasitic c=5f
xwvb  vb    vss cparasitic c=5f
xwx2  x2    vss cparasitic c=5f
xwpg  pg    vss cparasitic c=5f
xwpc  pc    vss cparasitic c=5f
xwic  icore vss cparasitic c=5f
xwxm  xm    vss cparasitic c=2f
xwxa  xa    vss cparasitic c=2f
xwxb  xb    vss cparasitic c=2f
xwxi  xi    vss cparasitic c=2f
xwns  ns    vss cparasitic c=2f
.ends banba_core
