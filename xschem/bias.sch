v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  beta-multiplier bias with start-up
------------------------------------------------------------} -400 -250 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 60 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 120 0 0 {name=p3 lab=tail_aux}
C {iopin.sym} -400 180 0 0 {name=p4 lab=tail_rep}
C {iopin.sym} -400 240 0 0 {name=p5 lab=casc}
C {iopin.sym} -400 300 0 0 {name=p6 lab=tail_clamp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mp1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=pg}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
T {diode, VSG 1.1 V at tt, 1.2 V at ss_cold, leaves 0.38 V on Mn2} 70 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mp2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vin}
T {matched to Mp1} 370 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 250 0 0 {name=Mn2a L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 220 0 0 {name=l9 lab=pg}
C {lab_pin.sym} -620 250 0 0 {name=l10 lab=nb}
C {lab_pin.sym} -580 280 0 0 {name=l11 lab=rs}
C {lab_pin.sym} -580 250 0 0 {name=l12 lab=vss}
T {K = 4, four copies of Mn1 as separate instances} -530 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -850 250 0 0 {name=Mn2b L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -830 220 0 0 {name=l13 lab=pg}
C {lab_pin.sym} -870 250 0 0 {name=l14 lab=nb}
C {lab_pin.sym} -830 280 0 0 {name=l15 lab=rs}
C {lab_pin.sym} -830 250 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1100 250 0 0 {name=Mn2c L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 220 0 0 {name=l17 lab=pg}
C {lab_pin.sym} -1120 250 0 0 {name=l18 lab=nb}
C {lab_pin.sym} -1080 280 0 0 {name=l19 lab=rs}
C {lab_pin.sym} -1080 250 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1350 250 0 0 {name=Mn2d L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1330 220 0 0 {name=l21 lab=pg}
C {lab_pin.sym} -1370 250 0 0 {name=l22 lab=nb}
C {lab_pin.sym} -1330 280 0 0 {name=l23 lab=rs}
C {lab_pin.sym} -1330 250 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=Mn1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 280 250 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 320 280 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l28 lab=vss}
T {1 uA reference, weak inversion, outputs saturate above 0.2 V} 370 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 250 0 0 {name=R1 L=16.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 220 0 0 {name=l29 lab=rs}
C {lab_pin.sym} -300 280 0 0 {name=l30 lab=r1}
C {lab_pin.sym} -320 250 0 0 {name=l31 lab=vss}
T {4 x 16.3 um res_high_po, 1 uA per branch, weak inversion} -260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 400 0 0 {name=R2 L=16.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 370 0 0 {name=l32 lab=r1}
C {lab_pin.sym} -300 430 0 0 {name=l33 lab=r2}
C {lab_pin.sym} -320 400 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 550 0 0 {name=R3 L=16.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 520 0 0 {name=l35 lab=r2}
C {lab_pin.sym} -300 580 0 0 {name=l36 lab=r3}
C {lab_pin.sym} -320 550 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 700 0 0 {name=R4 L=16.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 670 0 0 {name=l38 lab=r3}
C {lab_pin.sym} -300 730 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -320 700 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=Mtaux L=2 W=1 nf=1 mult=14
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l41 lab=tail_aux}
C {lab_pin.sym} 680 250 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 720 280 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 720 250 0 0 {name=l44 lab=vss}
T {14 uA, 14 copies of Mn1} 770 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=Mtrep L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l45 lab=tail_rep}
C {lab_pin.sym} 980 250 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1020 280 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 250 0 0 {name=l48 lab=vss}
T {2 uA, array bias OTA tail} 1070 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=Mcasc L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=l49 lab=casc}
C {lab_pin.sym} 1280 250 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 1320 280 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1320 250 0 0 {name=l52 lab=vss}
T {1 uA} 1370 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=Msu1 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -370 0 0 {name=l53 lab=su1}
C {lab_pin.sym} 680 -400 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 720 -430 0 0 {name=l55 lab=vin}
C {lab_pin.sym} 720 -400 0 0 {name=l56 lab=vin}
T {L 15, not 20: the 0.42/20 bin fails at ss -20 C. 6 nA at tt once running} 770 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -400 0 0 {name=Msu2 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -370 0 0 {name=l57 lab=su2}
C {lab_pin.sym} 930 -400 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 970 -430 0 0 {name=l59 lab=su1}
C {lab_pin.sym} 970 -400 0 0 {name=l60 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Msu3 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l61 lab=su3}
C {lab_pin.sym} 1180 -400 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 1220 -430 0 0 {name=l63 lab=su2}
C {lab_pin.sym} 1220 -400 0 0 {name=l64 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -400 0 0 {name=Msu4 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -370 0 0 {name=l65 lab=su4}
C {lab_pin.sym} 1430 -400 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 1470 -430 0 0 {name=l67 lab=su3}
C {lab_pin.sym} 1470 -400 0 0 {name=l68 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=Msu5 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 0 {name=l69 lab=su5}
C {lab_pin.sym} 1680 -400 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 1720 -430 0 0 {name=l71 lab=su4}
C {lab_pin.sym} 1720 -400 0 0 {name=l72 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -400 0 0 {name=Msu6 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -370 0 0 {name=l73 lab=su6}
C {lab_pin.sym} 1930 -400 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 1970 -430 0 0 {name=l75 lab=su5}
C {lab_pin.sym} 1970 -400 0 0 {name=l76 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=Msu7 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 0 {name=l77 lab=su7}
C {lab_pin.sym} 2180 -400 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 2220 -430 0 0 {name=l79 lab=su6}
C {lab_pin.sym} 2220 -400 0 0 {name=l80 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -400 0 0 {name=Msu8 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -370 0 0 {name=l81 lab=su}
C {lab_pin.sym} 2430 -400 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 2470 -430 0 0 {name=l83 lab=su7}
C {lab_pin.sym} 2470 -400 0 0 {name=l84 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=Msd L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l85 lab=su}
C {lab_pin.sym} 680 -150 0 0 {name=l86 lab=nb}
C {lab_pin.sym} 720 -120 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 720 -150 0 0 {name=l88 lab=vss}
T {mirror of Mn1, far stronger than the pull-up stack} 770 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=Msi L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l89 lab=pg}
C {lab_pin.sym} 980 -150 0 0 {name=l90 lab=su}
C {lab_pin.sym} 1020 -120 0 0 {name=l91 lab=nb}
C {lab_pin.sym} 1020 -150 0 0 {name=l92 lab=vss}
T {injects from pg into nb while su is high} 1070 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 250 0 0 {name=Mtclamp L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 220 0 0 {name=l149 lab=tail_clamp}
C {lab_pin.sym} 1880 250 0 0 {name=l150 lab=nb}
C {lab_pin.sym} 1920 280 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1920 250 0 0 {name=l152 lab=vss}
T {2 uA, release clamp tail} 1970 210 0 0 0.2 0.2 {}
