Design failures
===============

Each entry names a failure as it was seen in simulation, its cause and the fix that was made.

Integrator out of range at the slow corner
------------------------------------------

In the integrator's own AC testbench (codes 0 to 31, 100 fF on each output) at the slow corner,
the first integrator reached only \|T\| = 0.93 at code 31, so the search ran to the end of its
range. The constant-gm cell's reference device ran at a lower current density
than the OTA pair, so its constant gm did not carry over, and its current fell to 35 µA at slow
where the pair needed more. The fix gives the reference device the pair's length and current
density and biases the pair from a replica of it, with no mirror in between. The pmos cascodes
were removed to give the nmos stack its headroom at 1.08 V.

Calibration range off centre with the real loads
------------------------------------------------

With the summer's 145 fF input on each Q node, the core bench put the best code at 20 at typical
and 31 at slow, on the working tree before commit efa6065.
A smaller integrating capacitor moved it by one code only, because a 600 Ω lead resistor in
series with that capacitor hides most of it at 2.45 GHz. The fix widens each code segment by
1.2 and the fixed segment to 37.8 units, so code 0 and code 31 give 0.7 and 1.3 times the Gm at
code 16. In the core bench of the CI run of commit a58b513 the best code is 15 (typical),
27 (slow) and 9 (fast).

Kickback into the stored offset
-------------------------------

The first comparator clocked its latch while en was low. In the detector testbench at tt the
latch's kickback reached the storage
capacitors and vdet, and about 20 % of the detectors' offset was left unstored. The latch clock is
now gated off while en is low, and the storage switches open three inverter delays before the
first evaluation can start. In an offset search over eight mismatch seeds of the comparator alone, about 3 % of the stored
offset still reaches the decision, because
the preamplifier's gain moves with the common-mode rise of the detectors when the tone starts.

Q lagging I
-----------

The first whole-circuit run of the core bench at tt, before commit efa6065, showed a quadrature
error of 177°. The integrator drives qp from its
in-side device, so Q lagged I. The top level now feeds bn to the integrator's ip input.

Small-signal analysis after the calibration voided
--------------------------------------------------

In the cal bench at tt, before commit efa6065, an AC analysis after the calibration transient
re-initialised every XSPICE instance, and the
Icarus simulation in d_cosim can run only once in an ngspice process. Each later analysis then
printed a co-simulator port mismatch, which voids the run. The cal bench now loads a second
circuit of the same blocks with the returned code held by sources, in the same ngspice process
and with the same seed, and compares its operating point with the transient's first point to
prove that both carry the same mismatch draw.

Logic drives wrong at the operating point
-----------------------------------------

d_cosim has not run at the operating point, and its outputs are then low, so the integrator
started at code 0 and stepped to code 16 at the first instant. The Q common mode dipped by 100 mV
and settled 5 to 7 mV away from its starting point, which the cal bench's drift check caught at
the slow and fast corners in the sign-off run of commit efa6065. The MSB now crosses d_cosim inverted and its drive inverts it back, so
the analog side starts at code 16.

Comparator output latch without a state at the operating point
--------------------------------------------------------------

In mismatch samples 1 and 2 of the cal bench in the sign-off run of commit efa6065, the
comparator's output latch settled midway at the operating point, because
both its inputs rest low while en is low. It resolved in the first nanoseconds of the transient,
disturbed the shared bias and moved the Q common mode by 10 mV. An nmos now clears the latch
while en is low.

Comparisons read as redirections
--------------------------------

The first operating-point check in the cal deck never ran at tt, before commit efa6065, because ngspice's control language
read ``<`` and ``>`` as redirections. The checks moved into the bench script.

Compression read from the charging detectors
--------------------------------------------

The core bench at tt first showed 0.9 dB of compression at the −20 dBm tone, before commit
efa6065. It was read between 2 and
6 ns, while the peak detectors' hold capacitors were still charging from the Q node. It is now
read after 30 ns, which gives 0.11 dB at typical in the CI run of commit a58b513.

Slow operating points with source stepping
------------------------------------------

