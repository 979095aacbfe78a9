Design failures
===============

Each failure met while building Murdel is kept here with its cause and fix.

XSPICE bridges slowed the whole-modulator bench threefold
---------------------------------------------------------

The first dc runs took about three times the timepoints of the same deck without the DWA.
The cause is that ngspice sets the truncation-error factor to 1 as soon as an XSPICE
device is in the circuit, and the adc_bridge, d_cosim and dac_bridge instances are such
devices. Every DWA event lies on a clock edge, which is a breakpoint of the clock source
anyway, so the deck restores ``.options xtrtol=7``. A 20-clock run gave the same codes
with the default and with a 5 ns maximum step.

RC trim range too narrow for the kit's slow corner
--------------------------------------------------

The first ctrim cell switched too little capacitance to bring a part at 0.73 of nominal RC
back to 0.85 of the prototype. The fixed part was cut to 0.75 of the 5 pF cell and the
three binary MIM units were sized for 0.0915 of it a step, so the cell spans 0.75 to 1.39
of 5 pF. The sizes were checked with an ngspice AC run at codes 0, 3 and 7 (3.76, 5.14 and
6.97 pF at tt).

Condition values arrive as floats
---------------------------------

The dc bench refused ``range_lo`` when signoff passed it as ``0.0``. The value is now read
as a number and must be exactly 0 or 1, and anything else stops the run with an error.

Trim jump read by the circuit differs from the loop model
----------------------------------------------------------

The trim procedure turns the mean code jump into an RC spread through the loop model. The
first whole-modulator runs gave jumps far from the model's (6.2 with a copy of ota1 in place
of ota2, then 1.5 and 3.3 with the first cuts of ota2), and the search chose code 0 at tt.
Three causes were found in the circuit and fixed, each described below: the first ota2 was
too weak for the direct path through Rz, the comparators' kickback compressed the codes,
and ota2's output common mode sat 100 mV low, which the quantizer turns into a compressed
transfer. A fourth cause lay in the procedure. Both op-amps' common modes take about 24
clocks to settle after the operating point, so the first steps were read with a compressed
quantizer. The procedure now waits 32 clocks before its first step.

With these fixes the circuit's jumps at the trim conditions are 4.25 at tt, 2.21 at ss and
5.08 at ff (the first whole CI run), where the loop model gives 5.2, 3.5 and 8.3 for the RC
that the kit gives at each corner (1.00, 1.26 and 0.77 of nominal, from an ngspice run of a
resistor and a MIM capacitor). The search therefore chooses codes 2, 0 and 3 where 3, 1 and
7 are due. At ff_cold the loop then sits near 0.67 of the prototype, past the stability
edge, and row function fails there.

Seeding the model with the circuit's state at one clock and comparing the next clocks shows
where the difference lies. Each integrator of the circuit moves 4 to 10 % less per clock than
the ideal one of the model, with either ota2 or a copy of ota1 in its place, and the jump is
steep in the loop's speed, so these few percent move the estimate by 10 to 25 %. Single-pole
op-amps of 20 and 26 MHz in the model account for only part of it. Other statistics of the
same step response (the jump over two or three clocks) were compared with the model and gave
no consistent fit, so the procedure was left as it is. The residual stands in
``signoff/pending``.

Start-up pull-up stopped the simulator at ss
--------------------------------------------

The bias's weak pull-up on the start-up node was first drawn 20 um long, and ngspice
stopped at the ss corners with "Pclm is not positive". It is now 15 um long, which still
draws under 1 uA at tt.

Start-up device stacked three junctions at ss_cold
--------------------------------------------------

The start-up device MS1 first ran from vbp to vbn, so the PMOS diode, MS1 and the NMOS
diode sat in series across the supply. At ss_cold that needs about 1.8 V against 1.62 V,
vbn stopped at 0.56 V, too low for MS3 to turn MS1 off, and the reference sat at 54 nA. The
startup bench read it as never settled. MS1's source now goes to vss.

Bias current 5 % low under signoff's simulator settings
-------------------------------------------------------

signoff runs ngspice with ``ngbehavior=hsa``, which gave the bias 5 % less current than
plain ngspice (4.89 against 5.15 uA). Scratch decks now use the same start-up lines, and
R1 of the bias was resized from 76 to 74 um under them.

First ota2 had too little gain
------------------------------

