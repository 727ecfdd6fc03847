Design failures
===============

Each entry says what was seen, why, and what changed. Figures are from
schematic runs of the rectifier bench unless another source is named.

Rectifier bench pulled the rail below VSS
-----------------------------------------

The first rectifier runs started with VRECT at -1.3 V and the IVC levels at
-0.76 V, and at slow_cold the rail had only reached 1.05 V after 8 us. The
bench's 230 uA load was an ideal current sink, so the DC operating point drew
it out of the discharged rail through the n-well junctions of the PMOS
devices. The load now sinks its full current only above 0.2 V. With that
change the rail reaches 1.8 V in about 5.5 us at slow_cold.

A slow_cold run with twice the level refill current (rhigh of 42 um instead
of 85 um) stalled at 1.51 V and 38.5 % with the old load. Repeated with the
corrected load, the same cell settles at 1.96 V and 76.6 %, so the stall came
from the bench and not from the cell.

Buffered non-overlap chains cost too much CPU time
--------------------------------------------------

The first IVC cells used a NOR pair followed by two and three inverters per
phase (54 transistors in the rectifier). A 12 us run took 4.5 minutes of CPU,
well over the 90 s that one bench may take at one corner, because every PSP
device is evaluated at every time point. The NOR (cell N) and NAND (cell P)
pairs now drive the switches directly and feed each other back, which keeps
break-before-make with one gate delay of dead time. The rectifier has 36
transistors and the bench takes about 80 s of CPU.

Faster gate drive lowered the efficiency
----------------------------------------

M1 and M2 leave their levels late, so some reverse current flows in the first
nanoseconds after LA crosses VSS or VRECT. Doubling the logic widths and the
sense inverters to cut the delay lowered the typical efficiency from 79.1 % to
between 77.1 % and 71.1 %, because the extra switching charge costs more than
the reverse current that it saves. The 1 um logic was kept.

Doubler stalls in diode mode under full load
--------------------------------------------

At slow_cold with 1.4 V EMF and 230 uA drawn from field-on, the rail stopped
at 0.83 V with 38 % efficiency, and at typical the same happened at 1.3 V EMF
and 300 uA. Below about 1.1 V on VDRV the IVC logic cannot toggle and the
switches cannot pass the levels, so M1 and M2 stay diodes, and a diode doubler
with that load never lifts the rail to where the cells wake up. At 1.5 V EMF
and 230 uA the doubler starts at every corner, but with under 0.1 V of EMF to
spare at slow_cold. A 1 MOhm rhigh from each level to its gate, meant to give
a static IVC while the logic sleeps, changed nothing (0.84 V), because SW11
still holds G1 low while the logic half-toggles. The load must wait for the
rail, so the regulator is to keep its pass device off until VRECT has passed a
start threshold well above 1.1 V.

Model fit runs stalled at slow_cold
-----------------------------------

The model bench missed its 5 % agreement at slow_cold by 15.7 %. Its fit
runs at 1.3 V EMF stalled in diode mode there (VRECT 0.73 V at 200 uA), so
the fitted line was pulled far from the doubler's working characteristic.
A hand run with the load applied at 5 us instead of 3 us, when the rail had
already reached 2.1 V, stalled the same way (0.82 V), so the doubler cannot
carry 200 uA at 1.3 V EMF at slow_cold at all. 1.3 V lies below the
specified field range. The fit now uses 1.6 and 1.8 V EMF at 100 to 300 uA,
inside the range, and the agreement is 1.02 % at typical, 1.30 % at
slow_cold and 0.43 % at fast_hot (model bench, schematic).

LA above 3.3 V at 4 V field-on
------------------------------

The first limiter had 0.07 pF from VRECT to the clamp gate. At typical the
rail overshot to 2.92 V and LA peaked at 3.38 V about 400 ns after field-on,
because the rail rose about 1.5 V within one carrier cycle and the gain
stage could not lift the clamp gate in time, so LA sat at VRECT plus M2's
drop at about 10 mA. The capacitor is now 0.8 pF, four times the clamp gate,
so the gate follows the rise. LA then peaks at 2.90 V at typical and 3.11 V
at slow_cold (harvester bench at 4 V EMF, schematic). 0.4 pF gave 3.06 V at
typical.

Limiter stack against the spread of rhigh
-----------------------------------------

One rhigh unit is 400 kOhm at slow_cold, 276 kOhm at typical and 181 kOhm at
fast_hot. A single PMOS diode under the sense resistor balanced its drift
over corners only with a trip near 2.2 to 2.35 V, too low for the clamp. We
let the stack current follow rhigh instead, with an hv PMOS diode at the
density where its drop stays near 1.08 V at every corner and a lower-density
hv NMOS diode below it. The trip for 1 mA with LA on VRECT is then 2.81 V at
slow_cold, 2.66 V at typical and 2.57 V at fast_hot (limiter bench), where a
bare stack moves about 0.9 V.

Regulator inner loop through the compensation capacitor
-------------------------------------------------------

With 2 pF from VFB into the OTA's mirror node and nothing else on the OTA
output, the loop bench read -52 degrees of phase margin at every load and
rail, with crossover at 2.7 to 10 MHz. The loop probe sees both feedback
paths, the divider and the capacitor into the mirror node, and the
capacitor path crosses over where only parasitic capacitance is left on the
OTA output, so the mirror and pass-gate poles add far more than 90 degrees
of lag. Matched 2.5 uA currents into both mirror branches, a lower tail,
8 pF on the OTA output, a smaller pass device and 20 kOhm of driver
degeneration brought the margin to 50.7 to 66.9 degrees at typical and 46.1
to 66.7 degrees at slow_cold (loop bench, schematic). The crossover fell to
100 to 400 kHz, which leaves the regulator's transients slow.

Regulator transients too slow after compensation
------------------------------------------------

With the loop of the entry above, the regulator bench at typical read a
1.96 V peak after a 200 uA to zero step, a dip to 0.09 V when 200 uA was
applied, and a start ramp of 0.077 V/us that began about 14 us after START.
The OTA's tail of 0.25 uA slews its 8 pF output at about 30 mV/us, and the
4 pF into the mirror node sets the start ramp. These were open when the
first cut was handed over.

Comparator tap lifted by the n-well on a VRECT ramp
---------------------------------------------------

In the first bias cell the VREF tap of a flag comparator rose 6 mV while
VRECT ramped, because the input pair's n-well sat on VRECT and its
capacitance to the gate pushed a current proportional to the ramp rate into
the megohm tap. The pair bodies now sit on the tail node in both the bias
cell and the detector, and the reference tap has a cap_cmim.

Flags glitched high at bias start-up
------------------------------------

VROK and START rose briefly at VRECT 0.9 V as the bias started. The tail
turn-on kicked both divider taps through the gate capacitance, the
undervoltage tap kicked further because of its higher impedance, and the
second stage read an unpowered first stage as "rail good". A compensated
capacitive divider lagged by 9 mV and was dropped. The start-up kick is now
weak, the comparator polarity makes no current read as "rail low", and a
power-on hold keeps the flags off for about 1.5 us. The bias bench at
typical then reads 0.13 V on VROK before the trip.

Hold capacitor stalled the bias start-up
----------------------------------------

A 1 pF hold on the start-up node kept the bias from starting until VRECT
reached 1.5 V, because the weak pull-up could not charge it. The hold now
has its own node, charged by a PMOS mirror and cleared by the start-up node.

Comparator lag on slow ramps
----------------------------

A comparator driven by a ramp decides late by about the square root of
2 C dV over gm and the ramp rate. On the bias bench this put the
undervoltage trip about 80 mV late at 0.06 V/us, and in the detector the
falling trip lagged so that the hysteresis read 43 mV. The detector's second
stage has less load, its first stage is clamped near the trip, and the VOUT
divider is slightly overcompensated, which gives 33 to 36 mV (detector
bench). The undervoltage flag still reads 0.98 V falling and 1.07 V rising on
the bias bench ramp at typical, against a 1.03 V DC trip.

PG chattered at its rising edge
-------------------------------

Crossover current in the output NAND and the lv inverter drew about 1 pC
from VOUT, which dipped 10 mV through the detector bench's 1 kOhm and
re-crossed the threshold. The NAND's pull-ups are now 0.5 um by 2 um and the
lv inverter is weaker.

Detector mismatch far over its budget
-------------------------------------

With the first detector, five mismatch samples at typical gave rising trips
of 1.181, 1.063 and 1.115 V, and in two samples PG never switched inside the
bench's 1.0 to 1.19 V triangle, roughly 50 mV sigma at VOUT against 6 mV.
The inputs sit at 0.15 V, so an input offset appears 7.5 times larger at
VOUT, and the 2 um² load mirror in weak inversion adds about as much offset
as the pair. Larger loads (12u/6u, 6u/3u, 4u/4u) each slowed the
comparator, so the hysteresis grew to 43 to 50 mV and PG stayed high below
1.10 V on the fall, and they were reverted.

Whole-chain runs too slow for CI
--------------------------------

With the first cuts of every block, the whole chain cost about 17 s of CPU
per microsecond of carrier at reltol 1e-4 (field-loss bench at typical, 9.2
us in 160 s), four times the rectifier alone, because every PSP device of
the core is evaluated at every step. The planned rows need about 1,200 us
of whole-chain carrier, which is far over the 30 minutes that CI aims at on
8 cores. At reltol 1e-3 the same run took 80 s with the same figures, and
the rectifier bench at typical read 78.50 % instead of 78.47 %, but a
6 us start-up run at reltol 1e-3 stopped with "timestep too small" at
5.4 us. At 3e-4 that run completed in 86 s against 120 s at 1e-4, with the
bias nodes within 1 mV, so every simulation now uses reltol 3e-4 with gear
integration. Halving the time step bound instead (tran step 1 ns) saved
only 10 % and moved the efficiency by 0.3 points.

Regulator speed and accuracy tied by the indirect compensation
--------------------------------------------------------------

Above gm_N/(CC + Cmirror) the current of the compensation capacitor is set
by the mirror diode, so the phase lead needs that frequency to sit about
eight times above the pair's crossover, and the mirror's current mismatch
is referred to the input through the pair's small gm. Raising the tail to
2 uA with 1 pF on the OTA output gave only 7 to 33 degrees of margin. The
first cut reached 50 degrees only with about twenty times more current in
the mirror than in the pair, and the loop bench with ten mismatch samples
at typical and 200 uA read VOUT from 1.134 to 1.221 V (26 to 28 mV sigma)
for both the first and the second cut.

For the second cut the loop was kept and helpers were added that are off in
regulation: a comparator that fires a few millivolts above regulation and
sinks about 240 uA from VOUT while pulling the OTA output down, a start boost
that pushes 3 uA into the OTA output while VOUT is low, a 1 uA gate floor
that doubles the no-load crossover, and a preset that releases the OTA
output near the driver threshold rather than from VSS. At typical the
regulator bench then reads a 1.279 V peak after a 200 uA to zero step and a
0.90 V/us start ramp peaking at 1.234 V, and the loop bench 47.6 to 78.5
degrees over the three corners.

Start overshoot with a 1 V/us ramp
----------------------------------

The start ramp leaves about 100 uA in the pass device, and with the loop
crossing over near 250 kHz, stopping it overshot by about 0.25 V. The first
version of the overshoot comparator pulled VOUT down about 100 mV a pulse.
It now sinks about 240 uA, pulls the OTA output down as well, and trips
lower.

Long rhigh bar stalled the operating point
------------------------------------------

