v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
aux_boost.sch  error-driven extra tail of the auxiliary OTA
------------------------------------------------------------} -600 -600 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vref}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=vout}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=tail}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=assist_en}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vin}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
T {Error pair on the OTA tail} 0 -560 0 0 0.4 0.4 {}
T {Shares the OTA tail, so it draws nothing of its own.
M3 is 6/5 of M4: det stays high until VOUT is about 7 mV below VREF.
lvt mirror, so M1 stays saturated at ss, -20 C and 1.62 V.} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=sense}
C {lab_pin.sym} -20 200 0 1 {name=l2 lab=vout}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=det}
C {lab_pin.sym} 280 200 0 1 {name=l6 lab=vref}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M4 L=1 W=10 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=vin}
C {lab_pin.sym} -20 -300 0 1 {name=l10 lab=sense}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=sense}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M3 L=1 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l13 lab=vin}
C {lab_pin.sym} 280 -300 0 1 {name=l14 lab=sense}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=det}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -600 0 0 {name=M11 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=ls1 lab=vin}
C {lab_pin.sym} 320 -570 0 0 {name=ls2 lab=det}
C {lab_pin.sym} 280 -600 0 1 {name=ls3 lab=vref}
C {lab_pin.sym} 320 -600 0 0 {name=ls4 lab=vin}
T {start: HVT 0.42/8, on only while VREF is more than about 0.8 V below VIN, so det (boost off) is defined before the tail has current; 1.8 nA at ff, 85 C and 1.98 V once VREF is up} 370 -620 0 0 0.2 0.2 {}
T {Extra tail} 700 -560 0 0 0.4 0.4 {}
T {M9 and M10 take the leakage of M5 while det sits near VIN.
M7 copies M6 four times into the tail, while assist_en is high.} 700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=M5 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l17 lab=vin}
C {lab_pin.sym} 680 -300 0 1 {name=l18 lab=det}
C {lab_pin.sym} 720 -270 0 0 {name=l19 lab=drive}
C {lab_pin.sym} 720 -300 0 0 {name=l20 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l21 lab=drive}
C {lab_pin.sym} 680 200 0 1 {name=l22 lab=drive}
C {lab_pin.sym} 720 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M7 L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 980 0 0 1 {name=l26 lab=drive}
C {lab_pin.sym} 1020 30 0 0 {name=l27 lab=switch}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=switch}
C {lab_pin.sym} 980 200 0 1 {name=l30 lab=assist_en}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M9 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l33 lab=drive}
C {lab_pin.sym} 680 400 0 1 {name=l34 lab=vin}
C {lab_pin.sym} 720 430 0 0 {name=l35 lab=bleed}
C {lab_pin.sym} 720 400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=M10 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 520 0 0 {name=l37 lab=bleed}
C {lab_pin.sym} 680 550 0 1 {name=l38 lab=vin}
C {lab_pin.sym} 720 580 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 720 550 0 0 {name=l40 lab=vss}
T {Wire loads} 1300 -560 0 0 0.4 0.4 {}
C {capa.sym} 1300 -300 0 0 {name=Cw_det m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -330 0 0 {name=l41 lab=det}
C {lab_pin.sym} 1300 -270 0 0 {name=l42 lab=vss}
C {capa.sym} 1400 -300 0 0 {name=Cw_drive m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -330 0 0 {name=l43 lab=drive}
C {lab_pin.sym} 1400 -270 0 0 {name=l44 lab=vss}
C {capa.sym} 1500 -300 0 0 {name=Cw_tail m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -330 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 1500 -270 0 0 {name=l46 lab=vss}
