Guevolt rectifier efficiency
.param emf=1.5 iload=230u tload=0
.param carrier=13.56meg tstop=12u
.param window='50/carrier'

* coil and field
bfield emf eb v='emf*sin(2*pi*carrier*time)*min(1, time*carrier/5)'
rsource emf n1 200
lcoil n1 n2 1.5u
rcoil n2 pa 4.3
vpa pa la 0
vpb lb eb 0
rlb lb 0 1g

* device under test
xdut la lb vrect vdrv 0 rectifier
vdrv vrect vdrv 0

* storage, 200 pF
xcstore1 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore2 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore3 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore4 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore5 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore6 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore7 vrect 0 cap_cmim w=129.1u l=129.1u
xcstore8 vrect 0 cap_cmim w=129.1u l=129.1u

* load
* The sink takes its full current only above 0.2 V, so the discharged rail is
* not pulled below VSS through the n-well junctions before the field is on.
* A later tload ramps the load in over 100 ns after the rail is up, which
* characterises the doubler with its IVC cells already running.
vload vrect nload 0
bload nload 0 i='iload*min(1, max(v(nload), 0)/0.2)*min(1, max(0, 1+(time-tload)/100n))'

* Tighter absolute tolerances for this deck: without them some strong or
* loaded runs stop with "timestep too small" at node emf under trapezoidal
* integration.
.option abstol=1e-10 chgtol=1e-15

.tran 0.5n {tstop}
.save v(vrect) v(la) v(lb) i(vpa) i(vpb) i(vdrv) i(vload) v(xdut.vl1) v(xdut.vl2)

* measurements
.meas tran vrect_v avg v(vrect) from='tstop-window' to=tstop
.meas tran pin avg par('v(la)*i(vpa)-v(lb)*i(vpb)') from='tstop-window' to=tstop
.meas tran pout avg par('v(vrect)*i(vload)') from='tstop-window' to=tstop
.meas tran eta_pct param='100*pout/pin'
.meas tran idrive_ua avg par('1e6*i(vdrv)') from='tstop-window' to=tstop
.meas tran vl1_v avg v(xdut.vl1) from='tstop-window' to=tstop
.meas tran vl2_v avg par('v(vrect)-v(xdut.vl2)') from='tstop-window' to=tstop
.meas tran vrect_early avg v(vrect) from='tstop-window' to='tstop-window/2'
.meas tran vrect_late avg v(vrect) from='tstop-window/2' to=tstop
.meas tran drift_mv param='1000*(vrect_late-vrect_early)'
.end
