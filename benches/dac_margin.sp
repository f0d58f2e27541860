* willow-trim DAC saturation margins at both ends of the code range
* ----------------------------------------------------------------------------
* dac_margin.sp   vds - vdsat of each DAC device group
* ----------------------------------------------------------------------------
.include netlists/willow_ref.sp

* supplies, 10 us ramps from 0 V
vdd   vdd  0 pwl(0 0 10u {vdd})
vddd  vddd 0 pwl(0 0 10u {vddd})

* A = 0.875 (d = 1000000000) until 400 us, then A = 1.151 (d = 0111111111),
* through 1 k with 1 us edges
vlow   dlow  0 pwl(0 0 10u {vddd} 400u {vddd} 401u 0)
vhigh  dhigh 0 pwl(0 0 400u 0 401u {vddd})
rd9 d9 dlow  1k
rd8 d8 dhigh 1k
rd7 d7 dhigh 1k
rd6 d6 dhigh 1k
rd5 d5 dhigh 1k
rd4 d4 dhigh 1k
rd3 d3 dhigh 1k
rd2 d2 dhigh 1k
rd1 d1 dhigh 1k
rd0 d0 dhigh 1k

xref  vdd vddd 0 vref d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 willow_ref
cload vref 0 2p

.control
* margins in V, of one device a group and the drain-side unit of each series
* stack
save v(vref) @n.xref.xdac.xn1top.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1d01.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1f01.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1fcas.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1b4a.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1b4cas.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1b3a.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1b3cas.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1b2a.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1b2cas.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1b1a.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1b1cas.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1b0a.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1b0cas.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1xa.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1xcas.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1ya.nsg13_hv_nmos[vsat] @n.xref.xdac.xn1ycas.nsg13_hv_nmos[vsat]
save @n.xref.xdac.xp2dcas.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2d01.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2f01.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2fcas.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2b4a.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2b4cas.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2b3b.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2b3cas.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2b2d.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2b2cas.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2b1h.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2b1cas.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2b016.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2b0cas.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2xcas.nsg13_hv_pmos[vsat] @n.xref.xdac.xp2ycas.nsg13_hv_pmos[vsat]
tran 0.1u 600u uic

meas tran vlow find v(vref) at=399u
meas tran vhigh find v(vref) at=599u
let vout_low_mv = vlow * 1000
let vout_high_mv = vhigh * 1000
echo "vout_low_mv = $&vout_low_mv"
echo "vout_high_mv = $&vout_high_mv"

* margins at A = 0.875
meas tran low_n1top find @n.xref.xdac.xn1top.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1d01 find @n.xref.xdac.xn1d01.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1f01 find @n.xref.xdac.xn1f01.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1fcas find @n.xref.xdac.xn1fcas.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1b4a find @n.xref.xdac.xn1b4a.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1b4cas find @n.xref.xdac.xn1b4cas.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1b3a find @n.xref.xdac.xn1b3a.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1b3cas find @n.xref.xdac.xn1b3cas.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1b2a find @n.xref.xdac.xn1b2a.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1b2cas find @n.xref.xdac.xn1b2cas.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1b1a find @n.xref.xdac.xn1b1a.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1b1cas find @n.xref.xdac.xn1b1cas.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1b0a find @n.xref.xdac.xn1b0a.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1b0cas find @n.xref.xdac.xn1b0cas.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1xa find @n.xref.xdac.xn1xa.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1xcas find @n.xref.xdac.xn1xcas.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1ya find @n.xref.xdac.xn1ya.nsg13_hv_nmos[vsat] at=399u
meas tran low_n1ycas find @n.xref.xdac.xn1ycas.nsg13_hv_nmos[vsat] at=399u
meas tran low_p2dcas find @n.xref.xdac.xp2dcas.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2d01 find @n.xref.xdac.xp2d01.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2f01 find @n.xref.xdac.xp2f01.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2fcas find @n.xref.xdac.xp2fcas.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2b4a find @n.xref.xdac.xp2b4a.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2b4cas find @n.xref.xdac.xp2b4cas.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2b3b find @n.xref.xdac.xp2b3b.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2b3cas find @n.xref.xdac.xp2b3cas.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2b2d find @n.xref.xdac.xp2b2d.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2b2cas find @n.xref.xdac.xp2b2cas.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2b1h find @n.xref.xdac.xp2b1h.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2b1cas find @n.xref.xdac.xp2b1cas.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2b016 find @n.xref.xdac.xp2b016.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2b0cas find @n.xref.xdac.xp2b0cas.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2xcas find @n.xref.xdac.xp2xcas.nsg13_hv_pmos[vsat] at=399u
meas tran low_p2ycas find @n.xref.xdac.xp2ycas.nsg13_hv_pmos[vsat] at=399u

* margins at A = 1.151
meas tran high_n1top find @n.xref.xdac.xn1top.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1d01 find @n.xref.xdac.xn1d01.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1f01 find @n.xref.xdac.xn1f01.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1fcas find @n.xref.xdac.xn1fcas.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1b4a find @n.xref.xdac.xn1b4a.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1b4cas find @n.xref.xdac.xn1b4cas.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1b3a find @n.xref.xdac.xn1b3a.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1b3cas find @n.xref.xdac.xn1b3cas.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1b2a find @n.xref.xdac.xn1b2a.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1b2cas find @n.xref.xdac.xn1b2cas.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1b1a find @n.xref.xdac.xn1b1a.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1b1cas find @n.xref.xdac.xn1b1cas.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1b0a find @n.xref.xdac.xn1b0a.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1b0cas find @n.xref.xdac.xn1b0cas.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1xa find @n.xref.xdac.xn1xa.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1xcas find @n.xref.xdac.xn1xcas.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1ya find @n.xref.xdac.xn1ya.nsg13_hv_nmos[vsat] at=599u
meas tran high_n1ycas find @n.xref.xdac.xn1ycas.nsg13_hv_nmos[vsat] at=599u
meas tran high_p2dcas find @n.xref.xdac.xp2dcas.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2d01 find @n.xref.xdac.xp2d01.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2f01 find @n.xref.xdac.xp2f01.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2fcas find @n.xref.xdac.xp2fcas.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2b4a find @n.xref.xdac.xp2b4a.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2b4cas find @n.xref.xdac.xp2b4cas.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2b3b find @n.xref.xdac.xp2b3b.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2b3cas find @n.xref.xdac.xp2b3cas.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2b2d find @n.xref.xdac.xp2b2d.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2b2cas find @n.xref.xdac.xp2b2cas.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2b1h find @n.xref.xdac.xp2b1h.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2b1cas find @n.xref.xdac.xp2b1cas.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2b016 find @n.xref.xdac.xp2b016.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2b0cas find @n.xref.xdac.xp2b0cas.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2xcas find @n.xref.xdac.xp2xcas.nsg13_hv_pmos[vsat] at=599u
meas tran high_p2ycas find @n.xref.xdac.xp2ycas.nsg13_hv_pmos[vsat] at=599u
.endc
.end
