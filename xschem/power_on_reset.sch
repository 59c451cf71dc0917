v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
power_on_reset.sch    power-on reset of the controller
------------------------------------------------------------} -400 -450 0 0 0.3 0.3 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -150 0 0 {name=p3 lab=por_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MDT L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=half}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=half}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=vin}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vin}
T {divider of two equal diodes, each in its own well,
so half sits at VIN/2 at any current. About 5 nA at tt
in weak inversion. Leakage pulls half low, toward reset} 90 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MDB L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=half}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=half}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=hold}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=half}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {sensor: wins over the pull-ups once half passes its
threshold, so VIN releases at about 2 VT (1.1 to 1.5 V)} 90 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MW1 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l13 lab=hold}
C {lab_pin.sym} 480 -300 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 520 -330 0 1 {name=l15 lab=w1}
C {lab_pin.sym} 520 -300 0 1 {name=l16 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=MW2 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -170 0 1 {name=l17 lab=w1}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 520 -230 0 1 {name=l19 lab=w2}
C {lab_pin.sym} 520 -200 0 1 {name=l20 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 0 {name=MW3 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l21 lab=w2}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 520 -130 0 1 {name=l23 lab=w3}
C {lab_pin.sym} 520 -100 0 1 {name=l24 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MW4 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l25 lab=w3}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 520 -30 0 1 {name=l27 lab=vin}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=vin}
T {weak pull-up, always on, about 0.3 uA once released.
Low VT, so it beats the sensor in weak inversion
and reset holds at low VIN} 590 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=MH L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l29 lab=hold}
C {lab_pin.sym} 480 200 0 0 {name=l30 lab=por_n}
C {lab_pin.sym} 520 170 0 1 {name=l31 lab=vin}
C {lab_pin.sym} 520 200 0 1 {name=l32 lab=vin}
T {start pull-up while reset is asserted: sets the
release, and hysteresis once por_n is high} 590 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MOP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 1 {name=l33 lab=por_n}
C {lab_pin.sym} 980 -150 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 1020 -180 0 1 {name=l35 lab=vin}
C {lab_pin.sym} 1020 -150 0 1 {name=l36 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=por_n}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=vss}
T {output inverter, one standard-cell load} 1090 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MC L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 280 0 1 {name=l100 lab=vin}
C {lab_pin.sym} 980 250 0 0 {name=l101 lab=hold}
C {lab_pin.sym} 1020 220 0 1 {name=l102 lab=vin}
C {lab_pin.sym} 1020 250 0 1 {name=l103 lab=vin}
T {gate capacitor, about 70 fF to vin: hold rises with a fast
rail, so por_n cannot pulse high before the sensor decides} 1090 220 0 0 0.25 0.25 {}
