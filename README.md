# Birch-Lock

Birch-Lock is a 200 MHz injection-locked clock multiplier for the readout
serialiser of an image sensor. It multiplies a 25 MHz reference by 8 on IHP
SG13G2 with `sg13_lv` MOS, from 0.9 to 1.32 V and from -20 to 85 C. A
current-starved four-stage pseudo-differential ring is injection-locked once
per reference period. An 8-bit current DAC sets the ring's starving current,
and a SystemVerilog tracker first finds the DAC code by a successive
approximation search with the injection gated off, then holds the ring's
free-running frequency on target in the background with a dead band.

```
 ref_in -> ref_buffer -+-> pulse_gen -inj-> +------- ring_core --------+
 (25 MHz)              |  ^ inj_en, hold    | four starved stages,     |-> out_buffer -> clk_out (200 MHz)
                       |  (replica stage)   | switch on stage 1        |
 iref -> tune_dac -----+----- itune ------> +------------+-------------+
 (10 uA)  ^ code[7:0]  |                                 | stage 1's input
          |            +-> ref_clk -> freq_tracker       v
          |            +-> early_late <-- count_flag -- divider --> word_clk (25 MHz)
      freq_tracker --- tap_sel --^   early --> freq_tracker
```

## Pins and reset

| pin | direction | use |
|---|---|---|
| `vdd`, `vss` | supply | 0.9 to 1.32 V |
| `ref_in` | in | 25 MHz reference |
| `iref` | in | 10 uA sunk into the IP |
| `rst_n` | in | the tracker's reset, active low |
| `freeze` | in | holds the tracker's code, for the lock-range test |
| `clk_out` | out | 200 MHz clock |
| `word_clk` | out | 25 MHz word clock |
| `lock` | out | raised by the tracker after two windows that keep the code |

The analog top `birch_lock` (`cells/birch_lock.spice`) and the tracker
`freq_tracker` (`rtl/freq_tracker.sv`) meet at `code[7:0]`, `inj_en`, `hold`
and `tap_sel[1:0]`, from the tracker, and at `ref_clk` and `early`, to it.
While `rst_n` is low the tracker sets the code to 128, keeps the injection
off and holds `hold` high, which stops the ring.

Hold `rst_n` low for at least 5 us after `vdd` and `iref` are present,
because the DAC bias settles in that time. Released sooner, the search
runs on a bias that is still rising, and released soon after power-up the
ring does not run when `hold` falls, every trial reads slow and the tracker
does not lock. After a 20 ns
ramp of `vdd` and `iref`, the DAC's output current at code 128, with the
ring and the pulse generator as its load, comes within 1 LSB of its
operating point 4.04 us after the ramp at typical 1.2 V, 4.06 us at slow
0.9 V and -20 C, and 4.00 us at fast 1.32 V and 85 C. The current is
averaged over each reference period, because the pulse generator kicks it
at every reference edge (design review, C2). These three figures are from
the schematic, in one supply-ramp run of the whole top at each corner
outside CI, with the reference running and the tracker's outputs held at
their reset levels; the deck of that run is not kept in the repository.

## Results

