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
circuit's 613 devices. They are replaced by ``count_flop``, a rising-edge
single-phase flip-flop of 17 devices with the same ports and an active-low
reset, which cuts the precharge and pulls the evaluated node low, so that
``q`` is low while ``hold`` is on. Its three stages keep their state on gate
charge for at most half a ring period while the ring runs, and under reset
while it is stopped. The divider now has 128 devices.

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
