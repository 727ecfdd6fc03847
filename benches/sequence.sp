Guevolt rail over field strength and load
.param emf=1.5 iload=200u vref=0.6
.param carrier=13.56meg window='50/carrier'
.param emfhigh=4 tphase=5.3u tstop='4*tphase'
.param vrect0='min(2.8, 1.86*emf-0.32-2200*(iload+15u))'

* coil and field
* Four phases: weak field loaded, weak field unloaded, strong field
* unloaded, strong field loaded. The field steps over five cycles.
bfield emf lb v='(emf+(emfhigh-emf)*min(1, max(0, (time-2*tphase)*carrier/5)))*sin(2*pi*carrier*time)*min(1, time*carrier/5)'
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
* The load steps in 10 ns, which is the hard case for VOUT overshoot.
vload vout nload 0
bload nload 0 i='iload*min(1, max(v(nload), 0)/0.2)*(1-min(1, max(0, (time-tphase)/10n))+min(1, max(0, (time-3*tphase)/10n)))'

* The run starts near its settled state to save CPU time.
.ic v(vrect)={vrect0} v(vout)=1.2 v(lb)={vrect0/2}
+ v(xdut.xharvester.xrectifier.vl1)=0.67 v(xdut.xharvester.xrectifier.vl2)={vrect0-0.63}
+ v(xdut.xcore.start)={vrect0} v(xdut.xcore.vrok)={vrect0} v(xdut.xcore.xbias.hold)={vrect0}
+ v(xdut.xcore.xregulator.amp_out)=1.0

.tran 0.5n {tstop}
.save v(vrect) v(vout) v(pg)

* measurements
* Each phase is judged by the largest deviation of VOUT over its last 50
* cycles. PG must stay high from the first load step to the end, through
* every step of field and load.
.meas tran high1 max v(vout) from='tphase-window' to=tphase
.meas tran low1 min v(vout) from='tphase-window' to=tphase
.meas tran high2 max v(vout) from='2*tphase-window' to='2*tphase'
.meas tran low2 min v(vout) from='2*tphase-window' to='2*tphase'
.meas tran high3 max v(vout) from='3*tphase-window' to='3*tphase'
.meas tran low3 min v(vout) from='3*tphase-window' to='3*tphase'
.meas tran high4 max v(vout) from='4*tphase-window' to='4*tphase'
.meas tran low4 min v(vout) from='4*tphase-window' to='4*tphase'
.meas tran error1 param='max(abs(high1-2*vref), abs(low1-2*vref))'
.meas tran error2 param='max(abs(high2-2*vref), abs(low2-2*vref))'
.meas tran error3 param='max(abs(high3-2*vref), abs(low3-2*vref))'
.meas tran error4 param='max(abs(high4-2*vref), abs(low4-2*vref))'
.meas tran rail_error_pct param='100*max(max(error1, error2), max(error3, error4))/(2*vref)'
* The first microsecond settles the start from .ic and is left out.
.meas tran vout_peak_v max v(vout) from=1u to=tstop
.meas tran vout_dip_v min v(vout) from=tphase to=tstop
.meas tran pg_min_v min v(pg) from=tphase to=tstop
.meas tran vrect_v max v(vrect) from='3*tphase-window' to=tstop
.end
