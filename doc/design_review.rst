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
     - ``lock`` at every corner and supply end. The run started from the
       other stall phase is pending.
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
       planted fault with a latch four times too strong.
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
       and ``lock`` has ``minutes = 45``.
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
     - After lock, a third window that moves the code the same way drops
       ``lock`` and reruns the search, which clears the divider under
       ``hold``.
     - The controller bench's slip cases, one each way. A slip on the
       transistors is pending.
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
