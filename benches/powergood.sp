Guevolt power-good thresholds
.param vref=0.6
.param carrier=13.56meg
.param vstart=1.17 vfloor=1.05 vtop=1.22 rate=20k
.param tsettle=0.8u tstop=8.5u

* chain at 200 uA
* Every number below was read from the pgchain deck at 200 uA with the
* extracted rectifier (signoff sim at each corner, and one-off copies with a
* wider .save). The VRECT levels are its means over one carrier period at the
* falling and at the rising crossing. The ripple is VRECT's first five
* harmonics at typical over ten carrier periods at each crossing, scaled by
* each corner's fundamental (27.1, 24.0 and 33.7 mV). gripple is the fitted
* ripple of the pass current over VRECT's, and rsource is the bench's 10 mS
* load trim beside about 0.6 mS for the pass device.
.param vfall_typical=1.3845 vrise_typical=1.3821 scale_typical=1 gripple_typical=0.64m
.param vfall_slow_cold=1.5386 vrise_slow_cold=1.5399 scale_slow_cold=0.886 gripple_slow_cold=0.47m
.param vfall_fast_hot=1.3322 vrise_fast_hot=1.3743 scale_fast_hot=1.243 gripple_fast_hot=0.92m
.param rsource=94

* strong field
* With emf=4 VRECT is held at its mean at 4 V EMF and no load (clamp bench,
* chip A, last 50 carrier periods, clean-clone CI run of 165b007, extracted
* rectifier). The limiter holds it there, and no ripple is added.
.param emf=1.5
.param strong={emf>2.75 ? 1 : 0}
.param vstrong_typical=2.44 vstrong_slow_cold=2.64 vstrong_fast_hot=2.27
.param vinit={strong ? vstrong_typical : vfall_typical}
.param c1=-27.1m s1=-0.6m c2=4.3m s2=-10.0m c3=2.6m s3=4.1m
+ c4=-1.9m s4=-0.05m c5=0.12m s5=-0.26m

* VOUT target, as in the pgchain bench
* Half a microsecond after PG has fallen the target turns, because the
* detector's hysteresis settles through its divider in about 0.6 us.
bturn 0 turn i='(time>tsettle && v(pg)<v(vout)/2 && v(turn)<1) ? 1u : 0'
cturn turn 0 1p
rturn turn 0 1t
btarget 0 target i='time<tsettle ? 0 : 1p*(v(turn)<0.5 ? -rate*(v(target)>vfloor) : rate*(v(target)<vtop))'
ctarget target 0 1p
rtarget target 0 1t

* corner
* Nothing in the header names the process, so the corner is told by its
* temperature (-40, 27 or 85 C). At any other temperature VRECT stays at
* zero, PG never falls and the run gives no trip.
bslow slow 0 v='abs(temper+40)<1 ? 1 : 0'
bfast fast 0 v='abs(temper-85)<1 ? 1 : 0'
btypical typical 0 v='abs(temper-27)<1 ? 1 : 0'

* carrier ripple of VRECT
bripple ripple 0 v='(1-strong)*(v(slow)*scale_slow_cold+v(fast)*scale_fast_hot+v(typical)*scale_typical)*(
+ c1*cos(2*pi*carrier*time)+s1*sin(2*pi*carrier*time)
+ +c2*cos(4*pi*carrier*time)+s2*sin(4*pi*carrier*time)
+ +c3*cos(6*pi*carrier*time)+s3*sin(6*pi*carrier*time)
+ +c4*cos(8*pi*carrier*time)+s4*sin(8*pi*carrier*time)
+ +c5*cos(10*pi*carrier*time)+s5*sin(10*pi*carrier*time))'

* VRECT level
* It moves from the falling to the rising crossing's level after the turn,
* slowly enough to settle a microsecond before the rise.
bmoving moving 0 v='v(turn)>0.5 ? 1 : 0'
rlevel moving moved 200k
clevel moved 0 1p
blevel level 0 v='(1-strong)*(v(slow)*(vfall_slow_cold+v(moved)*(vrise_slow_cold-vfall_slow_cold))
+ +v(fast)*(vfall_fast_hot+v(moved)*(vrise_fast_hot-vfall_fast_hot))
+ +v(typical)*(vfall_typical+v(moved)*(vrise_typical-vfall_typical)))
+ +strong*(v(slow)*vstrong_slow_cold+v(fast)*vstrong_fast_hot+v(typical)*vstrong_typical)'

* rails
* VOUT is the target behind the chain's source impedance, and the pass
* current carries the ripple that VRECT puts across the pass device.
bsource source 0 v='v(target)'
rsource source vout {rsource}
bpass 0 vout i='(v(slow)*gripple_slow_cold+v(fast)*gripple_fast_hot+v(typical)*gripple_typical)*v(ripple)'
xcout1 vout 0 cap_cmim w=129.1u l=129.1u
xcout2 vout 0 cap_cmim w=129.1u l=129.1u
xcout3 vout 0 cap_cmim w=129.1u l=129.1u
xcout4 vout 0 cap_cmim w=129.1u l=129.1u
bvrect vrect 0 v='v(level)+v(ripple)'

* reference and enable
vreference vrs 0 {vref}
rreference vrs vref 1k
venable ens 0 1.2
renable ens en 1k

* devices under test
xbias vrect en vref ibreg ibpg start vrok 0 bias
xpowergood vrect vout vref ibpg vrok pg 0 powergood

* regulator unit load
xdiode ibreg ibreg vrect vrect sg13_hv_pmos w=20u l=2u ng=2 m=1

* start with PG and both flags high
* The bias cell's latch is slow to settle from a level far from VRECT's,
* and ngspice then needs many more iterations.
.ic v(target)={vstart} v(turn)=0 v(vout)={vstart}
+ v(start)={vinit} v(vrok)={vinit} v(xbias.hold)={vinit}
+ v(xbias.uv_bar)=0 v(xbias.start_bar)=0
+ v(xpowergood.good)={vinit} v(xpowergood.pg_bar)=0 v(xpowergood.kill)=0
+ v(xpowergood.pg_supply)={vstart} v(pg)={vstart}

.tran 1n {tstop}
.save v(vrect) v(vout) v(pg) v(target) v(turn) v(vrok)

* measurements, as in the pgchain bench
.meas tran pg_settled_v find v(pg) at=tsettle
.meas tran fall_v find v(vout) when par('v(pg)-v(vout)/2')=0 fall=1 td=tsettle
.meas tran rise_v find v(vout) when par('v(turn)>0.5 ? v(pg)-v(vout)/2 : -1')=0 rise=1 td=tsettle
.meas tran hysteresis_mv param='1000*(rise_v-fall_v)'
.meas tran vrect_fall_v find v(vrect) when par('v(pg)-v(vout)/2')=0 fall=1 td=tsettle
.meas tran vrect_rise_v find v(vrect) when par('v(turn)>0.5 ? v(pg)-v(vout)/2 : -1')=0 rise=1 td=tsettle
.meas tran vrok_low_v min v(vrok) from=tsettle to=tstop
.end
