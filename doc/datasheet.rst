.. ---------------------------------------------------------------------------
.. datasheet.rst
.. Fresh and aged SG13G2 libraries, method and accuracy
.. ---------------------------------------------------------------------------

=====================
hence-aged datasheet
=====================

1 Design
========

hence-aged writes NLDM Liberty for IHP SG13G2 standard cells from its own
ngspice runs, once for the fresh cells and once for the cells at the end of a
mission profile. NBTI raises only the PMOS threshold, so each PMOS gets its own
shift from its own stress duty cycle, placed in a copy of the kit netlist as a
series gate source ``VNBTI_<device>``. NMOS devices are never shifted.

The libraries carry the kit's cell areas, footprints, pins, functions and arc
structure (related_pin, timing_sense, timing_type, when and sdf_cond). Every
table, capacitance and limit is measured. The header is read from the kit's
Liberty of the corner, with ``voltage_map`` and ``pg_pin`` groups added for
the netlist's VDD and VSS ports and no wire load.

The following table lists what is built and signed off today.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Built
   * - Cells
     - sg13g2_a221oi_1, sg13g2_nor3_1, sg13g2_mux2_1, sg13g2_xnor2_1,
       sg13g2_nand4_1, sg13g2_buf_8, sg13g2_inv_1, sg13g2_nand2_1. The CI
       sample holds sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_1 and
       sg13g2_buf_8
   * - Corner
     - typ_1p20V_25C (mos_tt, 1.20 V, 25 C)
   * - States
     - ``fresh``, ``aged_10y_uniform`` and ``aged_10y_skewed`` for the eight
       cells, ``fresh`` and ``aged_10y_skewed`` in CI, any profile by command
   * - Tables
     - cell_rise, cell_fall, rise_transition, fall_transition of every
       timing group of the kit, ``when`` and ``sdf_cond`` included, and
       internal_power rise_power and fall_power of every internal_power
       group, slew-only for the input-pin groups of sg13g2_mux2_1 pin S
   * - Leakage
     - leakage_power for every input vector and cell_leakage_power as their
       mean, in the kit header's leakage_power_unit (1pW)
   * - Pin figures
     - rise_capacitance, fall_capacitance and their ranges, max_transition,
       max_capacitance
   * - Merged libraries
     - ``late_<profile>`` and ``early_<profile>`` of each corner and profile,
       committed for the CI sample
   * - Timing
     - OpenSTA timing, SDF read-back and transistor-level path checks of
       designs/compare4.v in CI, and of three designs on the eight cells
   * - IO cells
     - stress duty and fresh and aged leakage per state and per
       related_pg_pin of the 15 cells of sg13g2_io at typ_1p2V_3p3V_25C,
       from flat netlists, with no arcs (section 10)

Everything else the library is meant to hold stands in ``signoff/pending``
with its reason.

2 Ageing
========

The duty cycle of a PMOS is the probability that its gate lies more than half
the supply below the higher of its channel terminals. It is summed over all
input vectors, each weighted by the product of its pin probabilities, with the
node voltages taken from one ngspice operating point per vector. A floating
stack node therefore counts at the level its leakage sets.

The shift is dVth = b * alpha^n * t^n with b = 3.9e-3 V*s^(-1/6), n = 0.16
and t in seconds (Transistor Network Restructuring Against NBTI Degradation,
Section 3). Both b and n come from a predictive-model fit, not from SG13G2
data. The shift has no temperature dependence, so the same shift is applied at
every corner of a profile.

The stress report of the CI sample build gives the following duty cycles and
shifts under ``profiles/10y_skewed.toml``.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 16 16

   * - Cell
     - Device
     - Gate
     - Duty cycle
     - Shift (mV)
   * - sg13g2_inv_1
     - XP0
     - A
     - 0.500
     - 79.94
   * - sg13g2_nand2_1
     - XP0, XP1
     - A, B
     - 0.500
     - 79.94
   * - sg13g2_nor3_1
     - XP0
     - A
     - 0.900
     - 87.82
   * - sg13g2_nor3_1
     - XP1
     - B
     - 0.099
     - 61.69
   * - sg13g2_nor3_1
     - XP2
     - C
     - 0.009
     - 42.03
   * - sg13g2_buf_8
     - XP0, XP1
     - A, net1
     - 0.500
     - 79.94

3 Measurement
=============

Thresholds come from the kit Liberty of the corner: delays at 50% of the
supply and slews between 20% and 80%, with a slew derate of 1. Each input is a
straight ramp whose 20-80% time is the index slew. One ngspice process runs
all points of one arc, side state and output edge. A default timing group
takes the slowest of all side states that sensitise its arc, counted from the
cell function. A group with a ``when`` takes its own state.

Pin capacitance is the charge into the pin over the supply. The arc runs give
it with the output switching, at the smallest load and at every index slew and
side state. A pin that some state of the other inputs holds also runs in each
such state with the output held, on the starting slews of its arcs. Such a pin
is written 43% of the way from its mean switching charge to its mean held
charge, and each range blends the least and the greatest samples of the two.
A pin with no holding state, such as sg13g2_inv_1 A, keeps its mean switching
charge and the spread of its samples. ``rise_capacitance`` and
``fall_capacitance`` are taken for each input edge.

A held receiver loads its driver less than a switching one. On the six-stage
paths of ``tests/test_held_receivers.py``, where every stage drives three more
receivers of the next cell, ngspice times the path with held receivers faster
than the same path with switching receivers, by the spread that Section 7
gives, and one figure per pin has to serve both. With the whole switching
charge written, the held path timed 10.6% to 15.7% slow at typ_1p20V_25C. The
share of 43% comes from trial runs of those paths outside the project, on
library copies whose pin capacitance was rewritten at shares from 0 to 1.
Section 7 gives the paths with the libraries built this way.

