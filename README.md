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
The figures below were read from the run logs of the clean-clone CI run of
commit 8e9c6b3 (`signoff run signoff/guevolt.toml`), which had not ended
when this was written, so rows whose runs had not finished are marked. Once
a run has ended, `make results` (doc/results.py) writes the whole table from
its values. Every row that is
not met stands in signoff/pending with its reason and best figure, which CI
prints, and the last line of `make test` is the verdict.

| Row | Limit | Typical | Worst | Netlist |
|---|---|---|---|---|
| efficiency | at least 55 % | 77.32 % | 71.75 % (fast_hot) | extracted (rectifier configuration) |
| harvester_efficiency | at least 55 % | 77.19 % | 71.40 % (fast_hot) | extracted rectifier, schematic limiter |
| rail | at most 2 % | 0.41 % | 1.31 % (fast_hot) | extracted rectifier, schematic of the rest |
| rail_mismatch | at most 2 % | | 5.46 % (sample 4 of 10), missed | as above |
| function | at most 2 % | 2.42 %, missed | 3.38 % (slow_cold), missed | as above |
| function_typical | 0 missed checks | run stopped at the 30-minute limit, missed | | as above |
| quiescent | at most 30 uA | 28.13 uA | | as above |
| clamp | at most 3.0 V | 2.54 V | slow_cold: no operating point, missed | as above |
| hv_stress | at most 3.3 V | 2.88 V | slow_cold: no operating point, missed | as above |
| vout_peak | at most 1.32 V | 1.331 V, missed | 1.430 V (slow_cold), missed | as above |
| dropout, phase_margin, loop_late_gain | as specified | typical and fast_hot ran (figures not read here) | slow_cold 200 uA: no operating point, missed | schematic |
| pg_early_late_reference | at most 0.3 V | 0.05 V at most | 1.099 V (slow_cold), missed | extracted rectifier, schematic of the rest |
| pg_delay | at most 20 us | 5.14 us | 9.69 us (slow_cold) | as above |
| pg_early | at most 0.3 V | 0.036 V | 0.052 V (slow_cold) | as above |
| pg_early_slow_hot | at most 0.3 V | | 0.873 V (ss, 85 C, wcs passives, 100 uA; signoff sim), missed | as above |
| pg_enable_restart | at most 0.3 V | not run | 1.10 V (slow_cold, signoff sim), missed | as above |
| pg_field_return | at most 0.3 V | not run | 1.10 V (slow_cold, signoff sim), missed | as above |
| startup_ramp | at most 20 us | 19.20 us | no PG within 21 us (slow_cold), missed | as above |
| pg_rise | 1.10 to 1.18 V | 1.147 V | 1.164 V (fast_hot) | as above |
| pg_rise_mismatch | 1.10 to 1.18 V | | sample 6 over 1.19 V, samples 8 and 19 stopped, missed | as above |
| pg_hysteresis | 20 to 40 mV | 21.1 mV | 16.5 mV (slow_cold), missed | as above |
| pg_static_rise | 1.10 to 1.18 V | 1.144 V | 1.132 V (slow_cold) | schematic |
| pg_static_hysteresis | 25 to 35 mV | 30.1 mV | 31.8 mV (fast_hot) | schematic |
| pg_fall_delay | at most 50 ns | 12.0 ns | 14.5 ns (slow_cold) | schematic |
| pg_field_loss | at most 0.3 V | 0.0001 V | 0.0009 V (slow_cold) | extracted rectifier, schematic of the rest |
| pg_field_loss_recovery | at most 2 % | 0.78 % | 3.32 % (fast_hot, 0.7 us gap), missed | as above |
| load_step_undershoot | at least 1.00 V | 1.101 V | 1.058 V (slow_cold) | as above |
| uv_fast_fall | 1.00 to 1.05 V | 0.448 V, missed | 0.764 V (fast_hot), missed | schematic |
| field_gap (stretch) | at most 3 % | 5.15 %, missed | 5.28 % (fast_hot), missed | extracted rectifier, schematic of the rest |

The rows that miss share two causes. The regulator's amplifier cannot slew
fast enough for start-up, load releases and field returns (design review
R21 and R22), so VOUT rings after start-up, overshoots after a release and
lets PG fall after its first assertion; five attempts are recorded in
doc/failures.rst without a repair. The detector's VOUT slope capacitor,
which brought the falling decision under 50 ns at every corner, also lets
PG follow a moving VOUT, and the chain's hysteresis at 200 uA drops to
16.5 mV at slow_cold. The crossing corners are in doc/crossings.rst.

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
every bench simulates. Efficiency at 1.5 V EMF and 230 uA, extracted from
the last signoff run of the rectifier configuration, against the schematic
with its wire-load estimates from the last signoff sim runs before the
layout:

| Corner | Extracted | Schematic |
|---|---|---|
| typical | 77.3 % | 78.6 % |
| slow_cold | 78.0 % | 77.0 % |
| fast_hot | 71.8 % | 73.4 % |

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
