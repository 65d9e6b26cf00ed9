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
       rises. Once the search has started it runs to completion whatever
       search does.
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
raises wake_ok when vddv passes about 0.95 vdd, and after a minimum precharge
interval the outputs are released and a pending search starts. ready follows
two clk edges later.

Figures
-------

FIGURES_TABLE

The drawn sensing core, its geometry report and the macro area are not
available yet.
