Guevolt start-up from field-on
.param emf=1.5 iload=100u vref=0.6 tref=0
.param carrier=13.56meg tstop='emf > 2 ? 10u : 20u' tail=7u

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

* PG before the first pass
* A measure in the control block takes no par() expression, so the product
* is the B source that ngspice would build for one.
bearly pg_early 0 v='v(pg)*(v(vout)<1.1)*(v(seen)<0.01)'

* The chip starts discharged: the operating point has the field off.
.tran 0.5n {tstop}
.save v(vrect) v(vout) v(pg) v(seen) v(pg_early)
.csparam tstop={tstop}
.csparam tail={tail}
.csparam vout_target={2*vref}

.control
* run to PG, then on for the tail
* The run pauses at the first point with PG above 0.6 V and goes on for the
* tail. A run where PG never comes ends at tstop, and its t_pg measure fails.
* The tail is 7 us because in the full 20 us runs VOUT came within 0.25 % of
* its settled value 4.6 to 6.8 us after PG at the three corners, and PG's
* fall and return after its first assertion took 1.8 us at most. The 1 ns
* margin, and the check of PG at the pause, keep resume from starting a
* finished or aborted run again.
stop when v(pg) > 0.6
run
let last = length(time) - 1
let tend = time[last]
let pg_end = v(pg)[last]
if tend lt tstop - 1n
  if pg_end gt 0.6
    delete all
    let tfinal = tend + tail
    if tfinal lt tstop
      stop when time > $&tfinal
    end
    resume
  end
end

* measurements
* PG counts as asserted at half the 1.2 V rail. The late window is the last
* 1 us of the run, wherever it ended.
let tend = time[length(time) - 1]
let tlate = tend - 1u
meas tran t_pg when v(pg)=0.6 rise=1
let t_pg_us = 1e6*t_pg
print t_pg_us
meas tran vout_pg_v find v(vout) when v(pg)=0.6 rise=1
meas tran pg_early_v max v(pg_early)
meas tran vout_peak_v max v(vout)
meas tran vrect_peak_v max v(vrect)
meas tran vout_late_min_v min v(vout) from=$&tlate to=$&tend
meas tran vout_late_max_v max v(vout) from=$&tlate to=$&tend
* A control-block measure keeps seven digits, which rail_error_pct inherits.
let low = abs(vout_late_min_v - vout_target)
let high = abs(vout_late_max_v - vout_target)
let rail_error_pct = 100*(low + high + abs(low - high))/2/vout_target
print rail_error_pct
rusage
.endc
.end
