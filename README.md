# budlna

budlna is a 6.0 to 8.0 GHz differential low-noise amplifier for the UWB
ranging receiver of a wireless microcontroller, in IHP SG13G2 with 1.2 V
sg13_lv MOS, rppd resistors and cap_cmim capacitors. The input stage cancels
the noise of its matching devices: a capacitor cross-coupled common-gate pair
(M1/M2) sets the input match, and a common-source pair (M3/M4) senses the same
nodes, so the channel noise of M1/M2 appears in phase on both paths and
cancels in the weighted sum that the gain stage forms, while the signal adds.
A combining gain stage and a source-follower buffer drive 100 Ohm
differential. A square-law detector, a StrongARM comparator and a
SystemVerilog sequencer give a production test mode that needs only one CW
source and a digital readout.

The input stage and the bias are the drawn core. They are laid out by one
script from their netlists, pass the kit's DRC and LVS, and every bench of the
whole IP simulates their extracted netlists. The signal path is tuned on that
extracted core, because the extracted fingers carry about a quarter more gate
capacitance than the schematic's multi-finger devices.

```
            Lin        L1, L3                L5
 inp/inn ──┬─────┐   ┌──────────┐        ┌──────────┐       ┌─────────┐
           │     └──►│lna_input │cgp/cgn │ lna_gain │ outp2 │lna_buffer├──► outp/outn
           │         │ M1..M4   ├───────►│  M5..M8  ├──┬───►│ M9..M12 │    100 Ohm
           │         └────▲─────┘csp/csn └────▲─────┘  │    └────▲────┘
           │              │ vbcg              │ vbgain │ outn2   │ vbbuf, vbsink
           │         ┌────┴───────────────────┴────────┼─────────┴──┐
           │         │ bias: constant gm + VGS/R, start-up           │
           │         └────▲─────────────────────────────┼──── vbdet ─┘
           │              │ lna_en                      ▼
           │         ┌────┴──────┐  dec  ┌──────────┐  det/thr  ┌──────────┐
  start, rst_n, en ─►│ sequencer │◄──────┤comparator│◄──────────┤ detector │◄── vth
  clk ──────────────►│ (d_cosim) │       └──────────┘           └──────────┘
                     └───────────┘──► pass, done, count[5:0]
```

The inductors are lumped models with Q = 10 at 7 GHz (circuits/inductor.sp)
and sit outside the drawn core. The bench balun (benches/bench_balun.sp) is a
pair of coupled inductors with series loss, 0.18 dB as printed by the benches,
and every bench takes its loss out again.

If you integrate or test the IP, start with doc/datasheet.rst, which gives
the pins, the operating conditions, the characteristics over the corners and
the test-mode procedure. The envelope model is described in doc/model.rst.

## Results

The limits are the specification's, held by `signoff run`. The drawn core
(lna_input and bias) is extracted, and every row of the whole IP in
signoff/budlna.toml simulates it. signoff reports these rows as met "on the
schematic", because the blocks outside the core (gain stage, buffer,
detector, comparator and the sequencer's kit cells) are not drawn and stay
schematic. The status "met, schematic blocks" marks these rows, and
signoff/pending lists the undrawn blocks (schematic_blocks). The core's input
match is simulated with the gain stage's schematic as its load.

The specification holds P1dB on the schematic. signoff/schematic.toml does
this: every block is simulated from its schematic, and the input stage
carries the estimated wire loads of circuits/lna_input.wires, which `make
schematic` joins to circuits/lna_input.sp (LVS compares the netlist without
them). The loads are the drawn core's extracted wiring, made equal on the p
and n halves. The schematic's multi-finger devices still carry about a
quarter less gate capacitance than the extracted fingers, so its tanks sit
higher than the extracted core's and its gain at 7 GHz is about 2.5 dB
higher. The input common mode is held on both views by the cm_ringdown bench
(a 1 mA, 20 ps kick into both inputs behind the bench balun, where the inputs
float in common mode), and the compression bench's levels by the
p1db_settling rows.

