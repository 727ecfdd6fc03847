# Guevolt

Guevolt is a 13.56 MHz inductive-power front end on IHP SG13G2. A reader
field induces an EMF of 1.5 to 4 V peak in a small coil, and Guevolt turns it
into a rectified rail (VRECT, clamped below 3.0 V), a regulated 1.2 V rail
(VOUT, up to 200 uA) and a power-good flag (PG). The rectifier is a
cross-coupled voltage doubler whose two rectifying devices have their
thresholds cancelled by pulsed gate drive, which keeps its efficiency high in
a weak field. The rectified rail uses `sg13_hv` devices, and `sg13_lv` devices
appear only in the power-good output stage on the 1.2 V rail.

```
          coil                +-------------- harvester --------------+
 EMF --200R--1.5uH--4.3R-- LA |--+-- rectifier: M1, M2, two IVC cells  |-- VRECT
                           LB |--+   pump capacitor CP, LB to VSS      |   200 pF
                              |      limiter: stack sense, clamp on LA |
                              +----------------------------------------+
                                           | VRECT
                +----------------------------- core ------------------+
         EN --->| bias: beta multiplier, start latch, undervoltage flag |
       VREF --->| regulator: 5T OTA, NMOS driver, hv PMOS mirror pass  |-- VOUT 1.2 V, 100 pF
                | powergood: rhigh dividers, comparator, lv output     |-- PG
                +-------------------------------------------------------+
```

| Signal | Direction | Domain | Description |
|---|---|---|---|
| LA, LB | analog | field | coil pins, 1.5 to 4 V EMF peak at 13.56 MHz |
| VRECT | output | VRECT | rectified rail, 200 pF on chip |
| VOUT | output | 1.2 V rail | regulated rail, 0 to 200 uA, 100 pF on chip |
| PG | output | 1.2 V rail | power-good, high when VOUT has passed about 1.14 V |
| VREF | input | VRECT | 0.6 V reference, driven through 1 kOhm |
| EN | input | VRECT | enable, high above 0.9 V |
| VSS | supply | | ground |

## Results

Every bench simulates the extracted rectifier (capacitance only) and the
schematics of the other blocks, with junction areas and estimated wire loads.
Every bench builds the field up over five carrier cycles, except the clamp
and overshoot benches, which bring it on within one. A field switched on at
full amplitude at once fails: at 4 V EMF with slow devices, -40 C and
low-value passives it takes LA to 3.306 V, above the 3.3 V that the hv
devices allow (a hand run of one chip of the clamp bench on the extracted
rectifier, 24 December 2026), and it is listed as open.
The table below was written by `make results` (doc/results.py) from the
values of the clean-clone CI run of commit b645017 (`.ci/run`, which ran
`signoff run` on every configuration). "Met on the schematic" means that the
row's bench simulates at least one block from its schematic, and the
Netlist column says which. Every row that is not met stands in
signoff/pending with its reason and best figure, which CI prints, and the
last line of `make test` is the verdict. That run ended SIGNOFF OPEN for
guevolt and SIGNOFF PASS for the rectifier and crossing configurations in
2695 s of sign-off wall time on 8 cores, with 20,039 s of CPU time summed
over every tool that sign-off ran (22,824 s of ngspice run time summed over
the 169 of its 178 run logs that print it). The crossing configuration's two rows at
slow_cold_fast_passives read 77.26 % efficiency with the load from
field-on and 0.25 % of VOUT error after a 0.5 us field gap, both met.

