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
start-up to 460 ns, and was not kept. Not fixed; open as ``noise_at_hot_crossings``. Fixed in
the balun on commits 2f8c613 and 8c4c6b6: see "Noise figure at the hot crossings: remedies measured
on the balun" below.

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
compression 4 and the model's calibration 6. None of them dominates. The row stayed open as
``cpu_time`` until the cuts of "CI over 30 minutes after the work on the calibration".

Logic took the previous decision of a slow latch
------------------------------------------------

With the comparator deciding on the falling edge and the logic clocked by a copy of clk delayed
about 3 ns, the cal bench at tt still returned code 14 with 0.33 dB, where the small-signal
search gives 12 (working tree of commit b2a93e9). At the decision on code 14 the detector
difference was -0.12 mV, and the latch took about 4 ns to resolve it, so the logic loaded the
previous decision, kept the bit and went on to code 15. The same circuit with the detector mute
below returned 14 as well, in the normal start and in a restart with the LO running (commit
82bdb6f). The delay line of the logic clock is now
100 kΩ with 100 fF, about 7 ns to the inverter threshold at tt, and the code is still held about
90 ns before the next decision.

Q detector reading the settling of the output common mode
---------------------------------------------------------

A code-step deck outside the benches (whole circuit at tt, code 12 to 14 with no tone, working
tree of commit b2a93e9) showed a detector difference of +0.40 mV 50 ns after the step and +0.19 mV
93 ns after it, where the search now decides. A segment's switch kicks both pair gates by about
3 mV, they recover through 40 kΩ and 2 pF in about 80 ns, and the output common mode follows, 24
mV high at first. Each detector's gates are AC-coupled through 60 fF with 20 kΩ to the bias, so
they carry the common mode's slope as τ·dV/dt, which the Q detector reads as a lower amplitude.
With 5 kΩ in place of 20 kΩ the same deck gives +0.05 mV 93 ns after the step at tt, -0.02 mV
after the step from 16 to 8 at tt, and +0.14 mV after the step from 16 to 24 at slow. The gate
time constant falls to 0.3 ns and the detector's conversion gain by 3 % (detector bench at tt,
2.52 against 2.59 mV/dB).

Two other fixes were tried in the same deck and not kept:

- capacitors from the buffered code lines to both pair gates, sized to put back the kick of the
  step from 12 to 14 (1.7 fF a unit, 27.7 fF for d4). The kick of the larger segments is much
  less than a unit's share, so the step from 16 to 8 at tt came out worse (+0.12 mV against
  -0.02 mV), and at slow the step from 16 to 24 lifted the pair gates by 8 mV, the output common
  mode fell to 0.2 V and relaxed in a slow oscillation. The smallest cap_cmim (about 6 fF) could
  not have cancelled d1 and d0 either;
- a gate path twice as fast (20 kΩ bias and 140 kΩ feedback resistors, the same feedback
  factor): the common-mode loop oscillated after the step at tt.

Detector mute too weak at 16 µm
-------------------------------

The first input mute, a 16 µm pmos across each detector's gates behind the 60 fF coupling
capacitors, left the detector_lo bench's threshold at 0.1375 dB at slow, with the offset stored
while Q stood 1.5 dB above I (copies of the tree before commit 82bdb6f). At slow its on-resistance
is about 600 Ω, more than half the coupling reactance, so about 0.28 of the differential gate swing
remained while en was low. A 32 µm switch cut the threshold to 0.0375 dB at slow.

Detector gain lost to the mute's off capacitance
------------------------------------------------

With the 32 µm mute behind 60 fF the detector bench's gain at tt fell from 2.59 to 1.69 mV/dB,
because the switch adds about 19 fF on each gate and passes 0.67 of the tone to the gate where 0.85
passed before (copies of the tree before commit 82bdb6f). The coupling capacitors were raised to
75 fF, which restores 0.72 of the tone and a gain of 1.92 mV/dB at tt. The stored tone grows with
them, and the detector_lo bench reads 0.0625 dB at slow against 0.0375 dB with 60 fF. A larger
capacitor does not pay: 90 fF with a 40 µm switch also read 0.0625 dB at slow. Each RF node
carries 12 fF more than before (31 fF against 19 fF at tt, from an AC deck of the detectors alone).

