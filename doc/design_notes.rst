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

Fix: each lm_mlsense takes its reference through a local RC (a rhigh resistor of
about 50 kohm and a 30 fF MIM capacitor to vss, now the leaf lm_vrefrc), so that both inputs see a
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

The CI run of the design with the drawn core (`.ci/run` on a fresh clone of
commit 48f9f78, empty HOME, nothing else on the machine) took 1953 s for
`make test`, 32.5 minutes against the 30 we aim at. The spec check of
latchmatch took 1735 s of it, the two drawn cells' configurations about two
minutes together, and the tests, layout and checks the rest. The file times
of the spec check's run folders show where the time goes, counted from its
start: the five macro runs and three wake runs start at once and end after
554 to 647 s (the macro runs) and 644 to 739 s (the wake runs); the other two
wake runs and the 40 offset samples fill the freed cores until 1215 s and
998 s; the two runs of the search deck (5 ps step) start only at 957 and
979 s and take about 770 s each, ending at 1730 s. The overrun is this last
wave: signoff starts the search deck after every run of the specification's
rows, and its bench setting minutes = 120 does not move it forward. Started
with the first wave, the spec check would end near 1215 s. We tried to
shorten the search deck by bounding the step only from the first search on,
with an unconnected pulse train whose edges set a breakpoint every 5 ps in
place of the 5 ps output step over the whole run. The run at slow_cold had
used 33 CPU minutes without finishing when it was stopped, against 13 for
the deck as it is: ngspice restarts its integration at each breakpoint with a
small first-order step. The deck keeps its uniform bound.

The CI run of commit 5fbec52 (fresh clone, empty HOME) took 2599 s for
`make test`, of which the spec check of latchmatch took 1898 s and its faults
452 s (the model bench rerun under the weak-replica patch, about 7 minutes,
and the controller bench under the logic patch). The two drawn cells'
configurations took about two minutes, and the build, tests and layout checks
the rest. The macro bench is 10 ns longer for the late-key search, and the
model bench, the write, address and wakedet benches, the controller bench and
the flow now run beside the macro and wake runs; the search deck still starts
in the last wave. That is 43 minutes against the 30 we aim at. signoff also
starts each command bench marked no_corners once for every corner (five
identical runs of the controller bench and of the flow, each in its own
folder), which costs cores but not much time.

The CI run of 91de18e (fresh clone, empty HOME) took 5792 s for `make
test`, against the 30 minutes we aim at and inside the two hours allowed.
The spec check of latchmatch took 4174 s and its two faults 1304 s. The
macro and wake benches run at reltol 1e-4 since the stacked access devices
and the larger latch, about 2.3 times slower than at the default, and the
wakemc bench adds 1200 short runs (about 40 CPU minutes).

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

Search time before drawing
--------------------------

The first cut met 3.0 ns at slow_cold by 80 ps on the schematic, with no room
for the wiring of a drawn core. Two nets of the search path carried no wire
(go_set from the go latch to the 16x go driver, and valid from its loop to the
pin), and the matchline's capacitance to ground ignored the vss strip above
it that cuts the neighbour coupling. We gave go_set and valid 10 fF each and
the matchline 0.25 fF/um instead of 0.2 fF/um (lm_cell, lm_rcell). The search
deck (``benches/search.sp``, the macro bench's first search and a 0xFFFF
search, 5 ps step) then went from 2.874 ns to 3.016 ns at slow_cold.

We then traded time along the path. The segments below are those of the
slowest search of the search deck at slow_cold with a 5 ps step, each from one
crossing at half rail to the next. The first column has the honest loads and
the first cut's circuits, the second the design as committed here, both on
the schematic.

=============================== ============ ===========
Segment                         Before (ns)  After (ns)
=============================== ============ ===========
search pin to go_set            0.337        0.173
go_set to go                    0.197        0.188
go to replica search line       0.202        0.213
replica matchline to half rail  0.690        0.556
half rail to detector trip      0.224        0.190
detector to sense clock         0.207        0.199
sense clock to valid            1.159        1.165
total                           3.016        2.684
=============================== ============ ===========

The changes, each checked with the search deck at slow_cold and a 100 ps
step:

1. The compare stacks of lm_cell and lm_rcell went from 0.4 um to 0.8 um:
   3.065 ns to 2.802 ns. The replica segment fell by 0.2 ns and the search
   lines rose 20 ps later under their heavier load.
2. search passes a NAND2 whose other input (accept_late, armed and rst_n in
   an AND3) settles before search rises, in place of the four-high NAND4:
   2.634 ns. The NAND4 alone took 0.16 ns more.
3. The latch tail went from 1.0 um to 1.5 um and the output inverters, the SR
   latch and the flag inverter were enlarged (next note): 2.624 ns. Larger
   line drivers in lm_sldrv gained nothing, since their NAND stage then sees
   the load, and were taken back. Compare stacks of 1.0 um gave 2.592 ns.
4. The wider stacks raised the sleep current (see the note on power-down
   current below), so the stacks went back to 0.6 um: 2.725 ns with a 100 ps
   step and 2.684 ns with a 5 ps step at slow_cold, and 2.666 ns and
   2.621 ns at slow_hot. The table's second column is this design.
5. Once the drawn latch was in (next notes), only the search-line device of
   each stack went to 1.2 um, with the data device at 0.6 um. Its gate is low
   in power-down, so it adds no gate current, and the pair conducts about as
   an 0.8 um stack while ml sees the 0.6 um junction. The line drivers and
   their NAND stage grew by 1.5 times to drive the heavier lines. On the
   schematic with the drawn latch's wiring added by hand (slow_cold, 100 ps
   step) this took 3.100 ns to 2.931 ns, and the wake bench at fast_hot gave
   2.989 uA.

The design review asked for at most 2.6 ns at slow_cold and slow_hot on the
schematic before drawing. We reached 2.68 ns and 2.62 ns before the fifth
change, and 2.60 ns at slow_cold with a 100 ps step after it. The miss side still
has a large reserve (a one-bit miss sits 0.55 V below its reference at the
sense instant, a full match 0.21 V above it), which a replica discharged
faster than a one-bit-miss row would turn into time. That changes the
replica that the specification describes and was not done.

Flags ahead of valid
--------------------

The first cut's flags settled only 0.15 ns ahead of valid at fast_hot. The
flag path from the latch (output inverter, SR NOR and flag inverter into the
pin) is three stages against six for valid, but the flag inverter was the
smallest driver on the pin. The SR latch and the flag inverter are now twice
the unit size and the output inverters 1.5 times. The search deck at fast_hot
(100 ps step) gives a lead of 0.255 ns, and 0.43 ns at slow_cold. The macro
bench's flag_lead_ns is now a row of the project's own configuration with
0.2 ns as its bound at every corner.

