v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRIMMED INTEGRATING CAPACITOR, 5 PF UNIT} 0 -300 0 0 0.4 0.4 {}
T {top takes the MIM top plates and faces the virtual ground, where every switch sits.} 0 -260 0 0 0.25 0.25 {}
T {bot takes the metal3 bottom plates and faces the op-amp output, which drives their substrate parasitic.} 0 -230 0 0 0.25 0.25 {}
T {C = 5 pF x (0.75 + 0.04575 code): 3.75 pF fixed plus 0.22875, 0.4575, 0.915 and 1.83 pF switched.} 0 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=bot}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=trim0}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=trim1}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=trim2}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=trim3}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=24.87 L=24.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=C2 model=cap_mim_m3_1 W=24.87 L=24.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l3 lab=top}
C {devices/lab_pin.sym} 150 30 0 0 {name=l4 lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C3 model=cap_mim_m3_1 W=24.87 L=24.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=top}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=bot}
T {fixed part, three 1.25 pF plates} 0 -80 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C4 model=cap_mim_m3_1 W=15.05 L=15.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l7 lab=plate1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l8 lab=bot}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 200 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 170 170 0 0 {name=l9 lab=plate1}
C {devices/lab_pin.sym} 130 200 0 0 {name=l10 lab=trim1}
C {devices/lab_pin.sym} 170 230 0 0 {name=l11 lab=top}
C {devices/lab_pin.sym} 170 200 0 0 {name=l12 lab=vss}
T {bit 1: 0.4575 pF. Switch width scales with the plate, so every bit has its zero near 150 MHz at ss_cold.} 0 120 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C5 model=cap_mim_m3_1 W=21.28 L=21.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l13 lab=plate2}
C {devices/lab_pin.sym} 400 230 0 0 {name=l14 lab=bot}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 200 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 570 170 0 0 {name=l15 lab=plate2}
C {devices/lab_pin.sym} 530 200 0 0 {name=l16 lab=trim2}
C {devices/lab_pin.sym} 570 230 0 0 {name=l17 lab=top}
C {devices/lab_pin.sym} 570 200 0 0 {name=l18 lab=vss}
T {bit 2: 0.915 pF} 400 120 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C6 model=cap_mim_m3_1 W=30.1 L=30.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l19 lab=plate3}
C {devices/lab_pin.sym} 800 230 0 0 {name=l20 lab=bot}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 200 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 970 170 0 0 {name=l21 lab=plate3}
C {devices/lab_pin.sym} 930 200 0 0 {name=l22 lab=trim3}
C {devices/lab_pin.sym} 970 230 0 0 {name=l23 lab=top}
C {devices/lab_pin.sym} 970 200 0 0 {name=l24 lab=vss}
T {bit 3: 1.83 pF. An open switch leaves its plate following bot, so no junction turns on.} 800 120 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C12 model=cap_mim_m3_1 W=10.55 L=10.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l35 lab=plate0}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l36 lab=bot}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 200 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 170 0 0 {name=l37 lab=plate0}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l38 lab=trim0}
C {devices/lab_pin.sym} 1370 230 0 0 {name=l39 lab=top}
C {devices/lab_pin.sym} 1370 200 0 0 {name=l40 lab=vss}
T {bit 0: 0.22875 pF, about 4.4 % of the cell a step over the kit's spread} 1200 120 0 0 0.2 0.2 {}

T {wire-load and plate parasitic estimates} 0 360 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 450 0 0 {name=C7 value=75f}
C {devices/lab_pin.sym} 0 420 0 0 {name=l25 lab=bot}
C {devices/lab_pin.sym} 0 480 0 0 {name=l26 lab=vss}
T {bottom plates to substrate, about 1.5 % of the plate} 20 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 450 0 0 {name=C8 value=5f}
C {devices/lab_pin.sym} 300 420 0 0 {name=l27 lab=top}
C {devices/lab_pin.sym} 300 480 0 0 {name=l28 lab=vss}
C {devices/capa.sym} 500 450 0 0 {name=C9 value=2f}
C {devices/lab_pin.sym} 500 420 0 0 {name=l29 lab=trim1}
C {devices/lab_pin.sym} 500 480 0 0 {name=l30 lab=vss}
C {devices/capa.sym} 600 450 0 0 {name=C10 value=2f}
C {devices/lab_pin.sym} 600 420 0 0 {name=l31 lab=trim2}
C {devices/lab_pin.sym} 600 480 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 700 450 0 0 {name=C11 value=2f}
C {devices/lab_pin.sym} 700 420 0 0 {name=l33 lab=trim3}
C {devices/lab_pin.sym} 700 480 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 800 450 0 0 {name=C13 value=2f}
C {devices/lab_pin.sym} 800 420 0 0 {name=l41 lab=trim0}
C {devices/lab_pin.sym} 800 480 0 0 {name=l42 lab=vss}