With the throttle divider drawn as one 1400 um rhigh bar, the operating
point at slow_cold, VRECT 3.0 V and no load failed with a singular matrix at
the divider tap. Two 700 um bars solve.

Detector bench applied a step instead of a ramp
-----------------------------------------------

The fast-fall part of the detector bench wrote its ramp end as
``0.3u/fastrate``, which is 0.375 ps, so VOUT fell as a 0.3 V step smoothed
by 1 kOhm and 100 pF instead of at 0.8 V/us. The first detector's fall
delays of 126 to 159 ns came from that step. The end is now
``0.3/fastrate``, and the same first detector then reads 63 ns at typical
(a hand run of the deck).

Detector mismatch, second cut
-----------------------------

The detector's pair is now 160 um² a device and its load is a wide NMOS
degenerated by 50 kOhm of rhigh, which cuts the load's share of the offset
by about three. With a high-gain first stage the internal node railed at
0.19 V, the slow trips moved 20 to 40 mV and the fall took about 200 ns, so
a 2 MOhm feedback resistor holds the first-stage gain near 40 and a clamp
gated by VOUT holds the node near 0.5 V. A 1 um wide feedback resistor
carried 140 fF of substrate capacitance and slowed the fall to 238 ns, so it
is 0.5 um wide. A third tail unit raised the gm, but a fourth put the pair
into triode and doubled the spread. Ten mismatch samples at typical now give
rises of 1.131 to 1.176 V (14.3 mV sigma) and hysteresis of 29.0 to 31.6 mV
(detector bench, schematic).

The kit's rhigh mismatch model gives 5 % for 1 um² of resistor, so a
1 um by 67 um unit varies by about 0.6 %, and the divider ratios alone
give 4 to 5 mV sigma at VOUT. Units 2 um wide halve that, but their
substrate capacitance pushed the hysteresis to 56 mV, and they were
reverted.

Reference tap settled slowly after power-up
-------------------------------------------

At slow_cold the detector's VREF tap took about 15 us to settle after the
tail current stepped at power-up, so the falling trip read 13 mV high and
the hysteresis 15 mV. The VREF divider is now about 1.2 MOhm.

Undervoltage flag mismatch showed as a PG failure
-------------------------------------------------

In one mismatch sample the undervoltage flag tripped at VRECT 1.19 V,
because its comparator had 2 um by 1 um loads (about 48 mV sigma), and PG
then rose at VOUT 1.188 V. The flag's comparator devices are now larger and
carry four times the current.

Bias start-up branch stayed on at a high rail
---------------------------------------------

In the whole chain at typical, START and VROK stayed low for the whole
20 us start-up run although VRECT reached 2.46 V, so the regulator never
started. The start-up node sat at 0.68 V: its pull-up is a long PMOS with
its gate on VSS, whose current grows with the square of VRECT, and at 2.46 V
it beat the pull-down that the running loop turns on (10 um by 1 um at
0.58 V of gate). The node kept the power-on hold cleared, and the hold kept
both flags off. The bias bench ramps VRECT only to 2.0 V, so it did not show
this. The pull-down is now 80 um wide, and in the same run the start-up
node falls to 4 mV and both flags are high at 5 us. The bias bench still
starts within 2.5 us at slow_cold and 2.3 us at fast_hot.

Regulator mismatch, third cut
-----------------------------

The second cut read 26 to 28 mV sigma at VOUT over ten mismatch samples,
because its compensation capacitor entered the mirror diode and the loop
needed a mirror gm about twenty times the pair's, so the mirror's threshold
mismatch was referred to the input through that ratio. The capacitor now
enters the source of a cascode above the mirror, whose own mismatch adds no
offset, and the mirror and the helper sources run in strong inversion with
large area. The tail is 0.5 uA, and the pair is 10 um by 4 um. The loop
bench with ten samples at typical and 200 uA then reads VOUT from 1.1899 to
1.1988 V (2.55 mV sigma), and the phase margin stays between 53.6 and 79.1
degrees at every corner (loop bench with a 1 uA bench bias, schematic).

On the way, helper sources on the common IBIAS gate carried only 0.9 uA
because its diode has L of 2 um, and the margin fell to 24 degrees, so they
got their own diode. A cascode-bias diode of 2 um by 40 um left the mirror in
triode (VOUT 1.127 V) and is now 1 um wide. With the pair's drain on the
strong-inversion mirror's gate, the pair ran out of headroom at fast_hot,
so it drains into the cascode source. An 8 um by 40 um mirror put a gate
pole near 1.2 MHz (36.7 degrees at fast_hot), so it is 6 um by 30 um. A
larger overshoot comparator tripped more tightly but slowed the clamp into
a limit cycle (VOUT swinging 1.10 to 1.26 V at 3.0 V), and a middle size was
kept.

Operating point singular between rhigh bars
-------------------------------------------

Gmin stepping met a singular matrix at the nodes between rhigh bars, and
the operating point then either failed or fell back to a transient one that
had not settled, which read VOUT 11 to 13 mV off in two mismatch samples.
Every simulation now runs with a 1 TOhm shunt on every node (``rshunt``),
which takes 1 pA at 1 V. The power-good detector's hysteretic comparator
still has no operating point of its own, so the loop bench takes the
detector's bias unit in a PMOS diode instead of the detector.

Early-PG figure counted PG's release
------------------------------------

The first chain runs read pg_early_v of 1.10 V at typical with 4 V EMF and
at slow_cold with 1.5 V EMF, although PG asserted with VOUT at 1.27 V and
1.21 V. The figure took the highest PG while VOUT was under 1.10 V over the
whole run, so it also caught a later dip of VOUT through 1.10 V while PG was
still being released by the comparator, which is no assertion. The startup
and slowstart benches now close the window once VOUT has first passed
1.10 V.

Regulator short of current with the bias cell at slow_cold
----------------------------------------------------------

The regulator was designed with a 1 uA bench bias, but the bias cell's unit
is 0.49 uA at slow_cold and 1.74 uA at fast_hot (bias bench), because it is
a thermal voltage over rhigh. In the chain at slow_cold, with 200 uA of load,
the regulation run read VOUT 0.40 V (66.7 %) and the sequence run 83.6 %.

The most that the pass device could give is the product of three factors,
and each was short of its design value. With VFB held low and VOUT held at
1.2 V (regulator and bias cell alone, slow_cold, VRECT 1.7 V), the throttle
tail carried 0.23 uA instead of 0.5 uA, the 40:1 limit mirror gave 32:1
because MLIMIT sat at 0.19 V of drain voltage against 0.75 V on its diode,
and the pass mirror gave 26:1 instead of 30:1. The pass then gave 194 uA at
VRECT 1.7 V and 210 uA at 1.86 V, which is the load and the bleed. The
regulation bench made it worse, because it starts with VOUT held at 1.2 V,
which leaves the amplifier output undecided in the operating point. It
started at 0.36 V with the pass off, VOUT fell to nothing in 1 us, and the
starved regulator took the rest of the run to climb back at 0.1 V/us.

MLIMIT is now 100 um wide (100 times its diode), which costs no quiescent
current. In the same run the pass gives 271 uA at VRECT 1.7 V and 328 uA at
1.86 V at slow_cold, 364 and 439 uA at typical, and 461 and 573 uA at
fast_hot. At slow_cold the limit now comes from the driver's own headroom,
and MLIMIT sits in triode until the throttle closes. The chain benches that
start from 1.2 V with 200 uA (regulation, sequence, field loss) start the
amplifier output at 1.0 V, inside the range that the driver needs at 200 uA
over the corners (0.95 to 1.24 V). The regulation bench then reads 0.045 %
at slow_cold, 0.35 % at typical and 0.39 % at fast_hot (schematic).

Clamp gate not emptied after a clamp
------------------------------------

The overshoot clamp's gate (CLAMP_G) was emptied only by its diode, whose
current falls off exponentially. In a regulator run from a DC rail at 200 uA
it stayed at 0.35 to 0.48 V at typical and 0.53 to 0.85 V at slow_cold for
the whole 8 us after a start, so the clamp device and the driver pull-down
were never fully off. An NMOS on the inverted trip (CLAMP_N) now empties the
gate once the trip clears, and in the same runs CLAMP_G reads 0 V outside a
clamp at every corner. VOUT at the end of those runs moved by under 0.3 %,
and the slow approach of VOUT at typical (1.8 % low 2 us after the start,
0.5 % at 8 us) did not change, so it comes from elsewhere in the loop.

Loop bench without a true operating point
-----------------------------------------

With the bias cell in the loop bench, the operating point at 200 uA fell
back to ngspice's transient operating point at every corner, and at
slow_cold with no load that left VOUT 1.5 % high, because the default
transient of 10 us had not settled. Three things caused it. The load was an
ideal current sink, which pulls VOUT below VSS in Newton's first steps
whenever the pass is off, so it now fades out below 0.2 V as in the chain
benches. Only the start latch had nodesets, and Newton often landed with a
helper comparator in its other state. Every flag, latch and helper now has
a nodeset at its regulation level, and the analog nodes have nodesets near
their typical values. A nodeset of the bias cell's NMOS gate at its typical
value (0.58 V, against 0.65 V at slow_cold) kept the slow_cold point from
converging at all, so it has none. At slow_cold with 200 uA Newton, gmin and
source stepping still fail, so the bench sets the transient operating point
to run 60 us from the latch states. There it reads VOUT 1.19395 V at VRECT
1.7 V, against 1.19394 V from a gmin-stepped run of the same point. Every
other corner and load now converges by Newton. The loop bench then reads
0.09 to 0.48 % at 200 uA and 61.7 to 81.9 degrees of phase margin over the
three corners, both rails and both loads (schematic).

Regulator rings between clamp and boost after a load step
---------------------------------------------------------