The CI run of 5fbec52 still gave 0.197 ns at fast_hot. The worst flags of
that run were falling ones, a match turning into a miss (sb clears q, qb
rises through the series PMOS, and xfn pulls the flag down), while the worst
rising flag led by 0.258 ns. The miss path was sped up: the output inverter
PMOS went from 0.9 to 1.8 um, xqn1 from 0.6 to 0.9 um and the qb pull-ups
from 1.2 to 1.8 um, with xqp1 and xqp2 down to 0.9 um and xbn2 to 0.3 um.
The macro bench on the drawn cell (one ``signoff sim`` for each corner,
before the latch resizing of the offset note) gave a lead of 0.241 ns at
fast_hot, 0.317 ns at typ, 0.491 ns at slow_cold, 0.500 ns at slow_hot and
0.405 ns at sf_cold, with no search slower except slow_hot by 13 ps (search
deck, 5 ps step).

Key setup and write hold at the pins
------------------------------------

The key latches in the search-line drivers close when go reaches them, so a
key bit that arrives later is lost without any sign. The macro bench now ends
with a search whose key pins all cross half rail a fixed time after search
does, from 0xFFFF to 0x0000, which flips every flag if one bit is lost. With
the key 0.1 ns late the macro bench at fast_hot (``signoff sim``) gave 15
wrong flags in that search: go reached the drivers 0.18 ns after search, and
the key latch needs part of the rest. With 0.05 ns it gave no error
(t_search 1.227 ns, every flag right), so the bench keeps 0.05 ns and the
datasheet allows the key to settle up to 0.05 ns after search.

Write pins launched by a flop on the rising clk edge move the bit lines just
as that edge closes the wordline of the previous write. The write bench
launches we, the row select, wdata and wcare from sg13g2_dfrbpq_1 flops on
clk and writes 0, 1, X, 0, X, 1 and 0 into one cell of a full column. It
prints the time from the wordline falling through half rail to the first bit
line of that column crossing half rail for the next write. On the
design here (``signoff sim``, write bench) the margin is 26 ps at fast_hot,
29 ps at typ, 31 ps at slow_cold, 32 ps at sf_cold and 49 ps at slow_hot,
and every state was written and held. The wordline is still partly open at
half rail, so the margin is thin but the cell does not move. The bench's
first version left the flops without reset, and at slow_hot and sf_cold one
powered up high and opened the wordline before the first edge; the flops
now take the user's reset. The errors and the margin are rows of the
project's own configuration at every corner.

The controller flow's hold check found a second race on the same edge: a
new waddr, launched with 0.1 ns of clock-to-output at the fast Liberty
corner, reaches the wordline gate of the newly addressed row 0.05 ns before
clk_gated_n falls there, which could open that row's wordline for a runt
while the bit lines still carry the old data. The address bench runs the
transistor controller with we and waddr leaving sg13g2_dfrbpq_1 flops,
writes rows 0, 15 and 0 on three edges, so every address bit and we change on
an edge that closes another row, and reads the peak of each wordline that
was not addressed through that edge. The peak was under 0.3 mV at typ and
fast_hot and at ff, 1.32 V, -40 C (``signoff sim``, address bench, the last on
the crossings configuration), and every addressed wordline opened fully. The
kit flop with its pin load is slower than the 0.1 ns that the flow's
constraint assumes. The peak (at most 0.1 vdd, where the access devices are
far below threshold) and the three writes are rows of the project's own
configuration at every corner. The bench holds the 17 done inputs low
through 50 ohm from one source in place of the reset latches, since no search
runs in it.

Time step across the valid edge
-------------------------------

The macro bench's 100 ps output step lets ngspice take 55 to 100 ps steps
across the valid edge, so t_search_ns is interpolated over points as far
apart as the margin. The search deck runs the macro bench's first search
with the step bounded to 5 ps, and with 100 ps for the comparison
(``make search-step``). On the schematic the coarse step read later by 49 ps
(3.065 ns against 3.016 ns) on the first cut with honest loads, and by 41 ps
(2.725 against 2.684) at slow_cold and 45 ps (2.666 against 2.621) at
slow_hot on the present design. The flag lead moved by less than 15 ps. The
search deck with the 5 ps step is a row of the project's own configuration
(search_time_fine) at slow_cold and slow_hot, against the specification's
3.0 ns. It costs about 20 CPU seconds per simulated ns, seven times the
macro bench.

Reference dip at the latch
--------------------------

vref_dip_mv watched the shared vref node, while each latch decides against
its own local node vrl behind the lm_vrefrc filter. The macro bench now also
prints vrl_dip_mv, the largest drop of the local node of the row whose done
output rises last, from the search rise to 1 ns after the sense clock. The
search deck gives 78 mV at slow_cold, 84 mV at slow_hot and 138 mV at
fast_hot (schematic, 5 ps and 100 ps steps). This drop is the kick of the
latch's own input device through the filter, which the matchline takes as
well, and which the filter is there to make common. It happens during
regeneration, after the inputs have set the decision. The part that is not
common shows as systematic offset in the offset bench, which drives its
reference through the same filter.

Systematic offset of the latch
------------------------------

The 40 offset samples of the first cut had a mean of +5.4 mV. We first added
an off copy of the precharge device on the reference side (xprd), which
left the offset at +5.5 mV (offset bench, typ, no mismatch). The crossings
runs of the header bench then showed that this dummy draws 23 to 47 uA from
the vref pin in power-down, because its drain on vrl is forward-biased into
its NWell on the clamped rail. It was removed.

The offset follows the ratio of the two kicks, matchline against local
reference, and so the MIM of lm_vrefrc. With the 0.6 um stacks the offset
bench at typ gave -3.5 mV at 4.8 um, +2.0 mV at 5.1 um and +6.8 mV at
5.4 um (about 1.9 mV for each um2), and the MIM is now 5.0 um square
(+0.3 mV). Removing xprd then moved it by about -0.6 mV, and the drawn
cell as extracted reads -0.85 mV at typ (lm_mlsense configuration, CI run of
48f9f78). Note that the MIM follows the capacitor corner while the
matchline follows the transistors, which moves every sample alike by -8 mV
at ss with bcs passives and +11 mV at ff with wcs passives (crossings below).

Offset spread and search energy with the drawn core
---------------------------------------------------

The CI run of the design with the drawn core (commit 48f9f78) gave 40
offset samples with a mean of -3.0 mV and a sigma of 12.4 mV (mean minus and
plus three sigma: -40.3 and +34.3 mV), against +5.4 mV and 8.9 mV in the CI run of
commit bb9eec3 on the schematic. The mean moved as the MIM tuning intended; the
spread grew by 40 %. Between the two runs the latch tail went from 1.0 to
1.5 um, its output inverters and SR latch grew, the compare stacks and line
drivers changed and the core was drawn, and no run was made that separates
these. The 60 mV row holds; the 30 mV stretch row is missed.

