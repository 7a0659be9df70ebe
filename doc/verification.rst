Verification outside sign-off
=============================

Some runs are too long or too many for CI. Each has a make target that prints what it runs, and
its results are kept here with the commit that they ran on, failures too. Every run is a
``signoff sim`` of the project's benches with the kit's fixed mismatch seeds.

Runs on commits before 4b15f01 simulated the schematic integrator core, and from 4b15f01 on
every whole-circuit bench simulates its extracted netlist. The clock-phase, LO-timing, restart
and supply-ramp runs below were repeated on the extracted core on commit ecc95e9. The load-bias
runs were made on the schematic core and were not repeated. The crossings, LO-timing, restart,
supply-ramp and settling runs were repeated on commits 9e9e344 and ac2fd98, whose circuit is that
of the CI run of commit 70490f4; the clock-phase runs were not. Commit a67a15b widened the
integrator's loss-cancelling devices by 4 %, and the LO-timing, restart and supply-ramp runs and
the crossings of every bench that holds the integrator were repeated on it. Commit 4790cc5
changed the balun's bias so that it starts within the supply ramp. The crossings of every bench
that holds the balun were repeated on it, and the LO-timing, restart and supply-ramp runs on
commit a00f0d5, whose cal bench is that of the sign-off; the settling and clock-phase runs were
not repeated.

Crossings of the ranges
-----------------------

``make crossings`` runs the shortest bench of each block at five crossings of the supply,
temperature and passive ranges, defined in ``benches/crossings.toml``: slow_hot (ss, 85 °C,
1.08 V, wcs passives), fast_cold (ff, -20 °C, 1.32 V, bcs), fast_hot_low (ff, 85 °C, 1.08 V,
bcs), slow_bcs (ss, -20 °C, 1.08 V, bcs passives) and fast_wcs (ff, 85 °C, 1.32 V, wcs passives).

The first table gives the figures of commit 4790cc5, whose balun bias starts within the supply
ramp (Design failures, "Start-up of the whole circuit held back by the balun's bias"). The core,
servo, startup and noise columns, the benches that hold the balun, were run on it (``make -j6
crossings.BENCH.CORNER`` for those benches), and the start-up column now comes from the whole
analog circuit from a 100 ns ramp. The other columns hold no balun, and are those of commit
a67a15b (common-mode and offset loops) and of commit ac2fd98 (detector decisions and threshold).
Every run ended and every figure meets its limit. The slowest start-up is 365 ns, at slow_hot.
Gm·Ro at code 31 is at least 30.28 and the noise figure at most 10.51 dB, both at fast_hot_low,
where the smaller CS bias resistor costs about 0.1 dB. The best code spans 6 to 25.

=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======
Crossing       Quadrature  Gm·Ro  Best  CM      Offset  Servo   Start-   Wrong      Threshold  Noise
               (deg)       at 31  code  loop    loop    (deg)   up (ns)  decisions  (dB)       figure
                                        (deg)   (deg)                                          (dB)
=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======
slow_hot       4.03        36.2   25    72.1    113.4   105.7   365      0          0.0199     10.41
fast_cold      3.99        50.9   6     56.4    110.9   83.7    168      0          0.0199     7.95
fast_hot_low   5.14        30.28  15    75.7    120.4   102.5   214      0          0.0199     10.51
slow_bcs       4.59        38.5   18    65.6    112.2   103.4   299      0          0.0199     9.11
fast_wcs       3.65        44.1   12    63.1    114.0   92.6    305      0          0.0199     9.23
=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======

The second table gives the figures of commit a67a15b, whose start-up column came from a bench of
the bias cell and the integrator alone. The core, cmfb, offset_loop, startup and
noise columns were run on it (``make crossings.BENCH.CORNER`` for those benches, and the core
bench before the other four); the servo, detector and threshold columns hold no integrator and
are those of commit ac2fd98. Every run ended and every figure meets its limit. Gm·Ro at code 31
is at least 30.28, at fast_hot_low, and every noise figure is under 10.5 dB, at most 10.39 dB at
fast_hot_low. The best code spans 6 to 25.

=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======
Crossing       Quadrature  Gm·Ro  Best  CM      Offset  Servo   Start-   Wrong      Threshold  Noise
               (deg)       at 31  code  loop    loop    (deg)   up (ns)  decisions  (dB)       figure
                                        (deg)   (deg)                                          (dB)
