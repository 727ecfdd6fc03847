Design review
=============

The architecture was reviewed before design started by reviewers who were
given only the specification and the plan. Each finding below came with a
concrete failing case, and the plan was changed before any circuit was drawn.
No limit was eased. The last column names the row, bench or run in this
project that shows the fix holds, and says where that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1.5 V EMF and 230 uA, M1 and M2 move 0.5 to 1 pC of gate charge a
       cycle. A replica biased at 100 nA gives 7 fC, so the gate levels
       collapse, both devices act as 0.6 V diodes and VRECT stalls near 1.1 V
       at about 45 % efficiency.
     - fatal
     - Each level is held on a storage capacitor of at least ten times the
       gate (CS1 3.75 pF, CS2 7.35 pF), refilled from VDRV through rhigh, and
       the replica only clamps its DC level. The drive current is budgeted
       inside the efficiency.
     - efficiency row. The rectifier bench prints the levels (vl1_v, vl2_v)
       and the drive current (idrive_ua).
   * - R2
     - With one switch of a pair driven from LA and the other from an
       inverter, both conduct for about 8 ns a cycle at VRECT of 2.1 V and
       empty the level store.
     - serious
     - Both switches of a cell are driven by one cross-coupled NOR (cell N) or
       NAND (cell P) pair, which breaks before it makes.
     - efficiency row, idrive_ua in the rectifier bench.
   * - R3
     - With the OTA output and the pass-device mirror poles near 1 MHz and
       0.7 MHz, phase margin is -36 degrees at no load. A Miller capacitor
       from VOUT to the OTA output would close a positive loop.
     - fatal
     - The OTA output is made the dominant pole, a bleed of at least 5 uA
       keeps the mirror pole high, and a feed-forward capacitor is added on
       the divider where needed.
     - phase_margin row at 0 and 200 uA, VRECT of 1.7 and 3.0 V (loop bench).
   * - R4
     - 3 sigma of a 3 mV OTA offset plus 6 mV systematic already spends the
       24 mV rail budget before the divider adds 4 mV sigma.
     - serious
     - Input pair of at least 40 um² a device, mirror of 80 um², and 1 um wide
       rhigh divider legs in common centroid.
     - rail and rail_mismatch rows.
   * - R5
     - The power-good trips are crossed with the regulator in dropout and
       VRECT near 1.2 to 1.5 V, where a 0.6 V PMOS input pair and a stacked
       bias have no headroom at slow and -40 C. PG then falls early or holds
       its state below 1.10 V.
     - serious
     - Comparator inputs moved to 0.2 to 0.3 V by rhigh dividers, a bias with
       one gate-source drop a branch, both working down to VRECT of 1.15 V,
       an undervoltage flag that forces PG low below VRECT of about 1.10 V,
       and the VOUT divider balanced at 1.125 V.
     - pg_rise, pg_hysteresis and their mismatch rows, and the slow-cold
       crossing run.
   * - R6
     - An hv NMOS pull-down with one lv inverter on VOUT cannot hold PG low.
       PG either follows VOUT up to 1.10 V or is undriven.
     - serious
     - The decision pulls the lv inverter input low against a pull-up, and an
       hv NMOS held on from VRECT keeps PG low until an active decision
       releases it.
     - pg_early row at 1.5 and 4 V field-on (startup bench).
   * - R7
     - With VRECT clamped at 2.9 V, the loop current at 4 V EMF peaks at
       12.5 mA through M2 and LA reaches 3.45 to 3.65 V.
     - fatal
     - The limiter's clamp shunts LA to VSS, so the surplus never crosses M2.
     - clamp and hv_stress rows. hv_max_v reads LA, LB, VRECT and the IVC
       nodes.
   * - R8
     - A bare diode-stack sense moves 0.87 V over process and temperature and
       needs 0.45 V more to go from 1 uA to 3.5 mA, against a 0.9 V window.
     - serious
     - A gain stage after the stack. The clamp is set at 2.9 V at slow and
       -40 C, and conduction in a weak field at fast and 85 C is accepted
       while VRECT stays above 1.8 V.
     - clamp row at slow_cold, efficiency row at fast_hot, crossing runs.
   * - R9
     - 36 power-good runs of 100 us carrier at 4 s a microsecond take 31
       minutes on 8 cores alone.
     - serious
     - Power-good runs start from ``.ic`` and ramp slowly only across the
       trips, within 45 us of carrier. Rows with the same bench and
       conditions share runs.
     - CI wall time, printed by the CI script.
   * - R10
     - 2.1 V at 70 % needs 0.69 mW at the pins and leaves 43 mV a device.
     - serious
     - One loss budget: 0.12 V a device and 25 uA of drive give 1.9 to 2.0 V
       at about 70 %, and 1.8 V at the worst corner.
     - vrect_v in the rectifier bench, model_agreement row.

