.. ---------------------------------------------------------------------------
.. io_study.rst
.. IO pad transients on the kit's diode models
.. ---------------------------------------------------------------------------

=========================
IO pad transient study
=========================

1 Design
========

The study asks whether ngspice 45 can run transients of the IO pads with the
kit's model cards and netlists as they are. It runs the two pads that CI
builds, sg13g2_IOPadOut4mA from c2p to pad and sg13g2_IOPadIn from pad to
p2c, at typ_1p2V_3p3V_25C: vdd 1.2 V, iovdd 3.3 V, 25 C, section mos_tt of
cornerMOSlv and cornerMOShv, res_typ of cornerRES and dio_tt of cornerDIO.
Each pad is the flat netlist of ``hence_aged/pads/flat.py``, with the rppd
terminal sub! tied to iovss. ``make io-study`` runs the whole study through
``hence_aged/pads/study.py`` and writes its record to
``build/io_study/study.json``.

Every run is one ngspice batch run through ``spice.run_deck``, which stops a
transient at a count of accepted time points. The study sets that count for
each run to four times its window over its maximum step, plus 1,000, so a
run that needs more than four times the points of a plain run ends as an
error that names its deck and log. Each run ends in one of the following
outcomes.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Outcome
     - Meaning
   * - converged
     - The transient reached its stop time. On a pad the output ended within
       2% of its swing from the final rail and crossed its middle level, and
       the 50% to 50% delay was read
   * - count bound
     - ``spice.run_deck`` stopped the transient at its count. The table gives
       the time it had reached
   * - timestep too small
     - ngspice gave up with "Timestep too small". The table gives the time
       and the node that ngspice named, without the testbench's ``xdut`` and
       ``#internal``
   * - failed
     - Anything else, with run_deck's message (no run of the study ended so)

The study writes its decks from the following templates.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Deck
     - Contents
   * - ``hence_aged/decks/pad_study.sp``
     - One edge of one pad: supplies, a straight input ramp whose 10-90%
       time is the index slew after 1 ns at the first level, the index load
       on the output, and the delay from 50% of the input swing to 50% of the
       output swing. The window after the ramp is twice the kit's delay and
       transition at the point plus 1 ns, at a maximum step of 10 ps
   * - ``hence_aged/decks/pad_study_step.sp``
     - One step of the reduction (Section 3), 8 ns at a maximum step of
       10 ps, bounded at 4,200 points
   * - ``tests/cases/io_stall/darea_ramp.sp``
     - The smallest failing deck, written by
       ``python -m hence_aged.pads.study --write-case`` (Section 4)

The IO Liberty measures delay at 50% and slew between 10% and 90%. The study
reads its index points from the kit's IO Liberty of the corner. Its kit
figures stand beside the project's delays for orientation only.

2 The kit's models at three index points
=========================================

The following table gives both edges of both pads with the kit's models at
the first, middle and last index point of the kit's delay tables (``make
io-study`` at 7b618ad).

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 10 34 10 12

   * - Pad
     - Edge
     - Slew (ns)
     - Load (pF)
     - Outcome
     - Points
     - Run (s)
   * - IOPadOut4mA
     - rise
     - 0.02
     - 1
     - timestep at 2.464 ns, xnclamp.xdgate.d1
     - 261
     - 0.8
   * - IOPadOut4mA
     - rise
     - 0.33
     - 3
     - timestep at 2.786 ns, xnclamp.xdgate.d1
     - 294
     - 1.0
   * - IOPadOut4mA
     - rise
     - 2.5
     - 10
     - timestep at 5.199 ns, xnclamp.xdgate.d1
     - 535
     - 1.0
   * - IOPadOut4mA
     - fall
     - 0.02
     - 1
     - bound at 1.433 ns
     - 3,684
     - 26.9
   * - IOPadOut4mA
     - fall
     - 0.33
     - 3
     - bound at 1.674 ns
     - 5,872
     - 41.6
   * - IOPadOut4mA
     - fall
     - 2.5
     - 10
     - bound at 3.149 ns
     - 14,108
     - 99.2
   * - IOPadIn
     - rise
     - 0.12
     - 0.024
     - 74.0 ps
     - 258
     - 0.4
   * - IOPadIn
     - rise
     - 0.6
     - 0.096
     - bound at 1.129 ns
     - 2,348
     - 4.4
   * - IOPadIn
     - rise
     - 3.5
     - 0.24
     - bound at 1.246 ns
     - 4,060
     - 8.2
   * - IOPadIn
     - fall
     - 0.12
     - 0.024
     - timestep at 1.756 ns, xleveldown.xsecondprot.xdn.d1
     - 192
     - 0.5
   * - IOPadIn
     - fall
     - 0.6
     - 0.096
     - timestep at 2.181 ns, xleveldown.xsecondprot.xdn.d2
     - 235
     - 0.5
   * - IOPadIn
     - fall
     - 3.5
     - 0.24
     - timestep at 5.513 ns, xleveldown.xsecondprot.xdn.d1
     - 572
     - 0.3