The search energy at typ rose from 4.75 pJ (CI run of bb9eec3, schematic) to
6.78 pJ in the CI run of 48f9f78, still under the 8 pJ limit: the 1.2 um search-line
devices of 272 stacks and the 1.5 times larger line drivers charge more
gate per search, and the drawn core adds its wiring. The split between
these was not measured.

Offset spread by device group
-----------------------------

On the schematic the offset bench gives 40 samples with a mean of -0.70 mV
and a sigma of 11.24 mV at typ (mean minus and plus three sigma: -34.4 and
+33.0 mV), so most of the growth from 8.9 mV came before the core was
drawn.

We split the spread by device group. One device of each pair in turn was
given a 10 mV threshold step (a source in series with its gate), a 5 %
width step and a 10 nm length step, and the offset bench read the move of
the offset at typ without mismatch. Weighted with the kit's mismatch card
(threshold 3.9 mV um for NMOS and 2.2 mV um for PMOS over the root of the
area, mobility 0.5 % um and 0.33 % um, and 2 nm of length and 4 nm of
width on every device), the groups add up as follows.

==================== ====================== ========== =========
Group                Threshold to the input Pair sigma Share
==================== ====================== ========== =========
xi1, xi2             1                      7.3 mV     41 %
xc1, xc2             0.87                   8.8 mV     59 %
xl1, xl2             0.13                   1.0 mV     1 %
reset and inverters  0.05 or less           0.4 mV     under 1 %
==================== ====================== ========== =========

The sum, 11.5 mV, agrees with the 40 samples. The cross-coupled NMOS pair
sets more of the spread than the input pair, because its threshold reaches
the input almost in full. The budget in the architecture counted the
input pair alone.

We then resized the latch in three attempts, each over the same 40 seeds.
Their samples correlate with those of the 2 um latch by 0.98 to 0.995, so
the sigmas compare like with like. Sizes are W/L in um. The matchline load
is what the latch adds to ml during evaluation (small signal, typ, sclk
low), and the sense path runs from rsl to the replica latch's done in the
senseclk bench at slow_cold.

========== ======== ======== ====== ======= ================ ======== ==========
Latch      xi1, xi2 xc1, xc2 Sigma  Mean    Mean -/+ 3 sigma ml load  Sense path
========== ======== ======== ====== ======= ================ ======== ==========
before     2.0/0.3  1.2/0.25 11.24  -0.70   -34.4, +33.0     3.25 fF  1.177 ns
attempt 1  4.0/0.3  1.2/0.25 8.96   -0.98   -27.9, +25.9     5.93 fF  1.212 ns
attempt 2  2.0/0.3  2.4/0.25 8.91   -0.30   -27.0, +26.4     3.25 fF  1.212 ns
attempt 3  4.0/0.3  2.4/0.25 6.88   -0.61   -21.2, +20.0     5.93 fF  1.236 ns
========== ======== ======== ====== ======= ================ ======== ==========

Sigma, mean and the three-sigma figures are in mV. With 20 mV at the input
the decision (sclk to done at slow_cold) took 574 and 547 ps before, and 587
and 547 ps with attempt 3, for a match and a miss. The cost of attempt 3 is
in the sense path: 20 ps more on the replica matchline fall and 38 ps more
in the replica latch, whose input is large. Attempts 1 and 2 each meet 30 mV
on the schematic by about 3 mV only, less than a 40-sample sigma moves when
the draws change (about 10 %), so we take attempt 3. The wider input pair
leaves the systematic offset at typ within 0.4 mV of zero with the same
reference filter. The drawn core with these sizes passes the kit's DRC and
LVS, measures 354.6 um2 against 325.6 um2, and its extracted latch gave a
sigma of 7.05 mV, a mean of +2.17 mV and -19.0 and +23.3 mV at three sigma
(offset bench, typ, 40 samples, with the MIM filter).

Reference capacitor on the transistor corner
--------------------------------------------

The MIM of lm_vrefrc followed the capacitor corner while the matchline
followed the transistors, which moved every sample by -8.0 mV at ss with
bcs passives and by +10.4 mV at ff with wcs passives. Attempt 3 doubles
the kick and with it this shift (-12.5 and +16.6 mV). We replaced the MIM
with an NMOS gate in inversion (2.0 by 1.53 um, source, drain and bulk on
vss), whose length was set for zero offset at typ (1.3 mV for each fF).
The offset bench without mismatch gave these figures in mV, for the latch
before resizing and with attempt 3.

============== ======= ======= =========== ===========
Corner         MIM     NMOS    MIM, 3      NMOS, 3
============== ======= ======= =========== ===========
typ            -0.22   -0.12   -0.32       -0.27
slow_cold      +2.91   -2.27   +4.66       -3.83
slow_bcs       -5.05   -1.88   -7.79       -2.95
fast_cold_high -5.05   +3.69   -8.13       +5.98
fast_wcs       +5.30   +3.44   +8.47       +5.59
slow_hot       +2.95   -3.59   +4.76       -5.79
fast_hot       -2.95   +4.71   -5.49       +6.08
============== ======= ======= =========== ===========

The passive corner now moves the offset by less than 1 mV. The gate
follows the oxide corner instead (3.5 % less capacitance at ss and 6 % more
at ff), which leaves up to 6.1 mV between corners. The NMOS draws 3.8 nA of
gate current from vref at fast_hot (0.35 nA at typ), 64 nA for the 17
latches, and takes 3.1 um2 of gate area beside each latch where the MIM sat
in the metal stack. With attempt 3 and the NMOS filter, 40 samples gave a
sigma of 8.02 mV and -23.2 and +25.0 mV at three sigma. The added device
takes its own draws, so these samples differ from the others (correlation
0.24).

Operating point of the preloaded array
--------------------------------------

The .ic lines that preload the array forced about 270 s of gmin stepping at
slow_cold before each whole-macro transient. Setting x and y alone, and
leaving xb and yb to the cells, cut it to 120 s with the same stored state
(the storage probe checks every node at the end of each run). A run that
started from the initial conditions without an operating point (uic) never
woke up. .nodeset lines beside the .ic lines made it slower (340 s).

With the latched wake detector the first CI run of the macro bench and the
search deck at slow_cold stopped in the operating point: dynamic and true
gmin stepping and source stepping failed, with singular-matrix warnings at
the sense latches. The detector's latch, set by its own comparator and
disarming it, has one DC state with the rail up, but the stepping did not
find it. .ic lines that set the latch and disarm the comparator (in
benches/harness.inc) let dynamic gmin stepping complete at slow_cold
(standalone copy of the CI deck, stopped after 0.3 ns), and every bench
starts awake, where that is the state the detector holds.

Drawn sensing core
------------------

