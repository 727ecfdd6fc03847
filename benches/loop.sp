Guevolt regulator loop
.param iload=0 vref=0.6
.param rail=1.7

* rail from the doubler
* The source is raised by the drop that the load and about 10 uA of core
* current make across the doubler's 2.2 kOhm, so the rail sits near its value.
vsupply supply 0 {rail+2200*(iload+10u)}
rdoubler supply vrect 2.2k
xcrail1 vrect 0 cap_cmim w=129.1u l=129.1u
xcrail2 vrect 0 cap_cmim w=129.1u l=129.1u
xcrail3 vrect 0 cap_cmim w=129.1u l=129.1u
xcrail4 vrect 0 cap_cmim w=129.1u l=129.1u
xcrail5 vrect 0 cap_cmim w=129.1u l=129.1u
xcrail6 vrect 0 cap_cmim w=129.1u l=129.1u
xcrail7 vrect 0 cap_cmim w=129.1u l=129.1u
xcrail8 vrect 0 cap_cmim w=129.1u l=129.1u

* reference
vreference vrs 0 {vref}
rreference vrs vref 1k

* enable
venable ens 0 1.2
renable ens en 1k

* device under test
* The bias cell and the regulator, with the loop probe between VOUT and the
* regulator's sense. The start latch is set by a nodeset, since the
* operating point cannot know that VRECT has passed its set level. The
* power-good detector has no operating point of its own (its hysteretic
* comparator leaves the DC solution singular), so its bias unit is taken by
* a PMOS diode as in the detector itself, and its 0.5 uA divider on VOUT is
* left out.
xbias vrect en vref ibreg ibpg start vrok 0 bias
xregulator vrect vout vfb vref ibreg start 0 regulator
xdetector ibpg ibpg vrect vrect sg13_hv_pmos w=20u l=2u ng=2 m=1
.nodeset v(start)={rail} v(vrok)={rail} v(xbias.hold)={rail} v(vout)=1.2 v(vrect)={rail}

* Nodesets put every flag, latch and helper comparator in the state that it
* holds in regulation, and the analog nodes near their typical values. The
* logic levels are the same at every corner. Without them Newton wanders into
* a helper's other state or stalls.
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

* At slow_cold with 200 uA, Newton, gmin and source stepping all fail, and the
* operating point comes from the transient that optran starts from these
* states. It runs 60 us, far longer than the loop takes to settle, and there
* it reads VOUT within 10 uV of the gmin-stepped point at VRECT 1.7 V.
.ic v(start)={rail} v(vrok)={rail} v(xbias.hold)={rail} v(vrect)={rail} v(vout)=1.2

* storage, 100 pF
xcout1 vout 0 cap_cmim w=129.1u l=129.1u
xcout2 vout 0 cap_cmim w=129.1u l=129.1u
xcout3 vout 0 cap_cmim w=129.1u l=129.1u
xcout4 vout 0 cap_cmim w=129.1u l=129.1u

* load
* The load fades out below 0.2 V as in the chain benches. An ideal sink
* would pull VOUT below VSS in Newton's first steps.
bload vout 0 i='iload*min(1, max(v(vout), 0)/0.2)'

* loop probe
* Tian's probe between VOUT and VFB. The first AC run injects a voltage, the
* second a current into VOUT, and the loop gain is combined from both.
vprobe vout vfb dc 0 ac 1
iprobe 0 vout dc 0 ac 0

* measurements
.control
optran 1 1 1 20n 60u 0
op
let vout_dc = v(vout)
let vrect_dc = v(vrect)
let dropout_error_pct = 100*abs(vout_dc - 2*v(vref))/(2*v(vref))
echo "vrect_v = $&vrect_dc"
echo "vout_v = $&vout_dc"
let amp_out_dc = v(xregulator.amp_out)
let gate_dc = v(xregulator.gate)
echo "amp_out_v = $&amp_out_dc"
echo "gate_v = $&gate_dc"
echo "dropout_error_pct = $&dropout_error_pct"
let supply_ua = -1e6*i(vsupply)
echo "supply_ua = $&supply_ua"
foreach supply 1.7 3.0
  alterparam rail = $supply
  reset
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 10 100meg
  set injected = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 10 100meg
  let vx1 = {$injected}.v(vout)
  let ix1 = {$injected}.i(vprobe)
  let gain = -1/(1-1/(2*(ix1*v(vout)-vx1*i(vprobe))+vx1+i(vprobe)))
  let gain_db = db(gain)
  let gain_deg = 180*cph(gain)/pi
  meas ac ugf_hz when gain_db=0 fall=1
  meas ac phase_at_ugf find gain_deg at=ugf_hz
  meas ac dc_gain_db find gain_db at=10
  * The gain must stay under 0 dB from twice the crossover up, where an
  * earlier cut crossed again at a few MHz.
  meas ac late_gain_db max gain_db from={2*ugf_hz} to=100meg
  let pm = 180 + phase_at_ugf
  echo "rail_v = $supply"
  echo "loop_dc_gain_db = $&dc_gain_db"
  let ugf_khz = ugf_hz/1000
  echo "ugf_khz = $&ugf_khz"
  echo "pm_deg = $&pm"
  echo "late_gain_db = $&late_gain_db"
end
.endc
.end
