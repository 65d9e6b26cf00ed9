Sizing tables
=============

Every first-cut transistor size in the macro is taken from three tables that
``sizing/tables.py`` builds from ngspice runs of the kit's ``sg13_lv_nmos`` and
``sg13_lv_pmos`` subcircuits. The tables are committed beside the script as
``sizing/gmid.csv``, ``sizing/leakage.csv`` and ``sizing/inverter.csv``, and
``sizing/lookup.py`` reads and interpolates them.

How the tables are built
------------------------

The script writes one deck per corner and device and one inverter deck per
corner, runs them in ``build/sizing/run/`` two at a time with one thread each,
and reads back the ``wrdata`` output. A full build takes about 12 s.

+-----------+---------+---------+-------------+-----------------------+
| Corner    | Library | vdd (V) | Temperature | Tables                |
+===========+=========+=========+=============+=======================+
| typ       | mos_tt  | 1.20    | 25 C        | gm/ID, leakage, delay |
+-----------+---------+---------+-------------+-----------------------+
| slow_hot  | mos_ss  | 1.08    | 105 C       | gm/ID, leakage, delay |
+-----------+---------+---------+-------------+-----------------------+
| slow_cold | mos_ss  | 1.08    | -40 C       | gm/ID, leakage, delay |
+-----------+---------+---------+-------------+-----------------------+
| fast_hot  | mos_ff  | 1.32    | 105 C       | leakage               |
+-----------+---------+---------+-------------+-----------------------+

Every device carries junction areas and perimeters for a 0.34 um diffusion
extension (a 1 um device has ``as = ad = 0.34p`` and ``ps = pd = 2.68u``).

- gm/ID: W = 1 um with one finger, L of 0.13, 0.18, 0.25, 0.35, 0.5, 1.0 and
  2.0 um. \|VGS\| is swept from 0 to vdd in 10 mV steps at \|VDS\| = vdd/2, with
  source and bulk at their rail. All seven lengths share one DC sweep.
- Leakage: VGS = 0 and \|VDS\| = vdd, W of 0.15, 0.3 and 1.0 um against L of
  0.13 to 0.5 um. Each terminal has its own source, so the drain, source, bulk
  and gate currents are read apart.
- Delay: a reference inverter (NMOS 0.5/0.13 um, PMOS 1.0/0.13 um) drives 1,
  2, 4, 8 or 16 copies of itself. Its input comes from a driver of the same
  size, which is fed by a second copy from a 50 ohm source with 100 ps edges.
  The loads' own outputs are left open. The transient uses Gear integration
  with a 1 ps maximum step.

gm, gds and the gate capacitance are read from the PSP operating point
(``@n.xm0.nsg13_lv_nmos[gm]`` and so on), not from derivatives of the sweep.
The model's ``cgg`` leaves out both overlap capacitances, so we take the gate
capacitance as ``cgg + cgsol + cgdol``. This total reproduces the model's own
``fug``. The device decks run at ``reltol=1e-6`` and ``abstol=1e-15``,
because the default tolerances left picoampere sweep currents up to 6 % off.

Each gm/ID deck also biases an extra L = 0.13 um device at \|VGS\| = \|VDS\| =
vdd/2 and checks its operating point against numbers taken outside the model:
gm and gds against 1 mV finite differences of the drain current, and the total
gate capacitance against the imaginary gate current of a 1 MHz AC run. The
build fails if any of them differs by more than 1 %. In the committed build gm
and gds agree within 0.02 % and the gate capacitance within 0.19 %.

Columns
-------

``gmid.csv`` has one row per device, corner, length and \|VGS\|.

=============  ======  ===========================================================
Column         Unit    Content
=============  ======  ===========================================================
device                 ``sg13_lv_nmos`` or ``sg13_lv_pmos``
corner                 corner name from the table above
L_um           um      drawn gate length
vgs            V       \|VGS\|
id_per_w       A/um    drain terminal current divided by W
gm_id          1/V     gm / ID
gm_gds                 intrinsic gain gm / gds
ft_hz          Hz      gm / (2 pi Cgg), with the overlaps in Cgg
cgg_per_w      F/um    total gate capacitance divided by W
vth_v          V       \|VGS\| where ID = 100 nA x W/L, the same on every row of one length
=============  ======  ===========================================================

