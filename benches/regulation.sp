Guevolt regulated rail
.param emf=1.5 iload=200u vref=0.6
.param carrier=13.56meg tstop=8u
.param window='50/carrier'
.param vrect0=1.9

* coil and field
bfield emf lb v='emf*sin(2*pi*carrier*time)*min(1, time*carrier/5)'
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

* The run starts near its settled state to save CPU time. The pump capacitor
* rests near half the rail, and both IVC levels start at their settled values.
* The amplifier output starts where the driver carries about the full load,
* because with VOUT held at 1.2 V the operating point leaves it undecided.
.ic v(vrect)={vrect0} v(vout)=1.2 v(lb)={vrect0/2}
+ v(xdut.xharvester.xrectifier.vl1)=0.67 v(xdut.xharvester.xrectifier.vl2)={vrect0-0.63}
+ v(xdut.xcore.start)={vrect0} v(xdut.xcore.vrok)={vrect0} v(xdut.xcore.xbias.hold)={vrect0}
+ v(xdut.xcore.xregulator.amp_out)=1.0

.tran 0.5n {tstop}
.save v(vrect) v(vout) v(pg)

* measurements
* The rail error is the largest deviation of VOUT over the window, so that
* ripple or a slow limit cycle counts as well as the mean.
.meas tran vout_v avg v(vout) from='tstop-window' to=tstop
.meas tran vout_max_v max v(vout) from='tstop-window' to=tstop
.meas tran vout_min_v min v(vout) from='tstop-window' to=tstop
.meas tran vrect_v avg v(vrect) from='tstop-window' to=tstop
.meas tran ripple_mv pp par('1000*v(vout)') from='tstop-window' to=tstop
.meas tran rail_error_pct param='100*max(abs(vout_max_v-2*vref), abs(vout_min_v-2*vref))/(2*vref)'
.end
