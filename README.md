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

Every figure below is from the schematic (no layout is drawn yet), from the
run named in its row, at the typical corner (tt, 1.2 V, 27 C) unless stated.
The limits are the specification's, held by `signoff run`.

RESULTS_TABLE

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

`make test` builds the co-simulated sequencer, runs the project's own tests
(tests/run), then `signoff run` on each configuration in signoff/, and prints
signoff/pending. `.ci/run` installs what it needs and calls `make test`.

## Benches

Every bench is a plain ngspice deck in benches/. Each drives the whole IP from
a 50 Ohm source through the input balun, and loads it through the output
balun with 50 Ohm.

BENCH_TABLE

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, the inductor model and the top `budlna` |
| benches/ | ngspice benches and the bench balun |
| rtl/ | the sequencer and its d_cosim wrapper |
| signoff/ | the configuration, the copy of the limits, the pending list |
| doc/ | design review and design failures |
| tests/ | the project's own tests (cases/ written here) |