The first cut of ota2 reached 27.5 dB. The lvt PMOS at L = 0.5 has an Early voltage near
1.25 V, and 1 MOhm CMFB sense resistors loaded the outputs. Longer feedforward devices,
4 MOhm sense resistors and a cross-coupled load on the first stage brought it to 41 dB.
A cross-coupled ratio of 0.7 then put the first-stage pole into the crossover (34 deg), so
the ratio is 0.5.

The ota2 bench swept code 0 twice
---------------------------------

A vector set in the operating-point plot was not visible after the first AC plot, so the
trim pins stayed at 0 V in the second sweep. The level is now kept in a control variable.

Second op-amp too weak for the direct path
------------------------------------------

In the running modulator, ota2's virtual ground swung by up to 0.1 V while its output
swung by 1.2 V differential, a gain of only 12 to 25 at swing. The direct path carries the
whole integrator current through Rz, so ota2 must deliver about 12 uA per side while holding
its virtual ground, and the first cut's class-A output with 2.5 uA sinks could not. The
second cut is a class-AB symmetrical OTA (44 dB and about 17 uA per side at tt in open-loop
decks, 83 uW in the ota2 bench at tt) instead of the plan's 50 uW. The total at tt stays under the 400 uW limit.

Comparator kickback compressed the codes
----------------------------------------

With x2 driven through 5 kOhm, as ota2 drives it at the decision instant, the flash read
13 and 2 where 14 and 1 were due. Each input node drove 15 input gates of W = 4, L = 1, and
the tail's fall coupled their channel charge into the input while the comparator decided.
The input devices are now W = 0.5, L = 0.5, and the clocked tail is split into a minimum
clock switch below a long limiter with its gate on vdd, so the pair sources ramp over a few
ns instead of falling at once.

Quantizer transfer compressed by a common-mode offset
-----------------------------------------------------

Each pair of a 4-input comparator compares one side of x2 with its own ladder tap, so a
common-mode difference between x2 and the ladder (0.7 V) adds to one pair and subtracts from
the other. The pairs are linear over only about 50 mV, so the 100 mV that the second ota2
left on x2 compressed the transfer by 2 to 3 codes at the ends. ota2's CMFB now has a slow
integrating path beside the fast one, and x2's common mode holds within 15 mV of vcm in the
running modulator at tt and ss_cold.

Quantizer deck step too long for the latch
------------------------------------------

With the smaller comparator, the quantizer threshold deck read false trips on some
comparators. At the start of regeneration ngspice flipped the SR latch within one long step.
The deck's maximum step is now 2 ns, and the thresholds read within 10 mV of their targets at
tt. The dc bench keeps 50 ns, and its codes agree with x2 and the measured thresholds on every
clock after settling except within 15 mV of a threshold.

Input offset over the budget once the real bias fed ota1
--------------------------------------------------------

With a bench current source in place of the bias block, the offset bench gave a 3-sigma
bound of -4.2 mV at ss_cold. With the bias block, as in the modulator, the second whole CI
run gave -5.2 to -6.3 mV at the four corners, with ota1's own offset at a sigma of 0.83 to
0.91 mV against the 0.55 mV of the budget. Four times the area in ota1's load sinks (M5, M6)
made it worse at ss_cold (sigma 2.5 mV in ``signoff sim signoff/murdel.toml offset --corner
ss_cold``), and the same in the CMFB sinks M7 and M8 cut the first CMFB loop's margin to 40
deg at ss_cold. Both were reverted. The row stands in ``signoff/pending`` until the
contributions of each device are measured.

In-band floor of the first circuit was ota1's output range
-----------------------------------------------------------

