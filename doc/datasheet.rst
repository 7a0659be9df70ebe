husvec datasheet
================

husvec is a self-calibrating 360° vector-sum phase shifter for 2.4 to 2.5 GHz, built in IHP
SG13G2 from sg13_lv devices on a 1.2 V supply. An active balun makes the 0° and 180° basis
vectors from a single-ended 50 Ω input, and a gm-C integrator turns them into the 90° and 270°
vectors. A Gilbert-type summer weights one I and one Q vector with a control voltage and adds
them into resistive loads. Two pins choose the quadrant and one voltage sets the phase within
it.

The integrator's Gm drifts with process and temperature, so the amplitude of Q against I is
calibrated after every power-up. You raise en with the LO at the input, and a binary search over
a 5-bit current DAC sets the integrator's Gm until Q matches I.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Value
   * - Supply (vdd to vss)
     - 1.08 to 1.32 V, 1.2 V nominal
   * - Temperature
     - −20 to 85 °C
   * - Frequency
     - 2.4 to 2.5 GHz, figures at 2.45 GHz
   * - Reference current into ibias
     - 50 µA, sunk by the macro
   * - Calibration clock at clk
     - 10 MHz
   * - LO at rf_in during calibration
     - −20 dBm available from 50 Ω
   * - Load on out_p and out_n
     - 100 fF each

The results are given at the three corners of the sign-off below. The crossings of the supply,
temperature and passive ranges that these corners do not reach were run outside sign-off (see *Verification outside sign-off*, section
*Crossings of the ranges*).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 20 32

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.2 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.08 V
     - −20 °C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 85 °C
     - bcs

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - rf_in
     - input
     - single-ended RF input, 50 Ω, AC-coupled on chip
   * - out_p, out_n
     - output
     - differential output from the resistive loads, each for up to 100 fF
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - ibias
     - input
     - 50 µA reference current sunk by the macro
   * - clk
     - input
     - 10 MHz calibration clock
   * - en
     - input
     - asynchronous enable, low clears the search and a rising edge starts calibration
   * - quad1, quad0
     - input
     - quadrant select, full logic levels
   * - vctrl
     - input
     - phase control voltage, 0 V to vdd
   * - done
     - output
     - high when calibration is done
   * - code4 to code0
     - output
     - calibrated code for test, where 0 or 31 means that the search hit the end of its range

Phase control
-------------

With quad = 00 the output lies between 0° and 90°, with 01 between 90° and 180°, with 11
between 180° and 270°, and with 10 between 270° and 360°. Within a quadrant the phase moves
monotonically with vctrl, and adjacent quadrants meet at the basis vectors, so the four
quadrants cover 360° without a gap. The phase moves little near both ends of the vctrl range.
At tt it moves by less than 2° below 0.3 V and by about 2° above 0.9 V (sweep bench, tt, CI run
of commit bed58d4), so most of each
quadrant lies between those two voltages.

.. figure:: plots/phase_vs_vctrl.png

   Output phase against vctrl in the four quadrants, small-signal at 2.45 GHz at the calibrated
   code (sweep bench, tt, CI run of commit bed58d4).

The insertion gain changes by about 1.3 dB over phase at tt (9.10 to 10.36 dB, sweep bench, tt,
CI run of commit bed58d4). It is lowest at
the basis vectors, and the states between I and Q differ by about 0.5 dB because Q sits about
4° beyond quadrature.

.. figure:: plots/gain_vs_phase.png

   Insertion gain over the output phase, every point of the same sweep (sweep bench, tt, CI
   run of commit bed58d4).

Calibration
-----------

Calibrate after every power-up, before you use the output. The code is not corrected for a later
change of the supply, so calibrate again (en low, then high) after the supply moves. With the
code held, a move of the supply from 1.2 V to 1.08 V, or between the ends of its range, takes the
imbalance past its limit. The sequence is:

