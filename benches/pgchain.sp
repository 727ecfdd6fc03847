Guevolt power-good thresholds, whole chain
.param iload=200u vref=0.6
.param carrier=13.56meg
.param vstart=1.17 vfloor=1.05 vtop=1.19 rate=20k
.param tsettle=0.8u tstop=8.5u
.param emf0='iload>0 ? 1.33 : 1.05'
.param vrect0='iload>0 ? 1.34 : 1.18'
.param gtrim=10m trimmax='iload>0 ? 150u : 30u'
.param kprop='iload>0 ? 1500 : 5000' kint='iload>0 ? 6e9 : 1.5e10'

* VOUT target
* VOUT holds at vstart while the servo settles, then falls at 2 mV per 100 ns.
* Half a microsecond after PG has fallen the target turns and rises at the
* same rate to vtop. Turning at once read the rise only 5 to 11 mV above the
* fall, because the detector's hysteresis settles through its divider in
* about 0.6 us.
bturn 0 turn i='(time>tsettle && v(pg)<v(vout)/2 && v(turn)<1) ? 1u : 0'
cturn turn 0 1p
rturn turn 0 1t
btarget 0 target i='time<tsettle ? 0 : 1p*(v(turn)<0.5 ? -rate*(v(target)>vfloor) : rate*(v(target)<vtop))'
ctarget target 0 1p
rtarget target 0 1t

* load trim and field servo
* A real reader field would not do this. Below 1.2 V the regulator's
* amplifier is saturated and the pass is at full drive, so nothing in the
* chain sets VOUT. It follows the charge on the output capacitor, and the
* field only sets the pass current. The trim holds VOUT on its target (10 mS
* on the 100 pF, about 10 ns) and takes the steps of the regulator's helpers. The
* field is proportional plus integral on the filtered trim, so that the trim
* is back near zero at the crossings. With no load VRECT sits within a few mV
* of VOUT and the field moves the rectifier current far less, hence the
* higher field gains there. A positive trim takes load off, or feeds VOUT with
* no load. The trim also takes the carrier ripple of the pass current, about
* 8 uA peak at 200 uA, so its mean over about a carrier period (trimf) is
* printed at both crossings with the VOUT error.
btrim trim 0 v='1e6*max(-trimmax, min(trimmax, gtrim*(v(target)-v(vout))))'
rfilter trim trimf 1k
cfilter trimf 0 50p
bintegral 0 integral i='kint*1n*1u*v(trimf)'
cintegral integral 0 1n
rintegral integral 0 1t
bservo field 0 v='v(integral)+kprop*1u*v(trimf)'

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
bload nload 0 i='(iload-1u*v(trim))*min(1, max(v(nload), 0)/0.2)'

* start with PG and both flags high
* Each load starts near its own operating point, so the servo settles within
* tsettle. At 200 uA VRECT sits 0.2 to 0.4 V above VOUT, and with no load a
* few mV above it. The amplifier output starts near its saturated level,
* without which the operating point fails at slow_cold with no load and the
* fallback leaves both flags low.
.ic v(target)={vstart} v(turn)=0 v(integral)={emf0} v(trimf)=0
+ v(vrect)={vrect0} v(vout)={vstart}
+ v(xdut.xharvester.xrectifier.vl1)=0.67 v(xdut.xharvester.xrectifier.vl2)={vrect0-0.63}
+ v(xdut.xcore.start)={vrect0} v(xdut.xcore.vrok)={vrect0} v(xdut.xcore.xbias.hold)={vrect0}
+ v(xdut.xcore.xpowergood.good)={vrect0} v(xdut.xcore.xpowergood.pg_bar)=0 v(xdut.xcore.xpowergood.kill)=0
+ v(xdut.xcore.xpowergood.pg_supply)={vstart} v(pg)={vstart}
+ v(xdut.xcore.xbias.uv_bar)=0 v(xdut.xcore.xbias.start_bar)=0
+ v(xdut.xcore.xregulator.amp_out)={vrect0-0.02}

* The operating point often fails when the coil pins and the IVC logic are
* left to find their own levels, and the transient fallback that follows
* starts the chain from nothing. LA, LB and the coil nodes start at VRECT/2,
* and the logic in the state it holds between carrier edges.
.ic v(la)={vrect0/2} v(n1)={vrect0/2} v(n2)={vrect0/2} v(lb)={vrect0/2}
+ v(xdut.xharvester.xrectifier.snb)=0 v(xdut.xharvester.xrectifier.sn)={vrect0}
+ v(xdut.xharvester.xrectifier.ond)=0 v(xdut.xharvester.xrectifier.offd)={vrect0}
+ v(xdut.xharvester.xrectifier.spb)={vrect0} v(xdut.xharvester.xrectifier.sp)=0
+ v(xdut.xharvester.xrectifier.pong)={vrect0} v(xdut.xharvester.xrectifier.poffg)=0

* a 1 ns step limit is about 70 points a carrier cycle
.tran 1n {tstop}
.save v(vrect) v(vout) v(pg) v(field) v(target) v(turn) v(trim) v(trimf) v(xdut.xcore.vrok)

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
* VOUT error from its target and mean load trim at each crossing
.meas tran track_fall_mv find par('1000*(v(target)-v(vout))') when par('v(pg)-v(vout)/2')=0 fall=1 td=tsettle
.meas tran track_rise_mv find par('1000*(v(target)-v(vout))') when par('v(turn)>0.5 ? v(pg)-v(vout)/2 : -1')=0 rise=1 td=tsettle
.meas tran tracking_error_mv param='max(abs(track_fall_mv), abs(track_rise_mv))'
.meas tran trim_fall_ua find v(trimf) when par('v(pg)-v(vout)/2')=0 fall=1 td=tsettle
.meas tran trim_rise_ua find v(trimf) when par('v(turn)>0.5 ? v(pg)-v(vout)/2 : -1')=0 rise=1 td=tsettle
.end
