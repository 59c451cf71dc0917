v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gate_limit.sch  upper limit of the auxiliary pass gate
------------------------------------------------------------} -600 -600 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=gate}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=vref}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=assist_en}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vin}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vss}
T {Replica of the pass device near its sleep current density} 0 -560 0 0 0.4 0.4 {}
T {Ten 10 um fingers of the pass device carry the current of M4 to M6.
M2 shifts the replica down by one VSG, so M3 carries the current of
M7 to M12 when the pass gate sits where the pass device carries about 1.5 uA.} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 -300 0 1 {name=l2 lab=replica}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=replica}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=replica}
C {lab_pin.sym} -20 -100 0 1 {name=l6 lab=shift}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=shift}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=shift}
C {lab_pin.sym} -20 100 0 1 {name=l10 lab=vref}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=sink_1}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M5 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l13 lab=sink_1}
C {lab_pin.sym} -20 250 0 1 {name=l14 lab=vref}
C {lab_pin.sym} 20 280 0 0 {name=l15 lab=sink_2}
C {lab_pin.sym} 20 250 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M6 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=sink_2}
C {lab_pin.sym} -20 400 0 1 {name=l18 lab=vref}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {Clamp} 600 -560 0 0 0.4 0.4 {}
T {M3 sees the pass gate against the shifted replica. Its current beyond that of
M7 to M12 lifts sense and turns M13 on, which holds the gate there.
M7 to M12 hang from VIN, not VREF or assist_en: sense must stay low while VREF ramps
and while assist_en is low, or M13 takes the gate down as soon as M14 closes.
M14 opens the clamp while assist_en is low, so M6 of aux_ldo can take the gate to VIN.} 600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 580 -100 0 1 {name=l22 lab=shift}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=sense}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M7 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 580 100 0 1 {name=l26 lab=vin}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=reference_1}
C {lab_pin.sym} 620 100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M8 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l29 lab=reference_1}
C {lab_pin.sym} 580 250 0 1 {name=l30 lab=vin}
C {lab_pin.sym} 620 280 0 0 {name=l31 lab=reference_2}
C {lab_pin.sym} 620 250 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M9 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l33 lab=reference_2}
C {lab_pin.sym} 580 400 0 1 {name=l34 lab=vin}
C {lab_pin.sym} 620 430 0 0 {name=l35 lab=reference_3}
C {lab_pin.sym} 620 400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M10 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l37 lab=reference_3}
C {lab_pin.sym} 880 100 0 1 {name=l38 lab=vin}
C {lab_pin.sym} 920 130 0 0 {name=l39 lab=reference_4}
C {lab_pin.sym} 920 100 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M11 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l41 lab=reference_4}
C {lab_pin.sym} 880 250 0 1 {name=l42 lab=vin}
C {lab_pin.sym} 920 280 0 0 {name=l43 lab=reference_5}
C {lab_pin.sym} 920 250 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M12 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=reference_5}
C {lab_pin.sym} 880 400 0 1 {name=l46 lab=vin}
C {lab_pin.sym} 920 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l49 lab=gate}
C {lab_pin.sym} 1280 -100 0 1 {name=l50 lab=sense}
C {lab_pin.sym} 1320 -70 0 0 {name=l51 lab=enable}
C {lab_pin.sym} 1320 -100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l53 lab=enable}
C {lab_pin.sym} 1280 100 0 1 {name=l54 lab=assist_en}
C {lab_pin.sym} 1320 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l56 lab=vss}
T {Wire loads} 1600 -560 0 0 0.4 0.4 {}
C {capa.sym} 1600 -300 0 0 {name=Cw_sense m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -330 0 0 {name=l57 lab=sense}
C {lab_pin.sym} 1600 -270 0 0 {name=l58 lab=vss}
C {capa.sym} 1700 -300 0 0 {name=Cw_gate m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -330 0 0 {name=l59 lab=gate}
C {lab_pin.sym} 1700 -270 0 0 {name=l60 lab=vss}