An arc run takes its delay, slew and pin charge at its settled stop, once
the input ramp is over, the output lies within 1% of its rail and the
currents of the supply and of the input source are below 1 uA. The current
condition holds the stop until the first stage of a cell of two stages, such
as sg13g2_buf_8, has settled too. Charge that enters the pin after the stop
is left out. For sg13g2_nor3_1 pin A rising, the node between XP0 and XP1
drains on through XP1 and XP2 in subthreshold and keeps drawing charge
through XP0. Hand testbenches of the switching state and the three holding
states, blended as the build blends them, measured 3.327 fF with a 20 ns
window against the 3.276 fF written, 1.54% more. That charge arrives long
after the driver's transition, so it does not load the driver's tables.

For its energy the run then resumes to 20 ns after the start of the input
ramp, unless the settled stop came later. Stack nodes go on charging in
subthreshold long after the output has settled, and the supply charge they
draw grows with the logarithm of time, so no settling rule can end it. For
sg13g2_nand4_1 D falling with A, B and C high, at 18.6 ps and 1 fF, the
energy up to the settled stop after 0.35 ns is 11.35 fJ, and the eight-cell
rebuild at 3014fe4 writes 12.32 fJ for the whole window. The resumed steps
may grow to a fiftieth of the run's length, about 2 ns. The supply charge is
summed by the trapezoidal rule over the run's own time points. ngspice
integrates the circuit by the same rule, so the sum is the charge that the
run moved, ringing included. ngspice's ``meas integ`` takes Simpson's rule
over runs of equal steps, which keeps the ringing in its sum, and on the same
resumed run it read 0.64 fJ low. In trial runs outside the project at
3014fe4, twelve arcs of seven cells at seven index points each agreed within
0.004 fJ at typ_1p20V_25C, slow_1p08V_125C and fast_1p65V_m40C with runs
held to the arc step for the whole 20 ns.

The internal energy of an output rise (rise_power) is the energy from the VDD
supply over the run, less the initial state's supply current times the
run's length, less the load's charge at the end of the run times the supply,
which is C_load * Vdd^2 once the output has settled. The internal energy of an
output fall (fall_power) is the supply energy less leakage, because the load
discharges into VSS. The input source's energy is not counted, so fall_power
is negative at fast input slews, where the input's Miller charge flows back
into VDD (sg13g2_inv_1 down to -1.4 fJ). Energies are in pJ, the product of
the header's voltage and capacitance units. A default internal_power group
takes the mean over the side states that sensitise its arc, and a group with
a ``when`` takes its own states.

The kit splits each transition's energy about equally between its rise_power
and fall_power tables, so only the sum of the two compares with the kit. For
sg13g2_inv_1 at 18.6 ps and 1 fF the CI sample rebuild at 3014fe4 writes a
sum of 3.04 fJ and the kit 3.07 fJ.

Leakage of an input vector is the power delivered at its operating point by
the VDD supply and by every input held high, whose source feeds the gate
current that the cell dissipates. For sg13g2_inv_1 with A high, a sample
build that counted the supply alone wrote 54.09 pW, where signoff's operating
point over all sources gave 79.53 pW and the kit writes 82.469 pW. Each
``when`` string names every input, such as ``A&!B&!C``, and
cell_leakage_power is the mean of all states.

4 Index grid
============

The grid starts from the kit template (7 slews from 0.0186 ns to 2.5074 ns, 7
loads up to 0.3 pF for the X1 cells and 2.4 pF for buf_8), with two loads and
one slew added inside the first intervals. After the grid run the centre of
every interval of every table is simulated and compared with bilinear
interpolation. The bound is the specification's 5% or 2 ps for delay and
slew, and for internal energy the specification's figure of its arc class,
0.5 fJ for drives _1 and _2 and 3 fJ for drives _4 and up. A centre is
flagged past 0.8 of the bound.

For a flagged interval both edge midpoints are simulated. Every axis whose
edge misses gains its midpoint. Where neither edge misses, the axis with the
larger edge error gains it. Refinement of an arc ends when no centre is
flagged, and stops with the arc left out after five rounds, after a round
that does not lower the worst centre ratio, or when an axis would pass 18
slews or 20 loads. Fresh and aged tables share one grid. With the energy
tables in the refinement, the eight cells needed up to 14 slews and 16 loads
at fast_1p65V_m40C in ``make corners``, and the count bounds sit four points
above that.

5 Accuracy
==========

5.1 Eight cells at the six kit corners
--------------------------------------