``leakage.csv`` has one row per device, corner, W and L. Currents are signed
and positive into the device terminal, so a PMOS has a negative drain current.

==========  ====  ==============================
Column      Unit  Content
==========  ====  ==============================
W_um, L_um  um    drawn width and length
i_drain_a   A     drain current
i_source_a  A     source current
i_bulk_a    A     bulk (well or substrate) current
i_gate_a    A     gate current
==========  ====  ==============================

``inverter.csv`` has one row per corner and fan-out. Delays run from the 50 %
point of the inverter's input to the 50 % point of its output, and slews from
10 % to 90 % of vdd at the output.

================  ====  ==========================================
Column            Unit  Content
================  ====  ==========================================
fanout                  number of load copies
tphl_s, tplh_s    s     falling and rising output delay
tpd_s             s     mean of the two delays
tfall_s, trise_s  s     falling and rising output slew
slew_s            s     mean of the two slews
================  ====  ==========================================

Reading an entry
----------------

A gm/ID entry is read at a given gm/ID, \|VGS\| or ID/W on one curve. The
lookup interpolates with a monotone cubic along the sweep. At a gm/ID it uses
the falling branch above the gm/ID peak, which is the branch a designer sizes
on. Between two table lengths the two curves are combined linearly in 1/L.
A value outside the table raises ``lookup.RangeError`` and is never clamped.

.. code-block:: python

   from sizing import lookup

   gmid = lookup.load_committed("gmid")
   current = lookup.gmid(gmid, "sg13_lv_nmos", "slow_hot", 0.13, "id_per_w", gm_id=10)
   width_um = 40e-6 / current      # 40 uA at gm/ID = 10

   inverter = lookup.load_committed("inverter")
   fo4 = lookup.inverter(inverter, "slow_cold", 4, "tpd_s")

Leakage entries are read on the grid only.

Main entries
------------

Minimum-length devices (L = 0.13 um) at the three gm/ID values we size on,
with ID/W in uA/um and VGS as a magnitude:

============  =========  =====  =========  ==========  ======  ========
Device        Corner     gm/ID  VGS (V)    ID/W        gm/gds  fT (GHz)
============  =========  =====  =========  ==========  ======  ========
sg13_lv_nmos  typ        5      0.846      108.97      14.1    49.2
sg13_lv_nmos  typ        10     0.613      20.66       17.7    20.4
sg13_lv_nmos  typ        15     0.502      5.34        16.8    8.6
sg13_lv_nmos  slow_hot   5      0.834      78.42       12.5    36.8
sg13_lv_nmos  slow_hot   10     0.609      15.71       15.1    16.3
sg13_lv_nmos  slow_hot   15     0.498      4.07        14.6    6.9
sg13_lv_nmos  slow_cold  5      0.934      112.81      14.5    50.5
sg13_lv_nmos  slow_cold  10     0.721      24.88       19.8    24.0
sg13_lv_nmos  slow_cold  15     0.625      7.63        20.2    11.6
sg13_lv_pmos  typ        5      0.797      48.30       12.1    26.4
sg13_lv_pmos  typ        10     0.581      10.51       17.3    12.2
sg13_lv_pmos  typ        15     0.489      3.43        20.0    6.3
sg13_lv_pmos  slow_hot   5      0.804      37.26       10.9    21.2
sg13_lv_pmos  slow_hot   10     0.583      7.80        17.2    9.5
sg13_lv_pmos  slow_hot   15     0.481      2.22        20.4    4.3
sg13_lv_pmos  slow_cold  5      0.900      51.79       10.2    28.4
sg13_lv_pmos  slow_cold  10     0.702      12.79       15.5    14.7
sg13_lv_pmos  slow_cold  15     0.622      4.87        17.7    8.7
============  =========  =====  =========  ==========  ======  ========

