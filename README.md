# Murdel

Murdel is a second-order continuous-time delta-sigma modulator in SKY130 for the telemetry
channel of a power-management chip. It samples at 1.536 MHz with an oversampling ratio of 32
(24 kHz band) and takes a differential input of 2.4 Vpp or 1.2 Vpp, chosen by the `range_lo`
pin. Two active-RC integrators feed a 4-bit flash quantizer. The main feedback DAC has 15
resistive units, and data-weighted averaging (DWA) rotates them so that their mismatch is
shaped out of band. A 4-bit trim of both integrating capacitors (`rc_trim[3:0]`, about 4.4 %
a step) takes up the kit's RC spread.

```
 vinp/vinn -- rin (range_lo) --+-- ota1, C1 trim --+-- R12 --+-- ota2, C2 trim, Rz -- quantizer --+
                               |                   |         |                    (15 comparators,|
                 dac1 (15 units, resistive)        |   dac2 (15 units)             ladder, clkbuf) |
                               ^                             ^                                    |
                               +--------- sel[14:0] -- dwa (SystemVerilog, falling edge) <--------+
                                                        +-- code[3:0]
```

Every analog block is a transistor-level xschem schematic on the kit's devices. The first
integrator's core (ota1, both input banks and the 15 DAC1 units) is drawn in Magic by
`layout/integ1.tcl`, and every row of the whole modulator runs on its capacitance extraction.
The DWA logic is SystemVerilog, co-simulated in ngspice through d_cosim and Verilator.

## Results

Every row of the whole modulator runs on the capacitance extraction of the drawn integ1 core
(ota1, both input banks, the 15 DAC1 units), with the other blocks as schematics. The figures
below come from the CI run (`bash .ci/run` in a fresh clone, 3950 s of wall time on 8 cores)
of commit 88daef6. Where a row holds at several conditions, the worst is given. The last three
columns are the crossing corners.

| Row | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_fast_rc | ff_slow_rc | Limit | View |
|---|---|---|---|---|---|---|---|---|---|
| function, function_crossings: code error (`dc`) | 0.05 % | 0.16 % | 0.10 % | 0.16 % | 0.16 % | 0.10 % | 0.05 % | at most 1 % | extracted |
| power (`dc`, tt) | 378.1 uW | | | | | | | at most 400 uW | extracted |
| loop_factor (`dc`, own row) | 0.872 | 0.892 | 0.828 | 0.850 | 0.915 | 0.823 | 0.867 | 0.78 to 0.97 | extracted |
| ota1_ugf (`ota1`) | 17.3 MHz | 14.2 MHz | 15.9 MHz | 20.3 MHz | 17.8 MHz | 22.6 MHz | 13.0 MHz | at least 12 MHz | extracted |
| ota1_pm | 76.2 deg | 76.7 deg | 80.3 deg | 73.6 deg | 72.9 deg | 76.8 deg | 75.2 deg | at least 50 deg | extracted |
| ota1_cmfb_pm | 57.1 deg | 59.9 deg | 66.5 deg | 53.6 deg | 53.6 deg | 53.4 deg | 60.9 deg | at least 45 deg | extracted |
| ota2_pm (`ota2`) | 68.3 deg | 69.4 deg | 71.3 deg | 66.3 deg | 65.5 deg | 65.6 deg | 70.7 deg | at least 45 deg | schematic |
| ota2_cmfb_pm | 107.0 deg | 106.5 deg | 105.0 deg | 107.4 deg | 107.3 deg | 102.5 deg | 109.4 deg | at least 45 deg | schematic |
| offset_hi (`offset`, 3 sigma of 30 samples) | within 4.03 mV at every corner (worst -4.03 mV at ss_cold, +3.96 mV upper) | | | | | | | within 5 mV | extracted |
| bias_startup (`startup`, four cases) | 0 to 0.114 us over all seven corners (worst at ss_fast_rc) | | | | | | | at most 20 us | schematic |

function runs four conditions (dc_in -0.6 and +0.3 of full scale, both ranges) at the main
corners, function_crossings one (dc_in -0.6, lo range) at each crossing corner. Every
transistor row is met at every corner.

The model's rows and the DWA rows came in after that run. They were first run whole in the
CI run (`bash .ci/run` in a fresh clone, 6252 s) of commit e7ad245, which met all 21 rows of
the specification and caught two of its three planted faults. The third, the Rz fault, was
caught too, but its own test did not print the text that its `says` names, so the fault
check failed. The `says` text now names the line that the test prints.

| Row | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| sndr_hi (model, worst of 8 samples) | 84.57 dB | 81.83 dB | 83.40 dB | 85.47 dB | at least 78 dB |
| sndr_lo (model, worst of 8 samples) | 83.06 dB | 81.02 dB | 83.39 dB | 83.61 dB | at least 74 dB |
| sndr_hi_stretch (printed only) | met | 81.83 dB, one sample of 8 short | met | met | at least 82 dB |
| model_agreement (`dc`, worst of 4 conditions) | 0.10 % | 0.10 % | 0.05 % | 0.05 % | within 0.5 % |
| Model's own trim code | 7 | 2 (one sample 3) | 2 | 13 | |

