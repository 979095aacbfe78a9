ota1 loop gain inside the first integrator
.include ../spice/integ2.spice
.include ../spice/quantizer.spice

* SUPPLIES AND REFERENCES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 10
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 10
vcmr vcm_src 0 {vcm}
rcm vcm_src vcm 100

* BIAS
* The bias block feeds both op-amps, so ota1 runs at the corner's real current. It and integ2
* have a supply of their own, so idd_ua is ota1's current alone.
vsup2 vdd2_src 0 {vdd}
rsup2 vdd2_src vdd2 1
xbias ibias ib2 vdd2 0 bias

* INPUTS AND CONTROLS
einp vinp_src vcm_src servo_dc 0 0.5
rinp vinp_src vinp 50
einn vinn_src vcm_src servo_dc 0 -0.5
rinn vinn_src vinn 50
vlo range_src 0 0
rlo range_src range_lo 100
vhi high_src 0 {vdd}
rhi high_src high 100
* DAC code 7, rc_trim 5
rsel14 0 sel14 100
rsel13 0 sel13 100
rsel12 0 sel12 100
rsel11 0 sel11 100
rsel10 0 sel10 100
rsel9 0 sel9 100
rsel8 0 sel8 100
rsel7 0 sel7 100
rsel6 high sel6 100
rsel5 high sel5 100
rsel4 high sel4 100
rsel3 high sel3 100
rsel2 high sel2 100
rsel1 high sel1 100
rsel0 high sel0 100
rtrim0 high trim0 100
rtrim1 0 trim1 100
rtrim2 high trim2 100
rtrim3 0 trim3 100

* FIRST INTEGRATOR
xint vinp vinn vgp vgn op on sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 range_lo vrefp vrefn vcm ibias vdd 0 integ1
xc1p0 vgp outn trim0 trim1 trim2 trim3 0 ctrim
xc1p1 vgp outn trim0 trim1 trim2 trim3 0 ctrim
xc1p2 vgp outn trim0 trim1 trim2 trim3 0 ctrim
xc1p3 vgp outn trim0 trim1 trim2 trim3 0 ctrim
xc1p4 vgp outn trim0 trim1 trim2 trim3 0 ctrim
xc1p5 vgp outn trim0 trim1 trim2 trim3 0 ctrim
xc1p6 vgp outn trim0 trim1 trim2 trim3 0 ctrim
xc1n0 vgn outp trim0 trim1 trim2 trim3 0 ctrim
xc1n1 vgn outp trim0 trim1 trim2 trim3 0 ctrim
xc1n2 vgn outp trim0 trim1 trim2 trim3 0 ctrim
xc1n3 vgn outp trim0 trim1 trim2 trim3 0 ctrim
xc1n4 vgn outp trim0 trim1 trim2 trim3 0 ctrim
xc1n5 vgn outp trim0 trim1 trim2 trim3 0 ctrim
xc1n6 vgn outp trim0 trim1 trim2 trim3 0 ctrim

* DC SERVO
* A bench amplifier sets the differential input so that the outputs sit vtarget apart, as the
* second DAC's current through R12 sets them in the modulator. The virtual grounds then sit
* where the input resistors and the DAC hold them, and R12 is the outputs' only DC load. The
* filter (1 Ohm into 1 MF) leaves every loop in the sweeps to the op-amp. Its resistor is kept
* small because gmin stepping loads every node and would open a high-impedance filter. At a
* gain of 1000 the operating point of the extracted core at ss_fast_rc failed every stepping
* method; at 100, with the op-amp's own gain inside it, the servo's DC loop gain is still about
* 10^5.
vtarget target 0 0
bservo servo 0 v = 1e2*(v(target) - v(outp) + v(outn))
rservo servo servo_dc 1
cservo servo_dc 0 1meg

* SECOND INTEGRATOR
* The real integ2 with its op-amp loads the first integrator's outputs through R12. A 1 kH
* inductor across each C2 closes ota2's DC loop through Rz for the operating point.
xint2 outp outn x2p x2n sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 trim3 trim2 trim1 trim0 vrefp vrefn vcm ib2 vdd2 0 integ2
ldc2p xint2.vg2p xint2.zp 1k
ldc2n xint2.vg2n xint2.zn 1k
vclk clk_src 0 0
rclk clk_src clk 100
xq x2p x2n clk therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 vrefp vrefn vdd2 0 quantizer