``make corners`` builds the eight cells at every kit corner in turn, fresh
and aged under the default profile ``profiles/10y_uniform.toml``
(``hence-aged build --corner all --out build/corners``). The last build ran at
3014fe4, with the held runs and the energy window of Section 3, in 6006 s of
wall time and 34803 s of ngspice CPU on 6 workers, with no arc or cell left
out. During its first three corners a CI run and trial runs shared the
machine on two cores. ``make corners-checks``, ``signoff run
signoff/library.toml`` and ``make corners-report`` ran on that build on
2026-12-21. The sign-off of all twelve libraries ended SIGNOFF PASS, with
4928 of 4928 arc items and the worst delay or slew at 0.91 of the
specification's 5% or 2 ps. ``reports/<corner>.md`` gives each corner in
full. The following table gives the figures of each corner.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 16 16 18

   * - Corner
     - Build, s
     - Kit median, fresh
     - Aged against kit, kit grid
     - Most slews x loads
     - Least stress margin
   * - typ_1p20V_25C
     - 676
     - 2.62%
     - 9.04%
     - 11 x 12
     - 364.9 mV
   * - slow_1p08V_125C
     - 886
     - 2.04%
     - 10.60%
     - 10 x 11
     - 284.0 mV
   * - fast_1p32V_m40C
     - 1003
     - 3.15%
     - 7.42%
     - 13 x 12
     - 155.5 mV
   * - typ_1p50V_25C
     - 1043
     - 2.92%
     - 6.45%
     - 12 x 14
     - 475.0 mV
   * - slow_1p35V_125C
     - 833
     - 2.24%
     - 7.40%
     - 10 x 12
     - 381.5 mV
   * - fast_1p65V_m40C
     - 1566
     - 2.87%
     - 5.58%
     - 14 x 16
     - 68.5 mV

The fresh kit median is signoff's, over every written entry, against the
specification's 25%. The aged figure is the report's median of ``|aged - kit| /
kit`` over the kit's own grid points, which signoff does not judge because the
aged states differ from the kit by design. The least stress margin is the
smallest distance of any PMOS from the half-supply stress threshold, held by
sg13g2_a221oi_1 XP1 and XP4 at every corner. The grid column gives the most
slews and the most loads of any run of the corner. The own checks of the twelve
libraries passed 5148 comparisons, with the worst energy at 0.72 of 0.5 fJ
(sg13g2_nand2_1 at typ_1p50V_25C) and 0.33 of 3 fJ (sg13g2_buf_8 at
fast_1p65V_m40C), the worst capacitance at -1.42% and AC ratios from 0.701
to 0.971.

5.2 Eight cells at typ_1p20V_25C under both profiles
----------------------------------------------------

``make typ`` builds the eight cells in three states on one grid (``hence-aged
build --profile profiles/10y_uniform.toml profiles/10y_skewed.toml --out
build/typ``). The build of the committed libraries ran at 3014fe4, with the
held runs and the energy window of Section 3, in 1438.4 s on 5 workers with
no arc left out. Its grids, timing tables, pin capacitance and leakage equal
those of the build before the energy window to the last digit, and only the
energy tables changed. ``make typ-checks``, ``make typ-merge`` and ``signoff
run signoff/typ.toml`` ran on that build on 2026-12-21.
``reports/typ_1p20V_25C_profiles.md`` gives the kit error per arc type with
its histograms, the ageing of each cell and the duty cycle of each PMOS under
both profiles. The following table gives the figures against
their limits.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Limit
     - Measured
   * - Kit median error, fresh, 14148 entries
     - 25% (specification)
     - 2.62%, SIGNOFF PASS
   * - signoff delays and slews, three states, grid and between points
     - 5% or 2 ps (specification)
     - 1056 of 1056 items, worst 0.76 of the limit
   * - signoff capacitance, leakage and energy, three states
     - factor of 1.35 (signoff)
     - 177 of 177 items
   * - Internal energy, drives _1 and _2, off-grid points
     - 0.5 fJ (specification)
     - 828 points, worst 0.128 fJ
   * - Internal energy, sg13g2_buf_8, off-grid points
     - 3 fJ (specification)
     - 18 points, worst 0.134 fJ
   * - Pin capacitance against switching and held transient runs at an
       off-grid slew
     - 5% (specification)
     - 126 figures, worst -1.42%
   * - Pin capacitance against AC at the low rail
     - 40% (specification, screen)
     - 63 pins, ratios 0.735 to 0.946
   * - Leakage of every input state against a second operating point
     - 5% (specification)
     - 228 states, worst 0.0012%

5.3 CI sample
-------------

CI builds the sample at typ_1p20V_25C, slow_1p08V_125C and fast_1p65V_m40C.
On the clean-clone CI run at commit 51bb90b, signoff passed 482 of 482 arc
items over the six libraries, with kit medians of 4.35% (typ), 3.56% (slow)
and 3.94% (fast) for the fresh state. ``make checks`` on the rebuild with
the energy window of Section 3 (code of 3014fe4) passed 498 comparisons, the
worst energy at 0.51 of 0.5 fJ (sg13g2_nor3_1 at fast_1p65V_m40C) and 0.33
of 3 fJ (sg13g2_buf_8 at fast_1p65V_m40C).