With the driver limit raised, a step from 0 to 200 uA in 10 ns with VRECT
fed from 2.8 V through 1 kOhm (regulator and bias cell alone, slow_cold)
leaves VOUT swinging by 0.22 V peak to peak from 4 to 7 us after the step,
and still by 74 mV in the last of those microseconds.
Each overshoot fires the clamp, whose driver pull-down (MSINK, as large as
the clamp gate's diode) takes the amplifier output about 0.3 V below its
level, so VOUT falls to the boost trip and the boost takes the output back
up. The step itself takes VOUT down to 0.14 V at slow_cold, 0.63 V at
typical and 0.87 V at fast_hot, because the amplifier output slews at only a
few tenths of a volt per microsecond. That was so before the limit changed
(0.13 V at slow_cold and 0.60 V at typical with the 40 um limit), but the
swing from 4 to 7 us after the step was then 73 mV, and 10 mV in the last
microsecond.

An MSINK 2 um long (a quarter of the current) cut the swing to 28 mV, but a
field-on from 0 to 2.8 V in 0.3 us with no load (same circuit) then peaked at
1.43 V at typical against 1.28 V. At 1 um long it peaked at 1.33 V at
typical and 1.40 V at slow_cold. MSINK stays 0.5 um long, and the ringing is
open.

Dumped VOUT cut the start ramp's feedback
-----------------------------------------

A regulator run with VRECT fed from 2.8 V through 1 kOhm and cut for 1.5 us
at 200 uA (slow_cold) showed the start latch reset while VRECT was still at
1.9 V and falling at about 1.1 V/us, because VROK fell there. MHOLD then
emptied VOUT, and CC pulled its lower plate (CASCODE) to -0.37 V, which
turned the amplifier's mirror off. When the latch set again the start ramp
had no feedback through CC, the amplifier output went to its rail, and VOUT
overshot to 1.42 V. MCP now holds CASCODE at VSS while START is low, and the
same run peaks at 1.30 V. Why VROK falls at 1.9 V on a fast fall, far above
its 1.03 V trip, was not examined.

Quiescent bench lost its operating point
----------------------------------------

With the regulator of the entries above, the quiescent bench's operating
point at typical failed and fell back to ngspice's transient operating
point, which left VRECT at 0.10 V and the start latch reset. The run then
measured a restart and read 51.1 uA. With the earlier regulator the same
deck converged by gmin stepping. As in the other chain benches that start
with VOUT at 1.2 V, the amplifier output now starts at its no-load level
(0.75 V), and the bench reads 27.9 uA at typical and 50.3 uA at fast_hot
(schematic). The row is judged at typical only.

Slow_cold chain rows after the limit change
-------------------------------------------

With the regulator fed, the rail, start-up and dropout rows pass at
slow_cold, but three chain rows still miss there (chain benches at
slow_cold, schematic). The sequence run reads 12.8 %: VOUT is 1.155 V at
the end of the first phase, still settling from the run's start, and
1.047 V 5.3 us after the step to 200 uA in the strong field, where the
regulator rings as in the load-step entry above. The field-loss run reads
3.7 % (0.7 us loss) and 4.8 % (1.2 us loss) 5 us after the field returns,
and PG now falls only when VOUT has reached 0.968 V, so PG is still high
while VOUT is under 1.00 V. That row passed at slow_cold before only
because the starved regulator never brought VOUT up. At typical the same
bench reads PG falling at VOUT 1.028 V.

Sequence at typical after the limit change
------------------------------------------

The sequence run at typical reads 2.37 % against 1.67 % in the first whole
sign-off run, from VOUT at 1.172 V at the end of the strong-field phase
without load. A hand run of the same deck shows the cause. When the field
steps up to 4 V EMF, VOUT rises to 1.248 V and fires the overshoot clamp,
whose driver pull-down takes the amplifier output low, so VOUT falls to
1.120 V 1.1 us later and climbs back only at the pace of the amplifier's
0.5 uA tail (1.194 V 3.2 us after the dip). This is open.

Clamp runs stopped at reltol 3e-4
---------------------------------

In the first whole sign-off run at reltol 3e-4, the clamp bench stopped with
"timestep too small" at node emf at slow_cold (8.5 us) and at fast_hot
(2.2 us), while the typical run completed with VRECT at 2.76 V and LA at
2.90 V. The field source is a behavioural voltage on top of LB, and the
clamp pulls LA hard every cycle at 4 V EMF. The harvester bench, which ran
the same limiter at 4 V EMF at reltol 1e-4, completed at both corners. The
tolerance or the field source's form must change before the clamp rows can
be judged at those corners.

We ran the failing fast_hot clamp deck by hand with six sets of options.
Gear with maxord 2 and gear with gmin 1e-11 stopped at the same 2.24 us.
Trapezoidal integration at reltol 3e-4 completed in 106 s, and gear with
abstol 1e-10 and chgtol 1e-15 completed in 180 s. The two agree to 0.1 mV on
VRECT, LA and VOUT. Trapezoidal integration also completed the slow_cold
clamp run (VRECT 2.87 V, LA 3.11 V), the fast_hot overshoot run and the
60 us operation run, and gives the rectifier's efficiency at typical as
78.56 %, the same as gear. Every simulation now uses trapezoidal
integration. A larger time step bound is no way out, since a 4 ns bound
brought the same failure back on the rectifier bench.

Operation run: load steps and the PG edge count
-----------------------------------------------

The first complete operation run at typical (trapezoidal integration) counted
one missed check, the rail 2.4 % low after the field loss. That figure was a
measuring error: the average took the 50 cycles before the 5 us mark, which
hold the recovery itself. Over the ten cycles from the mark, VOUT reads
1.189 V. The run also showed that the bench counted PG's rising edges by
number (second rise, third rise), while PG fell and rose again at every fast
load step. A 100 to 200 uA step in 10 ns pulled VOUT from 1.195 V to
0.976 V, and a 0 to 200 uA step while the field fell from 4 V to 1.5 V EMF
pulled it to 0.57 V, with PG still at 1.0 V while VOUT was under 1.00 V.
The regulator's OTA output carries about 10 pF and slews at about 0.25 V/us,
so the pass device follows a load step only after about 0.6 us. The bench
now finds each edge after its own event, checks PG against VOUT over the
whole cycle, and takes each settled rail over ten cycles. The load step and
the fall of the field are 1 us apart, and the regulator got an undershoot
path (see the entry on load steps below).

Whole-chain power-good bench read no trips
------------------------------------------

The first whole-chain powergood bench gave no PG trip inside its windows in
most runs. Three faults of the bench added up, and none was in the
comparator. Its field estimate for the ``.ic`` start was too weak for the
chain as built, so VRECT fell from 1.44 V, the regulator's throttle cut the
pass and VOUT fell through both thresholds within the first microsecond,
before the falling window opened (typical and fast_hot). At slow_cold the
operating point failed, the transient fallback started the chain from
nothing and the servo wound the field up to 3.9 V. The servo was a pure
integrator, while near the thresholds at 200 uA the throttle pins VRECT and
VOUT integrates the field's surplus current, so VOUT swung between 0.90 and
1.23 V and crossed the thresholds at 10 to 18 mV per 100 ns. The 49.2 mV
hysteresis read at fast_hot came from that swing. VROK stayed high in every
one of these runs.

The bench now has a proportional-plus-integral servo, starts from VRECT of
1.9 V (200 uA) or 1.3 V (no load) and settles at VOUT 1.17 V for 3 us. The
target then falls at 2 mV per 100 ns and turns half a microsecond after PG
has fallen, so both crossings stay slow wherever mismatch puts the trips and
VRECT stays away from the undervoltage flag at no load. A run is 11 us. The
operating point failed at some slow_cold starts until LA, the coil nodes, the
IVC logic and the latch nodes of the flags and the output stage were given
initial values as well. With them the operating point converged without
fallback in every run reported here (three corners at both loads, and 30
samples at typical and 200 uA).

With this bench, signoff sim at 200 uA reads rises of 1.1445, 1.1419 and
1.1496 V and hysteresis of 31.0, 28.7 and 29.4 mV at typical, slow_cold and
fast_hot, and 1.1091 to 1.1624 V and 21.9 to 38.1 mV over 30 samples at
typical (schematic). With no load it reads 1.1442 and 1.1517 V and 33.3 and
34.3 mV at typical and fast_hot. Each run takes 117 to 155 s of CPU. The
mismatch spread of the rise (10.7 mV sigma) is well over the 6 mV that the
plan budgets, so sample 19 sits 9 mV above the lower limit.

PG chattered at its rising edge in the chain
--------------------------------------------

With the bench above, PG rose, fell and rose again within 0.7 us at typical
and slow_cold at 200 uA (slow_cold 1.128, 1.119 and 1.149 V on VOUT). While
the comparator output rose slowly, the NAND pulled the inverter input low
before the kill node had fallen, so the lv inverter drove PG against MK and
drew about 15 uA from VOUT for 100 ns. In the chain the pass is a current
source near the thresholds, so VOUT dipped by about 20 mV and the comparator
turned back, before the hysteresis switch had settled through the divider's
0.6 us time constant. The detector bench showed the same chatter at
slow_cold once VRECT was set 0.6 V above VOUT (hand run at 20 mV/us), because
its 1 kOhm source had hidden it with VRECT only 10 mV above VOUT. An hv PMOS
gated by the kill node now supplies the lv inverter, so PG can only be
pulled up once MK has let go. The same detector runs then read rises of
1.145 to 1.152 V and 28.6 to 31.8 mV of hysteresis over the three corners.

No-load rise read on a restart at slow_cold
-------------------------------------------

At slow_cold with no load the powergood bench reads a rise of 1.170 V and
65.6 mV of hysteresis (signoff sim, schematic), while typical and fast_hot
read 33.3 and 34.3 mV. The falling trip is normal (1.104 V, with VRECT at
1.099 V and VROK high). On the way back up the regulator passes almost no
current until VRECT reaches about 1.3 V, because the throttle takes the
driver's current limit away below that, so VOUT creeps at 0.1 to 0.3 V/us
while the servo lifts VRECT from 1.09 to 1.30 V and then jumps at 0.3 to
0.4 V/us as the limit opens. PG then rises late on a fast edge. A slower
servo (a third of the gain) made it worse, 80.0 mV (hand run of the bench),
because the field overshot further before VOUT answered. The no-load
hysteresis row stays open at slow_cold until the regulator conducts below
VRECT 1.3 V there.

Load steps slew-limited by the amplifier output
-----------------------------------------------

The regulator's pass current follows AMP_OUT, which carries CA and rises at
about 0.06 V/us from the OTA's 0.5 uA tail, and the start boost adds only
3 uA to it. On the loadstep bench (1.5 V EMF, steps in 10 ns) a 100 to
200 uA step took VOUT down to 0.984 V at typical, and a 0 to 200 uA step
down to 0.572 V.

We now let the low comparator pull the pass gate itself. MUS sinks from
GATE while LOW_TRIP is high, limited by MUL to 32 times the throttle current
(16 uA at typical, shared with the handover below), and START gates it so
that it never fights MGATE. GATE is a diode node of about 0.2 pF, so it
moves within about 20 ns. On its own this held VOUT at the comparator's
trip near 1.13 V for over 2 us, swinging by about 30 mV and taking PG down
with it, because the boost turns weak when the comparator sits at its trip.
MUH therefore copies the gate pull, and MUD and MUM mirror twice that into
AMP_OUT, so the driver takes the load over within about 1 us. 0.2 pF from
VFB into the comparator's mirror diode (CTRIP) makes it decide earlier on a
fast fall. With 0.1 pF the typical dips read 1.101 V and 1.076 V, and in
regulation LOW_TRIP stays under 0.11 V with either. The path draws no
current in regulation, and the no-load core current over the last
microsecond of the quiescent run moved from 27.61 to 27.70 uA (hand runs of
the quiescent deck).

| Corner | 100 to 200 uA, before | after | 0 to 200 uA, before | after |
|---|---|---|---|---|
| typical | 0.984 V | 1.109 V | 0.572 V | 1.088 V |
| slow_cold | 0.791 V | 1.111 V | 0.148 V | 1.055 V |
| fast_hot | 1.014 V | 1.085 V | 0.813 V | 1.075 V |

The figures are the lowest VOUT after each step on the loadstep bench
(schematic). The after column comes from signoff runs, the before column
from hand runs of the same deck with the previous regulator netlist. At
fast_hot the regulator has not settled by the first step in either case
(VOUT averages 1.144 V over the 0.3 us before it), because the overshoot
clamp fires twice while AMP_OUT slews to its level.

The remaining error after a step now closes only as fast as the linear
loop, since the comparator lets go about 50 mV under regulation. 2 us after
the 0 to 200 uA step VOUT reads 1.171 V at typical and 1.175 V at fast_hot,
where the unchanged regulator, after its deeper dip, had overshot back to
1.172 V and 1.192 V. The comparator's trip also lies close to PG's falling
trip of 1.11 V. PG stayed high through every step at typical, but fell
three times at fast_hot, each time with VOUT between 1.08 and 1.16 V (hand
runs of the first cut).

At slow_cold the driver limit (see the entry on the bias cell at
slow_cold) holds MD below what the load needs, so the fast path carries
the rest of the load. The regulation bench there now reads VOUT 1.153 V
(3.95 %) instead of 0.40 V, still outside the rail limit, and the handover
winds AMP_OUT up to about 1.4 V.
After the 200 uA to zero step the pass stays at its limit for about 0.4 us
and VOUT peaks at 1.612 V, against 1.535 V before the change, when VOUT had
collapsed to 0.79 V and the start boost had wound AMP_OUT up as well. Hand
runs with MLIMIT raised to 100 times the throttle current read a 1.489 V
peak with the undershoot path and 1.554 V without it, and dips of 1.111 V
and 1.047 V with it against 0.864 V and 0.129 V without it, so the peak
after a release at slow_cold stays open either way.

The path also acts at start, while VOUT is below the trip, so the start
ramp is no longer held near 1 V/us. The startup bench at typical gives PG
at 2.96 us with 100 uA and 3.23 us with 200 uA (4.8 and 5.4 us in the last
sign-off run), and VOUT peaks at 1.261 V and 1.295 V. At slow_cold it gives
5.23 us and 6.78 us (8.8 and 19.5 us before), with peaks up to 1.307 V,
and VOUT 2.003 % low at the end of the 200 uA run, just over the limit,
against 7.25 % before.

The same slow tail costs the field-loss recovery. The fieldloss bench at
typical now reads VOUT 1.436 % and 2.103 % low 5 us after the field returns
(0.7 and 1.2 us gaps), against 0.93 to 1.23 % before, so that row misses at
typical with this change. A hand run with hysteresis in the low comparator
(an NMOS gated by LOW_TRIP stealing 0.1 uA from its mirror diode, so that it
lets go about half way back to regulation) read 1.049 % for the 1.2 us gap
and 0.648 % on the regulation bench, but on the loadstep bench VOUT then
rose to 1.232 V at 200 uA by the end of the run, because the handover left
AMP_OUT too high and the linear loop could not take it back in time. It was
not kept, and the hysteresis is still to be sized.

The bench first held VOUT at 1.2 V by .ic, as the other whole-chain benches
do, and the operating point left AMP_OUT near 0.5 V with the pass off, so
VOUT fell to 0.67 V in the first microsecond. AMP_OUT is now set as well.
A start with VOUT and AMP_OUT only nodeset solved the closed loop at
typical, but at slow_cold the operating point failed and fell back to a
transient one with VRECT at 0.6 V.

PG dropped once after start-up
------------------------------

With the undershoot path in, the operation run at typical still counted one
missed check, PG falling 2.5 us after its first assertion with no change of
load or field. A hand run of the startup deck at typical (100 uA) showed why.
As the doubler's rail settled from 1.94 to 2.2 V, the slew-limited amplifier
swung VOUT between 1.24 and 1.115 V with a period of about 3 us. The low
comparator, which tripped about 50 mV under regulation, only acted at
1.116 V, which is under PG's falling trip. A 3:2 mirror in that comparator
(MLN2 halved) moves its trip to about 30 mV under regulation. The operation
run at typical then counted no missed check, PG came at 2.93 us, and the
lowest VOUT after a load step on the loadstep bench rose from 1.087 to
1.102 V (schematic runs of the operation, startup and loadstep benches at
typical).

Trapezoidal runs stopped at node emf
------------------------------------

The first clean-clone CI run with trapezoidal integration stopped with
"timestep too small" at node emf in two places that had completed before the
regulator's last changes: the clamp run at slow_cold (8.2 us) and one of the
model's fit runs (1.8 V EMF, 150 uA, typical). The overshoot bench had shown
the same at slow_cold and fast_hot and completed once abstol 1e-10 and chgtol
1e-15 were added to its deck. The clamp and rectifier decks now carry the
same two options. With them, every clamp, rectifier and model run completed
at the three corners (efficiency 78.56, 76.97 and 73.37 %, model agreement
0.99, 1.22 and 0.44 %, VRECT at 4 V EMF 2.77, 2.88 and 2.74 V, signoff sim
runs of those benches).

Limiter too slow for a field step
---------------------------------

With the harvester alone at slow_cold, settled at 1.5 V EMF with 25 uA
(VRECT 2.52 V), a step of the field to 4 V EMF within five cycles took
VRECT to 3.270 V and LA to 3.51 V (hand run of the harvester deck with the
step, schematic). The same step read 2.99 V at typical. The kick through CC
only gives about 0.8 of the rail's rise, 0.3 to 0.4 V here, and MP (2 um by
1 um) gave a few microamps at the overdrive that the step leaves it, so the
clamp gate took about 300 ns to reach 1 V.