| Row | Figure | Limit |
|---|---|---|
| dwa_bench, dwa_bench_cycles | 0 mismatched of 8192 cycles | 0, at least 4096 |
| dwa_reset | 0 unknown output bits | 0 |
| dwa_setup_slack, dwa_hold_slack | +7.93 ns (slow corner), +0.42 ns (fast corner) | at least 0 |
| dwa_route | 0 route and antenna violations | 0 |

The model lands 5.9 dB above the transistor tone run at tt and 8.8 dB above at ss_cold, where
3 dB is allowed (Error-and-noise model, in `doc/`). Its SNDR rows are therefore printed but
not yet taken as met, and that miss stands in `signoff/pending` (model_sine_agreement).

Other figures of the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|---|---|
| Trim code chosen, and the code due from the part's R and C | 6, 6 | 1, 1 | 1, 1 | 13, 13 | 13, 13 | 13, 14 | 0, 1 |
| ota1 DC gain, balanced and at the ends of x1's swing (dB) | 69.9, 70.1 | 68.8, 68.6 | 68.9, 69.6 | 70.6, 71.1 | 63.3, 62.5 | 69.5, 70.6 | 66.1, 65.6 |
| ota2 loop unity-gain frequency (MHz) | 14.9 | 12.1 | 11.0 | 19.3 | 19.4 | 19.5 | 11.8 |
| Whole-modulator power (uW) | 378 | 335 | 237 | 427 | 506 | 356 | 410 |
| CPU time of one dc condition, trim and run, worst (s) | 1035 | 1061 | 1177 | 2058 | 637 | 773 | 713 |

The `signoff run signoff/integ1.toml` run of the drawn core ended SIGNOFF PASS: DRC (Magic and
the kit's KLayout deck), LVS, extraction, the ota1 bench at all seven corners (12.97 MHz worst,
at ff_slow_rc) and its planted layout fault. The core measures 2.49e5 um2.

Measured outside CI, each in its note in `doc/`:

| Figure | Result | Run |
|---|---|---|
| SNDR at -3 dBFS, hi range, 8192 clocks | 81.95 dB at tt (code 6), 78.14 dB at ss_cold (code 0) | `make sine N=8192 SCHEMATIC=1`, final ota1 (Tone runs on transistors) |
| DC transfer, -0.9 to +0.9 of full scale, both ranges | worst 0.42 % (ff_hot, lo range) | `make transfer SCHEMATIC=1` at tt, ss_hot, ff_hot, ss_fast_rc, previous ota1 (DC transfer) |
| offset_hi on the schematic, 30 samples | 3.4 to 3.7 mV | `make mc SCHEMATIC=1` (Input offset of ota1) |
| Crossing runs of each block's shortest bench | all blocks work, every row met | Crossing corners |

Both planted faults of that run were caught. CI took 3950 s then and 6252 s with the model and
the DWA rows, over the 30 minutes we aim at, so that miss stands in `signoff/pending` (ci_time).


## Set-up

The project needs the tools on PATH that `.ci/run` checks (ngspice, xschem, Verilator, g++,
Magic, netgen, Icarus Verilog, OpenROAD, Yosys, KLayout), the OpenROAD flow scripts in `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that
judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run`
means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Every make target builds what it needs first: the Python environment in `build/venv` from
`requirements.txt`, the netlists, the DWA co-simulation library and the drawn core. On a fresh
clone the whole set-up is

```
make test
make typ
```

## Use

