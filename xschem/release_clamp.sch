v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
release_clamp.sch  output over-voltage clamp of the array
------------------------------------------------------------} -600 -600 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vout}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=vref}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=tail}
C {ipin.sym} -600 -300 0 0 {name=p7 lab=assist_en}
C {opin.sym} -520 -280 0 0 {name=p4 lab=allow}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vin}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
T {Threshold divider} -600 -100 0 0 0.4 0.4 {}
T {Trip at VOUT = VREF x (1 + (R1 + R2) / Rb), set by a resistor ratio so it holds over corners.} -600 -60 0 0 0.2 0.2 {}
T {Release at VREF x (1 + R2 / Rb) while M11 shorts R1, for about 12 mV of hysteresis. Nothing is drawn from vref but gate leakage.} -600 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 40 0 0 {name=R1
L=15
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 10 0 0 {name=l1 lab=vout}
C {lab_pin.sym} -600 70 0 0 {name=l2 lab=hyst}
C {lab_pin.sym} -620 40 0 1 {name=l3 lab=vss}
T {15 kOhm, hysteresis section, shorted by M11 while hold is high} -560 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 140 0 0 {name=R2
L=41
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 110 0 0 {name=l4 lab=hyst}
C {lab_pin.sym} -600 170 0 0 {name=l5 lab=tap}
C {lab_pin.sym} -620 140 0 1 {name=l6 lab=vss}
T {41 kOhm, trip 5% above VREF less the pair's systematic offset} -560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 240 0 0 {name=R3
L=298
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 210 0 0 {name=l7 lab=tap}
C {lab_pin.sym} -600 270 0 0 {name=l8 lab=rb_1}
C {lab_pin.sym} -620 240 0 1 {name=l9 lab=vss}
T {Rb = R3 to R6, 1.2 MOhm, 1 uA from vout} -560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 340 0 0 {name=R4
L=298
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 310 0 0 {name=l10 lab=rb_1}
C {lab_pin.sym} -600 370 0 0 {name=l11 lab=rb_2}
C {lab_pin.sym} -620 340 0 1 {name=l12 lab=vss}
T {300 kOhm segment} -560 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 440 0 0 {name=R5
L=298
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 410 0 0 {name=l13 lab=rb_2}
C {lab_pin.sym} -600 470 0 0 {name=l14 lab=rb_3}
C {lab_pin.sym} -620 440 0 1 {name=l15 lab=vss}
T {300 kOhm segment} -560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 540 0 0 {name=R6
L=298
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 510 0 0 {name=l16 lab=rb_3}
C {lab_pin.sym} -600 570 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -620 540 0 1 {name=l18 lab=vss}
T {300 kOhm segment} -560 530 0 0 0.2 0.2 {}
C {devices/capa.sym} -250 240 0 0 {name=Cw_tap
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -250 210 0 0 {name=l19 lab=tap}
C {lab_pin.sym} -250 270 0 0 {name=l20 lab=vss}
T {wire load estimate} -210 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 40 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 10 0 0 {name=l21 lab=vout}
C {lab_pin.sym} -230 70 0 0 {name=l22 lab=hyst}
C {lab_pin.sym} -270 40 0 1 {name=l23 lab=trip_b}
C {lab_pin.sym} -230 40 0 0 {name=l24 lab=vin}
T {2/0.15, about 1.5 kOhm against the 15 kOhm it shorts} -180 20 0 0 0.2 0.2 {}
T {Comparator} 300 -100 0 0 0.4 0.4 {}
T {cmp_out sits at VIN while VOUT is below the trip level, so the first inverter draws no static current.} 300 -60 0 0 0.2 0.2 {}
T {M1 and M2 must stay separate instances, because their mismatch sets the spread of the trip level.} 300 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 40 0 0 {name=M3 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l25 lab=vin}
C {lab_pin.sym} 320 70 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 280 40 0 1 {name=l27 lab=mirror}
C {lab_pin.sym} 320 40 0 0 {name=l28 lab=vin}
T {LVT mirror 2/1, keeps M1 out of triode at ss, 1.62 V, -20 C} 370 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 40 0 0 {name=M4 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 10 0 0 {name=l29 lab=vin}
C {lab_pin.sym} 720 70 0 0 {name=l30 lab=cmp_out}
C {lab_pin.sym} 680 40 0 1 {name=l31 lab=mirror}
C {lab_pin.sym} 720 40 0 0 {name=l32 lab=vin}
T {matched to M3} 770 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l33 lab=mirror}
C {lab_pin.sym} 320 230 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 280 200 0 1 {name=l35 lab=vref}
C {lab_pin.sym} 320 200 0 0 {name=l36 lab=vss}
T {input pair 4/1, weak inversion at 1 uA, 4 um2 for offset} 370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l37 lab=cmp_out}
C {lab_pin.sym} 720 230 0 0 {name=l38 lab=tail}
C {lab_pin.sym} 680 200 0 1 {name=l39 lab=tap}
C {lab_pin.sym} 720 200 0 0 {name=l40 lab=vss}
T {matched to M1} 770 180 0 0 0.2 0.2 {}
T {Output buffer} 1300 -100 0 0 0.4 0.4 {}
T {hold drives 64 driver gates and their route, about 250 fF.} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 40 0 0 {name=M5 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 10 0 0 {name=l41 lab=vin}
C {lab_pin.sym} 1320 70 0 0 {name=l42 lab=trip}
C {lab_pin.sym} 1280 40 0 1 {name=l43 lab=cmp_out}
C {lab_pin.sym} 1320 40 0 0 {name=l44 lab=vin}
T {LVT and minimum size, high switching point and little load on cmp_out} 1370 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l45 lab=trip}
C {lab_pin.sym} 1320 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l47 lab=cmp_out}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=vss}
T {minimum size, conducts weakly while hold is high} 1370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 40 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 10 0 0 {name=l49 lab=vin}
C {lab_pin.sym} 1720 70 0 0 {name=l50 lab=trip_b}
C {lab_pin.sym} 1680 40 0 1 {name=l51 lab=trip}
C {lab_pin.sym} 1720 40 0 0 {name=l52 lab=vin}
T {taper x4} 1770 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l53 lab=trip_b}
C {lab_pin.sym} 1720 230 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1680 200 0 1 {name=l55 lab=trip}
C {lab_pin.sym} 1720 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 40 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 10 0 0 {name=l57 lab=vin}
C {lab_pin.sym} 2120 70 0 0 {name=l58 lab=hold}
C {lab_pin.sym} 2080 40 0 1 {name=l59 lab=trip_b}
C {lab_pin.sym} 2120 40 0 0 {name=l60 lab=vin}
T {drives the last stage, about 25 fF} 2170 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=hold}
C {lab_pin.sym} 2120 230 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2080 200 0 1 {name=l63 lab=trip_b}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 40 0 0 {name=M12 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 10 0 0 {name=l90 lab=vin}
C {lab_pin.sym} 2520 70 0 0 {name=l91 lab=allow}
C {lab_pin.sym} 2480 40 0 1 {name=l92 lab=hold}
C {lab_pin.sym} 2520 40 0 0 {name=l93 lab=vin}
T {0.6 pF of array driver gates in about 1 ns at ss, 1.62 V} 2570 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l94 lab=allow}
C {lab_pin.sym} 2520 230 0 0 {name=l95 lab=gate_low}
C {lab_pin.sym} 2480 200 0 1 {name=l96 lab=hold}
C {lab_pin.sym} 2520 200 0 0 {name=l97 lab=vss}
T {allow is low while VOUT is above the trip level and the assist is on} 2570 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 40 0 0 {name=M14 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 10 0 0 {name=l98 lab=vin}
C {lab_pin.sym} 2920 70 0 0 {name=l99 lab=allow}
C {lab_pin.sym} 2880 40 0 1 {name=l100 lab=assist_en}
C {lab_pin.sym} 2920 40 0 0 {name=l101 lab=vin}
T {holds allow high in test mode and while en is low,
so the forced code reaches the output} 2970 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 170 0 0 {name=l102 lab=gate_low}
C {lab_pin.sym} 2920 230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2880 200 0 1 {name=l104 lab=assist_en}
C {lab_pin.sym} 2920 200 0 0 {name=l105 lab=vss}
T {in series with M13} 2970 180 0 0 0.2 0.2 {}