1. Bring up vdd, ibias and clk with en low, and keep en low for the time given in the table
   below. While en is low, the code rests at 16, done is low, the detector inputs are muted, and
   the comparator's two preamplifier stages store the offset of both detectors and of
   themselves. The LO may run during this time.
2. Raise en, with the LO at the input from then on. en passes a two-flop synchroniser clocked on
   the falling edge of the logic clock.
3. On each following falling edge of clk the comparator decides, and about 7 ns later the logic
   loads the decision on a delayed copy of clk that the comparator makes. One bit is decided a
   clock period from the MSB down, so each code is held about 90 ns before it is judged.
4. done rises and the half-LSB segment of the DAC turns on. You can then remove the LO and set
   quad and vctrl.

Keep quad and vctrl fixed while the search runs. The summer's input pairs run at constant
current, so the imbalance after calibration does not depend on the phase state that you choose
afterwards.

If en falls at any time, the search clears at once and the code returns to 16. en must then
stay low for the restart time in the table below before it rises again. The LO may keep running
through it, because the detectors are muted while en is low. A code of 0 or 31 means that the
search hit the end of the DAC range, and the imbalance may then exceed its limit.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12 14

   * - Timing
     - Min
     - Typ
     - Max
     - Unit
   * - en low after vdd, ibias and clk are valid
     - 600
     -
     -
     - ns
   * - en low before a restart
     - 300
     -
     -
     - ns
   * - LO start after the rising edge of en
     -
     -
     - 0
     - ns
   * - rising edge of en to done
     -
     - 660
     - 1000
     - ns

The time to done is 656 to 664 ns at the three corners (cal bench, CI run of commit bed58d4).

The start-up figures and the 600 ns assume a supply that ramps from 0 V to its final value in
100 ns, with ibias following it. From that ramp the whole analog circuit settles to 10 mV of its
final output common mode 266, 403 and 191 ns after the ramp starts at tt, slow and fast (startup
bench, commit 4790cc5), and at most 365 ns at the crossings of the ranges. ``make ramp``
ramps the supply with every bias cell starting from zero and raises en and the LO 600 ns after
the supply is valid. On commit a00f0d5 it returned codes 13, 23 and 8 at tt, slow and fast, the
codes of the normal start, with the same imbalance. The slow corner returned its normal code 23
with en 500 ns after the supply, and code 22 with en 400 or 300 ns after it; tt and fast
returned their normal codes with en 400 ns after it. The 600 ns therefore leaves 100 ns over the
slowest corner.
From a 1 ns ramp the circuit settles 198, 331 and 131 ns after the supply is valid, and from a
10 µs ramp 139, 157 and 110 ns (``make startup-ramps``, commit 4790cc5).

The detectors are muted while en is low, so an LO that runs then is not stored with the offset.
With the tone on and Q 1.5 dB above I through the 300 ns en-low time, the comparator's threshold
afterwards lies within 0.07 dB at every corner (row detector_threshold_lo, CI run of commit
bed58d4). ``make -j8 lo-timing`` ran the LO 20 ns before en, 100 ns after it and through a
restart at tt, slow and fast on commit a00f0d5. Every run returned the code of the normal start
at its corner, 13, 23 and 8, except at slow with the LO before en and through a restart, which
returned 22, the code of the search on the small-signal ratios, with 0.013 dB.

The trace below shows one calibration at tt. en and the LO rise at 100 ns, the first decision
falls at 350 ns, and the search tries codes 8, 12, 14 and 13 before it returns 13 with done at
759 ns, the code that a search on the small-signal ratios returns, with 0.037 dB left. Each code
step disturbs the detector difference for a few tens of nanoseconds, and the comparator decides
at the end of each clock period, about 90 ns after the step.

.. figure:: plots/cal_trace.png

   One calibration at tt: the code, the difference of the I and Q detector outputs (deti − detq)
   at the comparator's inputs, the comparator output and done (``make cal-trace``, tt, on the
   tree of commit 9e9e344, whose circuit and cal bench are those of commit ac2fd98).

Results
-------

