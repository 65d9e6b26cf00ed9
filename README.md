latchmatch
==========

latchmatch is a 16-entry by 16-bit ternary CAM macro for IHP SG13G2, built
from sg13_lv devices, for the flow-classification stage of a switch chip. A
search compares one key with all 16 entries at once and returns a match flag
for each. Between packet bursts the search path (search-line drivers, matchline
precharge, sense latches and sense clock) sits behind a PMOS header and is
switched off, while the cell array stays powered and keeps its entries.

Block diagram
-------------

```
 key[15:0] ──────────────► lm_sldrv x17 (key latch) ─sl/slb─► lm_array (16 x 16 lm_cell,
 search ───► lm_ctrl ──go──┘                                   replica row and column of lm_rcell)
 vref ──┬───────────────────────────────┐                        │ ml[15:0]        │ rml
    lm_vrefcap                          └───► lm_mlsense x17 ◄── sclk ── lm_senseclk
 wdata,wcare ─► lm_wdrv x16 ─bl─► lm_array     │ flag[15:0], done[16:0]
 waddr,we ───► lm_ctrl ─wl_en─► lm_wldrv x16   ▼
 sleep, clk ─► lm_ctrl ─hdr_on─► lm_header ─vddv─► lm_wakedet ─wake_ok─► lm_ctrl
                                                  (go, valid, isolation, park)
                                                                ▼
                                              match[15:0], valid, ready
```

The always-on domain (vdd) holds the array, the wake detector, the controller
and the output stages. The gated domain (vddv) holds lm_sldrv, lm_mlsense,
lm_senseclk, the write drivers and the wordline drivers, whose pull-down holds
each wordline low while the rail is clamped. The sensing core
(lm_mlsense and lm_senseclk) is drawn by ``layout/core.py`` and simulated as
extracted in every macro run. The datasheet is in ``doc/datasheet.rst``.

Results
-------

The figures below were printed by `signoff run` in the CI run of this
design (`.ci/run` on a fresh clone of commit 91de18e), on the bench and at the
corner named. Rows marked extracted core ran with the drawn lm_mlsense and
lm_senseclk as extracted by signoff and the rest of the macro (array, drivers,
controller) as schematic, which is what the specification asks for those
rows. The model row compares the real-number model with a transistor search
of the same bench; the controller rows come from Icarus and the stock
OpenROAD flow.

| Row | Limit | Figure | Corner | Bench | Netlist | Status |
|---|---|---|---|---|---|---|
| function (errors) | 0 | 0 | typ, slow_cold, slow_hot, fast_hot, sf_cold | macro | extracted core | met |
| flags_checked | at least 96 | 144 | every corner | macro | extracted core | met |
| search_time | at most 3.0 ns | 2.820 ns / 2.737 ns | slow_cold / slow_hot | macro | extracted core | met |
| search_time_typ (stretch) | at most 1.8 ns | 1.690 ns | typ | macro | extracted core | met |
| ml_margin | at least 150 mV | 752 mV | slow_hot | macro | extracted core | met |
| search_energy | at most 8 pJ | 7.31 pJ (search at 90 ns, key 0x0000 to 0xFFFF) | typ | macro | extracted core | met |
| latch_offset (mean plus 3 sigma, 40 samples) | at most 60 mV | 22.9 mV (mean 0.9 mV, sigma 7.3 mV, mean minus 3 sigma -21.1 mV) | typ | offset | extracted core | met |
| latch_offset_stretch | at most 30 mV | 22.9 mV (-21.1 mV at the low end) | typ | offset | extracted core | met |
| wake_function (errors) | 0 | 0 | every corner | wake | extracted core | met |
| wake_time | at most 10 ns | 8.10 ns / 8.70 ns | slow_cold / slow_hot | wake | extracted core | met |
| sleep_current | at most 3 uA | 2.581 uA | fast_hot | wake | extracted core | met |
| model_search_time | at most 10 % | 0.67 % (model 1.700 ns, transistors 1.689 ns) | typ | model | extracted core | met |
| ctrl_bench (failures) | 0 | 0 | once | ctrl_bench | RTL in Icarus | met |
| ctrl_checks | at least 20 | 1405 | once | ctrl_bench | RTL in Icarus | met |
| ctrl_route (violations) | 0 | 0 | once | ctrl_flow | routed controller | met |
| ctrl_setup_slack | at least 0 ns | 0.397 ns | slow Liberty, 5 % derate | ctrl_flow | routed controller | met |
| ctrl_hold_slack | at least 0 ns | 0.115 ns | fast Liberty, 5 % derate | ctrl_flow | routed controller | met |

signoff's figure for the two offset rows is the mean plus three sigma of the
40 samples. The low end, mean minus three sigma, is -21.1 mV, computed from
the offsets that the same 40 runs printed; it is inside both limits.

Rows of the project's own, from the same CI run. The search, macro and model
rows ran with the extracted core; the wakedet, wakemc, write and address benches
simulate their blocks as schematics, and the two drawn-cell rows their
extracted cells alone:

