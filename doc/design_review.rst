Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read
only the specification and the plan. They worked concrete cases through it by hand and with
small behavioural models, and no circuit was simulated in that round. A second reading of the
plan against the specification added the cases R2-1 to R2-3. Every case below is kept with
the test or run that covers it. Where a part is not built yet, the case names that part and
stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-0
     - high
     - The kit moves RC by 0.73 to 1.32 of nominal. Untrimmed, the ideal SQNR at -3 dBFS falls
       to 79 dB at the slow end and the loop goes unstable near 0.70 at the fast end.
     - A 3-bit trim of C1 and C2 (ctrim, 0.75 to 1.39 of 5 pF per cell), the loop built at
       0.85 of the prototype, and a trim procedure that picks the code from the output codes.
     - ``tests/test_trim.py``; the dc bench prints the chosen code at every corner. The rows
       sndr_hi and sndr_lo wait for the model.
   * - DR-1
     - high
     - pfet_01v8 needs 1.17 V of VSG at ss_cold, so an ota1 pair at 0.7 V cannot turn on at
       1.62 V, and NMOS pairs at 0.7 V keep under 0.1 V for their tail.
     - lvt input pairs in ota1, ota2, both CMFB amplifiers and the comparators.
     - The ota1 and ota2 benches print ``tail_vds_margin_mv`` at every corner; rows ota1_ugf
       and ota1_pm at every corner.
   * - DR-2
     - high
     - With the plan's first pair areas, 3 sigma of the input offset is 6.1 mV plus 0.5 mV
       systematic, against 5 mV.
     - About 800 um2 a pair device, with ota1's current set for 12 MHz on the larger
       virtual-ground capacitance.
     - Row offset_hi (30 samples at each corner), ota1_ugf, power. offset_hi is missed by
       up to 1.3 mV and stands in ``signoff/pending``.
   * - DR-3
     - medium
     - A W/L = 20 range switch has 920 Ohm at ss_cold, which leaves a 1.3 % code error in the
       lo range at -0.6 of full scale.
     - nfet_01v8_lvt 40/0.15 with a pfet_01v8_lvt 24/0.35 beside it, 77 Ohm at ss_cold.
       Rin is drawn 55 Ohm short to absorb the typical Ron.
     - The offset bench prints ``ron_hi_ohm`` and ``ron_lo_ohm`` at each corner; rows
       function and function_tt with range_lo = 1.
   * - DR-4
     - medium
     - With Rz between the virtual ground and C2, the C2 trim switches see up to 0.47 V of
       swing and open on positive peaks.
     - C2 sits on the virtual ground of ota2 and Rz on the output side (``spice/integ2.spice``).
     - The netlist of integ2; the ota2 bench at trim codes 0 and 7.
   * - DR-5
     - medium
     - A 1 ms ramp reaches 90 % about 0.86 ms into the ramp, so a crossing measured from the
       ramp's start, or a crossing less the ramp end, gives a false or negative figure.
     - The last time outside 10 % of the final current, less the ramp end, floored at 0.
     - ``tests/test_startup.py`` on three synthetic waveforms; row bias_startup.
   * - DR-6
     - medium
     - VREFP at 1.3 V while VDD ramps from 0 forward-biases the DAC driver sources into wells
       tied to vdd.
     - The driver wells of dac1_unit and dac2_unit are tied to vrefp, so the cells have no vdd
       port at all.
     - The netlists of dac1_unit and dac2_unit, the extracted integ1 core, and ``make dac-ramp``
       (section Supply ramp of the DAC units below).
   * - DR-7
     - medium
     - At the fast end of the trim, 57 ns of excess delay costs 5 dB, and ota2 at 4 MHz under
       the Rz feedback costs 6 dB.
     - ota2 aimed at 8 MHz with C2, Rz and the quantizer load at every corner, and the trim
       keeps the residual on the slow side.
     - The ota2 bench prints ``ugf_mhz`` at every corner. The model's use of it waits for the
       model.
   * - DR-8
     - medium
     - A dc run with two inputs of 320 clocks each takes 12 to 30 min, so CI would exceed
       30 min.
     - One DC input a run, 32 settling clocks, an explicit maximum step, and the first-cut
       deck timed before the length was fixed.
     - CPU times in the README, from the dc bench's own ``dc_cpu_s`` and ``trim_cpu_s``.
   * - DR-9
     - low
     - The plan put the stability edge at 0.60 of the prototype. It lies near 0.69.
     - Corrected. The trim never aims below 0.85.
     - ``tests/test_trim.py`` and the loop model (unstable at 0.65, 89 dB at 0.74).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - high
     - A bias that never starts sits at a leakage of a few pA. Taking the final current at ramp
       end plus 100 us takes that leakage as the target, so the start-up figure reads 0 us.
     - The final current comes from a separately solved live operating point, checked
       against absolute bounds, and the run fails if the ramped current never settles
       within 10 % of it.
     - ``tests/test_startup.py`` (a bias that never starts must fail); row bias_startup.
   * - R2-2
     - high
     - A trim search that knows the simulated corner's RC picks a code that no user can find
       from the pins, so a part at 0.73 of nominal RC could be left at 0.70 of the prototype.
     - A trim procedure that uses only the pins: after 32 clocks, a square wave of 0.4 of full
       scale at the input, steps every 4 clocks, and the mean code jump across 24 steps at code 7. The jump
       falls as the loop slows, so the loop model turns it into the part's RC spread and the
       code is chosen from that. It runs once per process corner at 27 C and 1.8 V, and the
       code is held over supply and temperature.
     - ``tests/test_trim.py``; the dc bench at every corner prints the code it chose. The
       codes land on the fast side of 0.85, by four steps at ff, because the loop model reads
       the circuit's jump as a slower loop. Row function fails at ff_cold for this reason, and
       both stand in ``signoff/pending``.
   * - R2-3
     - medium
     - No configuration reads the drawn core, so a broken integ1 layout would leave every row
       green.
     - A configuration of kind analog for integ1 with DRC, LVS and the ota1 and offset benches
       on the extracted netlist.
     - Not built yet: listed in ``signoff/pending`` until the layout lands.

