Design notes
============

Each design failure that we met while building latchmatch is kept here with
its cause and its fix. Figures name the run that produced them.

Latch offset depended on the previous decision
----------------------------------------------

The first lm_mlsense hung the NAND SR latch straight on the StrongARM
outputs. The SR's input capacitance differed between its set and reset sides
by the state it held, so the offset bench found two populations of input
offset, about 30 mV apart, that followed the previous decision. The first
offset run (typ, 40 samples) gave a 3-sigma figure of 115.6 mV.

Fix: both latch outputs now drive equal inverters, and the SR latch (two NOR
gates) hangs on the inverters. Both latch nodes see the same load whatever
the SR holds.

Kickback into a floating matchline
----------------------------------

During evaluation the matchline floats on about 20 fF while vref is held by
lm_vrefcap. The StrongARM input pair couples its drain swing into both
gates, but only the matchline moves, which gave a systematic offset of 30 to
50 mV toward miss.

Fix: lm_mlsense takes its reference through a local RC (a rhigh resistor of
about 50 kohm and a 30 fF MIM capacitor to vss), so that both inputs see a
similar source impedance during the decision while vref stays the shared DC
level. The latch devices beside the input pair also moved from 0.13 um to
0.25 um length, because at minimum length they added mismatch comparable to
the pair itself. With both changes the offset bench gives a mean of about
5 mV and a 3-sigma figure of 35.6 mV (signoff sim, offset bench, typ,
40 samples, schematic).

Unpowered subcircuits past the hundredth node
---------------------------------------------

The first whole-macro run at typ showed every storage node near 0.32 V and
the array never wrote. ngspice 45 renamed the node vdd, which shares its name
with the parameter vdd, once it sat beyond roughly the hundredth node of a
subcircuit call. The instance then connected to a new floating net
``xdut.{vdd}`` in place of the supply. lm_array (133 ports) and the first
lm_ctrl netlist (115 ports) were both hit, with no warning from the
simulator.

Fix: vdd and vss are the first two ports of lm_array and lm_ctrl, and the
netlist writer for the controller places supplies first. Any future
subcircuit with a long port list must keep its supplies at the front.

Key latch leakage
-----------------

The first controller held a transparent latch for each key bit in the
always-on domain. At fast_hot these 17 latches leaked 0.58 uA of the
controller's 2.66 uA. The key latch now sits in lm_sldrv in the gated
domain, transparent while go is low, so it leaks nothing in power-down and
the key reaches the search-line chain without a trip through the controller.

Simulation time
---------------

A whole-macro transient with a 5 ps maximum step ran for hours. The
controller alone took 127 s for 130 ns with a 50 ps maximum step and 74 s with
200 ps, with valid moving by about 30 ps between the two, and KLU was about
20 % faster than the default solver. The benches now leave the step to the
simulator's truncation control, with Gear integration and KLU.

The first timed whole-macro run (``signoff sim`` macro bench, typ, 150 ns)
took 391 s of transient, 2.61 CPU s per simulated ns, plus about 3.5 minutes
for the operating point. The operating point is slow because the .ic lines
that preload the 256 cells force gmin stepping. The same deck solves its
operating point in about 15 s without them. Replacing .ic by .nodeset gave a
fast operating point with a wrong state (a 2 mA supply current and a search
that never started), so the benches keep .ic. The wake bench (300 ns) runs
at about 1.5 CPU s per ns, because the clock is the only activity for most of
it. Every whole-macro bench prints cpu_s_per_ns.

With one bench run per corner, CI runs five macro and five wake runs of 10 to
20 minutes each on eight cores, and the offset bench's 40 samples. The first
CI run of this design on a fresh clone took 35 minutes, of which `signoff run`
took 30 (29.7 minutes in the spec check), against the 30 minutes we aim at.
The overrun comes from running the ten whole-macro runs in two waves on eight
cores, with the 300 ns wake runs as the longest pole (up to 20 minutes each
when all cores are busy). A controller sweep shared two cores with it during
that run. The block benches senseclk and wakedet feed no row, so `signoff run`
skips them, and they are run with `signoff sim`.

Search time at slow
-------------------

The first macro run at typ (``signoff sim`` macro bench, typ) gave
t_search_ns = 2.56 with every flag right. The path from the sense clock to
valid took 1.37 ns of it. The synthesised 17-input completion gate ended in a
1x four-input NOR and took 0.5 ns, the go flop's asynchronous reset took
0.28 ns, and valid waited for go to clear.

We made three recorded attempts on the search time. Each was checked with a
26 ns standalone deck of the whole macro (the macro bench's first search, key
0x0001, every row one bit off) at slow_cold and slow_hot:

1. valid is set by completion and held by its own feedback instead of
   waiting for go to clear, and the completion tree is placed by hand.
   slow_cold 3.49 ns, slow_hot 3.40 ns.
2. The tree uses three-input NANDs, two-input NORs and a final NAND, valid
   is held by a NAND loop, and the done output of lm_mlsense drops two
   inverters. slow_cold 3.31 ns, slow_hot 3.21 ns. The tree still took
   0.55 ns at slow_cold because each 1x stage sees a slow input edge.
3. go is a NAND latch instead of a flop (the flop took 0.3 ns from clock to
   output at slow), the go driver moves to the gated rail as a 16x buffer, the
   done NOR is wider, the match buffers are removed and valid drives its pin
   straight from its NAND loop. With a 2 um latch tail this gave slow_cold
   2.92 ns, slow_hot 2.81 ns and typ 1.73 ns. The tail went back to 1 um
   (see the next note), which costs a few tens of ps.

