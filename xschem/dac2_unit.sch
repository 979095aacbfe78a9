v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC2 UNIT} 0 -300 0 0 0.4 0.4 {}
T {sel high drives the vgp leg to vrefn and the vgn leg to vrefp} 0 -260 0 0 0.25 0.25 {}
T {Driver wells sit on vrefp, because the reference rails can be up while vdd ramps.} 0 -230 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=sel}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vgp}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vgn}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=vrefp}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=vrefn}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vrefp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=legp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vrefp}
T {small drivers: about 2 kOhm against 1.2 MOhm. M1 at twice M3, so that legp rises as fast as it falls and a deselect lags as a select does (233 ps apart at tt with M1 at 0.84 um).} 40 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=legp}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=vrefn}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=vrefp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=legp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=legn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vrefp}
T {second inverter runs from the first, so both legs switch half a gate delay apart in either direction} 340 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 90 0 0 {name=l13 lab=legn}
C {devices/lab_pin.sym} 280 120 0 0 {name=l14 lab=legp}
C {devices/lab_pin.sym} 320 150 0 0 {name=l15 lab=vrefn}
C {devices/lab_pin.sym} 320 120 0 0 {name=l16 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=0.35 L=1203 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l17 lab=legp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l18 lab=vgp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=vss}
T {Ru2 = 1.2 MOhm with the driver. Narrowest width, because the second DAC needs no matching.} 620 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R2 W=0.35 L=1203 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l20 lab=legn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l21 lab=vgn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=vss}

T {wire-load estimates} 0 260 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 350 0 0 {name=C1 value=3f}
C {devices/lab_pin.sym} 0 320 0 0 {name=l23 lab=sel}
C {devices/lab_pin.sym} 0 380 0 0 {name=l24 lab=vss}
T {select line from the logic} 20 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 350 0 0 {name=C2 value=2f}
C {devices/lab_pin.sym} 200 320 0 0 {name=l25 lab=vgp}
C {devices/lab_pin.sym} 200 380 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 400 350 0 0 {name=C3 value=2f}
C {devices/lab_pin.sym} 400 320 0 0 {name=l27 lab=vgn}
C {devices/lab_pin.sym} 400 380 0 0 {name=l28 lab=vss}
T {unit's share of the virtual-ground bus} 420 340 0 0 0.2 0.2 {}
