v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch  StrongARM comparator with SR latch
------------------------------------------------------------} -400 -250 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 60 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p3 lab=inn}
C {opin.sym} -400 180 0 0 {name=p4 lab=more}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vin}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mck1p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
T {clock input stage, a few fF on clk} 70 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mck1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {minimum NMOS, trip near VIN/2} 70 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mck2p L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l9 lab=clkd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=vin}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vin}
T {drives tail and four reset gates, 2 ns edges} 370 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Mck2n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l13 lab=clkd}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 320 180 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=l16 lab=vss}
T {pulls the reset gates down at the falling edge} 370 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mtail L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=clkd}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vin}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vin}
T {small tail, latch charge sets the supply current} 870 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 250 0 0 {name=Minp L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 280 0 0 {name=l21 lab=xa}
C {lab_pin.sym} 630 250 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 670 220 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 670 250 0 0 {name=l24 lab=vin}
T {3 um2, 3.4 mV sigma offset, 30 fF of kickback path} 720 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 250 0 0 {name=Minn L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 280 0 0 {name=l25 lab=xb}
C {lab_pin.sym} 930 250 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 970 220 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 970 250 0 0 {name=l28 lab=vin}
T {matched to Minp, separate instance} 1020 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 500 0 0 {name=Mlpa L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 530 0 0 {name=l29 lab=outa}
C {lab_pin.sym} 630 500 0 0 {name=l30 lab=outb}
C {lab_pin.sym} 670 470 0 0 {name=l31 lab=xa}
C {lab_pin.sym} 670 500 0 0 {name=l32 lab=vin}
T {regeneration pair, L 0.3 for matching} 720 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 500 0 0 {name=Mlpb L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 530 0 0 {name=l33 lab=outb}
C {lab_pin.sym} 930 500 0 0 {name=l34 lab=outa}
C {lab_pin.sym} 970 470 0 0 {name=l35 lab=xb}
C {lab_pin.sym} 970 500 0 0 {name=l36 lab=vin}
T {matched to Mlpa} 1020 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 750 0 0 {name=Mlna L=0.3 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 720 0 0 {name=l37 lab=outa}
C {lab_pin.sym} 630 750 0 0 {name=l38 lab=outb}
C {lab_pin.sym} 670 780 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 670 750 0 0 {name=l40 lab=vss}
T {weak NMOS pair, outputs start low} 720 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 750 0 0 {name=Mlnb L=0.3 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 720 0 0 {name=l41 lab=outb}
C {lab_pin.sym} 930 750 0 0 {name=l42 lab=outa}
C {lab_pin.sym} 970 780 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 970 750 0 0 {name=l44 lab=vss}
T {matched to Mlna} 1020 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=Mrxa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=l45 lab=xa}
C {lab_pin.sym} 1280 250 0 0 {name=l46 lab=clkd}
C {lab_pin.sym} 1320 280 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 250 0 0 {name=l48 lab=vss}
T {reset to vss while clk is high} 1370 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=Mrxb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l49 lab=xb}
C {lab_pin.sym} 1580 250 0 0 {name=l50 lab=clkd}
C {lab_pin.sym} 1620 280 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1620 250 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=Mroa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l53 lab=outa}
C {lab_pin.sym} 1280 500 0 0 {name=l54 lab=clkd}
C {lab_pin.sym} 1320 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 500 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=Mrob L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l57 lab=outb}
C {lab_pin.sym} 1580 500 0 0 {name=l58 lab=clkd}
C {lab_pin.sym} 1620 530 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Msap L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l61 lab=sa_n}
C {lab_pin.sym} 1980 0 0 0 {name=l62 lab=outa}
C {lab_pin.sym} 2020 -30 0 0 {name=l63 lab=vin}
C {lab_pin.sym} 2020 0 0 0 {name=l64 lab=vin}
T {trip near 1 V, above the common-mode rise of the outputs} 2070 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=Msan L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l65 lab=sa_n}
C {lab_pin.sym} 1980 150 0 0 {name=l66 lab=outa}
C {lab_pin.sym} 2020 180 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2020 150 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=Msbp L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 30 0 0 {name=l69 lab=sb_n}
C {lab_pin.sym} 2280 0 0 0 {name=l70 lab=outb}
C {lab_pin.sym} 2320 -30 0 0 {name=l71 lab=vin}
C {lab_pin.sym} 2320 0 0 0 {name=l72 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=Msbn L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 120 0 0 {name=l73 lab=sb_n}
C {lab_pin.sym} 2280 150 0 0 {name=l74 lab=outb}
C {lab_pin.sym} 2320 180 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2320 150 0 0 {name=l76 lab=vss}
T {long NMOS raises the trip point} 2370 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=Mq1p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l77 lab=q}
C {lab_pin.sym} 1980 400 0 0 {name=l78 lab=sb_n}
C {lab_pin.sym} 2020 370 0 0 {name=l79 lab=vin}
C {lab_pin.sym} 2020 400 0 0 {name=l80 lab=vin}
T {NAND SR latch, holds while both inputs are high} 2070 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 0 {name=Mq2p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 430 0 0 {name=l81 lab=q}
C {lab_pin.sym} 2280 400 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 2320 370 0 0 {name=l83 lab=vin}
C {lab_pin.sym} 2320 400 0 0 {name=l84 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2000 550 0 0 {name=Mq1n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 520 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1980 550 0 0 {name=l86 lab=sb_n}
C {lab_pin.sym} 2020 580 0 0 {name=l87 lab=qm}
C {lab_pin.sym} 2020 550 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 550 0 0 {name=Mq2n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 520 0 0 {name=l89 lab=qm}
C {lab_pin.sym} 2280 550 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 2320 580 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2320 550 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=Mqb1p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1980 800 0 0 {name=l94 lab=sa_n}
C {lab_pin.sym} 2020 770 0 0 {name=l95 lab=vin}
C {lab_pin.sym} 2020 800 0 0 {name=l96 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 0 0 {name=Mqb2p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 830 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 2280 800 0 0 {name=l98 lab=q}
C {lab_pin.sym} 2320 770 0 0 {name=l99 lab=vin}
C {lab_pin.sym} 2320 800 0 0 {name=l100 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2000 950 0 0 {name=Mqb1n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 920 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 1980 950 0 0 {name=l102 lab=sa_n}
C {lab_pin.sym} 2020 980 0 0 {name=l103 lab=qbm}
C {lab_pin.sym} 2020 950 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 950 0 0 {name=Mqb2n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 920 0 0 {name=l105 lab=qbm}
C {lab_pin.sym} 2280 950 0 0 {name=l106 lab=q}
C {lab_pin.sym} 2320 980 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2320 950 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=Mop L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 430 0 0 {name=l109 lab=more}
C {lab_pin.sym} 2680 400 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 2720 370 0 0 {name=l111 lab=vin}
C {lab_pin.sym} 2720 400 0 0 {name=l112 lab=vin}
T {buffers qb so both latch nodes carry equal load} 2770 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 550 0 0 {name=Mon L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 520 0 0 {name=l113 lab=more}
C {lab_pin.sym} 2680 550 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 2720 580 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2720 550 0 0 {name=l116 lab=vss}
T {a few fF of standard-cell input} 2770 510 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 0 0 0 {name=Cw_clkd m=1 value=5f}
C {lab_pin.sym} 3000 -30 0 0 {name=l117 lab=clkd}
C {lab_pin.sym} 3000 30 0 0 {name=l118 lab=vss}
T {wire load estimate} 3030 -10 0 0 0.2 0.2 {}
