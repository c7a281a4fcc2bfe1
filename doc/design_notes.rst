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
design (section "Second ring in the whole circuit").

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

The shared-rail ring of the section above was rebuilt with its blocks and
brought together on a development line, which the history of the design
holds as commit f430a83 (merged without its changes). The design keeps the
first ring, because the whole circuit on the second ring locks at only one
of four ``lock`` points run. The detailed notes of each block are in that
commit's design notes. All figures are schematic at nominal, one run each.

.. list-table::
   :header-rows: 1

   * - block
     - result on the development line
   * - ``ring_core``
     - code 0 runs 120.8 to 174.0 MHz and code 255 233.3 to 311.4 MHz at
       the six corner and supply points, with supply ratios of 0.940 to
       0.998. It locks a bench pulse 1.5% either side at slow 0.9 V and
       typical 1.2 V, but at fast 1.32 V only the slower reference (lock
       range above between 1.0 and 1.5%). The frequency sigma over 10
       samples is 1.69% (slow 0.9 V, code 255) and 1.75% (fast 1.32 V,
       code 0). The sink's drain sits at 0.140 V at slow 0.9 V, code 255.
   * - ``tune_dac``
     - cascoded, 240-unit base: settling 11.7 ns (64 to 192) and 6.2 ns
       (127 to 128) at slow, smallest step 0.476 LSB over 5 samples there,
       and the planted MSB fault reads -83.9 LSB
   * - ``pulse_gen``
     - delay 2.39 to 4.10 ns, width 1.02 to 2.00 ns, ``lockrange`` at least
       4% below and 2.128%, 1.961% and 1.629% above (typical, slow, fast),
       14.7 to 26.3 uW against the 15 uW budget, and a locked step of 2.05
       to 2.43 mV on ``itune``, which comes from stage 1's sink when the
       switch pulls its rail down
   * - ``divider``, ``early_late``
     - a 17-device flip-flop takes the divider from 190 to 122 devices; the
       drop threshold is 22.6 ps at typical 1.2 V and 28.2 ps at slow
       1.32 V, but -436, -1422 and -168 ps at typical, slow and fast
       0.9 V, where the switch slows more than the replica path
   * - drawn ``ring_core``
     - DRC and LVS clean, start-up 78.5 ns at slow on the extracted core,
       and the planted switch-on-stage-2 fault caught by LVS; 1509.5 um2
       and 120.8 fF of wiring, 5.1 to 8.9 fF on each ring node against the
       1.5 fF estimate, so the extracted ring runs at 55 to 58% of the
       schematic's frequency and code 255 reaches 200 MHz only at fast
   * - bench CPU
     - ``dac`` 4.4 to 5.7 s a sample from ten operating points (51 to 92 s
       with 256), agreeing within 0.003 LSB; ``coderange`` 34 to 39 s a
       point

Whole-circuit ``lock`` runs on the development line:

=============  =====================================================  ===========
point          result                                                 power
=============  =====================================================  ===========
fast 1.32 V    lock after 54.26 cycles at code 42, ratio 7.999998,    232.4 uW
               code span 0, period deviation 139.1 ps, duty 56.6 to
               57.5%, ring 0.41% slow at the settled code
typical 1.2 V  search ended at code 113, tracking moved the code       168.8 uW
               down one LSB a window to 105 by cycle 80, no lock
typical 0.9 V  search ended at 127, down to 121 by cycle 80, no lock   102.5 uW
slow 0.9 V     search ended at 205, down to 197 by cycle 80, no lock   105.1 uW
=============  =====================================================  ===========

A probe at typical 1.2 V with the code held and the taps alternating as in
tracking put code 104 between the taps (the early tap read late by 50 ps,
the late tap early) and code 112 early on both, so tracking's band is where
it should be. The search ends fast because its centre tap samples 0.6 to
1.1 ns before the search's own zero-error instant: a ring released from
``hold`` at the end of the pulse reaches its eighth edge 0.3 to 1.0 ns
sooner than a tracked ring, and the centre tap, a chain of delay gates from
the reference, follows neither. Tracking then needs one window a code. The
fix is a centre tap that follows the search's release, together with a drop
threshold that follows the switch at 0.9 V. A first run of the whole
circuit on that line also stopped at 490 ns with "Timestep too small" on a
bench supply's branch, which feeds only leakage between edges; the lock
decks there set ``abstol=1e-10``, which cleared it.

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
  ring's phase is unchanged. They run 96 cycles past the slip and print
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
     - lock fell 6.39 cycles after the slip and rose again 71.39 cycles after
       it, at code 55 as before the slip
   * - slip, reference 5 ns earlier
     - lock fell 6.14 cycles after the slip and rose again 71.14 cycles after
       it, at code 55

The slip cases failed at first. Since a window counts towards ``lock`` only
when it is consistent, the first window after a slip, whose decisions are
mixed, dropped ``lock`` at once. The rerun of the search fired only on the
third window that moved the code the same way while ``lock`` was high, so it
never fired, and the code walked one LSB a window (55 to 51 with the
reference later, 55 to 60 with it earlier) with no lock in the 48 cycles
run. Tracking alone cannot take back a count slip, which is no frequency
error. The controller bench's slip cases passed because the behavioural
stand-in gave eight agreeing decisions from the first window on.

