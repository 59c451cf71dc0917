v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
power_unit.sch  array current cell and its gate driver
------------------------------------------------------------} -400 -350 0 0 0.3 0.3 {}
C {ipin.sym} -400 -150 0 0 {name=p1 lab=on}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=allow}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=vgon}
C {iopin.sym} -400 -50 0 0 {name=p3 lab=vout}
C {iopin.sym} -400 0 0 0 {name=p4 lab=vin}
C {iopin.sym} -400 50 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MU L=0.18 W=2 nf=1 mult=50
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 720 -70 0 1 {name=l2 lab=vout}
C {lab_pin.sym} 680 -100 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 720 -100 0 1 {name=l4 lab=vin}
T {50 copies of the array_bias replica finger (2 um)
mult, not nf, because the kit's VTH shift takes the total W of an nf device
0.26 mA at tt, saturated at VSD 0.42 V at ss, 1.62 V, -20 and 85 C
L 0.18, not 0.15: off current at ff_hot falls from 0.4 uA to 8 nA a unit
for 17% more gate charge and a lower vgon (0.60 V at ss_cold)} 280 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=vin}
C {lab_pin.sym} 20 -70 0 1 {name=l6 lab=gate}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=on}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vin}
T {pulls the gate to vin in about 1 ns
L 0.35, because at L 0.15 its off current (5 nA at ff_hot)
flows into vgon through every unit that is on} 90 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=gate}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=stack}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=on}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {LVT, because VGS is only the unit VSG while VSB is vgon
(0.52 V against 1.46 V at ff_hot), where a standard NMOS passes nA} 90 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPA L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l15 lab=vin}
C {lab_pin.sym} 20 -270 0 1 {name=l16 lab=gate}
C {lab_pin.sym} -20 -300 0 0 {name=l17 lab=allow}
C {lab_pin.sym} 20 -300 0 1 {name=l18 lab=vin}
T {turns the unit off while the release clamp holds allow low
sized as MP} 90 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MNA L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l19 lab=stack}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=vgon}
C {lab_pin.sym} -20 250 0 0 {name=l21 lab=allow}
C {lab_pin.sym} 20 250 0 1 {name=l22 lab=vss}
T {series with MN, so the gate reaches vgon only while allow is high
sized as MN} 90 260 0 0 0.25 0.25 {}
C {capa.sym} 300 300 0 0 {name=Cw_gate m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 270 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 300 330 0 1 {name=l14 lab=vss}
T {wire load estimate} 360 280 0 0 0.25 0.25 {}