``layout/core.py`` draws lm_mlsense (one row's precharge and latch) and
lm_senseclk (replica detector and sense-clock buffer) with gdstk, and
``make layout`` builds both GDS files. The local reference filter lm_vrefrc
stays schematic. Each drawn cell has a configuration of kind analog in
``signoff/`` with one row on that block alone: the systematic offset of the
latch (plus or minus 15 mV) and the replica fall (at most 1.0 ns), each at
typ, slow_cold, slow_hot and fast_hot.

The first layout placed the input pair and both cross-coupled pairs on one
diffusion each (A A B B B B A A with end dummies). The geometry measurement
flagged all three pairs. The BSIM-style average of 1/(SA + L/2) over fingers
is convex in SA, so on one diffusion the outer device always reads
differently from the inner one, whatever the dummies. The pairs are now
two-row common-centroid arrays (A B over B A, or A A B B over B B A A), each
row closed by off gates, with the rows crossed so that both devices see the
same set of positions. All seven pairs (input pair, cross-coupled NMOS and
PMOS, both reset pairs and both output inverter pairs) measure equal.

The drawn latch was slow. With the second layout in the macro, the search
deck at slow_cold (100 ps step) gave 3.121 ns against 2.725 ns on the
schematic. A copy of the search deck with the latch's inner nodes saved
showed the sense clock to done path growing from 505 ps to 725 ps, spread
over the latch output (+100 ps), the output inverter, the done NOR and the
done driver, and the sense clock 60 ps later (each latch added 5.5 fF to
sclk). The schematic with the extracted wiring added by hand reproduced the
extracted figure within 20 ps, while doubling the latch devices gained only
30 ps, so the wiring had to shrink. The third layout puts the output
inverters, SR latch, done and flag logic in one row across the lower well
edge, in the bands that the 3 um well spacing of the matched devices leaves
empty, and brings the cell from 388 um2 to 287 um2 and its wiring from
49.8 fF to 36.2 fF (outa 7.5 to 5.9 fF, sa 5.8 to 3.1 fF, nd 4.8 to
2.2 fF, qb 6.1 to 2.8 fF). The search deck then gave 2.840 ns at slow_cold
(100 ps step) on that layout with the present array.

The third layout left three matched pairs nearer the well edge than the
3 um that the architecture asks for (xr3 and xr4 at 1.58 um, xan and xbn at
0.42 um, xap and xbp at 1.2 um). The output inverters are now split into an
NMOS row in a gap of the vss rail and a PMOS row 3.05 um inside the well,
joined by about 7 um of Metal1 on sa and sb, and xr3 and xr4 close the ends
of the load rows. Every finger of every matched device now sits at least
3.05 um from every well edge, all seven pairs still measure equal, and the
cell grew from 287 um2 to 326 um2 (``signoff run`` of the lm_mlsense
configuration). The systematic offset moved from -0.85 to 2.47 mV to -1.88
to 6.91 mV over the four corners, because sb now couples more into outa than
sa does into outb. Three contact and stub variants on copies gave 7.6 to
12.9 mV or a wider spread and were not kept.

Line drivers 1.5 times larger in lm_senseclk's sense-clock buffer gained
about 26 ps at slow_cold on the schematic with the extracted wiring added by
hand, but the layout script's placement of the larger devices then gave DRC
and LVS errors in the kit's decks, and the change was taken back.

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

The faster search path then took this margin. With 0.8 um compare stacks and
the AND3 beside the search gate, the wake bench at fast_hot gave 3.033 uA.
In power-down the gate of each cell's data device sits at vdd while ml and
the stack node sit at vss, so its gate current grows with its area: 24 nA
for the whole array at 0.4 um, 44 nA at 0.6 um and 64 nA at 0.8 um (one cell
at fast_hot, scaled by 256). The AND3 adds 12 nA, since its output stage
leaks with the output low. Moving the pull-up of lm_wldrv to the gated rail,
where the pull-down still holds the wordline low in power-down, saved 23 nA
(3.010 uA). With 0.6 um stacks the wake bench gives 2.978 uA at fast_hot
(``signoff sim``, wake bench, on a copy of the design before the core was
drawn), 0.7 % under the limit, and the stacks stay at 0.6 um.

The design review asked for the figure at the worst pin state and for 10 %
of margin. The write drivers now sit on the gated rail. In power-down they
draw nothing from vdd, whatever wdata and wcare do, and the bit lines sink to
vss with the rail, where they sit between writes anyway. The wordlines are
held low by their drivers' pull-downs, so the cells keep their state. With
this change and the new wake detector (see its note below, 29 nA in power-down
against 12 nA for the old one), the wake bench at fast_hot gives 2.736 uA
(``signoff sim``, wake bench, with the first version of the new detector at
43 nA), about 2.72 uA with the committed detector, against the 2.7 uA that
10 % of margin needs. The inputs that still reach always-on gates are we,
waddr, search and rst_n, and the datasheet asks for the first three to be
held low and rst_n high in power-down, as the bench holds them.

To find the rest we split the macro's vdd into one ammeter for each
always-on block in a copy of the CI run's wake deck at fast_hot (commit
5fbec52, quiet window 130 to 230 ns). It drew 2.759 uA in all: the
controller 1.425 uA, the array 1.148 uA, the header 0.158 uA and the wake
detector 0.028 uA. A copy of the controller power deck with one ammeter on
each of the controller's 127 cells (fast_hot, ten clk periods in ASLEEP)
spread its share over all of them: the twelve flops draw 39 to 61 nA each
(0.56 uA in all) and no other cell more than 36 nA. The clock pin gate, with
clk toggling on its upper NMOS, draws 4 nA averaged over whole clk periods.
No single cell of the controller is worth resizing.

In the array the bit lines sit within 25 mV of vss in power-down, so of the
four access devices of each cell the two on the nodes that store a 1 have the
full supply across them. That is 512 devices at 1.07 nA each at fast_hot,
about half of the array's share, and at narrow width a 0.15 um device leaks
as much as a 0.3 um one (1.11 nA). We made three attempts, each with the wake
bench at fast_hot on the drawn core (``signoff sim`` on a configuration copy):

1. A footer NMOS on vddv under the bit-line pull-downs of each lm_wdrv, so
   that the bit lines could float up in power-down. They stayed near vss,
   held by the access devices of the nodes that store a 0, and the array's
   share rose to 1.224 uA (copy of the CI run's deck). Taken back.
2. Each access device as two 0.3 um devices in series. Two in series leak
   0.28 nA at fast_hot (one device 1.07 nA, ``op`` of single devices). The
   wake bench gave 2.528 uA, but the wordline carries twice the gate, and the
   write bench's hold margin fell from 26 to 49 ps to 2 to 8 ps (sf_cold,
   slow_cold, fast_hot).
