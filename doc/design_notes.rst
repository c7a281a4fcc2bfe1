Design notes
============

Each entry is a failure met while the first-cut circuit was built, with its
cause and the fix. Figures come from schematic runs at the typical corner
unless the entry says otherwise.

Ring frequency set by its loads
-------------------------------

The ring alone, with its starving devices equal to the masters, ran at
245 MHz with 13.5 uA of tuning current. With the divider, output buffer and
pulse generator on its nodes and 1.5 fF of estimated wire on each node it
fell to 117 MHz at 12 uA. The starving devices were raised to 1.25 times
the masters, which puts 200 MHz near 11 uA at typical.

Frequency against current is steeper than linear
------------------------------------------------

Between the end codes the frequency rises by 2.5 to 3 times for a current
ratio of 2.2, an exponent of 1.2 to 1.4 rather than the 0.9 of the plan.
The largest code step, at code 0, is therefore about 0.6% with a base of
210 units. This stays open in ``code_step`` until the base of the DAC is
raised.

Injection pulse too narrow
--------------------------

With the width line starved like a ring half-stage, the pulse was 167 ps
wide, far less than the 1.4 stage delays planned, because the line's nodes
carry less load than a ring node. A ring 1.3% fast then never locked. The
width line's starving devices were cut to half the ring's, which gave
about 0.5 ns.

Comparator clock copy held in reset
-----------------------------------

The copy of the flag flip-flop was reset while the reference was low, so
its reset was released only two gate delays before its clock edge, inside
the flip-flop's recovery time, and the comparator was never clocked. The
reset is now a short pulse just after the reference falls.

Tracker
-------

ngspice lowers the case of ``sim_args`` paths, and a missing ``.vvp`` file
only gives a warning while the tracker's outputs stay at 0. The d_cosim
scripts and the lock bench treat that warning as a failure. An
``adc_bridge`` left at its default thresholds passes a slow edge through
the unknown state, which Icarus counts as two clock edges, so the bridges
switch at half the supply.

Search settled 4% slow
----------------------

The first whole-circuit run at typical raised ``lock`` after 38 cycles on a
ring that was not locked. The search ended at code 50, where the ring runs
free 4.1% slow, and tracking read a mix of early and late decisions on the
unlocked ring and kept the code. A ring released from ``hold`` starts with
``p1`` rising at the end of the release pulse, so its eighth counted edge
comes about 1 ns sooner than that of a ring held in lock, whose counted edge
sits one stage ahead of the injected fall. A search sample at the tracking
instant therefore read a slow ring as fast. Two more replica stages now
delay the pulse, and with it the release, past the search's sampling
instant, and the tracking taps sit later than the centre tap by a delay gate
each.

Planted latch fault
-------------------

A latch four times too strong does not stop this ring. The latch and main
inverters share their starving devices, so a stronger latch slows a stage
rather than holding it, and the ring still starts in 23 ns at the slow corner
and runs at about 60 MHz. The planted start-up fault therefore makes the
latches sixteen times wider, eight times the main inverter, where the ring
crawls below 25 MHz. A latch of an eighth of the main inverter leaves the
common-mode dead state stable at the slow corner, so the design's half lies
inside the window on both sides.

Jitter estimate at the fast corner
----------------------------------

The ``.noise`` estimate gives 11.5 ps RMS at the fast corner and code 128,
over the 10 ps of the stretch row, from the stage's noise at its switching
point and its slower edges there. The figure is an estimate from one
half-stage and errs high, because it leaves out the averaging of the two
halves of each stage.

Code range at the supply ends
-----------------------------

The ring speeds up as the supply falls. At code 0 it runs at 210.5 MHz at
0.9 V and 116.3 MHz at 1.32 V at typical, and at 229.4 MHz and 91.4 MHz at
the fast corner, a factor of 2.5 from the supply alone. ``range_below``
therefore misses at 0.9 V (-5.3% at typical, -14.7% at fast). The
frequency rises with the tuning current by an exponent of 1.2 to 1.7 at
1.2 V and above, so the step at code 0, (1 + 1/210)^k - 1, reaches 0.6 to
0.8% and ``code_step`` misses there. With every step at or under 0.6%, a
linear 8-bit DAC spans at most about 2.8 times in frequency, which does not
cover the 2.5 times of the supply with both 3% margins and process. The
ring's supply dependence must come down (a regulated ring supply) or the
DAC must be segmented. This is the first attempt on both rows.

Lock range below the free-running frequency
-------------------------------------------

The switch can only pull ``p1`` low, so a slow reference is followed only
by holding ``p1`` low past its natural rise, by at most the pulse width once
per reference period. With a 0.50 ns pulse at typical that is 1.25% of
40 ns, and ``lock_range_below`` gives 1.38% at typical against 1.5%. The
slow corner gives 6.7% and the fast corner 1.7%. A pulse of about 0.8 ns
should give 2%, and must then be checked against ``period_deviation``. This
is the first attempt on the row.

Period deviation and the tracking taps
--------------------------------------

At typical the loop settles with the ring 1.8% slow in free run, so the
injected cycle is shortened by about 0.7 ns and ``period_deviation`` gives
1105 ps. The tracking taps sit about 0.7 ns later than the instant at which
a ring on target sets its flag. They are made of delay gates, whose delay
does not follow the ring's stage delay over corners, and must move to
starved stages on the ring's bias. This is the first attempt on the row.

Bench notes
-----------

The code-range bench runs the DAC's operating points with the ring's
stages unpowered, because the held ring fights the switch in its latches
and made every operating point take about 175 iterations. The master diode,
the DAC's only DC load, stays in place. A ring released from ``hold`` takes
several periods to settle, so the bench extrapolates the settled period
from the last ones. The lock-range bench follows every eighth ring edge as
the divider counts it, because the nearest edge to each reference edge gave
a false loss when the locked phase drifted past half a ring period.

Lock raised on an unlocked ring
-------------------------------

At slow 1.32 V and fast 1.32 V the tracker raised ``lock`` after 54 and 62
cycles while the ring ran 0.06% slow and 0.13% fast of eight times the
reference, and at fast 0.9 V it raised ``lock`` at code 0 on a ring running
nine periods a reference period. An unlocked ring slides its eighth edge
through the sampling instant, so the four early-tap and four late-tap
decisions of a window disagree and the dead band keeps the code. This is
the hazard of design review R3 seen on the transistors. A window with
mixed decisions must not count towards ``lock``; the fix belongs to the
tracker and is the first attempt on ``multiply`` and ``lock_time`` at those
points.

Operating point of one mismatch sample
--------------------------------------

In the whole sign-off run, the free-running deck of ``coderange`` at the slow
corner, 0.9 V, sample 8, found no operating point: gmin stepping, source
stepping and the transient start all failed. The same deck converges with a
1 Tohm shunt on every node, which moves no current that matters. The bench
now runs a deck once more with ``rshunt=1e12`` when its operating point
fails, and says so in its log.

Divider flip-flops
------------------

The divider's four ``sg13g2_dfrbp_1`` (34 devices each) switch at the
ring's rate in every lock run, and they made the divider 196 of the whole
circuit's 613 devices. A rising-edge single-phase flip-flop of 17 devices
(``count_flop``) with the same ports and an active-low reset was built to
replace them. It cuts the precharge and pulls the evaluated node low, so
that ``q`` is low while ``hold`` is on. Its three stages keep their state on gate
charge for at most half a ring period while the ring runs, and under reset
while it is stopped. With it the divider has 128 devices.

A deck of its own drove both dividers with a 200 MHz clock through
2 kohm and 5 fF, released ``hold`` at 10 ns, cleared the flag at 80 ns and
held again in the middle of a count at 140 ns. Both dividers set the flag on
the eighth edge after each release and again eight edges after the clear,
and both drive ``word_clk`` on the same edges:

.. list-table::
   :header-rows: 1

   * - point
     - flag after the counted edge, ``count_flop``
     - flag after the counted edge, ``sg13g2_dfrbp_1``
     - ``word_clk`` rise, ``count_flop`` / ``sg13g2_dfrbp_1``
   * - slow, 0.9 V, -20 C
     - 617 ps
     - 964 ps
     - 1103 / 1378 ps
   * - typical, 1.2 V
     - 240 ps
     - 345 ps
     - 414 / 499 ps

