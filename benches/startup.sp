* willow-trim start-up after a 10 us supply ramp, vddd held at 0 V
* ----------------------------------------------------------------------------
* startup.sp   settling time after a supply ramp
* ----------------------------------------------------------------------------
.include netlists/willow_ref.sp

* the dc value serves the operating point, the ramp the transient
vdd   vdd  0 dc {vdd} pwl(0 0 10u {vdd})
vddd  vddd 0 0

* trim word at zero
.include benches/word_zero.inc

xref  vdd vddd 0 vref d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 willow_ref
cload vref 0 2p

.include benches/nodeset.inc

.control
set wr_singlescale
set wr_vecnames
save v(vref)

* final value from the operating point at this corner and temperature
op
wrdata startup_final.data v(vref)

* transient from all nodes at 0 V; willow.measure takes the settling time
tran 0.1u 300u uic
wrdata startup_wave.data v(vref)
.endc
.end