The figures below are those of the typ_1p20V_25C corner. They come from runs
on this tree on 2026-12-20, before the two extreme corners joined the sample.
``make sample`` built the CI sample (``hence-aged build --profile
profiles/10y_skewed.toml --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1
sg13g2_buf_8 --out build/sample``), and ``make checks``, ``signoff run
signoff/sample.toml``, ``make reference``, ``make chain`` and
``tests/test_hand_power.py`` ran on that build or on its committed
libraries. On 2026-12-21 ``make sample merge`` rebuilt the sample at its three
corners twice, first with the held runs of Section 3 and then with its energy
window at 3014fe4, and each time the committed libraries were replaced. The
second rebuild changed only the energy tables. The rows marked with a rebuild
come from ``make checks`` and ``tests/test_hand_power.py`` on it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Limit
     - Measured
   * - Kit median error, fresh, 2320 entries
     - 25% (specification)
     - 4.35%, SIGNOFF PASS
   * - signoff delays and slews, fresh and aged, grid and between points
     - 5% or 2 ps (specification)
     - 112 of 112 items, worst 0.70 of the limit
   * - signoff capacitance, leakage and energy, fresh and aged
     - factor of 1.35 (signoff)
     - 49 of 49 items
   * - Internal energy, drives _1 and _2, 72 off-grid points, rebuild at
       3014fe4
     - 0.5 fJ (specification)
     - worst 0.128 fJ
   * - Internal energy, sg13g2_buf_8, 12 off-grid points, rebuild at 3014fe4
     - 3 fJ (specification)
     - worst 0.134 fJ
   * - Pin capacitance against switching and held transient runs at an
       off-grid slew, 28 figures, rebuild of 2026-12-21
     - 5% (specification)
     - worst -0.24%
   * - Pin capacitance against AC at the low rail, 14 pins, rebuild of
       2026-12-21
     - 40% (specification, screen)
     - ratios 0.735 to 0.898
   * - Leakage of every input state against a second operating point, 32 states
     - 5% (specification)
     - worst 0.0004%, ``make checks`` at 681cc49
   * - Aged tables against the delvto reference, 84 off-grid points
     - 5% or 2 ps (specification)
     - worst 0.46 of the limit
   * - Eight sg13g2_inv_1 in a row against summed table delays
     - 10% (specification, whole paths)
     - +0.86% and +0.46% fresh, +0.93% and +0.72% aged
   * - Refined grids at typ_1p20V_25C
     - 18 slews, 20 loads
     - 8 x 9 to 10 x 11

The AC screen reads 26% to 10% below the written capacitance, because an AC
analysis at a rail misses the charge that moves while the output swings. It
reads closest on the pins with a holding state, whose written figure takes
in the held charge.
The second operating point of the leakage check solves the same circuit as
the build, with one copy of the cell for each input state in one run, so it
checks the state, unit and sign of each figure and not the model. The hand testbenches of ``tests/test_hand_power.py`` give the
independent figures that the following table lists.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Hand testbench
     - Hand figure
     - Library
     - Bound
   * - sg13g2_inv_1 output rise at 0.3294 ns and 0.3 pF, supply energy
       over 20 ns less C_load * Vdd^2, rebuild at 3014fe4
     - 4.735 fJ
     - 4.739 fJ
     - 0.2 fJ
   * - sg13g2_inv_1 output fall at the same point, supply energy over 20 ns,
       rebuild at 3014fe4
     - -0.767 fJ
     - -0.767 fJ
     - 0.2 fJ
   * - sg13g2_buf_8 output fall at 18.6 ps and 1 fF, supply energy over
       20 ns, rebuild at 3014fe4
     - 35.90 fJ
     - 35.85 fJ
     - 0.5 fJ
   * - sg13g2_nand4_1 output rise at 18.6 ps and 1 fF, D falling with A, B
       and C high on sources of their own, supply energy over 20 ns less
       C_load * V(out) * Vdd, eight-cell library, rebuild at 3014fe4
     - 12.283 fJ
     - 12.318 fJ
     - 0.5 fJ
   * - sg13g2_inv_1 leakage at !A, supply current times supply
     - 40.6588 pW
     - 40.6588 pW
     - 1%
   * - sg13g2_nor3_1 pin A by charge conservation to the run's stop, rise
       and fall, switching and holding states blended, rebuild of 2026-12-21
     - 3.271 fF, 3.386 fF
     - 3.276 fF, 3.387 fF
     - 1.5%

Aged over fresh, cell_rise of every arc of the sample lies between 1.10 and
2.59 except buf_8, where the aged output rises earlier at the largest input
slews (0.81 to 1.19). The fall arcs move between 0.29 and 1.01, and 1.01 to
1.58 for buf_8, whose falling output follows the aged first stage.

6 Late and early libraries
==========================

The worst delay of an entry can fall in either state. Aged PMOS slow the
rise arcs, but a fall arc whose input comes from an aged first stage, or
whose output starts from a weaker pull-up, is often faster aged. ``hence-aged
merge`` therefore writes a late library that holds, entry by entry, the larger
of the fresh and the aged value, and an early library that holds the smaller.
A default timing group takes its slowest side state in the late library and
its fastest in the early one, from the fastest-state tables that the build
keeps in its stored records on the same grid and checks against the same
bound. Pin capacitance and its ranges follow the same rule. Internal power and
leakage take the larger value in both. One OpenSTA run with the late library
read ``-max`` and the early one ``-min`` then covers the whole life of the
part.

The following table gives, for the CI sample under
``profiles/10y_skewed.toml``, the share of entries in which the late value is
the fresh one and the largest gap between late and early. The figures come
from ``make merge`` at commit dd844c4 on the sample build whose libraries
are committed in ``libraries/sample/``.
Every cell of the sample has one sensitising side state per default group, so
the share of early entries taken from the aged state equals the late share
except where both states are equal.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 39

   * - Corner, arc type
     - Entries
     - Late from fresh
     - Early from aged
     - Largest gap
   * - typ_1p20V_25C cell_rise
     - 548
     - 2.9%
     - 2.9%
     - 606.83 ps, sg13g2_nor3_1 A at 2.5074 ns and 0.3 pF
   * - typ_1p20V_25C cell_fall
     - 612
     - 80.2%
     - 80.2%
     - 190.51 ps, sg13g2_buf_8 A at 2.5074 ns and 0.312 pF
   * - slow_1p08V_125C cell_rise
     - 546
     - 1.5%
     - 1.5%
     - 1016.02 ps, sg13g2_nor3_1 A at 2.5074 ns and 0.3 pF
   * - slow_1p08V_125C cell_fall
     - 593
     - 76.2%
     - 76.2%
     - 241.89 ps, sg13g2_buf_8 A at 2.5074 ns and 0.312 pF
   * - fast_1p65V_m40C cell_rise
     - 1142
     - 3.8%
     - 3.8%
     - 220.37 ps, sg13g2_nor3_1 A at 2.5074 ns and 0.3 pF
   * - fast_1p65V_m40C cell_fall
     - 1287
     - 92.9%
     - 92.9%
     - 102.16 ps, sg13g2_buf_8 A at 2.5074 ns and 0.312 pF