Noise figure at the hot crossings: remedies measured on the balun
-----------------------------------------------------------------

The noise decks of the crossing runs on commit ac8176c, reduced to the worst state (quad 0,
vctrl 0.81 V) with the balun subcircuit swapped, split the output noise at slow_hot as: source
8.7 %, summer 37.9 %, integrator 31.3 %, balun 22.1 % (the CS device 8.8, the CG load 4.4, the
sink 4.4, the CS load 4.1; the CG device cancels). The balun's own noise is too small a share
for the plan's first remedy alone, and the later stages are reached through the output pole of
each load with about 0.4 pF of later blocks on it (the CG gain has a phase of -40 degrees). Three
attempts, in the working tree of ac8176c:

- the CS device doubled into half its load, the plan's first remedy, balanced with 400 fF on bn:
  11.07 dB at slow_hot, from 11.46. Not enough on its own;
- the CG gate 0.07 to 0.12 V below vdd (a 500 kohm divider against the 50 kohm filter) on top of
  the design below: 10.67 dB at slow_hot and 10.60 at fast_hot_low, against 10.49 and 10.56
  without it. The CG device was not short of headroom: it kept 0.40 V across it at fast_hot_low
  with the old balun and 0.33 V with the new, while the lower source took 90 mV from the sink at
  slow_hot. Not kept;
- the CG device at 2 mA into 150 ohm, wider for the same 20 mS (gm/I from 8 to 10), with the CS
  device at twice its current and gm into 75 ohm and the loads' poles matched by a cap on bn:
  the output level stays 0.3 V below vdd and the balun gives about 0.7 dB more gain at 2.45 GHz.
  Kept, with the CS coupling at 4 pF (the wider CS gate took 0.6 dB of the CS gain through 2 pF)
  and the input coupling at 14 pF (the wider devices on the input node cost 2 dB of S11, and the
  larger coupling won back about 0.25 dB).

On the drawn balun of commit 2f8c613 the noise bench reads 10.64 dB at slow_hot and 10.51 at
fast_hot_low, and on commit 8c4c6b6, without the delay on bp (below), 10.25 and 10.24; every
crossing and corner holds (Verification outside sign-off).

First drawing of the doubled CS device
--------------------------------------

Drawn with a CS device of 216 um, a 400 fF trim on bn and the CS coupling's bottom plate on the
input node, the extracted balun gave 10.77 dB at slow_hot and an S11 of -9.94 dB at fast in the
worst-state noise deck (working tree of ac8176c), where the netlist with the old wiring had
given 10.49 dB and -10.46 dB. The input node's wiring rose from 134 to 175 fF and bn's from 28
to 70 fF, so the 400 fF trim left bn 2 to 2.7 degrees behind. The trim is now 300 fF, the CS
device 200 um (the CS gain was up to 0.35 dB high) and the CS coupling's bottom plate on the
gate side, which leaves 159 fF on the input node: 10.64 dB and -10.04 dB.

Input coupling units over the kit's 30 um
-----------------------------------------

The first 14 pF input capacitor was drawn as nine units of 32.3 um. The kit's generator makes a
cap_cmim unit at most 30 um a side, so the units came out smaller than the column pitch that
layout/common.tcl computes from the asked size, the top-plate bars missed some units and LVS
failed at make (cap_cmim: 9 in the layout, 7 in the schematic; rf_in lacking a bottom plate).
The capacitor is now twelve units of 28 um in four columns, and the rf_in lead finds the first
column from the column count.

Balun bench loads left from the first integrator
------------------------------------------------

