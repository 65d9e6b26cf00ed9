Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan and reported only faults that they
could show. A second review of the plan added five cases (R1 to R5), and a
review of the first cut, after the whole macro first worked at five corners on
the schematic, added nine (FC1 to FC9), and the block runs at the crossings of
the ranges added three (X1 to X3), and the detector's mismatch runs one (M1). Each row
below gives the failing case, its severity, the fix and the test or run that
covers it. Where nothing covers a case yet, the row says so and the case is
listed in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Replica bits built from lm_cell with no write path settle at random.
       One stray bit adds a stack on the replica matchline, so sense fires
       early and a one-bit miss sits near vref.
     - serious
     - lm_rcell ties its data gates, vss at every X position and vdd at the
       single miss device on rsl.
     - macro bench: replica_skew_pct compares the replica time of keys 0x0000
       and 0xFFFF (and two more searches), and the all-X row 12 and the
       full-match row 8 must read match.
   * - DR2
     - 17 latches kick about 15 fC into vref when sclk fires. With only the
       pin's 10 kohm, vref dips by about 200 mV during the decision.
     - serious
     - lm_vrefcap puts 4.06 pF of MIM capacitance on vref inside the macro.
       Each latch also takes vref through its own RC, so its kick stays local.
     - macro bench prints vref_dip_mv over every search, including the search
       with 16 one-bit-miss rows, at every corner. With 2 pF and a 2 um latch
       tail the dip reached 29 mV at fast_hot, so lm_vrefcap was doubled.
   * - DR3
     - valid taken from the replica latch has no edge after the second search
       and leads the flags.
     - serious
     - valid is the completion of all 17 latches (outputs differ), held by
       its own feedback until the next go, and passes as many stages as a
       flag and four more.
     - macro bench: every flag flips between the searches at 80 and 90 ns,
       exactly one valid rise per search is required, every flag must be at a
       clean level when valid rises, and flag_lead_ns prints the margin of the
       last flag before valid. After the miss path of the flag stage was
       sped up the project's flag_lead row (0.2 ns) holds at every corner
       (design notes, flags ahead of valid).
   * - DR4
     - A full match between two rows that miss on every bit loses about
       175 mV to neighbour coupling.
     - moderate
     - Shields on both sides of each matchline and a vss strip above it,
       estimated at 0.004 fF/um. The generator keeps the plan's 0.03 fF/um as
       an option.
     - macro bench: row 8 matches 0xFFFF between rows 7 and 9, which miss on
       all 16 bits, and row 0 beside the replica misses on all bits. The
       0.03 fF/um case is R1 below.
   * - DR5
     - Reset released with sleep already low, or a short sleep pulse during
       entry, leaves the controller asleep with no edge to wake it.
     - serious
     - Power state follows the level of sleep. The header and the clock are
       never switched off while sleep is low.
     - wake bench starts from reset with sleep low. The short-pulse sweep of
       the controller power bench (``make sweep-ctrl-power``, typ, 32 points
       at two clk phases) ends awake at every point; the park pulse found
       there is closed under R3.
   * - DR6
     - A running clk in power-down costs 3.6 to 7 uA at fast_hot.
     - serious
     - clk is blocked at the pin by one gate ahead of the clock gate, and no
       flop sits on the free clock.
     - wake bench: i_sleep_ua is the mean supply current over ten clk periods
       with clk running, judged at fast_hot.
   * - DR7
     - go = search AND wake_ok gives a go pulse of any width when search
       falls shortly after wake_ok, which resets latches mid-decision.
     - serious
     - go is set by the edge of search with the wake release and cleared only
       by completion. The key latch closes on go.
     - wake bench: the pending search falls 6.5 ns after sleep, which is
       after go and before valid at slow_cold and slow_hot, and its flags are
       checked at every corner. ``make wake-sweep`` moves the fall: a
       search that falls before go is released is dropped without a valid,
       and one that falls within about 0.05 ns after it is served with a
       slow go (design notes). The datasheet requires search held until
       valid. The full sweep was not run; listed.
   * - DR8
     - Writes on the first clk edges after sleep falls are dropped silently.
     - serious
     - Writes are honoured only while ready is high. The datasheet states it.
     - wake bench: two writes before ready must leave rows 5 and 9 unchanged,
       which the storage probe checks.
   * - DR9
     - All gated nodes parked low and released on one edge, so the first
       search after wake sees matchlines near 0 V.
     - serious
     - Matchlines are not parked, precharge is on during the ramp, wake_ok
       rises near 0.95 vdd and go waits a minimum precharge interval.
     - wake bench prints ml_at_go_v and ml_vref_mv for the full-match rows
       of the first search.
   * - DR10
     - The replica detector cannot trip at 0.7 vddv at slow.
     - moderate
     - The detector is budgeted near 0.5 vddv and the replica segment at
       0.8 ns, with a stronger go driver.
     - senseclk block run prints trip voltage and replica fall time. The
       macro bench prints t_search_ns at slow_cold and slow_hot.
   * - DR11
     - The longest run does not fit a 30-minute CI.
     - serious
     - CI writes 4 rows through the write path and preloads 12, and leaves
       the time step to the simulator. The full 16-write run is a make target.
     - The first timed run is recorded in the design notes. The full
       16-write run is ``make full-write``, run once at every corner with no
       error (design notes).
   * - R1
     - At slow, 1.08 V, with the plan's 0.03 fF/um, a full match between two
       all-bit-miss rows drops about 170 mV against a 20 mV budget.
     - serious
     - As DR4. The bench pattern is in place.
     - macro bench rows 7 to 9, and one run at slow_hot with the plan's
       coupling, recorded in the design notes.
   * - R2
     - A search that arrives during power-down entry sets go. Park then holds
       the done nodes, go stays set, and the first search after wake reads
       every row as a miss.
     - serious
     - Searches are refused once the state leaves AWAKE with sleep high, a
       running search finishes before DRAIN moves on, and isolation clears go
       and valid while parked.
     - controller power bench with a search at each entry step
       (``make sweep-ctrl-power``, typ, 33 points, no error).
   * - R3
     - After a short header-off time wake_ok is still high, so a search is
       released on a half-collapsed rail.
     - serious
     - lm_wakedet clears its latch whenever hdr_on is low, so vddv must pass
       its threshold again. The controller's stale latch keeps isolation
       until a fresh rise of wake_okd, which closed the 0.6 ns release when
       sleep falls as it enters OFF.
     - wakedet bench (wakedet_short_pulses row, every corner). Short-pulse
       sweep of the controller power bench: 52 of 52 points at typ,
       slow_cold and fast_hot on one deck (design notes). The entry and
       unblock cases were not rerun on this controller; listed.
   * - R4
     - The asynchronous unblock of clk sends a runt or late edge to the state
       flops.
     - serious
     - Only the synchronisers sit on the pin gate. The state flops are clocked
       through a latch-based clock gate whose enable stays low in ASLEEP until
       the synchronised sleep has fallen.
     - controller power bench with the phase of sleep stepped against clk
       about both clk edges (``make sweep-ctrl-power``, typ, 26 points, no
       error).
   * - R5
     - The port table says searches are accepted only while ready is high,
       which forbids the early first search that the wake time relies on.
     - moderate
     - The datasheet's port table states that search may rise before ready
       if search and key are held until valid, and that match and valid are
       released with isolation.
     - wake bench: the pending search rises before sleep falls and its flags
       are checked.
   * - FC1
     - go_set and valid carry gate loads only, while comparable nets carry
       10 to 28 fF, which hides 20 to 45 ps at slow_cold.
     - moderate
     - Both nets carry 10 fF of wire in the top netlist.
     - search deck and macro bench at slow_cold and slow_hot (design notes,
       search time before drawing).
   * - FC2
     - The matchline's capacitance to ground ignores the vss strip above it,
       about 4 fF and 80 ps of replica fall at slow_cold.
     - moderate
     - 0.25 fF/um on every matchline and on the replica matchline.
     - search deck and macro bench at slow_cold and slow_hot.
   * - FC3
     - 2.92 ns at slow_cold leaves no room for the drawn core, while the miss
       side holds about 0.5 V of unused reserve.
     - serious
     - Wider compare stacks, a NAND2 search gate with a settled enable, a
       1.5 um latch tail. Both sides at the sense instant are printed. The
       2.6 ns aim was missed on the schematic (2.68 ns at slow_cold); the
       miss-side reserve is still unused.
     - search deck (search_time_fine, 5 ps step) and macro bench at
       slow_cold and slow_hot, with match_side_mv and miss_side_mv.
   * - FC4
     - vref_dip_mv watches the shared vref, not the local node that each
       latch decides against.
     - moderate
     - vrl_dip_mv on the local reference of the row that decides last.
     - macro bench and search deck, every corner they run at.
   * - FC5
     - A systematic offset of +5.4 mV from the unequal loads of the two
       inputs takes part of the 30 mV stretch.
     - moderate
     - The lm_vrefrc MIM sets the balance of the two kicks and was sized for
       zero offset. A reference-side dummy was tried and removed (it leaked
       from vref in power-down).
     - offset bench with the extracted core, 40 samples in latchmatch.toml
       and the systematic row of the lm_mlsense configuration.
   * - FC6
     - t_search and the flag lead are read off points up to 100 ps apart.
     - moderate
     - A 5 ps search deck beside the macro bench; the difference is recorded
       (41 to 49 ps, the coarse step reading later).
     - search_time_fine at slow_cold and slow_hot, and ``make search-step``.
   * - FC7
     - The sleep current is measured at the lowest-leakage pin state of the
       write drivers, about 25 nA from the limit.
     - serious
     - The write drivers moved to the gated rail, so wdata and wcare no
       longer change the figure; we, waddr and search must be held low and
       rst_n high in power-down, as the datasheet states and the wake bench
       holds them. The cell's access devices are stacked pairs, which cut
       the array's leakage: 2.561 uA at fast_hot (CI run of f1a7a9a),
       14.6 % under the limit.
     - wake bench, sleep_current row at fast_hot.
   * - FC8
     - A key bit that arrives after go is lost silently.
     - serious
     - The datasheet lets the key settle up to 0.05 ns after search. A key
       0.1 ns late was lost at fast_hot (15 wrong flags), recorded in the
       design notes.
     - macro bench, its last search with every key bit 0.05 ns late, at
       every corner (function row).
   * - FC9
     - The write hold is near zero when the write pins come from a kit flop.
     - serious
     - None needed: with sg13g2_dfrbpq_1 flops on the pins the bit lines
       move 24 to 43 ps after the wordline has closed and every state is
       written. A waddr race that the controller flow's hold check found
       does not appear with kit flops in the transistor controller.
     - write bench (write_flop_errors and write_flop_hold) and address bench
       (write_address_runt and write_address_writes), every corner.
   * - X1
     - In power-down the reference-side dummy of lm_mlsense drew 23 to 47 uA
       from the vref pin, its drain forward-biased into its NWell on the
       clamped rail. The sleep-current row counts vdd only.
     - serious
     - The dummy was removed.
     - header bench at the crossings (i_vref_clamped_ua), ``make crossings``.
   * - X2
     - The lm_vrefrc MIM follows the capacitor corner while the matchline
       follows the transistors, so every offset sample moves by -8 mV (ss
       with bcs passives) or +11 mV (ff with wcs passives).
     - moderate
     - The reference filter's capacitor is an NMOS gate in inversion, which
       follows the transistors. The shift is under 1 mV (offset bench without
       mismatch at the two crossings, schematic latch); the gate draws 64 nA
       from vref at fast_hot, stated in the datasheet.
     - offset bench at the crossings, ``make crossings``.
   * - X3
     - The offset bench stopped 0.8 ns after the sense edge, so near balance
       the latch did not decide at ss, -40 C, and three samples read 10 mV
       low.
     - moderate
     - The bench runs 4 ns past the sense edge.
     - offset bench at every corner of the lm_mlsense configuration.
   * - M1
     - With mismatch, 3 of 1200 samples never raised wake_ok: threshold
       0.95 vdd, spread 1.8 % of vdd, rail settling at 0.999 vdd.
     - serious
     - Threshold 0.93 vdd, wider dividers, larger pair, second gain stage.
     - wakemc bench, 300 samples at four corners.