A NAND on the latch nodes in place of the done NOR was tried during the third
attempt and was 0.1 ns slower, because its PMOS turns on only once the
falling latch node is a threshold below vddv.

With the 1 um tail the macro bench gives 2.92 ns at slow_cold, 2.83 ns at
slow_hot and 1.73 ns at typ (``signoff sim``, macro bench). The flags reach
their pins ahead of valid by 0.15 ns at fast_hot and 0.19 ns at typ, short of
the 0.2 ns that the review asks for. Another stage on valid would close that
but would cost about 0.1 ns at slow_cold, where 0.08 ns is left, so the lead is
listed as open.

Timestep failure at typ
-----------------------

With the 2 um latch tail the macro bench at typ stopped at 131.09 ns with
"timestep too small" in the sense of the search at 130 ns, while the other
four corners ran through. A second-order Gear limit failed at the same point.
reltol = 1e-4 passed at twice the CPU time, and a 1 nS shunt on every node
passed but adds about 2 uA of false supply current, which the sleep current
cannot afford. The same deck with a 1 um tail passed, so the tail went back
to 1 um. The doubled lm_vrefcap stays.

Power-down current
------------------

The first wake run at fast_hot (standalone deck of the wake sequence) drew
3.85 uA in power-down against the 3 uA limit. A breakdown of every always-on
part at fast_hot, each block simulated alone in its power-down state, gave
the controller 1.88 uA, the array 1.33 uA, the write drivers 0.40 uA, the
header 0.16 uA and everything else under 0.1 uA. The clock running at
100 MHz added almost nothing, since it stops at the pin gate. Note that in
this kit a longer NMOS leaks more, not less (0.15 um wide: 1.1 nA at
L = 0.13 um, 5.2 nA at L = 0.25 um).

We cut it by removing parts rather than resizing them:

- The 16 match buffers are gone. Each flag drives its pin from lm_mlsense,
  where park holds it low in power-down (0.18 uA).
- The wordline gates are NANDs and lm_wldrv is a single inverter (0.15 uA).
- go leaves the controller unbuffered and its 16x driver sits on vddv
  (0.08 uA), and park uses a 4x buffer.
- The go synchroniser is gone. DRAIN lasts two clk cycles, which is longer
  than any search (0.09 uA).
- The enable PMOS of each bit-line NOR is at L = 0.25 um, since the data
  device above it is on while idle (0.2 uA).
- The cell pull-ups are at L = 1.0 um (0.13 uA).

The same fast_hot wake deck then gave 3.02 uA, and after the valid output
gate and the isolation inverter were also removed the wake bench gives 2.96 uA
(``signoff sim``, wake bench, fast_hot), 1.4 % under the limit. The rest is set
by the array (about 1.2 uA of off NMOS and access-device current, which no size of
these devices reduces) and the controller's flops.

Latches firing during the wake ramp
-----------------------------------

The wake sequence at slow_hot (standalone deck of the whole macro) took
10.1 ns from sleep falling to valid. vddv stalled near 0.93 vdd for about
2 ns while the macro drew 1.2 mA. The replica matchline starts low after
power-down, so the replica detector fired the sense clock as soon as vddv
rose. All 17 latches then decided, and their flag and done outputs fought
the park clamps until the matchlines had precharged. wake_ok waited for the
rail.

Fix: lm_senseclk gates the sense clock with park, so the latches stay reset
until the outputs are released. This also removes about 3 pJ from every wake.

Wake detector threshold
-----------------------

The wake detector block run (wakedet bench) shows a static rising threshold
of 0.73 to 0.84 vdd over the corners, not the 0.95 vdd that the cell was
meant to give. In every wake that the header produces, vddv rises within
about 2 ns and wake_ok rises only once vddv has settled above 0.999 vdd,
because the detector responds slowly (0.7 to 1.9 ns after vddv passes
0.95 vdd). A slower rail would release the search below 0.95 vdd. The
threshold and the detector delay are open and listed.

Neighbour coupling with the plan's estimate
-------------------------------------------

With the plan's 0.03 fF/um between neighbouring matchlines (generator option
``--coupling 0.03``) at slow_hot, the full-match row 8 between the all-miss
rows 7 and 9 sat 95 mV above its local reference at the sense instant and
read as a match (standalone deck of the macro sequence up to 96 ns). The
matchline had dropped 141 mV from vddv by then. The array carries 0.004 fF/um
for the shielded layout.

Park pulse on a sleep fall during entry
---------------------------------------

The short-pulse sweep of the controller power bench (``make
sweep-ctrl-power``, typ) found one failing point: sleep held high for 70 ns
and falling just as the controller entered OFF. isolation was then released
at once on the sleep fall, because wake_ok was still high, and set again
0.6 ns later when the cleared wake_ok reached wake_okd, so park fell, rose
and fell. A search pending in that window could have started on a rail that
was being clamped, and been cut by the second park.

We tried releasing isolation without clk only from ASLEEP, so that a sleep
fall in PARK or OFF would wait for the state machine to return to WAKE. The
same sweep then failed at eight points instead of one: with sleep falling in
DRAIN, the state machine still moved on to PARK behind the synchroniser, so
park rose after sleep had fallen, and at one point go rose while park was
high. That change was taken back. The failing point stays open and is listed.
