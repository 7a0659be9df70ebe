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