Five sizings were tried on the same deck before one was kept.

| MP | RG | CC | Step, slow_cold | Other finding |
|---|---|---|---|---|
| 8u/0.5u | 550 kOhm | 0.8 pF | 2.922 V | |
| 20u/0.5u | 550 kOhm | 0.8 pF | 2.726 V | trip 2.08 V at fast_hot, 2.8 mA at VRECT 2.1 V |
| 20u/0.5u | 55 kOhm | 0.8 pF | 2.935 V | LA 3.50 V at 4 V field-on, the kick decays in 55 ns |
| 40u or 80u/0.5u | 28 or 14 kOhm | 0.8 pF | 2.93 to 2.97 V | relaxation cycles in the strong field |
| 20u/0.5u | 55 kOhm | 0.33 pF | 2.891 V | bursts of the clamp in the strong field |

MP is now 20 um by 0.5 um, RG 160 kOhm and CC 1.35 pF. The step then reads
2.908, 2.534 and 2.354 V at slow_cold, typical and fast_hot (hand runs of the
step deck), LA at 4 V field-on 3.13 V at slow_cold (harvester bench), and the
clamp settles without bursts. In the clamp bench at slow_cold the stepped
chip peaks at 2.855 V from a settled 2.519 V, LA at 3.078 V, and the largest
terminal pair is 3.137 V, LA to VSS at field-on (signoff sim, schematic). The
trip for 1 mA moved to 2.62, 2.40 and
2.22 V (limiter bench), and the limiter draws 3.5 uA at VRECT 2.1 V at
fast_hot, over the 2 uA that the plan budgets. The harvester efficiency at
fast_hot stays at 73.3 %, because VRECT sits at 1.94 V there. The clamp
bench now also steps a second chip from a settled weak field.

IVC cells stop at low VRECT at slow_cold
----------------------------------------

Started at VRECT 1.3 V with 1.0 V EMF and 30 uA, the rectifier at slow_cold
fell to 0.71 V within 12 us, and at 1.1 V EMF it held 1.50 V (hand runs of
the rectifier deck, schematic). A doubler whose cells keep running should
give about 1.5 V at 1.0 V EMF, so the cells stop somewhere between VRECT 1.3
and 1.5 V there, as design review R25 says. As a first attempt, a PMOS beside
SW12 (10 um by 0.4 um, gate on OFFD) and an NMOS beside SW22 (5 um by
0.45 um, gate on POFFG) made each level switch a transmission gate. VRECT
then fell to 0.78 V at 1.0 V EMF and held 1.50 V at 1.1 V EMF, no change, so
they were not kept. The waveform of that run shows why. Both NOR and NAND
pairs toggle down to VRECT 0.85 V, and G1 and G2 reach their levels, but LA
falls to -0.5 V on every cycle, so M1 conducts as a diode before its gate
rises. The delay of the sense and the pair at a low VRECT is the likely
cause, and it was not measured. The row that depends on it stays open.

Load release outran the amplifier
---------------------------------

A 200 uA to zero release in 10 ns lifts VOUT at 2 V/us, and the amplifier
output first moves about 60 ns later at slow_cold, then falls at under
1 V/us, while the pass gate follows it through the driver. On a scratch deck
with the regulator and the bias cell on a switched rail source (hand runs,
schematic) the release peaked at 1.495 V at slow_cold. As a fifth attempt
at the regulator's large signal, a capacitor from VOUT into a
diode-connected NMOS biased at 3 nA mirrored the edge's current into a PMOS
mirror that lifts the pass gate, into a sink on the amplifier output, or
both, and a matching capacitor into a PMOS diode pushed the amplifier output
up when VOUT fell.

| Paths | Release peak, slow_cold | typical |
|---|---|---|
| none | 1.495 V | 1.301 V |
| amplifier output only, 1 pF and ten times | 1.437 V | 1.295 V |
| amplifier output only, 2.4 pF and twenty times | 1.379 V | |
| pass gate only, forty times | 1.337 V | 1.297 V |
| pass gate and amplifier output, forty times | 1.297 V | 1.286 V |

With both paths the overshoot bench read 1.254 V at slow_cold and 1.278 V at
fast_hot, and with the pass-gate path alone at eighty times 1.262 and
1.282 V, against 1.411 and 1.413 V (signoff sim, schematic), and the loop
bench kept 55.9 to 74.0 degrees of margin. Neither was kept, for two reasons.
The paths into the amplifier output leave standing currents on that node
that only a matched current from the other side cancels. In the field-loss
bench MHOLD empties VOUT, the coupling capacitors drive their diode nodes
below VSS or above VRECT, and these recover at the bias current over tens of
microseconds, so VOUT stood 5.2 % low 5 us after a 1.2 us loss at fast_hot.
The pass-gate path alone brakes every rise of VOUT, the start ramp too,
since a 1 V/us ramp couples 2.4 uA into the diode. PG then came at 7.06 us
at typical instead of 2.9 us, VOUT crept to 2.1 % high by the end of the
200 uA start-up while the slow amplifier output unwound, and in the
slowstart bench at slow_cold PG did not come within the run (signoff sim,
with the extracted rectifier). A release path needs an amplifier output that
follows it, which is the repair of the first three attempts.

Pump capacitor over the MIM area limit
--------------------------------------

The first rectifier GDS drew the pump capacitor as the schematic's four
129.1 um squares. Magic's generator stops at 30 um unless its limits are
cleared, and with them cleared it drew the squares, but the kit's KLayout
deck refused all four (MIM.g, at most 5625 um2 for one MIM device). Each
square is now four MIMs of 64.55 um, sixteen in all on one Metal5 plane with
the same total area (66,667 um2), and the schematic has the same sixteen
instances. CS1 (50 um) and CS2 (70 um) are under the limit and stay single.

Generator traps in the first rectifier DRC
------------------------------------------

The first DRC of the drawn rectifier (signoff run on the rectifier
configuration, drc only) counted 90 M1.d, 28 V2.c1, 16 M1.b and 8 M2.b
errors besides the MIM.g ones above. Each came from a generator detail:

- With `viagate 0` the gate heads of M1 and M2 are bare Metal1 pads of
  0.36 by 0.16 um, under the Metal1 minimum area. The bottom heads are now
  joined by a Metal1 bar, as the top ones already were.
- The Metal2 strips of an hv PMOS with 0.4 um gates stop 0.135 um inside the
  finger, against 0.03 um for the NMOS, so the cuts placed for the NMOS
  broke the Via2 end cap. Every cut is now placed for the shorter strip.
- `viagr 80` widens the ring's Metal1 under its via row but stops short of
  the corners, which leaves a 0.12 um notch. The widening is now drawn on
  to the corners.
- The 0.5 um fingers (MSP1, MSN3) have Metal2 strips under the minimum area,
  and lengthening them brought them 0.2 um from the wide gate pads of their
  long gates. The drain strip is now widened outwards and the source strip
  joined to the ring's bar, which carries the same net.

