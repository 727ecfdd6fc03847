Guevolt regulator and bias cell through load and field steps (hand-run scratch deck)
* Run by hand with the .lib, .option and .temp lines of a signoff loop deck
* added below this title, and the bias and regulator netlists that signoff
* writes beside it. Storage is ideal here (200 pF on VRECT, 100 pF on
* VOUT), so the figures compare regulators, not corners of the storage.
.param vref=0.6 rail=2.44
.include bias.spice
.include regulator.spice

* doubler
* 2.47 V behind 2.2 kOhm that only sources current, 3.2 V behind 600 Ohm
* from 10 us, no field from 16 to 17.5 us, then 3.2 V again.
bdoubler 0 vrect i='max(0, (pwl(time, 0, 2.47, 10u, 2.47, 10.01u, 3.2, 16u, 3.2, 16.01u, 0, 17.5u, 0, 17.51u, 3.2, 1, 3.2) - v(vrect)))/pwl(time, 0, 2.2k, 10u, 2.2k, 10.01u, 600, 1, 600)'
ccrail vrect 0 200p

* reference and enable
vreference vrs 0 {vref}
rreference vrs vref 1k
venable ens 0 1.2
renable ens en 1k

* device under test
xbias vrect en vref ibreg ibpg start vrok 0 bias
xregulator vrect vout vout vref ibreg start 0 regulator
xdetector ibpg ibpg vrect vrect sg13_hv_pmos w=20u l=2u ng=2 m=1
.nodeset v(start)={rail} v(vrok)={rail} v(xbias.hold)={rail} v(vout)=1.2 v(vrect)={rail}
.nodeset v(xbias.start_bar)=0 v(xbias.latch_stack)=0 v(xbias.start_over)={rail}
+ v(xbias.start_out)=0.3 v(xbias.uv_out)=0 v(xbias.uv_good)={rail} v(xbias.uv_bar)=0
+ v(xbias.uv_stack1)=0 v(xbias.uv_stack2)=0 v(xbias.uv_stack3)=0 v(xbias.startup)=0
+ v(xbias.startup_source)=0 v(xbias.degen_switch)=0 v(xbias.div_bottom)=0
+ v(xbias.tap_uv)={rail*600/4125} v(xbias.tap_start)={rail*375/4125} v(xbias.tap_ref)={vref/4}
+ v(xbias.degen)=0.045 v(xbias.uv_tail)=0.9 v(xbias.start_tail)=0.9 v(xbias.uv_diode)=0.67
+ v(xbias.start_diode)=0.66 v(xbias.pgate)={rail-0.8} v(ibreg)={rail-0.85} v(ibpg)={rail-0.8}
.nodeset v(xregulator.fb)={vref} v(xregulator.tail)=1.3 v(xregulator.cascode)=0.45
+ v(xregulator.mirror)=1.1 v(xregulator.cascode_bias)=1.25 v(xregulator.helper_bias)={rail-1.15}
+ v(xregulator.amp_out)=0.9 v(xregulator.gate)={rail-0.9} v(xregulator.drive_source)=0.01
+ v(xregulator.driver_degeneration)=0.1 v(xregulator.limit)=0.72 v(xregulator.throttle_tail)=1.25
+ v(xregulator.nref)=0.8 v(xregulator.high_tail)=1.3 v(xregulator.high_diode)=0.77
+ v(xregulator.high_trip)=0.08 v(xregulator.clamp_n)={rail} v(xregulator.clamp_source)={rail}
+ v(xregulator.clamp_g)=0 v(xregulator.low_tail)=1.3 v(xregulator.low_diode)=0.72
+ v(xregulator.low_trip)=0.04 v(xregulator.boost)={rail-0.3} v(xregulator.start_n)=0
+ v(xregulator.preset)=0
ccout vout 0 100p

* load
* 200 uA in 10 ns at 3 us, none at 8 us, 200 uA again at 12 us and through
* the field gap.
bload vout 0 i='200u*pwl(time, 0, 0, 3u, 0, 3.01u, 1, 8u, 1, 8.01u, 0, 12u, 0, 12.01u, 1, 1, 1)*min(1, max(v(vout), 0)/0.2)'

.tran 1n 22u
.save v(vout) v(vrect) v(start) v(xregulator.amp_out) v(xregulator.gate) v(xregulator.high_trip) v(xregulator.low_trip) v(xregulator.cascode)
.control
optran 1 1 1 20n 20u 0
run
meas tran dip_first_v min v(vout) from=3u to=8u
meas tran peak_release_v max v(vout) from=8u to=12u
meas tran dip_strong_v min v(vout) from=12u to=16u
meas tran peak_return_v max v(vout) from=17.5u to=22u
meas tran amp_out_before_v find v(xregulator.amp_out) at=2.9u
meas tran amp_out_after_v find v(xregulator.amp_out) at=3.3u
.endc
.end
