Calibration records
===================

The calibration is recorded on the real-number model, because a thousand
searches on transistors are far too long for CI. ``make records`` runs three
steps:

1. The trim bench with 8 mismatch samples at tt (``signoff sim
   signoff/flutail.toml trim --corner tt --samples 8 -j 3 --out
   build/records/trim``). Its pre-trim offsets give the sigma of the drawn
   offsets.
2. The model's grid bench at tt and at every corner of the drift
   (``signoff sim signoff/records/flutail_records.toml model_range --corner
   ... -j 3 --out build/records/model``), which writes the model's parameter
   file of each corner from its block runs at every point of its grid.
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

The results below are from ``make records RECORDS_JOBS=4`` run on
2026-12-27 on the circuits, benches and model of commit d1b1bea, with the
model's operating-point parameters on its grid of common mode and code. The
model is unknown below the floor level vfl, which no calibration here
reaches. Every calibration reached RDY, and no case is left out.

Drawn offsets
-------------

The eight pre-trim offsets of the trim bench read 1.01, 0.89, 0.61, 0.61,
1.67, 0.77, 3.39 and 0.41 mV. They are magnitudes, so their root mean square,
1.483 mV, is taken as the sigma. Eight samples leave this sigma uncertain by
about a quarter, and every share of parts below scales with it.

Model parameters
----------------

The parameters of the part, and those of the operating point at 0.8 V and
code 64 (the datasheet gives their span over the grid):

===============  ======  =======  ======
Parameter        tt      ss_cold  ff_hot
===============  ======  =======  ======
gm (uS)          161.60  180.08   146.99
itail (uA)       23.99   20.98    26.44
iu (nA)          38.50   34.09    43.65
offset (mV)      -0.068  -0.279   0.133
vfl (mV)         452.5   503.2    405.0
go (uS)          8.133   9.070    7.702
cd2_low (fF)     164.3   167.6    163.3
cd2_high (fF)    94.0    93.6     95.4
vlow (mV)        -273.0  -175.1   -356.8
vhigh (mV)       302.7   359.7    222.6
gm_lag (ns)      3.06    3.10     3.06
delay_rise (ns)  4.34    4.34     4.55
delay_fall (ns)  4.11    4.00     4.42
===============  ======  =======  ======

Residual offset
---------------

=======  ==============  =========  =========  =========  ========
Corner   Worst residual  Mean       Over 1 mV  Over 2 mV  Codes
=======  ==============  =========  =========  =========  ========
tt       -0.477 mV       -0.238 mV  0          0          56 to 72
ss_cold  -0.378 mV       -0.192 mV  0          0          54 to 74
ff_hot   -0.592 mV       -0.305 mV  0          0          57 to 70
=======  ==============  =========  =========  =========  ========

The search keeps the highest code whose trip point lies below the shorted
input, so every residual lies between one trim step below zero and zero. The
worst residual is therefore close to one step (0.48 mV at tt, 0.59 mV at
ff_hot) and not half a step.

Counts of the residual in bins of 0.05 mV, by the lower edge of the bin:

========  ===  =======  ======
Bin (mV)  tt   ss_cold  ff_hot
========  ===  =======  ======
-0.60     0    0        88
-0.55     0    0        90
-0.50     59   0        96
-0.45     96   0        87
-0.40     106  76       78
-0.35     107  130      69
-0.30     107  122      85
-0.25     110  139      92
-0.20     103  143      74
-0.15     97   152      69
-0.10     103  136      90
-0.05     112  102      82
========  ===  =======  ======

Counts of the final code:

====  ===  =======  ======
Code  tt   ss_cold  ff_hot
====  ===  =======  ======
54    0    9        0
55    0    9        0
56    11   22       0
57    20   31       8
58    34   45       20
59    56   57       43
60    80   69       78
61    92   90       103
62    126  104      153
63    129  104      158
64    109  82       152
65    119  109      117
66    87   65       93
67    68   73       44
68    37   57       13
69    9    30       14
70    14   17       4
71    7    8        0
72    2    11       0
73    0    5        0
74    0    3        0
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
   ss       -40 to 85   -0.46  2.005 mV   15.0 %     0.1 %
   ss       85 to -40   0.32   -1.688 mV  6.7 %      0
   tt       -40 to 85   -0.47  -2.056 mV  17.6 %     0.2 %
   tt       85 to -40   0.31   -1.654 mV  5.5 %      0
   ff       -40 to 85   -0.50  -2.227 mV  19.5 %     0.8 %
   ff       85 to -40   0.34   -1.737 mV  6.1 %      0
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
   ss       -40 to 85   -0.47  -3.046 mV  16.9 %     0.6 %
   ss       85 to -40   0.32   -1.945 mV  6.9 %      0
   tt       -40 to 85   -0.47  -3.048 mV  17.9 %     0.6 %
   tt       85 to -40   0.32   -2.050 mV  6.5 %      0.02 %
   ff       -40 to 85   -0.51  -3.232 mV  22.4 %     1.3 %
   ff       85 to -40   0.33   -2.093 mV  6.9 %      0.02 %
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
   25 C    0 / 0        0 / 0        0 / 0
   30 C    0 / 0        1 / 0        4 / 0
   35 C    0 / 0        2 / 0        26 / 0
   40 C    5 / 0        6 / 0        48 / 0
   50 C    30 / 0       44 / 0       109 / 0
   60 C    94 / 0       109 / 0      226 / 0
   70 C    185 / 0      234 / 0      418 / 0
   80 C    368 / 0      425 / 1      609 / 1
   85 C    462 / 0      540 / 1      841 / 3
   90 C    585 / 1      645 / 2      925 / 3
   95 C    746 / 1      822 / 3      1159 / 12
   100 C   887 / 2      943 / 4      1246 / 11
   110 C   1156 / 10    1250 / 15    1577 / 37
   125 C   1689 / 58    1788 / 64    2242 / 130
   ======  ===========  ===========  ===========

Moves of up to 25 C put no part over 1 mV. Every move of up to 90 C keeps
99.9 % of parts within 2 mV, and every move of up to 30 C keeps 99.9 % within
1 mV. The first moves that break them are 95 C (ff, 12 parts over 2 mV) and
35 C (ff, 26 parts over 1 mV). At 30 C the ff process has 4 parts over 1 mV
against the 10 allowed. On the 1000 offsets alone the same count reads
110 C for 2 mV and 40 C for 1 mV.

The moves are worst at ff and after warming, where the share reaches 0.51.
A smaller pre-trim offset is the only cure within this DAC, because its unit
is a fixed share of the tail and follows the same I/gm.

Model step
----------

The model steps at 0.5 ns in these runs against 0.1 ns in the grid bench.
The script runs the tt set at both steps, and all 1000 codes agree.

Run time
--------

``make records RECORDS_JOBS=4`` took about 63 minutes of wall time, with
three model benches and the project's tests running beside it for part of
that time; its CPU time was not measured. The grid bench runs 27 decks at
each of its 43 corners (166 s of CPU at tt), so it takes most of the run.
The run above was made on d1b1bea, whose model bench ran the grid under the
name model; the grid bench of later commits runs the same decks and model.
In an earlier run on a model bench of three decks, ``make records
RECORDS_JOBS=2`` took 3601 s of CPU time and 2269 s of wall time, with the
script at 728 s, of which the draw of 10 000 offsets takes about 30 s.
