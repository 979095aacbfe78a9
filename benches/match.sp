DAC1 unit and input-resistor matching in the first integrator core

* SUPPLIES AND REFERENCES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcmr vcm 0 {vcm}
xbias ibias ib2 vdd 0 bias

* VIRTUAL GROUNDS HELD AT VCM
* Each virtual ground is held by a source, so i(vgp_hold) is the current that reaches C1.
vgp_hold vgp vcm 0
vgn_hold vgn vcm 0

* INPUTS AND SELECTS
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}
vrange range_lo 0 0
vs14 sel14 0 0
vs13 sel13 0 0
vs12 sel12 0 0
vs11 sel11 0 0
vs10 sel10 0 0
vs9 sel9 0 0
vs8 sel8 0 0
vs7 sel7 0 0
vs6 sel6 0 0
vs5 sel5 0 0
vs4 sel4 0 0
vs3 sel3 0 0
vs2 sel2 0 0
vs1 sel1 0 0
vs0 sel0 0 0

xint vinp vinn vgp vgn outp outn sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 range_lo vrefp vrefn vcm ibias vdd 0 integ1

.control
set num_threads=1
op
let high = v(vdd)
set high = $&high
let base = i(vgp_hold) - i(vgn_hold)
set base = $&base
let basep = i(vgp_hold)
set basep = $&basep
let basen = i(vgn_hold)
set basen = $&basen

* UNIT CURRENTS
* Selecting unit k pulls its vgp leg down and its vgn leg up, so the differential current
* falls by twice the unit current.
set units = ( )
foreach u 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vs$u dc = $high
  op
  let unit = 1e6*($base - i(vgp_hold) + i(vgn_hold))/2
  echo unit_ua_$u = $&unit
  set units = ( $units $&unit )
  alter vs$u dc = 0
end

* SPREAD OF THIS SAMPLE
compose unit_currents values $units
let unit_mean_ua = mean(unit_currents)
let deviation = unit_currents - unit_mean_ua
let unit_spread_pct = 100*sqrt(mean(deviation*deviation)*15/14)/unit_mean_ua
print unit_mean_ua unit_spread_pct

* INPUT RESISTORS
* A 0.3 V differential input with every select low; the change of each side's current gives
* that side's bank resistance.
alter vinp dc = {vcm + 0.15}
alter vinn dc = {vcm - 0.15}
op
let rin_hi_p = 0.15/(i(vgp_hold) - $basep)
let rin_hi_n = -0.15/(i(vgn_hold) - $basen)
let rin_hi_mismatch_pct = 100*(rin_hi_p/rin_hi_n - 1)
let rin_hi_kohm = (rin_hi_p + rin_hi_n)/2e3
print rin_hi_mismatch_pct rin_hi_kohm
alter vrange dc = $high
op
let rin_lo_p = 0.15/(i(vgp_hold) - $basep)
let rin_lo_n = -0.15/(i(vgn_hold) - $basen)
let rin_lo_mismatch_pct = 100*(rin_lo_p/rin_lo_n - 1)
let rin_lo_kohm = (rin_lo_p + rin_lo_n)/2e3
print rin_lo_mismatch_pct rin_lo_kohm
.endc
.end
