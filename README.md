# budlna

budlna is a 6.0 to 8.0 GHz differential low-noise amplifier for the UWB
ranging receiver of a wireless microcontroller, in IHP SG13G2 with 1.2 V
sg13_lv MOS, rppd resistors and cap_cmim capacitors. The input stage cancels
the noise of its matching devices: a capacitor cross-coupled common-gate pair
(M1/M2) sets the input match, and a common-source pair (M3/M4) senses the same
nodes, so the channel noise of M1/M2 appears in phase on both paths and
cancels in the differential sum while the signal adds. A combining gain stage
and a source-follower buffer drive 100 Ohm differential. A square-law
detector, a StrongARM comparator and a SystemVerilog sequencer give a
production test mode that needs only one CW source and a digital readout.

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

## Results

No layout is drawn yet. The limits are the specification's, held by
`signoff run`.

All figures come from one run of `make test` on a clean clone (the CI run of
this tree), on the schematic, with the bench named in each row. "Typical" is
tt, 1.2 V, 27 C; "worst" is the worst of typical, slow_cold, slow_hot and
fast_cold.

| Row | Limit | Bench | Typical | Worst (corner) | Status |
|---|---|---|---|---|---|
| S21, least over 6 to 8 GHz | at least 13 dB | sparam | 13.17 dB | 11.82 dB (slow_hot) | missed, pending |
| NF, greatest over 6 to 8 GHz | at most 4.5 dB | noise | 4.52 dB | 5.35 dB (slow_hot) | missed, pending |
| S11, greatest over 6 to 8 GHz | at most -8 dB | sparam | -8.77 dB | -7.64 dB (slow_cold) | missed, pending |
| mu, least over 0.5 to 20 GHz | above 1 | sparam | 2.12 | 2.00 (slow_hot) | met |
| Input P1dB at 7 GHz | at least -22 dBm | compression | -16.97 dBm | -17.91 dBm (slow_cold) | met |
| Supply power | at most 30 mW | power | 25.83 mW | typical only | met |
| Detector shift, -25 dBm | at least 30 mV | testmode | 330 mV | 226 mV (slow_hot) | met |
| Whole circuit, 7 GHz gain | at least 13 dB | top | 15.57 dB | 14.30 dB (slow_hot) | met |
| Built-in test passes | pass latched | top | pass, count 32 | pass, count 32 at every corner | met |
| Bias current after a supply ramp | 0.9 to 1.1 of the operating point | startup | 1.0005 | 1.0012 (slow_hot) | met |
| Output ripple, no input | at most 2 mV | startup | 0.00055 mV | 0.0013 mV (slow_hot) | met |
| NF under mismatch, 10 samples | at most 4.5 dB | noise | 4.51 to 4.65 dB | | missed, pending |
| Decisions under mismatch, 10 samples | every one right | testmode | 1 in every sample | | met |
| Model agreement, IIP3 stretch | | model | | | not built, pending |
| Sequencer bench, reset test, flow | | sequencer, flow | | | not built, pending |

The S11 stretch goal (-10 dB) is missed at every corner (worst -7.64 dB at
slow_cold). The test-mode threshold is set with vdd - vth = 0.15 V. The
enable settling that the testmode bench prints is 55.6 ns at typical and
70.4 ns at slow_hot, against SETTLE = 16 clocks (160 ns).

The design figures that the noise budget rests on (gamma of sg13_lv_nmos at
the chosen bias) and every design failure met so far are in
doc/failures.rst. The design review of the plan is in doc/design_review.rst.
Everything that is not met or not built is listed, with its reason, in
signoff/pending, which `make test` prints.

## Setting up and running

The project needs the machine's own tools: ngspice 45 with the IHP SG13G2
PDK under $PDK_ROOT, Icarus Verilog, GNU make, and `signoff`, the project's
sign-off command, which this project never edits or wraps. Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the list in signoff/pending.

| Task | Command |
|---|---|
| Run the main job, the whole circuit at typical | `make top` |
| Run every test and every check | `make test` |
| Run each block's shortest bench at the crossing corners | `make crossings` |

`make test` builds the co-simulated sequencer, runs the project's own tests
(tests/run), then `signoff run` on each configuration in signoff/, and prints
signoff/pending. `.ci/run` installs what it needs and calls `make test`.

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
take 20 to 25 minutes.

## Benches

Every bench is a plain ngspice deck in benches/. Each drives the whole IP from
a 50 Ohm source through the input balun, and loads it through the output
balun with 50 Ohm.

| Bench | Prints | Analysis | Run time at typical (CI) |
|---|---|---|---|
| sparam | s21_min_db, s11_max_db, mu_min | .sp from 0.5 to 20 GHz, both baluns de-embedded by their ABCD matrices | 1 s |
| noise | nf_max_db | .noise, source and input balun rescaled to 290 K, input balun loss and receiver noise taken out | 1 s |
| compression | p1db_in_dbm | transient at 7 GHz, 21 steps of 1 dB from -34 dBm, power referred to the device input | 107 s |
| power | power_mw | transient, enabled, clock running | 22 s |
| testmode | shift_mv, decision_ok, settle_ns | transient, -25 dBm tone, en toggled | 267 s a run |
| startup | current_ratio, ripple_mv | supply held, cycled to zero and ramped over 1 us, no input | 246 s |
| top | gain_db, bist_pass, count | whole IP from a supply ramp, en low, start through the sequencer under d_cosim | 418 s |

The whole CI run, with four corners and ten mismatch samples on noise and
testmode, took 17 to 18 minutes on 8 cores in two runs, which gave the same
figures. The co-simulated sequencer can run only
once in a deck, so the benches that need the balun loss load
benches/balun_loss.cir after their main analysis. The tests of tests/run check
the noise bench on a matched 7.656 dB attenuator at 85 C, held at 290 K
(reads its loss) and at its own temperature (reads 1 + (L - 1) 358/290).

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, the inductor model and the top `budlna` |
| benches/ | ngspice benches and the bench balun |
| rtl/ | the sequencer and its d_cosim wrapper |
| signoff/ | the configuration, the copy of the limits, the pending list |
| doc/ | design review and design failures |
| tests/ | the project's own tests (cases/ written here) |