The first whole circuit reached only 53 to 55 dB of SNDR at -3 dBFS, where the ideal loop
gives 88 dB. Its in-band spectrum looked like a flat floor in short runs. A 2048-clock run at
tt (hi range, code 2, the dc bench's deck with a sine source) was taken apart clock by clock:
the charge that C1 gained in each clock was fitted to the input and the two DAC codes of that
clock, and the residue was referred to the input. Its spectrum matched the output's from 10 to
48 kHz within 0.5 dB, so the error entered at the first integrator. It was a comb of odd
harmonics of the tone (HD3 -57 dBc, then the 5th, 7th and 9th), and the residue followed a
polynomial in x1 together with the virtual-ground voltage, which is what a gain of ota1 that
falls at large outputs gives. x1 reached 1.04 V a side, past the range of ota1's feedforward
pair.

x1 was scaled down by 1.4 (C1 from five to seven 5 pF cells a side, R12 from 60 to
42.86 kOhm), which keeps a1 c, a2 and rho. The same run with the old ota1 then gave 74.8 dB
with HD3 at -78 dBc and x1 between 0.34 and 0.93 V a side, and the first integrator's residue
still matched the output at HD3. The rest is ota1's gain over its swing, which is covered by
the ota1 bench's DC gain figure.

Slow CMFB path of ota2 wound up at the operating point
------------------------------------------------------

The feedforward redesign of ota2 first kept the second cut's slow integrating CMFB path beside
a stronger fast path. The operating point left the integrating node at 0 V, and its charging
current of tens of nA into 2 pF took about 50 clocks to bring x2's common mode from 450 to
600 mV back to vcm. The slow path was removed. The fast path now takes half of each
first-stage branch current, which holds the output common mode within 693 to 707 mV at all
seven corners and settles in about 10 clocks.

Mixed finger widths moved ota2's sink ratio
-------------------------------------------

A 1 um diode mirrored into 5 um sink fingers gave a ratio of 11.4 at tt and 9.6 at ff_hot, so
the CMFB ran out of range and left the output common mode 69 mV high at ff_hot and 68 mV at
ff_slow_rc. Every NMOS mirror of ota2 is now built from 1 um fingers.

A load capacitor could not compensate ota2
------------------------------------------

Without Miller capacitors the new ota2 crossed at 38 MHz with negative phase margin. Rz's
64 kOhm load and about 0.2 pF put the output pole near 16 MHz, and a crossover at 12 MHz set
by a load capacitor would have needed several pF. Miller capacitors of about 0.1 pF with
85 kOhm nulling resistors split the poles instead, and the outputs carry no load capacitor.

Command benches ran ngspice in its plain mode
---------------------------------------------

The dc bench wrote a start-up file with only the thread count, so its runs left out the
compatibility mode (``ngbehavior=hsa``) that signoff gives its decks. In that plain mode ota2's
output common mode reads 19 mV low at ss_cold and its margin about 10 deg lower, so the block
benches and the modulator disagreed. The command benches now write the same start-up lines
as the decks.

Trim phase of a 12-clock tone flattened for fast loops
------------------------------------------------------

The second trim procedure reads the phase of the output codes against a small stepped sine.
On the first op-amps the phase of a 12-clock tone stayed between -20 and -23.5 deg for loop
factors of 0.80 to 0.93, about 20 deg per unit of ln(loop factor) against 45 in the ideal
model, and that is where fast parts sit. A jitter of 1 deg was worth 5 %. An 8-clock tone was
added, whose phase moves by 70 to 90 deg per unit there.

Trim phase of the 8-clock tone spread with process for slow loops
-----------------------------------------------------------------

Measured at code 15, slow parts sit at loop factors of 1.54 to 1.59, where ss and ff
transistors gave phases up to 22 deg apart at the same RC. The procedure now measures at code
12, which keeps the kit between 0.82 and 1.44, and the map is fitted on tt, ss and ff
transistors together.

Trim run started from railed integrators
----------------------------------------

The operating point has no DC feedback around either integrator, and the DWA holds every
select low for the first clock, so the codes sat at 15 for four clocks and ota2's common mode
took about 20 clocks to recover. The trim deck now starts x1 and x2 at vcm and drops the
first 16 clocks.

Single-tone trim phase locked to the quantizer's pattern
--------------------------------------------------------

With one periodic tone the codes lock into a pattern of 8 or 12 clocks, so the phase error
does not average out over a longer window. The procedure averages the estimates of two tones,
which cut the worst error in the loop model from 5 to 3 %.

ota1 lost its gain hot
----------------------

At 105 C the modulator's transfer lost gain with the loop stable (+2.97 % of full scale at
-0.6 at tt, up to +12.3 % at ff_hot). ota1's DC gain was 50 dB at tt and 33 dB at ff_hot, and
1 dB at the end of x1's swing there. The feedforward pair drove the outputs directly, so it
left saturation above vcm + abs(Vt), about 0.78 V at ff_hot, and its short channel loaded the
outputs. The L = 10 cascode-bias diode also rose to 1.47 V at ff_hot, which put the
first-stage cascode in triode, and the fixed first-stage level left the input pair 0.26 V.
The feedforward path is now folded, the first-stage cascodes are lvt devices on vbn, and the
first-stage level comes from a wider vref1 diode. ota1's DC gain is 63 to 70 dB at every
corner and holds at the ends of the swing, and ff_hot reads 0.16 % at -0.6 of full scale.

