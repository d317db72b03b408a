* Start values of the nodes with no DC path in the operating point, shared by the
* generator bench and the start from reset. The CMFB control nodes start near vbn and
* the weights' top plates at VCM; without them the operating point failed at slow
* (generator bench) and at typ (start from reset).
.ic v(xdut.xfilter.cmc1)=0.32 v(xdut.xfilter.cmc2)=0.32

.ic v(xdut.xarray.tp_c1)={vdd/2} v(xdut.xarray.tn_c1)={vdd/2} v(xdut.xarray.tp_c2)={vdd/2} v(xdut.xarray.tn_c2)={vdd/2}
.ic v(xdut.xarray.tp_c3)={vdd/2} v(xdut.xarray.tn_c3)={vdd/2} v(xdut.xarray.tp_c4)={vdd/2} v(xdut.xarray.tn_c4)={vdd/2}
.ic v(xdut.xarray.tp_a1)={vdd/2} v(xdut.xarray.tn_a1)={vdd/2} v(xdut.xarray.tp_a2)={vdd/2} v(xdut.xarray.tn_a2)={vdd/2}
.ic v(xdut.xarray.tp_a3)={vdd/2} v(xdut.xarray.tn_a3)={vdd/2} v(xdut.xarray.tp_a4)={vdd/2} v(xdut.xarray.tn_a4)={vdd/2}
.ic v(xdut.xarray.tp_b1)={vdd/2} v(xdut.xarray.tn_b1)={vdd/2} v(xdut.xarray.tp_b2)={vdd/2} v(xdut.xarray.tn_b2)={vdd/2}
.ic v(xdut.xarray.tp_b3)={vdd/2} v(xdut.xarray.tn_b3)={vdd/2} v(xdut.xarray.tp_b4)={vdd/2} v(xdut.xarray.tn_b4)={vdd/2}
