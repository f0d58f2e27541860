* ----------------------------------------------------------------------------
* willow_ref.sp   top of the willow-trim 600 mV reference
* ----------------------------------------------------------------------------

* d9..d5 hold B1 with bit 4 inverted, d4..d0 hold B2, so d = 0 is A = 1.000
.subckt willow_ref vdd vddd vss vref d9 d8 d7 d6 d5 d4 d3 d2 d1 d0

* ---- core loop ------------------------------------------------------------
xcore   vdd vss ctl va vb pg pc icore        banba_core
xota    vdd vss pg va vb ctl                 ota5t    $ inp on va, so ctl falls as the branch current rises
xstart  vdd vss pg va ctl                    startup
xcc     ctl vss                              cap_cmim w=25u l=25u     $ compensation, about 0.95 pF

* ---- trim path ------------------------------------------------------------
xls9    vdd vddd vss pg d9 nb9 b1_4          level_shift   $ outb, so d9 = 0 sets B1[4]
xls8    vdd vddd vss pg d8 b1_3 nb8          level_shift
xls7    vdd vddd vss pg d7 b1_2 nb7          level_shift
xls6    vdd vddd vss pg d6 b1_1 nb6          level_shift
xls5    vdd vddd vss pg d5 b1_0 nb5          level_shift
xls4    vdd vddd vss pg d4 b2_4 nb4          level_shift
xls3    vdd vddd vss pg d3 b2_3 nb3          level_shift
xls2    vdd vddd vss pg d2 b2_2 nb2          level_shift
xls1    vdd vddd vss pg d1 b2_1 nb1          level_shift
xls0    vdd vddd vss pg d0 b2_0 nb0          level_shift
xdac    vdd vss icore vref b1_0 b1_1 b1_2 b1_3 b1_4 b2_0 b2_1 b2_2 b2_3 b2_4 trim_dac

* ---- output ---------------------------------------------------------------
xrout   vref vss vss                         rppd w=1u l=115.6u b=9   $ 300 k, ten legs
.ends willow_ref