3. Each access device as two 0.15 um devices in series (0.34 nA), which load
   the wordline as one 0.3 um device did. The wake bench gives 2.563 uA at
   fast_hot, 14.6 % under the limit, and the write bench writes every state
   at all five corners with a hold margin of 24 to 43 ps and a flip time of
   0.30 to 0.76 ns. This is the committed cell.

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

The first wake detector was a Schmitt trigger on vddv. Its block run
(wakedet bench) showed a static rising threshold of 0.73 to 0.84 vdd over the
corners, not the 0.95 vdd of the plan, and wake_ok rose only 0.7 to 1.9 ns
after vddv passed 0.95 vdd. On a slow rail it would release a search below
0.95 vdd. An inverter cannot trip that close to its own supply, since its
PMOS has only 60 mV of gate drive there.

lm_wakedet now compares the rail with vdd. Two rhigh dividers of equal length
give 0.75 of vddv and 0.7125 of vdd, so the threshold is 0.95 vdd by a
resistor ratio. An NMOS pair with a PMOS mirror compares them, and an SR
latch holds wake_ok from the first crossing until hdr_on falls. The latch
disarms the comparator and the dividers, so they draw current only from
header enable to wake_ok, and a droop of vddv during a search cannot clear
wake_ok. The bench's second detector now sees a slow ramp from 0.85 vdd to
vdd and then a dip to 0.7 vdd, in place of the DC sweeps, whose operating
point cannot settle a latch.

Attempts on the way, each with the wakedet bench at typ and slow_hot
(``signoff sim`` on a copy of the configuration):

1. A pair of unequal width on vddv and vdd directly (no dividers) tripped at
   0.85 vdd at every width ratio. The vdd-side device had no drain headroom
   under its diode load.
2. With the dividers and a 1.2 um tail the threshold was 0.943 to 0.951 and
   wake_ok answered 0.45 to 0.81 ns after 0.95 vdd, but the cell drew 61 nA in
   power-down at fast_hot against 12 nA for the Schmitt trigger. The bottom
   switches left the vdd-side divider at vdd, so the pair's gates leaked. The
   switches moved to the top, where the dividers fall to vss when disarmed.
3. A cross-coupled PMOS beside the mirror, for a faster snap, pulled the
   threshold down to 0.92 and made the answer slower.

The first cell of this kind drew 43 nA in power-down at fast_hot. Every PMOS
that is off in power-down, except the set inverter's, went to L = 0.25 um,
where it leaks a fifth as much, and the divider switches to 2 um, which
brought it to 29 nA and slowed the answer by 0.05 to 0.08 ns.

That cell (wakedet bench, ``signoff sim``, every corner) tripped at
0.950 (typ), 0.950 (slow_cold), 0.954 (slow_hot), 0.955 (fast_hot) and
0.950 (sf_cold) of vdd, and answered 0.77, 1.09, 1.17, 0.64 and 0.88 ns after
vddv passes 0.95 vdd, with vddv above 0.998 vdd when wake_ok rose. It drew
29 nA in power-down at fast_hot (standalone leakage deck). The comparator
saw at most 37 mV at its inputs when vddv was at vdd, which set the slow
answer. wake_ok rose 2.0 ns (typ) and 2.7 to 3.0 ns (slow) after the
header is enabled, against 2.1 ns and 3.2 ns before. Its mismatch was not simulated
then; the next note measures it and replaces the comparator.

Wake detector with mismatch
---------------------------

With the kit's mismatch models some detectors never raised wake_ok. The
wakemc bench runs the header and one detector, a fixed-seed mismatch sample
each run, with 4 pF on vddv beside the header's decoupling (hdr_on to wake_ok
then matches the whole macro at slow_cold), 300 samples at each of typ,
slow_cold, slow_hot and fast_hot. On the cell with the 0.95 vdd threshold
(``signoff sim``, wakemc) 1 sample at slow_hot and 2 at fast_hot never woke,
and the slowest that woke took 5.04 ns (typ) and 6.58 ns (slow_cold) from
hdr_on. A slow ramp of vddv with mismatch (300 samples at slow_hot, a deck
of the same detector alone) gave a threshold of 0.951 vdd with a sigma of
1.83 % of vdd, 2 samples above 0.999 vdd, which is where the rail settles
with the dividers on. Near balance cmp_n also stopped short of the skewed
set inverter's trip point.

Cause: the threshold sat 2.6 sigma below the settled rail. The same ramp
with the dividers 2 um wide and four times as long (same resistance) gave
a sigma of 1.10 %, so the rhigh legs, 0.5 um wide, gave about 1.5 % and the
pair and mirror about 1 %.

Attempts, each on the ramp deck at slow_hot and the wakemc deck:

1. Wide dividers with the pair at 4/0.5 and the mirror at 12/0.5, keeping
   the skewed set inverter: the larger mirror's resting level fell below the
   inverter's trip point, and the threshold fell to 0.863 vdd with a sigma
   of 3.9 %. The set stage must follow the mirror, not a fixed trip point.
2. A second stage, a PMOS common source on cmp_n against a long NMOS sink,
   in place of the set inverter: sigma 0.64 %, every sample woke, but the
   slowest took 6.71 ns at slow_hot. The tail carried 6 uA, and cmp_n slewed
   from vdd to the second stage's trip in about 2 ns.
3. More tail current with a 24/0.5 mirror: 3.5 ns nominal at slow_hot, but
   armed on a rail already at 0.85 vdd (a short header-off pulse) the
   mirror's gate, left floating high while disarmed, held the mirror off
   for 1 to 2 ns, cmp_n fell and set rose to vdd: a false wake.

Fix: the dividers are 2 um wide (64 um each) and set the threshold at 0.93
vdd, more than nine sigma below the settled rail. The pair is 4/0.5, the mirror
16/0.5, and a second stage drives set from 0.1 to 0.8 vdd while vddv rises
1.0 to 1.8 % of vdd (dc sweep, four corners), well past the latch's trip.
While disarmed the mirror's source is switched off and its gate pulled low,
so at arming cmp_n starts high whatever the rail, and set is held low for
0.6 to 0.75 ns after arming. The arm and arm_n gates are stronger, so the
comparator is up within 0.3 ns of header enable. A dc sweep of vddv on the
comparator without mismatch trips at 0.928 to 0.934 vdd over the four
corners; the tail draws 100 to 270 uA, only from header enable to wake_ok.

