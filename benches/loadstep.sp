Guevolt load steps
.param emf=1.5 iload=200u vref=0.6
.param carrier=13.56meg
.param tup=1.5u tdown=3.5u tfull=6u tstop=8u
.param settle=0.3u
.param vrect0=2.05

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
* Half of iload at the start, then steps of 10 ns to full load at tup, to
* none at tdown and to full load again at tfull.
vload vout nload 0
bload nload 0 i='iload*(0.5+0.5*min(1, max(0, (time-tup)/10n))-min(1, max(0, (time-tdown)/10n))+min(1, max(0, (time-tfull)/10n)))*min(1, max(v(nload), 0)/0.2)'

* The run starts near its settled state at half load to save CPU time. The
* amplifier output is set as well, since with VOUT held the operating point
* leaves it near the driver threshold and the pass off.
.ic v(vrect)={vrect0} v(vout)=1.2 v(lb)={vrect0/2} v(xdut.xcore.xregulator.amp_out)=0.9
+ v(xdut.xharvester.xrectifier.vl1)=0.67 v(xdut.xharvester.xrectifier.vl2)={vrect0-0.63}
+ v(xdut.xcore.start)={vrect0} v(xdut.xcore.vrok)={vrect0} v(xdut.xcore.xbias.hold)={vrect0}

.tran 0.5n {tstop}
.save v(vrect) v(vout) v(pg)

* measurements
* Each settled value is the mean over the last 0.3 us before the next step
* or the end, and the rail error is the worst of the four. pg_low_v is the
* highest PG while VOUT is under 1.00 V.
.meas tran vout_min_half_v min v(vout) from=tup to=tdown
.meas tran vout_min_none_v min v(vout) from=tfull to=tstop
.meas tran vout_min_v param='min(vout_min_half_v, vout_min_none_v)'
.meas tran vout_max_v max v(vout) from=tdown to=tfull
.meas tran pg_low_v max par('v(pg)*(v(vout)<1.0)') from=tup to=tstop
.meas tran vrect_min_v min v(vrect) from=tup to=tstop
.meas tran vout_half_v avg v(vout) from='tup-settle' to=tup
.meas tran vout_full_v avg v(vout) from='tdown-settle' to=tdown
.meas tran vout_none_v avg v(vout) from='tfull-settle' to=tfull
.meas tran vout_end_v avg v(vout) from='tstop-settle' to=tstop
.meas tran rail_error_pct param='100*max(max(abs(vout_half_v-2*vref), abs(vout_full_v-2*vref)), max(abs(vout_none_v-2*vref), abs(vout_end_v-2*vref)))/(2*vref)'
.end
