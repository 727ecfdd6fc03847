# Guevolt

Guevolt is a 13.56 MHz inductive-power front end on IHP SG13G2. A reader
field induces an EMF of 1.5 to 4 V peak in a small coil, and Guevolt turns it
into a rectified rail (VRECT, clamped at 3.0 V), a regulated 1.2 V rail
(VOUT, up to 200 uA) and a power-good flag (PG). The rectifier is a
cross-coupled voltage doubler whose two rectifying devices have their
thresholds cancelled by pulsed gate drive, which keeps its efficiency high in
a weak field. The rectified rail uses `sg13_hv` devices, and `sg13_lv` devices
appear only in the power-good output stage on the 1.2 V rail.

```
          coil                +-------------- harvester --------------+
 EMF --200R--1.5uH--4.3R-- LA |--+-- rectifier: M1, M2, two IVC cells  |-- VRECT
                           LB |--+   pump capacitor CP, LB to VSS      |   200 pF
                              |      limiter: sense on VRECT, clamp LA |
                              +----------------------------------------+
                                           | VRECT
                +----------------------------- core ------------------+
         EN --->| bias: beta multiplier, undervoltage flag (VROK)      |
       VREF --->| regulator: 5T OTA, NMOS driver, hv PMOS mirror pass  |-- VOUT 1.2 V, 100 pF
                | powergood: rhigh dividers, comparator, lv output     |-- PG
                +-------------------------------------------------------+
```

## Results

Figures come from `signoff sim signoff/guevolt.toml BENCH --corner CORNER`
on the schematic (transistors with junction areas and estimated wire loads).
The rectifier is not drawn yet, so no figure below is extracted. Rows that are
not listed here are open, and signoff/pending says why.

| Row | Limit | Typical | Worst | Where | Source | Run |
|---|---|---|---|---|---|---|
| efficiency | at least 55 % | 78.5 % | 73.4 % (fast_hot) | 1.5 V EMF, 230 uA | schematic | rectifier bench, each corner |

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem,
Magic, netgen, KLayout and `signoff`, the sign-off command that judges every
row of the specification. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

    make run      # the whole front end from the coil at typical, with its figures
    make test     # unit tests, then signoff run on every configuration in signoff/

Both install the Python packages of requirements.txt into build/venv first.
`.ci/run` installs the system packages and calls `make test`. Schematics are
in cells/, benches in benches/, the model in model/, sign-off configuration
in signoff/ and design notes in doc/.
