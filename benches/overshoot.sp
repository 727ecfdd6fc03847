Guevolt rail overshoot
.param emf=4 iload=200u vref=0.6
.param carrier=13.56meg
.param tload=8u tloss=11u tgap=1.5u tunload=17u tstop=19u

* coil and field
* The field comes on within one carrier cycle, and later stops and returns
* within one cycle each.
bfield emf lb v='emf*sin(2*pi*carrier*time)*min(1, time*carrier)*(1-min(1, max(0, (time-tloss)*carrier))+min(1, max(0, (time-tloss-tgap)*carrier-1)))'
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
* No load at field-on, iload from tload, and a step back to none in 10 ns.
vload vout nload 0
bload nload 0 i='iload*min(1, max(v(nload), 0)/0.2)*min(1, max(0, (time-tload)/10n))*(1-min(1, max(0, (time-tunload)/10n)))'

* Tighter absolute tolerances for this run alone: without them the 4 V
* field's return stops with "timestep too small" at slow_cold and fast_hot.
.option abstol=1e-10 chgtol=1e-15

* The chip starts discharged: the operating point has the field off.
.tran 0.5n {tstop}
.save v(vrect) v(vout) v(pg)

* measurements
.meas tran vout_fieldon_v max v(vout) from=0 to=tload
.meas tran vout_return_v max v(vout) from=tloss to=tunload
.meas tran vout_unload_v max v(vout) from=tunload to=tstop
.meas tran vout_peak_v max v(vout)
.end