Two risks were raised without a failing case and are held as budgets. VOUT
must never rise above 1.32 V at turn-on, where lv devices sit, and the
regulator must not starve the rail before the IVC cells run, so the field-on
rows start from a discharged chip with the load already applied.

Second review
-------------

The plan was read again after the first rectifier stood. Five more faults
were found and each was worked through against the rectifier as built. The
fixes replace the parts of R5 and R8 that they contradict, and each one is a
row of the project's own configuration, which gates CI like a row of the
specification once it has been met.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At 1.5 V EMF and 200 uA the field stops for 0.7 us. Both rails fall
       at about 0.8 V/us and VOUT reaches 0.9 V, but the VRECT flag never
       trips and a comparator budgeted 2 us keeps PG high.
     - serious
     - The falling decision acts within about 70 ns of the trip. The divider
       has a feed-forward capacitance and the comparator a delay of a few
       tens of nanoseconds.
     - pg_field_loss and pg_field_loss_return rows (fieldloss bench, field
       off for 0.7 and 1.2 us).
   * - R12
     - With 200 uA drawn from field-on at slow_cold, a regulator enabled at
       VRECT 1.15 V takes all the current while M1 and M2 are still diodes,
       and the rail never reaches the 1.1 V where the IVC cells wake.
     - serious
     - A start latch in the bias cell enables the pass device once VRECT has
       passed about 1.6 V, and the undervoltage flag resets it.
     - startup_full_load and startup_full_load_rail rows (startup bench at
       200 uA).
   * - R13
     - The limiter leaks from about 2.0 V at fast_hot, which costs about
       0.27 mW in a weak field, but the rectifier bench has no limiter.
     - serious
     - The limiter draws under 2 uA at VRECT 2.1 V at fast_hot, and a
       harvester bench with the limiter counts its leak.
     - harvester_efficiency row (harvester bench), limiter bench.
   * - R14
     - At no load the regulator's dropout is about 10 mV, so the falling trip
       at 1.11 V comes with VRECT near 1.12 V, below where the comparator
       was planned to work.
     - serious
     - Comparator inputs near 0.15 V, a wide pair in weak inversion, and
       bias and comparator working down to VRECT 1.05 V at slow_cold.
     - pg_no_load_rise and pg_no_load_hysteresis rows (powergood bench with
       no load).
   * - R15
     - A 200 uA to zero step leaves the pass device charging 100 pF at
       2 V/us, so VOUT passes 1.32 V within 60 ns unless the loop reacts.
     - serious
     - The loop or a pull-down on VOUT acts within about 50 ns, and the peak
       is a row.
     - vout_peak row (overshoot bench).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - At slow_cold, 1.5 V EMF and 200 uA, a 0.9 us field loss leaves VRECT
       near 1.09 V, below where the IVC cells toggle and above the start
       latch's reset. The doubler then stalls in diode mode near 1.0 V for
       as long as the field lasts.
     - fatal
     - The regulator throttles its pass current as VRECT falls toward
       1.25 V, so the loaded rail never drops below where the cells stop.
     - pg_field_loss_recovery row (VOUT within 2 % 5 us after the field
       returns from a 1.2 us loss).
   * - R17
     - With a series RC from the OTA output to VSS, the pass device carries
       1 to 4 mA on release at 4 V EMF and VOUT follows VRECT up to 2.9 V
       on the lv stage.
     - fatal
     - Indirect compensation only, which pulls the OTA output down as VOUT
       rises, and a release from the start latch that ramps the pass
       current so that VOUT rises at about 1 V/us at most.
     - vout_peak row (field-on in one carrier cycle, and a 4 V field
       returning after a 1.5 us gap at 200 uA).
   * - R18
     - At no load and slow_cold the power-good band sits at the IVC cells'
       limit, so the rail can collapse through it and the rising trip is
       read on a fast restart.
     - serious
     - The regulator's pass throttle holds VRECT near 1.2 V under load, above
       the cells' limit. Cells that toggle down to 1.05 V at slow_cold are
       not built yet.
     - pg_no_load_rise row at slow_cold; listed as open.
   * - R19
     - A constant 200 uA sink pulls VOUT below VSS through the lv junctions
       while the pass device is off. The benches' loads fall to zero below
       0.2 V, as a real load does, so the case does not arise in them.
     - minor
     - An NMOS holds VOUT at VSS while the pass device is off, which also
       empties the rail when EN is low.
     - startup rows, and the enable-low phase of the operation bench.