The transition tables and the eight cells at typ_1p20V_25C under both
profiles are given in ``reports/sample/<corner>.md`` and
``reports/typ_1p20V_25C_profiles.md``. A cell or arc that one state left out is
left out of both merged libraries and listed in the merge summary with its
reason. signoff judges no merged library, because none is a model of one
netlist. CI instead maps designs/compare4.v onto every late sample library
with Yosys and links it in OpenSTA with its early library, and any error or
warning fails.

7 Timed paths
=============

``hence-aged sta`` times a Verilog design, one of ``designs/`` or a file of
the user's with ``--top``, in OpenSTA with the fresh library, with the aged
library, and with the late library read ``-max`` and the early one ``-min``,
against a virtual clock of 10 ns with a 50 ps input transition, a 10 fF
output load and no wire load. Each longest and shortest path is rebuilt from
its cells' transistor netlists in ngspice, and OpenSTA's arrival of that path
alone, with its side inputs held by case analysis and one timing group per
stage, is held to the specification's 10% for whole timed paths. Both
rebuilds carry the same circuit, every fanout cell and every output-port load
of each path net included. In ngspice each fanout cell also drives the cells
and output ports of its own output net, and their outputs take 1 fF. The late
path is held to the larger of its fresh and aged runs and the early path to
the smaller, with the slowest and the fastest side states. On a shortest path
through the fresh or the aged library, a stage on a default group is timed
with the fastest side state's tables from the build's records, because the
written group holds the slowest.

OpenSTA writes SDF with six digits and prints every arc's delay in the same
run. Each IOPATH without COND of a non_unate group is then replaced by one
IOPATH per input edge with those values, because an IOPATH without an edge
holds one value per output edge for both input edges. Read back onto the same
netlist, every path must keep its arrival within the printed precision.

The following table gives the worst path error of each design, the longest
arrival aged over fresh, and the graph-based pessimism of the fresh longest
path, the design's arrival less the path-based one. The figures come from
``make sta`` (the CI sample, designs/compare4.v) and ``make paths`` (the eight
cells) on the rebuilds of 2026-12-21 with the pin capacitance of Section 3,
under ``profiles/10y_skewed.toml``, and ``reports/paths.md`` gives every path,
stage by stage, under both profiles.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 14 16

   * - Corner, design
     - Worst path error
     - Aged over fresh
     - Pessimism
     - SDF read-back
   * - typ_1p20V_25C compare4, sample
     - -2.31%, aged longest
     - 1.0968
     - 2.4 ps
     - met
   * - slow_1p08V_125C compare4, sample
     - -3.32%, aged shortest
     - 1.1204
     - 2.4 ps
     - met
   * - fast_1p65V_m40C compare4, sample
     - +2.24%, fresh shortest
     - 1.0432
     - 4.0 ps
     - met
   * - typ_1p20V_25C compare4, eight cells
     - -1.94%, aged longest
     - 1.0908
     - 0.7 ps
     - met
   * - typ_1p20V_25C mission_path
     - +3.18%, late longest
     - 1.1106
     - 14.2 ps
     - met
   * - typ_1p20V_25C xnor_chain8
     - +0.71%, late longest
     - 1.1128
     - 176.5 ps
     - met

A fan-out cell of a path net keeps the levels that the design ties its other
inputs to, and its inputs left to the design's logic take the first levels,
counting up from all low, under which its pin moves an output.
``tests/test_held_receivers.py`` times six-stage paths in which every stage
drives three more receivers of the next stage's cell, held or switching, from
an ideal ramp of 30 ps or 500 ps and into 10 fF, as OpenSTA's path-based
arrival against ngspice. On the loaded paths every receiver drives one
sg13g2_inv_1. The eight-cell paths and the loaded switching path of the CI
sample cells run on the committed eight-cell typ_1p20V_25C libraries, and the
paths of the CI sample cells on the committed sample libraries at the three
sample corners. The eight-cell paths were also run once on ``hence-aged build
--corner C --profile profiles/10y_uniform.toml --cells sg13g2_inv_1
sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_nand4_1`` at the two other sample corners.

Apart from the inverters at fan-out 4, whose pins have no holding state,
these paths make one class of timed paths, held to 18% in place of 10%. A
receiver that its other inputs hold draws less charge from its driver than
one they let switch, and NLDM gives a pin one capacitance per edge, so
OpenSTA times a path with held receivers and the same path with switching
receivers alike. On the fresh and aged netlists of the test, ngspice times the
path with switching receivers 8.97% to 15.81% slower than with held ones, over
the three pairs of paths, the corners, both edges and both transitions. One
arrival between the two runs lies within half the spread of each, so the
class bound is the specification's 10% plus half the widest spread, rounded
up to a whole percent, within the 20% that the specification allows for a
class. The test measures the spreads on every run and fails when they no
longer give 18%. The inverters, and the longest and shortest paths that
``hence-aged sta`` checks in a design, keep the specification's 10%.