One of the twelve edges converged: the IOPadIn rise at 0.12 ns and 0.024 pF,
with a delay of 74.0 ps, inside the range of the darea variants at that point
(Section 6). Every rise of IOPadOut4mA stops with a too small timestep at the
internal node of D1 of the N clamp's gate diode XDGATE, which is the darea
junction of dantenna. Every fall of IOPadOut4mA crawls into its count, at
1 pF after 3,684 points and 26.9 s at 1.433 ns. The IOPadIn falls stop at
the secondary protection diode XDN, at its darea junction (D1) twice and at
its dperim junction (D2) once. The IOPadIn rises at the middle and last
points crawl into their counts within 0.25 ns of their input ramp's start.

3 Reduction to the smallest failing deck
========================================

The reduction takes devices away from the failing IOPadOut4mA deck one step
at a time. Each step runs once with the N clamp's gate rising, which is the
pad's fall, and once with it falling. The steps with a core drive ramp c2p in
25 ps. The last three put an ideal ramp between 0 V and 3.3 V over 100 ps
straight onto the gate node. The following table gives each step's outcome
(``make io-study`` at 7b618ad). The last two rows are controls.

.. list-table::
   :header-rows: 1
   :widths: 18 34 24 24

   * - Step
     - Devices
     - Gate rising
     - Gate falling
   * - full_pad
     - sg13g2_IOPadOut4mA with 1 pF on the pad
     - bound at 1.433 ns, 4,200 points
     - timestep at 2.464 ns, xnclamp.xdgate.d1
   * - drivers_and_clamps
     - gate level shifters and both clamps, 1 pF, no DCNDiode or DCPDiode
     - bound at 1.433 ns, 4,200 points
     - timestep at 2.464 ns, xnclamp.xdgate.d1
   * - n_clamp
     - N clamp and its gate level shifter, the clamp's pad held at iovdd
     - bound at 1.433 ns, 4,200 points
     - timestep at 2.430 ns, xnclamp.xdgate.d1
   * - gate_diode_driven
     - gate level shifter loaded by the clamp's gate diode alone
     - bound at 1.418 ns, 4,200 points
     - timestep at 2.340 ns, xdgate.d1
   * - gate_diode_ramp
     - the gate diode (dantenna) on an ideal ramp
     - bound at 1.032 ns, 4,200 points
     - timestep at 1.815 ns, xdgate.d1
   * - darea_ramp
     - the gate diode's darea junction alone on the same ramp
     - bound at 1.032 ns, 4,200 points
     - timestep at 1.815 ns, d1
   * - dperim_ramp
     - the gate diode's dperim junction alone on the same ramp
     - reached 8 ns, 814 points
     - reached 8 ns
   * - dcorner_ramp
     - the gate diode's dcorner junction alone on the same ramp
     - reached 8 ns, 814 points
     - reached 8 ns

Every step fails the way the full pad does. The rising gate crawls into the
count and the falling gate stops with a too small timestep at D1, the darea
junction of the gate diode. The dperim and dcorner junctions of the same
diode, each alone on the same ramp, reach 8 ns in 814 points either way. The
smallest failing deck is therefore one ideal ramp and one darea junction of
the gate diode's area (0.3072 for l = 0.64 um and w = 0.48 um), with the
kit's model card read through ``.lib cornerDIO.lib dio_tt``.

4 The stall case and its count bound
====================================

