Error-and-noise model
=====================

The model (``model/modulator.py``) simulates the loop between clock edges. Its state is x1,
the first virtual ground vg1, x2 and the voltage on C2, all differential. Each op-amp is a
finite-gain, single-pole amplifier, x' = wu (vg - vos) - (wu / A0) x, and the currents into
each virtual ground are written times the resistance of their input path:

- first integrator: Rin C1 (x1' + vg1') = vin + dac1 - G1 vg1, with dac1 the DAC1 base current
  plus the step of every selected unit,
- second integrator: R12 I2 = x1 + dac2 - G2 vg2, R12 C2 vc2' = R12 I2 and
  vg2 + x2 = vc2 + rho R12 I2, with rho = Rz / R12.

Between substeps (32 a clock) the input and both DAC currents are constant, so each substep is
solved exactly by the matrix exponential. The comparators decide on x2 at the rising edge
against the ladder's thresholds, and at the falling edge the model's DWA (the same
``model/dwa.py`` that the RTL bench checks against) selects the units of both DACs.

Two effects of the circuit are added to that linear loop:

- DAC edges. A unit's current lags its select edge by one delay and its deselect edge by
  another. The substeps in which units are still switching take each unit's current for the
  share of the substep that it was on. The two delays are nearly equal (a DAC1 unit of the
  extracted core lags by about 24 ns at tt, mostly in its Ru chain), and their mean only
  delays the loop. Their difference leaves a charge of half the difference for every unit
  that switches, whichever way, and under DWA the number that switch is 15 less
  abs(k1 + k2 - 15) for consecutive codes k1 and k2, so it carries a second harmonic of the
  signal. Each unit drives its second leg from its first, which is why the edges differ (see
  the note on the DAC units' deselect edge).
- Op-amp compression. Each op-amp needs an extra input beyond x / A0 as its output nears the
  end of its range. It is applied as an input offset that follows the output, taken at the
  start of each substep, and each output is clipped where its op-amp saturates. The input-referred noise enters as a seeded
Gaussian sequence sized from the density. The noise of the clocked circuit is an estimate
from ``.noise``, because devices are silent in a transient run.

Parameters
----------

The ``model`` bench (``benches/model.py``) measures every parameter at the corner and
mismatch sample that signoff gives it, from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``
(``benches/characterise.py``). One deck holds the extracted integ1 with its C1 cells, the real
integ2 and the ladder. RF in series with a 1 MH inductor across each C1 and the inductor
alone across each C2 close both op-amps at DC, so that every DC current into a virtual ground
shows at the outputs. From 1 kHz up the inductors are open.

================================ =========================================================
Parameter                        Measured by
================================ =========================================================
DAC1 unit steps (15), DAC1 base  operating points with each unit toggled from code 7
Input paths, both ranges         operating points with a 0.1 V input step
DAC2 unit step and base          operating point with all 15 DAC2 units selected
Rin C1, R12 C2 and rho           AC at 20 kHz at code 12, times each code's ctrim capacitance
DC gain, unity-gain frequency    AC sweep of x/vg of each op-amp, 10 Hz to 1 GHz
Offsets                          the operating point's vg less x / A0
Output ranges and compression    DC sweeps of a current into each virtual ground, to the
                                 point where the incremental gain falls to 1, each segment's
                                 gain as a share of the first one's scaling A0
DAC edge delays                  transient of DAC1 unit 7 in integ1 and of a dac2_unit, each
                                 switched on and off by a 150 ps select edge into a virtual
                                 ground held at vcm, as charge lag against an ideal step
Input-referred noise             ``.noise`` of x1 over 1 to 24 kHz
Thresholds                       the ladder's taps
================================ =========================================================

The 19 operating points (the base at code 7, each DAC1 unit toggled, the input step in both
ranges and DAC2 at code 15) are one DC sweep of an index, so that each starts from the last.
A first run of the deck solves the operating point alone, and its node voltages are the node
sets of the second. The conductance at each virtual ground is taken
from the units' steps. The comparators'
latches made every operating point step gmin, so ota2 drives a 75 fF capacitor a side in
their place. The trim procedure runs on the model's own loop at 27 C and 1.8 V. Away from that condition
the corner's loop is moved there by the ratio of the kit's unit resistor and ctrim cell at the
two conditions, and it keeps the corner's op-amps, because a second characterisation took
another 2.5 minutes of CPU on the extracted core.

The bench prints ``sndr_hi_db`` and ``sndr_lo_db`` with HD2 and HD3 for a -3 dBFS tone at
5.4375 kHz over 8192 clocks. The dc bench runs the same characterisation at the code the
transistor procedure chose and prints ``model_error_pct``, the model's mean code over the same
256 clocks against the transistors' in percent of full scale, without noise.

Checks with known answers
-------------------------

``tests/test_model.py`` holds them. The ideal model at 1.0 of the prototype gives 85.2 dB
against 84.4 dB for the discrete-time prototype with NTF (1 - z^-1)^2 and the same 16-level
quantizer, computed in the test. The SNDR measurement reads a synthetic tone with known
white noise within 0.5 dB. With a 1 % unit mismatch DWA wins by more than 6 dB over a fixed
selection. A missing parameter file, one that is no JSON, one short of fields and one with a
negative gain each fail.

The model against the transistor tone runs
------------------------------------------

With the code, tone and length of the ``make sine`` record and the noise left out, as in a
transistor run:

.. code-block:: sh

   make model CORNER=tt CODE=6 NOISE=0 SCHEMATIC=1
   make model CORNER=ss_cold CODE=0 NOISE=0 SCHEMATIC=1

The model has been mended twice since its first version, and each version was run the same
way, on the DAC units' earlier driver sizes (first inverter 2 x 3 um PMOS and 3 um NMOS in
DAC1, 0.84 um PMOS in DAC2):

