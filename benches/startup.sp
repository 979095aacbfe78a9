bias start-up after a supply ramp, with both op-amp loads

* SUPPLIES
* The DC value is the settled supply, for the operating point after the ramp.
vsup vdd_src 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup vdd_src vdd 1
vcmr vcm_src 0 {vcm}
rcm vcm_src vcm 100
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 10
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 10

* RAMPED BIAS AND ITS LOADS
* Each output reaches its op-amp through a 0 V source, so i(vm1) is the current that ib1 sinks.
* ota1 is reached through the drawn core, with every DAC select low and the hi range chosen.
xbias ib1s ib2s vdd 0 bias
vm1 ib1 ib1s 0
vm2 ib2 ib2s 0
xint1 vcm vcm vg1p vg1n o1p o1n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm ib1 vdd 0 integ1
xota2 vcm vcm o2p o2n vcm ib2 vdd 0 ota2

* FINAL VALUE
* The same circuit's operating point on the settled supply, after the ramp. The nodeset puts the
* core in its running state, so the value holds even when the start-up circuit is broken. A
* live copy beside the ramped one cost half of every run.
.nodeset v(xbias.vbn)=0.75 v(xbias.vbp)=0.6

.csparam ramp_len = {ramp}

* STARTING STATE
.ic v(xbias.vbn)={init*vdd} v(xbias.vbp)={init*vdd} v(xbias.src)={init*vdd} v(xbias.st)={init*vdd}
.ic v(ib1s)={init*vdd} v(ib2s)={init*vdd} v(ib1)={init*vdd} v(ib2)={init*vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* The step may grow to 2.2 us over the long ramp. Error control still shortens it wherever the
* bias moves, and the ramp's end is a breakpoint.
let stop = ramp_len + 100u
let tmax = 0.2u + ramp_len/500
tran 0.1u $&stop 0 $&tmax uic
let ib1 = i(vm1)
let ib2 = i(vm2)
wrdata startup.txt ib1 ib2 v(vdd)

op
let i_live1 = i(vm1)
let i_live2 = i(vm2)
let ramp_end = ramp_len
wrdata live.txt i_live1 i_live2 ramp_end
.endc
.end
