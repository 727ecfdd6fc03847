Guevolt power-good through a field loss or an enable restart
.param emf=1.5 iload=200u tgap=0.7u tenoff=0 vref=0.6
.param carrier=13.56meg tloss=5u tback='tloss+tgap+tenoff'
.param tstop='tback+(tgap+tenoff > 2u ? 14u : 5.5u)'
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

* PG while VOUT is under 1.00 V and 1.10 V, for the measures below
bpglow pg_low 0 v='v(pg)*(v(vout)<1.0)'
bpgunder pg_under 0 v='v(pg)*(v(vout)<1.1)'

.tran 0.5n {tstop}
.save v(vrect) v(vout) v(pg) v(pg_low) v(pg_under)
.csparam tloss={tloss}

* measurements
* PG is judged at half of the 1.2 V rail. It must be low whenever VOUT is
* under 1.00 V, assert again only above 1.10 V, and the rail must be back
* within 2 % from 5 us after the field returns.
.meas tran vout_min_v min v(vout) from=tloss to=tstop
.meas tran vrect_min_v min v(vrect) from=tloss to=tstop
.meas tran pg_loss_v max v(pg_low) from=tloss to=tstop
.meas tran pg_before_v min v(pg) from='tloss-1u' to=tloss
.meas tran vout_pg_fall_v find v(vout) when v(pg)=0.6 fall=1 td=tloss
.meas tran vout_pg_return_v find v(vout) when v(pg)=0.6 rise=1 td=tback
.meas tran vout_late_min_v min v(vout) from='tback+5u' to=tstop
.meas tran vout_late_max_v max v(vout) from='tback+5u' to=tstop
.meas tran rail_error_pct param='100*max(abs(vout_late_min_v-2*vref), abs(vout_late_max_v-2*vref))/(2*vref)'

* pg_return_v judges the return alone: the highest PG while VOUT is under
* 1.10 V, from the time PG has fallen below 0.3 V after the event until
* VOUT next reaches 1.10 V. Where PG never falls or VOUT never comes back,
* its measures fail and the run gives no figure.
.control
run
let t_pg_low = -1
let t_vout_back = -1
meas tran t_pg_low when v(pg)=0.3 fall=1 td=$&tloss
if t_pg_low gt 0
  meas tran t_vout_back when v(vout)=1.1 rise=1 td=$&t_pg_low
end
if t_vout_back gt 0
  meas tran pg_return_v max v(pg_under) from=$&t_pg_low to=$&t_vout_back
end
rusage
quit
.endc
.end
