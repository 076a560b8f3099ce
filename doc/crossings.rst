Crossing corners
================

Each block's shortest bench was run once at the four crossings of the
specification's ranges with `make crossings`, with the drawn core extracted,
on this tree. All 24 runs found their operating point. The core's input match
(input_match, at most -8 dB) is missed at fast_hot_bcs and typical_bcs, and
every other row that holds at the CI corners held here too. The table gives
what each run printed (build/crossings/crossings.txt of that run).

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold_bcs (ss, 1.08 V, -40 C, bcs)
     - fast_hot_bcs (ff, 1.08 V, 85 C, bcs)
     - typical_wcs (tt, 1.2 V, 27 C, wcs)
     - typical_bcs (tt, 1.2 V, 27 C, bcs)
   * - sparam: S21 least, S11 worst, mu least
     - 16.40 dB, -9.55 dB, 1.73
     - 14.71 dB, -9.10 dB, 1.70
     - 14.83 dB, -9.37 dB, 1.66
     - 15.48 dB, -9.49 dB, 1.73
   * - noise: NF worst
     - 3.12 dB
     - 4.17 dB
     - 3.95 dB
     - 3.79 dB
   * - input_stage: S11 worst, Zin at 7 GHz, k at 7 GHz
     - -8.11 dB, 20.9 Ohm, 0.36
     - -7.58 dB, 21.2 Ohm, 0.35
     - -8.06 dB, 26.7 Ohm, 0.34
     - -7.96 dB, 22.1 Ohm, 0.35
   * - compression: P1dB
     - -16.31 dBm
     - -14.76 dBm
     - -12.12 dBm
     - -13.20 dBm
   * - testmode: shift, decisions, settling
     - 405 mV, right, 67 ns
     - 228 mV, right, 75 ns
     - 422 mV, right, 103 ns
     - 348 mV, right, 77 ns
   * - bias_start: current ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000

The input match of the input stage alone sits close to its row at every
corner (-8.02 dB at slow_hot), and the bcs passives raise the constant-gm
current by about 8%, so gm1 is high and Zin at 7 GHz low there. The tree
before the Lin tap resistor read -7.70 dB at fast_hot_bcs and -8.12 dB at
typical_bcs on the same bench. The vbcg replica's copy of the tap resistor
and L5 at 1.05 nH each took about 0.1 dB of it, and the Lin of 0.385 nH that
would win it back raises NF at ss, 1.32 V and 85 C towards its row, so both
misses are listed as input_match_crossings in signoff/pending. The whole
IP's S11 holds at every crossing (-9.10 dB or better).

The supply and temperature crossings of the noise bench, at 1.08 and 1.32 V
and -40 and 85 C with typical, slow and fast devices, run in CI as the
nf_supply_temperature row of signoff/budlna.toml. The S11 stretch goal
(-10 dB) is missed at every crossing; stretch goals gate nothing.