``tests/cases/io_stall/darea_ramp.sp`` is the rising step of the darea
junction. It reads only the kit's diode models, through the sourcepath of the
kit's ``.spiceinit`` that every run folder holds.
``tests/test_pad_study.py::test_stall_case_is_the_study_deck`` holds it to
the study's own text, and
``tests/test_pad_study.py::test_stall_case_ends_at_the_count_bound`` runs it
through ``spice.run_deck`` with the study's count of 4,200 points and requires
a SpiceError that names the count, the deck and the log.

The following table gives the same deck under two counts (``make io-study``
at 7b618ad).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 15 15

   * - Run
     - Count
     - Reached
     - Points
     - Run (s)
   * - Study count
     - 4,200
     - 1.032 ns of 8 ns
     - 4,200
     - 0.28
   * - Long run
     - 1,000,000
     - 8 ns
     - 309,761
     - 20.9

Under the project's own count of 200,000 points, which every build runs
with, the case fails as well, because it needs more than that.
``tests/test_pad_study.py::test_stall_case_ends_at_the_project_bound`` holds
it to that, and took 15.2 s in its first run.

Without its count the stall case ends after 309,761 accepted points, 380
times the 814 that the dperim and dcorner controls need for the same ramp.
The full pad's falling edge was not run past its count, so whether it would
end is not known. At its count it takes about 7 ms a point, against 0.07 ms
for the stall case.

5 Remedies
==========

Each remedy changes only the deck: an ngspice option, the temperature, the
step control, the initial conditions or the supplies' start. None changes a
model card or a netlist. Each remedy ran once on every edge of both pads at
the first index point, 0.02 ns and 1 pF for IOPadOut4mA and 0.12 ns and
0.024 pF for IOPadIn. The following table gives every outcome (``make
io-study`` at 7b618ad). A delay marked outside lies outside the range of the
three darea variants at that point (Section 6), widened by 4% of its middle.

.. list-table::
   :header-rows: 1
   :widths: 13 27 15 15 15 15

   * - Remedy
     - Change
     - IOPadOut4mA rise
     - IOPadOut4mA fall
     - IOPadIn rise
     - IOPadIn fall
   * - kit_defaults
     - none, the runs of Section 2
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - gear
     - Gear integration, maximum order 2
     - timestep at 2.461 ns
     - bound at 1.432 ns
     - 74.4 ps
     - timestep at 1.755 ns
   * - gear_order_1
     - Gear integration held to order 1
     - timestep at 2.477 ns
     - bound at 1.431 ns
     - 70.5 ps (outside)
     - timestep at 1.769 ns
   * - trap_order_1
     - trapezoidal integration held to order 1
     - timestep at 2.477 ns
     - bound at 1.431 ns
     - 70.5 ps (outside)
     - timestep at 1.769 ns
   * - trap_xmu
     - trapezoidal integration with xmu 0.1 (default 0.5)
     - timestep at 2.471 ns
     - bound at 1.430 ns
     - bound at 1.053 ns
     - timestep at 1.767 ns
   * - reltol_loose
     - reltol 1e-2 (default 1e-3)
     - timestep at 2.464 ns
     - bound at 1.887 ns
     - 74.0 ps
     - timestep at 1.754 ns
   * - reltol_tight
     - reltol 1e-4
     - timestep at 2.466 ns
     - bound at 1.433 ns
     - 73.9 ps
     - timestep at 1.756 ns
   * - abstol
     - abstol 1e-9 A (default 1e-12 A)
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - vntol
     - vntol 1e-3 V (default 1e-6 V)
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - chgtol
     - chgtol 1e-11 C (default 1e-14 C)
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - trtol
     - trtol 100 (default 7)
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - gmin
     - gmin 1e-9 S (default 1e-12 S)
     - timestep at 4.314 ns
     - bound at 1.588 ns
     - 74.1 ps
     - timestep at 2.042 ns
   * - rshunt
     - rshunt 1e9 ohm from every node to ground
     - timestep at 2.464 ns
     - bound at 1.432 ns
     - 74.0 ps
     - timestep at 1.755 ns
   * - cshunt
     - cshunt 1 fF from every node to ground
     - timestep at 2.534 ns
     - bound at 1.455 ns
     - 77.1 ps
     - timestep at 1.756 ns
   * - klu
     - KLU in place of the default Sparse 1.3 solver
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - itl4
     - itl4 100 iterations a time point (default 10)
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - gminsteps
     - gminsteps 100 for the operating point
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - srcsteps
     - source stepping for the operating point (noopiter, srcsteps 100)
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - noopiter
     - noopiter, straight to gmin stepping
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - nodedamping
     - nodedamping of the Newton iteration
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - minbreak
     - minbreak 1 ps between breakpoints
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - ramptime
     - ramptime 0.5 ns, every source ramped up from zero
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - tmax
     - maximum step 2 ps (10 ps in the other decks)
     - bound at 1.929 ns
     - bound at 1.436 ns
     - bound at 1.078 ns
     - timestep at 1.716 ns
   * - tstep
     - print step 0.1 ps, maximum step kept at 10 ps
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - supply_ramp
     - supplies and the input's first level ramped from zero over 0.5 ns
     - bound at 0.238 ns
     - bound at 0.238 ns
     - 74.0 ps
     - bound at 0.112 ns
   * - uic_ic
     - tran uic, with .ic on the output at its starting level
     - bound at 0.038 ns
     - bound at 0.035 ns
     - 74.0 ps
     - bound at 0.015 ns
   * - uic_ramp
     - tran uic from every node at zero, supplies ramped over 0.5 ns
     - bound at 0.238 ns
     - bound at 0.238 ns
     - 74.0 ps
     - bound at 0.112 ns
   * - op_first
     - op before the tran
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns
   * - temp_27
     - temperature 27 C, the diode cards' tnom
     - timestep at 2.474 ns
     - bound at 1.434 ns
     - 74.3 ps
     - timestep at 1.756 ns
   * - tnom_25
     - option tnom 25 C (the diode cards give tnom 27 themselves)
     - timestep at 2.464 ns
     - bound at 1.433 ns
     - 74.0 ps
     - timestep at 1.756 ns