After these the layout was DRC clean and matched the schematic at the first
LVS.

Extracted rectifier stalled at slow_cold
----------------------------------------

First attempt. The first layout that passed DRC and LVS gave an extracted
efficiency of 74.55 % at typical and 67.81 % at fast_hot, and stalled in
diode mode at slow_cold with VRECT at 1.05 V and 41.28 % (signoff run on the
rectifier configuration). The schematic without its wire-load estimates gave
79.14 % at typical and 78.04 % at slow_cold (signoff sim --schematic). Hand
runs of the slow_cold deck on edited extracted netlists placed the cause.
Without the coupling from LA to VRECT and VSS (180 fF, mostly the
interleaved source and drain strips of M1 and M2) it still stalled at
41.26 %, and without any wiring capacitance it reached 81.40 %. The logic
nets carried 27 to 32 fF each, against the 3 to 5 fF that the schematic had
assumed, because every net that joins a gate to a drain crossed the whole
row to a link at its right end. At low VDRV the 1 um logic could not move
that in a carrier half-cycle, so the IVC cells never woke up.

Second attempt. The links between the two channels now sit in the gaps of
the row nearest their pins, the switches sit next to their gate exits and
the sense inverters next to the LA exit. The logic nets came down to 7 to
25 fF. The whole rectifier configuration then passed (signoff run), with an
extracted efficiency of 77.32 % at typical, 78.02 % at slow_cold and
71.76 % at fast_hot, against 78.56, 76.97 and 73.37 % for the schematic
with its wire-load estimates.

Rail error read as the largest deviation
----------------------------------------

The regulation and sequence benches took the mean of VOUT over each settled
window, which hid ripple and the slow cycling between the regulator's
helpers (design review R23). Both now take the largest deviation from
1.2 V over each window of 50 carrier cycles. The regulation bench reads
0.39 % at typical, 1.25 % at slow_cold and 0.35 % at fast_hot (6 to 9 mV of
ripple), so the rail row stays met. The sequence bench reads 3.88 % at
typical, 3.93 % at slow_cold and 5.82 % at fast_hot, against 1.12, 2.74 and
1.82 % as a mean. At typical in the strong field without load, VOUT moves
between 1.154 and 1.197 V over the window while the overshoot clamp and the
undershoot path take turns, and at fast_hot it moves between 1.130 and
1.251 V before the first load step. The sequence bench also prints its
highest VOUT and the lowest PG from the first load step on, which are now
rows of their own: 1.300 V and 1.301 V with PG held at typical and
fast_hot, but 1.487 V and PG down to 0 V at slow_cold (signoff sim runs of
both benches, schematic). With ten mismatch samples at typical the
regulation bench reads up to 4.55 %: three samples (1, 5 and 7) cycle by 81
to 94 mV peak to peak around a mean within 0.4 % of 1.2 V, which the mean
had hidden (signoff sim, schematic). This is the limit cycle that design
review R22 expected from helper trips a few sigma from regulation, so the
rail_mismatch row is open until the helpers are repaired. The loop bench now prints AMP_OUT and GATE at its
operating point and the highest loop gain from twice the crossover up,
which is -4.6 dB at most over the three corners.

Regulator large signal, first attempt: throttle hold
----------------------------------------------------

The first attempt tied the throttle pair's low-rail branch (MT2) to a diode
and mirrored it, 20 times larger, into a sink from AMP_OUT to the preset
diode, so that the amplifier output could not wind up while the throttle
held the pass off. The overshoot bench then read 1.3236 V at typical and
1.4100 V at slow_cold, against 1.324 and 1.411 V before (signoff sim,
schematic), so it changed nothing and was reverted.

Hand runs of the same two decks with more nodes saved showed why. The
throttle never cuts the pass in a 1.5 us gap. The pair's tail node must sit
at VREF plus the pair's source-gate drop plus the drop of MB4, so the pair
loses its current near the VRECT of 1.3 V where it should split it, and MT2
carried nothing even at VRECT 1.08 V. LIMIT then falls only through the
subthreshold current of MLD, from 0.72 to 0.61 V over the gap at typical,
because MLIMIT puts about 0.5 pF on it by its area. At typical
the peak comes from the undershoot path instead. VOUT follows VRECT down to
0.70 V in dropout, LOW_TRIP pulls GATE to 0.18 V and the handover drives
AMP_OUT from 1.1 to 1.5 V. When the field returns VOUT rises at about
2.6 V/us, the clamp and the undershoot path alternate, and VOUT reaches
1.322 V about 0.7 us after the return. At slow_cold START falls between
11.6 and 11.7 us with VRECT still at 2.2 V and falling at about 1 V/us, MHOLD empties VOUT, and
the 1.41 V peak is the restart once the field is back, with AMP_OUT driven
to 1.66 V.

Regulator large signal, second attempt: class-AB amplifier output
-----------------------------------------------------------------

A second cascode device beside MC1 (2 by 1 um, same gate and source) fed a
PMOS mirror into AMP_OUT at 1:1, so that the compensation current that
leaves the cascode node on a falling VOUT would also push the amplifier
output up, with its quiescent current returned exactly through MN2. The
runs used a scratch deck with the regulator and the bias cell on a switched
rail source (tests/cases/regulator_steps.sp, hand runs, schematic). With
the undershoot path, boost and clamp taken out to see the amplifier alone,
a 0 to 200 uA step in 10 ns at slow_cold moved AMP_OUT by 0.11 V in the
following 0.4 us with the push and by 0.04 V without it, about 0.27 against
0.1 V/us, and VOUT still fell to 0.19 V (0.06 V without). MC1 is ten times
wider and draws most of that current out of the 0.9 pF MIRROR gate instead,
so the push would need more standing current than the budget has. With the
helpers back in, the load-step dips and the release peaks moved by under
6 mV. An NMOS from AMP_OUT to VSS with its gate on the cascode node, meant as the matching pull-down,
conducted in regulation at typical, where that node sits at 0.53 V (0.39 V
at slow_cold), and moved VOUT to 1.148 V. Neither was kept.

Regulator large signal, third attempt: helper trips from divider taps
----------------------------------------------------------------------

The third attempt moved both helper trips to taps of the VOUT divider at
+4 % and -3.5 % (185.5, 14.5, 15.4 and 184.6 um segments in place of the two
middle units), with 10 by 4 um pairs, 4 by 5 um loads, 1:1 mirrors and 1 uA
tails (design review R22). The boost was removed, and the clamp also pulled
GATE to VRECT and the amplifier output to the preset diode rather than to
VSS. On the scratch deck the release from 200 uA to none peaked at 1.593 V
at typical and 1.532 V at slow_cold, against 1.301 and 1.495 V with the
present regulator. The high comparator decided 70 ns after VOUT passed
1.248 V, with VOUT already at 1.375 V, and AMP_OUT had moved by 5 mV 100 ns
after the release. Pulling GATE to VRECT from the present clamp alone cut
the slow_cold release peak to 1.368 V, but raised the typical one to 1.345 V
and left VOUT at 1.14 to 1.16 V at full load in the strong field, because
the pass then stops without AMP_OUT following it. None of this was kept.

A fourth try followed the plan's example of a tail that follows the driver
current: a PMOS copy of the pass diode MPD fed the amplifier's tail. At a
quarter of MPD (1 by 2 um) the margin stayed at 57.2 to 71.6 degrees and the
crossover at 200 uA rose by 30 to 70 % (hand runs of the loop deck with
ideal storage), too little to change a step. At the size of MPD the margin
fell to 47.5 degrees at fast_hot and one case crossed 0 dB more than once,
and on the scratch deck at slow_cold the release peak fell only from 1.495
to 1.439 V, while VOUT rose to 2.73 V after the field gap. It was not kept.

The attempts agree on the cause. A 200 uA step in 10 ns on 100 pF
moves VOUT at 2 V/us, and the loop crosses over at 170 to 780 kHz, so it
cannot take a step by itself. At a release the amplifier output does not
move for about 60 ns at slow_cold, while MX1's current (about 1.25 uA
there) charges the gates of MN1 and MN2 (about 0.9 pF by their area), and
then falls at about 0.7 V/us. By its sizes the clamp sinks only about
120 uA there against 200 uA of pass current. A helper at +4 % acts only after the peak limit unless it
decides within about 30 ns. The repair needs the amplifier output itself
to move by several volts per microsecond in both directions with no
standing current beyond the budget, and a throttle pair that keeps its
current down to a VRECT of about 1.1 V. The rows vout_peak, function and
pg_field_loss_recovery stay open with the figures of the present regulator.

Detector hysteresis read from its delay
---------------------------------------

The first detector's divider gave 19.8 mV of hysteresis, and the 33 mV that
the detector bench read came from its lag on a 30 mV/us ramp. The bench now
crosses both trips at 20 mV/us and again at 2 mV/us and reads the static
trips on the slow ramp. With the first detector it read 22.1 and 23.3 mV of
static hysteresis at typical and slow_cold, trips that moved by 4.0 and
4.3 mV between the two rates, and a fall delay of 101 and 143 ns on a
0.8 V/us fall (hand runs of the new detector bench, schematic). The fall
delay is now taken from VOUT passing the static falling trip, and the bench
steps its source so that VOUT itself falls at the full rate.

An AC hand run at slow_cold put the first-stage output at 1.54 MOhm and
92 fF, a 142 ns pole, and the NAND's 1 um by 1 um hv PMOS needs the decision
node below about 0.2 V there before PG can fall. First attempt at the fall
delay: the feedback resistor is 1 MOhm, an hv NMOS cascode on VRECT sits
between the decision device and its node, and the NAND's PMOS is 4 um by
0.45 um. The hysteresis unit is 0.203 of a divider unit and the reference
tap 0.1426 V, for trips at 1.113 and 1.144 V. signoff sim of the detector
bench then reads 30.4, 30.7 and 31.8 mV of static hysteresis, rises of
1.144, 1.133 and 1.152 V, rate errors of 2.5, 1.2 and 2.9 mV and fall delays
of 61, 84 and 44 ns at typical, slow_cold and fast_hot (schematic). The fall
delay still misses 50 ns at typical and slow_cold, where the first-stage
output must still climb about 60 mV at 0.8 V/us after the static trip before
the decision device empties its node.

Variants that were run and dropped (hand runs, typical and slow_cold): a
second stage matched to the load mirror (a sixth of MN2 with 300 kOhm and a
quarter-unit pull-up) with a 330 kOhm feedback resistor gave 248 and 380 ns,
because the degenerated device empties its node too slowly; a larger
decision device (12 and 30 um) gave 116 to 215 ns from its gate and Miller
load; halving the input pair or the load mirror, and a 680 kOhm feedback
resistor, each left slow_cold with PG high below 1.10 V on the slow ramp.

Detector fall delay, second attempt
-----------------------------------

An operating-point hand run at slow_cold, with VOUT held at 1.105 V,
showed why the first stage is slow there. The tail carries only 1.09 uA
(0.36 uA a unit), so each input device runs at 0.55 uA with 12.9 uS, while
the first-stage output carries about 85 fF, of which 38 fF is the drain
junction of MP2 and 18 fF the drain of MN2. In the 0.8 V/us fall that node
climbed at only 0.78 V/us, and it still had to climb about 60 mV when VOUT
passed the static trip.