The comparator's clock path contains a copy of the flag flip-flop, so that
copy must be the same cell. Until it is, the flag arrives 105 ps (typical)
to 347 ps (slow) earlier against the copy than the thresholds were set for.
At typical 1.2 V the lock bench gave the same search, lock at 38.26 cycles
and code 55 as with the standard cell, ratio 8.000017 and 181.2 uW (from
197.6 uW).

In the whole sign-off run with ``count_flop`` in the divider and the
standard cell still in the comparator's copy, the code walked up by one
every window at fast 1.32 V (114 to 121 over 64 cycles) and never locked,
and ``code_after_lock`` read 2 over the last 16 cycles. The divider
therefore keeps ``sg13g2_dfrbp_1`` until the comparator's clock path takes
the same flip-flop and its taps are set again, and ``count_flop`` is not in
the design.

Code-range DAC currents from the bits
-------------------------------------

The DAC sweep and the free-running runs of one mismatch sample must see
the same draw, which the kit makes per device in netlist order, so both now
run in one deck on one netlist. A DC sweep of all 256 codes in that netlist
cost 30 s at typical 1.2 V against 14 s for the DAC alone: the unpowered
ring's devices raise the cost of every iteration, and 15 codes fell back to
gmin stepping. A 1 Tohm node shunt, a powered and held ring, a powered free
ring and a ring supply of 0.3 V were each slower. The bench therefore takes
operating points at code 0, at each bit alone and at code 255 (ten points
in one sweep) and sums the bits. At typical 1.2 V the sums agreed with the
full sweep within 0.0034 LSB at every code and gave the same largest step
(0.6051%). The bench checks the sum at code 255 against its own point and
fails beyond 0.25 LSB. In the same deck ``itune`` at code 128 read
311.715 mV in the sweep and 311.746 mV averaged over the last 10 ns of the
free-running run.

Stopping the lock run after lock
--------------------------------

The lock run stops on ``lock`` with an ngspice stop condition, then resumes
for 16 reference cycles. A met stop condition ends its analysis with a
``doAnalyses`` line in the log (once as "Too many iterations without
convergence"), so the runner drops one such line for each met condition
before it searches the log for errors. The condition is armed only after
reset, because the tracker's outputs start unknown.

Period deviation at a converged step
------------------------------------

Gear at a long maximum step damps the period-to-period alternation of the
injected cycle, so the period deviation and duty read with it depend on the
step. The test below ran the whole circuit at typical 1.2 V with the code
held at 55 (the settled code of the lock run) through the tracker's output
drivers, injection on and ``hold`` released at 30 ns, for 330 ns. The
figures cover the three reference periods from 170 ns.

.. list-table::
   :header-rows: 1

   * - integration, maximum step
     - ``period_pp_ps``
     - ``duty_min_pct``
     - ``duty_max_pct``
     - CPU for 330 ns
   * - Gear, 25 ps
     - 1142.0
     - 46.955
     - 52.696
     - 231 s
   * - Gear, 10 ps
     - 1112.6
     - 47.161
     - 52.672
     - 464 s
   * - Gear, 5 ps
     - 1070.5
     - 47.389
     - 52.684
     - about 900 s
   * - trapezoidal, 25 ps
     - 1072.6
     - 47.346
     - 52.697
     - 196 s

Gear approaches the trapezoidal figure as its step shrinks, and the
trapezoidal rule at 25 ps, which does not damp the alternation, agrees with
Gear at 5 ps within 2.1 ps on the period deviation and 0.05 points on duty,
for less CPU than Gear at 25 ps.

The whole lock run with the trapezoidal rule stopped at 650 ns, during the
search, with "Timestep too small" on the branch of the load supply. The
tracked run therefore stays on Gear for the lock time, the codes, the ratio
and the power, and the lock bench takes period deviation and duty from a run
of their own: the whole circuit at the settled code through the tracker's
drivers, injection on, ``hold`` released at 30 ns, the code one LSB up on
the falling reference edge at 190 ns and back at 270 ns, with the
trapezoidal rule at 25 ps. The figures cover the three reference periods
from 170 ns, so both moves are inside. At typical 1.2 V and codes 55 and 56
the same run with Gear at 5 ps gave nearly the same figures in four times
the CPU:

.. list-table::
   :header-rows: 1

   * - integration, maximum step
     - ``period_pp_ps``
     - ``duty_min_pct``
     - ``duty_max_pct``
     - CPU
   * - trapezoidal, 25 ps
     - 1027.7
     - 47.624
     - 52.698
     - 226 s
   * - Gear, 5 ps
     - 1026.2
     - 47.680
     - 52.696
     - 1004 s

The Gear figure of the tracked run at 25 ps over its 21 reference periods
after lock was 1098.6 ps.

CPU time of one bench point
---------------------------

Each figure below is the user CPU of one ``signoff sim`` point at the named
corner, on one core of a machine shared with other runs, with its peak
memory. The whole circuit now has 545 devices in the lock deck (from 613),
of which the divider has 122 and the comparator 139.

.. list-table::
   :header-rows: 1

   * - bench
     - point
     - CPU
     - peak memory
     - target
   * - ``lock``
     - typical, 1.2 V
     - 1829 s (tracked run to 16 cycles after lock, period run, free run)
     - 251 MB
     - 480 s
   * - ``coderange``
     - typical, 1.2 V, nominal
     - 38.5 s
     - 104 MB
     - 20 s
   * - ``lockrange``
     - typical
     - 528 s
     - 104 MB
     - 300 s
   * - ``dac``
     - typical, nominal
     - 14.6 s
     - 104 MB
     - 5 s
   * - ``dac_settle``
     - slow
     - 15.0 s
     - 104 MB
     - one point

The lock point is still four times its target. The tracked run costs about
25 minutes for 54 reference cycles at a 25 ps step, and the cost follows the
device count, so the comparator's standard cells (its copy of the flag
flip-flop, the multiplexer and four delay gates) are the next lever. The
code-range point spends 11 s of its 38 s on code 128, 6 s on code 255 and
about 17 s on code 0, whose run is longest. The reduced core runs 0.058%
faster than the whole circuit at code 128 (264.211 against 264.057 MHz at
typical 1.2 V). The DAC's 256 operating points each start with gmin
stepping and cost 50 ms; fewer gmin steps, Newton without them and a DC
sweep were each as slow or slower.

Lock counted on consistent windows
----------------------------------

The tracker counted every window that kept the code towards ``lock``, so a
flag sliding through the taps, a random decision stream and a window with
early taps reading early and late taps reading late all raised ``lock`` at
cycle 38 in the controller bench. A window now counts only when every
early-tap decision reads late and every late-tap decision reads early, which
is the one pattern a ring held between the taps gives. Once locked, a window
that moves the code keeps ``lock`` only when all eight decisions agree and
the code can still move that way. Any other window, and a saturated code at
0 or 255 that still asks to move, drops ``lock``. The bench's flag slides by
400, 625 and 1000 ps a cycle in both directions and wraps within one ring
period, so it crosses the taps every few windows. The previous tracker
fails ten of these checks, the present one none.

Pulse generator and comparator on their own bias
------------------------------------------------