The committed cell (``signoff sim``, wakemc, 300 samples at each corner):
every sample wakes, the slowest in 3.26 ns (typ), 4.30 ns (slow_cold),
4.76 ns (slow_hot) and 2.68 ns (fast_hot) from hdr_on, against 3.05, 3.98,
4.42 and 2.52 ns without mismatch. On its 3.4 to 4.2 mV/ns ramp a sample reads a
threshold of 0.937, 0.944, 0.944 and 0.934 vdd on average, with a sigma of
0.54, 0.58, 0.58 and 0.53 % of vdd, and 0.959 vdd at the highest.
The nominal answer is 0.7 to 0.8 ns slower than the old cell's at the slow
corners (3.21 and 3.63 ns), because cmp_n has to slew to the second
stage's trip. The wake bench with the extracted core (``signoff sim``)
gives 8.12 ns at slow_cold and 8.71 ns at slow_hot from the sleep fall to
the first correct flags, 4.27 and 4.31 ns of it after wake_ok, and 2.589 uA
in power-down at fast_hot (the mirror switch leaks 24 nA). Adding the
slowest sample's delay over the nominal one (0.32 and 0.34 ns) gives 8.43
and 9.05 ns, inside the 10 ns limit; the wakedet_mismatch_answer row's
5.5 ns bound keeps that sum inside 10 ns while the macro spends at most
4.4 ns after wake_ok. In the whole macro sleep falling to wake_ok takes
3.85 and 4.40 ns, against 3.98 and 4.42 ns from hdr_on in the wakemc bench,
so its 4 pF, if anything, loads the rail more than the periphery does.

The first CI run of this cell (commit 8379df8) stopped the macro bench at
fast_hot with 'timestep too small' at vdd_src, 0.25 ns into the run. The
benches' initial conditions still held cmp_n at vdd, as the old cell's
pull-up did while disarmed; in the new cell cmp_n then floats with the
switched-off mirror source, and the held node was released into the mirror
at the first step. A copy of that run's deck with cmp_n left free and hold
and the mirror's gate set to their disarmed levels passed the same point;
the benches now set those.

With the new detector the first search of the macro bench at slow_cold takes
2.820 ns (CI run of 91de18e) against 2.796 ns with the old one (CI run of
f1a7a9a), while its eight later searches moved by less than 0.5 ps. The
search deck's figure at slow_cold (5 ps step) moved the same way, 2.823
against 2.799 ns (CI runs of 8379df8 and f1a7a9a). In the macro runs vddv, vref and
the replica matchline were equal to 0.01 mV at 2, 5, 9 and 9.9 ns, before
that search; the cause was not found. Both figures stay inside the 3.0 ns
limit.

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
high. That change was taken back.

The isolation term now holds a NAND latch, stale, set while hdr_on is low and
cleared when wake_okd falls, so isolation is released only by a fresh rise of
wake_okd. A first version cleared stale only on reset or in AWAKE; it left
header pulses of 60 to 80 ps, which the detector ignores, isolated for about
40 ns until the state machine reached AWAKE. stale now also clears through a
timer of the same two delay cells as wake_okd once the header has been back on
with wake_ok still high. The short-pulse sweep at typ, with its case c refined
to eleven points 40 ps apart around the failing point, passes all 52 points
(``tools/sweep_ctrl_power.py``, typ, case c, on the final controller).

The sweep tool ran every corner at the deck's own 1.2 V: it wrote the
corner's .param vdd into the header, and the deck's own line, read later,
won. The first runs of the new controller at slow_cold and fast_hot were
therefore at the wrong supply and are not counted. The tool now drops the
deck's line, and a test holds each corner's supply. On the right supply
(``tools/sweep_ctrl_power.py``, case c, 52 points each) fast_hot ran 51
points with no finding, and one point (pulse of 15 ns from 44.8 ns) stopped
with 'timestep too small' at vdd at 63.6 ns. slow_cold ran all 52 points and
flagged 30, each with the same finding: the eight matching flags of the
bench's stand-in (a latch that park clears, behind a buf_1 on vddv) are still
at up to 0.135 V, above 0.1 vdd, 0.5 ns after park rises, the settling time
that the check allows. They reach 0 V within the next nanosecond. No point
showed a park pulse, a cut go or a missing search.

The slow_cold findings were a 9 ps miss read off a coarse time step. With
reltol at 1e-4 the same point reaches 0.1 vdd 471 ps after park (509 ps
before, with a median step of 61 ps about the edge), and the fast_hot point
runs as well; it had stopped as the stand-in's strobe fell into its 17
buffers. The sweep tool now copies the deck with the netlists and gives
every row the hash of both. Case c then passed all 52 points at slow_cold,
at fast_hot and at typ (``tools/sweep_ctrl_power.py``, case c, one deck and
one netlist set for each corner). Cases a and b were not rerun on this
controller.