The following table gives the range of the errors, from ``pytest
tests/test_held_receivers.py`` on the committed libraries of 2026-12-21, with
the two rows of builds outside CI from the same paths on the rebuilds of that
date.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Path, libraries
     - Receivers held
     - Receivers switching
   * - Eight cells, typ_1p20V_25C fresh and aged_10y_skewed
     - +3.74% to +6.19%
     - -8.04% to -3.18%
   * - Eight cells, typ_1p20V_25C aged_10y_uniform (build/typ)
     - +4.08% to +6.29%
     - -7.98% to -3.08%
   * - Eight cells, slow_1p08V_125C and fast_1p65V_m40C, fresh and
       aged_10y_uniform, builds of the four path cells outside CI
     - +3.16% to +9.52%
     - -8.20% to -2.97%
   * - CI sample cells, three corners, fresh and aged
     - +1.23% to +7.86%
     - -12.21% to -3.51%
   * - CI sample cells, three corners, late and early
     - -1.95% to +11.20%
     - -14.97% to -0.51%
   * - CI sample cells loaded, three corners, fresh and aged
     - +1.23% to +7.86%
     - -10.96% to -1.52%
   * - CI sample cells loaded, three corners, late and early
     - -1.95% to +11.21%
     - -13.76% to +1.54%
   * - CI sample cells loaded, eight-cell libraries, typ_1p20V_25C fresh
       and aged_10y_skewed
     - not in the test
     - -10.52% to -2.56%

At typ_1p20V_25C, inverters at fan-out 4 came to -5.63% to -1.00%, and the
eight-cell path with the receivers of stages 1 and 4 switching to -0.21% to
+2.05%. Of the 232 cases of the test, 21 lie past 10% and none past 18%. The
worst is -14.97%, the switching path on the early library at
slow_1p08V_125C with a falling input of 30 ps. Eighteen of the 21 are
switching paths with a falling input of 30 ps, whose pairs give the widest
spreads on the CI sample cells. The others are the same path on the early
library at slow_1p08V_125C with a falling input of 500 ps, at -10.18%, and
the held paths on the late library at fast_1p65V_m40C with a rising input of
500 ps, at +11.20% and +11.21%.

Countering Aging Effects through Field Gate Sizing, Section 2.1, gives 8.9%
and 10.8% more delay on the ISCAS c432 critical path after ageing in two
predictive processes. The ratios above lie in the same range on another
process and ageing model. designs/mission_path.v takes every mission cell on
its longest path, and designs/xnor_chain8.v shows the pessimism of
graph-based timing on non-unate stages, where each pin carries the other
state's slew. Its SDF read back 0.864944 ns against 0.864946 ns fresh and
0.962552 ns against 0.962551 ns aged, with all 48 arcs annotated. Before the
IOPATHs were split by input edge, the same read-back grew by 7.04% fresh and
7.56% aged.

A design of the user's whose longest path passes an output port mid-way,
``tests/cases/user_design/adder2.v`` on the CI sample at typ_1p20V_25C, gave
a fresh path-based arrival of 0.498032 ns against 0.509181 ns in ngspice
(-2.19%) on the rebuild of 2026-12-21. With the earlier pin capacitance and
without the port's 10 fF in the OpenSTA copy, the same path came to
0.450688 ns (-11.98%).

8 PMOS sizing
=============

``hence-aged size`` finds the factor on every PMOS width and junction area at
which a cell's worst aged rise delay equals its fresh rise delay at the
centre of the kit grid (slew 0.3294 ns and load 0.0648 pF at typ_1p20V_25C,
0.5184 pF for sg13g2_buf_8).
The junction perimeters follow the kit's own rule at the wider finger. Each
diffusion region is one finger wide and 0.34 um long at the ends of the
finger row or 0.38 um long between two fingers, so a perimeter grows by twice
the added finger width for each of its regions and is not multiplied by the
factor. A second simulation of the fresh kit netlist, with each PMOS width,
area and perimeter set by ``alter`` and the shift set as delvto, must meet
the fresh rise delay within the specification's 5% or 2 ps at that point.
The following table gives, for the six mission cells at typ_1p20V_25C under
``profiles/10y_uniform.toml``, the factor, the costs of the sized aged cell
against the fresh cell as ratios, and the check. The figures come from
``make sizing`` at commit 93fa333, and ``reports/sizing.md`` gives both
profiles in full. The 10y_skewed profile moves only sg13g2_nor3_1, to a
factor of 1.223. Against the earlier rule, which multiplied the perimeters
too, the centre factor of sg13g2_mux2_1 fell from 1.543 to 1.535, and the
others kept theirs.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 14 14 14 18

   * - Cell
     - Factor
     - Mean leakage
     - Internal energy
     - Input capacitance
     - Fall delay
     - Check
   * - sg13g2_a221oi_1
     - 1.285
     - 0.81
     - 0.71 to 1.17
     - 1.13 to 1.14
     - 1.004 to 1.019
     - +0.15%
   * - sg13g2_nor3_1
     - 1.254
     - 0.79
     - 0.86 to 1.15
     - 1.12 to 1.13
     - 1.003 to 1.008
     - +0.39%
   * - sg13g2_mux2_1
     - 1.535
     - 0.76
     - 1.21 to 1.29
     - 1.27
     - 1.048 to 1.051
     - +0.27%
   * - sg13g2_xnor2_1
     - 1.262
     - 0.68
     - 1.10 to 1.15
     - 1.12 to 1.13
     - 1.062 to 1.070
     - +0.37%
   * - sg13g2_nand4_1
     - 1.301
     - 0.89
     - 1.11 to 1.34
     - 1.15 to 1.16
     - 1.015
     - +0.21%
   * - sg13g2_buf_8
     - 1.285
     - 0.64
     - 1.10 to 1.12
     - 1.15
     - 1.083
     - +0.31%

