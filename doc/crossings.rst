Crossing corners
================

Each block's shortest bench was run once at the four crossings of the
specification's ranges with `make crossings`, with the drawn core extracted,
on the layout and tuning that came before the redrawn core. The runs were
not repeated on the redrawn core. All 24 runs found their operating point and
every row that holds at the CI corners held here too. The table gives what
each run printed (build/crossings/crossings.txt of that run).

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold_bcs (ss, 1.08 V, -40 C, bcs)
     - fast_hot_bcs (ff, 1.08 V, 85 C, bcs)
     - typical_wcs (tt, 1.2 V, 27 C, wcs)
     - typical_bcs (tt, 1.2 V, 27 C, bcs)
   * - sparam: S21 least, S11 worst, mu least
     - 15.67 dB, -10.48 dB, 1.55
     - 14.09 dB, -9.89 dB, 1.50
     - 14.06 dB, -10.49 dB, 1.47
     - 15.09 dB, -10.38 dB, 1.53
   * - noise: NF worst
     - 3.15 dB
     - 4.19 dB
     - 3.92 dB
     - 3.82 dB
   * - input_stage: S11 worst, Zin at 7 GHz, k at 7 GHz
     - -9.21 dB, 18.9 Ohm, 0.35
     - -8.52 dB, 18.7 Ohm, 0.34
     - -9.30 dB, 24.2 Ohm, 0.33
     - -9.02 dB, 19.6 Ohm, 0.34
   * - compression: P1dB
     - -19.07 dBm
     - -19.38 dBm
     - -20.50 dBm
     - -19.35 dBm
   * - testmode: shift, decisions, settling
     - 411 mV, right, 70 ns
     - 237 mV, right, 78 ns
     - 417 mV, right, 110 ns
     - 357 mV, right, 81 ns
   * - bias_start: current ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000

The noise and compression decks at slow_cold_bcs had no operating point in
the second cut. The bias start-up sensed pcore alone and hid a zero-current
state of the core (doc/failures.rst, "No operating point at slow_cold_bcs");
the start-up now compares the core's NMOS current with a PMOS mirror unit.
S21 at fast_hot_bcs, 12.90 dB in the second cut, now reads 14.09 dB with the
bias that holds the later stages' gm at hot. The S11 stretch goal (-10 dB)
is missed at fast_hot_bcs (-9.89 dB); stretch goals gate nothing.
