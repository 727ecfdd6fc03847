Guevolt clamp and device stress at field-on
.param emf=4 iload=0 vref=0.6
.param carrier=13.56meg tstop=10u
.param window='50/carrier'

* coil and field
* The field comes on within one carrier cycle, which is the hardest case for
* the limiter and for the pass device's release.
bfield emf lb v='emf*sin(2*pi*carrier*time)*min(1, time*carrier)'
rsource emf n1 200
lcoil n1 n2 1.5u
rcoil n2 la 4.3
rlb lb 0 1g

* device under test
.include cells/harvester.spice
.include cells/core.spice
.include cells/guevolt.spice
xdut la lb vrect vout pg vref en 0 guevolt

* reference and enable
vreference vrs 0 {vref}
rreference vrs vref 1k
venable ens 0 1.2
renable ens en 1k

* load
vload vout nload 0
bload nload 0 i='iload*min(1, max(v(nload), 0)/0.2)'

* Tighter absolute tolerances for this deck: without them some strong or
* loaded runs stop with "timestep too small" at node emf under trapezoidal
* integration.
.option abstol=1e-10 chgtol=1e-15

* The chip starts discharged: the operating point has the field off.
.tran 0.5n {tstop}
.save v(la) v(lb) v(vrect) v(vout) v(pg)
+ v(xdut.xharvester.xrectifier.g1) v(xdut.xharvester.xrectifier.g2)
+ v(xdut.xharvester.xrectifier.vl1) v(xdut.xharvester.xrectifier.vl2)

* measurements
.meas tran vrect_v max v(vrect)
.meas tran vrect_settled_v avg v(vrect) from='tstop-window' to=tstop
.meas tran la_max_v max v(la)
.meas tran lb_max_v max v(lb)
.meas tran g1_max_v max v(xdut.xharvester.xrectifier.g1)
.meas tran g2_max_v max v(xdut.xharvester.xrectifier.g2)
.meas tran vl1_max_v max v(xdut.xharvester.xrectifier.vl1)
.meas tran vl2_max_v max v(xdut.xharvester.xrectifier.vl2)
.meas tran hv_max_v param='max(max(max(vrect_v, la_max_v), max(lb_max_v, g1_max_v)), max(max(g2_max_v, vl1_max_v), vl2_max_v))'
.meas tran vout_peak_v max v(vout)
.end