The "extracted" figures come from `make signoff` on this tree, which the CI
run repeats, and so do the schematic P1dB and common-mode figures. The other
"schematic" figures come from `signoff sim signoff/schematic.toml BENCH
--corner CORNER` on the same tree. "Typical" is tt, 1.2 V, 27 C; "worst" is
the worst of typical, slow_cold, slow_hot and fast_cold. Power stands 0.63 mW
under its limit.

| Row | Limit | Bench | Schematic, typical | Schematic, worst | Extracted, typical | Extracted, worst (corner) | Status |
|---|---|---|---|---|---|---|---|
| S21, least over 6 to 8 GHz | at least 13 dB | sparam | 13.77 dB | 13.08 dB (slow_hot) | 15.28 dB | 14.52 dB (slow_hot) | met, schematic blocks |
| NF, greatest over 6 to 8 GHz | at most 4.5 dB | noise | 4.06 dB | 4.61 dB (slow_hot) | 3.85 dB | 4.41 dB (slow_hot) | met, schematic blocks |
| NF at 1.08 and 1.32 V, -40 and 85 C, typical, slow and fast devices (own row) | at most 4.5 dB | noise | not run | | 3.13 to 4.46 dB over the twelve | 4.46 dB (ss, wcs, 1.32 V, 85 C) | met, schematic blocks |
| S11, greatest over 6 to 8 GHz | at most -8 dB | sparam | -9.83 dB | -9.12 dB (slow_hot) | -9.54 dB | -9.26 dB (slow_cold) | met, schematic blocks |
| mu, least over 0.5 to 20 GHz | above 1 | sparam | 1.69 | 1.64 (slow_hot) | 1.69 | 1.64 (slow_hot) | met, schematic blocks |
| Input P1dB at 7 GHz | at least -22 dBm | compression | -15.40 dBm | -18.18 dBm (slow_cold) | -12.67 dBm | -15.55 dBm (slow_cold) | met, schematic blocks |
| Gain change within a compression level (own row) | at most 0.05 dB | compression | 0.004 dB | 0.012 dB (fast_cold) | 0.006 dB | 0.017 dB (fast_cold) | met, schematic blocks |
| Input common-mode decay after a kick (own row) | at least 0.5 per ns | cm_ringdown | 1.29 per ns | 1.29 per ns (fast_cold) | 1.53 per ns | 1.52 per ns (slow_cold) | met, schematic blocks |
| Supply power | at most 30 mW | power | not run | typical only | 29.37 mW | typical only | met, schematic blocks |
| Detector shift, -25 dBm | at least 30 mV | testmode | not run | not run | 393 mV | 306 mV (slow_hot) | met, schematic blocks |
| Whole circuit, 7 GHz gain | at least 13 dB | top | not run | not run | 18.97 dB | 18.59 dB (slow_hot) | met, schematic blocks |
| Built-in test passes | pass latched | top | not run | not run | pass, count 32 | pass, count 32 at every corner | met, schematic blocks |
| Bias current after start from zero | 0.9 to 1.1 | startup | not run | not run | 0.9996 | 0.9995 (slow_hot) | met, schematic blocks |
| Output ripple, no input | at most 2 mV | startup | not run | not run | 0.0041 mV | 0.011 mV (slow_hot) | met, schematic blocks |
| NF under mismatch, 10 samples | at most 4.5 dB | noise | not run | | 3.71 to 4.01 dB | | met, schematic blocks |
| Decisions under mismatch, 10 samples | every one right | testmode | not run | | 1 in every sample | | met, schematic blocks |
| Zin a side at 7 GHz (own row) | 17.5 to 32.5 Ohm | input_stage | 37.4 Ohm | 42.0 Ohm (slow_hot) | 24.2 Ohm | 21.8 Ohm (fast_cold) | met, schematic blocks |
| Cancelling ratio k at 7 GHz (own row) | 0.27 to 0.42 | input_stage | 0.29 | 0.27 (slow_hot) | 0.35 | 0.35 (fast_cold) | met, schematic blocks |
| Core input match (core.toml) | at most -8 dB | input_stage | -8.85 dB | -8.36 dB (slow_cold) | -8.10 dB | -8.02 dB (slow_hot) | met, schematic gain stage |
| Core bias start (core.toml) | 0.9 to 1.1 | bias_start | not run | | 1.000 | 1.000 at every corner | met |
| Model gain against transistors at 7 GHz | at most 1 dB | model | not run | | 0.035 dB | 0.035 dB (fast_cold) | met, schematic blocks |
| IIP3 on the model (stretch) | at least -10 dBm | model | not run | | -7.47 dBm | -9.20 dBm (slow_cold) | met, schematic blocks |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | sequencer | | | 0, 0 (no corners) | | met |
| Flow violations, setup and hold slack | 0, at least 0 ns | flow | | | 0, 2.005 ns, 0.093 ns (no corners) | | met |

