* ----------------------------------------------------------------------------
* nodeset_loop.inc   core state near the operating point, loop bench
* ----------------------------------------------------------------------------
.nodeset v(va)=0.68 v(vb)=0.68 v(ctl)=0.9 v(ctl_ota)=0.9
.nodeset v(pg)={vdd-1.03} v(pc)={vdd-1.43} v(icore)=1.46
.nodeset v(xdac.n1g)=0.67 v(xdac.p2g)={vdd-0.86}
.nodeset v(xstart.ng)={vdd} v(xstart.s)={vdd-0.8}
