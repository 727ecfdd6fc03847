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
The figures below come from `signoff sim signoff/guevolt.toml BENCH` runs of
this code at every corner of each row, except where the source column names
an earlier run. Every row that is not met stands in signoff/pending with its
reason, which CI prints, and the last line of `make test` is the verdict.

| Row | Limit | Typical | Worst | Where | Source |
|---|---|---|---|---|---|
| efficiency | at least 55 % | 77.3 % | 71.8 % (fast_hot) | 1.5 V EMF, 230 uA | extracted, rectifier configuration |
| harvester_efficiency | at least 55 % | 77.2 % | 71.5 % (fast_hot) | with the limiter, 1.5 V EMF, 230 uA | extracted rectifier, limiter before its last change |
| rail | at most 2 % | 0.39 % | 1.25 % (slow_cold) | largest deviation, 1.5 V EMF, 200 uA | schematic rectifier, regulation bench |
| rail_mismatch | at most 2 % | | 4.55 % (sample 1 of 10), missed | as above | schematic rectifier, regulation bench |
| dropout | at most 2 % | 0.41 % | 1.03 % (slow_cold) | VRECT 1.7 V, 200 uA | loop bench |
| phase_margin | at least 45 degrees | 61.3 degrees | 56.9 degrees (fast_hot) | VRECT 1.7 and 3.0 V, 0 and 200 uA | loop bench |
| function | at most 2 % | 3.88 %, missed | 5.82 % (fast_hot), missed | largest deviation in four phases | sequence bench, typical and fast_hot on the schematic rectifier |
| quiescent | at most 30 uA | 28.1 uA | | 1.5 V EMF, no load | quiescent bench |
| clamp | at most 3.0 V | 2.53 V | 2.85 V (slow_cold, field step) | 4 V EMF, no load | clamp bench, schematic rectifier |
| hv_stress | at most 3.3 V | 2.87 V | 3.14 V (slow_cold) | nodes and terminal pairs of M1 and M2 | clamp bench, schematic rectifier |
| startup_ramp | at most 20 us | | no PG within 21 us (slow_cold), missed | 20 us field ramp to 1.5 V EMF | slowstart bench |
| pg_rise | 1.10 to 1.18 V | 1.151 V | 1.162 V (slow_cold) | 200 uA | powergood bench |
| pg_hysteresis | 20 to 40 mV | 34.6 mV | 88.9 mV (slow_cold), missed | 200 uA | powergood bench |
| pg_static_rise | 1.10 to 1.18 V | 1.144 V | 1.133 V (slow_cold) | slow ramp | detector bench |
| pg_static_hysteresis | 25 to 35 mV | 30.4 mV | 31.8 mV (fast_hot) | slow ramp | detector bench |
| pg_fall_delay | at most 50 ns | 61 ns, missed | 85 ns (slow_cold), missed | 0.8 V/us fall | detector bench |
| pg_field_loss | at most 0.3 V | 0.0002 V | 1.00 V (slow_cold), missed | 0.7 and 1.2 us loss at 200 uA | fieldloss bench |
| pg_field_loss_recovery | at most 2 % | 0.78 % | 5.26 % (fast_hot), missed | 5 us after the field returns | fieldloss bench |
| vout_peak | at most 1.32 V | 1.324 V, missed | 1.413 V (fast_hot), missed | 4 V EMF field-on, return and release | overshoot bench, before the rectifier was drawn |
| load_step_undershoot | at least 1.00 V | | 1.065 V (slow_cold) | 10 ns steps to 200 uA | loadstep bench |

The start-up rows come from the start-up runs of the clean-clone CI run of
this change (signoff run, extracted rectifier), which had not ended when
this was written. PG comes 5.21 us after field-on at typical, 9.80 us at
slow_cold and 3.36 us at fast_hot (1.5 V EMF, 100 uA), early PG is at most
0.052 V, and VOUT is within 0.41 % at the end of those runs. In the slowstart
bench PG comes at 19.26 us at typical and not within the run at slow_cold.
The 200 uA start-up, the late-reference case and the operation bench
(function_typical) had no figure yet.

The power-good rows that miss do so in the chain, not in the detector. At
slow_cold the powergood bench loses VOUT by up to 65 mV at its crossings
(pg_tracking), so its hysteresis there is read on a fast edge. The
regulator's amplifier cannot slew fast enough for load releases and field
returns (design review R21), and five attempts at it are recorded in
doc/failures.rst without a repair.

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
    make test     # unit tests, netlists and layout, then signoff run on every configuration in signoff/

Both install the Python packages of requirements.txt into build/venv first.
`.ci/run` installs the system packages and calls `make test`. Schematics are
in cells/, benches in benches/, the model in model/, sign-off configuration
in signoff/ and design notes in doc/.
