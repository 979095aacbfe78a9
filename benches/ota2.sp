ota2 loop gain inside the second integrator
.include ../spice/integ2.spice
.include ../spice/quantizer.spice

* SUPPLIES AND REFERENCES
* ota2 is the only user of the integrator's vdd pin, so vsup reads the op-amp's own current.
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vsupq vddq_src 0 {vdd}
rsupq vddq_src vddq 1
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 10
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 10
vcmr vcm_src 0 {vcm}
rcm vcm_src vcm 100

* BIAS
* The bias block feeds ota2 from ib2, so ota2 runs at the corner's real current. ib1 is left
* unloaded here because its mirror is separate from ib2's.
xbias ib1 ibias vddq 0 bias

* INPUTS AND CONTROLS
* ota1 holds the R12 inputs at vcm through its closed-loop output impedance.
rinp vcm_src x1p 50
rinn vcm_src x1n 50
vhi high_src 0 {vdd}
rhi high_src high 100
vtrim trim_src 0 0
* DAC code 7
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
rtrim0 trim_src rc_trim0 100
rtrim1 trim_src rc_trim1 100
rtrim2 trim_src rc_trim2 100
rtrim3 trim_src rc_trim3 100

* SECOND INTEGRATOR
xint x1p x1n x2p x2n sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 rc_trim3 rc_trim2 rc_trim1 rc_trim0 vrefp vrefn vcm ibias vdd 0 integ2

* QUANTIZER LOAD
* The clock is held low, the reset phase in which x2 settles after the DAC edge.
vclk clk_src 0 0
rclk clk_src clk 100
xq x2p x2n clk therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 vrefp vrefn vddq 0 quantizer

* DC PATH
* A 1 kH inductor across each C2 sets the operating point. It is open at the sweep's lower end.
ldcp xint.vg2p xint.zp 1k
ldcn xint.vg2n xint.zn 1k

* LOOP BREAK
* Rz sits inside integ2, so there is no node between ota2 and Rz to break. The body of each
* internal Rz is opened with alter before the operating point, and a kit resistor of the same
* size is placed here from zp through the injection source to the output. The copy adds only
* its own parasitic capacitance (a few fF) at zp.
xrzcp xint.zp rzn 0 sky130_fd_pr__res_high_po w=0.69 l=75.32
xrzcn xint.zn rzp 0 sky130_fd_pr__res_high_po w=0.69 l=75.32

* Differential loop: voltage and current injection at the op-amp outputs (Tian).
* Common-mode loop: impedance at the outputs with the CMFB control node vc free and then
* held by a 1 F capacitor, T = Zopen/Zclosed - 1 (Blackman).
vip x2p rzp dc 0 ac 0
vin x2n rzn dc 0 ac 0
iip 0 x2p dc 0 ac 0
iin 0 x2n dc 0 ac 0
chold xint.xota.vc 0 1e-18

.control
set num_threads=1
alter r.xint.xrzp.rbody resistance = 1e15
alter r.xint.xrzn.rbody resistance = 1e15

* OPERATING POINT
op
let power_uw = -1e6*i(vsup)*v(vdd)
let vdsat1 = @m.xint.xota.xmb1.msky130_fd_pr__pfet_01v8[vdsat]
let vdsatf = @m.xint.xota.xmb2.msky130_fd_pr__pfet_01v8[vdsat]
let vdsatc = @m.xint.xota.xmb3.msky130_fd_pr__pfet_01v8[vdsat]
let margin1 = 1e3*(v(vdd) - v(xint.xota.tail1) - vdsat1)
let marginf = 1e3*(v(vdd) - v(xint.xota.tailf) - vdsatf)
let marginc = 1e3*(v(vdd) - v(xint.xota.tailc) - vdsatc)
let tail_vds_margin_mv = margin1
if marginf < tail_vds_margin_mv
  let tail_vds_margin_mv = marginf
end
if marginc < tail_vds_margin_mv
  let tail_vds_margin_mv = marginc
end
let out_cm_mv = 1e3*(v(x2p) + v(x2n))/2
print power_uw tail_vds_margin_mv out_cm_mv
let high = v(vdd_src)
set high = $&high

set ugf_worst = 1e9
set pm_worst = 1e9
set cmfb_worst = 1e9
set gain_worst = 1e9
foreach code 0 15
  let trim_v = $high*$code/15
  alter vtrim dc = $&trim_v

* DIFFERENTIAL LOOP
  alter iip acmag=0
  alter iin acmag=0
  alter vip acmag=1
  alter vin acmag=-1
  ac dec 20 10k 1g
  set voltage_plot = $curplot
* op-amp gain at the sweep's lower end, with its integrator load
  let gain = abs((v(x2p) - v(x2n))/(v(xint.vg2p) - v(xint.vg2n)))
  let gain_code_db = 20*log10(gain[0])
  if gain_code_db < $gain_worst
    set gain_worst = $&gain_code_db
  end
  alter vip acmag=0
  alter vin acmag=0
  alter iip acmag=1
  alter iin acmag=-1
  ac dec 20 10k 1g
  let vx1 = ({$voltage_plot}.v(x2p) - {$voltage_plot}.v(x2n))/2
  let ix1 = ({$voltage_plot}.i(vip) - {$voltage_plot}.i(vin))/2
  let vx2 = (v(x2p) - v(x2n))/2
  let ix2 = (i(vip) - i(vin))/2
  let loop = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
  let mag = abs(loop)
  let phase = 180*cph(loop)/pi
  meas ac ugf_hz when mag=1 cross=last
  meas ac phase_deg find phase when mag=1 cross=last
  let ugf_code_mhz = ugf_hz/1e6
  let pm_code_deg = 180 + phase_deg
  if pm_code_deg > 180
    let pm_code_deg = pm_code_deg - 360
  end
  if pm_code_deg < -180
    let pm_code_deg = pm_code_deg + 360
  end
  echo code $code: ugf $&ugf_code_mhz MHz, pm $&pm_code_deg deg
  if ugf_code_mhz < $ugf_worst
    set ugf_worst = $&ugf_code_mhz
  end
  if pm_code_deg < $pm_worst
    set pm_worst = $&pm_code_deg
  end

* COMMON-MODE LOOP
  alter iin acmag=1
  ac dec 20 10k 1g
  set closed_plot = $curplot
  alter chold 1
  ac dec 20 10k 1g
  alter chold 1e-18
  let loop = (v(x2p) + v(x2n))/({$closed_plot}.v(x2p) + {$closed_plot}.v(x2n)) - 1
  let mag = abs(loop)
  let phase = 180*cph(loop)/pi
  meas ac cmfb_ugf_hz when mag=1 cross=last
  meas ac cmfb_phase_deg find phase when mag=1 cross=last
  let cmfb_code_mhz = cmfb_ugf_hz/1e6
  let cmfb_code_deg = 180 + cmfb_phase_deg
  if cmfb_code_deg > 180
    let cmfb_code_deg = cmfb_code_deg - 360
  end
  if cmfb_code_deg < -180
    let cmfb_code_deg = cmfb_code_deg + 360
  end
  echo code $code: cmfb ugf $&cmfb_code_mhz MHz, pm $&cmfb_code_deg deg
  if cmfb_code_deg < $cmfb_worst
    set cmfb_worst = $&cmfb_code_deg
  end
end

* WORSE OF THE TWO TRIM CODES
echo ugf_mhz = $ugf_worst
echo pm_deg = $pm_worst
echo cmfb_pm_deg = $cmfb_worst
echo dc_gain_db = $gain_worst
.endc
.end