Load steps
----------

The first whole operating cycle showed a fault that no review had raised.
The fix adds a path to the regulator, so it is kept here in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At 1.5 V EMF a 100 to 200 uA load step in 10 ns took VOUT to
       0.976 V, and a 0 to 200 uA step to 0.57 V with PG still high under
       1.00 V. The amplifier output slews at about 0.25 V/us into its
       compensation, so the pass device follows only after about 0.6 us.
     - serious
     - The regulator's low comparator, tripping about 30 mV under
       regulation, pulls the pass gate directly and hands the load over to
       the amplifier output.
     - load_step_undershoot row (loadstep bench, VOUT at least 1.00 V), and
       the operation bench's check of PG against VOUT over a whole cycle.

Review of the first whole chain
-------------------------------

The whole chain as first built was read again as a netlist, and its
waveforms were read at typical and slow_cold. The failing cases below were
confirmed by runs of the project's own benches.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The power-good hysteresis is mostly delay. The divider alone gives
       19.8 mV, while the detector bench read 33 mV on a 30 mV/us ramp and
       23 mV on a 3 mV/us ramp. The falling decision took 119 ns at slow_cold
       on a 0.8 V/us fall, and PG fell with VOUT at 0.93 V in a field loss.
     - serious
     - Static hysteresis of 30 mV from the divider itself, a first-stage
       feedback resistor (now to the trip level of P2), an hv cascode on
       VRECT above the decision device and a wider NAND pull-up. The trips
       are read on a 2 mV/us ramp and again at 20 mV/us. A capacitor from
       VOUT to the load mirror's gate leads the first stage, so the falling
       decision takes 15.6, 18.8 and 8.3 ns at typical, slow_cold and
       fast_hot (signoff sim, schematic, with the change of P2).
     - pg_static_rise, pg_static_hysteresis, pg_trip_rate_error and
       pg_fall_delay rows (detector bench); pg_field_loss, pg_hysteresis and
       their mismatch rows.
   * - R21
     - The amplifier's tail slews its output at 30 to 60 mV/us, so field and
       load steps are carried by helper loops that fight each other, and the
       output winds up while the throttle holds the pass off. VOUT peaked at
       1.41 V when a 4 V field returned after a 1.5 us gap.
     - serious
     - Not repaired. Four attempts on the amplifier and a capacitive
       release path are recorded in Design failures. The release path met
       the VOUT peak (1.262 V at slow_cold) but braked the start ramp, and
       was taken out.
     - vout_peak, function and pg_field_loss_recovery rows, listed as
       open with their figures.
   * - R22
     - The regulator's helper trips sit inside the 2 % rail window, on small
       devices, and fire on every field and load step at slow_cold.
     - serious
     - Not repaired. Trips from divider taps at +4 % and -3.5 % raised
       the release peaks to 1.593 V at typical (third attempt in Design
       failures), so the helpers keep their trips.
     - rail and rail_mismatch rows, with VOUT read as its largest
       deviation (R23). rail_mismatch is listed as open.
   * - R23
     - The regulation bench gated the mean over its window, so a limit cycle
       could pass, and the loop bench took its margin at the first crossing
       only.
     - serious
     - The regulation and sequence benches read the largest deviation of
       VOUT from 1.2 V over each window of 50 cycles. The loop bench prints
       VOUT, AMP_OUT and GATE at its operating point and the highest loop
       gain from twice the crossover up.
     - rail, rail_mismatch, function and phase_margin rows.
   * - R24
     - hv stress was read node to VSS only, while the largest difference
       across M2 reached 3.10 V at slow_cold.
     - minor
     - The clamp bench takes the largest difference across each terminal pair
       of M1 and M2 into hv_max_v and prints LA's lowest level.
     - hv_stress row (clamp bench).
   * - R25
     - The IVC cells stop between VRECT 1.3 and 1.5 V at slow_cold, so the
       chain needs nearly the full field to start and the no-load rising trip
       is read on a fast restart.
     - serious
     - Not repaired. Transmission-gate level switches changed nothing (see
       Design failures), and the cells were found toggling down to 0.85 V
       while M1 conducted late.
     - startup_ramp and pg_no_load rows; listed as open.
   * - R26
     - The powergood bench's servo lost VOUT at 200 uA, so the falling trip
       was read on a fall of about 0.4 V/us.
     - serious
     - The powergood bench holds VOUT on its target with a fast load trim
       and sets the field by proportional and integral action on the
       filtered trim, so the trim is near zero at the crossings. It prints
       the distance of VOUT from its target and the mean trim at each
       crossing. With the detector as it now stands it reads at most 2.3 mV
       of tracking error at 200 uA and 1.1 mV with no load at the three
       corners (signoff sim, extracted rectifier).
     - pg_tracking and pg_no_load_tracking rows, which fail a run that
       lost its target; pg_rise, pg_hysteresis and their mismatch rows.
   * - R27
     - A field step from 1.5 to 4 V EMF after settling took VRECT to 3.27 V
       at slow_cold, because the limiter's gain stage was too weak to lift
       the clamp gate in time.
     - serious
     - A gain stage ten times wider with a lower gate resistor, and a larger
       kick capacitor so that field-on is still clamped within a cycle.
     - clamp and hv_stress rows; the clamp bench steps a second chip from a
       settled weak field.
   * - R28
     - Load steps at slow_cold took VOUT to 1.487 V and 1.059 V in the
       sequence bench, and PG fell.
     - serious
     - Part of R21, not repaired. The sequence bench reads its highest
       VOUT after the first load step and the lowest PG through the steps.
     - vout_peak_sequence and pg_hold_sequence rows, listed as open.
   * - R29
     - The undervoltage tap runs about 40 mV low in a fast VRECT fall, so the
       flag could reset the start latch early. Checked in the field-loss
       bench, where the latch held wherever VRECT stayed above 1.00 V.
     - serious
     - None yet. A pull-up on the comparator's output that is switched
       by the comparator itself, with no standing current, is the likely
       repair.
     - Field-loss bench (pg_field_loss rows), and the bias bench's
       1.2 V/us fall (vrok_fall_v). There the flag falls at 1.017 V at
       slow_cold but only at 0.448 V at typical and 0.764 V at fast_hot,
       where START is not reset, against the plan's 1.00 to 1.05 V. The
       uv_fast_fall row holds it and is listed as open.
   * - R30
     - Once the rectifier has its layout key, every row simulates the netlist
       extracted from its GDS. The IVC drive fault patched only the
       schematic and rebuilt only netlists, so the extracted rectifier was
       unchanged and the fault would no longer be caught. No GDS is
       committed, so the layout fault needs its GDS rebuilt too.
     - serious
     - `make layout` runs the Magic script and the rhigh step, and
       `make test` builds it before sign-off. The IVC drive fault swaps the
       same two gate nets in the layout script and rebuilds netlists and
       layout, and the n-well fault's build runs `make layout`.
     - faults check of the guevolt configuration (efficiency) and of the
       rectifier configuration (lvs). With the IVC drive patch in a copy of
       the project, the extracted rectifier gave 62.79 % at typical,
       51.60 % at slow_cold and 46.29 % at fast_hot (signoff sim of the
       rectifier bench), so the efficiency row fails at two corners.
   * - R31
     - A rectifier fit that holds the predicted point would meet the
       agreement row whatever its equations.
     - serious
     - The fit runs are at 1.6 and 1.8 V EMF, and the predicted point at
       1.5 V EMF and 230 uA is only simulated to be compared.
     - model_agreement row, and a unit test that fails if the point is among
       the fit runs. This covers the rectifier's model only. The model of
       the whole front end, with the same rule for its fit over load, comes
       with the datasheet work and is listed as open (model).
   * - R32
     - With VREF held at 0 V until 8 us, PG rose with VOUT at 0.62 V at
       typical, because the detector's reference tap lags VREF while the
       regulator follows it directly.
     - serious
     - The bias cell clears its hold capacitor while VREF is low, so
       VROK, START and PG wait for the reference, and the decision cascode's
       gate sits on VRECT. The hold is now about 5 us at typical.
     - pg_early_late_reference row (startup bench with the reference
       held at 0 V until 8 us), every corner.