The table gives every row of the sign-off at every corner, from the CI run of commit bed58d4 on
a clean clone, whose verdict was SIGNOFF PASS for every configuration. The
README's results table comes from the same run. The netlist column says what each bench simulates:

* whole circuit: the extracted balun and integrator core (capacitance only), with the bias,
  integrator control, summer, detectors and comparator as schematics with estimated wire loads,
* extracted core: the extracted integrator core with the schematic bias and integrator control,
* extracted balun: the extracted balun with the schematic bias,
* schematic: schematics only,
* model: the Verilog-A model, whose parameters come from block benches of the whole circuit,
  the extracted integrator core and the schematic detectors and comparator at the same corner
  and mismatch sample.

Every figure holds for the extracted netlists with each device's fingers merged, as the benches
simulate them. The kit's model gives a device with ng fingers less capacitance than the same
fingers as separate devices, so the finger-by-finger netlist that Magic writes reads less Q/I at
each code and less quadrature error, and with it the DAC does not reach Q = I at ss, 85 °C and
1.08 V.

Note that signoff's own netlist label reads schematic for every analog row, because it labels a
row schematic whenever any cell of its bench is one, and every bench here holds at least one.
The logic rows run at no analog corner, and the flow times its own slow and fast corners, which
are the kit's standard-cell corners (1.08 V at 125 °C and 1.32 V at −40 °C).

.. list-table::
   :header-rows: 1
   :widths: 36 12 10 10 10 22

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Netlist
   * - quadrature error at the calibrated code (deg)
     - at most 7
     - 4.07
     - 3.41
     - 4.49
     - whole circuit
   * - integrator Gm·Ro at code 31
     - at least 30
     - 47.8
     - 39.2
     - 42.8
     - whole circuit
   * - largest phase gap over 360° (deg)
     - at most 2
     - 0.999
     - 0.999
     - 0.999
     - whole circuit
   * - minimum insertion gain over phase (dB)
     - at least −4
     - 9.1
     - 9.16
     - 7.95
     - whole circuit
   * - worst noise figure over the phase states (dB)
     - at most 11
     - 8.91
     - 8.54
     - 9.81
     - whole circuit
   * - rising edge of en to done (ns)
     - at most 1000
     - 659
     - 664
     - 656
     - whole circuit with the logic
   * - imbalance after calibration (dB)
     - at most 0.5
     - 0.037
     - 0.132
     - 0.138
     - whole circuit with the logic
   * - the same under mismatch, worst of 4 samples (dB)
     - at most 0.5
     - 0.121
     -
     -
     - whole circuit with the logic
   * - returned code less the code of a search on the small-signal ratios
     - within 1
     - 0
     - 1
     - 1
     - whole circuit with the logic
   * - the same under mismatch, largest of 4 samples
     - within 1
     - 1
     -
     -
     - whole circuit with the logic
   * - supply power after calibration (mW)
     - at most 32 at tt
     - 26.6
     - 20.1
     - 34.6
     - whole circuit with the logic
   * - imbalance after calibration under mismatch, worst of 20 samples (dB)
     - at most 0.5
     - 0.226
     - 0.198
     - 0.231
     - model
   * - the same, worst from 2.4 to 2.5 GHz (dB)
     - at most 0.8
     - 0.401
     - 0.377
     - 0.409
     - model
   * - imbalance after calibration without mismatch (dB)
     - at most 0.5
     - 0.05
     - 0.06
     - 0.119
     - model
   * - model against transistors, insertion gain at the 45° state (dB)
     - at most 0.5
     - 0.0118
     - 0.135
     - 0.0755
     - model and whole circuit
   * - common-mode loop phase margin (deg)
     - at least 45
     - 61.8
     - 72.6
     - 57.8
     - extracted core
   * - offset loop phase margin (deg)
     - at least 45
     - 111
     - 114
     - 112
     - extracted core
   * - balun servo phase margin (deg)
     - at least 45
     - 97.3
     - 92.9
     - 101
     - extracted balun
   * - start-up to 10 mV of the final common mode (ns)
     - at most 500
     - 266
     - 403
     - 191
     - whole circuit
   * - wrong comparator decisions at ±0.2 and ±0.05 dB
     - at most 0
     - 0
     - 0
     - 0
     - schematic
   * - detector threshold, 8 samples (dB)
     - within ±0.1
     - −0.0801 to 0.0699
     -
     -
     - schematic
   * - detector threshold with the LO on while the offset is stored (dB)
     - within ±0.1
     - 0.0301
     - 0.0699
     - 0.0301
     - schematic
   * - failed checks of the logic's self-checking bench
     - at most 0
     - 0
     -
     -
     - logic, Icarus and Verilator
   * - outputs unknown after reset
     - at most 0
     - 0
     -
     -
     - logic, Icarus
   * - setup slack of the routed logic, slow and fast, 5 % derate (ns)
     - at least 0
     - 0.835
     -
     -
     - routed logic
   * - hold slack of the routed logic, slow and fast, 5 % derate (ns)
     - at least 0
     - 0.132
     -
     -
     - routed logic
   * - setup slack from cmp, launched on the falling edge of clk, slow and fast (ns)
     - at least 0
     - 0.835
     -
     -
     - routed logic
   * - routing and DRC violations of the routed logic
     - at most 0
     - 0
     -
     -
     - routed logic
   * - S11 (dB), stretch
     - at most −10
     - −10.5
     - −10.8
     - −10.2
     - whole circuit
   * - input P1dB at the 45° state (dBm), stretch
     - at least −15
     - −18.9
     - −19.7
     - −16.4
     - whole circuit