No remedy converged on both edges of either pad. The IOPadIn rise, which
converges with the kit defaults, converged under 27 of the 29 remedies, and
every delay of those lies inside the variants' widened range except the two
of order 1 integration, 70.5 ps against the range's 74.02 ps to 74.52 ps.
That edge crawled into its count with xmu 0.1 and with a 2 ps maximum step.
Starting the supplies from zero, with or without uic, moves the crawl of the
other edges into the supply ramp, and uic with .ic alone crawls from the first
0.04 ns. Where a remedy stops with a too small timestep, ngspice names the
node of the kit defaults' run, except on the IOPadIn fall: the dperim junction
of XDN at 27 C, the node xleveldown.padres with reltol 1e-4, and the darea
junction of one DCNDiode diode with the 2 ps step.

ngspice takes an option it does not know without a message. KLU and cshunt
name themselves in the log. chgtol, trtol, klu, itl4, gminsteps, srcsteps,
noopiter, nodedamping, minbreak, op_first and tnom_25 gave exactly the kit
defaults' end times, point counts and delays, which does not show that they
acted. srcsteps, noopiter and, on the IOPadOut4mA rise, nodedamping reached
their operating point through gmin stepping, which the record marks as a
fallback. delmin is not in the list, because ngspice 45 does not take it
from a deck: in a trial deck outside ``make io-study``, its option printout
kept delmin at 1e-22 after ``.option delmin=1e-15``.

6 darea variants
================

The variants are a diagnosis only. Each is a copy of the kit's diodes.lib,
written into its run folder at run time with one of nbv, tt and rs taken out
of the darea card, and included in place of cornerDIO's dio_tt section. That
section holds diodes.lib, sg13g2_esd.lib and the Schottky model, and the two
pads use only dantenna and dpantenna of diodes.lib. No variant is written
into the repository or into a library.

The following table gives the 50% delays of each variant at the first,
middle and last index points, with the spread (largest less smallest over the
size of the mean) and the kit's Liberty figure for orientation (``make
io-study`` at 7b618ad). All 36 variant runs converged.