| Row | Limit | Typical | Worst | Netlist | Status |
|---|---|---|---|---|---|
| efficiency | at least 55 % | 76.72 % | 70.05 % (fast_hot emf=1.5 iload=230u) | extracted | met |
| efficiency_typical | at least 65 % | 76.72 % | 76.72 % (typical emf=1.5 iload=230u) | extracted | met (stretch) |
| model_agreement | at most 5 % | 0.7392 % | 1.209 % (slow_cold) | extracted | met |
| rail | at most 2 % | 0.4062 % | 0.4538 % (slow_cold emf=1.5 iload=200u) | extracted rectifier, schematic of the rest | met on the schematic |
| rail_mismatch | at most 2 % |  | 5.252 % (typical emf=1.5 iload=200u sample 9), missed | extracted rectifier, schematic of the rest | missed on the schematic |
| dropout | at most 2 % | | no value | | not measured |
| phase_margin | at least 45 deg | | no value | | not measured |
| function | at most 2 % | 2.482 % | 5.252 % (fast_hot), missed | extracted rectifier, schematic of the rest | missed on the schematic |
| function_typical | at most 0 | 2 | 2 (typical), missed | extracted rectifier, schematic of the rest | missed on the schematic |
| quiescent: bias, regulator and detector current from VRECT with no load; the rectifier's IVC drive current (21.9 uA at typical, from the rectifier bench of the same run) is a loss inside the efficiency and is not counted | at most 30 uA | 28.36 uA | 28.36 uA (typical emf=1.5 iload=0) | extracted rectifier, schematic of the rest | met on the schematic |
| field_gap | at most 3 % | 5.141 % | 5.269 % (fast_hot emf=2 iload=50u), missed | extracted rectifier, schematic of the rest | missed on the schematic (stretch) |
| clamp | at most 3.0 V | 2.666 V | 2.906 V (slow_cold emf=4 iload=0) | extracted rectifier, schematic of the rest | met on the schematic |
| hv_stress | at most 3.3 V | 2.877 V | 3.137 V (slow_cold emf=4 iload=0) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_delay | at most 20 us | 5.213 us | 9.802 us (slow_cold emf=1.5 iload=100u) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_early | at most 0.3 V | 0.03646 V, 0.03475 V | 0.05115 V (slow_cold emf=4 iload=100u) | extracted rectifier, schematic of the rest | met on the schematic |
| startup_ramp | at most 20 us | | no value | | not measured |
| pg_rise | 1.1 to 1.18 V | 1.139 V | 1.133 V (slow_cold) | schematic | met on the schematic |
| pg_rise_mismatch | 1.1 to 1.18 V |  | 1.17 V (typical sample 13) | schematic | met on the schematic |
| pg_hysteresis | 20 to 40 mV | 30.33 mV | 35.97 mV (fast_hot) | schematic | met on the schematic |
| pg_hysteresis_mismatch | 20 to 40 mV |  | 27.41 mV (typical sample 6) | schematic | met on the schematic |
| harvester_efficiency | at least 55 % | 76.6 % | 69.65 % (fast_hot emf=1.5 iload=230u) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_field_loss | at most 0.3 V | 1.091e-05 V, 7.603e-05 V | 0.002694 V (slow_cold emf=1.5 iload=200u tgap=1.2u) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_field_loss_return | at least 1.1 V | 1.16 V, 1.228 V | 1.155 V (slow_cold emf=1.5 iload=200u tgap=0.7u) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_field_loss_recovery | at most 2 % | 0.2671 %, 0.7719 % | 1.332 % (slow_cold emf=1.5 iload=200u tgap=0.7u) | extracted rectifier, schematic of the rest | met on the schematic |
| startup_full_load | at most 20 us | 5.368 us | 10.4 us (slow_cold emf=1.5 iload=200u) | extracted rectifier, schematic of the rest | met on the schematic |
| startup_full_load_rail | at most 2 % | 0.4036 % | 0.4036 % (typical emf=1.5 iload=200u) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_no_load_rise | 1.1 to 1.18 V | 1.134 V | 1.125 V (slow_cold iload=0) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_no_load_hysteresis | 20 to 40 mV | 29.05 mV | 22.81 mV (slow_cold iload=0) | extracted rectifier, schematic of the rest | met on the schematic |
| vout_peak | at most 1.32 V | 1.332 V | 1.422 V (slow_cold emf=4 iload=200u), missed | extracted rectifier, schematic of the rest | missed on the schematic |
| vout_peak_sequence | at most 1.32 V | 1.299 V | 1.482 V (slow_cold), missed | extracted rectifier, schematic of the rest | missed on the schematic |
| pg_hold_sequence | at least 0.6 V | -0.01859 V | -0.02261 V (fast_hot), missed | extracted rectifier, schematic of the rest | missed on the schematic |
| loop_late_gain | at most 0 dB | | no value | | not measured |
| bias_startup | at most 3 us | 2.388 us | 2.503 us (slow_cold) | schematic | met on the schematic |
| uv_fast_fall | 1.0 to 1.05 V | 0.4482 V | 0.4482 V (typical), missed | schematic | missed on the schematic |
| load_step_undershoot | at least 1.0 V | 1.101 V | 1.056 V (slow_cold emf=1.5 iload=200u) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_early_slow_hot | at most 0.3 V |  | 0.02886 V (slow_cold emf=1.5 iload=100u temp=85) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_enable_restart | at most 0.3 V | 0.005023 V | 0.1025 V (slow_cold emf=1.5 iload=100u tenoff=6u tgap=0) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_field_return | at most 0.3 V | 0.02742 V | 0.02742 V (typical emf=1.5 iload=100u tgap=4u) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_early_late_reference | at most 0.3 V | 0.03646 V | 0.05103 V (slow_cold emf=1.5 iload=100u tref=8u) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_tracking | at most 5 mV | 1.236 mV | 1.652 mV (fast_hot) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_chain_rise | 1.1 to 1.18 V | 1.139 V | 1.132 V (slow_cold) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_chain_hysteresis | 20 to 40 mV | 30.83 mV | 33.28 mV (fast_hot) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_no_load_tracking | at most 5 mV | 0.2566 mV | 1.029 mV (fast_hot iload=0) | extracted rectifier, schematic of the rest | met on the schematic |
| pg_rise_strong_field | 1.1 to 1.18 V | 1.14 V | 1.146 V (fast_hot emf=4) | schematic | met on the schematic |
| pg_rise_strong_field_mismatch | 1.1 to 1.18 V |  | 1.168 V (typical emf=4 sample 13) | schematic | met on the schematic |
| pg_hysteresis_strong_field | 20 to 40 mV | 30.45 mV | 32.85 mV (fast_hot emf=4) | schematic | met on the schematic |
| pg_hysteresis_strong_field_mismatch | 20 to 40 mV |  | 31.26 mV (typical emf=4 sample 13) | schematic | met on the schematic |
| pg_static_rise | 1.1 to 1.18 V | 1.135 V | 1.131 V (slow_cold) | schematic | met on the schematic |
| pg_static_hysteresis | 25 to 35 mV | 29.6 mV | 30.67 mV (fast_hot) | schematic | met on the schematic |
| pg_trip_rate_error | at most 3 mV | 1.473 mV | 1.905 mV (fast_hot) | schematic | met on the schematic |
| pg_fall_delay | at most 50 ns | 15.59 ns | 18.83 ns (slow_cold) | schematic | met on the schematic |

