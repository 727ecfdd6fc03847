Guevolt full operating cycle
.param emf=1.5 emfhigh=4 iload=200u ilight=100u vref=0.6
.param carrier=13.56meg window='50/carrier' settle='10/carrier' edge='5/carrier'
.param tload=11u tstrong=17u tunload=21u tweak=25u treload=26u tloss=29u tgap=1.2u
.param tdisable=36u tenable=39u tstop=51u

* coil and field
* Start-up at 1.5 V EMF, the field up to 4 V and back, then a field loss.
* Every change takes five carrier cycles, except the loss, which takes one.
bfield emf lb v='sin(2*pi*carrier*time)*min(1, time/edge)*(emf+(emfhigh-emf)*min(1, max(0, (time-tstrong)/edge))*min(1, max(0, 1-(time-tweak)/edge)))*(1-min(1, max(0, (time-tloss)*carrier))+min(1, max(0, (time-tloss-tgap)*carrier-1)))'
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
venable ens 0 pwl(0 1.2 {tdisable} 1.2 {tdisable+10n} 0 {tenable} 0 {tenable+10n} 1.2)
renable ens en 1k

* load
* 100 uA from field-on, 200 uA from tload, none between tunload and treload,
* which follows the fall of the field. Each step takes 10 ns.
vload vout nload 0
bload nload 0 i='min(1, max(v(nload), 0)/0.2)*(ilight+(iload-ilight)*min(1, max(0, (time-tload)/10n))-iload*min(1, max(0, (time-tunload)/10n))+iload*min(1, max(0, (time-treload)/10n)))'

* first PG assertion
* The node pgseen rises once PG has first been asserted and never falls.
bpgseen 0 pgseen i='10u*min(1, max(0, (v(pg)-0.6)*10))*(1-min(1, max(0, v(pgseen))))'
cpgseen pgseen 0 1p

* The chip starts discharged: the operating point has the field off.
.tran 0.5n {tstop}
.save v(la) v(lb) v(vrect) v(vout) v(pg) v(pgseen)

* start-up
.meas tran t_pg when v(pg)=0.6 rise=1
.meas tran vout_rise1_v find v(vout) when v(pg)=0.6 rise=1
.meas tran start_fault param='(t_pg > 20u) + (vout_rise1_v < 1.1)'

* power-good against the rail
* PG must be low whenever VOUT is under 1.00 V, over the whole cycle, and
* must stay asserted while neither the load nor the field changes: from its
* first assertion to the load step, and through the rise of the field.
.meas tran pg_low_v max par('v(pg)*(v(vout)<1.0)')
.meas tran pg_start_min_v min par('v(pg)+2*(v(pgseen)<0.5)') from=0 to=tload
.meas tran pg_strong_min_v min v(pg) from='tload+2u' to=tunload
.meas tran pg_fault param='(pg_low_v > 0.3) + (pg_start_min_v < 0.6) + (pg_strong_min_v < 0.6)'

* settled rail in each phase
.meas tran vout_weak_v avg v(vout) from='tstrong-window' to=tstrong
.meas tran vout_strong_v avg v(vout) from='tweak-window' to=tweak
.meas tran vout_loaded_v avg v(vout) from='tloss-settle' to=tloss
.meas tran vout_return_v avg v(vout) from='tloss+tgap+5u' to='tloss+tgap+5u+settle'
.meas tran vout_end_v avg v(vout) from='tstop-window' to=tstop
.meas tran rail_fault param='(abs(vout_weak_v-2*vref) > 0.02*2*vref) + (abs(vout_strong_v-2*vref) > 0.02*2*vref) + (abs(vout_loaded_v-2*vref) > 0.02*2*vref) + (abs(vout_return_v-2*vref) > 0.02*2*vref) + (abs(vout_end_v-2*vref) > 0.02*2*vref)'

* device stress over the strong field
.meas tran vrect_max_v max v(vrect)
.meas tran la_max_v max v(la)
.meas tran lb_max_v max v(lb)
.meas tran vout_peak_v max v(vout)
.meas tran stress_fault param='(vrect_max_v > 3.0) + (max(la_max_v, lb_max_v) > 3.3) + (vout_peak_v > 1.32)'

* field loss
.meas tran vout_loss_min_v min v(vout) from=tloss to='tloss+tgap+1u'
.meas tran vout_rise_loss_v find v(vout) when v(pg)=0.6 rise=1 td=tloss
.meas tran t_pg_loss when v(pg)=0.6 rise=1 td=tloss
.meas tran loss_fault param='(vout_rise_loss_v < 1.1) + (t_pg_loss > tdisable)'

* enable low, then high again
.meas tran pg_disabled_v max v(pg) from='tdisable+1u' to=tenable
.meas tran vout_disabled_v find v(vout) at=tenable
.meas tran t_pg_enable when v(pg)=0.6 rise=1 td=tenable
.meas tran vout_rise_enable_v find v(vout) when v(pg)=0.6 rise=1 td=tenable
.meas tran enable_fault param='(pg_disabled_v > 0.3) + (vout_disabled_v > 0.1) + (t_pg_enable > tenable+20u) + (vout_rise_enable_v < 1.1)'

.meas tran faults param='start_fault+pg_fault+rail_fault+stress_fault+loss_fault+enable_fault'
.end
