v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC1 UNIT} 0 -300 0 0 0.4 0.4 {}
T {sel high drives the vgp leg to vrefn and the vgn leg to vrefp} 0 -260 0 0 0.25 0.25 {}
T {Driver wells sit on vrefp, because the reference rails can be up while vdd ramps.} 0 -230 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=sel}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vgp}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vgn}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=vrefp}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=vrefn}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=7.5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.0875 as=2.175 pd=8.08 ps=16.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vrefp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=legp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vrefp}
T {M1 and M2 sized so that legp, which also drives the second inverter, rises as fast as it falls. At 6 and 3 um a deselect lagged a select by 79 to 194 ps and left a charge at every switching unit (HD2 under DWA).} 40 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 W=1.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=legp}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=vrefn}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=vrefp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=legp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=legn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vrefp}
T {second inverter runs from the first, so both legs switch half a gate delay apart in either direction} 340 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 90 0 0 {name=l13 lab=legn}
C {devices/lab_pin.sym} 280 120 0 0 {name=l14 lab=legp}
C {devices/lab_pin.sym} 320 150 0 0 {name=l15 lab=vrefn}
C {devices/lab_pin.sym} 320 120 0 0 {name=l16 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l103 lab=vgp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l104 lab=rp1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R2 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l106 lab=rp1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l107 lab=rp2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R3 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l109 lab=rp2}
C {devices/lab_pin.sym} 840 30 0 0 {name=l110 lab=rp3}
C {devices/lab_pin.sym} 820 0 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R4 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l112 lab=rp3}
C {devices/lab_pin.sym} 960 30 0 0 {name=l113 lab=rp4}
C {devices/lab_pin.sym} 940 0 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=R5 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l115 lab=rp4}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l116 lab=rp5}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R6 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l118 lab=rp5}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l119 lab=rp6}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 0 0 0 {name=R7 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l121 lab=rp6}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l122 lab=rp7}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=R8 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l124 lab=rp7}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l125 lab=rp8}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=R9 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l127 lab=rp8}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l128 lab=rp9}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R10 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l130 lab=rp9}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l131 lab=rp10}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R11 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l133 lab=rp10}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l134 lab=rp11}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=R12 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
T {Ru1: fifteen unit segments in series, 15 Rin with every contact head. Same segment as Rin, so the ratio holds over corners.} 600 -60 0 0 0.2 0.2 {}

C {devices/lab_pin.sym} 1920 -30 0 0 {name=l136 lab=rp11}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l137 lab=rp12}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 0 0 0 {name=R13 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l139 lab=rp12}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l140 lab=rp13}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 0 0 0 {name=R14 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l142 lab=rp13}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l143 lab=rp14}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 0 0 0 {name=R15 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 -30 0 0 {name=l145 lab=rp14}
C {devices/lab_pin.sym} 2280 30 0 0 {name=l146 lab=legp}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R16 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l148 lab=vgn}
C {devices/lab_pin.sym} 600 330 0 0 {name=l149 lab=rn1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 300 0 0 {name=R17 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 270 0 0 {name=l151 lab=rn1}
C {devices/lab_pin.sym} 720 330 0 0 {name=l152 lab=rn2}
C {devices/lab_pin.sym} 700 300 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 300 0 0 {name=R18 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 270 0 0 {name=l154 lab=rn2}
C {devices/lab_pin.sym} 840 330 0 0 {name=l155 lab=rn3}
C {devices/lab_pin.sym} 820 300 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 300 0 0 {name=R19 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 270 0 0 {name=l157 lab=rn3}
C {devices/lab_pin.sym} 960 330 0 0 {name=l158 lab=rn4}
C {devices/lab_pin.sym} 940 300 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 300 0 0 {name=R20 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 270 0 0 {name=l160 lab=rn4}
C {devices/lab_pin.sym} 1080 330 0 0 {name=l161 lab=rn5}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R21 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l163 lab=rn5}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l164 lab=rn6}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 300 0 0 {name=R22 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l166 lab=rn6}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l167 lab=rn7}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 300 0 0 {name=R23 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l169 lab=rn7}
C {devices/lab_pin.sym} 1440 330 0 0 {name=l170 lab=rn8}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 300 0 0 {name=R24 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 270 0 0 {name=l172 lab=rn8}
C {devices/lab_pin.sym} 1560 330 0 0 {name=l173 lab=rn9}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 300 0 0 {name=R25 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l175 lab=rn9}
C {devices/lab_pin.sym} 1680 330 0 0 {name=l176 lab=rn10}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R26 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l178 lab=rn10}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l179 lab=rn11}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 300 0 0 {name=R27 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l181 lab=rn11}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l182 lab=rn12}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 300 0 0 {name=R28 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 270 0 0 {name=l184 lab=rn12}
C {devices/lab_pin.sym} 2040 330 0 0 {name=l185 lab=rn13}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 300 0 0 {name=R29 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 270 0 0 {name=l187 lab=rn13}
C {devices/lab_pin.sym} 2160 330 0 0 {name=l188 lab=rn14}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 300 0 0 {name=R30 W=0.69 L=83.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 270 0 0 {name=l190 lab=rn14}
C {devices/lab_pin.sym} 2280 330 0 0 {name=l191 lab=legn}
C {devices/lab_pin.sym} 2260 300 0 0 {name=l192 lab=vss}
