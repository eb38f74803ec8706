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
     - sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_1, sg13g2_buf_8
   * - Corner
     - typ_1p20V_25C (mos_tt, 1.20 V, 25 C)
   * - States
     - ``fresh`` and ``aged_10y_skewed`` in CI, any profile by command
   * - Tables
     - cell_rise, cell_fall, rise_transition, fall_transition
   * - Pin figures
     - rise_capacitance, fall_capacitance and their ranges, max_transition,
       max_capacitance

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

Pin capacitance is the whole charge into the pin over the transient divided by
the supply, at the smallest load and at every index slew and side state.
``rise_capacitance`` and ``fall_capacitance`` are the means for each input
edge and the ranges their spread. The written value is about 30% above the
kit's figure (3.743 fF against 2.867 fF for sg13g2_inv_1 pin A), because the
kit's figure matches the charge taken during the input ramp alone, while a
receiver's Miller charge is drawn while its driver is still moving.

4 Index grid
============

The grid starts from the kit template (7 slews from 0.0186 ns to 2.5074 ns, 7
loads up to 0.3 pF for the X1 cells and 2.4 pF for buf_8), with two loads and
one slew added inside the first intervals. After the grid run the centre of
every interval of every table is simulated and compared with bilinear
interpolation. The bound is the specification's 5% or 2 ps, and a centre is
flagged past 0.8 of it.

For a flagged interval both edge midpoints are simulated. Every axis whose
edge misses gains its midpoint. Where neither edge misses, the axis with the
larger edge error gains it. Refinement of an arc ends when no centre is
flagged, and stops with the arc left out after five rounds, after a round
that does not lower the worst centre ratio, or when an axis would pass 14
slews or 16 loads. Fresh and aged tables share one grid.

5 Accuracy
==========

The figures below come from runs on this tree on 2026-12-20. ``make sample``
built the CI sample (``hence-aged build --profile profiles/10y_skewed.toml
--cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_buf_8 --out
build/sample``), and ``signoff run signoff/sample.toml``, ``make reference``
and ``make chain`` ran on that build.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Limit
     - Measured
   * - Kit median error, fresh, 2320 entries
     - 25% (specification)
     - 4.35%, SIGNOFF PASS
   * - signoff arcs, fresh and aged, grid and between points
     - 5% or 2 ps (specification)
     - 126 of 126 items, worst 0.69 of the limit
   * - Aged tables against the delvto reference, 84 off-grid points
     - 5% or 2 ps (specification)
     - worst 0.46 of the limit
   * - Eight sg13g2_inv_1 in a row against summed table delays
     - 10% (specification, whole paths)
     - +0.81% and +0.40% fresh, +0.87% and +0.67% aged
   * - Refined grids
     - 14 slews, 16 loads
     - 8 x 9 to 10 x 11

Aged over fresh, cell_rise of every arc of the sample lies between 1.10 and
2.59 except buf_8, where the aged output rises earlier at the largest input
slews (0.81 to 1.19). The fall arcs move between 0.29 and 1.01, and 1.01 to
1.58 for buf_8, whose falling output follows the aged first stage.

6 Special cases
===============

A failed ngspice run leaves its cell out of both states' libraries, because
the states share the cell's grid and neither was checked. The deck and log are
named on the terminal and in the build report, and the other cells are
written. ``hence-aged build --rebuild CELL`` skips the interval centres and
says so in the library header. It serves only the planted-fault rebuilds.
