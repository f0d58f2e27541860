* willow-trim output noise from 10 Hz to 100 kHz, estimated from .noise
* ----------------------------------------------------------------------------
* noise.sp   integrated output noise and its largest sources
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
op
let vout_mv = v(vref) * 1000
echo "vout_mv = $&vout_mv"

* one summary point a frequency keeps each source's integrated noise
noise v(vref) vdd dec 20 10 100k 1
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
