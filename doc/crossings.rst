Crossing corners
================

The sign-off corners pair slow devices with the cold end and fast devices
with the hot end, and move the resistors and capacitors with them. The
specification's ranges also allow the other pairings, so each block's
shortest bench was run once at four more corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature
     - Resistors, capacitors
   * - slow_hot
     - slow
     - 85 C
     - wcs
   * - fast_cold
     - fast
     - -40 C
     - bcs
   * - slow_cold_fast_passives
     - slow
     - -40 C
     - bcs
   * - fast_hot_slow_passives
     - fast
     - 85 C
     - wcs

The runs were made with ``make crossings`` (benches/crossings.toml, which
is not part of ``make test``). The rectifier and harvester rows are from the
extracted rectifier as now drawn, run with that command line for those two
benches on 24 December 2026, and the detector rows from its schematic on
25 December 2026. The limiter, bias and regulator rows are from their
schematics on 23 December 2026, and those blocks have not changed since.
The regulator bench feeds the regulator from ideal sources, so it shows the
regulator's own margins and not the chain's.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - slow_hot
     - fast_cold
     - slow_cold_fast_passives
     - fast_hot_slow_passives
   * - rectifier, efficiency at 1.5 V EMF and 230 uA
     - 75.62 %
     - 76.99 %
     - 77.26 %
     - 75.43 %
   * - rectifier, VRECT
     - 1.874 V
     - 2.001 V
     - 1.967 V
     - 1.935 V
   * - harvester (rectifier and limiter), efficiency
     - 75.42 %
     - 76.86 %
     - 77.29 %
     - 73.73 %
   * - limiter, current at 2.1 V
     - 0.50 uA
     - 0.50 uA
     - 0.33 uA
     - 27.6 mA
   * - limiter, VRECT at 1 mA of clamp current
     - 2.412 V
     - 2.386 V
     - 2.791 V
     - 1.995 V
   * - bias, start-up time
     - 2.57 us
     - 2.21 us
     - 2.38 us
     - 2.36 us
   * - bias, undervoltage flag fall and rise
     - 0.999 / 1.042 V
     - 0.996 / 1.053 V
     - 0.993 / 1.054 V
     - 1.003 / 1.041 V
   * - detector, static rise and fall
     - 1.1337 / 1.1043 V
     - 1.1299 / 1.1007 V
     - 1.1264 / 1.0966 V
     - 1.1521 / 1.1158 V
   * - detector, static hysteresis
     - 29.4 mV
     - 29.2 mV
     - 29.8 mV
     - 36.3 mV
   * - detector, trip shift from 2 to 20 mV/us
     - 1.04 mV
     - 2.53 mV
     - 1.93 mV
     - 1.82 mV
   * - detector, fall delay at 0.8 V/us
     - 17.9 ns
     - 15.6 ns
     - 17.1 ns
     - -2.4 ns
   * - regulator, start-up peak
     - 1.271 V
     - 1.417 V
     - 1.431 V
     - 1.256 V

Findings
--------

The rectifier, drawn and extracted, and the bias cell hold their rows at
every crossing. The rectifier bench loads the doubler from field-on, and at
slow_cold_fast_passives the crossing configuration also runs the whole chain
through a 0.5 us field gap at 200 uA: the clean-clone CI run of commit
165b007 read 77.26 % efficiency and VOUT within 0.73 % of 1.2 V from 5 us
after the gap, both on the extracted rectifier.

The limiter is the weak block. With fast devices, 85 C and high-value rhigh
(fast_hot_slow_passives), its gate divider turns the clamp on from about
2.0 V, so it takes 27.6 mA at 2.1 V and, at 1.5 V EMF and 230 uA, takes the
harvester's efficiency to 73.73 % against the rectifier's 75.43 %. That still meets
the harvester row (55 %), but the clamp's trip is then inside the range that
the regulator and the power-good flag use. The trip has to be set by a
reference that tracks neither the devices nor the resistors, for example the
bias cell's VREF taps, and this is listed as open.

The detector rows are from its schematic with RF taken to the replica's
trip level, run with ``make crossings``'s command line for the detector
bench on 25 December 2026. At fast_hot_slow_passives the hysteresis reads
36.3 mV against the 35 mV of its sign-off row, where the hysteresis device
no longer matches the divider's resistors, and PG falls 2.4 ns before VOUT
reaches the static falling trip. The slope path leading the comparator is
the likely cause, as a larger slope capacitor did the same at fast_hot, but
it was not traced at this corner. Both are listed as open.

The regulator's own start-up peak reaches 1.43 V with slow or fast devices
at -40 C and low-value passives. Its rows are judged on the whole chain, and
the chain's peak is already listed as open (vout_peak).