With gmin stepping disabled, each operating point of the core bench at the slow corner took
seconds of source stepping, before commit efa6065. The command benches now skip only the first direct iteration, which fails on this
circuit, and go straight to gmin stepping.

Restarted calibration timed out
-------------------------------

The restart case of the cal bench (``make restart`` at tt on commit c2b9eec) runs 2 µs and took
longer than the bench's 20-minute limit with other runs beside it. The limit is now 40 minutes.

Noise figure over the limit once referred to 290 K
--------------------------------------------------

The noise bench divided the input-referred noise by the source noise at the simulation
temperature. Referred to a 290 K source, a deck outside the bench on the circuit of commit
d358b4c gave 11.19 dB at the fast corner (85 °C), over the 11 dB limit. The worst state weights
Q, and the integrator made 40 % of the output noise there, the balun 25 % and the summer 24 %.
The balun's current sink now takes its gate through a 20 kΩ and 500 fF filter, which removes
the mirror noise on the input node (10.94 dB, noise bench at fast, commit 4ebcf40). The
integrator then runs at twice its current and capacitance, which halves its noise against the
signal (10.51 dB, noise bench at fast, commit e1d79f8).

Every small-signal point paid for gmin stepping
-----------------------------------------------

From the default starting point the direct Newton iteration of the whole circuit needs more than
its 100 iterations, so the decks skipped it and every operating point went through gmin
stepping, about 190 iterations of the device models. With the integrator at twice its size, gmin
and source stepping both failed at code 4 of the slow corner (core bench, slow, commit e1d79f8,
'Transient op failed, timestep too small'), where 400 direct iterations converge. The command
benches now take nodesets from a first operating point and give the direct iteration more
steps. The sweep bench at tt went from 389 s to 158 s of CPU time with the same figures. With
400 steps the CI run of commit efd61eb still failed at code 8 of the slow corner in the core,
sweep, noise and p1db benches, where gmin stepping, source stepping and the transient operating
point all failed. With 1000 steps every code of those sweeps converges (commit c8dc86d).

Balun phase balance after extraction
------------------------------------

The first drawn balun missed its 1.5° phase balance row at tt with 1.75° (balun bench, tt, before
commit e902e0f). The bp and bn tracks ran to the west edge of the cell and put 29 fF on bn, and
the CS drain strap sat beside its gate strap with 9.2 fF between them. The tracks were shortened
and the strap moved, which gave 0.72°, 0.14° and 1.48° at tt, slow and fast (commit cc34ea9).
The phase trim capacitor XCT was then set on the extracted balun, 35 fF to 45 fF, which gives
0.07°, 0.76° and 0.80° (signoff run of signoff/balun.toml, commit 5502534).

First balun GDS refused by the kit's DRC deck
---------------------------------------------

The first GDS failed pSD rules where the generator drew one gate contact only, metal minimum
area on small patches, via enclosures off the 5 nm grid, and the width of one TopMetal1 riser.
Each was fixed in the layout script before commit bcf95db. Magic also writes rppd and rhigh
without their EXTBlock and nSD layers, which tools/resistor_layers.py adds to the GDS.

Integrator Gm Ro under 30 when hot at low supply
------------------------------------------------

The core bench gave Gm Ro at code 31 of 18.3 at ff, 85 °C and 1.08 V and 27.4 at ss, 85 °C and
1.08 V (commit 0907ee1). The cascode gates sat at vdd, so the cascode ran in triode, and the
short-channel pair and loads had little output resistance at 1.08 V. Longer loads or a moved
common mode alone reached 28 at most. The cascode gates now sit 0.08 vdd below vdd, the cascodes
are wider with 300 fF cross capacitors, and a small loss-cancelling device driven from the
opposite output takes back part of the output conductance. Gm Ro at code 31 is then 30.8 to 57.7
over the corners and crossings (core bench, commits c8f93ff and d1f07a2).

Offset loop margin after the loss cancellation
----------------------------------------------

The first loss-cancelling device coupled its gate through a corner near 16 MHz, which raised the
gain of the differential offset loop near its crossover and left 17.4° of margin (offset_loop
bench, tt, commit 03bb63f). Its gate resistor was lowered to put the corner near 50 MHz, which
gives 92° (commit c8f93ff).