* TAIL REPLICA
* Extracted devices are renumbered, so the tail's saturation voltage is read from a bench copy
* of the fixed tail source (MB1) with the same gate, source and drain voltages. The copy has a
* supply of its own, so that vsup reads ota1 alone.
vsuprep vddrep 0 {vdd}
etail tail_copy 0 xint.xota.tail 0 1
xtailcopy tail_copy ibias vddrep vddrep sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* LOOP BREAK
* Differential loop: voltage and current injection at the op-amp outputs (Tian).
* Common-mode loops: both CMFB loops close inside the op-amp, so each is read from the
* impedance at its sensed node with the control node free and then held by a 1 F capacitor:
* T = Zopen/Zclosed - 1 (Blackman).
vip op outp dc 0 ac 0
vin on outn dc 0 ac 0
iip 0 op dc 0 ac 0
iin 0 on dc 0 ac 0
ixp 0 xint.xota.xp dc 0 ac 0
ixn 0 xint.xota.xn dc 0 ac 0
chold1 xint.xota.vc1 0 1e-18
chold2 xint.xota.vc2 0 1e-18

* The default sparse solver stays: with KLU the servo latched ota1 off at ss_cold.

* STARTING GUESS
* Every analysis solves the operating point again, and on the extracted core each one that
* misses falls back to gmin stepping. These node sets lie near the balanced point at ss_cold,
* and they put every operating point within about 50 Newton iterations at all seven corners.
* vc1 hangs from vdd by a diode-connected PMOS, so it is set from vdd. At 1.98 V every
* operating point stepped gmin until the selected DAC1 legs and the strobe were set as well.
* Each node set costs time in every operating point, so only those that help are kept.
.nodeset v(servo_dc)=-0.08 v(outp)=0.71 v(outn)=0.71 v(op)=0.71 v(on)=0.71 v(vgp)=0.70 v(vgn)=0.70
.nodeset v(xint.xota.xp)=0.70 v(xint.xota.xn)=0.70 v(xint.xota.cp)=0.33 v(xint.xota.cn)=0.33
.nodeset v(xint.xota.fp)=0.15 v(xint.xota.fn)=0.15 v(xint.xota.vc1)={vdd-1.16} v(xint.xota.vc2)=0.70
.nodeset v(xint.xota.dc1)=0.72 v(xint.xota.dc2)=0.69 v(xint.xota.vbn)=0.92
.nodeset v(x2p)=0.70 v(x2n)=0.70 v(xint2.vg2p)=0.70 v(xint2.vg2n)=0.70

* Selected DAC1 units and the clock held low
.nodeset v(xint.xdac0.legp)={vrefn} v(xint.xdac1.legp)={vrefn} v(xint.xdac2.legp)={vrefn} v(xint.xdac3.legp)={vrefn}
.nodeset v(xint.xdac4.legp)={vrefn} v(xint.xdac5.legp)={vrefn} v(xint.xdac6.legp)={vrefn} v(xq.strobe)=0

.control
set num_threads=1
op
let idd_ua = -1e6*i(vsup)
let power_uw = idd_ua*v(vdd)
let tail_vds_margin_mv = 1e3*(v(vdd) - v(xint.xota.tail) - @m.xtailcopy.msky130_fd_pr__pfet_01v8[vdsat])
let out_cm_mv = 1e3*(v(op) + v(on))/2
print idd_ua power_uw tail_vds_margin_mv out_cm_mv