| Command | What it does |
|---|---|
| `make typ` | Trim procedure, then the whole modulator on transistors at tt with the DWA co-simulated, for DC inputs of -0.6 and +0.3 of full scale in both ranges. Prints the trim code, the mean code, the code error, the loop factor, x1's and x2's peaks and the power. |
| `make corners RANGE=lo` | The same at every corner for one range (`RANGE=hi` or `lo`). |
| `make transfer` | The whole modulator at DC inputs from -0.9 to +0.9 of full scale in steps of 0.1, both ranges, at `TRANSFER_CORNERS` (default tt, ss_hot, ff_hot). |
| `make sine N=8192 CORNER=ss_cold` | A -3 dBFS tone at 5.4375 kHz (`AMP=` in dBFS, `RANGE=lo`), printing SNDR, HD2 and HD3 and writing the spectrum as a PNG. N=2048 is a quick look. |
| `make mc` | The fixed-seed mismatch benches: offset (30 samples), the 15 DAC1 unit currents and the input banks' mismatch, at every corner. |
| `make trim-map` | Characterises the trim procedure's phase map on the transistor modulator and rewrites `model/trim_map.csv`. |
| `make layout` | Draws the integ1 core and runs `signoff run signoff/integ1.toml`: DRC, LVS, extraction and the ota1 bench on the extracted core at all seven corners. |
| `make test` | The pytest suite: the DWA library and RTL benches against their reference, the measurements, the trim procedure, the spectrum and the model's known answers. |
| `make model RANGE=hi AMP=-3` | The error-and-noise model at `CORNER` (default tt): characterises the blocks, runs the trim procedure on the model's loop and prints SNDR, HD2 and HD3 with their source, and writes the spectrum under `build/model`. `CODE=` fixes the trim code, `NOISE=0` leaves the noise out. |
| `make check-model` | The model at tt on the schematic core must reach 78 dB in the hi range (the planted Rz fault's own test). |
| `make dwa` | The DWA's self-checking RTL bench against the model's DWA (8192 cycles) and its Icarus reset test. |
| `make flow` | The DWA through the stock OpenROAD flow on sky130_fd_sc_hd, printing the worst setup and hold slack and the route and antenna violations. |
| `make datasheet` | Stops with a message, because the datasheet is not built yet. |

The benches run on the extracted core. `SCHEMATIC=1` runs `typ`, `corners`, `transfer`, `sine`
and `mc` on its schematic instead, in about a third of the time.

CI runs `bash .ci/run`. It builds the netlists, the DWA library and the drawn core, runs
`make test`, then `signoff run signoff/integ1.toml` and `signoff run signoff/murdel.toml`
whole, and prints `signoff/pending`.

## Trim procedure

The RC trim is set from the pins alone, once per part at 27 C and 1.8 V, and the code is held
over supply and temperature. With the high range selected and `rc_trim` at 12, two stepped
sines of 0.2 of full scale each (periods of 8 and 12 clocks) are applied at the input, so the
codes stay within the quantizer's and the op-amps' linear range. The phase of the output codes
against each tone over 48 clocks gives the loop's speed through a map characterised on the
transistor modulator (`model/trim_map.csv`, written by `make trim-map`). The code that puts
the loop factor at 27 C nearest 0.8625 is chosen, the middle of the allowed 0.78 to 0.97 once
the resistor's drift to -40 C and 105 C is taken out. The dc bench runs the procedure in every
condition and prints the chosen code, the code that the part's own R and C call for, and the
loop factor.

## Layout

![integ1 core](doc/integ1_layout.png)

The core measures 603.5 by 416.9 um. The 450 Ru1 segments and the six Rin segments sit in one
row of res_high_po_0p69 with two shorted dummies at each end. Block b of the array holds
segment b of every leg, with a unit's slot shifted by 7 b (mod 15), so every unit has the
array's centre as its centroid. ota1's pairs are interdigitated with dummies in guard rings
under the array, and the virtual-ground wires run on their own tracks with no select line
crossing them.

## DWA logic

`rtl/dwa.sv` counts the ones of the flash output, so a bubble moves the code by one but never
upsets the pointer, and registers the rotated selection on the falling edge. The testbench
`rtl/tb/dwa_tb.sv` reads a stimulus and the expected outputs that `benches/dwa_tb.py` writes
from `model/dwa.py` (the DWA that the error-and-noise model runs), with random and bubbled
thermometer inputs, every code, the pointer's wrap, `dwa_en` toggling and three resets in
mid-run, and counts every mismatched cycle. The reset test holds `rst_n` low with unknown
inputs and counts unknown output bits after the release.

The stock OpenROAD flow (`make flow`, about three minutes on two cores) places and routes the
DWA on sky130_fd_sc_hd at 1.536 MHz with its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners and a 5 % derate. The block has 346 cells (3064 um2 of cells on an
83.6 um square die). The selection must settle within 10 ns of the falling edge, because that
delay adds to the loop's, and that budget sets the setup slack.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics: ota1, ota2, rin, dac1_unit, dac2_unit, ctrim, comparator, ladder, clkbuf, bias |
| `spice/` | Levels above: integ1, integ2, quantizer, murdel |
| `layout/` | `integ1.tcl`, the Magic script of the drawn core |
| `rtl/` | `dwa.sv`, its d_cosim wrapper `dwa_cosim.sv`, and the RTL benches under `tb/` |
| `flow/` | The stock OpenROAD flow script of the DWA, its settings and constraints |
| `benches/` | ngspice decks (ota1, ota2, startup, quantizer, match) and command benches (dc, offset, transfer, sine, model, dwa_tb, dwa_reset) |
| `model/` | Error-and-noise model, ideal loop, trim procedure and its map, DWA reference in Python |
| `signoff/` | `murdel.toml`, `integ1.toml`, the locked limits and `pending` |
| `tests/` | pytest suite and the planted fault patches |
| `doc/` | Design review, failures, offset table, crossing runs, DC transfer, tone runs, the model, layout picture |
