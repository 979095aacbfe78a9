.subckt integ2 inp inn outp outn sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 rc_trim3 rc_trim2 rc_trim1 rc_trim0 vrefp vrefn vcm ibias vdd vss

* OP-AMP
xota vg2p vg2n outp outn vcm ibias vdd vss ota2

* INPUT RESISTORS
* 42.9 kOhm, 0.7 of the first cut with C1 1.4 times larger, so x1 swings less and c is kept
xr12p inp vg2p vss sky130_fd_pr__res_high_po w=0.69 l=89.87
xr12n inn vg2n vss sky130_fd_pr__res_high_po w=0.69 l=89.87

* TRIMMED C2 AND RZ
* C2 sits on the virtual ground, so its trim switches never see the output swing.
* Rz = 36 kOhm sets the direct path rho = Rz C2 / Ts.
xc2p0 vg2p zp rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc2p1 vg2p zp rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc2n0 vg2n zn rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xc2n1 vg2n zn rc_trim0 rc_trim1 rc_trim2 rc_trim3 vss ctrim
xrzp zp outn vss sky130_fd_pr__res_high_po w=0.69 l=75.32
xrzn zn outp vss sky130_fd_pr__res_high_po w=0.69 l=75.32

* SECOND DAC
xdac0 sel0 vg2p vg2n vrefp vrefn vss dac2_unit
xdac1 sel1 vg2p vg2n vrefp vrefn vss dac2_unit
xdac2 sel2 vg2p vg2n vrefp vrefn vss dac2_unit
xdac3 sel3 vg2p vg2n vrefp vrefn vss dac2_unit
xdac4 sel4 vg2p vg2n vrefp vrefn vss dac2_unit
xdac5 sel5 vg2p vg2n vrefp vrefn vss dac2_unit
xdac6 sel6 vg2p vg2n vrefp vrefn vss dac2_unit
xdac7 sel7 vg2p vg2n vrefp vrefn vss dac2_unit
xdac8 sel8 vg2p vg2n vrefp vrefn vss dac2_unit
xdac9 sel9 vg2p vg2n vrefp vrefn vss dac2_unit
xdac10 sel10 vg2p vg2n vrefp vrefn vss dac2_unit
xdac11 sel11 vg2p vg2n vrefp vrefn vss dac2_unit
xdac12 sel12 vg2p vg2n vrefp vrefn vss dac2_unit
xdac13 sel13 vg2p vg2n vrefp vrefn vss dac2_unit
xdac14 sel14 vg2p vg2n vrefp vrefn vss dac2_unit

* WIRE-LOAD ESTIMATES
cwg2p vg2p vss 25f
cwg2n vg2n vss 25f
.ends integ2