ota1's offset came from its sinks
---------------------------------

The load sinks and the first CMFB sinks had 0.43 and 0.16 of the input pair's
transconductance, so together they gave as much offset as the pair. The sinks are now long
devices over 20 kOhm res_high_po degeneration, and the first CMFB controls a share of the
input tail, where its mismatch moves only the common mode. The table of shares is in the
note Input offset of ota1.

The ota1 bench read the replica's current as ota1's
---------------------------------------------------

The bench replica of the tail source shared ota1's supply, so the reported power included its
20 uA. The replica now has a supply of its own.

DC gain of ota1 was hard to read in the integrator
--------------------------------------------------

The 1 kH inductors that closed the DC path loaded the outputs with Rin and the DAC, about
20 kOhm a side, so the bench could not read the op-amp's own gain. A bench servo behind a
1 GOhm filter failed to converge under gmin stepping, feeding the outputs back through a
buffer latched the input pair off at ss_cold, and DC sweeps converged to wrong points. The
bench now holds the outputs with a servo behind a 1 Ohm, 1 MF filter and reads the gain from
two transfer-function runs at each point.

Low-current mirrors of ota1 missed their ratio
----------------------------------------------

Single-finger copies at L = 2 of the 4 um-finger reference were 30 % off, so every 2.5 uA
mirror is kept at L = 1 with two fingers.

ota1's output common mode rose at ss_fast_rc
--------------------------------------------

With the new ota2 and DAC units in the netlist, ota1's output CMFB ran out of range at
ss_fast_rc and the outputs sat at 0.84 V. The fixed fold sink was removed, so the CMFB sink
carries the whole fold current.

Offset samples left the bench's output window
---------------------------------------------

One sample in 30 left the offset bench's 0.55 V output window at tt, ss_cold and ff_cold,
because the sink and tail mismatch moved the first stage's level and, through the second
stage, the outputs. The first CMFB's share of the tail was made three times larger and the
output CMFB sink wider.

The extracted core slowed the dc bench past its time-out
--------------------------------------------------------

The first dc run on the extracted core did not finish in 20 minutes, and its trim run alone
took 483 s of CPU against 59 s on the schematic. The extraction adds about 6,600 wiring
capacitors, most of them between nets, and gives each of the core's 408 transistor fingers and
dummies an instance of its own.
A quarter of the trim run at tt took 161 s with ngspice's default sparse solver, 118 s with
every coupling capacitor moved to ground, 90 s with KLU and 86 s with both. The coupling
capacitors are kept, and the dc, transfer, sine and offset benches select KLU. An offset sample
of the extracted core then takes 50 s instead of 139 s, with the same figures to nine digits.
The schematic run of the trim deck takes 33 s with KLU. The ota1 deck keeps the sparse solver
(see below).

The quantizer bench read latch pulses as decisions
--------------------------------------------------

At ff_hot the bench gave comparator 13 a threshold of 386 mV against 480 mV. Just under its
threshold the comparator's latch pulses high for about 1.5 ns right after the rising clock
edge, and the bench took the first rise of the output as the decision. The DWA reads the
thermometer code at the falling edge, so the pulse never reaches a DAC. The bench now counts a
rise only if the output still holds 10 ns before the next falling edge, and ff_hot reads a
worst threshold error of 10 mV. The same bench also ran past its 10-minute time-out at tt, so
it now has 30 minutes.

ota1 missed 12 MHz extracted at the slow corners
------------------------------------------------

ota1's unity-gain frequency in the integrator is the feedforward transconductance over about
4.5 pF on each virtual ground, and the 800 um2 input pair was a large part of that load. The
extraction took another 15 to 20 %, so the drawn core read 11.60 MHz at ss_hot and 10.71 MHz at
ff_slow_rc. The pair is now 150/4 (600 um2) and the feedforward tail 71 uA instead of 61 uA.
The schematic reads 15.7 to 29.5 MHz over the seven corners and the extracted core 14.18 MHz at
ss_hot and 12.97 MHz at ff_slow_rc. The offset bound rose from 3.0 to 3.3 mV to 3.4 to 3.7 mV.
Cutting C1 and C2 of the compensation instead dropped the phase margin to 56 deg, and a tail of
81 uA latched the operating point.

