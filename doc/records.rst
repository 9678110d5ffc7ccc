Calibration records
===================

The calibration is recorded on the real-number model, because a thousand
searches on transistors are far too long for CI. ``make records`` runs three
steps:

1. The trim bench with 8 mismatch samples at tt (``signoff sim
   signoff/flutail.toml trim --corner tt --samples 8 -j 3 --out
   build/records/trim``). Its pre-trim offsets give the sigma of the drawn
   offsets.
2. The model bench at tt and at every corner of the drift (``signoff sim
   signoff/records/flutail_records.toml model --corner ... -j 3 --out
   build/records/model``), which writes the model's parameter file of each
   corner from its block runs.
3. ``tclsh scripts/records.tcl build/records``, which draws 1000 offsets from
   a normal distribution with seed 7 and runs one calibration for each offset
   at tt, ss_cold and ff_hot, and then the drift below. Each calibration is
   flutail (the always-on logic, flutail_ctrl and flutail_model) in Icarus
   (benches/records_tb.sv), from EN to RDY with a 10 MHz clock.

``RECORDS_JOBS`` sets the number of simulations that the first two steps run
at once (3 unless given).

The residual offset of a case is the model's trip point at the code that the
search ends on. The raw data go to build/records/calibration.csv (corner,
offset_mv, code, residual_mv) for the datasheet's plots, the moves between
the ends of the temperature range to build/records/drift_records.csv and
build/records/drift_wide.csv, and the summary to build/records/summary.txt.
None of them is committed.

The results below are from ``make records RECORDS_JOBS=2`` run on
2026-12-26 on commit 5428327, whose circuits are those of the CI runs of
4aaf908 and 4715731. Its model bench also reads the floor level vfl, and its
model is unknown below that level, which no calibration here reaches. Every
calibration reached RDY, and no case is left out.

Drawn offsets
-------------

The eight pre-trim offsets of the trim bench read 0.93, 3.17, 0.21, 2.67,
1.33, 0.07, 0.39 and 0.85 mV. They are magnitudes, so their root mean square,
1.610 mV, is taken as the sigma. Eight samples leave this sigma uncertain by
about a quarter, and every share of parts below scales with it.

Model parameters
----------------

===============  ======  =======  ======
Parameter        tt      ss_cold  ff_hot
===============  ======  =======  ======
gm (uS)          161.60  180.08   146.99
go (uS)          8.133   9.070    7.702
itail (uA)       23.99   20.98    26.44
cd2_low (fF)     172.2   183.7    168.7
cd2_high (fF)    85.3    87.9     80.4
vlow (mV)        -273.0  -175.1   -356.8
vhigh (mV)       302.7   359.7    222.6
iu (nA)          38.50   34.09    43.63
offset (mV)      -0.068  -0.279   0.133
gm_lag (ns)      3.06    3.10     3.06
delay_rise (ns)  4.35    4.35     4.56
delay_fall (ns)  4.12    4.01     4.42
vfl (mV)         452.5   503.2    405.0
===============  ======  =======  ======

Residual offset
---------------

=======  ==============  =========  =========  =========  ========
Corner   Worst residual  Mean       Over 1 mV  Over 2 mV  Codes
=======  ==============  =========  =========  =========  ========
tt       -0.476 mV       -0.235 mV  0          0          55 to 72
ss_cold  -0.378 mV       -0.190 mV  0          0          53 to 75
ff_hot   -0.594 mV       -0.289 mV  0          0          57 to 70
=======  ==============  =========  =========  =========  ========

The search keeps the highest code whose trip point lies below the shorted
input, so every residual lies between one trim step below zero and zero. The
worst residual is therefore close to one step (0.48 mV at tt, 0.60 mV at
ff_hot) and not half a step.

Counts of the residual in bins of 0.05 mV, by the lower edge of the bin:

========  ===  =======  ======
Bin (mV)  tt   ss_cold  ff_hot
========  ===  =======  ======
-0.60     0    0        79
-0.55     0    0        70
-0.50     48   0        95
-0.45     98   0        77
-0.40     111  68       85
-0.35     107  138      58
-0.30     115  124      80
-0.25     95   148      88
-0.20     115  147      87
-0.15     93   125      91
-0.10     117  113      103
-0.05     101  137      87
========  ===  =======  ======

Counts of the final code:

====  ===  =======  ======
Code  tt   ss_cold  ff_hot
====  ===  =======  ======
53    0    7        0
54    0    6        0
55    7    19       0
56    11   24       0
57    27   32       13
58    33   50       27
59    63   52       48
60    72   66       76
61    96   79       106
62    119  104      137
63    115  96       151
64    99   79       141
65    118  97       101
66    83   70       96
67    63   69       60
68    44   47       21
69    23   46       12
70    9    25       11
71    13   7        0
72    5    7        0
73    0    10       0
74    0    6        0
75    0    2        0
====  ===  =======  ======

Offset after a temperature move
-------------------------------

The trim's input-referred weight goes as I/gm and rises with absolute
temperature, while the pair's threshold mismatch does not move. A part
calibrated at one temperature and used at another therefore keeps a share
of its pre-trim offset. The records take every drawn offset as threshold
mismatch, which does not move with temperature, and add the model's own
offset at each temperature (the nominal circuit's trip point at code 64,
-0.28 mV to +0.13 mV over the three corners). The load's current mismatch
converts through the same gm as the trim and does not drift, so the records
overstate the drift by its share of the offset.