Code range pulled by the supply
-------------------------------

The constant-gm core current moved 21.6 % between 1.08 V and 1.32 V at tt, about ten codes, in
decks outside the benches on the working tree before commit 03bb63f. A cascode on the core device
cut it to 6.5 %.

Integrator at twice its size out of its code range
--------------------------------------------------

Doubling every device and capacitor of the integrator core left the summer and detector load on
qp and qn the same, so the balance moved to code 2 at tt and code 0 at fast (core bench, working
tree of commit e1d79f8 before the load capacitor). A 220 fF capacitor on each output brings it
back to code 13 at tt, 6 at fast, 27 at slow-hot and 5 at fast-cold (commit e1d79f8).

Detector mute and pmos followers pushed the calibration out of range
--------------------------------------------------------------------

Muted pmos followers, meant to make the offset storage blind to the tone, returned code 28 and
0.58 dB at slow in the cal bench (commit 565bc67). Their gates and the 8 µm mute switch added
about 5 fF on each RF node, which pulled Q down beyond the range of the search. The first
detectors were restored (commit 7283d9c), and the LO must still be off while en is low.

Comparator threshold under mismatch
-----------------------------------

With one stored preamplifier stage, two of eight mismatch samples of the detector bench at tt put
the threshold at -0.14 dB, with a wrong decision at -0.05 dB (commit d209cec). Scaling single
devices in copies of the deck showed that the latch input pair set most of it, which the
preamplifier's gain near 9 did not divide enough. A second preamplifier stage with its own
stored offset now precedes the latch, and the eight samples lie within ±0.0625 dB (commit
e87d632).

Calibration one code short after a code step
--------------------------------------------

With the integrator at twice its size the cal bench at tt returned code 11 where the
small-signal search gives 12, with 0.26 dB left, and the Q common mode dipped 114 mV after the
first code step (commit e1d79f8). A load cell that switches on lifts its source by half a volt,
and its gate capacitance kicks the shared load bias, which drops every load current. The load
bias diode now runs at 200 µA with 5 pF on its node, which cuts the dip from 128 mV to 45 mV in a
code-step deck outside the benches at tt.

Calibration short at slow with the drawn balun
----------------------------------------------

With the drawn balun the cal bench at slow returned code 23 and 0.40 dB, where the small-signal
search gives 26, with the first comparator (commit d209cec) and with the two-stage one (commit
e87d632) alike. At the decision on code 24 the detector difference was -0.25 mV, where the AC
ratio predicts about -1.2 mV, and the comparator read Q above I. The cause was not isolated. With
the integrator at twice its size the same run returns code 23 with 0.14 dB (commit e1d79f8),
inside the limit, and the slow corner stays the one to watch.

Drawn integrator core lagging by up to 9 degrees
------------------------------------------------

Extracted, the first drawn core missed its phase row: 6.3, 9.1 and 4.1 degrees at tt, slow and
fast against 3.9 (commit ee2ecf9), where its schematic gives 1.6, 3.3 and 0.4. Removing the
extracted capacitance of one group of nets at a time in copies of the tt deck showed the share
of each: the cascode sources (about 150 fF of wiring each) 3.1 degrees, the outputs 1.7, the
cascode gates (about 90 fF) 1.7, and the rest under 0.6 each. A longer lead resistor made it
worse, because 300 ohm with 300 fF already sat near 1/(omega C), where the branch's conductance
peaks. The balance capacitor went, since the wiring now supplies that capacitance, and its area
went to the capacitor of the phase-lead network: 560 fF with 200 ohm, near the new peak. The cross-coupling capacitors
of the cascode gates grew from 600 to 800 fF against their wiring. The extracted core then gives
0.6 to 2.2 degrees at the three corners, and the whole circuit keeps codes 12, 21 and 7 at tt,
slow and fast (core bench, working tree of commit 264b11d).

Singular operating points with the extracted core
-------------------------------------------------

