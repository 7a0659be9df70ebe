# husvec

husvec is a self-calibrating 360° vector-sum phase shifter for the 2.4 to 2.5 GHz band of a
beam-steering radar sensor, built in IHP SG13G2 from sg13_lv devices on a 1.2 V supply. An active
balun makes the 0° and 180° basis vectors and a gm-C integrator turns them into the 90° and 270°
vectors. A Gilbert-type summer weights and adds one I and one Q vector into resistive loads. At
enable, the LO drives the input and a binary search sets the integrator's Gm so that the I and Q
vectors have equal amplitude.

```
            +-------+  bp,bn  +------------+  qp,qn
rf_in ----->| balun |----+--->| integrator |----+------||----+
(50 ohm)    +-------+    |    | OTA, CMFB, |    |            v
                         |    | code DAC   |    |       +--------+
                         |    +------------+    |       | summer |---> out_p, out_n
                         +------------||--------|------>|        |
                         |             ^ code   |       +--------+
                         ||            |        ||        ^    ^
                    +---------+   +-------+ +---------+  quad vctrl
                    | peakdet |   |  cal  | | peakdet |
                    |   (I)   |   | logic | |   (Q)   |
                    +---------+   +-------+ +---------+
                         |            ^ cmp      |
                         +----> comparator <-----+
```

RESULTS_TABLE

## Commands

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Icarus Verilog 13, Tcl 8.6 and the
`signoff` command, the project's sign-off tool. `signoff` judges every figure against the
locked limits, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the open list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the calibration logic for d_cosim from `rtl/` |
| `make sim` | runs the whole-circuit calibration at typical and prints the code, the time to done, the imbalance, and the output gain and phase in the four quadrants |
| `make check` | runs `signoff run` on every configuration in `signoff/` |
| `make test` | runs the tests of the project's measurement code |

The test command that CI runs is `make check test`, after `make`.

## Ports

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | single-ended RF input, 50 Ω, AC-coupled on chip |
| out_p, out_n | output | differential output from the resistive loads, each for up to 100 fF |
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 50 µA reference current sunk by the macro |
| clk | input | 10 MHz calibration clock |
| en | input | asynchronous enable; low clears the search, a rising edge starts calibration |
| quad1, quad0 | input | quadrant select, full logic levels |
| vctrl | input | phase control voltage, 0 V to vdd |
| done | output | calibration done |
| code4 to code0 | output | calibrated code; 0 or 31 means that the search hit the end of its range |

With quad = 00 the output lies between 0° and 90°, with 01 between 90° and 180°, with 11 between
180° and 270°, and with 10 between 270° and 360°. Within a quadrant the phase moves
monotonically with vctrl, and adjacent quadrants meet at the basis vectors.

## Calibration

Hold en low while the supply, ibias and clk come up, with no tone at the input. The comparator's
preamplifier stores the offset of both detectors and itself during this time. en must stay low
for at least 500 ns after the supply is valid, and every later en-low period, a restart too,
must also be free of tone and last at least 300 ns. Apply the LO (−20 dBm available from 50 Ω)
with the rising edge of en. The search decides one bit on each falling edge of clk from the MSB
down, and done rises 650 ns after en. With done the half-LSB segment turns on.

Keep quad and vctrl fixed during calibration. The summer's input pairs run at constant current,
so the imbalance after calibration does not depend on the phase state.

## Definitions

Insertion gain is the differential output voltage over the voltage that the 50 Ω source would
put on a matched input. The 45° state is quad = 00 with vctrl at vdd/2. Imbalance is the ratio of
the differential Q and I amplitudes at the basis-vector nodes, small-signal at 2.45 GHz, at the
code that the calibration returns. Quadrature error is the distance of the phase of Q against I
from 90°. Noise figure is the worst of eight phase states, two in each quadrant, from `.noise`.

## Verification

CPU_TABLE

Open items, each with its reason, are listed in `signoff/pending`, and CI prints them. The
design review and its coverage are in `doc/design_review.rst`, and the failures met in design
are in `doc/failures.rst`.
