* willow-trim core loop gain, broken at ctl
* ----------------------------------------------------------------------------
* loop.sp   phase margin of the core loop
* ----------------------------------------------------------------------------

* The top's instances, with ctl split into ctl_ota (the OTA output, the
* compensation capacitor and the injector) and ctl (the gain device's gate).
* A unity buffer closes the loop at DC and in transients, and the AC test
* voltage is injected in series with it.

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}

* trim word at zero
.include benches/word_zero.inc

* ---- core loop ------------------------------------------------------------
xcore   vdd 0 ctl va vb pg pc icore          banba_core
xota    vdd 0 pg va vb ctl_ota               ota5t
xstart  vdd 0 pg va ctl_ota                  startup
xcc     ctl_ota 0                            cap_cmim w=25u l=25u

* ---- trim path, the load on pg and icore -------------------------------------
xls9    vdd vddd 0 pg d9 nb9 b1_4            level_shift
xls8    vdd vddd 0 pg d8 b1_3 nb8            level_shift
xls7    vdd vddd 0 pg d7 b1_2 nb7            level_shift
xls6    vdd vddd 0 pg d6 b1_1 nb6            level_shift
xls5    vdd vddd 0 pg d5 b1_0 nb5            level_shift
xls4    vdd vddd 0 pg d4 b2_4 nb4            level_shift
xls3    vdd vddd 0 pg d3 b2_3 nb3            level_shift
xls2    vdd vddd 0 pg d2 b2_2 nb2            level_shift
xls1    vdd vddd 0 pg d1 b2_1 nb1            level_shift
xls0    vdd vddd 0 pg d0 b2_0 nb0            level_shift
xdac    vdd 0 icore vref b1_0 b1_1 b1_2 b1_3 b1_4 b2_0 b2_1 b2_2 b2_3 b2_4 trim_dac
xrout   vref 0 0                             rppd w=1u l=115.6u b=9
cload   vref 0 2p

* ---- break ------------------------------------------------------------------
vinject inject 0 dc 0 ac 1
ebreak  ctl inject ctl_ota 0 1

.include benches/nodeset_loop.inc

.control
save v(vref) v(ctl) v(ctl_ota)
op
let vout_mv = v(vref) * 1000
echo "vout_mv = $&vout_mv"

ac dec 20 1 100meg
let loop_gain = -v(ctl_ota) / v(ctl)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac dc_gain_db find gain_db at=1
meas ac crossover_hz when gain_db=0 fall=1
meas ac phase_at_crossover find phase_deg at=crossover_hz
let pm_deg = 180 + phase_at_crossover
echo "dc_gain_db = $&dc_gain_db"
let crossover_khz = crossover_hz / 1000
echo "crossover_khz = $&crossover_khz"

* a core resting with its diodes off gives no figure
if (op1.vout_mv < 540) | (op1.vout_mv > 660)
  echo "no phase margin: the operating point is outside 540 to 660 mV"
else
  echo "pm_deg = $&pm_deg"
end
.endc
.end
