Guevolt start-up from field-on
.param emf=1.5 iload=100u vref=0.6 tref=0
.param carrier=13.56meg tstop='emf > 2 ? 10u : 20u'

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
* With tref above zero the reference is held at 0 V until tref and then
* steps up, as a reference on the harvested rail that settles after VRECT.
vreference vrs 0 pwl(0 {tref>0 ? 0 : vref} {max(tref, 1n)} {tref>0 ? 0 : vref} {max(tref, 1n)+10n} {vref})
rreference vrs vref 1k
venable ens 0 1.2
renable ens en 1k

* load
* The load is connected from field-on. Below 0.2 V it acts as a resistor,
* so the discharged rail is not pulled below VSS.
vload vout nload 0
bload nload 0 i='iload*min(1, max(v(nload), 0)/0.2)'

* first pass of VOUT above 1.10 V
* The node seen rises once VOUT has first passed 1.10 V and never falls, so
* the early-PG figure covers only the time before the rail first got there.
* Later dips below 1.10 V while PG is being released are not assertions.
bseen 0 seen i='1u*min(1, max(0, (v(vout)-1.1)*100))*(1-min(1, max(0, v(seen))))'
cseen seen 0 1p

* The chip starts discharged: the operating point has the field off.
.tran 0.5n {tstop}
.save v(vrect) v(vout) v(pg) v(seen)

* measurements
* PG counts as asserted at half the 1.2 V rail.
.meas tran t_pg when v(pg)=0.6 rise=1
.meas tran t_pg_us param='1e6*t_pg'
.meas tran vout_pg_v find v(vout) when v(pg)=0.6 rise=1
.meas tran pg_early_v max par('v(pg)*(v(vout)<1.1)*(v(seen)<0.01)')
.meas tran vout_peak_v max v(vout)
.meas tran vrect_peak_v max v(vrect)
.meas tran vout_late_min_v min v(vout) from='tstop-1u' to=tstop
.meas tran vout_late_max_v max v(vout) from='tstop-1u' to=tstop
.meas tran rail_error_pct param='100*max(abs(vout_late_min_v-2*vref), abs(vout_late_max_v-2*vref))/(2*vref)'
.end