In this run every row was met, and the stretch row for input P1dB misses by 1.7 to 4.9 dB,
because the output compresses first. The supply power is judged at tt alone, and the slow and
fast figures are given for your budget from the same runs. Note that the fast corner draws
34.6 mW. The detector threshold row gives the lowest and highest of its eight samples.

Calibration accuracy on the model
---------------------------------

The imbalance rows under mismatch and over the band are shown on the model, because a
transistor-level calibration takes about 7 CPU-minutes. Every model sample first measures its
parameters on block benches: the whole circuit's small signal over the integrator segments and
the summer's control range, the extracted integrator alone at the calibration tone and 20 dB
below it, each detector's lift and exponent with the tone on, as the top level wires them, and
the comparator's residual threshold after offset storage. The comparator noise is a seeded
source, one Gaussian value each clock period, sized from ``.noise`` of the detectors and
preamplifier while en is low. ngspice transients carry no device noise, so this is an estimate,
0.097 to 0.104 mV rms at the comparator input at tt and slow and 0.119 to 0.139 mV at fast, or
about 0.05 dB (model bench, 20 samples at each corner, CI run of commit cb84b8e). The model then calibrates with the logic
in d_cosim and reads its imbalance small-signal at the returned code.

Over 200 mismatch samples at tt the imbalance at 2.45 GHz has a mean of 0.067 dB, a standard
deviation of 0.053 dB and a worst value of 0.234 dB, and the band imbalance reaches 0.408 dB. The
returned codes lie between 8 and 17, so no sample reaches the end of the DAC range. The worst
sample is among the first 20, which the sign-off runs, so the 20-sample worst and the 200-sample
worst are the same. That run was made on commit 0794f87, before the work on the calibration's
timing, and was not repeated. In the CI run of commit bed58d4 the model's 20 samples at tt reach
0.226 dB and the transistor-level calibration gives 0.031 to 0.121 dB over its four mismatch
samples at tt, within the model's spread.

The model leaves out the settling of the integrator after each code step, which the
transistor-level search now waits out. Without mismatch the model returns the transistors' code
at tt and fast, and one code below them at slow (22 against 23). There the whole circuit's tone
Q/I at the returned code lies 0.088 dB below its small-signal Q/I, where the model's integrator
block bench gives 0.041 dB of compression (agree, cal and model benches, CI run of commit
bed58d4).