=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======
slow_hot       4.03        36.2   25    72.1    113.4   107.6   325      0          0.0199     10.32
fast_cold      3.99        50.9   6     56.4    110.9   72.7    223      0          0.0199     7.87
fast_hot_low   5.14        30.28  15    75.7    120.4   119.4   172      0          0.0199     10.39
slow_bcs       4.59        38.5   18    65.6    112.2   117.0   207      0          0.0199     9.03
fast_wcs       3.65        44.1   12    63.1    114.0   77.4    330      0          0.0199     9.15
=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======

The third table gives the figures of commit ac2fd98 (``make -j8 crossings``), with the doubled
CS balun, the detector mute, the later decision and the settling changes, and with the extracted
balun and integrator core in every whole-circuit bench. Every run ended, and every noise figure
is under 10.5 dB, at most 10.39 dB at fast_hot_low. One figure missed its limit: Gm·Ro at code 31 read 29.86 at fast_hot_low against 30, where it read
30.2 on commit 8d6c605; the quadrature error
there is 5.18°, inside its 7°. The threshold column comes from the detector_search deck, which
holds the search since commit ac2fd98. The best code spans 6 to 25.

=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======
Crossing       Quadrature  Gm·Ro  Best  CM      Offset  Servo   Start-   Wrong      Threshold  Noise
               (deg)       at 31  code  loop    loop    (deg)   up (ns)  decisions  (dB)       figure
                                        (deg)   (deg)                                          (dB)
=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======
slow_hot       4.06        35.4   25    72.1    113.0   107.6   322      0          0.0199     10.31
fast_cold      4.04        49.5   6     56.4    110.5   72.7    223      0          0.0199     7.87
fast_hot_low   5.18        29.86  15    75.5    120.0   119.4   172      0          0.0199     10.39
slow_bcs       4.63        37.7   18    65.7    111.9   117.0   207      0          0.0199     9.03
fast_wcs       3.69        43.1   12    63.1    113.7   77.4    329      0          0.0199     9.15
=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======

One attempt at that figure was not kept. On commit f416325, with the summer's gate bias
resistors at 160 kΩ in place of 80 kΩ, the crossings read Gm·Ro 35.8, 50.1, 30.19, 38.2 and 43.5
and noise figures of 10.32, 7.88, 10.39, 9.04 and 9.07 dB in the order of the table, and
``make -j8 lo-timing``, ``make restart``, ``make ramp`` and ``make settling`` at tt and slow
returned the codes of the table in "LO timing" below, with 0.028, 0.123 and 0.131 dB at tt, slow
and fast. The CI run of the next commit, fcdb927, then returned code 24 at slow in the normal
case, two above the small-signal search, and failed the cal_code row, so the change was
reverted (Design failures, "Gm·Ro short at the fast_hot_low crossing"). A second attempt, the
loss-cancelling devices at 1.76 µm in place of 1.64 µm, read 30.71 at fast_hot_low, but the cal
bench at slow returned 24 against 22 on the working tree, and it was set back. The third, at
1.70 µm, is commit a67a15b, whose figures are in the second table.

The fourth table gives the figures of commit 8d6c605, whose whole-circuit benches simulate the
extracted balun and integrator core. Every run ended. Two figures miss the specification's
limit: the noise figure at both hot crossings, 11.46 dB at slow_hot and 11.47 dB at fast_hot_low
against 11 (``noise_at_hot_crossings``, since closed). Three are close to theirs: Gm·Ro
at fast_hot_low (30.2 against 30), start-up at fast_wcs (476 ns against 500) and the
common-mode loop at fast_wcs (47.9° against 45). The best code spans 5 to 24, inside the range
of 4 to 27 that design review case A2 allows.

=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======
Crossing       Quadrature  Gm·Ro  Best  CM      Offset  Servo   Start-   Wrong      Threshold  Noise
               (deg)       at 31  code  loop    loop    (deg)   up (ns)  decisions  (dB)       figure
                                        (deg)   (deg)                                          (dB)
=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======
slow_hot       3.50        37.0   24    63.4    103.5   108.7   361      0          -0.0125    11.46
fast_cold      3.51        50.5   5     48.3    102.2   77.8    321      0          -0.0125    8.94
fast_hot_low   4.60        30.2   14    68.3    106.7   105.7   204      0          -0.0125    11.47
slow_bcs       4.15        38.4   17    54.8    101.6   108.0   286      0          -0.0125    10.18
fast_wcs       3.42        45.1   11    47.9    105.3   81.2    476      0          0.0125     10.05
=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======

