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

The figures were made on 2026-12-26 on commit fec99b0 with the command of
``make crossings`` at seven runs at once in place of three::

    signoff sim signoff/crossings/flutail_crossings.toml loop startup trim delay cal cmshift overload \
        --corner ss_hot,ff_cold,ss_cold_bcs,ff_hot_wcs --samples 0 -j 7 --out build/crossings

The core's layout key was in force, so flutail_core was simulated from its
extracted layout (capacitance only) and every other block from its schematic.
The run took about 6 minutes of wall time. The start-up bench carries 2 pF
on IBIAS and feeds 0.8 uA rising from zero over 0.2 us from the edge of EN,
the slowest that the pin rule allows.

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
     - 60.7
     - 57.5
     - 56.3
     - 61.2
   * - start-up, EN to tail and trim currents within 2 % (us)
     - at most 1
     - 0.96
     - 0.65
     - 0.74
     - 0.64
   * - tail and replica current (uA)
     -
     - 27.9
     - 29.2
     - 26.2
     - 33.1
   * - DAC current (uA)
     -
     - 4.53
     - 4.83
     - 4.33
     - 5.54
   * - first-stage transconductance at code 64 (uS)
     -
     - 128.5
     - 198.3
     - 180.1
     - 147.0
   * - trim range (mV)
     - at least 20
     - 34.65
     - 23.95
     - 23.69
     - 37.11
   * - largest trim step (mV)
     - at most 0.7
     - 0.57
     - 0.40
     - 0.39
     - 0.61
   * - trim slope, trip(127) less trip(0) (mV)
     - at least 0
     - 69.85
     - 48.27
     - 47.75
     - 74.81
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
     - 0.262
     - 0.003
     - 0.110
   * - delay after 1 us of common-mode overload, worst of twelve returns (ns)
     - at most 50
     - 26.9
     - 23.4
     - 24.8
     - 32.2
   * - delay after overload, the same returns at 3 mV (ns, reported)
     -
     - 54.7
     - 45.7
     - 50.5
     - 70.0
   * - wrong outputs after the overload cases
     - 0
     - 0
     - 0
     - 0
     - 0
   * - tail gate's largest departure over the overload cases (mV)
     - at most 60
     - 27.9
     - 28.2
     - 23.7
     - 32.3

Every row holds at every crossing. The trim window is narrowest at
ss_cold_bcs and ff_cold (range 23.7 and 23.9 mV) and widest in step at
ff_hot_wcs (0.61 mV), the same as at the corners ss_cold and ff_hot, because
the unit current is a fixed share of the tail and the step follows the pair's
gm/I alone. Passives do not enter the DC paths of the trim and start-up
benches, so ss_cold_bcs reads as ss_cold there. They move the loop, whose
margin is lowest with bcs capacitors (56.3 deg at ss_cold_bcs against
62.7 deg at ss_cold), where the compensation capacitor is smallest. The slowest
start-up is that of the slow process at 85 C and 1.08 V (0.96 us, 4 % inside
the limit), where the IBIAS line itself settles last with 0.8 uA into 2 pF,
and a 0.3 us ramp of the bias current missed (1.033 us, design notes,
start-up at the bias pin rule's slowest current).