The whole-circuit core bench on the extracted core stopped on ngspice's singular-matrix warning
at the code steps, first on a net that touched only capacitors and Magic's teraohm tie (one such
piece lies inside each of the kit's rhigh cells, almost all of its capacitance to ground), then on
the inner nets of the 600 kohm cascode-gate chains. The kit's r3_cmc segments lose their
conductance when a Newton step puts volts across one of them. tools/merge_fingers.tcl now drops
nets with no device, and joins resistor segments in series as LVS does, splitting an inner net's
capacitors between the ends; both steps have tests.

Calibration two codes high at tt with the extracted core
--------------------------------------------------------

With the extracted core the cal bench at tt returns code 14 with 0.33 dB, where the small-signal
search gives 12 (commit 4b15f01); slow and fast returned their best codes, 21 and 7, with the
faster cascode gate divider below. Waveforms of the same deck show why: the comparator decides at the
rising clock edge, 50 ns after the code step of the falling edge, and after each step the output
common mode rises by about 25 mV and falls back over some 80 ns, with the Q gain dipping by up to
0.3 dB and the detector difference lagging behind it. At code 14 the difference read Q below I at
600 ns and Q above I once settled. In a shorter code-step deck (code 12 to 14, tone on, no
logic), removing the extracted capacitance of the switched source nets alone took the rise away:
a segment's source falls by about 0.35 V when its switch closes, and its wiring couples that into
both pair gates. Three attempts, none kept:

- a cascode gate divider four times faster (14k and 160k): the same code 14, and the cascode
  gates' pole moved up to the common-mode loop's crossover, whose margin at code 31 fell to 27
  degrees at fast with wcs passives (47.9 with the 600k divider, ``make crossings`` benches on
  commits 4e6e4f9 and 4b15f01). Reverted;
- detector gate resistors of 5k and 10k instead of 20k: code 15 at 700 ns in copies of the deck,
  the Q gain dip itself remained;
- pair gate resistors of 10k with 150k of offset feedback: the rise fell to 12 mV in the
  code-step deck, but the cal bench still returned code 14 (0.39 dB) at tt and 22 (0.21 dB)
  at slow, the common-mode loop's margin at tt fell to 48 degrees, and each cal run took 40 %
  more CPU time. Reverted.

The result stays inside the function limit (0.5 dB). A lasting fix needs either a full clock
period between the code step and the decision, or source nets that do not swing when a segment
switches; both are open in ``signoff/pending`` (``cal_settling``).

Noise figure over 11 dB at the hot crossings with the extracted core
--------------------------------------------------------------------

With the extracted core the noise bench reads 11.46 dB at slow_hot and 11.47 dB at fast_hot_low
against 11 (``make crossings`` benches, commit 8d6c605), where the schematic core gave 10.79 and
10.99 dB (commit efd61eb); at fast it rose from 10.25 to 10.78 dB. The output noise of the devices
stayed the same while the source's share fell by 0.6 dB (noise bench at fast, commits 264b11d and
4b15f01): the core's gate wiring, about 150 fF a side, loads the balun. A 4 pF input coupling
capacitor in place of 2 pF left the fast figure at 10.78 dB, moved the fast code to 3 and slowed
start-up to 460 ns, and was not kept. Not fixed; open as ``noise_at_hot_crossings``.

Model detectors wrong in ngspice
--------------------------------

The first model read each detector's mean square from an internal node that filtered the squared
signal. In ngspice the Q detector's output then sat at 0.40 V where its equation gives about
12 mV, while the mean-square node itself read the right value. Voltage contributions that read
other nodes gave node voltages a few percent off as well. The model now takes the mean square
from the signal and its copy turned by 90 degrees through a first-order all-pass at the carrier,
which needs no filter state and has no ripple, and drives every output through 1 ohm as a current
contribution. The cause inside the compiled model or the simulator was not found.

Model detectors low at the cal bench's time step
------------------------------------------------

With the 20 ps step of the cal bench the model's detectors settled 8 % below their equations,
2 % at 10 ps and 0.6 % at 5 ps, both detectors alike, with trapezoidal and gear integration
(runs of the model alone at tt). The model's calibration runs at 5 ps, about 6 CPU-seconds.

Model gain 1.3 dB high at the 45 degree state
---------------------------------------------

