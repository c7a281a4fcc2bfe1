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

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on its machines
(`signoff help`). It runs every bench of `signoff/birch_lock.toml` at the
typical, slow and fast corners, at both supply ends where a row asks for
them and over fixed-seed mismatch samples, and holds each figure to the
specification's limits. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, each with its reason.

You need the machine's ngspice 45, Icarus Verilog 13 and the IHP SG13G2 kit
under `$PDK_ROOT`. Two commands cover the normal work:

| command | what it does |
|---|---|
| `make sim` | builds the tracker and runs the `lock` bench, the whole circuit with the tracker, at the typical corner and 1.2 V |
| `make test` | builds everything and runs the measurement tests, the d_cosim tests, the controller bench and the whole `signoff run` |

`.ci/run` installs what it needs and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top `birch_lock` that the benches include |
| `rtl/` | the tracker `freq_tracker` |
| `benches/` | ngspice decks and the command benches (`lock`, `controller`) |
| `measure/` | the period-deviation and duty measurement |
| `tests/` | measurement tests with their synthetic edge lists in `tests/cases/`, d_cosim tests, planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
