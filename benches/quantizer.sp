quantizer thresholds, decision delay and power
.include ../spice/quantizer.spice

* STIMULUS
* The differential input ramps up by one step a clock, so every comparator trips exactly once.
.param tclk=651.04n
.param nsettle=4
.param step=2m
.param vstart=-0.6
.param vstop=0.6
.param nramp={(vstop-vstart)/step}
.param tstart={nsettle*tclk}
.param tstop={tstart+nramp*tclk}
* A 20 ns maximum step let the solver flip some SR latches at the start of regeneration.
.tran 1n {tstop} 0 2n

* SUPPLIES AND REFERENCES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 100
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 100

* CLOCK
vclk clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 100

* INPUT
* Each side is driven through 1 kOhm, near the second op-amp's output impedance at the comparator edge.
vinp inp_src 0 PWL(0 {vcm+vstart/2} {tstart} {vcm+vstart/2} {tstop} {vcm+vstop/2})
vinn inn_src 0 PWL(0 {vcm-vstart/2} {tstart} {vcm-vstart/2} {tstop} {vcm-vstop/2})
rinp inp_src inp 1k
rinn inn_src inn 1k

* DUT
xquantizer inp inn clk therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 vrefp vrefn vdd 0 quantizer
cload14 therm14 0 5f
cload13 therm13 0 5f
cload12 therm12 0 5f
cload11 therm11 0 5f
cload10 therm10 0 5f
cload9 therm9 0 5f
cload8 therm8 0 5f
cload7 therm7 0 5f
cload6 therm6 0 5f
cload5 therm5 0 5f
cload4 therm4 0 5f
cload3 therm3 0 5f
cload2 therm2 0 5f
cload1 therm1 0 5f
cload0 therm0 0 5f

.control
set num_threads=1
save v(clk) v(inp_src) v(inn_src) v(vdd) v(vdd_src) v(vrefp) v(vrefn) i(vsup) i(vrp) i(vrn)
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
run

* TIMING
let period = 651.04e-9
let ramp_start = 4*period
let ramp_stop = time[length(time)-1]
let half = v(vdd_src)[0]/2
let input = v(inp_src) - v(inn_src)

* THRESHOLDS AND DELAY
* The threshold is taken midway between the input at the last clock that read 0 and the first that read 1.
* Just under threshold the latch can pulse high for about 1.5 ns after the rising edge. The DWA reads
* the code at the falling edge, so a rise counts only if the output is still high 10 ns before it.
let error_max = 0
let delay_max = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let rise_count = 1
  let decided = 0
  while decided = 0
    meas tran trip when v(therm$k)=$&half rise=$&rise_count td=$&ramp_start
    let sample = (floor(trip/period) + 1)*period - 10e-9
    meas tran level find v(therm$k) at=$&sample
    if level > half
      let decided = 1
    else
      let rise_count = rise_count + 1
    end
    if rise_count > 20
      echo "error: therm$k pulsed 20 times without holding a decision"
      quit 1
    end
  end
  let edge_count = floor((trip - period/2)/period) + 1
  meas tran edge when v(clk)=$&half rise=$&edge_count
  let delay = trip - edge
  meas tran above find input at=$&edge
  let before = edge - period
  meas tran below find input at=$&before
  let threshold = (above + below)/2
  let error = abs(threshold - ($k - 7)*0.08)
  let threshold_mv = threshold*1000
  echo "threshold_mv_$k = $&threshold_mv"
  if error > error_max
    let error_max = error
  end
  if delay > delay_max
    let delay_max = delay
  end
end

* POWER
let power = -(v(vdd)*i(vsup) + v(vrefp)*i(vrp) + v(vrefn)*i(vrn))
meas tran power_avg avg power from=$&ramp_start to=$&ramp_stop

let error_mv = error_max*1000
let delay_ns = delay_max*1e9
let power_uw = power_avg*1e6
echo "threshold_error_max_mv = $&error_mv"
echo "decision_delay_ns = $&delay_ns"
echo "power_uw = $&power_uw"
.endc
.end
