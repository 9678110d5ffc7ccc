Crossings
=========

The specification holds Flutail at three corners, which move process, supply,
temperature and passives together. The crossings below split them: a slow
process when hot, a fast process when cold at the low supply, and passives
at the other extreme from the transistors. Each block's shortest bench runs
once at each crossing, without mismatch, and the rows of the specification
that those benches carry are judged there with the specification's own limits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - res, cap
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - typ
   * - ff_cold
     - ff
     - 1.08 V
     - -40 C
     - typ
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

The configuration is signoff/crossings/flutail_crossings.toml. It includes
signoff/flutail.toml, so the benches, cells and locked limits are those of the
sign-off, and adds the four crossings as corners. It lies outside the set of
configurations that CI runs. The function and power-down decks simulate the
whole circuit for 15 to 27 minutes each and are not run here.

Results
-------

The figures were made on 2026-12-26 by ``make crossings``, which runs::

    signoff sim signoff/crossings/flutail_crossings.toml loop startup trim delay cal cmshift overload \
        --corner ss_hot,ff_cold,ss_cold_bcs,ff_hot_wcs --samples 0 -j 3 --out build/crossings

The core's layout key was in force, so flutail_core was simulated from its
extracted layout (capacitance only) and every other block from its schematic.
The run took about 9 minutes of wall time with three runs at once, while
other simulations shared the machine. The start-up bench carries 2 pF on
IBIAS and switches the bias current on with EN.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_cold
     - ss_cold_bcs
     - ff_hot_wcs
   * - loop phase margin, worst of 0.65, 0.8 and 0.9 V (deg)
     - at least 45
     - 61.0
     - 58.0
     - 56.8
     - 61.6
   * - start-up, EN to tail and trim currents within 2 % (us)
     - at most 1
     - 0.83
     - 0.61
     - 0.82
     - 0.43
   * - tail and replica current (uA)
     -
     - 27.9
     - 29.2
     - 26.2
     - 33.0
   * - DAC current (uA)
     -
     - 4.53
     - 4.83
     - 4.33
     - 5.54
   * - first-stage transconductance at code 64 (uS)
     -
     - 128.6
     - 198.3
     - 180.1
     - 147.0
   * - trim range (mV)
     - at least 20
     - 34.64
     - 23.94
     - 23.70
     - 37.08
   * - largest trim step (mV)
     - at most 0.7
     - 0.56
     - 0.40
     - 0.40
     - 0.60
   * - trim slope, trip(127) less trip(0) (mV)
     - at least 0
     - 69.84
     - 48.26
     - 47.76
     - 74.76
   * - delay, worst of three common modes and codes (ns)
     - at most 50
     - 25.7
     - 19.7
     - 24.2
     - 27.7
   * - offset shift over common mode (mV)
     - at most 2
     - 0.173
     - 0.010
     - 0.047
     - 0.011
   * - trip point after the played search, no mismatch (mV)
     -
     - 0.003
     - -0.233
     - -0.072
     - -0.135
   * - code found by the played search
     -
     - 64
     - 63
     - 64
     - 63
   * - trip point with that code at the far end of the temperature range,
       no mismatch, magnitude (mV)
     - at most 2
     - 0.072
     - 0.263
     - 0.003
     - 0.110
   * - delay after 1 us of common-mode overload, worst of eight cases (ns)
     - at most 50
     - 27.0
     - 23.5
     - 25.0
     - 32.4
   * - wrong outputs after the overload cases
     - 0
     - 0
     - 0
     - 0
     - 0

Every row holds at every crossing. The trim window is narrowest at
ss_cold_bcs and ff_cold (range 23.7 and 23.9 mV) and widest in step at
ff_hot_wcs (0.60 mV), the same as at the corners ss_cold and ff_hot, because
the unit current is a fixed share of the tail and the step follows the pair's
gm/I alone. Passives do not enter the DC paths of the trim and start-up
benches, so ss_cold_bcs reads as ss_cold there. They move the loop, whose
margin is lowest with bcs capacitors (56.8 deg at ss_cold_bcs against
64.1 deg at ss_cold), where the compensation capacitor is smallest. The slowest
start-up is that of the slow process at 85 C and 1.08 V (0.83 us).
