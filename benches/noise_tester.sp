* willow-trim output noise in the band of one tester reading, estimated from .noise
* ----------------------------------------------------------------------------
* noise_tester.sp   output noise from 0.1 Hz to 5 Hz
* ----------------------------------------------------------------------------
.include netlists/willow_ref.sp

vdd   vdd  0 dc {vdd} ac 1
vddd  vddd 0 {vddd}

* trim word at zero
.include benches/word_zero.inc

xref  vdd vddd 0 vref d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 willow_ref
cload vref 0 2p

.include benches/nodeset.inc

.control
op
let vout_mv = v(vref) * 1000
echo "vout_mv = $&vout_mv"

* A reading is the mean of vref over 100 ms, whose noise bandwidth is 5 Hz.
* The trim session lasts a few seconds, and 0.1 Hz is taken as the low end.
noise v(vref) vdd dec 20 0.1 5 1
setplot noise2
let vn_uvrms = onoise_total * 1e6
print all > noise_sources.txt

if (op1.vout_mv < 540) | (op1.vout_mv > 660)
  echo "no noise figure: the operating point is outside 540 to 660 mV"
else
  echo "vn_uvrms = $&vn_uvrms"
end
.endc
.end