The Zin and k rows hold the extracted core only. On the schematic the input
node carries less capacitance, so Zin at 7 GHz reads 33 to 42 Ohm there. The
core input match passes by only 0.02 dB at slow_hot. The S11 stretch goal
(-10 dB) is missed on the extracted core (worst -9.26 dB at slow_cold), where
the layout before the redrawn core met it (s11_stretch in signoff/pending).
The test-mode threshold is set with vdd - vth = 0.15 V, and enable settling
reads 91 ns at typical and 94 ns at slow_cold and slow_hot against SETTLE =
16 clocks (160 ns). The drawn core's configuration passes DRC, LVS,
extraction, its two rows and its two planted faults, and the schematic
configuration passes its three rows (SIGNOFF PASS for all three
configurations in `make signoff`).

Each follower tail is driven from the opposite gain-stage output through
0.18 pF, so the follower can sink more than its bias current into the load,
and the input P1dB stands 6.5 dB above its row on the extracted core and
3.8 dB above it on the schematic. The input common mode is damped by a 1 Ohm
rppd at the centre tap of the two Lin, which carries no differential current.
The bias servos hold each stage's current within 2.3% from 1.08 to 1.32 V
(gm bench on the schematic, slow process at 85 C).

The cancelling ratio is a choice, not a miss of its row. Full cancelling of
M1's noise (k = 1 at the gain-stage outputs) read 0.6 dB worse NF at slow_hot
on the extracted core of the second cut, because the CS pair's own noise
grows faster than M1's falls, so the design holds k near 0.35, and M1/M2
still add 0.10 to 0.20 to F - 1 (doc/noise_split.txt). S21 peaks near
6.6 GHz and falls by about 4.5 dB to each band edge at typical
(doc/plots/s21.png). doc/design_review.rst and doc/failures.rst give the
runs behind this, the recorded attempts and every design failure met. The
crossing corners are in doc/crossings.rst. Everything that is not met or not
built is listed, with its reason, in signoff/pending, which `make test`
prints.

## Setting up and running

The project needs the machine's own tools: ngspice 45 with the IHP SG13G2
PDK under $PDK_ROOT, Icarus Verilog, KLayout (with the klayout module of
$PYTHON_EXE), Magic, Netgen, GNU make, Python 3 with numpy and scikit-rf
(.ci/run installs both from the package registry), matplotlib for `make
plots` (`python3 -m pip install matplotlib`, which CI does not need), and
`signoff`, the
project's sign-off command, which this project never edits or wraps. Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the list in signoff/pending.

| Task | Command |
|---|---|
| Run the main job, the whole circuit at typical | `make top` |
| Run every test and every check | `make test` |
| Draw and extract the core | `make extract` |
| Join the input stage's schematic and its estimated wire loads for signoff/schematic.toml | `make schematic` |
| Print each device group's term of F - 1 at typical and slow_hot, extracted (or `NOISE_CONFIG=signoff/schematic.toml` for the schematic) | `make noise-table` |
| Check the core against LU.b and the wide-line spacing rules | `make rules` |
| Print the wiring capacitance and resistance of the input stage's RF nets | `make wiring` |
| Run sparam and noise at typical with the drawn wiring resistance and without | `make wiring-cost` |
| Run each block's shortest bench at the crossing corners | `make crossings` |
| Print gm, drain current and gm/Id of M1, M3, M5, M7 and M9 at the CI and crossing corners, from the schematic | `make gm-table` |
| Regenerate model/typical.params from the typical block runs | `make model-params` |
| Sweep the model's P1dB and IIP3 across the band at each corner | `make model-linearity` |
| Sweep the model's detector shift from -45 to -5 dBm at each corner | `make model-detector` |
| Draw the datasheet plots in doc/plots (the detector plot after `make model-detector`) | `make plots` |

