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

Figures come from the schematic (transistors with junction areas and
estimated wire loads), at the typical corner and the worst of slow_cold and
fast_hot, except the efficiency and harvester_efficiency rows, which
simulate the extracted rectifier. Every other row was run before the
rectifier's layout key was in place, so it simulated the rectifier's
schematic. Every row that is not met
stands in signoff/pending with its reason, which CI prints. The rectifier, harvester and model rows come from the last whole
sign-off run (`make test`), whose circuits this code keeps. Every other
figure comes from `signoff sim signoff/guevolt.toml BENCH` runs of this code
at every corner of its rows, with trapezoidal integration.

| Row | Limit | Typical | Worst | Where | Source |
|---|---|---|---|---|---|
| efficiency | at least 55 % | 77.3 % | 71.8 % (fast_hot) | 1.5 V EMF, 230 uA | extracted, rectifier bench (signoff run on the rectifier configuration) |
| harvester_efficiency | at least 55 % | 77.2 % | 71.5 % (fast_hot) | with the limiter, 1.5 V EMF, 230 uA | extracted rectifier and the limiter's schematic, harvester bench (signoff sim) |
| model_agreement | at most 5 % | 1.1 % | 1.3 % (slow_cold) | VRECT at 1.5 V EMF, 230 uA | model against schematic |
| rail | at most 2 % | 0.15 % | 0.91 % (slow_cold) | 1.5 V EMF, 200 uA | schematic, regulation bench |
| rail_mismatch | at most 2 % | | 1.09 % (sample 4 of 10) | 1.5 V EMF, 200 uA | schematic, regulation bench |
| dropout | at most 2 % | 0.40 % | 0.48 % (slow_cold) | VRECT 1.7 V, 200 uA | schematic, loop bench |
| phase_margin | at least 45 degrees | 62.4 degrees | 61.7 degrees (fast_hot, no load) | VRECT 1.7 and 3.0 V, 0 and 200 uA | schematic, loop bench |
| function | at most 2 % | 1.12 % | 2.74 % (slow_cold), missed | 1.5 and 4 V EMF, 0 and 200 uA | schematic, sequence bench |
| function_typical | no missed check | none | | full operating cycle | schematic, operation bench |
| quiescent | at most 30 uA | 27.9 uA | | 1.5 V EMF, no load | schematic, quiescent bench |
| clamp | at most 3.0 V | 2.76 V | 2.87 V (slow_cold) | 4 V EMF, no load | schematic, clamp bench (regulator before its undershoot path) |
| hv_stress | at most 3.3 V | 2.90 V | 3.11 V (slow_cold) | 4 V EMF field-on | schematic, clamp bench (as above) |
| pg_delay | at most 20 us | 2.9 us | 5.0 us (slow_cold) | 1.5 V EMF, 100 uA | schematic, startup bench |
| pg_early | at most 0.3 V | 0.036 V | 0.050 V (slow_cold) | 1.5 and 4 V EMF, 100 uA | schematic, startup bench |
| startup_ramp | at most 20 us | 16.9 us | 20.5 us (slow_cold), missed | 20 us field ramp to 1.5 V EMF | schematic, slowstart bench |
| startup_full_load | at most 20 us | 3.1 us | 5.5 us (slow_cold) | 1.5 V EMF, 200 uA | schematic, startup bench |
| startup_full_load_rail | at most 2 % | 0.50 % | 0.56 % (slow_cold) | end of the 20 us start-up | schematic, startup bench |
| pg_field_loss | at most 0.3 V | 0.0002 V | 1.00 V (slow_cold), missed | 0.7 and 1.2 us loss at 200 uA | schematic, fieldloss bench |
| pg_field_loss_return | at least 1.10 V | 1.18 V | 1.18 V (slow_cold) | as above | schematic, fieldloss bench |
| pg_field_loss_recovery | at most 2 % | 0.63 % | 3.01 % (fast_hot), missed | 5 us after the field returns | schematic, fieldloss bench |
| vout_peak | at most 1.32 V | 1.324 V, missed | 1.413 V (fast_hot), missed | 4 V EMF field-on, return and release | schematic, overshoot bench |
| load_step_undershoot | at least 1.00 V | 1.102 V | 1.060 V (slow_cold) | 10 ns steps to 200 uA | schematic, loadstep bench |
| bias_startup | at most 3 us | 2.39 us | 2.50 us (slow_cold) | VRECT ramp at field-on | schematic, bias bench (last whole run) |

The power-good rows are listed in signoff/pending with their figures. The
rising trip is met at every corner (1.151 to 1.167 V at 200 uA), but at
200 uA VOUT falls through the falling trip too fast once the regulator's
throttle cuts the pass device, so the hysteresis reads high, and at
slow_cold with no load the rising trip is read on a fast restart (design
review R18). The detector alone (detector bench, bench-driven rails) reads a
rising trip of 1.140 to 1.148 V and 31 to 35 mV of hysteresis over the three
corners.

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
    make test     # unit tests, netlists and layout, then signoff run on every configuration in signoff/

Both install the Python packages of requirements.txt into build/venv first.
`.ci/run` installs the system packages and calls `make test`. Schematics are
in cells/, benches in benches/, the model in model/, sign-off configuration
in signoff/ and design notes in doc/.
