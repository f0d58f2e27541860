* gm/ID, ID/W and fT sweep of the HV MOS, W = 2 um
* ----------------------------------------------------------------------------
* tables.sp   gm/ID sweep of sg13_hv_nmos and sg13_hv_pmos
* ----------------------------------------------------------------------------

* drain at 1.0 V from source, bulk at source
vgn gn 0 2.0
vdn dn 0 1.0
vgp gp 0 -2.0
vdp dp 0 -1.0

xn045 dn gn 0 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1   dn gn 0 0 sg13_hv_nmos w=2u l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2   dn gn 0 0 sg13_hv_nmos w=2u l=2u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4   dn gn 0 0 sg13_hv_nmos w=2u l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn10  dn gn 0 0 sg13_hv_nmos w=2u l=10u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp040 dp gp 0 0 sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1   dp gp 0 0 sg13_hv_pmos w=2u l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2   dp gp 0 0 sg13_hv_pmos w=2u l=2u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp4   dp gp 0 0 sg13_hv_pmos w=2u l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp10  dp gp 0 0 sg13_hv_pmos w=2u l=10u   as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set wr_singlescale
set wr_vecnames

* operating-point vectors
save @n.xn045.nsg13_hv_nmos[ids] @n.xn045.nsg13_hv_nmos[gm] @n.xn045.nsg13_hv_nmos[gds] @n.xn045.nsg13_hv_nmos[cgg] @n.xn045.nsg13_hv_nmos[cgsol] @n.xn045.nsg13_hv_nmos[cgdol]
save @n.xn1.nsg13_hv_nmos[ids] @n.xn1.nsg13_hv_nmos[gm] @n.xn1.nsg13_hv_nmos[gds] @n.xn1.nsg13_hv_nmos[cgg] @n.xn1.nsg13_hv_nmos[cgsol] @n.xn1.nsg13_hv_nmos[cgdol]
save @n.xn2.nsg13_hv_nmos[ids] @n.xn2.nsg13_hv_nmos[gm] @n.xn2.nsg13_hv_nmos[gds] @n.xn2.nsg13_hv_nmos[cgg] @n.xn2.nsg13_hv_nmos[cgsol] @n.xn2.nsg13_hv_nmos[cgdol]
save @n.xn4.nsg13_hv_nmos[ids] @n.xn4.nsg13_hv_nmos[gm] @n.xn4.nsg13_hv_nmos[gds] @n.xn4.nsg13_hv_nmos[cgg] @n.xn4.nsg13_hv_nmos[cgsol] @n.xn4.nsg13_hv_nmos[cgdol]
save @n.xn10.nsg13_hv_nmos[ids] @n.xn10.nsg13_hv_nmos[gm] @n.xn10.nsg13_hv_nmos[gds] @n.xn10.nsg13_hv_nmos[cgg] @n.xn10.nsg13_hv_nmos[cgsol] @n.xn10.nsg13_hv_nmos[cgdol]
save @n.xp040.nsg13_hv_pmos[ids] @n.xp040.nsg13_hv_pmos[gm] @n.xp040.nsg13_hv_pmos[gds] @n.xp040.nsg13_hv_pmos[cgg] @n.xp040.nsg13_hv_pmos[cgsol] @n.xp040.nsg13_hv_pmos[cgdol]
save @n.xp1.nsg13_hv_pmos[ids] @n.xp1.nsg13_hv_pmos[gm] @n.xp1.nsg13_hv_pmos[gds] @n.xp1.nsg13_hv_pmos[cgg] @n.xp1.nsg13_hv_pmos[cgsol] @n.xp1.nsg13_hv_pmos[cgdol]
save @n.xp2.nsg13_hv_pmos[ids] @n.xp2.nsg13_hv_pmos[gm] @n.xp2.nsg13_hv_pmos[gds] @n.xp2.nsg13_hv_pmos[cgg] @n.xp2.nsg13_hv_pmos[cgsol] @n.xp2.nsg13_hv_pmos[cgdol]
save @n.xp4.nsg13_hv_pmos[ids] @n.xp4.nsg13_hv_pmos[gm] @n.xp4.nsg13_hv_pmos[gds] @n.xp4.nsg13_hv_pmos[cgg] @n.xp4.nsg13_hv_pmos[cgsol] @n.xp4.nsg13_hv_pmos[cgdol]
save @n.xp10.nsg13_hv_pmos[ids] @n.xp10.nsg13_hv_pmos[gm] @n.xp10.nsg13_hv_pmos[gds] @n.xp10.nsg13_hv_pmos[cgg] @n.xp10.nsg13_hv_pmos[cgsol] @n.xp10.nsg13_hv_pmos[cgdol]

