Guevolt power-good detector
.param vdrop=10m
.param vouthigh=1.19 voutlow=1.08 rate=20k slowrate=2k fastrate=0.8meg
.param tready=8u tdown='(vouthigh-voutlow)/rate' tslow='(vouthigh-voutlow)/slowrate'
.param tstart2='tready+2*tdown+1u'
.param tfast='tstart2+2*tslow+3u'
.param tstop='tfast+0.6u'

* rails
* VOUT comes up in 2 us and crosses both thresholds twice, first at 20 mV/us
* and then at 2 mV/us, so that the run shows whether a trip still moves with
* the rate. It finally falls at 0.8 V/us as in a field loss at 200 uA. VRECT
* is VOUT plus vdrop, as at no load, where the comparator has least headroom.
* The source steps by the fall over the 100 ns of 1 kOhm and the storage
* capacitor before the fast ramp, so that VOUT itself falls at once at the
* full rate.
vramp ramp 0 pwl(0 0 2u {vouthigh} {tready} {vouthigh}
+ {tready+tdown} {voutlow} {tready+2*tdown} {vouthigh}
+ {tstart2} {vouthigh} {tstart2+tslow} {voutlow} {tstart2+2*tslow} {vouthigh}
+ {tfast} {vouthigh} {tfast+1n} {vouthigh-fastrate*100n} {tfast+0.3/fastrate} {vouthigh-0.3-fastrate*100n})
rout ramp vout 1k
xcout1 vout 0 cap_cmim w=129.1u l=129.1u
xcout2 vout 0 cap_cmim w=129.1u l=129.1u
xcout3 vout 0 cap_cmim w=129.1u l=129.1u
xcout4 vout 0 cap_cmim w=129.1u l=129.1u
brect supply 0 v='v(ramp)+vdrop'
rrect supply vrect 500
xcstore1 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore2 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore3 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore4 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore5 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore6 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore7 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore8 vrect 0 cap_cmim w=129.1u l=129.1u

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

.tran 5n {tstop}
.save v(vout) v(vrect) v(pg) v(vrok)

* measurements
* PG is judged at half of VOUT, its own supply. The static trips are those
* of the slow ramp, and rate_error_mv is how far the ten times faster ramp
* moves either of them.
.meas tran fall_fast_v find v(vout) when par('v(pg)-v(vout)/2')=0 fall=1 td=tready
.meas tran rise_fast_v find v(vout) when par('v(pg)-v(vout)/2')=0 rise=1 td='tready+tdown'
.meas tran fall_v find v(vout) when par('v(pg)-v(vout)/2')=0 fall=1 td=tstart2
.meas tran rise_v find v(vout) when par('v(pg)-v(vout)/2')=0 rise=1 td='tstart2+tslow'
.meas tran hysteresis_mv param='1000*(rise_v-fall_v)'
.meas tran rate_error_mv param='1000*max(abs(rise_fast_v-rise_v), abs(fall_fast_v-fall_v))'
* PG may stay high down to the falling trip, so only the rising parts count.
.meas tran pg_early_first max par('v(pg)*(v(vout)<1.1)') from=0 to=tready
.meas tran pg_early_second max par('v(pg)*(v(vout)<1.1)') from='tready+tdown' to=tstart2
.meas tran pg_early_third max par('v(pg)*(v(vout)<1.1)') from='tstart2+tslow' to='tfast-1u'
.meas tran pg_early_v param='max(pg_early_first,max(pg_early_second,pg_early_third))'
* fall delay from VOUT passing the static falling trip to PG at half VOUT,
* over the rate that VOUT really has
.meas tran pg_fast_v find v(vout) when par('v(pg)-v(vout)/2')=0 fall=1 td=tfast
.meas tran vout_fast_a find v(vout) at='tfast+50n'
.meas tran vout_fast_b find v(vout) at='tfast+250n'
.meas tran fall_rate_v_us param='(vout_fast_a-vout_fast_b)/200n/1e6'
.meas tran t_fall_ns param='1e3*(fall_v-pg_fast_v)/fall_rate_v_us'
.meas tran irect_ua find par('2000*(v(supply)-v(vrect))') at='tready-0.1u'
.meas tran iout_ua find par('1000*(v(ramp)-v(vout))') at='tready-0.1u'
.end
