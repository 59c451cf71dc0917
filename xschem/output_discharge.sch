v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
output_discharge.sch  output discharge and leakage sink
------------------------------------------------------------} -400 -350 0 0 0.3 0.3 {}
C {ipin.sym} -400 -150 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -100 0 0 {name=p2 lab=vout}
C {iopin.sym} -400 -50 0 0 {name=p3 lab=vin}
C {iopin.sym} -400 0 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=en_b}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vin}
T {inverter on en, minimum size} 90 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=MD L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=l9 lab=vout}
C {lab_pin.sym} 520 -20 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 480 -50 0 0 {name=l11 lab=en_b}
C {lab_pin.sym} 520 -50 0 1 {name=l12 lab=vss}
T {about 200 Ohm at ss_cold, so the off array and pass device
(about 60 uA at ff_hot with vout low) hold it within 20 mV of ground
L 0.5 keeps its own off current below 0.1 nA while en is high
discharges the 10 nF output in about 10 us} 590 -100 0 0 0.25 0.25 {}
C {capa.sym} 300 100 0 0 {name=Cw_en_b m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 70 0 1 {name=l13 lab=en_b}
C {lab_pin.sym} 300 130 0 1 {name=l14 lab=vss}
T {wire load estimate} 360 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MLR L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=vin}
C {lab_pin.sym} 20 330 0 1 {name=l16 lab=leak}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=vin}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vin}
T {one off finger of the pass device, gate at vin:
its leakage tracks that of the pass device and the off units} 90 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MLD L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l19 lab=leak}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -20 450 0 0 {name=l21 lab=leak}
C {lab_pin.sym} 20 450 0 1 {name=l22 lab=vss}
T {diode of the leakage mirror} 90 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MLS L=1 W=120 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l23 lab=vout}
C {lab_pin.sym} 520 480 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 480 450 0 0 {name=l25 lab=leak}
C {lab_pin.sym} 520 450 0 1 {name=l26 lab=vss}
T {1:120 sink, about 17 uA at ff_hot against the pass device's 2.7 uA
and 80 nA at tt. It keeps the auxiliary LDO above about 20 uA at a
10 uA sleep load, where its OTA would otherwise run out of gain} 590 400 0 0 0.25 0.25 {}