* nmos sweep
dc vgn 0.2 2.0 0.01
wrdata hv_nmos_n045.data @n.xn045.nsg13_hv_nmos[ids] @n.xn045.nsg13_hv_nmos[gm] @n.xn045.nsg13_hv_nmos[gds] @n.xn045.nsg13_hv_nmos[cgg] @n.xn045.nsg13_hv_nmos[cgsol] @n.xn045.nsg13_hv_nmos[cgdol]
wrdata hv_nmos_n1.data @n.xn1.nsg13_hv_nmos[ids] @n.xn1.nsg13_hv_nmos[gm] @n.xn1.nsg13_hv_nmos[gds] @n.xn1.nsg13_hv_nmos[cgg] @n.xn1.nsg13_hv_nmos[cgsol] @n.xn1.nsg13_hv_nmos[cgdol]
wrdata hv_nmos_n2.data @n.xn2.nsg13_hv_nmos[ids] @n.xn2.nsg13_hv_nmos[gm] @n.xn2.nsg13_hv_nmos[gds] @n.xn2.nsg13_hv_nmos[cgg] @n.xn2.nsg13_hv_nmos[cgsol] @n.xn2.nsg13_hv_nmos[cgdol]
wrdata hv_nmos_n4.data @n.xn4.nsg13_hv_nmos[ids] @n.xn4.nsg13_hv_nmos[gm] @n.xn4.nsg13_hv_nmos[gds] @n.xn4.nsg13_hv_nmos[cgg] @n.xn4.nsg13_hv_nmos[cgsol] @n.xn4.nsg13_hv_nmos[cgdol]
wrdata hv_nmos_n10.data @n.xn10.nsg13_hv_nmos[ids] @n.xn10.nsg13_hv_nmos[gm] @n.xn10.nsg13_hv_nmos[gds] @n.xn10.nsg13_hv_nmos[cgg] @n.xn10.nsg13_hv_nmos[cgsol] @n.xn10.nsg13_hv_nmos[cgdol]

* pmos sweep
dc vgp -0.2 -2.0 -0.01
wrdata hv_pmos_p040.data @n.xp040.nsg13_hv_pmos[ids] @n.xp040.nsg13_hv_pmos[gm] @n.xp040.nsg13_hv_pmos[gds] @n.xp040.nsg13_hv_pmos[cgg] @n.xp040.nsg13_hv_pmos[cgsol] @n.xp040.nsg13_hv_pmos[cgdol]
wrdata hv_pmos_p1.data @n.xp1.nsg13_hv_pmos[ids] @n.xp1.nsg13_hv_pmos[gm] @n.xp1.nsg13_hv_pmos[gds] @n.xp1.nsg13_hv_pmos[cgg] @n.xp1.nsg13_hv_pmos[cgsol] @n.xp1.nsg13_hv_pmos[cgdol]
wrdata hv_pmos_p2.data @n.xp2.nsg13_hv_pmos[ids] @n.xp2.nsg13_hv_pmos[gm] @n.xp2.nsg13_hv_pmos[gds] @n.xp2.nsg13_hv_pmos[cgg] @n.xp2.nsg13_hv_pmos[cgsol] @n.xp2.nsg13_hv_pmos[cgdol]
wrdata hv_pmos_p4.data @n.xp4.nsg13_hv_pmos[ids] @n.xp4.nsg13_hv_pmos[gm] @n.xp4.nsg13_hv_pmos[gds] @n.xp4.nsg13_hv_pmos[cgg] @n.xp4.nsg13_hv_pmos[cgsol] @n.xp4.nsg13_hv_pmos[cgdol]
wrdata hv_pmos_p10.data @n.xp10.nsg13_hv_pmos[ids] @n.xp10.nsg13_hv_pmos[gm] @n.xp10.nsg13_hv_pmos[gds] @n.xp10.nsg13_hv_pmos[cgg] @n.xp10.nsg13_hv_pmos[cgsol] @n.xp10.nsg13_hv_pmos[cgdol]
echo "tables_written = 10"
.endc
.end