Drawn rectifier and whole-chain runs
------------------------------------

The review of the chain with the drawn rectifier raised these findings among
others. The rest are listed as open in signoff/pending with their rows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - The clamp bench's second chip started from a partial .ic that is
       not consistent with the coil's current, and at slow_cold no
       operating point was found, so clamp and hv_stress had no figure.
     - serious
     - Both chips start discharged, and the second comes up in its weak
       field before the step. The loop bench's start needs the regulator
       of R33 and is still open.
     - clamp and hv_stress rows, every corner.
   * - R39
     - CI cost about 6 CPU-hours of ngspice, and with the rows added since
       the clean-clone run no longer ended within its 120 minutes.
     - serious
     - The 30 power-good mismatch samples and the specification's
       threshold rows run on a short deck of the bias cell and detector
       with VRECT's level and ripple and VOUT's source impedance taken from
       the chain. The chain keeps its own threshold rows. Start-up runs end
       7 us after PG, and the model's runs end once VRECT has settled,
       checked by its drift. The budget of 4 CPU-hours is not met yet.
     - CPU figure printed at the end of `make test`.
   * - R40
     - Drawn rectifier loaded from field-on settled at 41.5 % at
       slow_cold_fast_passives, and the chain stayed down after a field
       gap: the level switches lacked drive.
     - serious
     - SW12 60 um, SW22 80 um.
     - crossing configuration's two rows.
   * - P1
     - PG asserted below 1.10 V on fast VOUT rises, because the detector's
       slope capacitor follows dV/dt.
     - serious
     - CZ armed through MZ only while PG is high.
     - pg_early_slow_hot, pg_enable_restart, pg_field_return,
       pg_early_late_reference.
   * - P2
     - At VRECT's 4 V EMF level, 8 of 30 samples tripped above 1.18 V, as the
       trip climbed 17 mV per volt of VRECT.
     - minor
     - RF taken to a replica of the second stage's trip level.
     - pg_rise_strong_field rows.