| Row | Limit | Figure | Corner | Bench | Status |
|---|---|---|---|---|---|
| search_time_fine (5 ps step) | at most 3.0 ns | 2.823 ns / 2.737 ns | slow_cold / slow_hot | search | met |
| flag_lead | at least 0.2 ns | 0.235 ns at fast_hot, 0.31 to 0.49 ns elsewhere | every corner | macro | met |
| model_search_time_typ | at most 1.8 ns | 1.700 ns | typ | model | met |
| wakedet_threshold | 0.91 to 0.95 vdd | 0.932 to 0.942 | every corner | wakedet | met |
| wakedet_mismatch_wakes (samples that never wake) | 0 | 0 of 300 at each corner | typ, slow_cold, slow_hot, fast_hot | wakemc | met |
| wakedet_mismatch_answer (slowest hdr_on to wake_ok) | at most 5.5 ns | 4.76 ns (slow_hot), 4.30 ns (slow_cold) | typ, slow_cold, slow_hot, fast_hot | wakemc | met |
| wakedet_mismatch_threshold (highest sample) | at most 0.98 vdd | 0.959 | typ, slow_cold, slow_hot, fast_hot | wakemc | met |
| wakedet_short_pulses, wakedet_dip_hold | 0 | 0 | every corner | wakedet | met |
| write_flop_errors | 0 | 0 | every corner | write | met |
| write_flop_hold | at least 0 ns | 0.024 ns (fast_hot) to 0.043 ns | every corner | write | met |
| write_address_runt | at most 0.1 vdd | 0.0002 vdd | every corner | address | met |
| write_address_writes | 0 | 0 | every corner | address | met |
| latch_offset_systematic (lm_mlsense) | -15 to 15 mV | -3.6 to 4.8 mV | typ, slow_cold, slow_hot, fast_hot | offset, drawn cell | met |
| replica_fall (lm_senseclk) | at most 1.0 ns | 0.571 ns | slow_cold (worst) | senseclk, drawn cell | met |

The planted faults (a replica stack drawn too weak, the write gate on ready
dropped, a dummy gate left out of the latch's input pair, and the widths of
the replica detector's pull-up and pull-down exchanged) are each caught in
the same run. Both drawn cells
pass the kit's DRC deck and LVS (lm_mlsense 355 um2, lm_senseclk 72 um2), the
geometry measurement finds all seven matched pairs of the latch equal, and
the project's own check of LU.b and the wide-line spacing rules finds
nothing. The search time keeps 6.0 % to the limit at slow_cold, short of the
10 % that the design review asks for (``doc/design_notes.rst``).

The open items, each with its reason, are listed in ``signoff/pending``.

Commands
--------

Set up the Python environment, build the controller netlist and run the
whole-macro bench at the typical corner:

    make macro-typ

Run the tests (pytest, the check that generated files are current, the
geometry and kit-rule checks of the drawn core, and `signoff run` on every
configuration in ``signoff/``):

    make test

Longer runs, outside CI, whose results are recorded in the design notes:

    make search-step        # the search deck at the 100 ps and 5 ps steps, slow_cold and slow_hot
    make crossings          # each block's shortest bench at the crossings of the ranges
    make sweep-ctrl-power   # controller power sequencing sweeps
    make full-write         # all 16 entries written through the write path, every corner
    make wake-sweep         # the pending search's fall swept after wake_ok
    make model              # the real-number model bench at typ
    make ctrl-bench         # the controller bench and reset test in Icarus
    make ctrl-flow          # the stock OpenROAD flow on the controller

CI runs `.ci/run`, which installs what is missing, builds from source, runs
`make test` and prints ``signoff/pending``.

Tools
-----

The project needs these tools on the PATH:

- `signoff`, the sign-off command, which judges the project against the
  locked limits in ``signoff/latchmatch.limits.toml``. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
  failure is listed in ``signoff/pending``.
- ngspice (45 or later), with the IHP SG13G2 PDK under ``$PDK_ROOT``.
- Yosys with the built-in ``read_slang`` front end.
- Icarus Verilog (iverilog and vvp) for the model and the controller bench.
- OpenROAD and OpenROAD-flow-scripts with the ihp-sg13g2 platform under
  ``$FLOW_HOME``, for the controller's flow.
- Python 3 with ``venv``. The packages in ``requirements.txt`` (numpy, scipy,
  pytest, matplotlib, gdstk) are installed into ``.venv`` by `make setup`.

Layout of the repository
------------------------

| Folder | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit per leaf block |
| layout/ | the gdstk script of the sensing core and its list of matched pairs |
| macro/ | the top (hand-written) and lm_array (typed out by tools/gen_array.py) |
| rtl/, syn/ | the controller in SystemVerilog and its Yosys script |
| model/ | the real-number SystemVerilog model of the macro |
| tb/ | the controller bench and reset test |
| flow/ | the stock OpenROAD flow on the controller: configuration, SDC and script |
| benches/ | ngspice decks, their stimulus (generated by lm/stimulus.py) and post scripts |
| lm/ | patterns, stimulus writer, measurements, geometry measurement and kit-rule check |
| sizing/ | gm/ID, leakage and inverter delay tables and their generator |
| tools/ | array generator, controller netlist writer, crossings runner and plot scripts |
| tests/ | pytest tests, with inputs written here in tests/cases/ |
| doc/ | datasheet, design review, design notes and sizing notes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