The first summer weights were fitted at 0.35 and 0.65 of vdd only, to weights near 1 and near
0.2, and put the weight of each path at vdd/2 at 0.74 of full, where the transistors give 0.63.
The agree bench at tt read 10.30 dB on the model against 8.97 dB on the transistors. The fit now
takes every point between the ends, vdd/2 among them, and chooses the quads' sharpness by least
squares, and agree reads 8.93 against 8.97 dB at tt.

Tone stored on the coupling capacitors in the core and p1db benches
-------------------------------------------------------------------

The core and p1db benches started their tone at its peak, so that the integrator output would
start with no step. ngspice takes every source at time zero for the transient's operating point,
so the peak was stored on the input coupling capacitors and the pairs saw a step of the tone's
amplitude, which decays slowly. Both tones now start at zero. The model's compression bench
drives the integrator alone from zero and reads a change of Q/I of about 0.02 dB at tt between
the calibration tone and a tone 20 dB lower, where the core bench had reported about 0.1 dB.

Whole sign-off run over its CPU budget
--------------------------------------

The sign-off run must finish within 150 CPU-minutes, so that two cores complete it within CI's
limit. The locked rows alone need seven whole-circuit cal transients, the three corners and four
mismatch samples, of about 16 CPU-minutes each, and 60 model samples of about 1.2 CPU-minutes
each, some 185 CPU-minutes before any other bench. Three attempts, none enough:

- the cal transient ends 100 ns after done, at 850 ns, and cannot end sooner, because done comes
  at 750 ns;
- the detector bench, which runs eleven times, was shortened by 200 ns;
- the KLU solver in the cal transient: a 200 ns piece of the cal deck at tt took 148 CPU-seconds
  with the default solver, and with KLU it had reached only 40 ns after 300 seconds. Not kept.

In one model sample the whole-circuit AC over 17 codes and vctrl points takes 16 CPU-seconds, the
detectors with the tone 14, the comparator threshold search 16 (its transient 12), the integrator
compression 4 and the model's calibration 6. None of them dominates. The row stays open as
``cpu_time``.

Cal transient's step control loosened
-------------------------------------

The cal bench's comment said that its transient ran at ngspice's default reltol of 1e-3, but
the bench's ``.options`` line names no reltol, so the ``reltol=1e-4`` of the signoff header
holds; a copy of the deck with ``reltol=1e-4`` written out gave the same time points to the
last one. ngspice also sets trtol to 1 in place of 7 because the deck holds XSPICE devices.
Over the first 250 ns of the deck at tt (working tree of commit ac8176c), against the
transient as it runs (18,040 accepted and 3,264 rejected time points, 59,119 iterations,
about 200 CPU-seconds), Q against I of the peaks at 240 to 250 ns and the detector difference
at 150 ns were:

- ``reltol=1e-3``: 12,585 accepted points, 33,129 iterations, 125 CPU-seconds; Q/I 0.13 dB
  lower and the detector difference 0.68 mV where the transient gives 1.02 mV;
- ``set xtrtol=7`` (trtol 7, reltol 1e-4): 12,607 points, 33,987 iterations, 113 CPU-seconds;
  the same move as reltol 1e-3;
- ``reltol=1e-5`` as a reference: 32,623 points, 93,773 iterations, 289 CPU-seconds; Q/I
  0.06 dB higher and the detector difference 1.16 mV.

The Q/I ratio that the calibration balances moves by about one code step with either looser
setting, away from the reference, so neither was kept. The transient as it stands is itself
about 0.06 dB from the tighter reference at this point of the search.

Detector deck's step left to the error control
----------------------------------------------

The detector deck's transient runs with a 20 ps largest step, 64,344 accepted time points at
tt, 10,000 of them in the 200 ns before the tone and en rise (commit ac8176c, 164
CPU-seconds in a copy of the deck). A copy with a 1 ns largest step took 24,836 points and 113
CPU-seconds, but the error control then chose steps above 20 ps with the tone on: the
detector gain read 2.72 in place of 2.56 mV/dB and the searched threshold +0.0125 in place of
-0.0125 dB, two search steps apart. The 20 ps step sets those figures, and the deck was left
as it is.
