Design review
=============

The plan of Birch-Lock was read for faults before any circuit was drawn. Each
finding below has the failing case that was worked through by hand, its
severity, the fix that the design carries, and the test or run that covers
it. A run named as pending is not built yet and stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A switch across both outputs of stage 1 lets the ring lock in two
       states half a period apart. In one of them every early-tap decision
       reads early, and the code walks out of lock.
     - high
     - The switch pulls only the positive output of stage 1 (``p1``) to
       ``vss``, so the ring has one lock phase.
     - ``lock`` at every corner and supply end, and ``lock_other_phase``
       (``make lock-cases``), which starts from the inverted stall state.
   * - R2
     - At 0.9 V, slow and cold, a switch between the two outputs sees
       0.45 V of gate drive against a 0.54 V threshold and cannot move the
       edge.
     - high
     - The switch is tied to ``vss`` and gets the full supply as gate drive.
     - ``lock_range_below`` and ``lock_range_above`` at the slow corner.
   * - R3
     - One injection pulse moves an edge by under 1 ns, so a search trial
       starts from a random phase and can misjudge a ring up to 12% slow.
     - high
     - ``hold`` stops the ring while the DAC settles and is released on a
       reference edge together with the divider. ``lock`` needs two windows
       in a row that keep the code.
     - ``lock_time`` and ``code_after_lock`` in ``lock``, and the controller
       bench.
   * - R4
     - The centre tap copied the injection timing, but the counted edge is
       one stage earlier, which leaves the ring 1.8 to 2.3% slow.
     - high
     - The comparator clock path holds copies of the pulse path's gates and
       the flag flip-flop but no replica stage, while the pulse path has a
       replica ring stage.
     - ``period_deviation`` in ``lock``, with the free-running error at the
       settled code printed as ``free_error_pct``.
   * - R5
     - Series DAC switches kick about 5 fC a unit onto a gate line that
       recovers in 280 ns, so search trials misjudge by 18 to 62 LSB.
     - high
     - Current-steering pairs, with the unused current sent to a dump diode
       like the ring's master.
     - ``dac`` prints the settling of code steps 127 to 128 and 64 to 192.
   * - R6
     - Bits drawn as ``m`` copies of narrow units share one width error, so
       20 to 35% of samples are non-monotonic.
     - high
     - Each bit and the base are one device whose width scales with its
       weight, with a unit width of 1 um and a unit gate area of 6 um2.
     - ``dac_monotonic`` and ``code_step`` over 20 samples at every corner.
   * - R7
     - A DAC gated with the ring slews its gate line from ``vdd`` for about
       1.5 us, eight times the start-up limit.
     - high
     - The DAC is biased from power-up and only ``hold`` starts the ring.
     - ``startup``.
   * - R8
     - With the twist, the state in which both sides of every stage are
       equal is stable for a weak latch, and a noiseless transient can stay
       there.
     - medium
     - The latch inverters are half the main inverters and share their
       starved nodes, and the ring starts from the ``hold`` state.
     - ``startup`` from the operating point and from ``hold``, and the
       planted fault with a latch sixteen times too strong.
   * - R9
     - Tracker outputs launched on the rising edge move inside the pulse and
       can chop it or clock the comparator twice.
     - medium
     - Outputs are launched, and ``early`` is read, on the falling edge. Only
       the release of ``hold`` is on the rising edge, where the pulse keeps
       the switch on past it.
     - ``lock`` and the d_cosim tracker sequence test.
   * - R10
     - With the DAC's MSB at half weight the search finds an equivalent code,
       so the model bench passed.
     - medium
     - The model bench places its targets near codes 20 and 235.
     - ``model_lock`` with the planted DAC fault, pending with the model.
   * - R11
     - Fault reruns were left out of the CPU budget, and real flip-flop loads
       made a ``lock`` point too long.
     - medium
     - The serialiser load is eight ``sg13g2_inv_1`` inputs on each clock,
       and ``lock`` has ``minutes = 75``.
     - The CPU time of one point of each bench, recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - After a slipped ring cycle the divider's eight-edge group no longer
       matches the reference period, and tracking walks the code away.
     - high
     - After a first lock, a third window that moves the code the same way
       reruns the search, which clears the divider under ``hold``, whether
       or not the mixed first window after the slip has already dropped
       ``lock``.
     - The controller bench's slip cases, at a window's start and three or
       four cycles into it, each way, and ``lock_slip_late`` and
       ``lock_slip_early`` (``make lock-cases``) on the transistors at
       typical 1.2 V: lock falls about 6 cycles after the slip and rises
       again about 71 cycles after it, at the same code.
   * - 2
     - A late tap one step beyond the centre, with 60 ps of skew, lets the
       code toggle between neighbouring codes.
     - medium
     - Open. The late tap is set from the transistor runs, and the step at
       low codes is cut by the base of the DAC.
     - ``code_after_lock`` and ``period_deviation`` in ``lock``; pending.
   * - 3
     - No bench checks the tap-to-flag skew under mismatch.
     - medium
     - Open.
     - A 20-sample bench of the timing path is pending.
   * - 4
     - A search result slightly fast makes tracking overshoot, and lock
       comes after 64 cycles.
     - medium
     - Tracking starts one code below the search result, so the ring
       approaches from the slow side.
     - The controller bench's case with a search result 2.5 codes fast.

