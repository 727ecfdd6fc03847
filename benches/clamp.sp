Guevolt clamp and device stress at field-on and on a field step
.param emf=4 iload=0 vref=0.6
.param carrier=13.56meg tstop=7.5u
.param emfweak=1.5 tstep=5u
.param window='50/carrier'

* coil and field, chip A
* The field comes on within one carrier cycle, which is the hardest case for
* the limiter and for the pass device's release.
bfield emf lb v='emf*sin(2*pi*carrier*time)*min(1, time*carrier)'
rsource emf n1 200
lcoil n1 n2 1.5u
rcoil n2 la 4.3
rlb lb 0 1g

* coil and field, chip B
* A second chip settles in a weak field and then sees it step to emf within
* five cycles, so that the limiter starts from rest with the rail well below
* its trip. Both chips share one run to keep the CPU time of one.
bfieldb emfb lbb v='(emfweak+(emf-emfweak)*min(1, max(0, (time-tstep)*carrier/5)))*sin(2*pi*carrier*time)*min(1, time*carrier/5)'
rsourceb emfb n1b 200
lcoilb n1b n2b 1.5u
rcoilb n2b lab 4.3
rlbb lbb 0 1g

* devices under test
.include cells/harvester.spice
.include cells/core.spice
.include cells/guevolt.spice
xdut la lb vrect vout pg vref en 0 guevolt
xdutb lab lbb vrectb voutb pgb vref en 0 guevolt

* reference and enable
vreference vrs 0 {vref}
rreference vrs vref 1k
venable ens 0 1.2
renable ens en 1k

* load
vload vout nload 0
bload nload 0 i='iload*min(1, max(v(nload), 0)/0.2)'
vloadb voutb nloadb 0
bloadb nloadb 0 i='iload*min(1, max(v(nloadb), 0)/0.2)'

* Tighter absolute tolerances for this deck: without them some strong or
* loaded runs stop with "timestep too small" at node emf under trapezoidal
* integration.
.option abstol=1e-10 chgtol=1e-15

* Both chips start discharged, as the operating point has the field off.
* Chip B comes up in its weak field before the step. A partial .ic of its
* rail and pump capacitor left no operating point at slow_cold.
.tran 0.5n {tstop}
.save v(la) v(lb) v(vrect) v(vout) v(pg) v(lab) v(lbb) v(vrectb) v(voutb)
+ v(xdut.xharvester.xrectifier.g1) v(xdut.xharvester.xrectifier.g2)
+ v(xdut.xharvester.xrectifier.vl1) v(xdut.xharvester.xrectifier.vl2)
+ v(xdutb.xharvester.xrectifier.g1) v(xdutb.xharvester.xrectifier.g2)
+ v(xdutb.xharvester.xrectifier.vl1) v(xdutb.xharvester.xrectifier.vl2)

* node levels, chip A from field-on
.meas tran vrect_on_v max v(vrect)
.meas tran vrect_settled_v avg v(vrect) from='tstop-window' to=tstop
.meas tran la_max_v max v(la)
.meas tran la_min_v min v(la)
.meas tran lb_max_v max v(lb)
.meas tran g1_max_v max v(xdut.xharvester.xrectifier.g1)
.meas tran g2_max_v max v(xdut.xharvester.xrectifier.g2)
.meas tran vl1_max_v max v(xdut.xharvester.xrectifier.vl1)
.meas tran vl2_max_v max v(xdut.xharvester.xrectifier.vl2)

* terminal pairs of M1 and M2, chip A
.meas tran m1_gd_v max par('abs(v(la)-v(xdut.xharvester.xrectifier.g1))')
.meas tran m1_gs_v max par('abs(v(xdut.xharvester.xrectifier.g1))')
.meas tran m1_ds_v max par('abs(v(la))')
.meas tran m2_ds_v max par('abs(v(vrect)-v(la))')
.meas tran m2_gd_v max par('abs(v(xdut.xharvester.xrectifier.g2)-v(la))')
.meas tran m2_gs_v max par('abs(v(vrect)-v(xdut.xharvester.xrectifier.g2))')

* chip B, from the field step on
.meas tran vrect_weak_v avg v(vrectb) from='tstep-window' to=tstep
.meas tran vrect_step_v max v(vrectb) from=tstep to=tstop
.meas tran lab_max_v max v(lab) from=tstep to=tstop
.meas tran lab_min_v min v(lab) from=tstep to=tstop
.meas tran lbb_max_v max v(lbb) from=tstep to=tstop
.meas tran g1b_max_v max v(xdutb.xharvester.xrectifier.g1) from=tstep to=tstop
.meas tran g2b_max_v max v(xdutb.xharvester.xrectifier.g2) from=tstep to=tstop
.meas tran vl1b_max_v max v(xdutb.xharvester.xrectifier.vl1) from=tstep to=tstop
.meas tran vl2b_max_v max v(xdutb.xharvester.xrectifier.vl2) from=tstep to=tstop
.meas tran m1b_gd_v max par('abs(v(lab)-v(xdutb.xharvester.xrectifier.g1))') from=tstep to=tstop
.meas tran m1b_ds_v max par('abs(v(lab))') from=tstep to=tstop
.meas tran m2b_ds_v max par('abs(v(vrectb)-v(lab))') from=tstep to=tstop
.meas tran m2b_gd_v max par('abs(v(xdutb.xharvester.xrectifier.g2)-v(lab))') from=tstep to=tstop
.meas tran m2b_gs_v max par('abs(v(vrectb)-v(xdutb.xharvester.xrectifier.g2))') from=tstep to=tstop

* figures
.meas tran vrect_v param='max(vrect_on_v, vrect_step_v)'
.meas tran node_max_v param='max(max(max(vrect_v, max(la_max_v, lab_max_v)), max(max(lb_max_v, lbb_max_v), max(g1_max_v, g1b_max_v))), max(max(g2_max_v, g2b_max_v), max(max(vl1_max_v, vl1b_max_v), max(vl2_max_v, vl2b_max_v))))'
.meas tran pair_max_v param='max(max(max(m1_gd_v, m1_gs_v), max(m1_ds_v, m2_ds_v)), max(max(m2_gd_v, m2_gs_v), max(max(m1b_gd_v, m1b_ds_v), max(m2b_ds_v, max(m2b_gd_v, m2b_gs_v)))))'
.meas tran hv_max_v param='max(node_max_v, pair_max_v)'
.meas tran vout_peak_v max v(vout)
.end