Sizing alone did little (short hand runs of the fall at slow_cold,
schematic). With the present detector PG fell with VOUT at 1.036 V. An
input pair of 20 um by 8 um made it 0.996 V, from the lower gm. A load
mirror of 20 um by 2 um gave 1.060 V and one of 20 um by 1 um 1.067 V. A
mirror of 10 um by 4 um gave 1.099 V, but the full bench then read trips
of 1.157 and 1.189 V at slow_cold, and at fast_hot the decision device
never let go, so PG never rose.

Second attempt: a 10 um by 10 um MIM capacitor (CZ, about 150 fF) from
VOUT to the gate of the load mirror. When VOUT falls it pulls current out
of the mirror's diode, MN2 sinks less and the first-stage output rises
ahead of the divided signal, so the lead cancels most of the stage's lag.
On the 2 and 20 mV/us ramps it carries under 3 nA, so the static trips do
not move, and the hysteresis still comes from the divider. A 7 um by 7 um
capacitor gave 1.068 V in the same short run, and 10 um by 10 um 1.091 V,
with the static falling trip at 1.102 V.

signoff sim of the detector bench (schematic) with CZ:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise (V)
     - Hysteresis (mV)
     - Rate error (mV)
     - Fall delay (ns)
   * - typical
     - 1.1438
     - 30.1
     - 1.28
     - 12.0
   * - slow_cold
     - 1.1325
     - 30.3
     - 0.57
     - 14.5
   * - fast_hot
     - 1.1527
     - 31.8
     - 1.82
     - 6.6

The fall delay stays positive at every corner, so the lead does not
overtake the lag and PG does not fall above the static trip on the fast
fall. signoff sim of the fieldloss bench at slow_cold (extracted
rectifier) now has PG fall with VOUT at 1.0185 V in both the 0.7 and the
1.2 us loss (0.904 V before), reads 0.0009 V of PG under 1.00 V at most,
and PG returns with VOUT at 1.117 and 1.124 V. At typical PG falls with
VOUT at 1.060 V and returns at 1.121 and 1.151 V, and at fast_hot it falls
at 1.112 V and returns at 1.164 and 1.259 V (signoff sim of the same
bench, extracted rectifier). The lead also acts on a
rising VOUT, where it only brings PG's rise forward, and on the carrier
ripple of VOUT in the whole chain, whose effect on the trips was not
read on its own in these runs.

The lead shows in the powergood bench at 200 uA (hand runs of its nominal
deck, extracted rectifier, no mismatch samples). At slow_cold it reads a
rise of 1.108 V, a fall of 1.086 V and 21.9 mV of hysteresis, with VOUT
10.6 mV off its servo target; the same deck without CZ reads 1.162 V,
1.073 V and 88.9 mV, 64.6 mV off target. At fast_hot it reads 1.165 V,
1.126 V and 39.0 mV (1.7 mV off target) against 1.162 V, 1.129 V and
33.0 mV without CZ. Where VOUT moves fast at a crossing, PG now follows
it earlier, so the slow_cold rise keeps only 8 mV of margin to 1.10 V, and
at fast_hot the whole-chain hysteresis grows by 6 mV, likely from the
carrier ripple that CZ passes to the mirror. A smaller CZ (7 um by 7 um)
trades that back for about 44 ns of fall delay at slow_cold and was not
run through the whole chain.

Power-good bench lost VOUT at 200 uA
------------------------------------

With the detector above, the powergood bench as it stood read 74.7 mV of
hysteresis at typical and 200 uA (hand run of the bench). Its field servo
swung VOUT from 1.18 to 0.96 V and back twice, as in design review R26. The
waveform shows why. Above VRECT of about 1.35 V the regulator holds VOUT near
1.15 V whatever the field does, and once the throttle pins VRECT the pass
current follows the field at about 1.3 mA/V, so VOUT fell at 0.26 V/us for a
field only 0.03 V short. A field servo alone sees a dead zone and then an
integrator with a gain of about 13 V/us per volt behind the rectifier's own
lag.

First attempt: the load is trimmed by up to 40 uA at 2 mS of the VOUT error
and the field integrates the same error, from a start near dropout (VRECT
1.45 V, field 1.26 V). The trim saturated while the regulator still held
VOUT, and the run read 47.0 mV with VOUT 7.6 mV off its target at the
crossings. Second attempt: 10 mS, 50 uA and a faster field integral. At
typical the run reads a fall of 1.1132 V and a rise of 1.1471 V (33.9 mV,
against 30.4 mV on the detector bench), with VOUT within 3.1 mV of its
target and the trim at 31 and 11 uA at the two crossings (hand run of the
bench, schematic). A new row holds the tracking error under 5 mV at both
loads, so that a run which lost its target fails instead of reporting a
trip.

Late reference let PG through at start-up
-----------------------------------------

With VREF held at 0 V until 8 us (startup bench, 1.5 V EMF, 100 uA), the
undervoltage and start comparators compare against a tap of 0 V, so VROK
and START came up as if the rail were good and PG could rise with VOUT at
0.62 V (design review R32). The bias cell now clears its hold capacitor
while VREF is low, sensed by a wide hv NMOS against a 23 nA pull-up (it
should let go between about 0.3 V at fast_hot and 0.55 V at slow_cold, from
the device table and not from a run), so VROK, START and PG wait for the
reference. The hold is
15 um by 15 um, about 5 us at typical, because at fast_hot the bias units
are 3.6 times larger and the detector's reference tap settles in about
0.8 us.

The first run of this showed PG following VOUT up to 0.74 V for 75 ns.
The new decision cascode had its gate on VOUT, so while VOUT was still at
0 V the decision device could not pull its node down, the node read good
and the output stage let PG follow VOUT. The cascode gate is now on VRECT.
With that, the startup bench with the late reference reads 0.036 V and
0.052 V of early PG at typical and slow_cold (hand runs of the bench with
tref of 8 us, schematic).

The same runs show VOUT overshooting to 1.33 V at typical and 1.57 V at
slow_cold when START sets with VRECT already at 2.5 V, so VOUT rises at
about 2.3 V/us instead of the regulator's 1 V/us start ramp. That is in the
regulator's start path and is listed as open.

Operation run: PG lost again after start-up
-------------------------------------------

The operation bench was shortened to 51 us (the load step at 11 us instead
of 20 us, every later event moved by the same 9 us) so that it ends well
inside the 30 minutes that one run may take. Its run at typical took 24.5
minutes of CPU (signoff sim, extracted rectifier) and counted one missed
check: PG came at 5.21 us with VOUT at 1.257 V and then fell to 0 V before
the load step, with no change of load or field. This is the ringing that
the entry "PG dropped once after start-up" describes, back since the
regulator's large-signal attempts changed the amplifier, and the earlier
window (to 20 us) contained the same interval. Every other check of the
cycle passed: the average of VOUT within 0.9 % of 1.2 V in all five windows, VRECT at most 2.68 V,
LA at most 2.87 V, VOUT at most 1.314 V, PG's return after the field loss
at 1.230 V and after enable at 1.262 V. A hand run of the startup deck at typical (1.5 V EMF, 100 uA, extracted
rectifier, 12 us) shows the sequence. VOUT overshoots to 1.258 V as PG
rises at 5.21 us, and the amplifier output is still falling from 1.18 V
when VOUT swings 1.175, 1.233 and then 1.144 V, the last drop of 90 mV
taking 50 ns. That edge is far faster than the amplifier output moves, so it
comes from one of the helpers (not probed in this run), and PG falls on
it although VOUT stays above 1.131 V, over the detector's static falling
trip. PG returns at 6.9 us once the amplifier output has settled at
0.89 V. The fix belongs to the regulator's amplifier and its helpers
(design review R21 and R22) and is listed as open.

Power-good bench lost its target at slow_cold and with no load
--------------------------------------------------------------

With the trim and field servo above, the powergood bench still lost VOUT in
the CI run of the whole chain. At slow_cold and 200 uA the 50 uA trim
saturated at both crossings and VOUT was 64.6 mV off its target (88.9 mV of
hysteresis). With no load VOUT was 49 mV (slow_cold) and 21 mV (fast_hot)
off, and at typical the falling trip was not crossed within the run. In 8 of
30 typical samples at 200 uA no falling trip was read, and in sample 6 PG was
already low at the end of the 3 us settling.

A hand run that held VOUT at 1.15 V with a wide trim (typical and slow_cold,
200 uA, schematic blocks with the extracted rectifier) showed why. The
starting field of 1.26 V left the pass 50 uA (typical) and 120 uA (slow_cold)
short of the load, and the field integral of the old bench needed about
2.6 us to correct that, so the trim saturated. VOUT is below the regulator's
setpoint there, so its amplifier is saturated and the pass is at full drive.
Nothing in the chain sets VOUT. It follows the charge on the output
capacitor, and the field only sets the pass current, through VRECT's 200 pF
and the amplifier output, which kept moving for microseconds. With no load
VRECT falls to within a few mV of VOUT, below the throttle's working range.

First attempt: the trim was widened to 150 uA (30 uA with no load, where a
positive trim feeds VOUT) and the field was made proportional plus integral
on the filtered trim (500 V/A, 1e9 V/As), starting from VRECT 1.34 V, field
1.33 V and the amplifier output near its saturated level, with 0.8 us of
settling. The target turned as soon as PG fell. VOUT stayed within 2.8 mV of
its target, but the rise was read only 5.5 mV (typical) and 11.2 mV
(slow_cold) above the fall at 200 uA (hand runs). The detector's hysteresis
settles through its divider in about 0.6 us, so the turn is again made
0.5 us after PG falls.

Second attempt: field gains of 1500 V/A and 3e9 V/As and a 1 ns step limit.
At typical and 200 uA the run read a fall of 1.1220 V and a rise of 1.1510 V
(29.0 mV) with VOUT within 0.8 mV of its target and the trim at -5.0 and
-8.1 uA. With no load it read 1.1116 and 1.1446 V (33.0 mV) within 0.5 mV,
but the trim fed VOUT with 4.3 and 5.1 uA at the crossings, because a volt of
field moves the rectifier current far less there (hand runs).

Third attempt: the no-load field gains were raised to 5000 V/A and
1.5e10 V/As and the integral at 200 uA to 6e9 V/As. At slow_cold and 200 uA
the run read 1.1151 and 1.1409 V (25.8 mV) within 1.1 mV and trims of -10
and +11 uA, through steps of 40 uA in the pass current when the regulator's
helpers acted. With no load, the start from VRECT 1.3 V pushed VOUT to
1.20 V, the trim saturated and wound the field down to 0.67 V, and the fall
was read with VRECT 12 mV under VOUT and the trim feeding 4 uA (hand runs).

Fourth attempt: the no-load run starts from VRECT 1.18 V and a field of
1.05 V. At slow_cold with no load it read 1.0997 and 1.1319 V (32.2 mV) with
VOUT within 0.03 mV and the trim at 0.9 and -0.3 uA. At fast_hot and 200 uA
it read 1.1262 and 1.1646 V (38.3 mV) within 0.9 mV (hand runs with a 30 mS
trim). The stiffer trim took about 25 uA of carrier ripple, and with it
signoff sim at typical stopped with a timestep error on PG at 7.6 us (the
cause was not traced), so the trim is back at 10 mS and the trim printed at the crossings is its mean over about a
carrier period.

The run is now 8.5 us, against 11 us, with a 1 ns step limit. That covers a
falling trip down to about 1.09 V and 40 mV of hysteresis at 20 mV/us from
the 1.17 V start. A shorter run would need a faster ramp between the trips,
which mismatch moves by tens of mV.

