Crossing corners
================

The four main corners pair slow transistors with high passives and fast transistors with low
passives, at the supply and temperature that go with them. A real part can cross them, so each
block's shortest bench was also run at the three crossing corners and at tt at 105 C:

=========== ========= ====== ======= ==========
Corner      Devices   Supply Temp    Passives
=========== ========= ====== ======= ==========
ff_hot      ff        1.62 V 105 C   low
ss_fast_rc  ss        1.62 V -40 C   low
ff_slow_rc  ff        1.98 V 105 C   high
tt 105 C    tt        1.8 V  105 C   typical
=========== ========= ====== ======= ==========

The block runs are on the schematics. The ota1 rows are from its final sizes (150/4 input
pair, 71 uA feedforward tail). The start-up bench was rerun with them and gave the same
figures, and the ota2, match and quantizer benches hold no ota1. The runs were made with

.. code-block:: sh

   signoff sim signoff/murdel.toml ota1 ota2 startup match \
       --corner ff_hot,ss_fast_rc,ff_slow_rc --schematic -j 1 --out build/work/crossings
   signoff sim signoff/murdel.toml ota1 ota2 startup match \
       --corner tt --at temp=105 --schematic -j 1 --out build/work/crossings_tt105
   signoff sim signoff/murdel.toml quantizer \
       --corner tt,ff_hot,ss_fast_rc,ff_slow_rc --schematic -j 1 --out build/work/quantizer
   signoff sim signoff/murdel.toml quantizer \
       --corner tt --at temp=105 --schematic -j 1 --out build/work/quantizer_tt105

The whole modulator at the crossings is row function_crossings of ``signoff/murdel.toml``,
which runs the dc bench on the extracted core at each crossing corner in every CI run. Its
figures are in the README with the other rows.

Op-amps
-------

================================ ========= ========== ========== ==========
Figure                           ff_hot    ss_fast_rc ff_slow_rc tt 105 C
================================ ========= ========== ========== ==========
ota1 unity-gain frequency (MHz)  21.65     28.68      15.73      19.44
ota1 phase margin (deg)          73.5      78.0       77.3       75.3
ota1 CMFB margin (deg)           66.6      61.1       71.0       65.6
ota1 DC gain (dB)                62.8      69.5       65.8       67.2
ota1 DC gain at swing end (dB)   62.2      70.6       65.4       66.8
ota1 tail VDS margin (mV)        408       86         830        541
ota1 power (uW)                  331       222        261        294
ota2 unity-gain frequency (MHz)  19.43     19.46      11.75      15.37
ota2 phase margin (deg)          65.5      65.6       70.7       67.2
ota2 CMFB margin (deg)           107.3     102.5      109.4      107.2
ota2 DC gain (dB)                47.7      49.9       47.9       49.0
ota2 power (uW)                  93.8      62.8       73.8       83.4
================================ ========= ========== ========== ==========

Both op-amps keep their margins. ota1's bandwidth is lowest at ff_slow_rc, where the high
passives lower the bias current and load the virtual grounds with larger resistors, so that
corner sets its margin over the 12 MHz of row ota1_ugf. The drawn core loses about 18 % of
it there (12.97 MHz extracted), which is why the input pair was cut to 150/4 and the
feedforward tail raised to 71 uA (Design failures, "ota1 missed 12 MHz extracted at the slow
corners"). The tail of ota1 keeps 86 mV of VDS margin at ss_fast_rc, the smallest of all
corners, because slow devices at 1.62 V and -40 C need the largest gate drive.

Bias, DAC units and input banks
-------------------------------

=============================== ========= ========== ========== ==========
Figure                          ff_hot    ss_fast_rc ff_slow_rc tt 105 C
=============================== ========= ========== ========== ==========
Bias current, live (uA)         7.76      5.27       4.95       6.18
Start-up time, 4 cases (us)     0         0          0          0
DAC1 unit current (uA)          2.207     2.451      1.653      1.912
Rin hi (kOhm)                   36.27     32.66      48.38      41.85
Rin lo (kOhm)                   18.14     16.33      24.19      20.92
=============================== ========= ========== ========== ==========

The bias starts from 0 V and from its rails with both ramps at every crossing. Its highest
current, 7.76 uA at ff_hot, sets the top of the start-up bench's bound. The unit current times
Rin hi stays within 0.1 % of 80 mV at every corner, so the DAC and the input bank track.

Quantizer
---------

The quantizer bench ramps the input by 2 mV a clock, so each threshold is read to within
1 mV. tt is given beside the crossings for comparison.

================================ ====== ======= ========== ========== ========
Figure                           tt     ff_hot  ss_fast_rc ff_slow_rc tt 105 C
================================ ====== ======= ========== ========== ========
Worst threshold error (mV)       10.0   10.0    6.0        10.0       8.0
Middle threshold (mV)            4.0    4.0     4.0        2.0        8.0
Decision delay, worst (ns)       19.3   19.4    25.9       14.2       19.1
Power (uW)                       17.3   21.6    18.4       25.6       18.2
================================ ====== ======= ========== ========== ========

The worst error is an eighth of the 80 mV step, and the slowest decision, 25.9 ns at
ss_fast_rc, leaves most of the half clock before the DWA reads the code at the falling edge.
The first run of this bench read latch pulses as decisions at ff_hot (Design failures, "The
quantizer bench read latch pulses as decisions"), and the table is from the corrected bench.