The leakage of the sized aged cell lies below that of the fresh cell,
because the threshold shifts lower the PMOS leakage more than the wider
devices raise it. One factor does not compensate the whole grid. At
0.0648 pF the factor of sg13g2_buf_8 leaves its aged rise more than 5% slower
than fresh. For sg13g2_nor3_1 the sized over fresh rise ratio over the kit
grid runs from 0.957 to 1.446, and at the largest slew and the smallest load
no factor up to 3 is enough. The report therefore also gives the factor at
the four corners of the kit grid.

9 CharLib comparison
====================

``hence-aged peer`` runs CharLib 1.0.0 on the same fresh kit netlists, model
section, supply, temperature, thresholds and kit index grid as the project,
and compares its tables with the project's fresh library entry by entry at
the kit's index points. CharLib's figures pass or fail nothing. The figures
of this section come from ``make bench`` at commit eef88c7 on 2026-12-21,
which built the eight cells at typ_1p20V_25C from the kit grids on 6 jobs,
with the held runs and the energy window of Section 3, and then ran CharLib
on the same 6 jobs, and
``reports/peer.md`` gives every figure in full. The timing differences by arc
type are the same as those of the earlier runs at commits fbc0803 and
a0793d1.
The following table gives the relative difference, CharLib less the project
over the project, by arc type.

.. list-table::
   :header-rows: 1
   :widths: 28 18 27 27

   * - Arc type
     - Entries
     - Median magnitude
     - Worst
   * - cell_rise
     - 1029
     - 0.00%
     - -27.97%
   * - cell_fall
     - 1029
     - 0.00%
     - -44.32%
   * - rise_transition
     - 1029
     - 0.00%
     - -60.79%
   * - fall_transition
     - 1029
     - 0.00%
     - -58.08%
   * - Pin capacitance
     - 21
     - 17.84%
     - -27.53%

Both tools run ngspice 45 on the same netlists with the same thresholds, so
the timing tables agree in the median of every arc type. No timing arc has a
median difference above 10%. Twelve arcs have a worst entry beyond 10%, all
of sg13g2_a221oi_1, sg13g2_mux2_1 and sg13g2_xnor2_1, whose pins have more
than one sensitising side state. CharLib writes one side state into each
default arc, the project the slowest of them. A direct ngspice run at each
worst entry gave both tools' figures within 5% or 2 ps under their own side
states, so each difference is that choice. The largest is sg13g2_mux2_1 S to
X rise_transition at 2.5074 ns and 1 fF, 0.0240 ns from CharLib with A0 high
and S falling against 0.0612 ns from the project with A1 high and S rising.

CharLib's pin capacitance lies below the project's on all 21 input pins, by
up to 27.5%, and 20 pins differ by more than 10%. The difference is one of
definition. CharLib takes the slope of the pin's AC admittance with the pin at
0 V, and the project the charge into the pin over the swing, blended with the
held charge for a pin that other inputs can hold, as Section 3 gives it. The
pins with a holding state differ by 10.6% to 27.5%. Of the pins with none,
sg13g2_inv_1 A and sg13g2_buf_8 A differ by 26.4% and 27.1% and
sg13g2_xnor2_1 A and B by 16.8% and 6.6%. A direct run of each definition
gave both figures within 5% on 18 of the 20 pins that differ by more than
10%. On
sg13g2_mux2_1 A0 and A1 an AC run at one frequency with the other inputs low
gave 2.556 fF and 2.420 fF against CharLib's 2.355 fF and 2.099 fF. CharLib
fits its slope over a sweep from 10 Hz to 10 GHz with every other pin on 1 pF
and 10 GOhm to ground, which that run does not copy.

A CharLib transient took 392.3 ms of wall time and 391.7 ms of CPU time, and
a project transient 155.9 ms and 152.8 ms, so CharLib took 2.52 times the
wall time and 2.56 times the CPU time a transient. The project ran 28912
transients and operating points for its refined grids and held runs where
CharLib ran 4116 on the kit grid. The project's build, fresh and aged, took
758.1 s and CharLib 881.1 s of wall time for the fresh cells. No other run
shared the machine, and its load averages were 5.58 over one minute at the
end of the build and 3.49 at the end of CharLib.

The benchmark judges speed by three ratios of one run, because an absolute
time of the same build moved by 2.6 times between two runs on this shared
machine. The following table gives the specification's targets and the
ratios of that run, from ``reports/benchmark.md``.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Target
     - Limit
     - Ratio
     - Verdict
   * - Job overhead
     - below 5%
     - 2.83%
     - met
   * - Whole build over CharLib's wall time
     - at most 0.5
     - 0.860
     - missed, in ``signoff/pending``
   * - Project transient over CharLib's, CPU time
     - at most 0.4
     - 0.390
     - met

10 IO cells
===========

10.1 Netlists, corners and supplies
-----------------------------------