Each process is run at its supply of the specification's corners (ss at
1.08 V, tt at 1.2 V, ff at 1.32 V) from -40 C to 85 C in steps of 10 C, plus
85 C. The corners are declared in signoff/records/flutail_records.toml,
written by scripts/records_corners.tcl, which includes signoff/flutail.toml
and reuses ss_cold and ff_hot where they fall on the grid. For each offset:

1. The code is found at one temperature, by the logic on the model
   (records_tb) at -40 C and 85 C, and in between by a search that decides
   each trial on the model's trip point. At all six ends the two agree on
   every one of the 1000 codes.
2. The trip point of that code is read with the parameters of every other
   temperature of the same process.

The share of the pre-trim offset is the least-squares slope of the offset
after the move against the pre-trim offset at the temperature of
calibration. It is negative after warming, where the trim overcorrects, and
positive after cooling.

.. table:: Moves across the whole range, 1000 offsets

   =======  ==========  =====  =========  =========  =========
   Process  Move        Share  Worst      Over 1 mV  Over 2 mV
   =======  ==========  =====  =========  =========  =========
   ss       -40 to 85   -0.46  -2.044 mV  18.8 %     0.1 %
   ss       85 to -40   0.32   -1.856 mV  8.4 %      0
   tt       -40 to 85   -0.47  -2.270 mV  19.1 %     0.4 %
   tt       85 to -40   0.32   -1.764 mV  8.6 %      0
   ff       -40 to 85   -0.51  -2.396 mV  24.4 %     0.9 %
   ff       85 to -40   0.34   -1.802 mV  8.4 %      0
   =======  ==========  =====  =========  =========  =========

With 1000 offsets a share of 99.9 % leaves a single part, so the tail rests on
the few largest draws. The rule is therefore judged on a second draw of
10 000 offsets (seed 11, same sigma), with every code found by the search on
the trip points, which the logic matched on all 6000 codes above. Its moves
across the whole range read:

.. table:: Moves across the whole range, 10 000 offsets

   =======  ==========  =====  =========  =========  =========
   Process  Move        Share  Worst      Over 1 mV  Over 2 mV
   =======  ==========  =====  =========  =========  =========
   ss       -40 to 85   -0.46  -3.102 mV  19.8 %     1.0 %
   ss       85 to -40   0.32   -2.171 mV  9.1 %      0.05 %
   tt       -40 to 85   -0.47  -3.175 mV  21.6 %     1.3 %
   tt       85 to -40   0.32   -2.112 mV  8.4 %      0.03 %
   ff       -40 to 85   -0.50  -3.355 mV  25.1 %     2.1 %
   ff       85 to -40   0.34   -2.284 mV  9.3 %      0.12 %
   =======  ==========  =====  =========  =========  =========

Every move between two temperatures of the grid, in either direction, is
counted. The table gives, for each size of move, the most parts over 1 mV
and over 2 mV of any move of that size at each process. 99.9 % allows 10 of
the 10 000.

.. table:: Parts over 1 mV / over 2 mV of 10 000, worst move of each size

   ======  ===========  ===========  ===========
   Change  ss           tt           ff
   ======  ===========  ===========  ===========
   20 C    0 / 0        0 / 0        0 / 0
   25 C    0 / 0        0 / 0        4 / 0
   30 C    1 / 0        1 / 0        10 / 0
   35 C    1 / 0        8 / 0        42 / 0
   40 C    8 / 0        10 / 0       54 / 0
   50 C    49 / 0       56 / 0       160 / 0
   60 C    137 / 0      172 / 0      315 / 0
   70 C    284 / 0      336 / 0      566 / 1
   80 C    526 / 1      564 / 1      794 / 2
   85 C    606 / 1      683 / 2      1043 / 6
   90 C    787 / 3      834 / 3      1175 / 7
   95 C    927 / 4      1027 / 7     1435 / 22
   100 C   1104 / 7     1204 / 12    1517 / 26
   110 C   1453 / 27    1586 / 30    1876 / 70
   125 C   1977 / 101   2157 / 132   2509 / 214
   ======  ===========  ===========  ===========

Moves of up to 20 C put no part over 1 mV. Every move of up to 90 C keeps
99.9 % of parts within 2 mV, and every move of up to 30 C keeps 99.9 % within
1 mV. The first moves that break them are 95 C (ff, 22 parts over 2 mV) and
35 C (ff, 42 parts over 1 mV). At 30 C the ff process sits exactly on the
bar (10 parts), so the 1 mV rule has no margin on the grid, and 25 C leaves
4 parts. On the 1000 offsets alone the same count reads 115 C for 2 mV and
30 C for 1 mV.

The moves are worst at ff and after warming, where the share reaches 0.50.
A smaller pre-trim offset is the only cure within this DAC, because its unit
is a fixed share of the tail and follows the same I/gm.

Model step
----------

The model steps at 0.5 ns in these runs against 0.1 ns in the model bench.
The script runs the tt set at both steps, and all 1000 codes agree.

Run time
--------

``make records RECORDS_JOBS=2`` took 3601 s of CPU time (user and system, by
``/usr/bin/time``) and 2269 s of wall time. In an earlier run of the three
steps one by one on the same circuits and model, which gave the same
summary, the trim bench took 1606 s (eight samples and the nominal run,
859 s of wall time), the model bench 1062 s for its 43 corners (536 s), and
the script 728 s, of which the draw of 10 000 offsets takes about 30 s.
