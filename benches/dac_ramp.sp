DAC units' reference current while the supply ramps up

* SUPPLIES AND REFERENCES
* The references are up before the supply, so the operating point at t=0 has vdd at 0 V.
vsup vdd_src 0 pwl(0 0 {ramp} {vdd})
rsup vdd_src vdd 1
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 10
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 10
vcmr vcm_src 0 {vcm}

* Each block reaches vrefp and vdd through its own 0 V source, so its currents read apart.
vm1 vrefp vrefp1 0
vm2 vrefp vrefp2 0
vmcore vdd vdd1 0
vmsel vdd sel_feed 0

* SELECTS
* With select=1 the selects follow the supply through 100 Ohm, as a logic output on vdd that
* is high. With select=0 they are held at 0 V. The selects are the units' only path to vdd.
rsel1h sel_feed sel1 {select > 0.5 ? 100 : 1e12}
rsel1l sel1 0 {select > 0.5 ? 1e12 : 100}
rsel2h sel_feed sel2 {select > 0.5 ? 100 : 1e12}
rsel2l sel2 0 {select > 0.5 ? 1e12 : 100}

* VIRTUAL GROUNDS AND INPUTS AT VCM
* The op-amp that holds a virtual ground is on vdd and not running during the ramp. The bench
* holds each one at vcm anyway, so that the units' own currents are measured alone.
rvg1p vcm_src vg1p 100
rvg1n vcm_src vg1n 100
rvg2p vcm_src vg2p 100
rvg2n vcm_src vg2n 100
rinp vcm_src vinp 100
rinn vcm_src vinn 100

* FIRST DAC
* The sign-off netlist holds dac1_unit only inside integ1, and the drawn core is extracted with
* its wells on the nets that the layout gives them. The bench therefore reaches the 15 DAC1
* units through integ1, all on one select. ota1 is held off with its bias input on vdd, and
* the hi range is chosen.
xint1 vinp vinn vg1p vg1n o1p o1n sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 0 vrefp1 vrefn vcm vdd1 vdd1 0 integ1

* SECOND DAC
xdac2 sel2 vg2p vg2n vrefp2 vrefn 0 dac2_unit

* RAMP LENGTH FOR THE CONTROL BLOCK
vramp ramp_len 0 {ramp}
rramp ramp_len 0 1k

* A pass is a vrefp current that stays at its settled value with the selects at 0, and that
* rises above it with the selects following vdd only while vdd, and so the selects, lie between
* vrefn and vrefp, where both drivers of a unit conduct at once. A driver well on vdd would
* instead draw vrefp current from vdd = 0 onwards with the selects at 0, and send it out of
* integ1's vdd pin. The selects must pass no more than the charge of their gates into vdd.
* core_vdd_peak_ua also holds the current from the held virtual grounds and inputs through
* the wells of rin's PMOS switches, which are on vdd. It does not depend on vrefp.
.control
set num_threads=1

* RAMP AND SETTLING
* The step is held to 1/500 of the ramp, so that a select's crossing of mid-rail is resolved
* at both ramp lengths. The units settle within nanoseconds of the ramp's end, so the run stops
* 5 us after a further fifth of the ramp.
op
let stop = 1.2*v(ramp_len) + 5u
let tmax = v(ramp_len)/500
tran $&tmax $&stop 0 $&tmax

* CURRENTS
let last = length(time) - 1
let ivrefp = -1e6*i(vrp)
let idac1 = 1e6*i(vm1)/15
let idac2 = 1e6*i(vm2)
let icore = -1e6*i(vmcore)
let isel = -1e3*i(vmsel)
let vrefp_peak_ua = vecmax(ivrefp)
let vrefp_settled_ua = ivrefp[last]
let vrefp_peak_ratio = vrefp_peak_ua/vrefp_settled_ua
let dac1_peak_ua = vecmax(idac1)
let dac1_settled_ua = idac1[last]
let dac2_peak_ua = vecmax(idac2)
let dac2_settled_ua = idac2[last]
let sel_vdd_peak_na = vecmax(isel)
let core_vdd_peak_ua = vecmax(icore)
meas tran peak_time max_at ivrefp
meas tran vdd_at_peak_v find v(vdd) at=peak_time
print vrefp_peak_ua vrefp_settled_ua vrefp_peak_ratio vdd_at_peak_v
print dac1_peak_ua dac1_settled_ua dac2_peak_ua dac2_settled_ua
print sel_vdd_peak_na core_vdd_peak_ua
.endc
.end
