Input offset of ota1
====================

The modulator's input offset comes almost entirely from ota1 and is referred to the input
through the resistor ratio, which doubles it in the hi range because Rin equals the parallel
DAC resistance. The specification allows 5 mV at 3 sigma and we aim at 4 mV so that the drawn
core keeps a margin. That leaves about 0.65 mV of sigma for ota1 itself, and the input pair
alone takes 0.63 mV of it at 600 um2 a device.

Each device's share is its sensitivity times the sigma of its threshold. The sensitivity is
the shift of the op-amp's input offset for a 1 mV step in series with the device's gate, read
at tt with the outputs held balanced. The sigma comes from the Pelgrom figures below, and the
shares of a matched pair add as the root of the sum of squares.

============== ===========================
Device         Pelgrom coefficient (sigma of Vt, one device)
============== ===========================
pfet_01v8_lvt  10.9 mV um
nfet_01v8_lvt  5.5 mV um
nfet_01v8      3.4 mV um
res_high_po    2.1 % um
============== ===========================

First circuit
-------------

The load sinks and the first CMFB sinks were small beside the input pair, and they sit at the
first stage's high-impedance node, so their transconductance refers straight to the input.

========================= ========== =========== ============ =================
Device (one of the pair)  Size (um)  Sensitivity Sigma of Vt  Share (mV)
========================= ========== =========== ============ =================
M1, M2 input pair         200/4      0.97        0.385 mV     0.374
M5, M6 load sinks         4.5/4      0.43        0.80 mV      0.347
M7, M8 CMFB sinks         2/4        0.16        1.20 mV      0.191
M18, M19 feedforward pair 200/0.5    0.028       1.09 mV      0.031
M22, M23 output CMFB      4.67/1     0.012       1.57 mV      0.019
========================= ========== =========== ============ =================

The thresholds alone give 0.77 mV at tt against the 0.83 to 0.91 mV seen in the mismatch
runs. The sinks ran at a gm/ID of 8 to 10 against 14 in the pair, which is the cause.

Present circuit
---------------

We moved the first CMFB from two sinks at the drains to a share of the input tail (MB10), where
its mismatch only moves the common mode. The load sinks are now long devices over a 20 kOhm
res_high_po degeneration, so their effective transconductance is a fifth of the pair's. The
second stage, the feedforward pair and the output CMFB all sit behind the first stage's gain.

========================= ============ =========== ============ ==========
Device (one of the pair)  Size (um)    Sensitivity Sigma        Share (mV)
========================= ============ =========== ============ ==========
M1, M2 input pair         150/4        0.99        0.445 mV     0.441
R5, R6 sink degeneration  1.41/86.8    0.49 /%     0.19 %       0.09
M5, M6 load sinks         16/8         0.19        0.30 mV      0.058
M3, M4 load cascodes      32/0.5       0.007       1.38 mV      0.010
M18, M19 feedforward pair 300/0.35     0.006       1.06 mV      0.007
M20, M21 second stage     20/1         0.004       0.76 mV      0.003
========================= ============ =========== ============ ==========

The total is 0.64 mV for ota1, which is 3.9 mV at 3 sigma at the input, and the pair is nine
tenths of it. The pair was 200/4 (0.56 mV in all) until the extracted core missed its
unity-gain frequency at the slow corners, because the pair's gate capacitance loads both
virtual grounds. At 150/4 it gives up a quarter of its area for about 0.5 mV of the bound.
The pair's sensitivity is the one read at 200/4, and its sigma is scaled by the area.

The shares were made from the run folder that
``signoff sim signoff/murdel.toml ota1 --corner tt`` leaves. Its deck was copied with every
MOSFET given a zero-volt source in series with its gate, and its control block replaced by
the lines below, repeated for each device, with the bench's servo holding the outputs
balanced::

    op
    let base = v(vgp) - v(vgn)
    set basev = "$&base"
    alter v.xint.xota.vm5p dc=1e-3
    op
    let sensitivity = 1e3*(v(vgp) - v(vgn) - $basev)
    alter v.xint.xota.vm5p dc=0

The resistor's sensitivity was read the same way with R5 made 1 % longer.

Mismatch runs
-------------

The offset bench was run with 30 fixed-seed samples at each of the specification's four
corners (``signoff sim signoff/murdel.toml offset --corner CORNER --samples 30``), on the
schematic. The figure is the modulator's input offset in the hi range, and the bound is the
larger magnitude of mean minus and mean plus 3 sigma.

========= ========== =========== ============ =================
Corner    Mean (mV)  Sigma (mV)  Bound (mV)   ota1 sigma (mV)
========= ========== =========== ============ =================
tt        0.29       1.11        3.63         0.56
ss_hot    0.33       1.13        3.72         0.57
ss_cold   0.11       1.11        3.43         0.55
ff_cold   0.21       1.10        3.50         0.55
========= ========== =========== ============ =================

With the 200/4 pair the bound was 3.0 to 3.3 mV, and the first circuit gave -5.2 to -6.3 mV
at the same corners. The output common mode moves with mismatch by about 33 mV sigma (630 to
830 mV over the samples), mostly through the first stage's common mode, which sets the
second-stage current. In an earlier cut, with a
smaller tail share for the first CMFB and a narrower output CMFB sink, one sample in 30 left
the bench's 0.55 V window at three corners.
