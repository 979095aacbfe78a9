Tone runs on transistors
========================

The SNDR rows of the specification are judged on the error-and-noise model, so we check that
the circuit itself reaches them. ``make sine`` runs the whole modulator on transistors with
the DWA co-simulated and a -3 dBFS tone at 5.4375 kHz (29 cycles in 8192 clocks) in the hi
range, with no mismatch and the trim code that the procedure chose for the part. The codes
are windowed (Blackman-Harris) and the SNDR is taken over the 24 kHz band. Our own target is
78 dB at tt and ss_cold.

The record was made with

.. code-block:: sh

   make sine N=8192 CORNER=tt SCHEMATIC=1
   make sine N=8192 CORNER=ss_cold SCHEMATIC=1

which run ``signoff sim signoff/murdel.toml sine`` on the core's schematic with the final ota1
(150/4 input pair, 71 uA feedforward tail) and the trim map made for it.

======== ===== ====== ====== ======== ======== =========
Corner   Code  Signal SNDR   HD2      HD3      CPU time
======== ===== ====== ====== ======== ======== =========
tt       6     -3.00  81.95  -86.3    -91.6    1.6 h
ss_cold  0     -3.01  78.14  -82.2    -86.8    1.5 h
======== ===== ====== ====== ======== ======== =========

Signal in dBFS, SNDR in dB, harmonics in dBc. These runs were made with the DAC drivers'
earlier sizes. With the drivers resized so that a deselect lags as a select does (Failures,
the note on the DAC units' deselect edge) and 200 ps pin edges, the same command gave:

======== ===== ====== ====== ======== ======== =========
Corner   Code  Signal SNDR   HD2      HD3      CPU time
======== ===== ====== ====== ======== ======== =========
tt       6     -3.00  84.54  -91.2    -95.1    2.3 h
ss_cold  1     -3.01  83.21  -90.9    -89.8    2.5 h
======== ===== ====== ====== ======== ======== =========

Both runs shared the machine with a whole CI run, which accounts for part of their CPU time.
HD2 fell by 4.9 dB at tt and 8.7 dB at ss_cold, and the SNDR rose by 2.6 and 5.1 dB. The
procedure chose code 1 at ss_cold this time, the code due from the part's R and C.

With the earlier drivers both corners cleared the target, ss_cold by 0.14 dB. The procedure
chose code 0 at ss_cold on the schematic, where the extracted core's
dc runs chose code 1, the code due from the part's R and C. The first circuit gave 53.1 dB at
tt (HD3 -55.2 dBc) and 65.4 dB at ss_cold under the same conditions (Design review, third
round), and the ideal loop model gives 87.7 dB. HD2 carries about 40 % of the in-band error
power at both corners.

The same runs with the previous ota1 (200/4 input pair, 61 uA feedforward tail) and its trim
map gave 82.1 dB at tt (code 7, HD2 -86.0 dBc, HD3 -94.7 dBc) and 80.4 dB at ss_cold (code 1,
HD2 -84.0 dBc, HD3 -88.9 dBc). A 2048-clock run at tt on that circuit, at code 6 from the trim
map before it, gave 77.4 dB (HD2 -81.1 dBc, HD3 -86.9 dBc).

.. image:: sine_tt.png

.. image:: sine_ss_cold.png

The simulator's own floor
-------------------------

The runs above used the dc bench's tolerance, ngspice's default reltol of 1e-3 and a 50 ns
maximum step. We ran the same 2048-clock tone at tt on the core's schematic twice, once as it
was and once tighter:

.. code-block:: sh

   make sine N=2048 SCHEMATIC=1 RELTOL=1e-3 MAX_STEP=50e-9
   make sine N=2048 SCHEMATIC=1 RELTOL=1e-4 MAX_STEP=25e-9

============== ===== ====== ====== ======== ======== =========
Setting        Code  Signal SNDR   HD2      HD3      CPU time
============== ===== ====== ====== ======== ======== =========
1e-3, 50 ns    6     -3.00  79.24  -83.06   -87.82   1,396 s
1e-4, 25 ns    6     -3.00  77.72  -82.98   -83.90   2,875 s
============== ===== ====== ====== ======== ======== =========

The first run was made while the bench still defaulted to the looser setting, as ``make sine
N=2048 SCHEMATIC=1``, and the first line above now gives the same deck with an ``.options``
line that restates ngspice's default. The two runs shared the machine with three other
simulations. The tighter setting loses 1.5 dB, nearly all of it in HD3, so the looser setting
understates the distortion, and the tone bench now defaults to reltol 1e-4 and a 25 ns step.
The 8192-clock runs in the tables above were made with the looser setting and must be made
again with the tighter one.