KLU latched the ota1 bench's servo
----------------------------------

With KLU selected, the ota1 bench's operating point at ss_cold settled with the servo at
+3.5 V, both virtual grounds driven to the rails and both pairs off, with the old and the new
ota1 alike. At ss_fast_rc only the later analyses, which solve the operating point again, hit
it. The sparse solver finds the balanced point, so the ota1 deck keeps it. Node sets on the
servo and the virtual grounds found the balanced point under KLU but crashed the transfer-
function analysis.

The ota1 bench lost its operating point extracted at ss_fast_rc
---------------------------------------------------------------

On the extracted core at ss_fast_rc the first operating point converged only by source
stepping, and every later analysis, which solves it again, failed gmin and source stepping.
ngspice then fell back to a transient operating point, which left ota1 in another state, and
the DC gain analysis divided by a transfer function of -1e-13 ("argument out of range for db").
The schematic needs true gmin stepping at the same corner. The bench servo had a gain of 1000,
so with ota1's 70 dB inside it the DC loop gain was about 10^6. At a gain of 100 every analysis
converges by source stepping, and the run gives 22.56 MHz, 76.8 deg, a CMFB margin of 53.4 deg
and a DC gain of 69.5 dB. Raising ngspice's iteration and stepping limits alone, or with the
lower gain, ended in the transient fallback, and removing the quantizer load did not cure it.
Each of the run's 15 operating points still took up to a minute of stepping, so the deck now
sets node sets near the balanced point. A whole run then takes about 30 s at ss_cold and
ss_fast_rc instead of 13 to 14 minutes. ngspice's transfer-function analysis crashes with node
sets (signal 11), so the DC gain now comes from an AC analysis at 1 nHz driven from the servo's
set point. On the schematic it gave the transfer function's figure to 1e-7 dB, and on the
extracted core at ss_cold, tt, ff_cold and ss_fast_rc the same figures as before to 0.05 dB.

The ff_cold dc runs take twice the CPU of the other corners
-----------------------------------------------------------

An ff_cold dc condition took about 2,200 s of CPU against 800 to 980 s at the other corners,
and it sets CI's wall time. Forty clocks of the dc deck with ``rusage all`` gave these counts.

=================================== ========== =========== ========
Run (40 clocks)                     Iterations Time points CPU (s)
=================================== ========== =========== ========
ff_cold, extracted                  62,080     6,046       231
ff_cold, schematic                  60,459     5,815       81
ff, 1.98 V, 27 C, schematic         21,508     3,973       30
tt, extracted                       21,166     4,174       93
tt, schematic                       21,611     4,130       34
=================================== ========== =========== ========

So the cold fast part needs about ten Newton iterations a time point instead of five, with
or without the extraction. Gear integration (58,902), ``itl4=30`` (60,459), ``reltol=2e-3``
(66,436) and the sparse solver (61,070) left it there. The extra points gather 7 to 10 ns
after the rising clock edge. The quantizer alone shows it. With a 2 mV a clock ramp over
40 clocks it took 43,188 iterations at ff_cold against 17,731 at 27 C. A 1 Ohm link from the
pin's 1 ns clock edge in place of the clock buffer brought it to 18,568, and a 200 ps strobe
from a source to 22,715. The buffer driven by a 100 ps pin edge took 28,305. Resizing the
buffer's first or last stage changed nothing (43,548 to 45,302). The clock buffer's inverter
chain switching on a 1 ns pin edge is what costs the extra iterations. With a 200 ps pin edge
the 40 clocks of the whole ff_cold schematic deck took 40,423 iterations on 5,136 time points.
The buffer works with either edge. The whole-modulator benches now drive the clock and input
pins with 200 ps edges, and the ff_cold dc condition at -0.6 in the hi range took 1,125 s of
CPU for its 273 clocks against 2,318 s in the CI run of e7ad245, with the same mean code
(``signoff sim`` of the dc bench at that condition). The trim procedure keeps 1 ns edges,
because its map was made with them. With 200 ps edges its ff_cold run read phases 1.3 deg
apart from the 1 ns run and chose code 12 instead of 13.

