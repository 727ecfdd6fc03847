Guevolt power-good thresholds
.param iload=200u vref=0.6
.param carrier=13.56meg
.param vstart=1.17 vfloor=1.05 vtop=1.19 rate=20k
.param tsettle=3u tstop=11u
.param emf0='iload>100u ? 1.26 : 1.0'
.param vrect0='iload>100u ? 1.45 : 1.3'
.param kp='iload>0 ? 0 : 1' ki='iload>0 ? 3e6 : 1e6'
.param gtrim='iload>0 ? 10m : 0' trimmax=50u

* VOUT target
* VOUT holds at vstart while the run settles, then falls at 2 mV per 100 ns.
* Half a microsecond after PG has fallen the target turns and rises at the
* same rate to vtop. Turning on PG keeps both crossings slow within the time
* of the run wherever mismatch puts the trips, and keeps VRECT off the
* undervoltage flag at no load.
bturn 0 turn i='(time>tsettle && v(pg)<v(vout)/2 && v(turn)<1) ? 1u : 0'
cturn turn 0 1p
rturn turn 0 1t
btarget 0 target i='time<tsettle ? 0 : 1p*(v(turn)<0.5 ? -rate*(v(target)>vfloor) : rate*(v(target)<vtop))'
ctarget target 0 1p
rtarget target 0 1t

* field strength and load trim servo
* A real reader field would not do this. Near the thresholds at 200 uA the
* regulator's throttle pins VRECT, so VOUT integrates the difference between
* the pass current and the load, and a field servo alone swung VOUT by tenths
* of a volt. The load is therefore trimmed by up to 50 uA in proportion to
* the VOUT error (10 mS, a 10 ns loop on the 100 pF), and the field
* integrates the same error so that the trim drifts back towards zero. In
* this bench the pass current there moves by about 1.3 mA per volt of field,
* which puts the field loop near 2 us. With no load VOUT follows VRECT, and
* the field servo is proportional plus integral with no trim. The trim and
* the VOUT error are printed at both crossings.
rsense vout sense 10k
csense sense 0 5p
bintegral 0 integral i='ki*1n*(v(target)-v(sense))'
cintegral integral 0 1n
rintegral integral 0 1t
bservo field 0 v='v(integral)+kp*(v(target)-v(sense))'
btrim trim 0 v='1e6*max(-trimmax, min(trimmax, gtrim*(v(target)-v(vout))))'

* coil and field
bfield emf lb v='max(0, v(field))*sin(2*pi*carrier*time)'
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
bload nload 0 i='max(0, iload-1u*v(trim))*min(1, max(v(nload), 0)/0.2)'

* start with PG and both flags high
* At 200 uA the run starts near dropout, with VRECT just above the throttle. With no load it starts at 1.3 V, where the regulator's
* amplifier still has headroom at slow_cold. The settling time covers the
* field's first error at every corner. The amplifier output starts at its
* level for the load, without which the operating point fails at slow_cold
* with no load and the fallback leaves both flags low.
.ic v(target)={vstart} v(turn)=0 v(integral)={emf0} v(sense)={vstart}
+ v(vrect)={vrect0} v(vout)={vstart}
+ v(xdut.xharvester.xrectifier.vl1)=0.67 v(xdut.xharvester.xrectifier.vl2)={vrect0-0.63}
+ v(xdut.xcore.start)={vrect0} v(xdut.xcore.vrok)={vrect0} v(xdut.xcore.xbias.hold)={vrect0}
+ v(xdut.xcore.xpowergood.good)={vrect0} v(xdut.xcore.xpowergood.pg_bar)=0 v(xdut.xcore.xpowergood.kill)=0
+ v(xdut.xcore.xpowergood.pg_supply)={vstart} v(pg)={vstart}
+ v(xdut.xcore.xbias.uv_bar)=0 v(xdut.xcore.xbias.start_bar)=0
+ v(xdut.xcore.xregulator.amp_out)={iload > 0 ? 1.0 : 0.75}

* The operating point often fails when the coil pins and the IVC logic are
* left to find their own levels, and the transient fallback that follows
* starts the chain from nothing. LA, LB and the coil nodes start at VRECT/2,
* and the logic in the state it holds between carrier edges.
.ic v(la)={vrect0/2} v(n1)={vrect0/2} v(n2)={vrect0/2} v(lb)={vrect0/2}
+ v(xdut.xharvester.xrectifier.snb)=0 v(xdut.xharvester.xrectifier.sn)={vrect0}
+ v(xdut.xharvester.xrectifier.ond)=0 v(xdut.xharvester.xrectifier.offd)={vrect0}
+ v(xdut.xharvester.xrectifier.spb)={vrect0} v(xdut.xharvester.xrectifier.sp)=0
+ v(xdut.xharvester.xrectifier.pong)={vrect0} v(xdut.xharvester.xrectifier.poffg)=0

.tran 0.5n {tstop}
.save v(vrect) v(vout) v(pg) v(field) v(target) v(turn) v(trim) v(xdut.xcore.vrok)

* measurements
* PG is judged at half of VOUT, its own supply. The rise counts only after
* the target has turned.
.meas tran pg_settled_v find v(pg) at=tsettle
.meas tran fall_v find v(vout) when par('v(pg)-v(vout)/2')=0 fall=1 td=tsettle
.meas tran rise_v find v(vout) when par('v(turn)>0.5 ? v(pg)-v(vout)/2 : -1')=0 rise=1 td=tsettle
.meas tran hysteresis_mv param='1000*(rise_v-fall_v)'
.meas tran vrect_fall_v find v(vrect) when par('v(pg)-v(vout)/2')=0 fall=1 td=tsettle
.meas tran vrect_rise_v find v(vrect) when par('v(turn)>0.5 ? v(pg)-v(vout)/2 : -1')=0 rise=1 td=tsettle
.meas tran vrok_low_v min v(xdut.xcore.vrok) from=tsettle to=tstop
* VOUT error from its target and load trim at each crossing
.meas tran track_fall_mv find par('1000*(v(target)-v(vout))') when par('v(pg)-v(vout)/2')=0 fall=1 td=tsettle
.meas tran track_rise_mv find par('1000*(v(target)-v(vout))') when par('v(turn)>0.5 ? v(pg)-v(vout)/2 : -1')=0 rise=1 td=tsettle
.meas tran tracking_error_mv param='max(abs(track_fall_mv), abs(track_rise_mv))'
.meas tran trim_fall_ua find v(trim) when par('v(pg)-v(vout)/2')=0 fall=1 td=tsettle
.meas tran trim_rise_ua find v(trim) when par('v(turn)>0.5 ? v(pg)-v(vout)/2 : -1')=0 rise=1 td=tsettle
.end