The fifth table gives the figures of commit efd61eb (the offset loop from b194bc5, with the same
netlists), with the drawn balun and the schematic integrator core. There every figure was inside
its limit, with the noise figure at fast_hot_low 10.99 dB. The extracted core costs about 0.5 dB
of noise figure. The noise of the devices at the output stayed the same while the source's share
fell by 0.6 dB (noise bench at fast, commits 264b11d and 4b15f01), and the minimum gain fell from
8.92 to 8.31 dB at tt (sweep bench, CI run of c8dc86d and commit 4b15f01): the gain is lost
ahead of the output, where the core's 150 fF of gate wiring loads the balun.

=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======
Crossing       Quadrature  Gm·Ro  Best  CM      Offset  Servo   Start-   Wrong      Threshold  Noise
               (deg)       at 31  code  loop    loop    (deg)   up (ns)  decisions  (dB)       figure
                                        (deg)   (deg)                                          (dB)
=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======
slow_hot       1.82        54.4   27    62.0    106.0   108.7   357      0          -0.0125    10.79
fast_cold      2.58        72.8   4     47.6    105.6   77.8    317      0          -0.0125    8.47
fast_hot_low   1.42        36.2   12    69.0    109.9   105.7   202      0          -0.0125    10.99
slow_bcs       1.77        49.7   16    56.4    104.4   108.0   281      0          -0.0125    9.73
fast_wcs       2.33        70.5   13    46.5    107.9   81.2    451      0          0.0125     9.43
=============  ==========  =====  ====  ======  ======  ======  =======  =========  =========  ======


Noise at the crossings with the doubled CS balun
------------------------------------------------

On commit ac2fd98, with the detector mute and the settling changes, the crossings read 10.31,
7.87, 10.39, 9.03 and 9.15 dB in the order of the first table of the crossings, within 0.15 dB
of the runs on commit 8c4c6b6 below.