With the CS load half the CG load, bn needs twice bp's capacitance for the same pole, so the
trim on bn has to equal the later blocks' load and the balance depends on that load, where the
equal loads of the old balun did not. The balun bench (benches/balun.sp) modelled the integrator
as 1 pF into 50 fF, about 48 fF a side, and gave 8.70 degrees at tt with the 400 fF trim
(``signoff sim signoff/balun.toml balun --corner tt``, working tree of ac8176c), where the whole
circuit gave 2.07 degrees. An AC of the whole circuit at tt, slow and fast through 0 V probes
gave the extracted integrator's input as 216 to 232 fF a side (its coupling is 2 pF into the
gates and their wiring), the summer's as 143 to 151 fF (the bench's 145 fF) and the I detector's
as 19 fF (the bench's 6 fF). The bench now models 2 pF into 250 fF and 60 fF into 28 fF, and
the 300 fF trim of commit 2f8c613 gives 0.36, 1.20 and 1.00 degrees at tt, slow and fast in
the balun sign-off, and 0.40 to 1.34 degrees in the whole circuit over the three corners and
both hot crossings. The balance moves about 0.3 degrees for each 10 fF that the later blocks
add to both outputs, so a drawn summer or a change of the integrator's input must be followed
by the trim. Over tt, slow and fast the bench's balance spans about 2.4 degrees, the whole
circuit's about 1 degree, probably because the bench's loads are capacitors, which do not
follow the process corner as the later blocks' gates do (not checked).

Delay on bp kept from the old balun
-----------------------------------

Commit 2f8c613 kept the old balun's 45 fF delay on bp, which took off the phase lead that the CS
device's Cgd gives bn, beside its new 300 fF trim on bn, which delays bn: the two trims partly
cancelled, and both outputs carried capacitance that the balance did not need. In the
worst-state noise deck, with the delay on bp removed and the trim on bn made smaller, the
differential gain at the balun rose by about 0.45 dB and the noise figure fell from 10.64 to
10.26 dB at slow_hot and from 10.51 to 10.25 at fast_hot_low (working tree of 2f8c613). The
same change took S11 at fast from -10.04 to -9.99 dB (the input impedance follows the load on
the CG drain); a CS device of 190 um instead of 200 and input coupling units of 30 um (16 pF)
instead of 28 bring it to -10.12 dB in the sweep bench. Fixed on commit 8c4c6b6: no delay on bp, 209 fF on bn. The balun
sign-off reads 0.18, 1.18 and 1.26 degrees at tt, slow and fast there, and the whole circuit
0.14 to 1.12 degrees at tt, slow, fast and both hot crossings.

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

Calibration two codes high at slow
----------------------------------

With the later decision the cal bench returns the small-signal code at tt and fast, but at slow
it returns two codes more than the search on the small-signal ratios of the same circuit, so the
row cal_code reads 2 there. Three attempts, each a cal run at slow:

- the decision on the falling edge with the 7 ns logic clock and 5 kΩ detector gate resistors:
  code 23 against 21, 0.25 dB (working tree of commit 43129ea, with the balun and detectors of
  that commit);
- 2.5 kΩ detector gate resistors, with the new balun and the detector mute: code 24 against 22,
  0.29 dB (working tree of commit 94dc119);
- the pair gate resistors at 20 kΩ, which halves the 80 ns recovery of the pair gates after a
  code step: code 24 against 22, 0.29 dB. At tt the same change took the result from code 14
  against 13 with 0.20 dB to code 13 with 0.05 dB, and it was kept.

In the last trace the detector difference is flat at each decision: code 24 reads about
+0.05 mV, code 25 -0.55 mV, and the step from one code to the next is about 0.5 mV, so the two
codes are not a settling error. At the returned code the tone's Q/I at the basis-vector nodes
lies 0.12 dB below the small-signal Q/I, one code at slow, which is the integrator's compression
at the −20 dBm tone. The detectors read Q about 0.12 dB lower again, which the model's detector
bench, driven by clean equal tones, does not show. The imbalance of 0.29 dB stays inside the
function row's 0.5 dB.

The further 0.12 dB was the transient's own error. Over the first 260 ns of the cal deck at tt
(copy of the CI run's deck of commit 3beb47f), against gear integration at reltol 1e-5 (31,198
time points, 374 CPU-seconds), gear at the bench's reltol of 1e-4 (17,158 points, 203 s) read
the tone's Q/I at the basis-vector nodes 0.019 dB low and the detector difference 0.10 mV low,
about 0.05 dB at the detectors' 1.8 mV/dB; trapezoidal integration at 1e-4 (12,933 points, 172 s)
read them 0.006 dB and 0.03 mV low. Gear's error damps the tone at the rectifying detectors, and
more so at slow. With trapezoidal integration in the cal transient the calibration returns code
23 against 22 at slow with 0.132 dB, code 13 against 13 at tt with 0.037 dB and code 8 against 7
at fast with 0.139 dB (cal bench at each corner, working tree of commit f139480 with the changes
of this round), so the row holds at every corner. ``maxord`` 3 or 4 and ``bypass`` changed
neither the time points nor the results of the gear deck, so ngspice ignored them here.

Detector threshold past 0.1 dB with narrow 2.5 kΩ gate resistors
----------------------------------------------------------------

In the CI run of commit c5dae94 the detector_threshold row read -0.120 dB on mismatch sample 1 at
tt, where the 20 kΩ gate resistors had given -0.0625 dB (commit 82bdb6f). At 2.5 kΩ the gate's
high-pass corner lies near 600 MHz, so the tone at the gate depends on the resistor, and the
narrow rhigh (0.5 µm by 0.92 µm) mismatches by several percent. The resistors are now 2 µm by
3.68 µm, the same value at sixteen times the area, and the eight samples lie between -0.080 and
+0.070 dB (detector bench, tt, 8 samples, working tree of commit 8496d9e).

Operating points of slow mismatch samples in the model bench
------------------------------------------------------------

In the CI run of commit c5dae94, slow mismatch samples 8 and 13 of the model bench gave no value:
one operating point of the whole circuit's AC ended in a failed transient operating point, with
trouble at node ibias, after gmin and source stepping had failed. A rerun of eight slow samples
with 10 MΩ of output resistance on the 50 µA reference lost samples 7 and 8, one in the detector
block bench and one in the whole circuit's first operating point, where those operating points
now began with gmin stepping and skipped the direct Newton iteration (commits fa7c6c8 and
9ae7026). Both commits were reverted, so every operating point tries the direct iteration first
again, and the benches keep the reference's output resistance.

Whole-circuit operating points at slow: comparator storage with no DC path
--------------------------------------------------------------------------

The slow mismatch samples that lost an operating point, and the time that the slow corner cost
in every whole-circuit bench, had one cause. The benches hold en high, so the comparator's
storage switches are open, and its four storage nodes (yp, yn, xp, xn) reach DC only through
the leakage of the off switches, next to nothing at -20 °C. The matrix is then so near singular
that the direct iteration, gmin stepping and source stepping all failed on the whole circuit's
first operating point at slow, even from nodesets of the solution, and only the transient
operating point found it (26 CPU-seconds each; copy of the model bench's deck of slow sample 8,
CI run of commit 3beb47f). Each AC at a new code repeated this, so a slow model sample took 90
to 660 s in that CI run, where a fast one took 49 s on average, and sample 8 failed.

A shunt of 1 TΩ from every node to ground (``rshunt=1e12`` in the options of every
whole-circuit deck of the command benches) gives those nodes a path: 1 pA at 1 V, and a time
constant of 0.5 s on the 500 fF storage, far beyond the 1 µs of a calibration. The same
operating point then converged in 6 CPU-seconds by dynamic gmin stepping, and from nodesets by
the direct iteration alone. Eight slow samples and the slow nominal run of the model bench then
all ran, sample 8 among them, in 17.5 CPU-minutes in all (model bench at slow, 8 samples, working
tree of commit f139480 with the shunt), and the slow agree, core, noise, p1db and sweep runs took
133, 281, 126, 429 and 508 s where the CI run of commit 3beb47f took 279, 458, 320, 599 and 735
s. The calibrated codes did not move.

CI over 30 minutes after the work on the calibration
----------------------------------------------------

The CI run of commit 3beb47f took 2,995 s of wall time, and its husvec run 20,000 CPU-seconds.
From the run folders' time stamps, the model bench's 63 runs took 7,951 s (slow samples 90 to
662 s, tt 78 s and fast 49 s on average), the seven cal runs 5,574 s, the eleven detector runs
1,833 s, and sweep, p1db and core 1,095, 1,079 and 823 s, their slow runs two to three times
their tt runs. The flow took about 100 s; its folder holds files copied with the clone's time
stamps, which had made it look like 1,977 s. A 260 ns piece of the cal deck spent 173 of its
203 CPU-seconds loading the device models, 17 in factoring and 5 in solving, so a faster solver
cannot help: KLU had not finished that piece after 28 minutes. ``bypass`` and ``maxord`` left the
time points and results unchanged.

What was cut, each measured on copies of the CI run's decks or with ``signoff sim``:

- the 1 TΩ shunt for the comparator's storage nodes (above): a slow model sample now takes 78
  to 206 s, 115 s on average, and the slow agree, core, noise, p1db and sweep runs about 60 % of
  their earlier time;
- the benches that need only the calibrated code (noise, p1db, sweep, settling, and the cal
  bench's own check) run the search by AC over the five codes that it tries: 14 s in place of
  95 s at slow, with the same code;
- trapezoidal integration in place of gear in the cal transient (23 % fewer Newton iterations,
  and closer to the reference), in the detector decks and the model's detector bench with a
  40 ps largest step in place of 20 ps (36 % fewer iterations, the same thresholds), in the
  model's threshold bench (22 % less time), and in the core and p1db tones at 4 ps in place of
  2 ps (half the time);
- the detector threshold under mismatch on its own 875 ns deck, and the decisions deck ended at
  700 ns, where both ran 1,275 ns.

The CI run of commit 70490f4 on a clean clone then took 1,556 s of wall time, and its husvec run
10,629 CPU-seconds (177 CPU-minutes) and 1,453 s of wall time, with SIGNOFF PASS on every
configuration. A cal run now takes 443 s and a model sample 70 s on average.

Gm·Ro short at the fast_hot_low crossing
----------------------------------------

``make -j8 crossings`` on commit ac2fd98 read Gm·Ro at code 31 of 29.86 at fast_hot_low (ff,
85 °C, 1.08 V, bcs passives) against the 30 that the row asks at the locked corners; commit
8d6c605 had read 30.2 there. The figure is Gm over the real part of the admittance at the
basis-vector node at 245 MHz, and everything on qp and qn adds to that real part. The summer's
80 kΩ gate bias resistors sit behind 3.5 pF, a short at 245 MHz, so each adds 12.5 µS, about 1 %
of the integrator's own output conductance at code 31.

One attempt, not kept: the four resistors at 160 kΩ (commit f416325). Gm·Ro then read 30.19 at
fast_hot_low and at least 30.19 at every crossing, and the LO-timing, restart, ramp and settling
runs on that commit returned the normal codes. But the CI run of commit fcdb927 returned code 24
at slow where the search on the small-signal ratios gives 22, with 0.275 dB, and the row
cal_code failed; the summer's gate bias then settles with 0.56 µs in place of 0.28 µs, inside
the calibration. Both commits were reverted.

A second attempt, not kept: the loss-cancelling devices XMxp and XMxn from 1.64 µm to 1.76 µm
(working tree of commit eae117a, schematic and layout). Gm·Ro read 30.71 at fast_hot_low, and
the residual conductance at code 0 kept its sign at fast_cold (Re(I/Q) of -0.013 at 245 MHz, core
bench with a code-0 record added). But the cal bench at slow again returned code 24 against 22,
with 0.285 dB, so the device was set back. The slow search sits one code above the small-signal
search in the circuit as kept, and a small change on qp and qn moves it by one more.

The third attempt is kept: the same devices at 1.70 µm (commit a67a15b), half the second step.
The core bench reads Gm·Ro of 30.28 at fast_hot_low, 36.2 at slow_hot, 50.9 at fast_cold, 38.5
at slow_bcs and 44.1 at fast_wcs, and the cal bench returns 13, 23 and 8 at tt, slow and fast,
against 13, 22 and 7 from the small-signal search, with 0.036, 0.132 and 0.138 dB, as before.

Planted model fault that stopped the model from running
-------------------------------------------------------

The planted fault that wires both inputs of the Q detector to qp made the model's detector bench
fit a negative power law for the Q detector once the detectors were muted and their gate
resistors changed, and the compiled model refused the parameter, so the faulted runs ended in an
error and the fault was not counted as caught (CI run of commit c5dae94). The fault is now the Q
detector's en pin tied to vss, which keeps its mute closed; the model then reads 2.21, 0.76 and
3.21 dB on imbalance_nominal at tt, slow and fast (model bench on a patched copy of the working
tree of commit 8496d9e).

Gain cells and the CI time
--------------------------

The gain control that the specification foresees was built on a line of its own (branch
``gain``, commit 39cc3ff) and not merged. Each quad device of the summer became a fixed 256-unit
cell and eight sign cells of 128 units down to 1, whose two gate lines a pair of pmos switches
crosses, with a decoder table in the logic (design review cases N1 and N2), quads 0.2 µm long and
40 Ω loads. ``signoff run signoff/husvec.toml`` on that line met every gain row at tt, slow and
fast: 15.43 to 15.56 dB of range, an RMS error of at most 0.056 dB against 0.5 dB a code, steps
of 0.37 to 0.67 dB, at most 1.05° of phase change at 45 degrees and at most 0.008 dB of Q/I
movement over the codes; the model's gain input met the transistors within 0.14 dB at code 0,
and the planted gain-cell fault was caught.

Two things keep it out of this line.

Under mismatch the law misses its row. The 4 fixed-seed samples at tt gave an RMS error of 0.095
to 0.27 dB against 0.1, the worst at the I and Q vectors. There one quad alone carries the
output, and a sign cell's strong device is a different transistor in each of its two states, so
every cell's mismatch enters the output, about four times over at code 0, where the output is
the difference of large currents. At 45 degrees the two quads' errors partly average, 0.043 to
0.13 dB. The kit's mismatch model draws a length error of 2 nm for each instance whatever its
width, which bounds what wider cells buy; 0.4 µm quads did no better on the summer alone.

The cells also cost more CPU time than the CI has. They add 144 transistors to the 248 of the
whole circuit, and every whole-circuit transient and operating point carries them. The husvec run
took 273.6 CPU-minutes and 2,270 s of wall time, against 176 CPU-minutes and 1,447 s in the CI
run of commit b9fd814 (model bench 98 against 67 CPU-minutes, cal bench 93 against 56, the gain
bench 11), so the whole CI run would take about 2,360 s against 1,800. A 250 ns cut of the cal
transient spent 155 s loading devices against 85 s, over the same 12,000 time points, so the
cost follows the transistor count.

A cheaper cell does not come from the plan's other choices. A dump copy with drains split
between out_p and out_n needs three times the devices of a sign cell, and 31 thermometer cells
far more; on the summer alone a 256-unit cell that dumps at low gain did worse under mismatch,
0.04 to 0.31 dB. Holding the cell lines on their default through large resistors, so that one
switch a line would do, needs about 2 MΩ a line to keep the crossed lines within 0.5 % of their
weight, hundreds of micrometres of rhigh for each of 32 lines.

Start-up of the whole circuit held back by the balun's bias
-----------------------------------------------------------

The start-up bench once held only the bias cell and the integrator, with resistor dividers from
vdd in place of the balun and the reference present from zero, and read 204, 313 and 193 ns at
tt, slow and fast. On the whole analog circuit as the top level wires it, with the reference
following the 100 ns supply ramp, the same row read 821, 1157 and 597 ns against 500 ns (startup
bench, commit e1fb5b9). The bias cell settled within about 120 ns and the balun's bias did not.
The CG gate charged through 50 kΩ into 2 pF. The replica servo charged its 2 pF output and,
through 20 kΩ, the 4 pF CS coupling capacitor, from only part of its 25 µA tail: until the CS
gate rises, dcs sits at vdd, and at slow that lifted the input pair's sources above the drains
of its 4 µm diode loads, so the other input took a third of the tail. bn fell by 0.3 V up to
900 ns after the ramp, the integrator's input coupling passed the step to the pair gates, and
the outputs took 100 to 200 ns more to recover.

The CG gate filter is now 5 kΩ and the CS bias resistor 2 kΩ of rppd. The servo runs on a 50 µA
tail, with 16 µm diode loads and mirrors that keep their drains above the pair's sources, and a
2 µm nmos diode and mirror that keep the output mirror's drain near its diode's level. The bn
trim capacitor grew from 209 to 220 fF to take back the phase lead of the smaller bias resistor. The
row then read 266, 403 and 191 ns, and at most 365 ns at the crossings, with the servo holding
bn within 2.6 mV of bp and a phase margin of at least 83° (commit 4790cc5).

Attempts that were not kept, each run on the start-up bench at the three corners and the five
crossings with the extracted netlist edited:

- a servo output capacitor to vdd, which lifts the CS gate with the supply: 397 ns at slow, but
  472 ns at fast_wcs, where the gate overshot and bn fell to 0.28 V;
- output mirrors of two: 361 ns at slow, but a servo phase margin of 49° at slow with 1 µm loads,
  because the CS bias resistor's zero flattens the loop gain up to the loads' pole, and bn 15 mV
  from bp at fast with 0.5 µm loads;
- a 75 µA tail, which left bn 40 mV from bp at slow_hot;
- a pmos input pair on divided replica drains, whose tail had no room at slow.

A single-finger pmos of 32 µm lies outside the model's range and carries less current than one
of 16 µm (a deck at ss and −20 °C), which made one attempt read a short start-up with the CS
device off. The start-up bench now prints a time only from a settled end state, with bn within
30 mV of bp.

Calibration at slow within the transient's error
------------------------------------------------

With that balun the cal bench at slow returned code 24 against the small-signal search's 22, 0.284
dB, where the old balun had returned 23 (cal bench, slow, working tree of commit e1fb5b9 with the
new balun). Ten variants of the new balun's values returned 24 as well: the bias resistor at 1, 3
and 4 kΩ of rppd and about 8 kΩ of rhigh, the gate filter at 10 kΩ, the trim capacitor at 12.0 and
12.2 µm, the tail at 37.5 µA, 12 µm loads and a 2.5 pF servo capacitor. So did each of the four
changes reverted alone. The old servo with the old bias resistor returned 23, and 24 again once the
old gate filter was added too. The search decides code 24 on a detector difference of a few tens of
µV, inside the error of the transient at reltol 1e-4. At reltol 3e-5 and at 1e-5 the slow corner
returns 23 with 0.132 dB for the new balun and for the old, and at 1e-5 tt and fast return 13 and 8,
the codes of 1e-4. The cal bench now runs the ss process at reltol 3e-5, with about 1.5 times the
time points.

Constraints that timed cmp from the wrong edge
----------------------------------------------

The flow's constraints said that the comparator decides on the rising edge and holds cmp until
the next one. They launched cmp on the rising edge of the logic clock with at most 20 ns of input
delay, and gave the code outputs 45 ns before a decision on the rising edge. The circuit decides
on the falling edge of clk and the logic loads the decision on the falling edge of clk_cal, 5.5
to 14.1 ns later (detector bench at fast and slow), while cmp settles up to 4.0 ns after the clk
edge (whole-circuit calibration). Against the logic clock cmp therefore arrives 44 to 47 ns
after its rising edge, and the reported worst setup slack, 3.96 ns on the code outputs, did not
time the path from cmp at all: a routed path from cmp 25 ns slower would have passed. The logic
bench could not show it, because its comparator model decides on the falling edge and its logic
runs on a copy of clk delayed 7 ns, as the circuit does.

The constraints now give the macro's clk as a virtual clock that launches cmp on its falling
edge, and the logic clock with the delay of clk_cal, and the flow prints the slack of the cmp
path as a row of its own. A first version gave both clocks the same ideal edges and carried the
whole delay as source latency. The timer then paired each decision with the clk_cal edge one
period later and the flow's repair put about 70 hold buffers, 45 ns of delay, on cmp. The logic
clock's waveform now carries the shortest delay and its source latency the rest. The routed
logic then has 0.84 ns of setup slack on the cmp path at slow, its worst path (``make flow``,
commit 225c4a1).