The model's characterisation stepped gmin at every operating point
--------------------------------------------------------------------

The first characterisation deck loaded ota2 with the real quantizer, as the ota1 bench does.
Every one of its 20 operating points then stepped gmin (87 steppings in one run), and the
model bench took 159 s at tt on the schematic core. The comparators' SR latches at a held
clock give the operating point two solutions. A 75 fF capacitor a side in place of the
comparators' inputs, with the ladder alone for the thresholds, brought the bench to 67 s.

On the extracted core each state still took about 1,200 Newton iterations, with gmin stepping,
so the 19 states of the DAC units, input paths and DAC2 took 123 s of CPU at ss_hot even as one
DC sweep (22,170 iterations). Node sets near the ota1 bench's balanced point, under the
extraction's names of ota1's inner nets, brought that sweep to 387 iterations and 6.4 s, but
they served the ss corners only. A first run that solves the operating point alone now gives
the node sets, and the whole characterisation takes about 80 s at tt. At ff_cold the states
still step gmin and the characterisation takes 403 s, as the dc runs there take twice the CPU.
Allowing 300 iterations a point (``itl2``) instead of 50 took the states sweep of ff_cold
sample 1 of the CI run of e7ad245 from 142 s to 48 s, but that of sample 2 from 130 s to
321 s, where the states step gmin anyway after the longer tries, so the default stays.

The model clipped its states far inside the op-amps' range
-----------------------------------------------------------

The model first clipped each output where the op-amp's incremental gain had fallen to half
of its balanced value. That put ota1's range at 0.48 V at tt and 0.52 V at ss_cold, below the
0.54 to 0.60 V that x1 reaches at -3 dBFS, and the model gave 56 dB at tt and 48.9 dB at
ss_cold (code 0), where the transistors reach 81.95 and 78.14 dB. The gain falls gradually
there and the loop still works, so the model now clips only where the incremental gain falls
to 1 (0.80 V for ota1 and 0.91 V for ota2 at tt).

The noise analysis printed nothing after the earlier analyses
--------------------------------------------------------------

In the characterisation deck ``noise1.inoise_spectrum`` was not found once AC and DC
analyses had run before the noise analysis, and the bench stopped. The density is now read
from ``inoise_total`` of the current plot, over the 1 to 24 kHz band.

The model is 4 to 6 dB more optimistic than the transistors
-----------------------------------------------------------

With the code, tone and length of the transistor tone runs the first model gave 87.84 dB at
tt and 86.96 dB at ss_cold against 81.95 and 78.14 dB, and missed the transistors' HD2 and
HD3 by 15 to 20 dB. The kit's high-resistance poly has no voltage coefficient in its model,
so the input resistors could not be the cause. A differential circuit without mismatch gives
a second harmonic only through something that is not symmetric, and each DAC unit is not,
because its second leg is driven from its first. A unit switched into held virtual grounds
lags its deselect edge by 31 ps more than its select edge at tt (schematic core), and every
unit that switches then leaves the same charge whichever way it goes. The model now takes
both delays of a DAC1 and a DAC2 unit from a transient run, and each op-amp's compression
from its output sweep. It gives 85.62 and 84.40 dB, with HD2 6 dB short of the
transistors'. This is still open after three versions (Error-and-noise model, The model
against the transistor tone runs).

The noise analysis took 40 s on a failed operating point
---------------------------------------------------------

In the characterisation deck the noise analysis's own operating point failed dynamic and true
gmin stepping and source stepping, and ngspice then found it by a transient, about 40 s at tt
on the extracted core. The DC sweeps before it converge on the same circuit, and complete node
sets from a solved operating point did not help. The deck now switches straight to the
transient operating point for the noise analysis (``optran 0 0 0 100n 10u 0``) and back after
it, which takes 8 s and gives the same density to 2e-5.

The DAC units' deselect edge lagged their select edge
------------------------------------------------------

