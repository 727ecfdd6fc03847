Guevolt power-good through a field loss or an enable restart
.param emf=1.5 iload=200u tgap=0.7u tenoff=0 vref=0.6
.param carrier=13.56meg tloss=5u tback='tloss+tgap+tenoff'
.param tstop='tback+(tgap+tenoff > 2u ? 14u : 5.5u)' tail=7u
.param vrect0='min(2.8, 1.86*emf-0.32-2200*(iload+15u))'

* coil and field
* The field stops and returns within one carrier cycle each, and tgap is
* the time it is fully off. With tenoff above zero the field stays on and EN
* is held low for tenoff instead.
bfield emf lb v='emf*sin(2*pi*carrier*time)*min(1, time*carrier/5)*(1-min(1, max(0, (time-tloss)*carrier))*(tgap>0)+min(1, max(0, (time-tback)*carrier-1))*(tgap>0))'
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
venable ens 0 pwl(0 1.2 {tloss} 1.2 {tloss+10n} {tenoff>0 ? 0 : 1.2} {tback} {tenoff>0 ? 0 : 1.2} {tback+10n} 1.2)
renable ens en 1k

* load
vload vout nload 0
bload nload 0 i='iload*min(1, max(v(nload), 0)/0.2)'

* The run starts near its settled state to save CPU time. The power-on hold
* of the flags keeps PG low for about 3 us, so the loss starts at 5 us.
.ic v(vrect)={vrect0} v(vout)=1.2 v(lb)={vrect0/2}
+ v(xdut.xharvester.xrectifier.vl1)=0.67 v(xdut.xharvester.xrectifier.vl2)={vrect0-0.63}
+ v(xdut.xcore.start)={vrect0} v(xdut.xcore.vrok)={vrect0} v(xdut.xcore.xbias.hold)={vrect0}
+ v(xdut.xcore.xregulator.amp_out)=1.0

* PG while VOUT is low
* A measure in the control block takes no par() expression, so the products
* are the B sources that ngspice would build for them.
bbelow_1v0 pg_below_1v0 0 v='v(pg)*(v(vout)<1.0)'
bbelow_1v1 pg_below_1v1 0 v='v(pg)*(v(vout)<1.1)'

.tran 0.5n {tstop}
.save v(vrect) v(vout) v(pg) v(pg_below_1v0) v(pg_below_1v1)
.csparam tstop={tstop}
.csparam tback={tback}
.csparam tloss={tloss}
.csparam vout_target={2*vref}
.csparam tail={tail}
.csparam long_event={tgap+tenoff > 2u ? 1 : 0}

.control
* long events: run to PG's return, then on for the tail
* The run pauses at the first point after tback with PG above 0.6 V and, if
* PG was low after tback, goes on for the tail, to tback + 6 us at the least
* so that the rail window keeps 1 us. The return is a start-up of the
* regulator, so the tail is the 7 us of the startup bench. A long event
* where PG never returns or stays high through tback ends at tstop, as do
* the short gaps. The pause is armed 100 ns after tback because a run paused
* on EN's breakpoint at tback failed to converge when resumed. The 1 ns
* margin and the check of PG at the pause keep resume from starting a
* finished or aborted run again.
if long_event gt 0.5
  let tarm = tback + 100n
  stop when time > $&tarm when v(pg) > 0.6
  run
  let last = length(time) - 1
  let tend = time[last]
  let pg_end = v(pg)[last]
  let pg_low = vecmin(v(pg) + 10*(time lt tback))
  if tend lt tstop - 1n
    if pg_end gt 0.6
      delete all
      if pg_low lt 0.6
        let tearliest = tback + 6u
        let tfinal = (tend + tail + tearliest + abs(tend + tail - tearliest))/2
        if tfinal lt tstop
          stop when time > $&tfinal
        end
      end
      resume
    end
  end
else
  run
end

* measurements
* PG is judged at half of the 1.2 V rail. It must be low whenever VOUT is
* under 1.00 V, assert again only above 1.10 V, and the rail must be back
* within 2 % from 5 us after the field returns. pg_under_v is the highest PG
* while VOUT is under 1.10 V from the event on, on the fall and on the
* restart alike.
let tend = time[length(time) - 1]
let tbefore = tloss - 1u
let tsettled = tback + 5u
meas tran vout_min_v min v(vout) from=$&tloss to=$&tend
meas tran vrect_min_v min v(vrect) from=$&tloss to=$&tend
meas tran pg_loss_v max v(pg_below_1v0) from=$&tloss to=$&tend
meas tran pg_under_v max v(pg_below_1v1) from=$&tloss to=$&tend
meas tran pg_before_v min v(pg) from=$&tbefore to=$&tloss
meas tran vout_pg_fall_v find v(vout) when v(pg)=0.6 fall=1 td=$&tloss
meas tran vout_pg_return_v find v(vout) when v(pg)=0.6 rise=1 td=$&tback
meas tran vout_late_min_v min v(vout) from=$&tsettled to=$&tend
meas tran vout_late_max_v max v(vout) from=$&tsettled to=$&tend
* A control-block measure keeps seven digits, which rail_error_pct inherits.
let low = abs(vout_late_min_v - vout_target)
let high = abs(vout_late_max_v - vout_target)
let rail_error_pct = 100*(low + high + abs(low - high))/2/vout_target
print rail_error_pct
rusage
.endc
.end