The same question put to the macro's own flag stage found a fault in
lm_mlsense. With vddv held, as it is from PARK until the header goes off,
the 0.3 um park clamp on q could not pull q below the SR latch's trip
against its pull-ups at slow_cold and sf_cold: q stayed near 0.65 V and the
flag high until the header went off about 10 ns later (one latch with its
pin load, park from the controller's buffer, HEAD cell). xkq is now
0.45 um, the widest that keeps the gate 0.3 um from the pSD of the vss strap
above it. The flag then falls to 0.1 vdd within 379 ps of park at slow_cold,
329 ps at sf_cold, 368 ps at slow_hot, 221 ps at typ and 160 ps at fast_hot
(same deck, final cell with vddv held).

The reset test in Icarus found that the armed loop of the go latch powers up
unknown when search is held through reset, which left go unknown. seen is now
a NAND with rst_n, so a search held through reset starts no go.

Real-number model
-----------------

``model/latchmatch.sv`` is the macro with the real controller (rtl/lm_ctrl.sv
on the kit's cell models) and a real-valued core in ``model/lm_core.sv``. Its
search time is the sum of named segments: the go path, the search-line
driver, the replica matchline's fall to the detector's trip as C dV / I, the
sense-clock buffer, the latch decision and the completion path. The model
bench (``benches/model/run.py``, a command bench at typ) measures each from
block decks through signoff's netlist, with the drawn core as extracted, runs
the model in Icarus with them and simulates the macro's first search itself.
At typ the model gave 1.701 ns against 1.679 ns on the transistors (1.3 %)
in a run made while the cells were still changing, and 1.701 ns against
1.688 ns (0.78 %) in the CI run of commit 5fbec52. C of the replica is taken
as the charge that its stack removes over the swing (53.4 fF, which includes
the detector's Miller charge); the capacitance read from the precharge band
(44.0 fF) made the equation read about 4 % low. The energies are not yet like
for like: 6.43 pJ in the model, whose controller share covers a whole clock
period, against 5.71 pJ integrated over the transistor deck's shorter window
(CI run of 5fbec52).

The planted fault draws the replica's stack devices at the kit's minimum
width. The model then read 1.936 ns and the transistors 1.959 ns, so the
locked agreement row stays met and the project's own row on the model's
typical search time (1.8 ns, the specification's typical target) catches it.
The bench's sense deck also found the replica stack drawing 23.6 % more
current than a real one-bit-miss stack at typ (next note).

Replica against a one-bit miss
------------------------------

The replica's miss device and the missing device of a real row are the same
size on the same search line, yet the replica's stack drew 23.6 % more
current during the fall (model bench sense deck, typ, CI run of 5fbec52).
The same deck with the storage node saved shows the cause. The gate of a real
row's data device is a storage node held by a 0.15/1.0 um pull-up, and as its
stack and matchline fall the node is pulled down by the device's own gate
capacitance, from 1.20 V to 1.07 V at typ, and recovers only over the next
nanoseconds. The replica's data gate is tied to vdd and does not move. The
replica therefore trips the sense clock while a one-bit-miss row is still
higher than the replica's trip level, which costs miss-side margin and gains
time.

We tried a replica whose miss device sits on a node built as a stored 1 (the
cell's pull-up, the node's other devices and its access junction, with the
complement tied to vss) in the search deck at slow_cold with a 5 ps step, as
a copy of the CI run's deck. The search time rose from 2.795 ns to
2.879 ns (84 ps, of which 72 ps in the replica's fall to half rail), and a
one-bit miss sat 623 mV below its reference at the sense instant instead of
555 mV. The miss side keeps more than twice the match side's 210 mV either
way, while the search time has 0.15 ns left against 3.0 ns at slow_cold, so
the replica stays tied. The lead of the replica is part of every margin
figure of the macro and search benches, which simulate real rows against it
at every corner. Both decks still had the cell's single 0.3 um access
devices. The stacked access devices of the power-down note put less junction
on the storage node, so its dip and the replica's lead grow a little.

Controller bench and flow
-------------------------

The controller bench (``tb/lm_ctrl_tb.sv``, Icarus) drives the model of the
whole macro and keeps its own reference of the Ports table: both resets,
writes refused while ready is low, held and early-released searches,
back-to-back searches, sleep pulses of 1 to 14 clk periods and longer at
three clk phases, fine steps about PARK and OFF entry, searches pending at
wake, and a watch for unknown outputs. The reset test checks every output
after five resets. The first run around the model gave 12 failures, which
came from the model: its go driver ignored a go_set that rose before the
rail was up, as the transistor driver on vddv does not. With that mended it
gives 1282 checks and no failure, and the reset test 123 checks and none
(``python -m lm.ctrl_bench``). The planted logic fault, the write gate on
ready dropped, gives 88 failures. Icarus' $isunknown returned 1 for a
concatenation of known bits, so the benches reduce with XOR instead.

``flow/run_flow.py`` runs the stock OpenROAD flow on lm_ctrl from the RTL to
detailed route and times the routed design with OpenRCX parasitics, one
Liberty corner per session with a 5 % derate. The hand-placed cells are kept
with dont_touch, and each loop that the timer cuts is named in the SDC with
its reason; the script fails on a cut without one. On the final controller it
gives no routing violation, 0.397 ns of setup slack (slow, the done-to-valid
bound) and 0.115 ns of hold slack (fast), in 49 s. OpenROAD stopped on
dont_touch cells at port buffering, clock tree building and resizing, so the
flow builds a tree only for the state machine's gated clock, adds no port
buffers and leaves the 16 wordline gates free for hold buffers. Parasitics
use the platform's one extraction rules file at both corners.

Full write run and wake search sweep
------------------------------------

Two runs are too long for CI and are make targets (``make full-write`` and
``make wake-sweep``, with ``tools/sweeps.py`` writing the tables into
``build/sweeps/``). Their first runs were made on the design with the new
wake detector and write drivers, while the controller's isolation term was
being changed, so some points ran on different controller netlists (each
table row names its netlist hash).

The full write run writes all 16 entries through the write path over a
scrambled array, in which every stored node must flip, and then searches six
keys whose flags prove every entry (full matches, one-bit misses, all-bit
misses and X bits). At slow_cold, slow_hot, fast_hot and sf_cold (collector
table) and typ (a direct ``signoff sim`` of the same deck) it gave no flag or
storage error in 96 flags, with t_search 2.847, 2.811, 1.225, 2.241 and
1.713 ns and a flag lead of 0.197 ns at fast_hot, the same shortfall as the
macro bench. Each run takes about 12 minutes.

The wake sweep moves the fall of a search that is pending across the wake
to a fixed time after wake_ok. A point that falls after go has been released
is served once with the right flags: slow_cold at 2.5 ns after wake_ok and
fast_hot at 1.0 ns. A point that falls before go is released (1.93 ns after
wake_ok at slow_cold, 1.99 ns at slow_hot, 0.94 ns at fast_hot) gets no go
and no valid, so the search is dropped: slow_cold at 1.0 and 1.5 ns and
slow_hot at 1.0 ns. No point gave a partial go, which was the failing case
of the design review. The datasheet requires a search that rises before
ready to be held until valid rises, and the dropped points break that rule,
but the macro gives no sign of the drop. A request latch that holds a
pending search until go is set would serve these points; it was not built.
The sweep over 0 to 3 ns in 0.1 ns steps at three corners (96 runs, about
14 CPU hours) was not run.

On the final controller and the stacked-access cell we ran the edge of the
release at slow_cold (``tools/sweeps.py wake-sweep``, offsets 1.55 to 1.85 ns,
every point on one netlist hash). The reference run, whose search is held,
raises go 1.93 ns after wake_ok. Searches falling 1.55 to 1.75 ns after
wake_ok were dropped, with go at most 0.09 mV high at 1.55 ns and 10 mV at
1.75 ns. From 1.76 ns on every search was
served with all 32 flags right, but the go latch, set by a pulse that
search cut short, took longer to resolve as the fall came nearer the edge:

=========================  ========  ========  ========  ========  =========
search fall after wake_ok  1.76 ns   1.77 ns   1.78 ns   1.79 ns   held
=========================  ========  ========  ========  ========  =========
go past half rail          2.14 ns   2.00 ns   1.96 ns   1.95 ns   1.93 ns
sleep to valid (t_wake)    7.854 ns  7.605 ns  7.557 ns  7.540 ns  7.517 ns
=========================  ========  ========  ========  ========  =========

At 1.76 ns go crept from 0.57 V to 0.94 V over 0.3 ns before it settled.
Nearer the edge the latch can hang longer, so a search that falls in this
window is served late, dropped, or started by a slow go edge. The datasheet's
rule (search and key held until valid) keeps every search out of it. A
request latch that catches the rising edge of search and holds it until go
is set would close the window and was not built, since it changes the
controller after its power sweep.

Crossings of the ranges
-----------------------

We ran each block's shortest bench once at the crossings of the supply,
temperature and process ranges, outside CI. ``make crossings`` calls
``signoff sim`` once for each bench and corner on ``benches/crossings.toml``,
which lives outside ``signoff/`` so that CI does not pick it up, and
``tools/crossings.py`` collects the printed figures into
``build/crossings/table.rst``. A run that fails or prints no figure shows as
a failure in that table. Every block is simulated as a schematic.

The benches are senseclk (replica trip and fall), offset (the latch without
mismatch and with five fixed-seed samples), wakedet (threshold and clear) and
two new ones:

- header: the gated rail's ramp after the header gate enables it, and the
  clamp after it disables it. The rail carries the gated domain as the macro
  instances it (go buffer, 17 search-line drivers, 17 latches with their local
  references, the sense clock and the wordline drivers). The array side of each
  matchline is a capacitor that the bench sizes before the run from one row
  of 17 lm_rcell charged from 0 to vdd at the same corner (39.5 to 40.5 fF).
  Break-before-make is read from the kit devices' channel currents, as the
  part of the header current that also flows in the clamp.
- cell: one lm_cell written through lm_wdrv and lm_wldrv, driven by the
  controller's own gates at 100 MHz, to 0, 1, X, 0, X, 1 and 0 (every change
  of state once), then held for 34 ns. The wordline carries its full row of
  16 cells and drivers, and the bit lines carry 15 more cells of the column,
  whose states must survive the writes.

Each passive crossing differs from a transistor crossing in the passives
alone, at the end of the range where the transistors are furthest from the
passives. The memory corners were run on the cell bench only.

============== ======= ======= ======== ========= ==========================================
Corner         Process vdd (V) temp (C) res, cap  Stresses
============== ======= ======= ======== ========= ==========================================
slow_cold      ss      1.08    -40      wcs       slowest devices and slow passives
fast_hot_low   ff      1.08    105      bcs       leakage against drive at low supply
fast_cold_high ff      1.32    -40      bcs       fastest edges, rush current, kickback
slow_bcs       ss      1.08    -40      bcs       slow devices against fast passives
fast_wcs       ff      1.32    -40      wcs       fast devices against slow passives
sf_write       sf      1.08    -40      typ       slow access devices against fast pull-ups
fs_hold        fs      1.32    105      typ       weak pull-ups against leaky NMOS
============== ======= ======= ======== ========= ==========================================

The main figures are below. The full table, with every printed figure and
each run's netlist hash, is in the generated file.

==================== ========= ============ ============== ======== ======== ======== =======
Figure               slow_cold fast_hot_low fast_cold_high slow_bcs fast_wcs sf_write fs_hold
==================== ========= ============ ============== ======== ======== ======== =======
trip_static_frac     0.537     0.725        0.664          0.537    0.664
t_fall_ns            0.693     0.371        0.241          0.693    0.241
t_decide_ns          0.443     0.286        0.175          0.446    0.174
offset_mv, nominal   3.3       -2.5         -4.4           -4.4     5.8
offset_mv, 5 seeds   -2.6..17  -11..15      -12..12        -10..9.2 -1.6..22
wake_ok_ns           3.21      2.27         1.36           3.21     1.36
threshold_rise_frac  0.732     0.813        0.800          0.732    0.800
t_ramp_ns            1.86      1.62         1.04           1.86     1.04
i_through_off_ua     0.000     4.03         0.24           0.000    0.24
vddv_clamped_mv      6.6       14.8         9.1            8.0      7.7
i_vref_clamped_ua    22.8      42.6         47.3           25.7     41.8
write_errors         0         0            0              0        0        0        0
hold_errors          0         0            0              0        0        0        0
t_flip_ns            0.570     0.355        0.229          0.570    0.229    0.461    0.285
level_high_min_frac  1.000     1.000        1.000          1.000    1.000    1.000    1.000
==================== ========= ============ ============== ======== ======== ======== =======

Every block works at every crossing. The cell writes every state and holds it
with no error, the header ramps within the 2.0 ns that the wake budget gives
the rail at slow, and break-before-make holds on both edges (at most 4.0 uA
flows through both devices at once, at fast_hot_low, where the rush current
peaks at 5.9 mA). The findings are these:

- The offset bench stopped its transient 46 ns into the run (0.8 ns after
  the sense clock) until the bench was changed to 49 ns while these runs were
  being prepared. The latch regenerates slowly at ss, -40 C, 1.08 V, because
  both output nodes dwell near 0.5 V, where the cross-coupled NMOS and PMOS
  sit near their thresholds. At slow_cold it takes 0.44 ns with 75 mV at the
  input, 0.68 ns with 6.7 mV and 1.4 ns within 0.05 mV of balance, so the
  late bisection steps did not decide in the short window. With the same
  cells and the 46 ns bench, 4 of 5 samples failed at slow_cold and 3 of 5 at
  slow_bcs, and the three that decided read 10 to 11 mV low, because a flag
  still settling at the end of the window reads as a miss. With 49 ns every
  run decides. The latch needs 0.44 ns at slow_cold against the plan's
  0.35 ns for the decision. The search-time row at slow_cold is judged on the
  macro bench in CI.
- In power-down the vref pin feeds 23 to 47 uA into the clamped rail. The
  reference-side dummy in lm_mlsense (xprd) has its gate, source and well on
  vddv, so at vddv = 0 its channel is on and its drain junction is forward
  biased from vrl. The header bench shows it at every crossing. The
  sleep-current row counts vdd alone, so it does not see this current, and
  vref sags behind its 10 kohm source and must recover after wake. We propose
  to remove xprd, or to give it a vdd port for its gate and well. A copy
  without xprd gave 0.003 uA at fast_cold_high and 0.00003 uA at slow_cold,
  vddv_clamped_mv fell from 9.1 to 0.43 at fast_cold_high, and the nominal
  offset moved by -0.6 mV at typ and -0.4 mV at slow_cold. xprd was then
  removed from lm_mlsense.
- The passive corner moves the latch offset of every seed alike, by -7.7 to
  -7.9 mV at ss (slow_bcs against slow_cold) and by +10.2 to +11.3 mV at ff
  (fast_wcs against fast_cold_high). The kick balance is set by the MIM of lm_vrefrc, which
  follows the capacitor corner, while the matchline side follows the
  transistors. This takes up to a fifth of the 60 mV that each side of vref
  holds for offset. A reference-side capacitor made of the same junctions
  and overlaps as the matchline would track it. This was not tried.
- The wake detector still rises at 0.73 to 0.81 vdd on a slow ramp, as
  listed under wakedet_threshold.

The figures come from one ``make crossings`` run on commit bb9eec3 with
local changes (0.6 um compare stacks, with xprd still in lm_mlsense, before
the search-line devices went to 1.2 um, the line drivers grew and the core
was drawn); it has not been repeated on the present design, and no cell or bench changed while it ran. The runs with the
46 ns offset bench and without xprd were made on copies with ``signoff sim``
and are not kept in the project.