With the bench as it stands, signoff sim at typical reads a fall of 1.1205 V
and a rise of 1.1517 V (31.2 mV) at 200 uA with VOUT within 1.39 mV of its
target and mean trims of -6.3 and 1.6 uA, and 1.1117 and 1.1446 V (32.9 mV)
with no load within 0.27 mV and trims of 0.2 and 0.8 uA (schematic blocks,
extracted rectifier). One run took 273 s of CPU at 200 uA and 241 s with no
load, against 319 s for each before (signoff sim at typical on the same
machine).

At slow_cold and 200 uA signoff sim reads 1.1158 and 1.1419 V (26.1 mV)
with VOUT within 1.55 mV of its target and mean trims of -7.8 and -2.4 uA.
That run was stopped during its slow_cold mismatch samples, which were not
read, and its no-load case was run by hand instead.

Hand runs of the same deck read 1.0997 and 1.1319 V (32.2 mV) at slow_cold
with no load, VOUT within 0.12 mV and trims of 0.5 and -1.6 uA, and 1.1240
and 1.1615 V (37.5 mV) at fast_hot and 200 uA within 2.74 mV and trims of
2.3 and 3.4 uA (239 s of CPU). Fast_hot with no load and the mismatch
samples were not run with this deck.

Start hold too long for a slow field
------------------------------------

The slowstart bench ramps the field to 1.5 V EMF over 20 us at 100 uA. At
slow_cold the bias loop only starts at about 17.2 us, with VRECT near 1.4 V,
and VRECT passes the 1.65 V start trip at 17.5 us. With the 15 um square hold
the hold node then climbed at about 0.11 V/us, VROK had not risen by 21 us
and PG never came (signoff sim of the slowstart bench, schematic, and a hand
run of the same deck for the waveform). VOUT takes about 1.8 us from START
to PG at slow_cold, so START must set by about 18.2 us.

The hold has two jobs with opposite needs. After the loop starts with the
reference already there, the taps are only kicked upwards by VRECT's rise,
which is the safe direction, so a short hold is enough. After a late
reference the detector's reference tap must settle first. The attempts
below split the hold. CH was cleared while the loop was off and made short.
A second node, ref_wait, was charged by a follower from ref_low only while
VREF was missing, and run down by a 47 nA sink on a 10 um square MIM, so it
held the flags for about 3 us after a late reference and cost nothing when
VREF was there from the start. A 5 um square MIM from VRECT to ref_low
lifted ref_low with VRECT before the loop ran, so that the short hold could
not run out before ref_low had risen.

First attempt: CH 5 um square and MRP doubled to 94 nA to win that race. The
slowstart bench at slow_cold still read no PG within 21 us. The waveform
showed ref_low kicked to 0.92 V as the loop started, because the larger
MRP beat MRD at ss -40 C with VREF at 0.6 V, and it held the hold cleared
until 18.3 us; the hold then needed 1.2 us more to reach MUH's threshold
of about 0.9 V. Second attempt: MRP back to 23 nA and CH 3 um square. The
slowstart bench read 19.98 us at slow_cold, 17 ns inside the limit, 17.13 us
at typical and 16.72 us at fast_hot (signoff sim, schematic). With the late
reference (startup bench, tref of 8 us) early PG read 0.052 V at slow_cold,
0.036 V at typical and 0.008 V at fast_hot, and at 4 V EMF at fast_hot
0.012 V with and without the late reference (signoff sim, schematic).

That second attempt broke pg_early. In the startup bench at slow_cold
(1.5 V EMF, 100 uA, reference from the start) PG rose at 4.06 us with VOUT
at 1.087 V, and the early-PG figure read 1.0996 V against 0.3 V (signoff
sim, schematic), where the row is met with the 15 um hold (PG at 9.80 us). The short
hold lets START set before the detector is ready at ss -40 C; the waveform
was not read. The bias cell is back to the 15 um square hold, so the
slowstart bench misses at slow_cold again. The split hold, with a longer
short hold sized from that waveform, is the next attempt.

Undervoltage flag in a fast VRECT fall
--------------------------------------

The bias bench now turns EN on again after its off check and lets VRECT fall
from 2.0 V at 1.2 V/us (1.16 to 1.23 V/us measured between 1.2 and
0.9 V). On the slow ramp the flag falls at 0.988, 0.997 and 1.005 V at slow_cold,
typical and fast_hot. In the fast fall it falls at 1.017 V at slow_cold, and
START is reset, but at typical VROK only drops below half of VRECT at
0.448 V and at fast_hot at 0.764 V, and START is still set as VRECT passes
0.9 V (signoff sim of the bias bench, schematic). The plan puts the flag at
1.00 to 1.05 V.

The waveform at typical shows why. The speed-up capacitor over-compensates
the tap, which crosses the reference tap with VRECT still at 1.26 V, and
the reference tap itself dips by 10 mV through the gate capacitance of the
input pair. The comparator then needs about 0.3 us, so uv_good falls only
at VRECT 0.92 V. uv_bar is pulled up by 4 MOhm alone, and by the time it
could lift MVN's gate VRECT is too low for it, so VROK follows VRECT down
and START is never reset. A pull-up on uv_bar that is switched by uv_good,
with no standing current, is the likely repair; it was not tried yet.

Clamp run at slow_cold without an operating point
-------------------------------------------------

In the clean-clone CI run of commit 8e9c6b3 the clamp bench at slow_cold
stopped at once with "timestep too small" at node emf in the transient
operating point, so the clamp and hv_stress rows had no figure there. The
same bench ran at typical (VRECT 2.538 V, 2.884 V across the worst node or
pair) and fast_hot (2.395 and 2.670 V), and at slow_cold before the
detector's slope capacitor and the drawn rectifier came in (2.855 and
3.137 V). The cause was not traced in that change, and both rows were
listed as open.

The cause was the second chip's start. Its rail, pump capacitor and level
stores were set by a partial .ic, which is not consistent with the coil's
current, and at slow_cold Newton, gmin and source stepping could not
complete it (design review R36). The run of the gated slope path found an
operating point there by chance of the transient fallback. Both chips now
start discharged, and chip B comes up in its weak field before the step.
signoff sim at slow_cold then reads VRECT 2.866 V and 3.145 V across the
worst node or terminal pair, with the weak-field rail at 2.302 V before
the step. Typical reads 2.666 and 2.884 V and fast_hot 2.395 and 2.671 V,
where chip B's step now starts from its own settled rail.

Loop and late-reference rows at slow_cold in the clean-clone CI run
-------------------------------------------------------------------

The same CI run (commit 8e9c6b3) found two more misses at slow_cold that no
run of this change had looked at. The loop bench at 200 uA stopped with
"transient op failed, timestep too small", so dropout, phase_margin and
loop_late_gain had no figure there; typical and fast_hot ran. The startup
bench with the reference 8 us after field-on read PG at 1.099 V while VOUT
was still under 1.10 V, as VOUT crept past the threshold; typical and
fast_hot read at most 0.05 V. The only cell change in this run was the
detector's slope capacitor, which lets PG follow a moving VOUT (see
"Detector fall delay, second attempt"), so it is the first suspect for the
late-reference case; neither cause was traced. All four rows are listed as
open.

Power-good early on a fast VOUT rise
------------------------------------

With VOUT rising at about 1.7 V/us, PG asserted below 1.10 V. The
start-up at ss, 85 C and wcs passives (startup bench at the slow_cold
corner with the temperature at 85 C, 100 uA) read PG with VOUT at
1.099 V, and at slow_cold an enable restart (6 us with EN low, 100 uA)
and a 4 us field loss brought PG back with VOUT at 1.027 and 1.098 V
(signoff sim of the startup and fieldloss benches, extracted rectifier).
The slope capacitor CZ acted in both directions. On a rise it pushed
charge into the load mirror's diode, so MN2 pulled the first stage down
while out_tap was still below the trip.

First attempt at the rise: CZ hung from VOUT through MZ, an hv PMOS gated
by pg_bar, so that the slope path was armed only while PG is high. PG then
rose with VOUT at 1.226 V (100 uA) and 1.185 V (200 uA) in the start-up at
ss and 85 C, at 1.239 V after the enable restart and at 1.232 V after the
4 us field loss at slow_cold, and the late-reference start-up read 0.051 V
of early PG at slow_cold. The detector bench was unchanged where the path
is armed (PG fell with VOUT at 1.103, 1.090 and 1.115 V on the 0.8 V/us
fall). The clean-clone CI run of that change then read 5.14 % on the rail
row at fast_hot (regulation bench, 104 mV of ripple against 19 mV), a row
that was met, and a signoff sim of the same bench with the detector as it
was before read 1.31 % again. The gated path was taken back, so the rise
rows stay open with the figures of the first paragraph. Why switching CZ
with PG moves the regulator's limit cycle was not traced.

With the gated path, the fall was still late at slow_cold. In the 4 us
field loss at 100 uA VOUT falls at about 0.45 V/us while VRECT drops from
2.2 to 1.2 V, and PG falls with VOUT at 1.062 V; in the enable restart it
falls at 1.088 V. Hand runs of that field loss, with the detector as it was
before this change and with the third attempt below, show the taps crossing
the decision level with VOUT near 1.13 V and the first stage reaching the
level of MN3 about 160 ns later, against about 15 ns on the detector bench.
The cause of the slower first stage in the chain was not traced. Four
attempts at the fall were run and dropped, each on the detector bench at
typical, slow_cold and fast_hot and, where named, on the field-loss bench
at slow_cold.

- A falling-only lead into the load mirror through a diode-connected hv
  NMOS (MR) with a small standing sink. The standing current moved the
  static trips 10 to 17 mV down, and after the bench's first VOUT rise its
  node took more than 10 us to come back at slow_cold, so the 20 mV/us
  falling trip moved 13 mV. A PMOS version referred to VRECT did nothing
  useful, because VRECT falls with VOUT near dropout (fall delay 114 to
  163 ns).
- A decision device made a quarter replica of the load mirror, so that the
  second stage trips at the balance point. The trips rose to 1.17 V as
  expected, but the fall delay grew to 96 to 127 ns and the rate error to
  11 to 12 mV.
- The gated CZ at 11 um square with the reference tap raised from 0.1426
  to 0.1436 V. On the detector bench PG fell above 1.10 V at every corner
  (1.115, 1.102 and 1.128 V), but the field-loss fall at slow_cold only
  moved to 1.072 V (1.078 V with 12 um, where the fall delay at fast_hot
  went negative). The powergood bench then read 12.3 mV of hysteresis at
  slow_cold and 200 uA, and 38.3 mV with 4.9 mV of tracking error at
  typical, so it was taken back.
- The reference tap given the impedance of out_tap (RR1 1062.9 um, RR2
  334.4 um, 15 um and 30 um MIMs), so that the tail's movement couples into
  both taps alike. The field-loss fall read 1.068 V and the rate error at
  typical 3.21 mV.

A compensated VOUT divider was also tried, because CFF against CFB leads
the resistive ratio above about 1 MHz (an AC run of the cell puts the tap
at 0.127 of VOUT at 1 MHz and 0.177 at 100 MHz, against 0.122 at DC). With
CFF moved to the hysteresis node the 20 mV/us rise lagged and the rate
error read 3.4 to 4.6 mV, and with 25 um and 63 um MIMs the tap settled
over about 3 us, so the 20 mV/us falling trip lagged 15 mV. The divider is
kept as it was. With the slope path off on the rise, PG rises late in the
fast rises above, so the divider's lead does not bring it below 1.10 V in
these runs.