A pulse generator and comparator were built on the first ring, with the
replica and width stages on masters of their own fed by one static NMOS
copy of ``itune``, and tracking taps made of inverters starved from the
comparator's own copy. With the injection gated off, the variation of
``itune`` averaged over one ring period fell from 10 mV steps to 0.02 mV.
The timing testbench at typical 1.2 V put the drop threshold 46 ps after the
zero-error instant and the late threshold 263 ps after it. At typical 0.9 V
the drop threshold came 813 ps late, because one replica stage of that kind
slowed from 627 ps at 0.9 V to 1762 ps at 1.32 V at a fixed 8.4 uA (a
supply ratio of 2.81, worse than the first ring's 1.85). The replica idles
for 20 ns between reference edges, so its starved nodes recover to the full
supply.

A port of these cells to the shared-rail ring gave each replica stage a
rail of its own with a sink of 0.375 times the tuning current. At typical
1.2 V the pulse rose 3.80 ns after the reference edge and was only 225 ps
wide, because a replica rail with no standing current falls to ``vss``
between reference edges and the replica's delay is then set by the rail's
charging. Neither version is in the design. The replica needs a standing
current on its rail, or stages that run continuously, before its sink
ratio and the taps can be set against the shared-rail ring. The timing
testbench and its rows (C3, S3) wait for that replica.

Shared-rail ring study
----------------------

In the first ring each half stage has starved rails of its own, which
recover to the full supply between its edges, so every slow edge conducts
from rail to rail through the main inverter and the latch. At the code-0
current its frequency falls 1.58 to 2.56 times from 0.9 V to 1.32 V, and no
code range brackets 200 MHz at every point. A second ring was designed and
run alone with its loads and a bench bias current. It is not yet in the
design, because its pulse generator is not built (see the section above).

=====================  ====================================================
part                   second ring
=====================  ====================================================
tuning master          4/3 um in 8 fingers, strong inversion
stages 2 to 4          one shared bottom rail, sink 4.5/3 um in 9 fingers
                       (1.125 of the master), PMOS devices on ``vdd``
stage 1                bottom rail of its own, sink 1.5/3 um in 3 fingers
inverters, latches     1.2/0.6 um and half of that, 0.13 um long
switch                 2/0.13 um from ``p1`` to ``vss``, an identical one
                       held off on ``n1``
restorers              four alike on (p4, n4), (n4, p4), (p2, n2), (n2,
                       p2): a PMOS pair of 0.5 um gates, a 1/1 um tail from
                       a PMOS master of their own at half the tuning
                       current, an NMOS mirror load
DAC                    base of 240 units, unit 35 nA (gate-line diode of 57
                       units at 2 uA), dump diode a copy of the master
=====================  ====================================================

Because some stage is always switching, the shared rail settles where the
stages draw exactly the sink's current, so the ring runs on its own virtual
supply. With the code-0 and code-255 currents (8.42 and 17.37 uA) forced
into ``itune``, schematic, nominal, 20 ps maximum step:

=========  ===================  ===================  ===============
corner     code 0, 0.9/1.32 V   code 255, 0.9/1.32   ratio, 0 / 255
=========  ===================  ===================  ===============
typical    140.4 / 143.4 MHz    269.1 / 265.2 MHz    0.979 / 1.015
slow       121.0 / 125.8 MHz    233.4 / 236.5 MHz    0.962 / 0.987
fast       169.4 / 169.3 MHz    311.8 / 306.0 MHz    1.001 / 1.019
=========  ===================  ===================  ===============

With a 0.5 ns bench pulse every eight ring periods the ring locked a
reference 1.5% above and 1.5% below an eighth of its own frequency at all
six points, the counted edge moving by at most 9.5 ps a reference cycle
(fast 1.32 V, reference faster) against 600 ps for an unlocked ring. A
10 ps maximum step at slow 0.9 V moved the frequencies by under 0.02%. Over
10 mismatch samples the frequency sigma was 2.06% at fast 1.32 V, code 0,
and 2.46% at slow 0.9 V, code 255, against the 2% aimed for. A master and
sinks twice as wide gave 1.73% and 1.98% but lost the lock on the faster
side at fast 0.9 V and fast 1.32 V, so the sigma is open after two
attempts. The shared rail falls to within 3 mV of ``vss`` during ``hold``
and dips while a slower reference holds stage 1 (0.267 V against 0.556 V
running, at typical 1.2 V), although no switch current reaches it. Start-up
at the restored taps took 9.8 ns from the operating point and 5.0 ns from
``hold`` at the slow corner. A latch at a quarter of the main inverter
leaves the common-mode state stable there, which makes the plausible
start-up fault for this ring.

On the whole circuit, with the first pulse generator's sinks moved to the
master's length, ``coderange`` at slow 0.9 V gave code 0 at 120.88 MHz,
code 255 at 232.54 MHz and a largest step of 0.385%, at fast 1.32 V 172.30
and 310.53 MHz and 0.340%, and ``lockrange`` at typical gave at least 4%
below and 2.13% above (each one ``signoff sim`` run at nominal). The
``lock`` points did not finish within 45 minutes under a full machine, so
no lock figure exists on this ring yet.

The new DAC settles more slowly, because the strong-inversion master moves
``itune`` with the code and kicks the gate line through the sources'
gate-drain capacitance. At the slow corner the step from 64 to 192 was
still 2.8 LSB off 20 ns after the step and 1.4 LSB off after 200 ns
(6.7 ns to 0.25 LSB on the present DAC), and 127 to 128 took 15.7 ns. Dump
diodes of 4 to 8 fingers made no difference. The settling is open after two
attempts, because ``hold`` gives 20 ns. Summing the base and the bits from
operating points with one bit set at a time also missed code 255 by
0.49 LSB at slow 0.9 V on this DAC, so the code-range bench must sweep all
256 codes once the DAC changes.

Finger widths
-------------

The present ring still has single PMOS fingers of 20 um (starving devices)
and 16 um (master), and the pulse generator six of 20 um, above the 10 um
to which the models are binned. Splitting them moves every figure of the
present ring, so it is done together with the move to the second ring,
whose cells have no finger above 10 um.

Whole run of this revision
--------------------------

The whole ``.ci/run`` on a clean clone with ``count_flop`` in the divider
ran for 57.8 minutes on eight cores and 432 CPU-minutes (user time), and
ended SIGNOFF FAIL. Its ``lock`` points locked after 46.3 cycles at
typical 1.2 V and slow 0.9 V and 54.3 cycles at typical and slow 1.32 V
(period deviation 1027.7, 542.0, 434.7 and 904.7 ps), and did not lock at
typical and fast 0.9 V (code 0, nine periods a reference period) or at fast
1.32 V. Besides ``code_after_lock`` at fast 1.32 V (above),
two mismatch samples of ``coderange`` at typical 1.32 V (sample 20 among
them) stopped with "Timestep too small" on the DAC's sense branch in a
free-running run of the one-deck bench, so ``range_above`` had no value
there. The runner now runs a deck again with ``rshunt=1e12`` after a failed
time step as well as after a failed operating point, and ``coderange`` at
typical 1.32 V then gave values for all 20 samples (``range_above`` 62.1%
at the worst, one ``signoff sim`` run). The planted latch fault gave
no operating point in ``startup`` with ``count_flop`` in the top, which
counts as no catch. The divider is back on the standard cell, which the
last landed run signed with both faults caught, but this revision has not
had a whole run.

Second ring in the whole circuit
--------------------------------

The shared-rail ring (section above) was merged with the rest of the circuit
on a development line that is not yet in the design. Its blocks were each
brought to their own bench, and the whole circuit does not lock yet. All
figures are schematic, nominal, one ``signoff sim`` run each.

- DAC. With a 4/3 um master the code step 64 to 192 was still outside
  0.25 LSB 200 ns after the step at the slow corner, because the source
  tails followed ``itune`` by about 35 mV and kicked the 57-unit gate line
  through their gate-drain capacitance. Every source now has a cascode
  (0.15 um a unit, 0.5 um long), the switches are 0.08 um a unit, and the
  master is 5/2.5 um in eight fingers. ``dac_settle`` at the slow corner,
  with ``itune`` loaded by the whole core, then gave 16.9 ns (64 to 192) and
  7.7 ns (127 to 128). ``dac`` met ``dac_monotonic`` over 20 samples at
  every corner (smallest step 0.259 LSB at slow), but one sample costs about
  49 s of CPU against 13.5 s before, because of the cascode nodes.
- Ring on that master. Code 0 runs 120.3 to 173.9 MHz and code 255 232.9 to
  311.4 MHz over the seven corner and supply points, and every point locked
  a bench pulse 1.5% either side. The frequency sigma over 10 samples was
  2.13% at fast 1.32 V, code 0, and 2.63% at slow 0.9 V, code 255, above the
  2% aimed for, while the bracket still holds by 9.4% and 10.9%.
- Pulse generator. Its replica stage now sits on a starved rail with a
  standing load of two held-on ring pull-downs, so the rail sits where the
  running ring's rail sits (0.54 against 0.54 V at typical 1.2 V, code 0),
  and it is biased from a copy of ``vbp`` with no device on ``itune``. The
  pulse comes 1.42 to 2.43 ns after the reference edge and lasts 0.85 to
  1.34 ns over the six points. The reference-synchronous step on ``itune``
  is 1.08 to 1.44 mV and on ``vbp`` 0.56 to 1.08 mV, against the 1 mV aimed
  for. ``lockrange`` (on the 4/3 um master) gave 4% or more below at every
  corner and 2.13% (typical), 2.30% (slow) and 1.63% (fast) above.
- Divider and comparator. ``count_flop`` replaces ``sg13g2_dfrbp_1`` in the
  divider and in the comparator's copy of the flag flip-flop, which takes
  the divider from 190 to 122 devices and the comparator from 139 to 107.
  Both dividers flag the same counted edges at 200 MHz from slow 0.9 V to
  fast 1.32 V.

Whole-circuit ``lock`` runs on that line, typical 1.2 V unless named:

.. list-table::
   :header-rows: 1

   * - blocks
     - result
   * - second ring, first pulse generator and comparator
     - no lock in 80 cycles at typical 1.2 V, slow 0.9 V, fast 0.9 V and
       fast 1.32 V, ratio 7.426, 7.449, 7.505 and 7.247, about 31 CPU-minutes
       to the 80th cycle on a loaded machine
   * - the same with ``count_flop`` and a restorer copy in the comparator
     - no lock, search ended at code 97 with the ring 3.2% slow
       (``free_error_pct``), 2155 s of CPU in all
   * - all of the above with the cascoded DAC and the new pulse generator
     - stopped at 490 ns, in the first search trial, with "Timestep too
       small" on the load supply's branch, also when run again with
       ``rshunt=1e12`` (433 s of CPU)

The cause is the comparator's clock path, which is built from full-swing
gates and does not follow the pulse generator or the ring. The timing deck
(ring, pulse generator, divider and comparator, 12 s a point) put the drop
threshold 315 ps before tracking's zero-error instant at typical 1.2 V, and
the centre tap 1.26 ns before the search's. The search's zero-error
instant lies up to 2.7 ns from tracking's, because a ring released
from ``hold`` restarts at the end of the pulse where the pulse overlaps the
fall of ``hold`` and at that fall where it does not. The fix in progress
takes the comparator's clock from the pulse generator's replica path, so
that the sampling instant moves with the pulse. Until the whole circuit
locks at every point on the second ring, the design keeps the first ring.

Lock from the other stall phase and after a slipped cycle
---------------------------------------------------------

``make -j3 lock-cases`` runs the ``lock`` bench at typical 1.2 V in three
more ways, outside CI, because each costs about as much as a ``lock``
point or more:

- ``lock_other_phase`` starts the ring from the inverted stall state (an
  ``.ic`` on all eight ring nodes, the opposite of what the switch and
  ``hold`` give) and prints ``clock_phase_ps``, the mean delay from a
  reference edge to the next ``clk_out`` edge after lock, which the normal
  run prints too.
- ``lock_slip_late`` and ``lock_slip_early`` move every reference edge from
  cycle 56 on by one ring period (+5 ns and -5 ns), which slips the
  divider's count against the reference by one cycle each way while the
  ring's phase is unchanged. They run 48 cycles past the slip and print
  whether ``lock`` fell and rose again, and the code either side.

Results on the first ring, schematic, nominal:

.. list-table::
   :header-rows: 1

   * - case
     - result
   * - other stall phase
     - lock after 46.26 cycles at code 55, ratio 8.000000,
       ``clock_phase_ps`` 133.5 ps, the same as in the normal run (lock after
       46.26 cycles at code 55)
   * - slip, reference 5 ns later
     - lock fell 6.4 cycles after the slip, the code then walked down one
       LSB a window (55 to 51), and lock did not rise again within 48 cycles
   * - slip, reference 5 ns earlier
     - lock fell 6.1 cycles after the slip, the code walked up one LSB a
       window (55 to 60), and lock did not rise again

The slip cases fail. Since a window counts towards ``lock`` only when it is
consistent, the first window after a slip, whose decisions are mixed, drops
``lock`` at once. The rerun of the search fires only on the third window
that moves the code the same way while ``lock`` is high, so it never
fires, and tracking alone cannot take back a count slip, which is no
frequency error. The controller bench's slip cases pass because the
behavioural stand-in gives eight agreeing decisions from the first window
on. The fix is to count same-direction moves in tracking whether or not
``lock`` is high, and to rerun the search on the third, with a controller
case whose first window after the slip is mixed. It is not made yet.

Lock bench read-out of a run that never locks
---------------------------------------------

When the code read-out was shared between the ``lock`` and slip cases, the
end time of a run that never locks was still taken from a name that only
the old read-out defined. The whole clean-clone run of that commit stopped
with a ``NameError`` at typical 0.9 V, fast 0.9 V and fast 1.32 V, the three
points that never lock, so those rows had no value there. The end time now
comes from the ``lock`` column. The mended read-out gave, on the waveforms
that run had saved, no lock in 80 cycles, codes 0, 0 and 115, ratios
8.999998, 8.991565 and 7.997200, and a code span of 0 at all three.

Divider and comparator
----------------------

The divider counts with ``count_flop``, a rising-edge single-phase flip-flop
of 17 devices with an active-low reset that cuts the precharge and pulls the
evaluated node low, so that ``q`` is low while ``hold`` is on. Its three
stages keep their state on gate charge for at most half a ring period while
the ring runs. The divider has 122 devices (190 with ``sg13g2_dfrbp_1``).
You can compare it with the standard-cell divider by running
``benches/timing/run.sh benches/timing/divider.sp CORNER VDD FOLDER``. The
deck drives both dividers with a 200 MHz restored tap, releases ``hold`` at
10 ns, clears the flag at 80 ns and holds again in the middle of a count at
140 ns. Both dividers set the flag after clock edges 10, 18 and 38 and raise
``word_clk`` after edges 6, 14, 22 and 34 at every point below.

.. list-table::
   :header-rows: 1

   * - point
     - flag after the counted edge, ``count_flop`` / standard cell
     - ``word_clk`` after its edge, ``count_flop`` / standard cell
   * - typical, 1.2 V, 27 C
     - 198.7 / 320.5 ps
     - 378.3 / 474.8 ps
   * - slow, 0.9 V, -20 C
     - 519.1 / 914.3 ps
     - 1019.6 / 1329.1 ps
   * - fast, 1.32 V, 85 C
     - 143.2 / 223.0 ps
     - 270.9 / 335.3 ps

The comparator takes its clock from the pulse generator's restored replica:

Drawn ring core
---------------

The ring core is drawn by a Magic script from a placement table. Each
device is a cell from the kit's generator, placed in one of six rows with
the size, slot and nets that its table line gives, so a size change is one
edit to that table. From the bottom the rows are the tuning master with the
restorer bias device, the two rail sinks, the ring's NMOS and PMOS halves,
and the restorers' PMOS and NMOS halves. Every net runs on a Metal3 track
in the channel between two rows and on one Metal4 column between channels.
In the ring rows the gates and drains of both halves face one channel, and
the sources run on Metal1 to the ``vdd`` tap and to the ``rail_1`` and
``rail_n`` rails under the NMOS row.

The matching that the circuit relies on is kept as follows:

- The a and b halves of every stage are mirror images about the stage's
  centre, and the four stages are drawn alike in one row.
- The four restorers are drawn alike, with the restorer master between the
  second and the third, and each pair of restorers lies over the stage that
  it senses.
- The tuning master lies under the two sinks, beside the restorer bias
  device, all with 2.5 um fingers.
- The injection switch and its dummy are one cell, the dummy mirrored, side
  by side at the start of stage 1.

You build the layout with ``make layout``, which writes
``build/layout/ring_core.gds`` and prints the cell size and Magic's own DRC
count, and the picture below with ``make layout-picture``. You sign the
core with ``signoff run signoff/ring_core.toml``, which needs the GDS built
first.

.. image:: ring_core_layout.png
   :alt: Layout of the ring core

The ports are labelled on Metal3 in the top cell.


Ring core and tuning DAC
------------------------

The shared-rail ring and the cascoded DAC of the two sections above are now
the design's ``ring_core`` and ``tune_dac``. Stages 2 to 4 run on one
starved bottom rail (``rail_n``) with a sink of 1.125 times the tuning
master, stage 1 on a rail of its own (``rail_1``) with a sink of 0.375, and
every PMOS device sits on ``vdd``. Four alike restorers turn ``p2``,
``n2``, ``p4`` and ``n4`` into full-swing taps, and their PMOS master sets
``vbp``, which nothing else in the core uses.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``ref_b``, ``ref_buf``
     - in
     - buffered reference, ``ref_buf`` resets the flip-flop copy while low
   * - ``replica``
     - in
     - the pulse generator's restored replica output
   * - ``count_flag``, ``flag_b``
     - in
     - the divider's sticky flag and its complement
   * - ``tap_sel0``, ``tap_sel1``
     - in
     - 00 early tap, 01 centre tap, 10 late tap
   * - ``clear``
     - out
     - clears the divider's flag after each decision
   * - ``early``
     - out
     - the latched decision, high when the flag was set before the tap
   * - ``vdd``, ``vss``
     - supply
     -

The replica passes through a copy of the divider's input buffer, loaded like
the divider's clock line, and clocks a copy of the flag flip-flop, whose
output is the early tap. Two long-channel stages give the late tap about
230 ps later at typical 1.2 V. The centre tap comes from ``ref_buf`` through
four delay gates. NAND gates select the tap, and the flag and its complement
pass through the same NAND gates and one long-channel stage before the
StrongARM latch, which puts the early tap just after the zero-error instant
at typical 1.2 V.

The timing testbench (``timing``) runs the ring, the pulse generator, the
divider and the comparator with a fixed tuning current for each corner. The
zero-error instant is the forced ring's second following edge carried back
by two natural periods. Each threshold is the tap's clock edge less the flag
path's delay, against that instant. The bench fails when the pulse does not
force the edge. The way the reference edge is placed is described in the
section on ``early_late`` at the end. A maximum step of 25 ps instead of
50 ps moved the thresholds at typical 1.2 V by 3 ps. The figures below came
from an earlier version of the bench, which placed its one reference edge
with an RC tuned for each corner and supply on the first versions of the
shared-rail ring core and pulse generator:

     - use
   * - ``itune``
     - tuning current in, the master's gate and drain
   * - ``inj``
     - gate of the injection switch on ``p1``
   * - ``vbp``
     - restorer bias, the restorer master's gate and drain
   * - ``p1`` to ``p4``, ``n1`` to ``n4``
     - stage outputs
   * - ``tap2``, ``tap2_b``, ``tap4``, ``tap4_b``
     - restored taps
   * - ``vdd``, ``vss``
     - supply and ground, the only substrate tap

The area, the wiring capacitance and the start-up at slow come from
``signoff run signoff/ring_core.toml``. The other rows come from the
``startup`` and ``freerun`` benches of that configuration with ``signoff
sim``, on the core extracted with capacitance only unless marked schematic.
Start-up is taken from the operating point and from a 20 ns hold on
``inj``, with 8.42 uA into ``itune``.


     - use
   * - ``itune``
     - tuning current in, into the NMOS master diode
   * - ``inj``
     - gate of the switch from ``p1`` to ``vss``
   * - ``vbp``
     - gate of the restorers' PMOS master, at half the tuning current
   * - ``p1`` to ``n4``
     - ring nodes, which swing between the rail and ``vdd`` only
   * - ``tap4``, ``tap4_b``
     - restored ``p4`` and ``n4``, for the divider and its dummy input
   * - ``tap2``, ``tap2_b``
     - restored ``p2`` and ``n2``, for the output buffer

You can run the ring testbench with ``benches/ring/run.sh CORNER VDD
IBIAS OUT``. It forces the bias current into ``itune``, puts the divider's
and output buffer's input stages on the taps, runs the ring free, then
injects a 0.7 ns pulse once every eight periods with the reference 1.5%
above and below an eighth of the free-running frequency, and ends each
injected run with 20 ns of hold. A run counts as locked when the delay from
the last ten pulses to the next ``tap4`` rise spreads by less than 100 ps.
Add ``free`` to skip the injection. All figures below are schematic,
nominal, with a 20 ps maximum step.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (8.42 uA), 0.9 / 1.32 V
     - code 255 (17.37 uA), 0.9 / 1.32 V
     - ratio f(0.9 V) / f(1.32 V), code 0 / 255
   * - typical
     - 141.6 / 147.0 MHz
     - 266.3 / 269.3 MHz
     - 0.963 / 0.989
   * - slow
     - 120.8 / 128.5 MHz
     - 233.3 / 239.3 MHz
     - 0.940 / 0.975
   * - fast
     - 171.9 / 174.0 MHz
     - 310.7 / 311.4 MHz
     - 0.988 / 0.998

At typical 1.2 V the ring runs at 145.9 and 267.7 MHz. It locked the
reference 1.5% above and 1.5% below at slow 0.9 V and typical 1.2 V at both
currents, with the counted edge moving by at most 0.08 ps a reference cycle
over the last ten cycles.

At fast 1.32 V the ring locked the slower reference at both currents but
not the faster one. The counted edge slid through a whole ring period about
every eight reference cycles, at code 255 with pulses of 0.5, 0.7 and
1.0 ns alike and over 40 reference cycles. At code 255 a reference 1.0%
faster locked with the edge 100 ps after the pulse and held within 2 ps, so
the lock range above lies between 1.0% and 1.5% there. At code 0 a
reference 1.0% faster moved the edge by about 1 ps a cycle (188 to 224 ps
over 36 cycles), against some 400 ps a cycle for a slipping ring. A likely cause is
the ring's swing, which runs only from about 0.7 V to the supply at that
point, so the main PMOS device of stage 1 is still on when the switch pulls
``p1`` low and restores ``p1`` after the pulse unless ``n1`` has flipped. This is the
first attempt on that point. Stronger pull-down through the switch, which
the records fix at 2/0.13 um, or a stage 1 whose PMOS devices are starved
too are the candidates.

The shared rails at slow 0.9 V, in volts:

.. list-table::
   :header-rows: 1

   * - current, reference
     - ``rail_n`` running / in a pulse / in hold
     - ``rail_1`` running / in a pulse / in hold
   * - 17.37 uA, faster
     - 0.139 / 0.101 / 0.000
     - 0.156 / -0.033 / 0.006
   * - 17.37 uA, slower
     - 0.142 / 0.061 / 0.000
     - 0.150 / 0.023 / 0.184
   * - 8.42 uA, faster
     - 0.194 / 0.161 / 0.000
     - 0.210 / -0.036 / 0.000
   * - 8.42 uA, slower
     - 0.200 / 0.058 / 0.000
     - 0.188 / 0.187 / 0.198

The sink's drain (``rail_n``) sits at 0.140 V in free run at slow 0.9 V,
code 255, so the sink is in triode there. ``rail_n`` falls to ``vss``
during every hold, because the stopped stages draw no current and the sink
pulls the rail down, but no switch current reaches it, since stage 1 runs on
``rail_1``.

The start-up testbench now times full swing at the restored taps. At slow
0.9 V it gave 8.6 ns from the operating point and 4.4 ns from ``hold``. With
the latches at a quarter of the main inverter, which is the planted fault,
the common-mode state held in both starts and the figure was 220 ns.

The DAC has a base of 240 units of 35 nA, every source cascoded, and a
cascode line from a PMOS diode of the cascode length run at about sixteen
times a cascode's current density, fed with 2 uA from a third branch of
the input mirror. At slow 0.9 V ``dac_settle``, with ``itune`` loaded by
the whole held core, gave 11.7 ns (64 to 192) and 6.2 ns (127 to 128), and
``dac`` gave a smallest step of 0.476 LSB over 5 samples. With the MSB at
half weight, the planted fault, it gave -83.9 LSB. ``coderange``
gave, one nominal run each:

.. list-table::
   :header-rows: 1

   * - point
     - drop threshold
     - late threshold
     - centre tap
     - zero-error instant before the pulse
     - CPU
   * - typical, 1.2 V
     - 42.4 ps
     - 272.0 ps
     - -1156.6 ps
     - 388.5 ps
     - 29.2 s
   * - typical, 0.9 V
     - -363.6 ps
     - 30.4 ps
     - -1100.1 ps
     - 344.5 ps
     - 27.1 s
   * - typical, 1.32 V
     - 76.3 ps
     - 277.3 ps
     - -1207.5 ps
     - 366.1 ps
     - 31.6 s
   * - slow, 0.9 V
     - -1179.7 ps
     - -611.3 ps
     - -2295.9 ps
     - -185.5 ps
     - 26.2 s
   * - slow, 1.32 V
     - 40.7 ps
     - 283.9 ps
     - -1576.2 ps
     - 373.8 ps
     - 35.5 s
   * - fast, 0.9 V
     - -122.0 ps
     - 175.7 ps
     - -525.1 ps
     - 387.8 ps
     - 26.0 s
   * - fast, 1.32 V
     - 24.6 ps
     - 201.3 ps
     - -889.2 ps
     - 285.4 ps
     - 33.9 s

``drop_threshold`` is met at typical 1.2 V and at slow and fast 1.32 V, and
missed at every 0.9 V point and at typical 1.32 V. The replica rises about
250 ps after the zero-error instant at typical 1.2 V but about 570 ps before
it at slow 0.9 V, because the zero-error instant is set by how fast the
switch pulls ``p1`` low, and the switch slows far more at 0.9 V than the
replica does. The flag's long-channel stage also slows at 0.9 V, which
moves every low-supply threshold earlier. No delay made of gates follows
both, so the clock path must contain the injection itself: a copy of the
switch on a replica node in the pulse generator's replica path, after which
the flag's fixed stage can go. The comparator's ports carry no bias, so the
identical copy of the tap restorer that the shared-rail review (S3) asks for
cannot be built inside it either. This is the first attempt on the row.

With the present pulse generator, a ring released from ``hold`` restarts at
the end of the pulse, and its eighth edge at 200 MHz came about 1.2 ns
before tracking's zero-error instant at typical 1.2 V, where the centre tap
sits. If the ring restarts at the fall of ``hold`` instead, the eighth edge
comes about 3 ns before the next reference edge, ahead of any clock that
the comparator can derive from that edge. The centre tap is not checked at
the other points.

The bench point costs 26 to 36 s of CPU against 10 s. Gear with a relative
tolerance of 1e-3 and a 100 ps maximum step took 15 s but moved the drop
threshold by 16 ps. The comparator has 141 devices (139 before), because
the flag path's copy of the select gates and the centre tap's delay gates
outweigh the flip-flop that the copy saves.

   * - figure
     - value
   * - area
     - 1509.5 um2 (40.94 by 36.87 um)
   * - wiring capacitance (``ring_core.wiring_fF``)
     - 120.8 fF, of which 5.1 to 8.9 fF on each ring node
   * - start-up at slow, 0.9 V
     - 78.5 ns from the operating point, 8.8 ns from the hold (schematic
       9.0 and 4.8 ns)
   * - start-up at typical, 1.2 V, and fast, 1.32 V
     - 17.2 and 19.5 ns from the operating point, 6.3 and 5.4 ns from the
       hold
   * - free-running at slow, 0.9 V, code 0 and 255 currents
     - 79.9 and 152.7 MHz (schematic 142.2 and 277.0 MHz)
   * - free-running at typical, 1.2 V
     - 96.8 and 180.0 MHz (schematic 171.5 and 313.9 MHz)
   * - free-running at fast, 1.32 V
     - 116.3 and 210.8 MHz (schematic 204.2 and 364.5 MHz)

The start-up row (200 ns at most) is met. The planted fault that draws the
injection switch on ``p2`` is refused by LVS, as the configuration's fault
entry requires.

**Wiring capacitance of the ring nodes (open).** The schematic's estimated
wire load was 1.5 fF a node, but the drawn ring nodes carry 5.1 to 8.9 fF,
most of it on nodes 2 and 4, which also reach the restorers. Much of it is
coupling between neighbouring ring nodes, and the two nodes of a stage
differ by up to 0.5 fF. The extracted ring runs at 55 to 58% of the
schematic's frequency at all three corners, so the code-255 current reaches
200 MHz only at the fast corner. The first layout, with a channel on each
side of every row, gave 12 to 36 fF a node. Sharing the gate channel of
each inverter pair and placing the restorers over the stages that they
sense gave 10 to 18 fF, and 53.5 and 101.8 MHz at slow 0.9 V. Running the
drains into that channel as well, with the sources on Metal1 rails, gave 7
to 14 fF and 63.0 and 119.0 MHz. Shorter gate wires, tighter packing and
wider spacing (tracks at 0.75 um, ring slots at 1.3 um) gave the figures
above. The next step is a stage cell with shared diffusion and Metal1
wiring, or devices and tuning currents sized for about 6 fF of wiring a
node, with the code range measured again on the extracted core.

**Start-up from the operating point.** On the extracted core the operating
point lands in the state where every device is off (all ring nodes at
0.462 V, both rails at 5 mV, 13.3 uA from ``vdd``), while the schematic
finds another common-mode state (``p1`` and ``n1`` at 0.852 V, ``p2`` and
``n2`` at 0.322 V). Leaving the all-off state through the larger node
capacitance takes 78.5 ns without noise. The row holds with 121 ns to
spare, and the start from the hold, which is the start in use, takes
8.8 ns.

**Ideal wire loads in the schematic.** LVS refuses the schematic's
capacitors, so the estimated wire loads were removed from
``cells/ring_core.spice``. Until the whole circuit simulates the extracted
core, its ring runs without them.

**Gate pads of the kit's generator.** With its default gate contact, the
generator leaves the gate pad's Metal1 0.135 um from the contact strips of a
0.3 um device (M1.b), its drain and source strips on narrow devices are
under the Metal1 minimum area (M1.d), and its Via1 pads there lie 0.1 um
from the gate's Via1 pad. The script moves the gate contact 0.06 to 0.1 um
further out and draws the drain and source vias itself at the end of a
Metal1 run.


     - code 0
     - code 255
     - largest step
   * - slow, 0.9 V
     - 120.38 MHz
     - 232.48 MHz
     - 0.377%
   * - typical, 1.2 V
     - 146.59 MHz
     - 269.00 MHz
     - 0.350%
   * - fast, 1.32 V
     - 174.91 MHz
     - 312.92 MHz
     - 0.336%

Failures met on the way:

- The first ``dac`` run at slow 0.9 V read -3.17 LSB as the smallest step
  of one sample. Code 103 of that sample stopped 4 LSB off its true current
  at ``reltol=1e-5``, although no node differed from the true point by
  1 uV. The testbench now sets ``vntol=1e-8``, which gave 0.644 LSB for the
  same sample.
- Editing the testbench's run script while a run read it stopped that run's
  script. Queue the runs from a copy.

Found outside these blocks:

- ``pulse_gen`` is still sized for the first ring. Its 20 um PMOS copies on
  ``vbp`` now mirror a 1/1 um master at half the tuning current, and its
  10/1 um NMOS copies on ``itune`` a 5/2.5 um master, so its replica runs
  at many times the ring's current until it is rebuilt.
- The top now takes the divider's and output buffer's inputs from the
  restored taps, and the lock testbenches count ``tap4``.
- The jitter testbench's opened ring holds every node at half the supply,
  which is no longer a shared-rail stage's switching point, so its estimate
  needs a new operating point.

pulse_gen
---------

The pulse generator for the shared-rail ring takes its bias from a copy of
``vbp``: four PMOS devices of the restorer master's size in series feed an
NMOS diode of one tuning-master finger, so its sinks run at an eighth of
``itune`` a finger and no device in the cell sits on ``itune``. One replica
stage, sized as a ring stage, runs on a rail with a sink of 0.375 of the
tuning master (as stage 1) and a held-on latch pull-down as its standing
load. A restorer with PMOS inputs and weak cross-coupled NMOS keepers brings
it to full swing without standing current, and two inverters drive
``replica``. The width stage is a ring-sized stage on a rail of its own with
twice the replica's sink, followed by a second restorer. A NAND gate joins
``replica``, the inverted width line and ``inj_en``, and the switch is on
for the pulse, for ``hold`` or for the kept hold.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``ref_buf``, ``ref_b``
     - in
     - reference from the reference buffer and its complement
   * - ``inj_en``, ``hold``
     - in
     - injection enable and ring stop, from the tracker
   * - ``vbp``
     - in
     - gate of the ring's restorer master, copied as a static bias
   * - ``inj``
     - out
     - gate of the ring's injection switch
   * - ``replica``
     - out
     - restored replica edge, for the comparator's clock path
   * - ``vdd``, ``vss``
     - supply
     -

The kept hold is a latch of four NAND gates that is open while the
reference is low. It holds ``hold`` from the reference's rise and keeps the
switch on until the width line ends that cycle's pulse, also with ``inj_en``
low. Because the tracker releases ``hold`` just after a rising reference
edge, a ring released in the search restarts where a tracked ring restarts.
In a test deck at typical 1.2 V and 12 uA, with ``hold`` falling 0.2 ns after
the reference edge, the switch opened 27 ps earlier with ``inj_en`` low than
with it high, and the fourth ring edge after release came 25 ps earlier. A
``hold`` that falls while the reference is low still releases the ring at
once.

The ``pulse`` testbench runs the ring, the reference buffer and the pulse
generator with ``itune`` forced. It first times the replica and the free
ring at 0.9 V and 1.32 V at 12 uA, then sets ``itune`` to bring the ring near
200 MHz, runs it free with the reference running and injection off, and
locks it to an eighth of its own frequency. The step figures are the largest
change between averages over one ring period across one reference period.
The supply ratios are the replica's delay and the ring's period at 1.32 V
over those at 0.9 V. Schematic, nominal, one ``signoff sim`` run each:

.. list-table::
   :header-rows: 1

   * - figure
     - typical, 1.2 V
     - slow, 0.9 V
     - fast, 1.32 V
   * - ``itune``, ring frequency
     - 12.21 uA, 199.45 MHz
     - 14.42 uA, 197.26 MHz
     - 10.37 uA, 205.79 MHz
   * - pulse delay after the reference edge
     - 2.92 ns
     - 4.10 ns
     - 2.39 ns
   * - pulse width
     - 1.26 ns
     - 2.00 ns
     - 1.02 ns
   * - supply ratio, replica / ring
     - 0.866 / 0.969
     - 0.854 / 0.954
     - 0.894 / 0.991
   * - step on ``itune`` / ``vbp``, injection off
     - 0.0009 / 0.044 mV
     - 0.025 / 0.037 mV
     - 0.0012 / 0.056 mV
   * - step on ``itune`` / ``vbp``, locked
     - 2.43 / 1.98 mV
     - 2.07 / 1.65 mV
     - 2.05 / 2.44 mV
   * - replica rail / ring's stage-1 rail / shared rail
     - 0.554 / 0.504 / 0.509 V
     - 0.216 / 0.164 / 0.154 V
     - 0.752 / 0.718 / 0.718 V
   * - pulse generator power
     - 23.4 uW
     - 14.7 uW
     - 26.3 uW

``lockrange`` with this pulse generator, the rebuilt ring and the cascoded
DAC gave the figures below (schematic, nominal, one ``signoff sim`` run
each). A figure of 4.000% below is the end of the ramp, so the range is at
least that.

CPU of the DAC and code-range benches
-------------------------------------

``dac`` solves ten operating points a sample: code 0, each bit alone and
code 255. Every other code is the sum of the base and its bits, which holds
because every source is cascoded, so a bit's current barely moves with the
``itune`` voltage. The error of the sum grows with that voltage's swing and
is largest at code 255, so the testbench compares the sum there with the
code's own operating point. If they differ by more than 0.02 LSB, the bits
do not add (a source out of saturation, or an operating point stopped off
its solution), and the testbench sweeps all 256 codes as before. The full
sweep is the only honest way in that case, and it gave the old figures to
every printed digit when it was forced on slow sample 2. The supply margin
is still swept at code 255 in 10 mV steps.

You can compare the two testbenches on the same fixed seeds, 5 samples at each
corner on the schematic. The summed table moved no figure by more than
0.003 LSB, well inside the 0.02 LSB allowed:

.. list-table::
   :header-rows: 1

   * - corner
     - code, free-running frequency
     - ``below_pct``
     - ``above_pct``
   * - typical, 1.2 V
     - 109, 200.867 MHz
     - 4.000
     - 2.128
   * - slow, 0.9 V
     - 179, 200.214 MHz
     - 4.000
     - 1.961
   * - fast, 1.32 V
     - 40, 198.056 MHz
     - 4.000
     - 1.629

With injection off the pulse generator moves neither bias line by more than
0.06 mV. The locked steps of about 2 mV come from the ring's own injection:
with the pulse generator on an ideal ``vbp`` source at typical 1.2 V the
locked steps were 2.14 mV on ``itune`` and 2.97 mV on ``vbp``. The switch
pulls stage 1's rail to ``vss`` through stage 1's NMOS devices, and the
rail's sink couples that into ``itune``. The 1 mV aim therefore needs a fix
in the ring, not in this cell.

The replica rail sits 35 to 50 mV above the running ring's rails. The
replica speeds up with the supply by 11 to 15% where the ring speeds up by 1
to 5%, because its restorer and gates switch at full swing.

The pulse is 1.26 ns wide at typical 1.2 V, about two ring stage delays.
The lock range below grows with the width (1.25% from a 0.50 ns pulse on
the first ring at typical), while a longer pulse adds to the period
deviation only where it holds off a fast ring's edge, which tracking avoids
by settling the ring slightly slow. A shorter pulse would also need more
width-rail current. At the slow corner the width stage's rail recovers more
slowly, and the pulse grows to 2.0 ns.

The power is set by the two rails' standing currents, 1.125 of ``itune``
together, and by the bias copy at an eighth of ``itune``, about 16 uA at
200 MHz and typical 1.2 V. The logic and the restorers add about 4 uW. The
cell is over its 15 uW budget. The standing load cannot be dropped, because
a rail with no standing current falls to ``vss`` between reference edges.

Failures met while the cell was built:

- A replica restorer of the ring's kind, a PMOS pair with a tail at an
  eighth of ``itune``, slewed for about 4 ns, and the pulse was 4.9 ns wide.
  The ring then locked at seven periods a reference period. The restorer
  now has PMOS inputs and weak keepers, which switch at once and draw no
  standing current.
- Two held-on main pull-downs (0.6/0.13 um) as the standing load held the
  replica rail 0.1 V above the ring's rail and took most of the sink's
  current, so the replica stage took about 9 ns. One latch pull-down
  (0.3/0.13 um) puts the rail within 50 mV of the ring's.
- A width stage at half the ring's size was not faster than a full one at
  the same rail current (2.2 against 2.5 ns). The width is set by how fast
  the rail's standing load gives way, so the width rail's sink was doubled
  instead.
- A single 0.25/1 um copy of ``vbp`` ran 16 mV (typical) and 31 mV (fast)
  high on the bias diode, from its narrow width. Four 1/1 um devices in
  series stay within 12 mV at all three corners.

The top ``birch_lock`` now connects the new ports, and the ``replica`` net
is left for the comparator, whose line in the top still has the previous
ports.

     - sum at code 255
     - ``step_min_lsb``, 256 codes
     - largest change of ``step_min_lsb``
     - largest change of ``inl_max_lsb``
     - CPU a sample, 256 codes
     - CPU a sample, summed
   * - slow, 0.9 V
     - +0.0063 to +0.0070 LSB
     - 0.476 to 0.750 LSB
     - 0.0010 LSB
     - 0.0028 LSB
     - 60 s
     - 4.7 s
   * - typical, 1.2 V
     - +0.0013 to +0.0017 LSB
     - 0.525 to 0.768 LSB
     - 0.0003 LSB
     - 0.0008 LSB
     - 92 s
     - 5.7 s
   * - fast, 1.32 V
     - +0.0025 to +0.0029 LSB
     - 0.559 to 0.776 LSB
     - 0.0004 LSB
     - 0.0010 LSB
     - 51 s
     - 4.4 s

``itune_code0_ua``, ``vtune_code255_v``, ``idd_dac_ua`` and ``headroom_mv``
come from the same operating points as before and did not change.
``itune_code255_ua`` is now the summed value, 0.007 LSB at most above the
solved one. Every CPU figure here was taken on a fully loaded machine, on
which one ``coderange`` point at slow 0.9 V took 39 to 62 s in three runs,
so compare only figures taken side by side. With the planted fault
(MSB at half weight), the smallest step read -84.27 to -83.39 LSB on all
15 samples, so ``dac_monotonic`` still fails it.

``coderange`` spends its CPU in ten operating points of the DAC with the
ring unpowered and in three free-running transients at a 25 ps maximum
step (code 128 for 45 ns, then codes 255 and 0), each after an operating
point of the held ring. Two changes cut it:

- The run of code 0 is sized from the exponent measured between codes 128
  and 255, raised by 0.1, in place of an assumed 1.4, and lasts 8.5 of its
  periods in place of 10. At typical 1.2 V it fell from 88 to 62 ns.
- Newton gives up after 10 iterations of a DC point (``itl2=10``) and goes
  on to gmin stepping. Every code change failed Newton anyway. The DAC sweep
  at typical 1.2 V took 2745 iterations in place of 5278, and each held
  operating point 325 in place of 538, with the same currents to 0.0001 LSB
  and the same periods to 0.1 ps.

The two runs below were started side by side on the same fixed seeds, 2
samples at each point on the schematic. No figure moved by more than
0.004 %:

early_late
----------

The comparator is still clocked from the pulse generator's replica, through
a copy of the divider's input buffer and a copy of the flag flip-flop, with
the ports listed under "Divider and comparator". Its flag path keeps one
long-channel stage, which puts the early tap just after the zero-error
instant at typical 1.2 V.

Placing the reference edge
~~~~~~~~~~~~~~~~~~~~~~~~~~

The timing testbench finds the zero-error instant on the blocks as they are,
with no tuning for a corner or supply. It gives the circuit two reference
edges:

- The first comes at 0.5 ns while the ring is held, as in the search, so the
  ring restarts at the end of its pulse. An idle copy of the pulse generator
  on a reference buffer of its own gives the delay from the reference source
  to the injection pulse on the same edge.
- The ring's period is taken from the divider's counts 2 and 3. The fifth
  p1 fall after the release is found as a fall, a rise and a fall after the
  count of four, and the second reference edge is placed so that its pulse
  comes 0.3 ns (``advance``) ahead of the eighth p1 fall of the free ring.

The script fails when there are not exactly two reference edges, when the
flag does not follow the eighth counted edge, or when the pulse moves the
next edge early by less than 10 ps or more than 500 ps. It prints that
amount as ``forced_by_ps``. The search's centre-tap threshold is printed as
``search_centre_threshold_ps``. It is taken against the eighth edge of the
free ring released at the end of the first pulse, with the centre tap of a
reference edge eight natural periods after the first one.

Figures
~~~~~~~

Schematic, nominal, ``benches/timing/run.sh`` at each point:

.. list-table::
   :header-rows: 1

   * - point
     - ``below_pct``
     - ``above_pct``
     - ``step_max_pct``
     - CPU a point, before
     - CPU a point, after
   * - typical, 1.2 V
     - 27.451 and 24.936, then 27.451 and 24.935
     - 33.820 and 37.074, unchanged
     - 0.3651 and 0.3693, unchanged
     - 52.5 s
     - 38.7 s
   * - slow, 0.9 V
     - 40.303 and 37.934, then 40.302 and 37.934
     - 15.493 and 18.661, unchanged
     - 0.4024 and 0.4012, unchanged
     - 39.4 s
     - 33.8 s

At fast 1.32 V the same change moved ``step_max_pct`` by 0.03 % at most and
no other figure by more than 0.015 %.

The point still takes about twice its 20 s. The transients take most of
it, at about 3.2 Newton iterations for every 25 ps step, and they cannot be
cut much further without moving the figures:

- A 50 ps maximum step moved the period at code 128 by 0.054 %.
- Code 128 already ends after seven whole periods at slow 0.9 V.
- Code 255 keeps its 10 periods, because at fast 1.32 V its period still
  moved by 0.03 % between the seventh and eighth whole period.
- The DAC and its code drivers are 109 of the transients' 204 MOS devices.
  They sit still during the runs but stay in the netlist, so that every
  device keeps the mismatch draw of the DAC sweep.
- KLU and device bypass saved nothing.

     - drop threshold
     - late threshold
     - centre tap, tracking / search
     - forced by
     - CPU
   * - typical, 1.2 V
     - 22.6 ps
     - 252.2 ps
     - -1480.8 / -573.1 ps
     - 155.8 ps
     - 46.4 s
   * - typical, 0.9 V
     - -436.4 ps
     - -41.7 ps
     - -1513.6 / -968.0 ps
     - 420.1 ps
     - 39.3 s
   * - typical, 1.32 V
     - no figure
     -
     -
     - -1.0 ps
     - 44.7 s
   * - slow, 0.9 V
     - -1422.0 ps
     - -852.0 ps
     - -2864.0 / -2541.8 ps
     - 46.1 ps
     - 46.6 s
   * - slow, 1.32 V
     - 28.2 ps
     - 271.5 ps
     - -1879.7 / -1143.5 ps
     - 272.0 ps
     - 49.7 s
   * - fast, 0.9 V
     - -167.9 ps
     - 130.1 ps
     - -919.4 / 56.7 ps
     - 256.0 ps
     - 36.7 s
   * - fast, 1.32 V
     - no figure
     -
     -
     - -91.9 ps
     - 47.9 s

``drop_threshold_typical`` is met. ``drop_threshold`` is met at slow
1.32 V only, missed at the three 0.9 V points, and has no figure at typical
and fast 1.32 V, where the bench fails. The search's centre tap sits 0.6 to
1.1 ns from the tracking threshold at every point but fast 0.9 V, several
code steps of about 150 ps, so the search and tracking do not agree within
one step. A point costs 37 to 50 s of CPU against the 10 s aimed for,
because the divider needs eight periods from the release.

Design failures
~~~~~~~~~~~~~~~

Reference placed by an RC
   The RC after the count of six, tuned on the first shared-rail blocks, put
   the pulse 165 ps late at typical 1.2 V on the integrated blocks, so it
   held the edge instead of forcing it. The bench now times the edge from
   the ring's measured period and p1 falls and the measured pulse delay.

Timers at their operating point
   The bench's integrators sit on 1 pF with only ``rshunt`` to ground, so
   the operating point put them at up to 2 kV at 0.9 V, and the reference
   never fell. Their currents are now zero while ``hold`` is high.

Replica that never fired
   A phase-setting reference edge 3 ns long ended before the replica stage
   switched at slow 0.9 V (3.7 ns from the reference). The bench no longer
   uses a phase-setting edge.

Forced amount moves the threshold
   At typical 1.2 V the drop threshold fell from 52.8 to 13.1 ps as the
   forced amount rose from 74 to 257 ps, and from 48.6 to 22.6 ps between
   32 and 156 ps, because the counted edge then sits closer to the pulse.
   An advance of 0.15 ns gave a pulse that held rather than forced the edge
   at slow 0.9 V, where the pulse (about 2 ns) outlasts p1's low phase
   (1.9 ns), so 0.3 ns is used. The figures therefore carry about 0.2 ps of
   error a picosecond of ``forced_by_ps``.

No forced edge at 1.32 V
   At typical 1.32 V, p1 is high for about 3.8 ns and low for about 1 ns.
   A pulse 0.45 ns ahead of the p1 fall pulled p1 down early,
   but p1 still rose at its own time and the following tap4 rises did not
   move (fast 1.32 V fails the same way), because the rising and falling waves of the pseudo-differential
   ring travel apart and the counted rise follows the p1 rise. The bench's
   zero-error instant, taken from the second edge after the pulse, is
   therefore not defined there. Placing the measured pulse two periods
   after a phase-setting pulse gave figures at 1.32 V (typical 65.0 ps,
   slow 24.5 ps, fast -26.0 ps, with forced amounts of 116, 103 and 188 ps)
   but failed at slow 0.9 V, where the phase-setting pulse came after the
   p1 fall. The zero-error instant at these points
   needs the steady state of a ring locked at exactly eight periods, or a
   measure taken from the p1 rise, and that costs more than one short run.

Clock path with a switch copy
   A trial comparator took its clock from ``inj`` and ``vbp`` through a copy
   of stage 1 on a rail like ``rail_1`` (main inverters tied to the state
   that p4 and n4 hold before a forced edge), a copy of the 2/0.13 um
   switch and an identical tap restorer. With the present flag path it
   gave 499.5 ps (typical 1.2 V), 354.2 ps (typical 0.9 V), 467.0 ps (fast
   0.9 V), 450.6 ps (slow 1.32 V) and -380.4 ps (slow 0.9 V) on an earlier
   version of this bench. Against the present cell, that moved the 0.9 V
   points up by 640 to 1040 ps and typical 1.2 V by 480 ps. The clock then comes about one stage delay
   after the counted edge's instant, and the flag path must grow by about
   450 ps with a delay that does not slow at 0.9 V. Long-channel stages slow
   by 1.6 to 1.9 times from 1.2 to 0.9 V, which loses the gain. A copy of a
   ring stage on its own starved rail, driven by the full-swing flag, never
   switched within the flag's 1 ns, because its latch held it. Slow 0.9 V
   stays 730 to 880 ps below the other points even with the copy,
   because the ring's own phase from a p1 fall to the next tap4 rise spans
   +162 ps (slow 0.9 V) to -612 ps (typical 1.2 V), taken modulo the period,
   while the copy's tap comes 348 to 848 ps after ``inj``. The ring's
   tap restorer, which sets that spread, belongs to ``ring_core``. The trial
   is not in the design, and the comparator's ports are unchanged.
