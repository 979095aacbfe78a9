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

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB0 W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {5 uA reference diode, 4 um fingers shared by every MB} 40 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MB1 W=40 L=1 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {fixed input tail, 12.5 uA, MB10 adds the CMFB share} 340 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB2 W=224 L=1 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad=32.48 as=33.64 pd=240.24 ps=248.82 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {feedforward tail, 71 uA, sets the unity-gain frequency. The slow corners need it above 14.5 MHz} 640 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=tailf}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MB3 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {first CMFB tail, 2.5 uA} 940 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=tailc1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MB4 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {second CMFB tail, 2.5 uA} 1240 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=tailc2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MB5 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {2.5 uA into the vref1 diode} 1540 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vref1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MB6 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {2.5 uA into the sink replica, 4x gives the 10 uA sinks} 1840 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MB8 W=40 L=1 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {output pull-up, 12.5 uA, above what R12 draws at full swing with ibias low at ss_cold} 2140 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MB9 W=40 L=1 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {matches MB8} 2440 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l36 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M1 W=150 L=4 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=21.75 as=26.1 pd=152.9 ps=183.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {lvt for the 0.7 V input. 600 um2, sigma(Vos) of the pair 0.63 mV. Its gate capacitance sits on both virtual grounds, so it is kept no larger than the offset needs} 40 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l38 lab=inp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l39 lab=xp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l40 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M2 W=150 L=4 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=21.75 as=26.1 pd=152.9 ps=183.48 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {matches M1} 340 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 270 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=l42 lab=inn}
C {devices/lab_pin.sym} 320 330 0 0 {name=l43 lab=xn}
C {devices/lab_pin.sym} 320 300 0 0 {name=l44 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M3 W=32 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {load cascode on vbn. lvt so the sinks keep about 0.25 V} 640 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l45 lab=xp}
C {devices/lab_pin.sym} 580 300 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 620 330 0 0 {name=l47 lab=cp}
C {devices/lab_pin.sym} 620 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=M4 W=32 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {matches M3} 940 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 270 0 0 {name=l49 lab=xn}
C {devices/lab_pin.sym} 880 300 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 920 330 0 0 {name=l51 lab=cn}
C {devices/lab_pin.sym} 920 300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M5 W=16 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {load sink, 10 uA over R5. Long and degenerated so its share of the offset is 0.06 mV} 1240 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l53 lab=cp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l55 lab=sp}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M6 W=16 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {matches M5} 1540 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l57 lab=cn}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l59 lab=sn}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R5 W=1.41 L=86.8 model=res_high_po spiceprefix=X mult=1}
T {sink degeneration, about 20 kOhm, 0.2 V at 10 uA} 1830 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l61 lab=sp}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 300 0 0 {name=R6 W=1.41 L=86.8 model=res_high_po spiceprefix=X mult=1}
T {matches R5} 2130 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l64 lab=sn}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {first-stage pole, about 1.8 pF, keeps the main path under the feedforward path at crossover} 2430 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l67 lab=xp}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 300 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {matches C1} 2730 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l69 lab=xn}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l70 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {sink replica, a quarter of M5 over four R5 segments} 40 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l71 lab=vbn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l72 lab=vbn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 lab=sb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R90 W=1.41 L=86.8 model=res_high_po spiceprefix=X mult=1}
T {replica degeneration} 330 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 570 0 0 {name=l75 lab=sb}
C {devices/lab_pin.sym} 300 630 0 0 {name=l76 lab=sb1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R91 W=1.41 L=86.8 model=res_high_po spiceprefix=X mult=1}
T {replica degeneration} 630 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 570 0 0 {name=l78 lab=sb1}
C {devices/lab_pin.sym} 600 630 0 0 {name=l79 lab=sb2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=R92 W=1.41 L=86.8 model=res_high_po spiceprefix=X mult=1}
T {replica degeneration} 930 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 570 0 0 {name=l81 lab=sb2}
C {devices/lab_pin.sym} 900 630 0 0 {name=l82 lab=sb3}
C {devices/lab_pin.sym} 880 600 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R93 W=1.41 L=86.8 model=res_high_po spiceprefix=X mult=1}
T {replica degeneration} 1230 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l84 lab=sb3}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M17 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {vref1 diode, sets the first-stage common mode and biases M20 and M28} 1540 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l87 lab=vref1}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l88 lab=vref1}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l90 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=M11 W=10 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {first CMFB sense, lvt to run at the first-stage level} 40 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l91 lab=tailc1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l92 lab=xp}
C {devices/lab_pin.sym} 20 930 0 0 {name=l93 lab=dc1}
C {devices/lab_pin.sym} 20 900 0 0 {name=l94 lab=tailc1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=M12 W=10 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {matches M11} 340 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 870 0 0 {name=l95 lab=tailc1}
C {devices/lab_pin.sym} 280 900 0 0 {name=l96 lab=xn}
C {devices/lab_pin.sym} 320 930 0 0 {name=l97 lab=dc1}
C {devices/lab_pin.sym} 320 900 0 0 {name=l98 lab=tailc1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=M13 W=10 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {first CMFB reference side, sized as M11} 640 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l99 lab=tailc1}
C {devices/lab_pin.sym} 580 900 0 0 {name=l100 lab=vref1}
C {devices/lab_pin.sym} 620 930 0 0 {name=l101 lab=dr1}
C {devices/lab_pin.sym} 620 900 0 0 {name=l102 lab=tailc1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 900 0 0 {name=M14 W=10 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {matches M13} 940 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 870 0 0 {name=l103 lab=tailc1}
C {devices/lab_pin.sym} 880 900 0 0 {name=l104 lab=vref1}
C {devices/lab_pin.sym} 920 930 0 0 {name=l105 lab=dr1}
C {devices/lab_pin.sym} 920 900 0 0 {name=l106 lab=tailc1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M15 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {sense-side diode} 1240 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l107 lab=dc1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l108 lab=dc1}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M16 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {reference-side diode, sized as M15} 1540 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l111 lab=dr1}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l112 lab=dr1}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M7 W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {2x M15 into the vc1 diode} 1840 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l115 lab=vc1}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l116 lab=dc1}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MB11 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {vc1 diode} 2140 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l120 lab=vc1}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l121 lab=vc1}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l122 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MB10 W=24 L=1 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {CMFB share of the tail, 3x MB11, large to hold the first-stage common mode. On the tail its mismatch moves no differential offset} 2440 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l124 lab=vc1}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l125 lab=tail}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l126 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M18 W=300 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=43.5 as=47.85 pd=305.8 ps=336.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {feedforward pair into the fold node, so the outputs can rise above vcm + abs(Vt)} 40 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l127 lab=tailf}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l128 lab=inp}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l129 lab=fn}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l130 lab=tailf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=M19 W=300 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=43.5 as=47.85 pd=305.8 ps=336.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {matches M18} 340 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l131 lab=tailf}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l132 lab=inn}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l133 lab=fp}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l134 lab=tailf}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M20 W=20 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {main second stage, 10x M17, about 25 uA for the DC gain} 640 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l135 lab=fp}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l136 lab=xp}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M21 W=20 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {matches M20} 940 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l139 lab=fn}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l140 lab=xn}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M22 W=24 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {output CMFB sink on the fold node, 16x M27, carries the rest of the fold current. Wide for gm, which sets the CM loop gain} 1240 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l143 lab=fp}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l144 lab=vc2}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M23 W=24 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {matches M22} 1540 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l147 lab=fn}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l148 lab=vc2}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=M28 W=48 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {output cascode. lvt on vref1 holds the fold node near 0.2 V} 1840 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l151 lab=outp}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l152 lab=vref1}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l153 lab=fp}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1200 0 0 {name=M29 W=48 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {matches M28} 2140 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l155 lab=outn}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l156 lab=vref1}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l157 lab=fn}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l158 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R1 W=0.35 L=538 model=res_high_po spiceprefix=X mult=1}
T {output CM sense, about 500 kOhm so it does not load the output} 30 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l159 lab=outp}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l160 lab=vcs}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1500 0 0 {name=R2 W=0.35 L=538 model=res_high_po spiceprefix=X mult=1}
T {matches R1} 330 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l162 lab=outn}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l163 lab=vcs}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {bypasses R1 to keep the CM loop fast} 630 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l165 lab=vcs}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l166 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1500 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {matches C3} 930 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l167 lab=vcs}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l168 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=M24 W=20 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {second CMFB sense, lvt for the 0.7 V common mode} 1240 1430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l169 lab=tailc2}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l170 lab=vcs}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l171 lab=dc2}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l172 lab=tailc2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1500 0 0 {name=M25 W=20 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {vcm side, matches M24} 1540 1430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l173 lab=tailc2}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l174 lab=vcm}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l175 lab=vc2}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l176 lab=tailc2}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M26 W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {second CMFB diode} 1840 1430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l177 lab=dc2}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l178 lab=dc2}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=M27 W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {vc2 diode, mirrored into M22 and M23} 2140 1430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l181 lab=vc2}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l182 lab=vc2}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l184 lab=vss}