`make test` builds the co-simulated sequencer, draws and extracts the core,
runs the project's own tests (tests/run) and the rule script on the drawn
core, then runs `signoff run` on each configuration in signoff/, and prints
signoff/pending. `.ci/run` installs what it needs and calls `make test`.

### Operating points over the corners

The bias holds each stage's gm against its own corner spread. The table below
is the output of `make gm-table` on this tree (schematic operating points of
the whole IP, `signoff sim signoff/crossings/crossings.toml gm --schematic`
one corner at a time). Each entry is gm in mS with its ratio to typical.

| Corner | M1 | M3 | M5 | M7 | M9 |
|---|---|---|---|---|---|
| typical | 21.00 (1.000) | 57.92 (1.000) | 10.98 (1.000) | 13.18 (1.000) | 23.66 (1.000) |
| slow_cold | 18.82 (0.896) | 51.76 (0.894) | 10.53 (0.959) | 12.64 (0.959) | 26.90 (1.137) |
| slow_hot | 19.77 (0.941) | 54.41 (0.939) | 10.10 (0.920) | 12.12 (0.920) | 21.86 (0.924) |
| fast_cold | 22.10 (1.053) | 61.15 (1.056) | 11.89 (1.083) | 14.27 (1.083) | 26.17 (1.106) |
| slow_cold_bcs | 22.05 (1.050) | 60.98 (1.053) | 12.28 (1.119) | 14.74 (1.119) | 31.32 (1.324) |
| fast_hot_bcs | 23.49 (1.119) | 65.18 (1.125) | 11.65 (1.061) | 13.99 (1.061) | 22.43 (0.948) |
| typical_wcs | 19.60 (0.933) | 53.90 (0.930) | 10.18 (0.927) | 12.22 (0.927) | 21.81 (0.922) |
| typical_bcs | 22.71 (1.082) | 62.89 (1.086) | 11.95 (1.088) | 14.33 (1.088) | 25.88 (1.094) |

The input pair follows the constant-gm current of the reference, so gm1 and
gm3 move with the rppd corner (about -7% with wcs, +8% with bcs) and by a few
percent with temperature. The gain stage and the follower's tail are set by
servos whose replicas sit at the stage's own drain voltage, the gain stage on
1.5 I0 plus Iv/2 and the tail on the VGS/R current Iv, which rises in the
cold. The follower therefore carries its most current at the cold corners,
where its P1dB needs it.

### Crossing corners

The supply, temperature and passive ranges of the specification allow
crossings of the CI corners, and each block's shortest bench must run once at
them before the corners count as closed. `make crossings` does this outside
CI. It calls `signoff sim` on signoff/crossings/crossings.toml, which includes
signoff/budlna.toml and adds the four corners below and the bias_start bench.
The folder keeps it out of the configurations that `make test` runs.

| Corner | Process | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| slow_cold_bcs | ss | 1.08 V | -40 C | bcs |
| fast_hot_bcs | ff | 1.08 V | 85 C | bcs |
| typical_wcs | tt | 1.20 V | 27 C | wcs |
| typical_bcs | tt | 1.20 V | 27 C | bcs |

| Bench | Block |
|---|---|
| sparam | signal path gain, match and stability |
| noise | signal path noise |
| input_stage | input-stage match and cancelling ratio |
| compression | gain-stage and buffer swing |
| testmode | detector and comparator |
| bias_start | bias start-up, run only once benches/bias_start.sp exists |

Two simulations run at a time, each in a folder of its own under
build/crossings/. Every run prints one line with all its figures and, for each
figure that has a row in signoff/budlna.limits.toml or
signoff/core.limits.toml, the row's bound and whether it holds there. Mismatch
rows are left out, because each run is the nominal draw. The lines are kept in
build/crossings/crossings.txt. The target fails when a run fails, prints no
figure or cannot start because its deck is missing. A missed row is listed at
the end and does not fail the target, so you see every crossing in one go.
You can pick corners and benches, for example
`make crossings CROSSINGS=slow_cold_bcs CROSSING_BENCHES="sparam noise"`.
Testmode sets the pace at 4.5 to 6 minutes a run, so the whole target should
take 20 to 25 minutes. The last run of the target (doc/crossings.rst) is on
this tree. It misses the core's input match at fast_hot_bcs (-7.58 dB) and
typical_bcs (-7.96 dB), which signoff/pending lists as
input_match_crossings, and every other row held.

