.subckt integ1 vinp vinn vgp vgn outp outn sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 range_lo vrefp vrefn vcm ibias vdd vss

* OP-AMP
xota vgp vgn outp outn vcm ibias vdd vss ota1

* INPUT RESISTORS
xrinp vinp vgp range_lo vdd vss rin
xrinn vinn vgn range_lo vdd vss rin

* MAIN DAC
xdac0 sel0 vgp vgn vrefp vrefn vss dac1_unit
xdac1 sel1 vgp vgn vrefp vrefn vss dac1_unit
xdac2 sel2 vgp vgn vrefp vrefn vss dac1_unit
xdac3 sel3 vgp vgn vrefp vrefn vss dac1_unit
xdac4 sel4 vgp vgn vrefp vrefn vss dac1_unit
xdac5 sel5 vgp vgn vrefp vrefn vss dac1_unit
xdac6 sel6 vgp vgn vrefp vrefn vss dac1_unit
xdac7 sel7 vgp vgn vrefp vrefn vss dac1_unit
xdac8 sel8 vgp vgn vrefp vrefn vss dac1_unit
xdac9 sel9 vgp vgn vrefp vrefn vss dac1_unit
xdac10 sel10 vgp vgn vrefp vrefn vss dac1_unit
xdac11 sel11 vgp vgn vrefp vrefn vss dac1_unit
xdac12 sel12 vgp vgn vrefp vrefn vss dac1_unit
xdac13 sel13 vgp vgn vrefp vrefn vss dac1_unit
xdac14 sel14 vgp vgn vrefp vrefn vss dac1_unit
.ends integ1
