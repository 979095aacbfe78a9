.subckt murdel vinp vinn clk range_lo rc_trim3 rc_trim2 rc_trim1 rc_trim0 vrefp vrefn vcm therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd vss

* FIRST INTEGRATOR
* C1 is seven 5 pF cells a side, so x1 stays inside the range of ota1's feedforward pair
xint1 vinp vinn vgp vgn x1p x1n sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 range_lo vrefp vrefn vcm ib1 vdd vss integ1
xc1p0 vgp x1n rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1p1 vgp x1n rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1p2 vgp x1n rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1p3 vgp x1n rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1p4 vgp x1n rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1p5 vgp x1n rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1p6 vgp x1n rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1n0 vgn x1p rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1n1 vgn x1p rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1n2 vgn x1p rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1n3 vgn x1p rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1n4 vgn x1p rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1n5 vgn x1p rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc1n6 vgn x1p rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim

* SECOND INTEGRATOR
xint2 x1p x1n x2p x2n sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 rc_trim3 rc_trim2 rc_trim1 rc_trim0 vrefp vrefn vcm ib2 vdd vss integ2

* QUANTIZER
xquant x2p x2n clk therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 vrefp vrefn vdd vss quantizer

* BIAS
xbias ib1 ib2 vdd vss bias

* WIRE-LOAD ESTIMATES
* x1 and x2 run between the integrators and to the comparator row
cwx1p x1p vss 30f
cwx1n x1n vss 30f
cwx2p x2p vss 40f
cwx2n x2n vss 40f
.ends murdel