## Benches

Every bench is a plain ngspice deck in benches/. The whole-IP benches drive
budlna from a 50 Ohm source through the input balun, and load it through the
output balun with 50 Ohm. The block benches load each block with its next
stage.

| Bench | Prints | Analysis | Run time at typical |
|---|---|---|---|
| sparam | s21_min_db, s11_max_db, mu_min | .sp from 0.5 to 20 GHz, both baluns de-embedded by their ABCD matrices | 2 s |
| noise | nf_max_db | .noise, source and input balun rescaled to 290 K, input balun loss and receiver noise taken out; writes the per-device split | 2 s |
| compression | p1db_in_dbm, gain_drift_db | transient at 7 GHz, the first level held 10 ns, then 24 steps of 1 dB from -30 dBm held 3 ns each, power referred to the device input, and the gain's change within each level | 431 s |
| cm_ringdown | cm_decay_per_ns, cm_ring_ghz | transient, a 1 mA, 20 ps kick into both inputs behind the input balun, decay of the input common mode between two 1 ns windows 3 ns apart | 20 s |
| power | power_mw | transient, enabled, clock running | 50 s |
| testmode | shift_mv, decision_ok, settle_ns | transient, -25 dBm tone, en toggled | 509 s a run |
| startup | current_ratio, ripple_mv | bias core held at zero current and released with the supply up, against a second bias block started in its operating state | 75 s |
| top | gain_db, bist_pass, count | whole IP from a supply ramp, en low, start through the sequencer under d_cosim | 697 s |
| input_stage | s11_max_db, Zin and k figures | front end and bias: four .ac runs (input drive, M1 test current, CG and CS drain injections), read by tools/operating_point.py | 2 s |
| bias_start (core) | current_ratio | bias block alone with its gate-bias loads, started from its zero-current state against its operating point | 11 s |
| model | gain_error_db, iip3_dbm | seven block decks on transistors give the model's parameters, the model runs in Icarus, and a .ac run of the whole IP gives the transistor gain (model/bench.py) | 52 s |
| sequencer (no corners) | failures, unknown_outputs | the sequencer bench around three model instances and the reset test, both in Icarus | 2 s |
| flow (no corners) | violations, setup_slack_ns, hold_slack_ns | the kit's stock OpenROAD flow on rtl/sequencer.sv, slow and fast corners, 5% derate (rtl/flow.sh) | 93 s |

The run times come from `make signoff` on this tree, with up to eight runs
sharing 8 cores, so a bench alone runs faster. That run took 38.8 minutes on
8 cores for the three configurations, of which signoff/budlna.toml took 28
minutes for its rows, and testmode (fourteen runs) and top (four) set the
pace. signoff/schematic.toml runs only compression and cm_ringdown, which
its rows use; its sparam, noise and input_stage benches serve `signoff sim`. The co-simulated sequencer can run
only once in a deck, so the benches that need the balun loss load
benches/balun_loss.cir after their main analysis. The tests of tests/run check
the noise bench on a matched 7.656 dB attenuator at 85 C, the noise table's
terms of F - 1 on the same attenuator between ideal baluns against their hand
values, the input-stage measurement on a small-signal network of known Zin
and k, the finger merge, the merged against the finger-by-finger extracted
lna_input in the input-stage bench at typical (gain, S11, Zin and k), and the
layout rule script on layouts that the test draws.

## Drawn core

layout/core.py draws the two cells of the core with the kit's PCells, one
device at a time, from floorplans written for these cells. It reads only the
device sizes from the netlists, and it refuses sizes that its floorplans do
not fit. `make layout` writes build/layout/CELL.gds, and `make extract`
extracts both cells through layout/extract.toml (capacitance only) and joins
each device's fingers into one instance with m (tools/merge_fingers.py),
which keeps the transient benches within the CI time. Both configurations
simulate these merged netlists.

