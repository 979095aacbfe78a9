bias start-up after a supply ramp, with both op-amp loads

* SUPPLIES
vsup vdd_src 0 pwl(0 0 {ramp} {vdd})
rsup vdd_src vdd 1
vlive vddl_src 0 {vdd}
rlive vddl_src vddl 1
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

* LIVE COPY ON A DC SUPPLY
* Its operating point is the final value. The nodeset puts the core in its running state, so the
* value holds even when the start-up circuit is broken.
xbiasl ib1ls ib2ls vddl 0 bias
vml1 ib1l ib1ls 0
vml2 ib2l ib2ls 0
xintl1 vcm vcm vgl1p vgl1n ol1p ol1n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm ib1l vddl 0 integ1
xotal2 vcm vcm ol2p ol2n vcm ib2l vddl 0 ota2
.nodeset v(xbiasl.vbn)=0.75 v(xbiasl.vbp)=0.6

* RAMP LENGTH FOR THE POST SCRIPT
vramp ramp_len 0 {ramp}
rramp ramp_len 0 1k

* STARTING STATE
.ic v(xbias.vbn)={init*vdd} v(xbias.vbp)={init*vdd} v(xbias.src)={init*vdd} v(xbias.st)={init*vdd}
.ic v(ib1s)={init*vdd} v(ib2s)={init*vdd} v(ib1)={init*vdd} v(ib2)={init*vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

op
let i_live1 = i(vml1)
let i_live2 = i(vml2)
let ramp_end = v(ramp_len)
wrdata live.txt i_live1 i_live2 ramp_end

* The step may grow to 2.2 us over the long ramp. Error control still shortens it wherever the
* bias moves, and the ramp's end is a breakpoint.
let stop = v(ramp_len) + 100u
let tmax = 0.2u + v(ramp_len)/500
tran 0.1u $&stop 0 $&tmax uic
let ib1 = i(vm1)
let ib2 = i(vm2)
wrdata startup.txt ib1 ib2 v(vdd)
.endc
.end
