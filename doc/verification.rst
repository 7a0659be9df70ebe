Verification outside sign-off
=============================

Some runs are too long or too many for CI. Each has a make target that prints what it runs, and
its results are kept here with the commit that they ran on, failures too. Every run is a
``signoff sim`` of the project's benches with the kit's fixed mismatch seeds.

Crossings of the ranges
-----------------------

``make crossings`` runs the shortest bench of each block at five crossings of the supply,
temperature and passive ranges, defined in ``benches/crossings.toml``: slow_hot (ss, 85 °C,
1.08 V, wcs passives), fast_cold (ff, -20 °C, 1.32 V, bcs), fast_hot_low (ff, 85 °C, 1.08 V,
bcs), slow_bcs (ss, -20 °C, 1.08 V, bcs passives) and fast_wcs (ff, 85 °C, 1.32 V, wcs passives).

The table gives the figures of commit efd61eb (the offset loop from b194bc5, with the same
netlists), whose whole-circuit benches simulate the drawn
balun and the schematic integrator core. Every run ended and every figure is inside the
specification's limit, but three are close to it: the noise figure at fast_hot_low (10.99 dB
against 11), the common-mode loop's margin at fast_wcs (46.5° against 45) and its start-up at
fast_wcs (451 ns against 500). The best code spans 4 to 27, the whole range that design review
case A2 allows.

=============  ==========  =====  ====  ======  ======  ======  =======  ========  =========  ======
Crossing       Quadrature  Gm·Ro  Best  CM      Offset  Servo   Start-   Wrong     Threshold  Noise
               (deg)       at 31  code  loop    loop    (deg)   up (ns)  decisions (dB)       figure
                                        (deg)   (deg)                                         (dB)
=============  ==========  =====  ====  ======  ======  ======  =======  ========  =========  ======
slow_hot       1.82        54.4   27    62.0    106.0   108.7   357      0         -0.0125    10.79
fast_cold      2.58        72.8   4     47.6    105.6   77.8    317      0         -0.0125    8.47
fast_hot_low   1.42        36.2   12    69.0    109.9   105.7   202      0         -0.0125    10.99
slow_bcs       1.77        49.7   16    56.4    104.4   108.0   281      0         -0.0125    9.73
fast_wcs       2.33        70.5   13    46.5    107.9   81.2    451      0         0.0125     9.43
=============  ==========  =====  ====  ======  ======  ======  =======  ========  =========  ======


Core under mismatch
-------------------

The core bench ran on eight mismatch samples at slow and at fast on commit 4b15f01, the first
with the extracted integrator core in the whole circuit (``signoff sim signoff/husvec.toml core
--corner slow --samples 8``, and the same at fast). Samples 1 to 8 returned best codes 24, 21,
24, 22, 20, 21, 23 and 20 at slow (nominal 21), and 8, 6, 8, 7, 7, 7, 7 and 6 at fast (nominal
7). No sample reaches code 0 or 31. Gm·Ro at code 31 lay between 30.2 and 41.1 at slow and
between 35.5 and 42.9 at fast. The spread of the best code is 1.6 codes σ at slow, where it was
about 2.8 before the replica grew. An earlier run on commit d1f07a2, with the schematic core
and before the integrator was doubled, had one slow sample at code 31.

Detector threshold under mismatch
---------------------------------

The detector bench searches the level of Q against I at which the comparator turns, in steps of
0.0125 dB, on eight mismatch samples at tt. With one stored preamplifier stage (commit d209cec)
the samples gave 0.0125, -0.0125, 0.0375, 0.0375, -0.1375, -0.1375 and 0.0125 dB for samples 1
to 7, two of them past 0.1 dB. With two stored stages (commit e87d632) they gave 0.0125,
-0.0125, 0.0125, 0.0125, -0.0625, -0.0125, 0.0375 and -0.0125 dB. The run is now the row
detector_threshold of the sign-off.

Clock phase against the LO
--------------------------

The clock period is a whole number of LO periods, so every decision sees the detectors at one
RF phase. ``make clock-phases`` moves the clock by 0, 0.25, 0.5 and 0.75 of an LO period. At tt
every phase returned code 11 with 0.255 dB, before the load bias fix below, and the tone's Q/I at that code lay between
-0.3673 and -0.3663 dB (cal bench, tt, phase 0 on commit e1d79f8 and the others on commit
99a1319, which carry the same netlists). The RF phase of the samples does not move the result.

LO timing
---------

``make lo-timing`` runs the calibration at slow with the LO 20 ns before en, 100 ns after en,
and running through a restart, on commit 99a1319. The same netlists with the LO applied with en
returned code 23 with 0.14 dB (commit e1d79f8).

=========================  ====  =========  ======================
Case                       Code  Imbalance  Tone Q/I at the code
=========================  ====  =========  ======================
LO with en                 23    0.139 dB   -0.304 dB
LO 20 ns before en         21    0.376 dB   -0.525 dB
LO 100 ns after en         26    0.249 dB   +0.074 dB
=========================  ====  =========  ======================

The early LO is stored as offset and moves the result by two codes, so the LO must not run while
en is low (``lo_before_en`` in ``signoff/pending``). The case with the LO running through a restart did
not finish within the bench's 40-minute limit on a loaded machine (commit 99a1319), and a
shorter restart case (commit eb4f951) was stopped unfinished, so it is not recorded.

Restart and supply ramp
-----------------------

``make ramp`` at tt on commit 99a1319 (before the load bias fix) ramps the supply from zero with
every bias cell starting from zero and raises en 600 ns after the supply is valid. It returned
code 10 with 0.41 dB, inside the 0.5 dB limit but with less margin than the normal case.
``make restart`` did not finish within the bench's 40-minute limit on a loaded machine (commit
99a1319), and the shorter case of commit eb4f951 was stopped unfinished, so the restarted
calibration is not recorded on these netlists (``restart_and_ramp_in_ci`` in
``signoff/pending``).

Load bias against code steps
----------------------------

A code-step deck outside the benches (integrator with a balun stand-in at tt, code 16 to 24)
showed the output common mode dipping 128 mV after the step, with the load bias kicked up 27 mV
by the gate capacitance of the load cell that switched on. With the load bias diode at 200 µA
and 5 pF on its node the dip was 45 mV. The cal bench at tt then returned code 13 with 0.085 dB,
where it had returned code 11 with 0.255 dB (commits b414f2b and e1d79f8).