lna_input is drawn as one half cell, placed twice and mirrored about the
centre line, with every pair of nets crossing at the centre:

- M1/M2 form a cross-quad of four rows of ten islands of four fingers. Each
  half holds a row of its own device beside its input strap and a row of the
  other half's device above it. Each island is an active of its own. A row
  has its gate bus on one side and its drain track on the other, and its
  sources rise through a stack of cuts straight to the TopMetal1 strap over
  it, so no gate and drain of one device run beside each other.
- The input pins (inp, inn) are labelled on a TopMetal2 strap that doubles
  the input strap from the cell edge past the islands. The strap touches the
  top plates of CC3 and CX2 and M1's source stacks, and only TopMetal2
  bridges the drain track.
- M3/M4 share one continuous active with abutted end dummies, in ABBA pieces
  of eight fingers. Their drains leave below the row, on the side opposite
  the vss bar. The A gates rise to a Metal3 to Metal5 track, and the B gates
  stack in place to a TopMetal1 track, so the A risers pass only under the top
  layer. CC3 lies over the gate track that it drives.
- R1, R3 and the gate-bias resistors are equal rppd units with shorted end
  dummies. The L1 and L3 pins (cgp/cgn, csp/csn) sit at the cell edge on
  their drain tracks.
- The Lin tap resistor RCM is eight rppd units of 25 by 0.5 um, four a half,
  under the vss strap, with a shorted end dummy on each side. Their ltap ends
  sit on a 7 um strap along the bottom edge, filled on every metal from
  Metal1 to TopMetal2, and the ltap pin is on TopMetal2 at the centre line.
  The strap keeps more than 8 um from the csp/csn tracks.

bias places its devices in rows by function: the constant-gm pair (1 : 4)
and its cascodes as one common-centroid row, the pcore mirror family as one
interleaved array in two rows (the second turned about its centre), each
servo's input pair in ABBA pieces with its loads centred above it, the
replicas beside the mirrors that they copy, and the resistor strings with
end dummies. Each row drops its pins onto the tracks of its own channel, and
spines in fixed places join the channels.

