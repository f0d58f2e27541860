* ----------------------------------------------------------------------------
* nodeset.inc   core state near the operating point
* ----------------------------------------------------------------------------
.nodeset v(xref.va)=0.68 v(xref.vb)=0.68 v(xref.ctl)=0.9
.nodeset v(xref.pg)={vdd-1.03} v(xref.pc)={vdd-1.43} v(xref.icore)=1.46
.nodeset v(xref.xdac.n1g)=0.67 v(xref.xdac.p2g)={vdd-0.86}
.nodeset v(xref.xstart.ng)={vdd} v(xref.xstart.s)={vdd-0.8}