The tracker now counts same-direction moves from the first lock after a
search on, whether or not ``lock`` is still high, and reruns the search on
the third. The controller bench gained a slip three and four cycles into a
window in each direction, whose first window is mixed. The previous tracker
fails those two cases (the search is not rerun and the code walks 36 and 42
LSB), and the present one passes them, with lock back 64 cycles after the
drop, against 88 allowed (the 64 of the specification's lock time and three
windows that tell a slip from a drift). The slip runs were lengthened to 96
cycles after the slip and took about 95 minutes of wall time each on a
loaded machine.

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

Lock range judged on a reduced core
-----------------------------------

The former ``lockrange`` bench ran a reduced core (no divider and no
comparator, an output buffer standing in for the divider) on Gear at a
50 ps step, took the code nearest 200 MHz on that core, and ramped the
reference away on each side. At the fast corner it held code 122 and read
4% or more above f0. The whole top does not behave like that core. At
fast 1.32 V with the code held at 115, the code that the tracker settled on
in the ``lock`` run there, the whole top runs free at 194.65 MHz on the
trapezoidal rule at 25 ps (5137 ps a period over 400 ns). Run there with
the present ``lockrange`` cases, the ring held +0.75% and +1.5%, but
released in phase at 0% it drifted by 35 to 61 ps a reference period over
its last nine periods (a verdict that the time step moves, section "Time
step of the lock-range bench"), and from injection switched on at a spread
phase it wandered at -0.75% (spread 202 ps) and fell into a three-period
pattern at -1.5% (spread 945 ps). At code 121 (200.66 MHz) the ring
released in phase also drifted at 0%. At typical 1.2 V (code 58,
199.81 MHz) it drifted at 0%, locked at -0.75% and alternated by 605 ps at
-1.5%.

The bench now runs the whole top as the lock bench does, with the code
held through the tracker's drivers at the highest code whose free-running
frequency is at most 200 MHz, and f0 taken on the same top with the
injection off. Each case is judged on its last six reference periods: eight
``clk_out`` edges in every period, a counted phase that repeats every other
period within a fiftieth of a ring period, and two alternating values
within a twentieth. The ring is moved from a start in phase to each offset
in turn (0, 0.75 and 1.5% on each side), and the injection is switched on
at each offset after two periods off, with the phase moved by 0.2 to 0.8 of
a ring period. A point costs about 50 CPU-minutes.

The tracker settles the ring 1.8 to 2.7% slow (code 55 at typical 1.2 V
and 115 at fast 1.32 V, against 58 and 120 at 200 MHz), because its taps
sit late (review of the first circuit, C3). The bench holds the code that
tracking aims at rather than running the tracker, which would add about
30 CPU-minutes a point.

Time step of the lock-range bench
---------------------------------

The lock-range cases run on the trapezoidal rule at a 25 ps maximum step.
The ring released in phase and moved to +0.75% and +1.5% was run at fast
1.32 V at 25 ps and at 10 ps, each with f0 found at its own step, on the
present design (code 115) and with the pulse generator on the bias copy of
the next section (code 119):

.. list-table::
   :header-rows: 1

   * - circuit, step
     - f0
     - 0%
     - +0.75%
     - +1.5%
   * - present, 25 ps
     - 194.649 MHz
     - drifting, -865 ps, spread 185 ps
     - locked, -256 ps, alternation 0 ps
     - locked, -76 ps, alternation 129 ps
   * - present, 10 ps
     - 194.411 MHz
     - locked, -705 ps, spread 81 ps
     - locked, -244 ps, alternation 0 ps
     - locked, -82 ps, alternation 246 ps
   * - bias copy, 25 ps
     - 199.192 MHz
     - locked, -1846 ps, alternation 19 ps
     - locked, -676 ps, alternation 0 ps
     - locked, -490 ps, alternation 67 ps
   * - bias copy, 10 ps
     - 198.692 MHz
     - locked, -1829 ps, alternation 8 ps
     - locked, -689 ps, alternation 0 ps
     - locked, -501 ps, alternation 59 ps

A case costs about 13 CPU-minutes at 25 ps and 32 at 10 ps. With the bias
copy the verdicts agree and the phases differ by at most 17 ps. On the
present design the ring at 0% drifts slowly inside the dead band of the
one-sided switch, while the pulse generator kicks its bias at both
reference edges, and that drift is not converged at 25 ps: it reads 185 ps
of spread at 25 ps and 81 ps at 10 ps, either side of the 103 ps allowed.
The alternation at +1.5% also doubles at 10 ps. A whole point at 10 ps
would cost over two hours, so the bench stays at 25 ps, and its verdict at
0% on the present design is marked as step-sensitive wherever it is
quoted. The free-running runs at code 115 agreed within 0.1% at 25, 20 and
10 ps and on Gear at 20 ps.

Pulse generator kicks on the ring's bias
----------------------------------------

With the reference running and the injection gated off, the ring at fast
1.32 V and code 115 runs 4780 ps periods after each reference edge and about
5260 ps between them. The pulse generator's replica and width stages
switch on both reference edges, and their starving devices hang on the
ring's ``itune`` and ``vbp``, so each edge kicks the ring's bias (``itune``
moved between 0.2375 and 0.2532 V in a run with the injection on). The
kicks act as a second, phase-dependent injection at both reference edges.

A bias copy for the pulse generator (an NMOS on ``itune`` into a PMOS
diode, mirrored back into an NMOS diode) was tried. The free-running
periods at the same point were then 5124 ps within 2 ps, and at fast
1.32 V (code 119) the ring held 0%, +0.75% and +1.5% from both starts,
and +0.75% and +1.5% from a start in phase at typical 1.2 V and slow
0.9 V. But the copy also moved the pulse, and the tracker's taps are
delay gates that do not follow it (C3). The ``lock`` bench gave:

.. list-table::
   :header-rows: 1

   * - copy current
     - pulse delay and width, fast / typical
     - ``lock``, typical 1.2 V
     - ``lock``, fast 1.32 V
   * - none (present design)
     - 1.445 / 1.671 ns, 404 / 505 ps
     - lock after 46.26 cycles, code 55
     - no lock, code held at 115
   * - 1.0 of ``itune``
     - 1.135 / 1.341 ns, 277 / 396 ps
     - no lock in 80 cycles, code 52 and 53 in turn, ring 3.1% slow
     - no lock, code walking up one LSB a window
   * - 0.925
     - 1.317 / 1.489 ns, 314 / 433 ps
     - lock after 46.26 cycles, code 54
     - no lock, code walking up one LSB a window
   * - 0.89
     - not measured
     - lock after 46.26 cycles, code 54 (slow 0.9 V: 54.27 cycles, code 12)
     - no lock, code span 2 LSB over the last 16 cycles
   * - 0.75
     - 2.139 / 2.076 ns, 466 / 567 ps
     - lock after 70.26 cycles, code 58
     - no lock, code moving by one LSB

Slow 0.9 V locked with the full copy (46.27 cycles, code 11). With any copy
the code moves after cycle 64 at fast 1.32 V, where the present design
keeps it, so ``code_after_lock`` would be lost there. The copy stays out of
the design until the tracker's taps follow the pulse generator.

Phase patterns below f0
-----------------------

Below f0 the switch holds ``p1`` low past its natural rise, by up to the
pulse width, which is 404 ps at fast and 505 ps at typical, 1.0 to 1.3% of a
reference period. So -1.5% cannot be held by the width alone, and the
present design alternates by 605 ps at -1.5% at typical 1.2 V (code 58).
With the full bias copy the pulse was 277 ps at fast and 396 ps at typical,
and the fast corner (code 119) alternated by 223 ps at -0.75% and fell into
a three-period pattern at -1.5% (spread 1137 ps). Four further attempts
were run at fast 1.32 V and typical 1.2 V, each with the full bias copy:

.. list-table::
   :header-rows: 1

   * - attempt
     - result
   * - width stages at a quarter of the ring's current (1.15 ns at fast)
     - every offset above f0 held at fast; at typical -0.75% alternated by
       249 ps and -1.5% by 875 ps in a clean two-period pattern
   * - a PMOS of 4 um pulling ``n1`` to ``vdd`` for the pulse, with the
       wider pulse
     - every offset below f0 held with no alternation at typical and fast;
       above f0 the ring lost one cycle in every reference period at
       +0.75% and +1.5% (fast and slow) and +1.5% (typical)
   * - the same with a PMOS of 1 um
     - below f0 held at fast with no alternation; above, +0.75% held and
       +1.5% lost a cycle in every reference period
   * - an NMOS in series with each half stage's sink, the one of ``n1``
       opened for the pulse
     - the series devices changed the ring itself: code 128 ran at
       1.04 GHz at fast 1.32 V, and code 0 at 205 MHz at slow 0.9 V

With the NMOS alone, ``n1`` runs on while ``p1`` is held, so the two halves
of the ring come apart by up to the pulse width, and the latches pull them
back over the next periods. A PMOS on ``n1`` holds stage 1 in one state on
both sides and cures that. But a pulse that starts just after ``p1`` has
risen then cuts a runt from the ring's wave, which the starved stages
swallow, and a ring above f0 settled into that place and lost a whole cycle
at each reference edge. None of these is in the design, and both lock-range
rows stay open. A complementary hold whose pulse cannot reach the start of
the high phase (for example a pulse gated by ``p1`` itself), on a bias copy
with tracking taps that follow the pulse, is the next step.

Time step of the supply-ramp run
--------------------------------

The supply-ramp run behind the reset time in the README ("Pins and reset")
used Gear at ``reltol=1e-5`` and a 1 ns maximum step. The same deck with
the reference held low, at typical 1.2 V, put the DAC's output current
within 1 LSB of its operating point 4.055 us after the ramp at a 1 ns step
and 4.056 us at 0.2 ns. The step test was not repeated with the reference
running.