The reference inverter at fan-out 4:

=========  ==========  =========
Corner     tpd (ps)    slew (ps)
=========  ==========  =========
typ        49.2        98.1
slow_hot   76.4        150.3
slow_cold  73.7        144.1
=========  ==========  =========

Note that slow_hot is the slower end for the inverter, while at a fixed gm/ID
slow_cold gives more current. Both ends must be checked.

Special cases
-------------

- The constant-current threshold falls with length for both devices (NMOS at
  typ 0.401 V at 0.13 um and 0.182 V at 2 um), because the kit's devices show
  a strong reverse short-channel effect.
- In the same way the NMOS off-current rises with L at every width in the
  table (at 0.15 um and typ from 3.1 pA at L = 0.13 um to 32 pA at 0.5 um).
  The PMOS off-current falls with L, except at W = 0.15 um where it peaks at
  L = 0.18 um (0.25 um at slow_cold). We report the sweep as it is and do not
  smooth it.
- At slow_cold the drain current of a device at VGS = 0 is mostly gate and
  junction current, so gm/ID at the bottom of the sweep is small and can be
  negative (PMOS at L = 1 and 2 um). These rows lie below the gm/ID peak and
  are never used by a gm/ID lookup.

Citations in the cells
----------------------

Each first-cut size in ``cells/`` names the table entry it was taken from, in
square brackets in the comment above its device or group. A citation takes
one of three forms:

========  ===================================================  ========================================================
Table     Example                                              Entry
========  ===================================================  ========================================================
gm/ID     ``[gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um]``  the unit's column at ``vgs=`` or ``gm/ID=`` on one curve
leakage   ``[leakage fast_hot pmos 1.0/0.25: 1.47 nA]``        magnitude of i_drain_a at W/L
inverter  ``[inverter slow_hot FO6.3: 102 ps]``                tpd_s, or tphl_s and tplh_s after ``fall`` or ``rise``
========  ===================================================  ========================================================

The unit selects the gm/ID column: uA/um for id_per_w, V for vgs, 1/V for
gm_id, GHz for ft_hz and fF/um for cgg_per_w. Leakage is given in pA, nA or
uA and delay in ps, always to 2 or 3 significant digits.

- A switch cites its ID/W at \|VGS\| = vdd and slow_hot, which is the weaker
  slow corner at full gate drive for every length in the cells.
- A device that is off in power-down cites its off current at fast_hot. A
  width off the table's grid cites the 1 um row, per um.
- A gate cites the reference inverter's delay at slow_hot and the fan-out it
  sees. The fan-out is the load over the input of an inverter of equal drive,
  with a stack of two counted as one device of half the width. Where one
  edge matters, only the device that drives it is scaled against the
  reference (0.5 um NMOS for a falling output, 1.0 um PMOS for a rising one)
  and the citation names the edge. Loads are taken from cgg_per_w at
  \|VGS\| = vdd and slow_hot, where the reference inverter's input is 2.37 fF.
- Capacitors, resistors, wire loads, keepers, repeats of a cited device, and
  gates whose load lies outside the cell or below a fan-out of 1 carry no
  citation. Neither do the latch input pair, which is sized from the kit's
  mismatch figure, and its cross-coupled devices.

``tests/test_cell_citations.py`` reads every citation with
``sizing/citations.py`` and looks the entry up in the committed tables. It
fails when the entry does not exist, when the figure is off by more than the
rounding of its last digit, or when no device of the cited type and length
lies right below the comment.

Rebuilding and checking
-----------------------

``make tables`` rebuilds the committed CSVs. ``make tables-check`` rebuilds
into ``build/sizing/check/`` and compares every cell with the committed tables
at a relative tolerance of 1e-3. A missing row or cell fails the check.
``tests/test_sizing.py`` holds the reader and measurement tests and one short
live ngspice sweep (NMOS, L = 0.13 um, typ, \|VGS\| from 0.3 to 0.9 V), which
must match the committed table within 2 %.