======== ===== =========== ================ ================ ================
Corner   Code  Transistors Model, linear    With DAC edges   With compression
======== ===== =========== ================ ================ ================
tt       6     81.95       87.84            85.38            85.62
ss_cold  0     78.14       86.96            84.97            84.40
======== ===== =========== ================ ================ ================

SNDR in dB at -3 dBFS, hi range. The harmonics of the last version are HD2 -92.4 dBc and HD3
-104.7 dBc at tt and -87.9 and -90.5 dBc at ss_cold, against -86.3 and -91.6 dBc and -82.2 and
-86.8 dBc on transistors. The edge delays gave the model most of its loss and the right kind
of second harmonic, but 6 dB too little of it. One unit switched alone lags by 31 ps more on
its deselect edge than on its select edge, where the transistors' HD2 needs about 75 ps. Seven
units switched together lag by 28 ps more (18 ps with 20 Ohm reference sources), so the
reference bounce does not make up the rest. The compression brings the ss_cold HD3 within 4 dB
of the transistors' but leaves tt's 13 dB short. The model still lands 3.7 dB above the
transistors at tt and 6.3 dB above at ss_cold, against the 3 dB allowed, so its SNDR rows are
printed but not taken as met.

With the resized DAC drivers the tone runs on transistors give 84.54 dB at tt, code 6 (HD2
-91.2 dBc, HD3 -95.1 dBc) and 83.21 dB at ss_cold, code 1 (HD2 -90.9 dBc, HD3 -89.8 dBc, Tone
runs on transistors). The last model gives 88.35 dB at tt (HD2 -100.6 dBc, HD3 -103.8 dBc)
and 85.10 dB at ss_cold (HD2 -106.6 dBc, HD3 -89.7 dBc), 3.8 dB and 1.9 dB above. ss_cold now
agrees within the 3 dB and tt does not. The model's HD3 at ss_cold matches the transistors',
and its HD2 is still 10 to 16 dB short.

With its own trim code and the resized DAC drivers the model gives 84.87 dB at tt with the
noise left out (code 7, ``make check-model``) and 84.99 dB with it (``make model CORNER=tt
SCHEMATIC=1``), both on the schematic core, and the characterisation took 8 s of CPU.

Sign-off figures
----------------

In the CI run of commit 18c0912 (7555 s) the model bench ran 8 fixed-seed mismatch samples at
each of tt, ss_hot, ss_cold and ff_cold on the extracted core, with the resized DAC drivers.
The worst SNDR at -3 dBFS was 81.13 dB in the hi range (ss_hot, sample 7) and 80.70 dB in the
lo range (ss_hot, sample 5), against 78 and 74 dB. Per corner the worst hi-range figures were
82.86 (tt), 81.13 (ss_hot), 83.27 (ss_cold) and 83.53 dB (ff_cold), and 2 samples of 32 fell
short of the 82 dB stretch target. The model chose code 7 at tt (8 in one sample), 2 at
ss_hot (3 in two samples), 2 at ss_cold and 13 or 14 at ff_cold, where the transistor
procedure chose 7, 1, 1 and 13. The characterisation took 44 to 49 s of CPU a run at tt and
ss_hot, 95 to 149 s at ss_cold and 625 to 675 s at ff_cold, where every point of the output
sweeps steps gmin. The model's mean code lay within 0.10 % of full scale of the transistors'
in every dc condition (row model_agreement).
