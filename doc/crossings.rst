Crossing corners
================

Each block's shortest bench was run once at the four crossings of the
specification's ranges with `make crossings` on the landed circuits, with the
drawn core extracted, before the option rshunt = 1e12 was added to
signoff/budlna.toml. The noise deck at slow_cold_bcs was run again with that
option and still found no operating point. The table gives what each run printed against the rows
that hold at the CI corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold_bcs (ss, 1.08 V, -40 C, bcs)
     - fast_hot_bcs (ff, 1.08 V, 85 C, bcs)
     - typical_wcs (tt, 1.2 V, 27 C, wcs)
     - typical_bcs (tt, 1.2 V, 27 C, bcs)
   * - sparam: S21 least, S11 worst, mu least
     - 14.34 dB, -10.95 dB, 2.15
     - 12.90 dB (missed), -10.42 dB, 2.12
     - 13.22 dB, -11.21 dB, 2.07
     - 14.13 dB, -10.88 dB, 2.18
   * - noise: NF worst
     - no operating point (failed)
     - 4.47 dB
     - 4.13 dB
     - 4.02 dB
   * - input_stage: S11 worst, Zin at 7 GHz, k at 7 GHz
     - -9.74 dB, 20.2 Ohm, 0.35
     - -9.18 dB, 20.7 Ohm, 0.34
     - -10.08 dB, 25.9 Ohm, 0.32
     - -9.63 dB, 21.1 Ohm, 0.34
   * - compression: P1dB
     - no operating point (failed)
     - -17.63 dBm
     - -18.66 dBm
     - -17.80 dBm
   * - testmode: shift, decisions, settling
     - 388 mV, right, 59 ns
     - 227 mV, right, 71 ns
     - 399 mV, right, 100 ns
     - 351 mV, right, 69 ns
   * - bias_start: current ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000

Two cases are not mended and are listed in signoff/pending. At slow_cold_bcs
ngspice finds no operating point for the noise and compression decks (gmin
and source stepping and the transient fallback all fail), although sparam,
input_stage, testmode and bias_start run there. At fast_hot_bcs S21 misses
13 dB at the band edge, as it does at slow_hot.