.. list-table::
   :header-rows: 1
   :widths: 14 11 8 8 11 11 11 10 10

   * - Pad
     - Table
     - Slew (ns)
     - Load (pF)
     - Without nbv (ps)
     - Without tt (ps)
     - Without rs (ps)
     - Spread
     - Kit (ps)
   * - IOPadOut4mA
     - cell_rise
     - 0.02
     - 1
     - 1314.49
     - 1314.49
     - 1320.64
     - 0.467%
     - 1484.5
   * - IOPadOut4mA
     - cell_rise
     - 0.33
     - 3
     - 2322.28
     - 2322.28
     - 2324.27
     - 0.086%
     - 2487.8
   * - IOPadOut4mA
     - cell_rise
     - 2.5
     - 10
     - 6399.45
     - 6399.45
     - 6400.04
     - 0.009%
     - 6563.1
   * - IOPadOut4mA
     - cell_fall
     - 0.02
     - 1
     - 1142.43
     - 1142.43
     - 1147.46
     - 0.440%
     - 1337.1
   * - IOPadOut4mA
     - cell_fall
     - 0.33
     - 3
     - 2031.95
     - 2031.95
     - 2034.27
     - 0.114%
     - 2227.8
   * - IOPadOut4mA
     - cell_fall
     - 2.5
     - 10
     - 5116.63
     - 5116.63
     - 5117.76
     - 0.022%
     - 5340.1
   * - IOPadIn
     - cell_rise
     - 0.12
     - 0.024
     - 74.02
     - 74.02
     - 74.52
     - 0.673%
     - 82.9
   * - IOPadIn
     - cell_rise
     - 0.6
     - 0.096
     - 52.25
     - 52.25
     - 52.39
     - 0.257%
     - 135.8
   * - IOPadIn
     - cell_rise
     - 3.5
     - 0.24
     - -622.57
     - -622.57
     - -622.60
     - 0.004%
     - 234.1
   * - IOPadIn
     - cell_fall
     - 0.12
     - 0.024
     - 430.26
     - 430.26
     - 426.99
     - 0.762%
     - 449.6
   * - IOPadIn
     - cell_fall
     - 0.6
     - 0.096
     - 725.75
     - 725.75
     - 724.64
     - 0.153%
     - 727.5
   * - IOPadIn
     - cell_fall
     - 3.5
     - 0.24
     - 2385.90
     - 2385.90
     - 2385.97
     - 0.003%
     - 2387.4

The largest spread is 0.76%, at the IOPadIn fall at 0.12 ns and 0.024 pF.
Taking out nbv and taking out tt give the same delays to 0.003 ps at every
point. Taking out rs moves them by up to 6.2 ps at the first IOPadOut4mA
point. The part that the stalled parameter plays in these delays is therefore
at most 0.76% at the twelve points run, and for the kit's maintainers this
bounds what a repair of the darea card may change in the pads' timing.

At 3.5 ns the IOPadIn rise delay is negative in all three variants. The slow
pad ramp is still below 1.65 V when p2c crosses 0.6 V, so the output's 50%
crossing comes first. The kit's IOPadIn cell_rise table changes by less than
0.01 ps down its slew axis at every load, where the project's delay falls
from 74.0 ps to -622.6 ps. The study does not examine that difference.

7 Conclusion
============

No remedy that keeps the kit's model cards and netlists converged on both
edges of either pad, and the kit's models converged on one edge of twelve.
The IO arcs therefore stay in the pending list with this reason, and the
parts that need no transient (stress, aged netlists and leakage) are built by
``make io``. The study's report to the kit's maintainers is the following.

1. The failing deck is ``tests/cases/io_stall/darea_ramp.sp``: one darea
   junction of the N clamp's gate diode area on a 3.3 V ramp, with the kit's
   dio_tt. Rising, it needs 309,761 accepted points for 8 ns. Falling, it
   stops with a too small timestep at the junction's internal node.
2. Taking any one of nbv, tt and rs out of darea lets both pads converge at
   all twelve points run.
3. The three variants differ by at most 0.76% of their delay at those points.

8 Runs
======

The following table gives the run that made every figure of this document.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Command
     - ``make io-study JOBS=2`` at 7b618ad, ngspice-45
   * - Runs
     - 182: 16 reduction steps and controls, 2 of the stall case, 36 variant
       runs, 12 kit runs and 116 remedy runs
   * - Time
     - 760 s of study on 2 jobs, 1,520 s summed over the runs, 12 min 43 s
       for the make target. The machine was shared with other work
