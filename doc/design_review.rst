Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan and reported only faults that they
could show. A second review of the plan added five cases (R1 to R5). Each row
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
       last flag before valid. The margin is 0.29 ns at slow_hot but 0.15 ns
       at fast_hot, short of the 0.2 ns asked for, and is listed.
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
       at two clk phases) ends awake at every point, and fails at one point
       on the park pulse listed under R3.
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
       checked at every corner. The 0 to 3 ns sweep is not built yet and is
       listed.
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
       16-write run is not built yet and is listed.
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
     - lm_wakedet clears its output and its Schmitt state whenever hdr_on is
       low, so vddv must pass the upper threshold again.
     - The wake detector block run (wakedet bench) with two short header-off
       pulses clears and re-arms correctly at typ, slow_cold, slow_hot and
       fast_hot. The controller still releases isolation for about 0.6 ns when
       sleep falls as it enters OFF, before the cleared wake_ok reaches it
       (short-pulse sweep, one of 32 points at typ). Open and listed.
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
