Guevolt bias and flags
.param tup=2u thigh=6u rate=20k vhigh=2.0 vlow=0.8
.param tdown='thigh+(vhigh-vlow)/rate'
.param tback='tdown+(vhigh-vlow)/rate'
.param toff='tback+4u' ton='toff+6u'
.param tfall='ton+15u' fallrate=1.2e6 tstop='tfall+2u'
.param cstore=200p lag='3k*cstore*fallrate'

* rectified rail
* A fast rise as at field-on gives the start-up time, then slow ramps down to
* 0.8 V and back read the flag trips without comparator lag. After EN has
* been low and high again, VRECT falls at 1.2 V/us, as a 200 uA load alone
* empties the 200 pF store in a field loss. The source steps down by the drop
* that this current makes across rsupply, so VRECT falls at that rate from
* the first nanosecond.
vsupply supply 0 pwl(0 0 {tup} {vhigh} {thigh} {vhigh} {tdown} {vlow} {tback} {vhigh}
+ {tfall} {vhigh} {tfall+1n} {vhigh-lag} {tfall+1n+(vhigh-lag)/fallrate} 0)
rsupply supply vrect 3k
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
venable ens 0 pwl(0 1.2 {toff} 1.2 {toff+10n} 0 {ton} 0 {ton+10n} 1.2)
renable ens en 1k

* device under test
xdut vrect en vref ibreg ibpg start vrok 0 bias

* unit loads, as the PMOS diodes of the regulator and the detector
vregulator vrect nreg 0
xdiode1 ibreg ibreg nreg nreg sg13_hv_pmos w=20u l=2u ng=2 m=1
vdetector vrect ndet 0
xdiode2 ibpg ibpg ndet ndet sg13_hv_pmos w=20u l=2u ng=2 m=1

.tran 5n {tstop}
.save v(vrect) v(start) v(vrok) i(vregulator) i(vdetector) i(vsupply)

* measurements
.meas tran ibias_ua find par('1e6*i(vdetector)') at=thigh
.meas tran ibreg_ua find par('1e6*i(vregulator)') at=thigh
* The unit is 0.5 uA at slow_cold and 1.7 uA at fast_hot, so start-up is
* read where it first reaches 0.2 uA.
.meas tran t_bias when i(vdetector)=0.2u rise=1
.meas tran t_bias_us param='1e6*t_bias'
.meas tran vrok_early_v max par('v(vrok)*(v(vrect)<0.95)') from=0 to=thigh
.meas tran start_early_v max par('v(start)*(v(vrect)<1.5)') from=0 to=thigh
.meas tran isupply_ua find par('-1e6*i(vsupply)') at=thigh
.meas tran uv_fall_v find v(vrect) when par('v(vrok)-v(vrect)/2')=0 fall=1 td=thigh
.meas tran start_reset_v find v(vrect) when par('v(start)-v(vrect)/2')=0 fall=1 td=thigh
.meas tran uv_rise_v find v(vrect) when par('v(vrok)-v(vrect)/2')=0 rise=1 td=tdown
.meas tran start_set_v find v(vrect) when par('v(start)-v(vrect)/2')=0 rise=1 td=tdown
.meas tran ioff_na find par('1e9*i(vdetector)') at='ton-20n'
.meas tran start_off_v find v(start) at='ton-20n'
.meas tran vrok_off_v find v(vrok) at='ton-20n'

* fast fall
* A flag that does not switch follows VRECT down, so vrok_fall_v is where
* VROK first drops below half of VRECT, and START is read as VRECT passes 0.9 V.
.meas tran vrok_ready_v find v(vrok) at=tfall
.meas tran start_ready_v find v(start) at=tfall
.meas tran vrok_fall_v find v(vrect) when par('v(vrok)-v(vrect)/2')=0 fall=1 td=tfall
.meas tran fall_time trig v(vrect) val=1.2 fall=1 td=tfall targ v(vrect) val=0.9 fall=1 td=tfall
.meas tran fall_rate_v_us param='1e-6*0.3/fall_time'
.meas tran start_at_0v9_v find v(start) when v(vrect)=0.9 fall=1 td=tfall
.end