Review of the repair plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A tracking band centred on zero error holds only its slow side,
       because every fast ring reads early, so a ring 120 ps slow steps
       fast, reads early and steps back for ever.
     - high
     - The drop threshold sits 0 to 60 ps after the zero-error instant and
       the late threshold one largest step plus skew beyond it.
     - The ``timing`` row, and ``code_after_lock`` in ``lock``.
   * - P2
     - The CPU table left out fault reruns, the timing row, the core's own
       configuration and the tests, about 184 CPU-minutes in all.
     - high
     - Every part is priced in one table, with ``lock`` at 8 minutes a point
       and ``coderange`` at 20 s.
     - The CPU table of the README, from the clean-clone run.
   * - P3
     - A code-range margin of 6% at a 2% frequency sigma leaves all 20
       samples inside with a chance of about 0.25.
     - high
     - The nominal bracket is 3% plus three measured sigmas, and the nominal
       step at most 0.5%.
     - ``range_below``, ``range_above`` and ``code_step`` over 20 samples.
   * - P4
     - Benches that CI runs at one supply a corner never see fast and hot at
       0.9 V or slow and cold at 1.32 V.
     - medium
     - Those crossings are run for ``startup``, ``dac``, ``lockrange``,
       ``jitter`` and the timing bench.
     - ``make crossings``, recorded in the crossings record.
   * - P5
     - Model targets taken from the simulated frequency table let a DAC with
       a faulty MSB define its own reachable target.
     - medium
     - The targets come from the DAC's design weights.
     - ``model_lock`` with the planted DAC fault, pending with the model.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Each half stage's starved rails recover to the supply, so the ring
       slows 1.58 to 2.56 times from 0.9 to 1.32 V at the code-0 current
       and no code range brackets 200 MHz at every point.
     - high
     - Open. A second ring, with stages 2 to 4 on one starved bottom rail
       and stage 1 on its own, gave a supply ratio of 0.96 to 1.02 alone and
       waits for its pulse generator.
     - ``range_below``, ``range_above`` and ``code_step`` in ``coderange``
       over 20 samples, pending.
   * - C2
     - The pulse generator's replica switches on ``itune`` and ``vbp`` at
       both reference edges and kicks the ring's bias by 10 mV.
     - high
     - Open. A bias copy of the pulse generator's own removed the kicks,
       but it moved the pulse against the tracker's delay-gate taps, and
       the code then moved after lock at fast 1.32 V.
     - The bias disturbance printed by ``lock``, not built yet.
   * - C3
     - The tracking taps are delay gates that do not follow the ring, so
       the band is 2.5 to 5 steps wide and offset.
     - high
     - Open. Starved taps and a replica on the shared rail are needed.
     - The timing bench and its rows, pending with the replica.
   * - C4
     - Any window that keeps the code counts towards ``lock``, so a sliding
       flag or a random stream raises it.
     - high
     - A window counts only when the early taps read late and the late
       taps read early. An inconsistent window or a saturated code drops
       ``lock``.
     - The controller bench's sliding, contradictory, random and saturated
       streams, and ``lock`` at the six points.
   * - C5
     - Period deviation and duty depend on the time step at 25 ps.
     - high
     - Both come from a run of their own at the settled code with a 1-LSB
       move, on the trapezoidal rule at 25 ps, which agreed with Gear at
       5 ps within 2 ps at typical 1.2 V.
     - ``period_deviation``, ``duty_low`` and ``duty_high`` in ``lock``. The
       step test is in the design notes.
   * - C6
     - The switch loads ``p1`` only, and duty at slow 0.9 V reads 55.6%.
     - medium
     - Open. The second ring has a matched switch held off on ``n1``.
     - ``duty_low`` and ``duty_high`` at every ``lock`` point, pending.
   * - C7
     - A whole run costs about 430 CPU-minutes.
     - high
     - The lock run stopped 16 cycles after lock with ``xtrtol=7``, one
       code-range deck a point, DC-only DAC sweeps and one ramp each side
       in ``lockrange``. A light counter flip-flop waits for the
       comparator's clock path.
     - The CPU table of the README. Still over budget.
   * - C8
     - The DC sweep and the transients of one code-range sample get
       different mismatch draws.
     - medium
     - One deck and one netlist order for the sweep and the runs.
     - ``coderange`` prints ``itune`` at code 128 from both.
   * - C9
     - Lock range below is 1.38% at typical.
     - medium
     - Open. A wider pulse and a complementary hold each fixed one side
       and broke the other (design notes).
     - ``lock_range_below``.
   * - C10
     - The planted start-up fault makes the latch sixteen times wider.
     - low
     - Open. On the second ring a latch at a quarter of the main inverter
       leaves the common-mode state stable at the slow corner, and that
       becomes the fault with the ring.
     - The ``strong_latch`` fault of ``startup``.
   * - C11
     - Single fingers of 16 and 20 um leave the models' range.
     - high
     - Open in the present ring and pulse generator. The second ring and
       DAC have no finger above 10 um.
     - Every figure, taken again with the second ring.
   * - C12
     - The lock-range bench judged a reduced core, while the whole top did not
       lock near f0 at the fast corner.
     - high
     - Bench on the whole top. The circuit fix is open (C2, C9).
     - ``lockrange``, both rows, pending.
   * - C13
     - Reset released before the DAC settles from power-up leaves the ring
       stopped; every trial reads slow and the code runs to the top.
     - high
     - The README holds ``rst_n`` low for 5 us.
     - A supply-ramp run, three corners, outside CI.