The noise bench at the five crossings (``signoff sim benches/crossings.toml noise --corner C
--samples 0``) and the three corners (``signoff sim signoff/husvec.toml noise --corner C
--samples 0``) on commit 8c4c6b6, whose balun runs its CG device at 2 mA into 150 ohm and its
CS device at twice that current into 75 ohm, with its phase trim on bn alone (Design failures,
"Noise figure at the hot crossings: remedies measured on the balun" and "Delay on bp kept from
the old balun"). Every figure is under 11 dB and under 10.5. The worst state is quad 0 at
0.75 vdd everywhere. Contributors are shares of the output noise power at that state: XM2 is
the balun's CS device, XM3 its sink, XR1 its CG load, XR6 and XR7 the summer's loads. The
figures before are runs of the same benches with the balun of commit ac8176c; they repeat those
of commit 8d6c605 in the table above to 0.01 dB. Commit 2f8c613, with the delay on bp still in
place, read 9.02, 8.71, 9.84, 10.64, 8.01, 10.51, 9.17 and 9.31 dB in the order of the table.

=============  ======  ======  ===========================================
Corner         Before  After   Three largest contributors after (%)
               (dB)    (dB)
=============  ======  ======  ===========================================
tt             9.87    8.72    XM3 7.0, XM2 6.9, XR1 5.6
slow           9.49    8.35    XM3 6.5, XM2 6.2, summer XR7 5.5
fast           10.78   9.59    XM2 6.8, XM3 6.5, summer XR7 5.8
slow_hot       11.46   10.25   summer XR6 6.6, summer XR7 6.6, XM2 5.8
fast_cold      8.94    7.79    XM3 9.3, XM2 7.3, XR1 5.9
fast_hot_low   11.47   10.24   summer XR7 7.0, summer XR6 7.0, XM2 5.7
slow_bcs       10.18   8.91    summer XR7 6.7, summer XR6 6.6, XM3 5.7
fast_wcs       10.05   8.96    XM2 7.6, XM3 7.5, XR1 5.3
=============  ======  ======  ===========================================

Before the change the three largest at slow_hot were XM2 8.8 %, summer XR6 6.5 % and XR7 6.5 %,
and at fast_hot_low XM2 8.6 %, XR6 6.9 % and XR7 6.9 %. At the same commit the sweep bench gives
a minimum gain of 9.37, 9.41 and 8.26 dB at tt, slow and fast and an S11 of -10.46, -10.76 and
-10.12 dB, against 8.31, 8.32 and 7.16 dB and -12.3, -12.7 and -11.9 dB in the CI run of commit
0794f87. The noise bench's operating point draws 21.87 mA from the 1.2 V supply at tt, against
20.74 mA with the balun of ac8176c. The core bench at the five crossings on the same commit
repeats the quadrature, Gm·Ro and best code of the fourth table above to within 0.01. The input
P1dB at tt (p1db bench) falls from -18.34 dBm with the balun of ac8176c to -19.27 dBm, with the
gain ahead of the summer; that stretch row was already missed (``p1db_stretch``).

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
detector_threshold of the sign-off. With the detector inputs muted (commit 82bdb6f) the gain fell
to between 1.84 and 1.95 mV/dB, and the samples gave -0.0625, -0.0625, 0.0375, 0.0125, -0.0875,
0.0625, 0.0375 and -0.0125 dB. Samples 1, 2, 5 and 6, whose thresholds lie past 0.05 dB, each
made one wrong decision at ±0.05 dB, which the decisions row judges without mismatch. With
2.5 kΩ gate resistors of 0.5 µm by 0.92 µm the CI run of commit c5dae94 read -0.120 dB on sample
1, past the limit, and with the same value drawn 2 µm by 3.68 µm the samples gave -0.080 to
+0.070 dB (detector bench, tt, 8 samples, working tree of commit 8496d9e).

Model under mismatch
--------------------

``make model-mc`` ran the model bench on 200 mismatch samples at tt on commit 0794f87, each with
its own block benches and calibration. The imbalance at 2.45 GHz had a mean of 0.067 dB, a
standard deviation of 0.053 dB, a 95th percentile of 0.170 dB and a worst value of 0.234 dB
(sample 4, code 11). The band imbalance from 2.4 to 2.5 GHz reached 0.408 dB in the same sample.
No sample went past a limit, and the returned codes lay between 8 and 17. Samples 1 to 20 are
those of the sign-off, so their worst is the worst of all 200.

In the same CI run the cal bench's four transistor-level samples at tt gave 0.142 to 0.223 dB,
which lies within the model's spread. Without mismatch the transistors give 0.330 dB at tt, two
codes above the small-signal optimum, and the model 0.038 dB, because the model leaves out the
settling after each code step that moved the transistor-level search then (``cal_settling`` and
``model_code_step_settling``, open at the time and closed since by the later decision). At slow
and fast, where the transistor calibration returned its best code, the model without mismatch
gave 0.063 and 0.077 dB against 0.027 and 0.117 dB on the transistors.

The full slow model bench on commit 9e9e344 (``signoff sim signoff/husvec.toml model --corner
slow``, 20 samples and the nominal run), with the 1 TΩ shunt that gives the comparator's storage
nodes a DC path, ran every sample, where the CI runs of commits c5dae94 and 3beb47f had lost one
or two slow samples to a failed operating point: the worst imbalance was 0.198 dB (sample 12)
and the worst band imbalance 0.377 dB, against 0.5 and 0.8 dB.

Clock phase against the LO
--------------------------

The clock period is a whole number of LO periods, so every decision sees the detectors at one
RF phase. ``make clock-phases`` moves the clock by 0, 0.25, 0.5 and 0.75 of an LO period. On
commit ecc95e9, with the extracted core, every phase returned code 14 with 0.330 dB at tt, the
result of the normal case, and the tone's Q/I at that code lay between 0.2388 and 0.2389 dB. The
RF phase of the samples does not move the result. On the schematic core (commits e1d79f8 and
99a1319) every phase had returned code 11.

LO timing
---------

``make lo-timing`` runs the calibration with the LO 20 ns before en, 100 ns after en, and running
through a restart, at tt, slow and fast, each run in its own folder below build/lo_timing. On
commit a00f0d5, whose balun bias starts within the supply ramp and whose cal bench runs the ss
process at reltol 3e-5, ``make -j8 lo-timing`` returned:

==========================  ==============  ==============  ==============
Case                        tt              slow            fast
==========================  ==============  ==============  ==============
LO with en (normal start)   13, 0.037 dB    23, 0.132 dB    8, 0.138 dB
LO 20 ns before en          13, 0.037 dB    22, 0.013 dB    8, 0.138 dB
LO 100 ns after en          13, 0.037 dB    23, 0.132 dB    8, 0.138 dB
LO running through restart  13, 0.037 dB    22, 0.013 dB    8, 0.138 dB
==========================  ==============  ==============  ==============

At slow the LO before en and through a restart returned code 22, the code of the small-signal
search and one below the normal start, so every case lies within one code of the search's 13,
22 and 7. The normal starts are the cal bench runs at each corner on the same circuit.

With the detector inputs muted while en is low, ``make -j7 lo-timing`` on commit 9e9e344 (whose
circuit and cal bench are those of commit ac2fd98) returned the code of the normal start at
every corner and in every case, with the same imbalance to the last digit printed:

==========================  ==============  ==============  ==============
Case                        tt              slow            fast
==========================  ==============  ==============  ==============
LO with en (normal start)   13, 0.037 dB    23, 0.132 dB    8, 0.139 dB
LO 20 ns before en          13, 0.037 dB    23, 0.132 dB    8, 0.139 dB
LO 100 ns after en          13, 0.037 dB    23, 0.132 dB    8, 0.139 dB
LO running through restart  13, 0.037 dB    23, 0.132 dB    8, 0.139 dB
==========================  ==============  ==============  ==============

The small-signal search gives 13, 22 and 7, so every case lies within one code of it. The normal
starts are the cal bench runs at each corner on the same tree. The three fast runs exit 1 under
``signoff sim --corner fast``, because that option also judges the power row, which the
sign-off judges at tt alone, at fast: 34.6 mW against 32. ``lo_before_en`` is closed.

``make -j8 lo-timing restart ramp`` on commit a67a15b, with the wider loss-cancelling devices,
returned the same codes in every case: 13 with 0.037 dB at tt, 23 with 0.132 dB at slow and 8
with 0.138 dB at fast. The cal bench on the working tree of that commit gave the same at the
normal start.

Before the detector inputs were muted, on commit ecc95e9 at slow with the extracted core:

==================================  ====  =========  ======================
Case                                Code  Imbalance  Tone Q/I at the code
==================================  ====  =========  ======================
LO with en (CI run of cb84b8e)      21    0.027 dB
LO 20 ns before en                  21    0.027 dB   -0.146 dB
LO 100 ns after en                  21    0.027 dB   -0.145 dB
LO running through a restart        15    0.919 dB   -1.069 dB
==================================  ====  =========  ======================

An LO that leads en by 20 ns or follows it by 100 ns no longer moves the result, where the
schematic core had returned 0.376 and 0.249 dB (commit 99a1319). An LO that runs through the
300 ns en-low time of a restart is stored as offset, and the search ends six codes low with
0.92 dB, past the limit. The offset storage is not blind to the tone, so the LO must not run
while en is low (``lo_before_en``, open then and closed by the detector mute, above).

Restart and supply ramp
-----------------------

``make -j3 ramp`` ramps the supply from zero in 100 ns with every bias cell starting from zero,
and raises en and the LO ``RAMP_EN_DELAY`` after the supply is valid, 600 ns unless set. On
commit a00f0d5, whose balun bias starts within the ramp, it returned the code and imbalance of
the normal start at every corner with en 600 ns after the supply, and the slow corner kept its
code down to 500 ns:

============================  ==============  ==============  ==============
en after the supply is valid  tt              slow            fast
============================  ==============  ==============  ==============
600 ns                        13, 0.037 dB    23, 0.132 dB    8, 0.138 dB
500 ns                                        23, 0.132 dB
400 ns                        13, 0.037 dB    22, 0.013 dB    8, 0.138 dB
300 ns                                        22, 0.013 dB
============================  ==============  ==============  ==============

The normal starts return 13, 23 and 8 (cal bench at each corner on the same circuit), and the
search on the small-signal ratios 13, 22 and 7. The datasheet's 600 ns is the slow corner's
500 ns with 100 ns over it. ``make restart`` on the same commit returned code 13 with 0.037 dB,
done 659 ns after the judged en edge, the result of the normal start.

``make -j6 startup-ramps`` runs the start-up bench from a 1 ns and from a 10 µs supply ramp. On
commit 4790cc5 the output common mode settled to 10 mV after the supply was within 1 % of its
final value in 198, 331 and 131 ns from the 1 ns ramp and in 139, 157 and 110 ns from the 10 µs
ramp at tt, slow and fast, against 167, 304 and 92 ns from the 100 ns ramp of the start-up row,
whose own figure counts from the start of the ramp.

On commit 9e9e344 (circuit and cal bench as in ac2fd98), ``make restart`` and ``make ramp`` at tt
both returned code 13 with 0.037 dB and done 659 ns after the judged en edge, the result of the
normal start and of the small-signal search. The calibration trace of ``make cal-trace`` on the
same tree returned the same. On commit a67a15b both returned code 13 with 0.028 dB, done 659 ns
after the judged en edge.

On commit ecc95e9, with the extracted core, ``make restart`` at tt lets the first calibration
finish, holds en low with no tone for 300 ns, and judges the second calibration. It returned code
14 with 0.330 dB, the result of the normal case, and took 1,381 CPU-seconds. ``make ramp`` at tt
ramps the supply from zero with every bias cell starting from zero and raises en 600 ns after the
supply is valid. It returned code 11 with 0.164 dB, where the schematic core had returned code 10
with 0.41 dB (commit 99a1319). Both run outside CI, because each takes 14 to 23 CPU-minutes.

Load bias against code steps
----------------------------

A code-step deck outside the benches (integrator with a balun stand-in at tt, code 16 to 24)
showed the output common mode dipping 128 mV after the step, with the load bias kicked up 27 mV
by the gate capacitance of the load cell that switched on. With the load bias diode at 200 µA
and 5 pF on its node the dip was 45 mV. The cal bench at tt then returned code 13 with 0.085 dB,
where it had returned code 11 with 0.255 dB (commits b414f2b and e1d79f8).

Settling after each code step
-----------------------------

``make settling`` runs the settling bench at each step of the search that the small-signal
ratios of the circuit give. Each run starts from the operating point at the earlier code with
the tone from zero, steps the code at 100 ns, and reads the detector difference at the
comparator's inputs (deti − detq) 93 ns after the step, where the search decides, and again
1 µs after the step. On commit 9e9e344 (``make settling`` and ``SETTLING_CORNERS=slow make
settling``), with the pair gates at 20 kΩ and the transient integrated by the trapezoidal rule,
as in the cal bench, the difference at the decision lay within 0.027 mV of its value 1 µs later
at tt and within 0.112 mV at slow, against a step of about 0.3 to 0.5 mV from one code to the
next, and every decision had the sign of the held value:

=====  ======  =========  ===================  ===============  =========
Step   Corner  Codes      At the decision      After 1 µs       Error
=====  ======  =========  ===================  ===============  =========
1      tt      16 to 8    1.383 mV             1.396 mV         -0.013 mV
2      tt      8 to 12    0.414 mV             0.423 mV         -0.009 mV
3      tt      12 to 14   -0.058 mV            -0.053 mV        -0.005 mV
4      tt      14 to 13   0.159 mV             0.186 mV         -0.026 mV
1      slow    16 to 24   -0.122 mV            -0.233 mV        0.112 mV
2      slow    24 to 20   0.670 mV             0.772 mV         -0.101 mV
3      slow    20 to 22   0.374 mV             0.307 mV         0.066 mV
4      slow    22 to 23   0.085 mV             0.074 mV         0.011 mV
=====  ======  =========  ===================  ===============  =========

In an earlier run at tt, on the tree of commit 320fd59 with 2.5 kΩ detector gate resistors and
the pair gate resistors still at 40 kΩ, the difference at the decision lay within 0.08 mV of its
value 1 µs later at every step, against a step of about 0.45 mV from one code to the next:

=====  =========  ===================  ===============  ========
Step   Codes      At the decision      After 1 µs       Error
=====  =========  ===================  ===============  ========
1      16 to 8    1.548 mV             1.589 mV         -0.041 mV
2      8 to 12    0.685 mV             0.646 mV         0.039 mV
3      12 to 14   0.245 mV             0.185 mV         0.060 mV
4      14 to 13   0.343 mV             0.417 mV         -0.073 mV
=====  =========  ===================  ===============  ========

The same code-step decks without the tone (whole circuit at tt, code 12 to 14) gave +0.19 mV 93 ns
after the step with the 20 kΩ detector gate resistors of commit b2a93e9, +0.037 mV with 2.5 kΩ,
and +0.013 mV with the pair gate resistors halved as well, which is the circuit of commit
9ae0139, the circuit of the runs above.
