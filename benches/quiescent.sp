Guevolt core quiescent current
.param emf=1.5 iload=0 vref=0.6
.param carrier=13.56meg tstop=8u
.param window='50/carrier'
.param vrect0=2.3

* coil and field
bfield emf lb v='emf*sin(2*pi*carrier*time)*min(1, time*carrier/5)'
rsource emf n1 200
lcoil n1 n2 1.5u
rcoil n2 la 4.3
rlb lb 0 1g

* device under test
* The 0 V probe is a wire between the harvester's rail and the core's.
.include cells/harvester.spice
.include cells/core.spice
xharvester la lb vrect 0 harvester
vcore vrect vcorerail 0
xcore vcorerail vout vref en pg 0 core

* reference and enable
vreference vrs 0 {vref}
rreference vrs vref 1k
venable ens 0 1.2
renable ens en 1k

* load
vload vout nload 0
bload nload 0 i='iload*min(1, max(v(nload), 0)/0.2)'

* The run starts near its settled state to save CPU time. The amplifier
* output starts at its no-load level, because with VOUT held at 1.2 V the
* operating point leaves it undecided and then fails.
.ic v(vrect)={vrect0} v(vout)=1.2 v(lb)={vrect0/2}
+ v(xharvester.xrectifier.vl1)=0.67 v(xharvester.xrectifier.vl2)={vrect0-0.63}
+ v(xcore.start)={vrect0} v(xcore.vrok)={vrect0} v(xcore.xbias.hold)={vrect0}
+ v(xcore.xregulator.amp_out)=0.75

.tran 0.5n {tstop}
.save v(vrect) v(vout) i(vcore) i(vload)

* measurements
.meas tran vrect_v avg v(vrect) from='tstop-window' to=tstop
.meas tran vout_v avg v(vout) from='tstop-window' to=tstop
.meas tran iq_ua avg par('1e6*(i(vcore)-i(vload))') from='tstop-window' to=tstop
.end