pg_early_slow_hot, pg_enable_restart and pg_field_return stay open with the
figures of the detector as it was before, and the rise and the fall are
listed there as failing.

CI over its 120 minutes
-----------------------

The clean-clone CI run of commit 9636a49 took 7148 s of sign-off wall time
on 8 cores, and the next submitted run did not end within the 120 minutes
that CI allows. The runs summed about 52,000 s of ngspice time while eight
shared the cores, about 7.4 CPU-hours at the rate of a run alone, against
6.1 hours before the rows for a fast VOUT came in. The largest shares were
startup (14 runs), powergood (36 runs, 30 of them mismatch samples on the
whole chain), fieldloss (12 runs) and the model (15 runs).

The power-good trips now run on a short deck of the bias cell and detector,
with VRECT's level and ripple and VOUT's source impedance read from the
chain at each corner: about 18 s a run against 270 to 330 s for the chain
on a shared machine (signoff sim at each corner, schematic bias and
detector against the chain with the extracted rectifier). It does not copy the field servo's moves, and it reads
the hysteresis 7.4 mV higher at typical and 8.4 mV higher at slow_cold than
the chain, and within 1.2 mV at fast_hot. Replaying the chain's VOUT and
VRECT into it gives the chain's figures within 0.7 mV. The chain's trips
stay rows of their own (pgchain bench). Start-up runs end 7 us after PG,
which saves about 40 % of a run's time steps at typical and 13 % at
slow_cold (hand runs of the startup deck, extracted rectifier), and the
model's runs end once VRECT has settled, which saves about 12 % of their
simulated time. Ending the long field-loss events after PG's return was
tried and taken back, since a run paused near EN's edge did not converge
when resumed. KLU instead of Sparse 1.3 took 113.6 s against 115.9 s for
3 us of the start-up (hand runs of the typical startup deck of that CI
run, side by side), so the solver is no way out.

The model runs' drift check also showed that the loaded check run at
slow_cold was still rising in its window at 12 us (9.5 mV of drift), so its
VRECT read 6.2 mV low. It now runs 15.5 us, and vrect_error_pct reads
1.72 % there against 2.04 % (clean-clone CI run of 8cb24d3). The
efficiency rows still read the rectifier bench at 12 us, which at
slow_cold gave 78.02 % from the same unsettled window; the settled check
run of the model in that CI run reads 78.63 %.

Drawn rectifier's weak state at slow_cold_fast_passives
-------------------------------------------------------

With slow devices, -40 C and low-value passives, the extracted rectifier
with its 230 uA load present from field-on settled at 41.49 % efficiency
and VRECT 1.468 V (signoff sim of the crossing configuration), against
78.58 % for the schematic, and the whole chain at 200 uA did not come back
from a 0.5 us field gap: VOUT stayed between 0.379 and 0.418 V. The
crossings had been run on schematic netlists only.

Cause: the level switches that put each stored level on its device's gate
had too little drive at that VRECT. SW22, the PMOS that passes VL2 onto
M2's gate, has its gate at VSS and its source at VL2, about 0.75 V at
VRECT 1.47 V, under its threshold with slow devices at -40 C, so M2's gate
stayed near VRECT and LA rose 0.66 V above VRECT through M2's junction.
SW12, the NMOS that passes VL1 onto M1's gate, has about 0.8 V of drive
with its body effect, and let M1's drain lift the gate to 0.93 V while LA
rose, so M1 conducted backwards until the LA sense tripped near 0.9 V. The
drawn switches' junction and wire capacitance tipped the start-up into
this state, where the schematic's passed through.

Attempts, each a hand run of the extracted netlist with the switch fingers
repeated, in the rectifier bench and the fieldloss deck at that corner:

1. SW22 three times as wide: the rectifier bench read 77.10 % (77.39 % at
   typical, 71.55 % at fast_hot), but after the gap the chain stayed at
   VRECT 1.48 V with M1's gate lifted to 0.93 V each cycle, and VOUT fell
   to 0.64 V by 25 us. Twice as wide read 70.4 % in the rectifier bench.
2. SW22 four times and SW12 three times as wide: the chain came back after
   VRECT had stood near 1.50 V for 2.5 us. With SW12 four times as wide
   the row read 4.68 %, as VOUT rang after the slow return.
3. SW22 four times (80 um) and SW12 six times (60 um) as wide: the chain
   came back with VOUT within 0.58 %. Twice the latch pull-ups that drive
   SW12 on top of this read 0.63 % and was left out.

Fix: SW12 is 60 um and SW22 80 um, redrawn and extracted clean in DRC and
LVS. The signoff run of the crossing configuration read 77.26 % and
0.64 %. The larger switches cost drive charge: the rectifier
configuration's signoff run read 76.72 / 77.58 / 70.05 % at typical /
slow_cold / fast_hot, against 77.32 / 78.02 / 71.75 % before, and the IVC
drive current at typical is 21.9 uA against 19.2 uA.

Power-good early on a fast VOUT rise, second attempt
----------------------------------------------------

The gated slope path of the first attempt is back: CZ hangs from VOUT
through MZ, an hv PMOS gated by pg_bar, so a rising VOUT cannot push the
load mirror while PG is low, and a falling one still can while PG is high.
That attempt had been taken back because the clean-clone CI run then read
5.14 % on the rail row at fast_hot (104 mV of ripple).

Why the rail moved: at fast_hot the regulation bench's regulator leaves its
start, with the amplifier output set to 1.0 V, cycling between its
overshoot clamp and undershoot path at about 120 mV peak to peak. The cycle
stops at a time that small changes move, and VOUT then settles over about
4 us (25, 10, 5.6 and 3.2 mV peak to peak in successive microseconds). The
8 us run reads what is left in its last 50 carrier cycles. With the
rectifier as now drawn and the detector as it was, the cycle stopped at
4.0 us and the bench read 22.8 mV (1.71 %); with the gated path it stopped
at 2.0 us and read 7.7 mV (0.32 %) (16 us hand runs of the signoff deck,
extracted rectifier). With the detector as it was and only the amplifier's
starting voltage moved to 0.95 or 1.05 V, the same bench read 4.3 and
14.3 mV. The detector only moves the moment at which the regulator's start
cycle ends; in the CI run that broke the row it had not ended within the
window. The cause is the regulator's large signal between its helpers
(design review R21 and R22), which rail_mismatch and function still list,
and it is not mended by this change.

With the gated path and the rectifier as now drawn (signoff sim of each
bench, extracted rectifier): PG rises with VOUT at 1.226 V (100 uA) and
1.185 V (200 uA) in the start-up at ss and 85 C, where it read 1.099 V
before, and the highest PG while VOUT is under 1.10 V is 0.029 V there.
On the return after EN is held low for 6 us it is 0.087 V at slow_cold,
0.005 V at typical and 0.001 V at fast_hot; on the return after a 4 us
field loss 0.071, 0.128 and 0.010 V; with the reference 8 us late 0.051 V
at slow_cold and 0.036 V at typical. The power-good, pgchain and detector
rows hold at every corner, and the chain's hysteresis at 200 uA now reads
25.2, 25.7 and 39.2 mV at slow_cold, typical and fast_hot.

Planted IVC fault and field-loss measures after the redraw
----------------------------------------------------------

The clean-clone CI run of c1e5bb5 failed its fault check: the planted IVC
drive inversion is a patch whose context still held SW12 at 10 um, so it
no longer applied to the resized schematic and layout script. The patch
was rebased onto the 60 um switch, and in the next clean-clone CI run the
fault failed the efficiency row as planted (45.7 % at fast_hot in a hand
fault run). While the field-loss deck gained its control block, its
measures of PG under 1.00 V, written as par() expressions, found no vector
in a control-block run; they now read B-source nodes that the deck saves.

Power-good rising trip climbing with VRECT
------------------------------------------

With VRECT at its 4 V EMF level (2.44 V at typical) the detector's rising
trip read 1.1698 V, and 8 of the 30 mismatch samples at typical tripped
above 1.18 V, the highest at 1.1928 V (signoff sim of the powergood bench,
schematic). The trip climbed by about 17 mV per volt of VRECT. The bias
current that the detector receives rises by about 30 % from VRECT 1.38 to
2.44 V, and RF carried the difference between the second stage's trip
level (MN3 at MS's current) and the load diode's level (MN1 with its 50 kOhm
degeneration at half the tail) into the first node as an offset. Those two
levels move apart as the current grows, differ between corners and do not
match in mismatch, so the same path set the VRECT slope, the spread between
corners and most of the sigma. Without RF, DC sweeps of the schematic tripped
at 1.1391 to 1.1451 V at every corner for VRECT 1.33 to 2.9 V.

The attempts, each on the detector bench at the three sign-off corners
(hand runs of the signoff deck, schematic):

- RF removed, the reference tap moved to centre the trip and RH lengthened
  to 64.9 um for 30 mV of static hysteresis. The sigma fell to 9.7 mV, but
  the first node lost its load, and the rate error read 5.1 to 7.2 mV
  against 3 mV and the fall delay 64 ns at typical and 105 ns at slow_cold
  against 50 ns. Dropped.
- RF of 1 MOhm taken to a new node, trip_level, which a quarter-size copy of
  MS and MN3 holds at first's level at the trip. The trips stayed within
  1.133 to 1.143 V over corners and VRECT, but the fall delay read 55 ns at
  slow_cold, because first now swings further below the trip while PG is
  high. With a 300 fF slope capacitor PG fell 9.2 ns before VOUT reached
  the static trip at fast_hot, and with 216 fF the delay read 38.3 ns at
  slow_cold and 3.5 ns at fast_hot, which leaves little room at either end.
  0.75 MOhm with 150 fF read 37.5 ns at slow_cold. Dropped.
- RF of 500 kOhm to trip_level with the slope capacitor as it was, and the
  reference tap at 0.1398 V. Kept. RH went back to 61 um, since with
  64.9 um the powergood bench read 39.6 mV of hysteresis at fast_hot
  against 40 mV, and the chain's own hysteresis there had read 39.2 mV with
  61 um before.

With the kept change (signoff sim, schematic) the rising trip reads 1.1327
to 1.1448 V over the corners with VRECT from the chain in dropout and 1.1346
to 1.1460 V with VRECT at its 4 V EMF level, and the 30 samples at typical
read 1.1170 to 1.1702 V and 1.1189 to 1.1678 V, with a sigma of 13.3 and
12.5 mV. The detector bench reads a fall delay of 8.3 to 18.8 ns and a rate
error of 0.94 to 1.91 mV. The replica adds about 0.24 uA to the quiescent
current at typical (28.36 uA).

Powergood deck in a strong field
--------------------------------

The first runs of the powergood deck with VRECT at its 4 V EMF level had
two faults of the bench. Two of the 30 samples at typical gave no rising
trip, because the VOUT target stopped at 1.19 V and those samples trip
higher; the target now climbs to 1.22 V, which moves no figure of the runs
in dropout. Each run also took 115 to 215 s instead of about 9 s, because
the deck started the bias cell's latch nodes at 1.38 V, far from VRECT,
and ngspice needed about 16 iterations a time point while they settled
(hand runs of the signoff deck, typical). They now start at 2.44 V, and
the typical runs take about 7 s. The nominal runs at slow_cold and
fast_hot, whose VRECT is 0.2 V away from that start, still take about
130 s each; the cause there is not traced, and it adds about 4 CPU-minutes
to CI.