Third round: the first circuit
------------------------------

The first whole circuit was read netlist by netlist, its dc waveforms were plotted, each
block's shortest bench and the dc bench were run at the crossing corners, and transistor runs
with a -3 dBFS tone measured its SNDR. The crossing corners ff_hot, ss_fast_rc and
ff_slow_rc and the row function_crossings came from this round. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - high
     - The pins-only trim read every low-RC part as nominal and chose code 3 where 7 was due,
       so the loop oscillated at ss_fast_rc (1.2 to 3.2 % error) and missed at ff_cold. Its
       0.4 of full scale step drove the quantizer and op-amps out of their linear range.
     - A procedure that reads the phase of the output codes against two stepped sines of 0.2
       of full scale (codes stay within 4 to 11) at code 12, through a map characterised on
       the transistor modulator (``make trim-map``, ``model/trim_map.csv``).
     - ``tests/test_trim.py``; the dc bench prints the chosen code, the due code and the loop
       factor at every corner; rows function, function_crossings and loop_factor.
   * - R3-2
     - high
     - With 3-bit steps of 8.8 % and a code held from 27 C, a slow part reached 1.05 of the
       prototype at 105 C from RC alone, about 1.1 with the op-amps' slowing.
     - A fourth trim bit (``rc_trim[3:0]``, 0.229 pF in each 5 pF cell, about 4.4 % a step),
       and a code chosen to put the loop factor at 27 C nearest 0.8625, the middle of 0.78 to
       0.97 once the resistor's drift to both ends is taken out.
     - Own row loop_factor (0.78 to 0.97 at all seven corners, from the dc bench's run of the
       unit segment and the ctrim cell at the corner's temperature).
   * - R3-3
     - high
     - At 105 C the transfer lost gain with the loop stable: +2.97 % at -0.6 of full scale
       at tt and up to +12.3 % at ff_hot. ota1's DC gain was 33 dB at ff_hot and 1 dB at the
       end of x1's swing.
     - ota1's feedforward path folded, lvt first-stage cascodes, a first-stage level that
       tracks the pair (Design failures, "ota1 lost its gain hot"). DC gain 62 to 70 dB at
       every corner, held at the ends of the swing.
     - The ota1 bench prints ``dc_gain_db`` and ``dc_gain_swing_db`` at all seven corners;
       row function_crossings at ff_hot and ff_slow_rc.
   * - R3-4
     - high
     - offset_hi missed at every corner (-5.2 to -6.3 mV); ota1's load and CMFB sinks gave as
       much offset as its input pair.
     - Long degenerated load sinks and the first CMFB moved to a share of the tail. The table
       of each device's share is in the note Input offset of ota1.
     - Row offset_hi (30 samples at four corners), 3.4 to 3.7 mV on the schematic with the
       150/4 input pair that the drawn core's bandwidth needed.
   * - R3-5
     - medium
     - x1 reached about 1.16 V a side, past the range of ota1's feedforward pair, which gave
       HD3 and the in-band comb of odd harmonics that looked like a flat floor.
     - x1 scaled down 1.4 times: C1 seven 5 pF cells a side, R12 42.86 kOhm.
     - The dc bench prints x1's and x2's peak; ``make transfer`` (recorded in
       the note DC transfer); ``make sine``.
   * - R3-6
     - medium
     - ota2 was a class-AB symmetrical OTA, not the feedforward op-amp the specification asks
       for, with 45.2 deg of margin at ff_hot.
     - A Miller-compensated gain stage with a feedforward pair into the outputs, fixed
       sources of 12.5 uA a side for the Rz current, and a proportional CMFB.
     - Rows ota2_pm and ota2_cmfb_pm at all seven corners (65.5 deg worst on the schematic);
       the ota2 bench prints ``ugf_mhz`` (11 MHz worst) and ``dc_gain_db``.
   * - R3-7
     - medium
     - At ff_hot the bias gave 7.76 uA, outside the start-up bench's own bound of 2.5 to
       7.5 uA, so bias_startup had no figure there.
     - The bound is taken from the design's spread over the seven corners (3.35 to 7.76 uA)
       with about 25 % beyond both ends: 2.5 to 10 uA. A bias that never starts sits at a few
       nA and still fails.
     - Row bias_startup at all seven corners; ``tests/test_startup.py``; the planted fault
       startup_gate_grounded.
   * - R3-8
     - high
     - Rin and Ru1 each carried one contact head, so drawn as segments Ru1 either missed LVS
       or moved its ratio to Rin by 1.2 %. The leaves held ideal wire-load capacitors.
     - Every core resistor is the unit segment (W = 0.69, L = 83.7): Rin hi one, Rin lo two in
       parallel, Ru1 fifteen in series. The DAC drivers were widened to about 0.5 kOhm, so
       Ru1's drivers balance the range switch (unit current 2.0004 uA against 2.0005 uA from
       Rin at tt). The core's leaves hold no ideal capacitors.
     - LVS in ``signoff/integ1.toml``; the match bench (``make mc``) prints the unit
       currents and both banks' resistance.
   * - R3-9
     - medium
     - The ota1 deck probed a device by name, which an extracted core renumbers, and the
       offset and dc benches included integ1 themselves.
     - Margins from node voltages and a bench replica of the tail source; integ1 comes from the
       sign-off netlist only; rin stays a listed cell for the offset bench's switch banks.
     - Every row of ``signoff/murdel.toml`` runs on the extracted core; ota1_ugf in
       ``signoff/integ1.toml``.
   * - R3-10
     - medium
     - CI would grow to 34 to 37 minutes with the crossing rows, the model and the layout.
     - The trim takes 46 to 59 s of CPU on the schematic instead of 80 to 90 s. The first
       extracted dc run did not finish in 20 minutes, so the dc, offset, transfer and sine
       benches select KLU (Design failures, "The extracted core slowed the dc bench past its
       time-out"), and the drawn core's own sign-off runs beside the modulator's. An extracted
       dc condition still takes 11 to 20 CPU-minutes, and up to 34 at ff_cold, where the
       clock buffer doubles the Newton iterations (Design failures, "The ff_cold dc runs take
       twice the CPU of the other corners"). The dc runs start both integrators at vcm and
       settle for 16 clocks instead of 32, the start-up bench lets its step grow over the
       1 ms ramp, and the ota1 bench's operating point no longer falls back to a transient
       solve.
     - The CI wall time in the README (3950 s, down from 5680 s); still over 30 minutes, so it
       stands in ``signoff/pending``.
   * - R3-11
     - high
     - On transistors the modulator sat 25 to 35 dB under its ideal loop (53.1 dB at tt).
     - Taken apart clock by clock, the error entered at the first integrator as odd harmonics
       of the tone from ota1's falling gain at large outputs (Design failures, "In-band floor of
       the first circuit was ota1's output range"). Fixed by
       the x1 scaling (R3-5) and ota1's gain (R3-3).
     - ``make sine``, recorded in the note Tone runs on transistors at tt and ss_cold.

Supply ramp of the DAC units
----------------------------

Case DR-6 asks whether the DAC drivers conduct from vrefp into vdd while the supply ramps up
with the references already present. The driver wells of dac1_unit and dac2_unit are on vrefp
and the units have no vdd pin, so a unit reaches vdd only through its select. In the extracted
integ1 core every one of the 60 PMOS fingers of the 15 DAC1 units has its body on vrefp, and
no PMOS with a source or drain on vrefp has its body on another net.

The dac_ramp testbench holds vrefp at 1.3 V and vrefn at 0.1 V through 10 Ohm from t = 0 and
ramps vdd from 0 V to the corner's supply in 1 us and in 1 ms. The selects either follow vdd
through 100 Ohm, as a logic output on vdd that is high, or are held at 0 V. The virtual
grounds and the integ1 inputs are held at vcm through 100 Ohm. The sign-off netlist holds
dac1_unit only inside integ1, so the 15 DAC1 units are reached through the extracted core,
all on one select, with ota1 held off and the hi range chosen. One dac2_unit sits beside it.

We ran ``make dac-ramp`` at all seven corners (28 runs, 13 CPU-minutes), on the DAC drivers as resized for equal select and deselect delays (the note on the DAC units' deselect edge). The currents below
are the total drawn from vrefp by the 15 DAC1 units and the DAC2 unit, with the selects
following vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled (uA)
     - Peak, 1 us ramp (uA)
     - Peak, 1 ms ramp (uA)
     - Worst peak over settled
     - vdd at the 1 us peak (V)
     - DAC1 unit peak (uA)
     - DAC2 unit peak (uA)
   * - tt
     - 15.4
     - 90.6
     - 27.2
     - 5.9
     - 0.81
     - 5.94
     - 1.50
   * - ss_hot
     - 13.2
     - 138.9
     - 85.6
     - 10.5
     - 0.81
     - 9.22
     - 2.52
   * - ss_cold
     - 14.2
     - 70.9
     - 14.2
     - 5.0
     - 0.90
     - 4.73
     - 1.44
   * - ff_cold
     - 18.3
     - 75.0
     - 20.0
     - 4.1
     - 0.82
     - 4.96
     - 1.05
   * - ff_hot
     - 17.1
     - 424.4
     - 414.1
     - 24.9
     - 0.80
     - 27.88
     - 6.25
   * - ss_fast_rc
     - 18.9
     - 64.3
     - 18.9
     - 3.4
     - 0.90
     - 4.29
     - 1.20
   * - ff_slow_rc
     - 12.8
     - 426.6
     - 410.3
     - 33.4
     - 0.80
     - 27.98
     - 6.80

The results are:

* With the selects held at 0 the vrefp current stays within 0.8 % of its settled value from
  vdd = 0 onwards, at every corner and both ramp lengths. The 0.7 to 0.8 % at the hot corners
  is the virtual grounds pulled down by rin's wells (below). With those wells tied to the
  virtual ground in a scratch run of the schematic at ff_hot, the excess fell to 0.001 %.
* No more than 0.006 nA flows from the selects into vdd in any run.
* With the selects following vdd the peak comes while vdd, and so each select, is between
  0.74 and 0.90 V. Both devices of each driver conduct there, so the excess flows from vrefp
  to vrefn and not into vdd. At the fast hot corners it holds for the 1 ms ramp as well, about
  28 uA a DAC1 unit. At ss_cold and ss_fast_rc the drivers never conduct together on the 1 ms
  ramp, and the 1 us peaks there are mostly the charge of the unit nodes.

The failure of case DR-6, vrefp current into vdd through a forward-biased driver well, is not
present at any corner. With the selects held low the units also keep their settled current
throughout the ramp. With the selects high during the ramp the drivers' crowbar current makes
the peak 25 to 33 times the settled current at ff_hot and ff_slow_rc (up to 0.43 mA from
vrefp). Either the vrefp source must supply that during power-up, or the selects must be
held low until vdd is up. Neither is decided yet.

The same runs show a separate path into vdd. rin's PMOS switches have their wells on vdd, so
while vdd is below the virtual grounds their junctions conduct from the held virtual grounds
and inputs into vdd: 99 to 103 uA at the hot corners, 2.95 uA at tt and 0.02 uA at the cold
corners, with the selects in either state. It does not depend on vrefp, and it vanished in
scratch runs of the schematic at tt and ff_hot with those wells tied to the virtual ground. In the modulator
the virtual grounds are not held while ota1 is off and an input reaches the switches through
its bank resistor, so the current will be smaller, but an input or vcm that is present
before vdd does forward-bias these wells.