.. figure:: plots/model_imbalance.png

   Imbalance after calibration at 2.45 GHz and its worst value from 2.4 to 2.5 GHz over 200
   mismatch samples of the model at tt (``make model-mc``, tt, commit 0794f87).

Calibration logic
-----------------

The search in ``rtl/husvec_cal.sv`` is checked by a self-checking testbench under Icarus and
Verilator against a comparator model with a balance point and an offset. It covers every balance
point from below code 0 to above code 31, a stuck comparator, which ends at code 0 or 31 with
done, en low pulses from 1 ns to 1 µs, en falling at each of the five decisions, and en within
1 ns of both clock edges. A reset test in Icarus reads code and done after en falls, with the
clock stopped and over the following clock edges. In simulation, note that en held low by a
declaration with no edge leaves the outputs unknown until the first falling clock edge, while
a driven fall of en clears them at once, as the asynchronous clear does in the circuit.

The logic goes through the kit's stock OpenROAD flow to a routed block of 158 × 159 µm, set by the
stock power ring. Its constraints launch cmp on the falling edge of clk with the comparator's
decision time, at most 4.0 ns, and capture it on the falling edge of clk_cal, which follows clk
by 5.5 ns at fast to 14.1 ns at slow (detector bench, commit 225c4a1). They give the DAC, the
integrator and the detectors 80 ns of each period after a code change, and pair the latest
decision with the earliest clk_cal. The worst setup slack is
that of the path from cmp at the slow corner, and the worst hold slack is on done.

Noise figure
------------

The noise figure is referred to a 290 K source and comes from ``.noise`` at the calibrated code
with the half-LSB segment on. ngspice has no periodic noise analysis, so the figure is an
estimate with the clocked comparator at its operating point.

The bench evaluates twelve states, at a quarter, half and three quarters of vdd in each
quadrant. Because the phase moves little near the ends of the vctrl range, the states at a
quarter and three quarters lie within 7° of the basis vectors, and the states at half of vdd lie
near 45° within each quadrant. The states near 90° and 270° are the worst, about 1.6 dB above
those near 0° and 180°.

.. figure:: plots/noise_figure.png

   Noise figure of the twelve states against their phase, taken from the sweep bench at the same
   corner and vctrl (noise and sweep benches, tt, slow and fast, CI run of commit bed58d4).

With the balun's CS device doubled into half its load, the noise figure at the two hot
crossings of the ranges is 10.41 dB at slow_hot (ss, 85 °C, 1.08 V) and 10.51 dB at fast_hot_low
(ff, 85 °C, 1.08 V), and at most 10.51 dB at all five crossings (noise bench, ``make -j6
crossings.noise.CORNER`` on commit 4790cc5). At the three corners it is 8.91, 8.54 and 9.81 dB
(CI run of commit bed58d4).

Layout
------

The balun and the integrator core are drawn, clean in DRC and LVS, and simulated extracted in
every whole-circuit bench. The other blocks are not drawn yet. The plots are drawn by ``make
layout-plots`` from the GDS that ``make`` writes, the balun at commit 4790cc5 and the integrator
core at commit 8d6c605.

.. figure:: plots/balun_layout.png

   Layout of the balun, 322 × 173 µm.

.. figure:: plots/integrator_core_layout.png

   Layout of the integrator core, 498 × 203 µm.

Redrawing the plots
-------------------

The plots are drawn with gnuplot (package gnuplot-nox) by the Tcl scripts in ``tools/``, from
the records that the benches leave in their run folders. ``make plots`` redraws the sweep and
noise plots from a sign-off run, the calibration trace when ``make cal-trace`` has run, and the
imbalance histogram when ``make model-mc`` has run. Name the run that you plot, because every
title carries it, for example::

    make plots PLOT_SPEC=<run>/husvec/spec PLOT_RUN="CI run of commit bed58d4"

A script stops with an error when its records are missing, garbled, or disagree with the figure
that the bench printed, and then draws nothing.
