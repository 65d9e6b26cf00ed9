latchmatch datasheet
====================

latchmatch is a 16-entry by 16-bit ternary CAM macro for IHP SG13G2. One
search compares a 16-bit key with every entry and returns one match flag per
entry. Each entry bit stores 0, 1 or X (don't care). The search path is
power-gated between bursts while the entries are retained.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - clk
     - 100 MHz nominal, may run in power-down
   * - vref
     - 0.78 vdd, fed through up to 10 kohm; the macro holds 4 pF on it

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - always-on supply and ground
   * - vref
     - analog in
     - latch reference, 0.78 vdd
   * - clk
     - in
     - controller clock
   * - rst_n
     - in
     - asynchronous controller reset, active low
   * - sleep
     - in
     - level: 1 holds the macro in power-down, 0 holds it awake. Its falling
       edge enables the header.
   * - ready
     - out
     - the periphery is awake and writes are honoured
   * - search
     - in
     - its rising edge starts a search. A search may rise before ready, for
       example while the macro wakes, if search and key are held until valid
       rises. A search that falls before the controller releases go (up to
       about 2 ns after the wake detector fires at slow) is dropped without
       a valid, and one that falls at the release can start late. Once the
       search has started it runs to completion whatever search does.
   * - key[15:0]
     - in
     - search key, changes with the rising edge of search and holds while
       search is high
   * - match[15:0]
     - out
     - one flag per entry, held until the next search starts, low while the
       periphery is isolated. Flags are released with isolation, before
       ready.
   * - valid
     - out
     - rises when the flags of the current search are settled and falls when
       the next search starts. It is low while the periphery is isolated.
   * - we, waddr[3:0]
     - in
     - write request, sampled on clk. A write is honoured only while ready is
       high and is dropped otherwise.
   * - wdata[15:0], wcare[15:0]
     - in
     - entry bits. wcare low stores X.

Timing at the pins
------------------

Inputs are driven through 50 ohm with 100 ps edges in every bench, and every
output (match_0 to match_15, valid and ready) drives one sg13g2_dfrbpq_1 D
input and 5 fF. The timing figures hold at that load. The flags leave the
macro from their latches' output inverters and valid from an sg13g2_nand2_2,
with no buffer, so a heavier load or a long route on these pins slows the
search time and needs a buffer beside the macro. The figures of the search
and wake are in the table of figures below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Shown by
   * - key setup to search rising
     - -0.05 ns (the key may settle up to 0.05 ns after search)
     - macro bench, last search, every corner
   * - key hold
     - while search is high
     - macro bench
   * - we, waddr, wdata, wcare
     - launched by a flop on the rising clk edge; the write takes the low
       phase that follows
     - write bench
   * - write hold after the rising clk edge that ends the write
     - 0 ns; the bit lines move 24 to 43 ps after the wordline has closed
       when the pins leave sg13g2_dfrbpq_1 flops
     - write bench, every corner
   * - write setup to the falling clk edge
     - not swept; the benches launch the pins at the rising edge, 5 ns ahead
     -
   * - search to valid
     - see the search time rows
     - macro bench
   * - sleep falling to the first correct flags
     - see the wake time rows
     - wake bench

The key latches in the search-line drivers close when go reaches them, 0.18 ns
after search at fast_hot. A key that arrives 0.1 ns after search is lost at
fast_hot (every flag of that search wrong, macro bench with a late key on a
copy of the sequence), so the datasheet allows 0.05 ns.

In power-down, wdata, wcare and key may take any state, because their drivers
sit on the gated rail. we, waddr and search reach always-on gates of the
controller and must be held low, and rst_n high, as the wake bench holds them,
for the power-down current below to apply.

vref feeds the gates of the 17 reference filters, which are NMOS capacitors.
With the periphery on it draws their gate current: 64 nA at fast_hot and 6 nA
at typ (an operating point of lm_vrefrc at each corner, 3.77 nA and 0.35 nA
for one filter). In power-down each latch's input device also holds the
filtered reference on its gate over a channel at 0 V and adds its gate
current; the settled vref current in power-down was not measured. The wake
bench's power-down window holds vref still recharging through its 10 kohm
source after entry, 25 mV below the pin at the window's start at fast_hot;
the vref pin current over that window averages 1.12 uA at fast_hot and
0.71 uA at typ ((0.78 vdd - v(vref)) / 10 kohm from the vref node that the
wake bench saved in the CI run named under Figures). The power-down current
below is that of vdd alone.

Search
------

search and key rise together. The controller sets go on the edge of search
once the periphery is awake, the key latches in the search-line drivers close,
the matchline precharge is released and the search lines are driven. The
replica matchline, which always misses on one bit, fires the sense clock, and
each row's StrongARM latch compares its matchline with vref. valid rises once
all 17 latches have decided. go then clears, the search lines park low and the
matchlines precharge again, while the flags and valid hold.

Power-down and wake
-------------------

While sleep is high the controller drops ready, isolates the outputs, parks
the search lines and the sense outputs, switches the header off, clamps vddv
to vss and blocks clk at its pin. The entries stay in the array. When sleep
falls the header turns on at once, without waiting for clk. The wake detector
raises wake_ok when vddv passes about 0.93 vdd, and after a minimum precharge
interval the outputs are released and a pending search starts. ready follows
two clk edges later.

Figures
-------

Every figure below was printed by `signoff run` in the CI run of commit
91de18e (`.ci/run` on a fresh clone), on the named bench, with the drawn
sensing core (lm_mlsense and lm_senseclk) as extracted by signoff and the rest
of the macro as schematic with estimated wire loads. Its source is marked
extracted (the drawn core in the macro), schematic or model. Corners are typ
(tt, 1.20 V, 25 C), slow_cold and slow_hot (ss, 1.08 V, -40 C and 105 C),
fast_hot (ff, 1.32 V, 105 C) and sf_cold (sf, 1.08 V, -40 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Bench, source
   * - Search time, search pin to valid
     - 1.690 ns, 2.820 ns, 2.737 ns, 1.218 ns, 2.213 ns
     - typ, slow_cold, slow_hot, fast_hot, sf_cold
     - macro, extracted
   * - Search time with a 5 ps step
     - 2.823 ns, 2.737 ns
     - slow_cold, slow_hot
     - search, extracted
   * - Search time of the real-number model and of the transistors
     - 1.700 ns and 1.689 ns (0.67 %)
     - typ
     - model, model and extracted
   * - Flags ahead of valid at the pins
     - 0.307 ns, 0.485 ns, 0.488 ns, 0.235 ns, 0.401 ns
     - typ, slow_cold, slow_hot, fast_hot, sf_cold
     - macro, extracted
   * - Full match minus one-bit miss at the sense instant
     - 752 mV
     - slow_hot
     - macro, extracted
   * - Energy per search at 100 MHz, the largest of the macro bench's
       searches that no write overlaps: the search at 90 ns, key 0x0000 to
       0xFFFF, which flips every key bit and every flag
     - 7.31 pJ
     - typ
     - macro, extracted
   * - Latch input offset of 40 samples: mean, sigma, mean plus and minus 3 sigma
     - 0.9 mV, 7.3 mV, 22.9 mV, -21.1 mV
     - typ
     - offset, extracted
   * - Latch offset without mismatch
     - 0.81 mV, -1.00 mV, -3.59 mV, 4.76 mV
     - typ, slow_cold, slow_hot, fast_hot
     - offset (lm_mlsense configuration), extracted
   * - Replica search line to detector trip
     - 0.315 ns, 0.571 ns, 0.536 ns, 0.202 ns
     - typ, slow_cold, slow_hot, fast_hot
     - senseclk (lm_senseclk configuration), extracted
   * - Sleep pin falling to first correct flags
     - 5.65 ns, 8.10 ns, 8.70 ns, 4.57 ns, 6.70 ns
     - typ, slow_cold, slow_hot, fast_hot, sf_cold
     - wake, extracted
   * - Power-down supply current, clk running, inputs held as stated above
     - 0.087 uA, 2.581 uA
     - typ, fast_hot
     - wake, extracted
   * - Wake detector threshold, fraction of vdd
     - 0.935, 0.941, 0.942, 0.932, 0.940
     - typ, slow_cold, slow_hot, fast_hot, sf_cold
     - wakedet, schematic
   * - Wake detector with mismatch, 300 samples a corner: threshold mean and
       sigma, fraction of vdd; slowest hdr_on to wake_ok
     - 0.937 and 0.54 %, 3.26 ns; 0.944 and 0.58 %, 4.30 ns; 0.944 and
       0.58 %, 4.76 ns; 0.934 and 0.53 %, 2.68 ns; every sample wakes
     - typ, slow_cold, slow_hot, fast_hot
     - wakemc, schematic
   * - Bit lines moving after the wordline closes, pins from kit flops
     - 0.026 ns, 0.027 ns, 0.043 ns, 0.024 ns, 0.028 ns
     - typ, slow_cold, slow_hot, fast_hot, sf_cold
     - write, schematic
   * - Controller slack after route, 5 % derate: setup, hold
     - 0.397 ns (slow), 0.115 ns (fast)
     - slow and fast Liberty
     - ctrl_flow

Plots
-----

The plots are made by ``tools/plot_search.py``, ``tools/plot_wake.py`` and
``tools/plot_offset.py`` from the run folders of the CI run named in the table
of figures. The search is the macro bench's search at 90 ns at slow_cold,
from 0x0000 to 0xFFFF, which flips every flag; green matchlines are full
matches, orange the one-bit miss and blue the replica. The wake is the wake
bench at slow_cold from the sleep pin's fall. The histogram holds the offset
bench's 40 mismatch samples at typ.

.. image:: plots/search_slow_cold.png

.. image:: plots/wake_slow_cold.png

.. image:: plots/offset_typ.png

Stability and start-up
----------------------

The macro has no feedback amplifier and no bias loop, so there is no
stability or start-up to show. The sense latches and the SR latches are
bistable by design and are reset on every search. The wake detector's
comparator runs open loop between header enable and wake_ok, and its latch
is cleared by the header's enable falling.

Area
----

The drawn cells are 17 copies of lm_mlsense (354.61 um2 each) and one
lm_senseclk (72.0 um2), 6,100 um2 in all (signoff's CELL.area_um2 of each).
The rest is an estimate, not a layout: the array of 16 by 17 cells with its
replica row, 289 cells on the planned 5.0 um by 3.0 um pitch, takes about
4,340 um2, and the controller placed by the stock flow takes 1,994 um2 of
cells at 37 % utilisation. The search-line, write and wordline drivers, the
header, the wake detector, the reference filters and lm_vrefcap are not
estimated.

Not measured
------------

- Mismatch of the replica against the rows and of the sense-clock buffer.
- The settled vref current in power-down, where the latch inputs add their
  gate current to the filters'.
- Noise. ngspice's devices are silent in transient, and no .noise estimate
  of the latch was made.
- The crossings of the supply, temperature and process ranges for the whole
  macro; the block benches were run there (design notes).
- The write setup to the falling clk edge, and the hold of a key that changes
  while search is high.
- Electromigration, IR drop in a drawn grid, antennas and the layout of
  everything but the sensing core.

Drawn sensing core
------------------

``layout/core.py`` draws lm_mlsense (one row's precharge and latch, 355 um2)
and lm_senseclk (replica detector and sense-clock buffer, 72 um2). Both pass
the kit's DRC deck and LVS. The latch input pair and both cross-coupled pairs
are two-row common-centroid arrays on shared diffusion, each row closed by off
gates. Every matched pair (those two, the load PMOS, both reset pairs and
both output inverter pairs) measures equal and sits at least 3.05 um from
every well edge.
The local reference filter lm_vrefrc is not drawn, and neither is the rest
of the macro.

.. image:: plots/core_lm_mlsense.png

.. image:: plots/core_lm_senseclk.png

Geometry report
---------------

The tables below are copied from the output of ``python -m lm.geometry
build/layout/lm_mlsense.gds --cell lm_mlsense --matched layout/matched.toml
--rst`` on the GDS that ``make layout`` builds from this design. Distances
are in um. SA and SB run from the gate to the end of its diffusion toward the
lower and the higher coordinate, SA_eff and SB_eff are their BSIM-style
averages over the fingers, gate_a and gate_b are the spaces to the next gate
(none beyond 2 um), and well distances are taken from the gate (an NMOS sees
none beyond 10 um).

.. table:: Devices of lm_mlsense

   ====== ==== ======= ===== ===== ====== ====== ====== ====== ========= ========== ========== ==========
   device type fingers W     L     SA_eff SB_eff gate_a gate_b well_left well_right well_below well_above
   ====== ==== ======= ===== ===== ====== ====== ====== ====== ========= ========== ========== ==========
   xan    nmos 2       0.450 0.130 0.633  0.633  0.480  0.480  none      none       none       3.050
   xap    pmos 2       1.800 0.130 0.633  0.633  0.480  0.480  7.505     5.545      3.050      6.400
   xbn    nmos 2       0.450 0.130 0.633  0.633  0.480  0.480  none      none       none       3.050
   xbn1   nmos 1       0.600 0.130 0.340  0.792  0.930  0.670  none      none       none       0.380
   xbn2   nmos 1       0.300 0.130 1.140  0.340  0.670  0.930  none      none       none       0.380
   xbp    pmos 2       1.800 0.130 0.633  0.633  0.480  0.480  7.505     5.545      3.050      6.400
   xbp1   pmos 1       1.800 0.130 0.340  1.140  0.930  0.670  2.220     10.830     1.200      7.350
   xbp2   pmos 1       1.800 0.130 1.140  0.340  0.670  0.930  3.020     10.030     1.200      7.350
   xc1    nmos 2       2.400 0.250 1.370  1.370  0.380  0.380  none      none       none       6.010
   xc2    nmos 2       2.400 0.250 1.370  1.370  0.380  0.380  none      none       none       6.010
   xdn1   nmos 1       0.800 0.130 0.340  1.140  none   0.670  none      none       none       0.380
   xdn2   nmos 1       0.800 0.130 1.140  0.340  0.670  0.930  none      none       none       0.380
   xdp1   pmos 1       0.600 0.130 0.340  1.140  none   0.670  10.030    3.020      1.200      8.550
   xdp2   pmos 1       0.600 0.130 1.140  0.340  0.670  0.930  10.830    2.220      1.200      8.550
   xfn    nmos 2       1.000 0.130 0.496  0.496  1.190  0.655  none      none       none       0.380
   xfp    pmos 2       2.000 0.130 0.496  0.496  1.190  0.655  0.905     12.145     1.200      8.150
   xi1    nmos 4       4.000 0.300 1.784  1.784  0.415  0.415  none      none       none       none
   xi2    nmos 4       4.000 0.300 1.784  1.784  0.415  0.415  none      none       none       none
   xkd    nmos 1       0.300 0.130 0.340  0.340  none   none   none      none       none       3.815
   xkf    nmos 1       0.300 0.130 0.340  0.340  none   none   none      none       none       3.815
   xkq    nmos 1       0.450 0.130 0.340  0.340  none   1.975  none      none       none       3.665
   xl1    pmos 2       1.200 0.250 0.792  0.792  0.520  0.520  7.445     5.485      5.625      4.125
   xl2    pmos 2       1.200 0.250 0.792  0.792  0.520  0.520  7.445     5.485      5.625      4.125
   xon    nmos 2       1.000 0.130 0.496  0.496  0.655  1.190  none      none       none       0.380
   xop    pmos 2       2.000 0.130 0.496  0.496  0.655  1.190  12.145    0.905      1.200      8.150
   xpre   pmos 1       0.600 0.130 0.340  0.340  none   none   2.260     10.790     4.050      5.700
   xqn1   nmos 1       0.900 0.130 0.991  0.340  0.770  none   none      none       none       0.380
   xqn2   nmos 1       0.600 0.130 0.340  1.240  0.930  0.770  none      none       none       0.380
   xqp1   pmos 1       0.900 0.130 1.240  0.340  0.770  none   4.980     8.070      1.200      8.250
   xqp2   pmos 1       0.900 0.130 0.340  1.240  0.930  0.770  4.080     8.970      1.200      8.250
   xr1    pmos 2       0.400 0.130 1.455  1.455  0.440  0.440  7.505     5.545      5.675      4.475
   xr2    pmos 2       0.400 0.130 1.455  1.455  0.440  0.440  7.505     5.545      5.675      4.475
   xr3    pmos 2       0.400 0.130 0.713  0.713  1.220  1.220  7.505     5.545      5.675      4.475
   xr4    pmos 2       0.400 0.130 0.713  0.713  1.220  1.220  7.505     5.545      5.675      4.475
   xt     nmos 2       1.500 0.130 0.496  0.496  0.840  0.840  none      none       none       none
   ====== ==== ======= ===== ===== ====== ====== ====== ====== ========= ========== ========== ==========

.. table:: Matched pairs of lm_mlsense

   ======= ======= ======= ======= ======= ========== =========== =========== =========== =======
   pair    dSA     dSB     dgate_a dgate_b dwell_left dwell_right dwell_below dwell_above result
   ======= ======= ======= ======= ======= ========== =========== =========== =========== =======
   xi1/xi2 +0.0000 +0.0000 +0.0000 +0.0000 +0.0000    +0.0000     +0.0000     +0.0000     matched
   xc1/xc2 +0.0000 +0.0000 +0.0000 +0.0000 +0.0000    +0.0000     +0.0000     +0.0000     matched
   xl1/xl2 +0.0000 +0.0000 +0.0000 +0.0000 +0.0000    +0.0000     +0.0000     +0.0000     matched
   xr1/xr2 +0.0000 +0.0000 +0.0000 +0.0000 +0.0000    +0.0000     +0.0000     +0.0000     matched
   xr3/xr4 +0.0000 +0.0000 +0.0000 +0.0000 +0.0000    +0.0000     +0.0000     +0.0000     matched
   xan/xbn +0.0000 +0.0000 +0.0000 +0.0000 +0.0000    +0.0000     +0.0000     +0.0000     matched
   xap/xbp +0.0000 +0.0000 +0.0000 +0.0000 +0.0000    +0.0000     +0.0000     +0.0000     matched
   ======= ======= ======= ======= ======= ========== =========== =========== =========== =======