Review of the shared-rail ring
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A switch to ``vss`` on a ring whose four stages share their rails
       drags the shared bottom rail at every pulse.
     - high
     - In the second ring stage 1 has a bottom rail and sink of its own,
       so the switch reaches no shared rail.
     - The rails during a pulse and during ``hold`` from the ring alone
       (design notes). Printing them in a ``lock`` run is open.
   * - S2
     - The pulse generator's 1 um devices on 3 um masters copy several
       times the tuning current.
     - high
     - Open. A replica on rails of its own with no standing current gave a
       225 ps pulse, so the replica needs a standing current.
     - ``lock_range_below`` and ``lock_range_above``.
   * - S3
     - The restorer's delay in the counted path spreads more than the
       drop threshold's window.
     - high
     - Open, with the comparator's clock path.
     - The timing bench at both supply ends of every corner, pending.
   * - S4
     - Start-up taken on a core without its restorers shows no full swing.
     - medium
     - In the second ring the restorers are part of ``ring_core``, and
       start-up is judged at their outputs.
     - ``startup``, with the second ring.
   * - S5
     - Code 255 at slow 0.9 V falls short once the restorers load the
       taps.
     - medium
     - Small restorer gates and the DAC re-centred with them in place, in
       the second ring. The sink's drain at slow 0.9 V and code 255 is
       0.144 V.
     - ``range_above`` over 20 samples.