* DIFFERENTIAL LOOP
alter vip acmag=1
alter vin acmag=-1
ac dec 20 1k 1g
alter vip acmag=0
alter vin acmag=0
alter iip acmag=1
alter iin acmag=-1
ac dec 20 1k 1g
let vx1 = (ac1.v(op) - ac1.v(on))/2
let ix1 = (ac1.i(vip) - ac1.i(vin))/2
let vx2 = (v(op) - v(on))/2
let ix2 = (i(vip) - i(vin))/2
let loop = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
let mag = abs(loop)
let phase = 180*cph(loop)/pi
set wr_singlescale
set wr_vecnames
wrdata ota1_loop_gain.txt mag phase
meas ac ugf_hz when mag=1 cross=last
meas ac phase_deg find phase when mag=1 cross=last
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_deg
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
if pm_deg < -180
  let pm_deg = pm_deg + 360
end
print ugf_mhz pm_deg

* OUTPUT COMMON-MODE LOOP
alter iin acmag=1
ac dec 20 10k 1g
alter chold2 1
ac dec 20 10k 1g
alter chold2 1e-18
let loop = (v(op) + v(on))/(ac3.v(op) + ac3.v(on)) - 1
let mag = abs(loop)
let phase = 180*cph(loop)/pi
meas ac cmfb2_ugf_hz when mag=1 cross=last
meas ac cmfb2_phase find phase when mag=1 cross=last
let cmfb2_pm_deg = 180 + cmfb2_phase
if cmfb2_pm_deg > 180
  let cmfb2_pm_deg = cmfb2_pm_deg - 360
end
if cmfb2_pm_deg < -180
  let cmfb2_pm_deg = cmfb2_pm_deg + 360
end
let cmfb2_ugf_mhz = cmfb2_ugf_hz/1e6
print cmfb2_pm_deg cmfb2_ugf_mhz

* FIRST-STAGE COMMON-MODE LOOP
alter iip acmag=0
alter iin acmag=0
alter ixp acmag=1
alter ixn acmag=1
ac dec 20 10k 1g
alter chold1 1
ac dec 20 10k 1g
let loop = (v(xint.xota.xp) + v(xint.xota.xn))/(ac5.v(xint.xota.xp) + ac5.v(xint.xota.xn)) - 1
let mag = abs(loop)
let phase = 180*cph(loop)/pi
meas ac cmfb1_ugf_hz when mag=1 cross=last
meas ac cmfb1_phase find phase when mag=1 cross=last
let cmfb1_pm_deg = 180 + cmfb1_phase
if cmfb1_pm_deg > 180
  let cmfb1_pm_deg = cmfb1_pm_deg - 360
end
if cmfb1_pm_deg < -180
  let cmfb1_pm_deg = cmfb1_pm_deg + 360
end

let cmfb1_ugf_mhz = cmfb1_ugf_hz/1e6
print cmfb1_pm_deg cmfb1_ugf_mhz

* WORSE CMFB LOOP
let cmfb_pm_deg = cmfb1_pm_deg
if ac4.cmfb2_pm_deg < cmfb1_pm_deg
  let cmfb_pm_deg = ac4.cmfb2_pm_deg
end
print cmfb_pm_deg

* DC GAIN
* The op-amp's own differential DC gain, d(vout)/d(vin) at its pins, driven from the servo's
* set point. An AC analysis at 1 nHz stands in for the transfer-function analysis, which
* crashed once the node sets were in. At that frequency the servo's filter and C1 are open and
* the inductors shorted, and it read the transfer function's gain to 1e-7 dB on the schematic.
* The gain is read with the outputs balanced and at both ends of x1's swing (0.66 V
* differential, each side 0.37 to 1.03 V).
alter chold1 1e-18
alter ixp acmag=0
alter ixn acmag=0
alter vtarget acmag=1
ac lin 1 1e-9 1e-9
let dc_gain_db = mean(db(abs((v(outp) - v(outn))/(v(vgp) - v(vgn)))))
print dc_gain_db
set gain_swing = 1000
foreach shift -0.66 0.66
  alter vtarget dc=$shift
  ac lin 1 1e-9 1e-9
  let gain_end_db = mean(db(abs((v(outp) - v(outn))/(v(vgp) - v(vgn)))))
  print gain_end_db
  if gain_end_db < $gain_swing
    set gain_swing = "$&gain_end_db"
  end
end
let dc_gain_swing_db = $gain_swing
print dc_gain_swing_db
.endc
.end