The model's DAC edge run on the extracted core showed each DAC1 unit's current lagging a
deselect by 79 to 194 ps more than a select (tt 144, ss_cold 194, ss_hot 109, ff_cold 157,
ff_hot 79 ps, mismatch off), and a dac2_unit by 92 to 418 ps more. Every unit that switches
then leaves the same charge whichever way it goes, and DWA switches 15 - abs(k1 + k2 - 15)
units a clock, so the model put HD2 at -80.5 dBc and the SNDR at 78.4 to 79.8 dB over the
eight tt samples of the model bench. The cause is in the driver. legp is driven from sel by
the first inverter and drives the second inverter as well as its own Ru chain and about
57 fF of wiring. Its NMOS sees 1.7 V of gate drive from sel and its PMOS only 1.3 V, so legp
falls much faster than it rises, and the slow rise delays the second leg too. We now size the
first inverter so that legp rises as fast as it falls, 2 x 3.75 um PMOS and 1.75 um NMOS in
DAC1 (from 2 x 3 um and 3 um) and a 1.68 um PMOS in DAC2 (from 0.84 um). On the redrawn core
the DAC1 skew is -51 to +54 ps over the same corners (tt +23, ss_cold +10, ss_hot -51, ff_cold
+54, ff_hot -36) and the DAC2 skew -46 to +50 ps. The 8192-clock tt tone run on transistors
(schematic core, code 6) rose from 81.95 to 84.54 dB, with HD2 from -86.3 to -91.2 dBc, and
the ss_cold run from 78.14 to 83.21 dB (code 1, HD2 -82.2 to -90.9 dBc). The
narrower first NMOS changes the legs' on-resistance, and the worst offset_hi moved from -4.03
to -4.78 mV (ss_cold, CI runs of e7ad245 and 18c0912), so its margin is now 0.22 mV. The spread left is the PMOS to NMOS strength
ratio over temperature, and driving both legs from their own matched inverters would remove
more of it, at four more devices a unit.

The ota1 bench stepped gmin at 1.98 V
-------------------------------------

The node sets above were taken at ss_cold. At ff_cold and ff_slow_rc every one of the run's 10
operating points still failed Newton and stepped gmin (900 to 1,600 iterations each, 125 to
169 s of CPU a run, and 691 s in a loaded CI run). ota1's vc1 hangs from vdd through a
diode-connected PMOS, so its fixed guess of 0.46 V was 0.36 V off at 1.98 V. Even exact values
on every op-amp and bias node failed until the selected DAC1 legs and the quantizer's strobe,
which sit at a rail, were set as well. The deck now sets vc1 from vdd and sets those nodes.
Every operating point converges directly in 19 to 53 iterations, and a corner takes 13 to 20 s
of CPU with the same figures (phase margins within 0.004 deg, ugf within 0.006 %). Node sets on
every DAC leg and the whole clock chain doubled the load time, so only these are kept.

The characterisation's operating points step gmin at ff_cold
--------------------------------------------------------------

On the extracted core at ff_cold every DC operating point of the characterisation's loop deck
steps gmin (1,200 to 3,400 iterations each), even a 1 pA step from a solved point, so one
characterisation takes 520 to 590 s of CPU. A higher iteration limit (``itl2=400``), KLU, a
shunt conductance (``gshunt=1e-14``), a looser abstol and plain behavioural sources in place of
the polynomial ones all left it there, and the device or node behind it is not found. Reading
the output ranges from a held current staircase in a transient, with the closure inductors
replaced by 0 V sources, took that part from about 320 s to 7 to 19 s and the characterisation
to 211 to 251 s. The ranges agreed within 0.007 %, but ota2's compression tables moved by up to
12 % on values of a few microvolts at tt, and with them the model's SNDR by up to 0.9 dB a
sample and its dc mean code by one count at two samples. The model's tone figures move as much
for a 1 ppm change of ota1's offset, yet that is more than a tenth of the rows' margins, so the
staircase was not kept. The states sweep and the AC operating points at ff_cold stay open.

The tone runs' tolerance hid 1.5 dB of distortion
-------------------------------------------------

The tone bench took the dc bench's tolerance, ngspice's default reltol of 1e-3 and a 50 ns
maximum step. At tt over 2048 clocks on the core's schematic it gave 79.24 dB, and with
reltol 1e-4 and a 25 ns step 77.72 dB, HD3 rising from -87.8 to -83.9 dBc (Tone runs on
transistors, the simulator's own floor). The tone bench now defaults to the tighter setting,
which doubles its CPU time. The dc bench keeps the default. Its mean codes were not run at the
tighter setting.
