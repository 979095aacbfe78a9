v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT RESISTOR BANK} 0 -300 0 0 0.4 0.4 {}
T {The range switches sit on the virtual-ground side, where the node stays at vcm and the NMOS carries the current.} 0 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vg}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=range_lo}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=bank_hi}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {unit segment of the core: 40 kOhm less the 55 Ohm typical switch. Ru1 is fifteen of it.} 20 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 lab=in}
C {devices/lab_pin.sym} 0 230 0 0 {name=l5 lab=bank_lo}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 200 0 0 {name=R3 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 170 0 0 {name=l41 lab=in}
C {devices/lab_pin.sym} 150 230 0 0 {name=l42 lab=bank_lo}
C {devices/lab_pin.sym} 130 200 0 0 {name=l43 lab=vss}
T {lo range: two unit segments in parallel, so Rin and Ru1 hold their ratio with every contact head} 20 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=bank_hi}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=range_hi}
C {devices/lab_pin.sym} 320 30 0 0 {name=l9 lab=vg}
C {devices/lab_pin.sym} 320 0 0 0 {name=l10 lab=vss}
T {77 Ohm with the PMOS at ss, 1.62 V, -40 C} 340 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2 W=24 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=bank_hi}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=range_lo}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=vg}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
T {lvt PMOS still conducts at 0.7 V} 640 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M3 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {twice the hi switch: half the Ron against half the resistance} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l15 lab=bank_lo}
C {devices/lab_pin.sym} 280 200 0 0 {name=l16 lab=range_lo}
C {devices/lab_pin.sym} 320 230 0 0 {name=l17 lab=vg}
C {devices/lab_pin.sym} 320 200 0 0 {name=l18 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M4 W=48 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l19 lab=bank_lo}
C {devices/lab_pin.sym} 580 200 0 0 {name=l20 lab=range_hi}
C {devices/lab_pin.sym} 620 230 0 0 {name=l21 lab=vg}
C {devices/lab_pin.sym} 620 200 0 0 {name=l22 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l24 lab=range_lo}
C {devices/lab_pin.sym} 920 30 0 0 {name=l25 lab=range_hi}
C {devices/lab_pin.sym} 920 0 0 0 {name=l26 lab=vdd}
T {local inverter for the complement} 940 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 90 0 0 {name=l27 lab=range_hi}
C {devices/lab_pin.sym} 880 120 0 0 {name=l28 lab=range_lo}
C {devices/lab_pin.sym} 920 150 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 920 120 0 0 {name=l30 lab=vss}
