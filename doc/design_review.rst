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
