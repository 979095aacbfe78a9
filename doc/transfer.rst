DC transfer
===========

The whole modulator was run on transistors at DC inputs from -0.9 to +0.9 of full scale in
steps of 0.1, in both ranges. At each level the input is held for 152 clocks, the first 24 are
dropped and the mean code of the other 128 is compared with the ideal transfer. One count in
128 clocks is 0.10 % of full scale, so each figure is read to about that step. Every point
lies within 1 % of full scale, as the specification asks, and the worst is 0.42 % at +0.8 in
the lo range at ff_hot.

The run used the schematic of the core with the ota1 of the previous sizes (200/4 input pair,
61 uA feedforward tail) and the trim map made for it, at the codes the procedure chose (7, 1,
13 and 13), and was made with

.. code-block:: sh

   signoff sim signoff/murdel.toml transfer --corner tt,ss_hot,ff_hot,ss_fast_rc \
       --at range_lo=0,1 --schematic -j 4 --out build/transfer_schematic

which ``make transfer SCHEMATIC=1 TRANSFER_CORNERS=tt,ss_hot,ff_hot,ss_fast_rc`` also runs.
ff_hot and ss_fast_rc are the corners where the first circuit lost its gain and its trim.
Each run took 36 to 55 minutes of CPU.

Code error in % of full scale:

======== ========== ========== ========== ========== ========== ========== ============= =============
Input    tt hi      tt lo      ss_hot hi  ss_hot lo  ff_hot hi  ff_hot lo  ss_fast_rc hi ss_fast_rc lo
======== ========== ========== ========== ========== ========== ========== ============= =============
-0.9     +0.00      +0.31      +0.10      +0.21      +0.10      +0.31      +0.10         +0.31
-0.8     -0.21      +0.00      +0.10      +0.21      +0.00      +0.21      +0.10         +0.31
-0.7     +0.00      +0.10      +0.10      +0.21      +0.10      +0.10      +0.10         +0.21
-0.6     +0.00      +0.10      +0.21      +0.10      +0.00      +0.10      +0.10         +0.10
-0.5     +0.00      +0.10      +0.00      +0.10      +0.10      +0.00      +0.10         +0.21
-0.4     +0.00      +0.00      +0.00      +0.00      +0.00      +0.21      +0.10         +0.10
-0.3     +0.10      +0.00      +0.00      +0.00      +0.00      +0.00      +0.00         +0.10
-0.2     -0.10      +0.00      +0.00      +0.10      +0.00      +0.00      -0.10         +0.10
-0.1     +0.00      +0.00      +0.00      +0.00      +0.00      +0.00      +0.00         +0.10
+0.0     -0.10      +0.00      +0.00      -0.10      +0.00      +0.10      -0.10         -0.10
+0.1     +0.10      +0.00      +0.00      -0.10      +0.00      -0.10      +0.10         +0.00
+0.2     +0.10      -0.10      +0.00      +0.00      +0.10      -0.10      +0.00         +0.00
+0.3     +0.00      -0.10      -0.10      -0.10      -0.10      -0.10      +0.00         -0.10
+0.4     +0.00      +0.00      +0.00      -0.10      +0.00      -0.10      -0.10         +0.00
+0.5     +0.00      -0.10      +0.00      -0.10      -0.10      -0.21      +0.10         -0.10
+0.6     +0.10      +0.00      +0.00      -0.10      -0.21      -0.10      +0.10         -0.21
+0.7     +0.10      +0.00      -0.10      -0.31      +0.00      -0.31      -0.10         -0.21
+0.8     +0.00      +0.00      -0.10      -0.31      -0.10      -0.42      -0.21         -0.31
+0.9     +0.00      -0.10      -0.21      -0.21      -0.10      -0.31      -0.21         -0.21
Worst    0.21       0.31       0.21       0.31       0.21       0.42       0.21          0.31
Code     7          7          1          1          13         13         13            13
======== ========== ========== ========== ========== ========== ========== ============= =============

The errors grow slightly toward both ends of the range and stay below half a percent. The
ota1 now in the design has the same DC gain (62 to 70 dB over the corners) and a wider
bandwidth, and the transfer has not been rerun with it.
