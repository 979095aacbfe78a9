v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=vss}
T {OTA2} 0 -400 0 0 0.4 0.4 {}
T {Feedforward op-amp. The gain stage M1-M8 drives the output sinks, and the feedforward pair M9/M10 drives the outputs directly. The PMOS sources MB4/MB5 are fixed.} 0 -350 0 0 0.25 0.25 {}
T {C3/C4 with the nulling resistors R3/R4 split the poles of the gain stage, so the outputs need no load capacitor.} 0 -320 0 0 0.25 0.25 {}
T {The CMFB sets the sink current by taking current from the first-stage branches. Every NMOS mirror is built from 1 um fingers at L = 1, so its ratio tracks over the corners.} 0 -290 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB0 W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {5 uA reference diode, same 4 um finger as ota1} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MB1 W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=tail1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {gain-stage tail, 5 uA} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MB2 W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=tailf}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {feedforward tail, 5 uA} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MB3 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=tailc}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {CMFB tail, 2.5 uA} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MB4 W=32 L=1 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {output source, 10 uA. With half the feedforward tail each output idles at 12.5 uA, twice the peak Rz current measured in the modulator at tt.} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MB5 W=32 L=1 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {matches MB4} 2040 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M1 W=10 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=xp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=tail1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=tail1}
T {lvt for the 0.7 V input. W = 10 keeps the gate load on the virtual ground small.} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M2 W=10 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 330 0 0 {name=l29 lab=xn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=inn}
C {devices/lab_pin.sym} 420 270 0 0 {name=l31 lab=tail1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=tail1}
T {matches M1} 440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M9 W=10 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=inn}
C {devices/lab_pin.sym} 820 270 0 0 {name=l35 lab=tailf}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=tailf}
T {feedforward pair, lvt for the 0.7 V input. It answers a DAC step at once, before the gain stage.} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M10 W=10 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l37 lab=outn}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=inp}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l39 lab=tailf}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=tailf}
T {matches M9} 1240 230 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M3 W=2 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 lab=xp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=xp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
T {branch diode, two 1 um fingers} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M4 W=2 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l45 lab=xn}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 lab=xn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l48 lab=vss}
T {matches M3} 440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M5 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 0 {name=l49 lab=xp}
C {devices/lab_pin.sym} 780 600 0 0 {name=l50 lab=xn}
C {devices/lab_pin.sym} 820 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l52 lab=vss}
T {cross-coupled at half of M3, which doubles the first-stage gain} 840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M6 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l53 lab=xn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 lab=xp}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l56 lab=vss}
T {matches M5} 1240 530 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M7 W=30 L=1 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.35 as=4.64 pd=38.7 ps=41.28 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l58 lab=xp}
C {devices/lab_pin.sym} 20 930 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l60 lab=vss}
T {output sink, 15x M3 for 12.5 uA} 40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M8 W=30 L=1 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.35 as=4.64 pd=38.7 ps=41.28 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 870 0 0 {name=l61 lab=outn}
C {devices/lab_pin.sym} 380 900 0 0 {name=l62 lab=xn}
C {devices/lab_pin.sym} 420 930 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l64 lab=vss}
T {matches M7} 440 830 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l65 lab=xp}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l66 lab=mp}
T {Miller capacitor, about 0.1 pF. Top plate on the high-impedance node.} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l67 lab=xn}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l68 lab=mn}
T {matches C3} 440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=R3 W=0.69 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l69 lab=outp}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l70 lab=mp}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l71 lab=vss}
T {85 kOhm nulling resistor. Its zero adds about 20 deg of phase margin.} 840 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R4 W=0.69 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l72 lab=outn}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l73 lab=mn}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l74 lab=vss}
T {matches R3} 1240 1130 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R1 W=0.35 L=4308 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l75 lab=outp}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l76 lab=vcs}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l77 lab=vss}
T {4 MOhm sense, so the sense path costs little DC gain} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=R2 W=0.35 L=4308 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l78 lab=outn}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l79 lab=vcs}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l80 lab=vss}
T {matches R1} 440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l81 lab=vcs}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l82 lab=outp}
T {zero cancels the sense pole in the CMFB loop} 840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l83 lab=vcs}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l84 lab=outn}
T {matches C1} 1240 1430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=M11 W=8 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l85 lab=vc}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l86 lab=vcs}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l87 lab=tailc}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l88 lab=tailc}
T {lvt CMFB pair, senses 0.7 V} 40 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=M12 W=8 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l89 lab=dc}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l90 lab=vcm}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l91 lab=tailc}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l92 lab=tailc}
T {matches M11} 440 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M13 W=2 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l93 lab=vc}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l94 lab=vc}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l96 lab=vss}
T {CMFB control diode, 1.25 uA} 840 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M14 W=2 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l97 lab=dc}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l98 lab=dc}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l100 lab=vss}
T {balances the pair} 1240 1730 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M15 W=2 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l101 lab=xp}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l102 lab=vc}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l104 lab=vss}
T {takes 1.25 uA, half the branch current, from xp. That range covers every corner without a slow integrating path.} 40 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=M16 W=2 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l105 lab=xn}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l106 lab=vc}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l108 lab=vss}
T {matches M15} 440 2030 0 0 0.2 0.2 {}

T {wire-load estimates} 0 2310 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 2400 0 0 {name=C5 value=20f}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l109 lab=inp}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l110 lab=vss}
T {gate route} 20 2450 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2400 0 0 {name=C6 value=20f}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l111 lab=inn}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 400 2400 0 0 {name=C7 value=40f}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l113 lab=outp}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l114 lab=vss}
T {output bus to Rz and the quantizer} 420 2450 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2400 0 0 {name=C8 value=40f}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l115 lab=outn}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 800 2400 0 0 {name=C9 value=5f}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l117 lab=xp}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 1000 2400 0 0 {name=C10 value=5f}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l119 lab=xn}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 1200 2400 0 0 {name=C11 value=10f}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l121 lab=tail1}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 1400 2400 0 0 {name=C12 value=10f}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l123 lab=tailf}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 1600 2400 0 0 {name=C13 value=5f}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l125 lab=vc}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 1800 2400 0 0 {name=C14 value=5f}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l127 lab=dc}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 2000 2400 0 0 {name=C15 value=10f}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l129 lab=ibias}
C {devices/lab_pin.sym} 2000 2430 0 0 {name=l130 lab=vss}
