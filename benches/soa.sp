* willow-trim safe-operating-area flags of the kit at the operating point
* ----------------------------------------------------------------------------
* soa.sp   kit's HV MOS flags at the reset code
* ----------------------------------------------------------------------------
.include netlists/willow_ref.sp

* The HV MOS models print a line for every limit passed while SWSOA is set.
.param SWSOA=1

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}

* trim word at zero
.include benches/word_zero.inc

xref  vdd vddd 0 vref d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 willow_ref
cload vref 0 2p

.include benches/nodeset.inc

.control
op
echo "@@soa operating point done"
let vout_mv = v(vref) * 1000
echo "vout_mv = $&vout_mv"
.endc
.end