The kit's IO library sg13g2_io holds the only cells with thick-oxide
devices. ``hence-aged io`` flattens each of its 15 cells from the kit's IO
netlist, every device named by its instance path, so that each PMOS gets its
own series gate source ``VNBTI.<path>`` in the aged copy. The rppd resistors'
local third terminal ``sub!`` is tied to iovss in the fresh and the aged copy.
Every IO deck loads the corner's MOS section from cornerMOSlv and cornerMOShv
and the matching sections of cornerRES and cornerDIO, and powers vdd and iovdd
from the kit IO Liberty's voltage_map. The following table gives the six IO
corners.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Corner
     - MOS
     - Resistor
     - Diode
     - vdd, V
     - iovdd, V
   * - typ_1p2V_3p3V_25C
     - mos_tt
     - res_typ
     - dio_tt
     - 1.2
     - 3.3
   * - typ_1p5V_3p3V_25C
     - mos_tt
     - res_typ
     - dio_tt
     - 1.5
     - 3.3
   * - slow_1p08V_3p0V_125C
     - mos_ss
     - res_wcs
     - dio_ss
     - 1.08
     - 3.0
   * - slow_1p35V_3p0V_125C
     - mos_ss
     - res_wcs
     - dio_ss
     - 1.35
     - 3.0
   * - fast_1p32V_3p6V_m40C
     - mos_ff
     - res_bcs
     - dio_ff
     - 1.32
     - 3.6
   * - fast_1p65V_3p6V_m40C
     - mos_ff
     - res_bcs
     - dio_ff
     - 1.65
     - 3.6

A core pin is held at its related supply and the pad at iovdd. The pad of a
bidirectional or three-state pad is held only while its driver is off, and
follows c2p while it is on. An operating point after which ngspice reports a
singular matrix, gmin stepping, source stepping or its transient fallback
fails the run. The level shifters need more than ngspice's default 100 Newton
iterations from the zero start, so the IO decks set ``itl1`` to 500.

``make io`` runs typ_1p2V_3p3V_25C only. In trial runs of ``hence-aged io``
at the five other IO corners (commit 3aa8120), the plain operating point of
21 cells did not converge from the zero start and needed gmin stepping, which
fails them: one cell at typ_1p5V_3p3V_25C, one at slow_1p08V_3p0V_125C, nine
at slow_1p35V_3p0V_125C, four at fast_1p32V_3p6V_m40C and six at
fast_1p65V_3p6V_m40C, all of them pads with a driver. Those corners stand in
``signoff/pending`` as ``hence-aged:io:corners``.

10.2 Stress and leakage
-----------------------

Every PMOS, thin or thick oxide, is under stress in a state where its
source-to-gate voltage exceeds half of the supply that its bulk ties to.
sg13g2_LevelDown's thick-oxide Xp_hvinv sits on vdd and is stressed while the
pad is low. Leakage is given per related_pg_pin from the current of its own
supply, with a core input held high counted in its supply's group and the
pad's own power apart.

``make io-report`` (``hence-aged io --corner typ_1p2V_3p3V_25C --profile
profiles/10y_uniform.toml`` at commit c83db5e) wrote ``reports/io.md``. The
vdd leakage of every state whose kit figure is at least 10 pW lies within
2.5% of the kit's, IOPadIn at 300.8 pW and 203.9 pW against 306.0 pW and
209.2 pW. The iovdd leakage does not agree with the kit. A diagnosis copy
without the dantenna and dpantenna protection diodes shows that they draw
between 37% and 100% of it in the signal pads, and the kit's figure lies
between the two copies in 14 of 38 states. The shift equation's b and n were
fitted for thin-oxide devices and are used for the thick-oxide devices as
well. Thick-oxide NBTI is not modelled apart.

10.3 Transients
---------------

No IO arc is written. ``doc/io_study.rst`` gives the study that stands in
their place (``make io-study`` at 7b618ad). With the kit's model cards and
netlists, one of twelve pad edges at three index points converged. The
others stopped with a too small timestep at the internal node of a darea
junction, or crawled into their count of accepted time points. The smallest
failing deck is one darea junction of the N clamp's gate diode on a 3.3 V
ramp, ``tests/cases/io_stall/darea_ramp.sp``, which needs 309,761 accepted
points for 8 ns. None of 30 remedies that keep the kit's models converged on
both edges of either pad. With any one of darea's nbv, tt or rs taken out, in
a diagnosis copy that no library uses, every run converged, and the three
variants' delays differ by at most 0.76%. The IO arcs stay in
``signoff/pending`` with this reason.

11 Special cases
================

Every ngspice transient of the project stops after 200,000 accepted time
points, and a run that reaches that count fails with its deck and log named.
A run resumed for its energy window counts on from its start.
The largest transient of the present cells took 32,298 points, an arc point
of sg13g2_buf_8 that ran its whole 100 ns window without meeting its settled
stop (``make sample``, ``typ``, ``reference``, ``chain``, ``sta``, ``paths``,
``size`` and ``peer`` at 4a75042 with every count recorded). CharLib's
transients stop at the same count.

A failed ngspice run leaves its cell out of every state's library, because
the states share the cell's grid and none was checked. The deck and log are
named on the terminal and in the build report, and the other cells are
written. ``hence-aged build --rebuild CELL`` skips the interval centres and
says so in the library header. It serves only the planted-fault rebuilds.

An internal_power group with no related pin, such as the input-pin groups of
pin S of sg13g2_mux2_1, is measured with a ramp on its pin over the slew
index, the output unloaded and the other inputs at each state of the group's
``when`` under which the pin moves no output. rise_power and fall_power are
the supply energy less leakage of an input rise and fall, and the slew axis
is refined against the class figure. For pin S with A0 and A1 high, the sum
at 18.6 ps is 7.135 fJ in the library and 6.963 fJ in signoff's run, inside
signoff's factor of 1.35 (``signoff run signoff/typ.toml`` on the build at
3014fe4). An
energy table that still misses its class figure after refinement is left out
of the library and named in the build report.