Every figure below is from the schematic: the design's blocks are not
drawn yet, so nothing comes from an extracted layout or from a model. Each
comes from the whole clean-clone `.ci/run` of commit f33ebdd (see "CPU
time"), the `lock` points with the tracker through d_cosim, and names its
bench and point, except the two lock-range rows, which come from the
clean-clone `.ci/run` of commit b77ef95 (the present `lockrange` bench on
the same circuit).

The `lockrange` bench runs the whole top with the code held through the
tracker's drivers at the highest code that runs free at or below 200 MHz.
It moves a ring released in phase to 0, 0.75 and 1.5% on each side of f0,
and switches the injection on at each offset from a spread phase. A case
counts as locked when every one of its last six reference periods holds
eight `clk_out` edges and the phase repeats every other period. Both
lock-range rows are missed on this design after the attempts that the
design notes record ("Pulse generator kicks on the ring's bias", "Phase
patterns below f0"), and they stay open in `signoff/pending`. The bench's
verdict at 0% at the fast corner moves with the time step (design notes,
"Time step of the lock-range bench").

| row | limit | figure | run | status |
|---|---|---|---|---|
| multiply_typical | 7.999 to 8.001 | 8.000000 | `lock`, typical, 1.2 V | met |
| multiply | 7.999 to 8.001 | 7.999997 to 8.000000 at slow 0.9 V, slow and typical 1.32 V; 8.999998 at typical 0.9 V, 8.991565 at fast 0.9 V, 7.997200 at fast 1.32 V | `lock` | missed |
| lock_time | 64 cycles | 46.26 at typical 1.2 V, 46.27 at slow 0.9 V, 54.26 at typical and slow 1.32 V; no lock in 80 at typical and fast 0.9 V and fast 1.32 V | `lock` | missed |
| code_after_lock | 1 LSB | 0 at every point | `lock` | met |
| period_deviation | 300 ps | 1028.1 ps at typical 1.2 V, 433.6 to 640.3 ps where the ring locks, up to 4746.5 ps where it does not | `lock` | missed |
| duty_low, duty_high | 45 to 55% | 47.6 to 52.7% at typical 1.2 V; 29.6 to 67.9% at typical 0.9 V; 42.4% low at fast 0.9 V; 57.8% high at fast 1.32 V | `lock` | missed |
| power | 300 uW | 198.0 uW | `lock`, typical, 1.2 V | met |
| lock_range_below | 1.5% | 0% typical and fast, 0.75% slow: the ring drifts at 0% (typical, fast in phase), wanders at -0.75% (fast) and alternates by 323 to 605 ps at -1.5% | `lockrange`, whole top | missed |
| lock_range_above | 1.5% | 0% typical and fast, 1.5% slow: a ring released in phase drifts at 0% (typical, fast), and at fast +1.5% switched on loses a ring cycle every reference period | `lockrange`, whole top | missed |
| range_below | 3% | -22.2% worst (fast 0.9 V); code 0 above 200 MHz in every sample at typical and fast 0.9 V | `coderange`, 20 samples | missed at 0.9 V |
| range_above | 3% | 57.3% worst (slow 1.32 V) | `coderange`, 20 samples | met |
| code_step | 0.6% | 0.38 to 0.92%, worst at fast 1.32 V | `coderange`, 20 samples | missed at 1.32 V and fast 0.9 V |
| dac_monotonic | 0 LSB | 0.555 LSB worst over 20 samples a corner | `dac`, 20 samples | met |
| startup | 200 ns | 8.85 ns, timed from the release of `hold`, with the DAC bias settled | `startup`, slow | met |
| controller_reset | 0 | 0 unknown outputs | `controller` | met |
| controller_bench | 0 | 0 failures, around a behavioural stand-in of the ring | `controller` | met |
| jitter (stretch) | 10 ps | 6.3 ps typical, 1.0 ps slow, 11.5 ps fast, an estimate from `.noise` | `jitter` | printed |
| model_agreement, model_lock, spur | | the model is not built | | pending |
| flow rows | | the flow is not built | | pending |

The free-running frequency at the settled code, printed by `lock` as
`free_error_pct`, is -1.77% at typical 1.2 V. The DAC settles a code step
(127 to 128, and 64 to 192) to 0.25 LSB in 6.8 and 6.7 ns at the slow corner,
within the 20 ns that `hold` gives.

Two records come from runs outside CI, each on the schematic at nominal.
`make crossings` ran the block benches at the corner crossings that CI does
not run, and `doc/crossings.rst` holds what each run printed: start-up, the
DAC and the jitter estimate hold there, while the first ring misses
`lock_range_below` at four crossings and the code range at three.
`make lock-cases` showed that a ring started from the inverted stall state
locks at the same code and clock phase, and that after a slipped cycle each
way the tracker drops `lock`, reruns the search and locks again about 71
cycles after the slip at the same code (design notes, "Lock from the other
stall phase and after a slipped cycle").

A second, shared-rail ring with its DAC, pulse generator, divider,
comparator and drawn core was brought together on a development line, which
the history holds as commit f430a83. It is not in the design yet, because
the whole circuit on it locks at only one of four `lock` points run (design
notes, "Second ring in the whole circuit").

## CPU time

The last whole `.ci/run` on a clean clone, made on commit b77ef95 (the first
ring with the whole-top lock-range bench), took 86.7 minutes on eight cores
and 450 CPU-minutes of user time (359 MB peak for one process), and ended
SIGNOFF OPEN with both planted faults caught. The budget is 180 CPU-minutes
for a whole `make test` and 15 CPU-minutes for one bench point, so it is
about 270 CPU-minutes over. Its longest points were the seven `lock` points
and the three `lockrange` points, each about 45 to 60 minutes of wall time
on one core, three to four times the 15 CPU-minutes allowed for one point
(each point runs on one thread, so its wall time stands for its CPU time,
which signoff does not record apart). One point of each bench, from single `signoff sim` runs on a shared machine:

| bench | points in a whole run | CPU a point |
|---|---|---|
| `lock` | 7 | 30.5 min (typical 1.2 V) to over 40 min |
| `coderange` | 120 | 38.5 s (typical 1.2 V) |
| `lockrange` | 3 | about 50 min (whole top, two in-phase runs and one switched-on run) |
| `dac` | 60 | 14.6 s |
| `dac_settle` | 1 | 15 s |
| `startup` | 1 | 71 s |
| `jitter` | 3 | 15 to 18 s |
| `controller` | 1 | a few seconds |

## Sign-off

The project needs `signoff`, the sign-off command installed on its machines
(`signoff help`). It runs every bench of `signoff/birch_lock.toml` at the
typical, slow and fast corners, at both supply ends where a row asks for
them and over fixed-seed mismatch samples, and holds each figure to the
specification's limits. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, each with its reason.

You need the machine's ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit
under `$PDK_ROOT` and Python 3 with its `venv` module. The make targets put
the Python packages that the tests use (pytest, NumPy) into `build/venv`
themselves. These commands cover the normal work:

| command | what it does |
|---|---|
| `make sim` | builds the tracker and runs the `lock` bench, the whole circuit with the tracker, at the typical corner and 1.2 V |
| `make test` | builds everything and runs the measurement tests, the d_cosim tests, the controller bench and the whole `signoff run` |
| `make crossings` | runs the block benches at the corner crossings that CI does not run, and writes `doc/crossings.rst` |
| `make -j3 lock-cases` | runs the `lock` bench at typical 1.2 V from the inverted stall state and with the reference moved by one ring period each way after lock, outside CI |

`.ci/run` installs what it needs and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top `birch_lock` that the benches include |
| `rtl/` | the tracker `freq_tracker` |
| `benches/` | ngspice decks, the command benches (`lock`, `coderange`, `lockrange`, `controller`) with their shared parts in `benches/lib`, and the crossings script |
| `measure/` | the period-deviation and duty measurement |
| `tests/` | measurement tests with their synthetic edge lists in `tests/cases/`, d_cosim tests, planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
