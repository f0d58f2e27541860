* willow-trim supply rejection with a 2 pF load
* ----------------------------------------------------------------------------
* psrr.sp   PSRR of vref at DC and 1 kHz
* ----------------------------------------------------------------------------
.include netlists/willow_ref.sp

vdd   vdd  0 dc {vdd} ac 1
vddd  vddd 0 {vddd}

* trim word at zero
.include benches/word_zero.inc

xref  vdd vddd 0 vref d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 willow_ref
cload vref 0 2p

* the nominal die at typ; elsewhere Newton falls back to gmin stepping
.include benches/nodesets/tt_3.3V_27C.inc

.control
save v(vref)
op
let vout_mv = v(vref) * 1000
echo "vout_mv = $&vout_mv"

ac dec 10 1 1meg
meas ac gain_dc find vdb(vref) at=1
meas ac gain_khz find vdb(vref) at=1k
let dc_db = -gain_dc
let khz_db = -gain_khz

* curve for the datasheet
let psrr_db = -vdb(vref)
wrdata psrr_curve.txt psrr_db

* a core resting with its diodes off gives no figure
if (op1.vout_mv < 540) | (op1.vout_mv > 660)
  echo "no PSRR figure: the operating point is outside 540 to 660 mV"
else
  echo "dc_db = $&dc_db"
  echo "khz_db = $&khz_db"
end
.endc
.end