The rows that miss share one cause. The regulator's amplifier cannot slew
fast enough for start-up, load releases and field returns (design review
R21 and R22), so VOUT rings after start-up, overshoots after a release and
lets PG fall after its first assertion; five attempts are recorded in the
design failure notes without a repair. The detector's VOUT slope
capacitor, which brings the falling decision under 50 ns at every corner,
is armed only while PG is high, so a fast VOUT rise cannot bring PG
forward. The detector's first-stage resistor goes to a replica of the
second stage's trip level, so the rising trip moves by 1.2 to 1.9 mV
between VRECT in dropout and VRECT at 4 V EMF (powergood bench, signoff sim
of the schematic, 25 December 2026). The crossing corners are in the crossing
notes (Crossing corners).

The specification's power-good threshold rows and their 30 mismatch samples
read a short deck of the bias cell and detector (powergood bench), with
VRECT's level and carrier ripple and VOUT's source impedance taken from the
chain at each corner. The same deck runs again with VRECT held at its
level at 4 V EMF and no load (2.27 to 2.64 V over the corners), where the
detector's supply is highest. The whole chain with its load trim and field servo
(pgchain bench) keeps its own rows with the same limits. The startup bench
ends each run 7 us after PG first rises through 0.6 V, or at 20 us (10 us
at 4 V EMF) if PG never comes, and its rail figures are read over the last
1 us of that run. The model's transistor runs end once VRECT has settled,
and the model fails any run whose VRECT moves by more than 0.5 mV between
the two halves of its 50-cycle window. `make test` prints the CPU time of
its sign-off runs at the end, against a budget of 4 CPU-hours that is not
met yet (signoff/pending).

## Rectifier layout

The rectifier is drawn in Magic Tcl with the kit's generators
(layout/rectifier.tcl), and `make layout` writes build/layout/rectifier.gds
after a KLayout step (layout/fix_rhigh.py) adds the two rhigh layers that
Magic leaves out. The pump capacitor stands to the right as sixteen 64.55 um
MIMs, because one MIM may not exceed 5625 um2. M1 and M2 sit side by side
under one LA bus on Metal3, with M2's n-well on VRECT, and each IVC cell's
small devices form a row over its switch, wired through Metal3 tracks above
and below the row. The level stores and refill resistors stand over the
rows. All other blocks are still simulated from their schematics.

![Rectifier layout](doc/rectifier_layout.png)

The picture is made by layout/plot.py from the GDS. The drawn rectifier is
DRC and LVS clean, and its extracted netlist (capacitance only) is what
every bench simulates. Efficiency at 1.5 V EMF and 230 uA with the load
present from field-on, extracted from the signoff run of the rectifier
configuration on 24 December 2026, against the schematic, which has no
wire loads, from signoff sim of the same bench on that day:

| Corner | Extracted | Schematic |
|---|---|---|
| typical | 76.7 % | 78.3 % |
| slow_cold | 77.6 % | 78.3 % |
| fast_hot | 70.0 % | 72.0 % |

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem,
Magic, netgen, KLayout and `signoff`, the sign-off command that judges every
row of the specification. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

    make run      # the whole front end from the coil at typical, with its figures
    make layout   # the rectifier's GDS, from layout/rectifier.tcl
    make crossings  # each block's shortest bench at the corners that CI leaves out
    make results  # the results table above, from the last signoff run of guevolt
    make test     # unit tests, netlists and layout, then signoff run on every configuration in signoff/

Both install the Python packages of requirements.txt into build/venv first.
`.ci/run` installs the system packages and calls `make test`. Schematics are
in cells/, benches in benches/, the model in model/, sign-off configuration
in signoff/ and design notes in doc/.