| Cell | Size | DRC | LVS | Own rule script |
|---|---|---|---|---|
| lna_input | 268.9 by 142.9 um (38421 um2) | clean (kit's KLayout deck) | match | no violation |
| bias | 249.2 by 234.2 um (58356 um2) | clean | match | no violation |

`make rules` runs tools/rules.py on both layouts: every N+ area outside a
well within 20 um of a substrate tie (LU.b), and the wide-line spacing rules
of Metal1 to Metal5 and TopMetal2. The kit has no such rule for TopMetal1
(its layout rules give only TM1.a and TM1.b), so a wide TopMetal1 strap is
held by TM1.b and by the metal slit rules (Slt.c, 30 um without a slit).
The drawn core's configuration, signoff/core.toml, holds the input_match and
bias_startup rows and two planted faults: the start-up injector left out of
the bias (caught by bias_startup) and the MIM plates swapped in the layout
script (caught by LVS).

### Wiring budget

`make wiring` prints the wiring budget of the RF nets of lna_input
(tools/wiring.py). The capacitance of a net is the sum of the extracted
capacitors on it, and its neighbours above 2 fF are listed. The resistance
is computed from the drawn shapes with the kit's typical sheet and cut
resistances (its interconnect description, sg13g2_typ.itf), from the net's
label to the device terminals that the net feeds. Nets without a label (g1
to g4) start at the bottom plate of their coupling capacitor. The terminals
of one device are shorted, because the merged netlist simulates its fingers
as one instance. The gate poly between contact and channel is counted,
because Magic's RC extraction gives poly no resistance. The figures below
are the output of `make wiring` on this tree, extracted core.

| Net | Wiring C (fF) | Largest neighbours (fF) | R to its terminals (Ohm) | Budget |
|---|---|---|---|---|
| inp / inn | 106.9 / 105.2 | vss 35.0, cgp 34.8, g1 17.2 | 0.072 / 0.072 | 0.1 Ohm met; 118 fF for inp and inn together missed (wiring_budget) |
| cgp / cgn | 90.9 / 89.3 | vss 38.3, inp 34.8, cgn 7.1 | 2.14 / 2.13 | |
| csp / csn | 158.6 / 157.1 | vss 99.0, csn 39.8, g3 14.2 | 0.87 / 0.87 | |
| g1 / g2 | 70.7 / 69.6 | vss 39.2, inp 17.2, g2 3.9 | 0.57 / 0.59 | 0.3 Ohm missed (wiring_budget) |
| g3 / g4 | 187.2 / 184.5 | vss 141.3, csp 14.2, g4 14.1 | 0.23 / 0.23 | 0.3 Ohm met |

The p and n halves differ by 1.8% at most in wiring capacitance (cgp/cgn
1.018, inp/inn 1.016, g1/g2 1.016, g3/g4 1.015, csp/csn 1.009), within the
2% budget. The previous layout carried 121.7 and 115.2 fF on inp and inn,
94.4 fF on cgp, 203.8 fF on csp and 184.9 fF on g3, with 10.8 Ohm on inp and
36 to 49 Ohm on g1 to g4.

`make wiring-cost` writes a copy of the merged netlist with each net's
reduced resistance network in place (build/wiring/lna_input.wired.spice) and
runs the sparam and noise benches at typical with it and without it. The
wiring capacitance stays at the label's end of the resistance, which
understates the cost. On this tree the drawn resistance costs 0.14 dB of NF
(3.85 to 3.98 dB greatest over the band) and 0.26 dB of S21 least (15.28 to
15.02 dB), against the 0.1 dB of NF aimed for (rf_resistance in
signoff/pending).

Magic's RC extraction gives the kit's sheet resistance on a drawn strap of
known squares in series with a device (0.0880 Ohm a square on Metal2, a
ratio of 1.000 to the kit's value), so it was run on the layout before the
Lin tap resistor and the present bias and buffer, with parasitics = "rc" in a
copy of layout/extract.toml and the fingers left apart. The sparam and noise
benches then read the figures below, which have not been repeated on this
tree:

| Corner | S21 least, C only | S21 least, RC | NF greatest, C only | NF greatest, RC |
|---|---|---|---|---|
| typical | 14.86 dB | 14.40 dB | 3.89 dB | 4.12 dB |
| slow_hot | 14.24 dB | 13.70 dB | 4.44 dB | 4.68 dB |

The sign-off extraction is capacitance only, so NF at slow_hot meets its row
there and not with the wire resistance in place. This is listed under
rf_resistance in signoff/pending.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, the front end with its inductors, the inductor model and the top `budlna` |
| benches/ | ngspice benches and the bench balun |
| rtl/ | the sequencer, its d_cosim wrapper, its reset test and the OpenROAD flow script |
| model/ | the envelope model, its block decks and command bench, and the sequencer bench around it |
| layout/ | the script that draws the core, and its extraction configuration |
| tools/ | the operating-point measurement, the table of noise terms, the finger merge, the rule script, the wiring budget and its bench run, the crossing runner and the plot script |
| signoff/ | the configurations, the copies of the limits, the crossings configuration, the pending list |
| doc/ | datasheet and its plots, model guide, design review, design failures, terms of F - 1 by device group |
| tests/ | the project's own tests (cases/ written here, faults/ with the planted bugs) |

## Model, sequencer and flow

| Bench | Figure | Value | Run |
|---|---|---|---|
| model | gain_error_db | 0.035 typical, 0.033 slow_cold, 0.032 slow_hot, 0.035 fast_cold | `make signoff` on this tree, the model against the whole IP with the extracted core |
| model | iip3_dbm | -7.47 typical, -9.20 slow_cold, -7.71 slow_hot, -8.06 fast_cold (stretch -10 dBm, met) | same run, two tones on the model |
| sequencer | failures, unknown_outputs | 0, 0 | same run |
| flow | violations | 0 | same run |
| flow | setup_slack_ns, hold_slack_ns | 2.005 ns, 0.093 ns (worst of slow and fast, 5% derate) | same run, 90 s |

The planted faults cs_inputs_swapped and dec_rising_edge were caught in the
same run (faults 2 of 2 for signoff/budlna.toml).
