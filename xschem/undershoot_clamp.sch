v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
undershoot_clamp.sch  output under-voltage lift of the array
------------------------------------------------------------} -600 -600 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vout}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=vref}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=assist_en}
C {ipin.sym} -600 -300 0 0 {name=p7 lab=therm_0}
C {opin.sym} -520 -280 0 0 {name=p4 lab=lift}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vin}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
T {Threshold divider} -600 -100 0 0 0.4 0.4 {}
T {Trip at VOUT = VREF x Rb / (R1 + Rb) less the pair's systematic offset, 13 to 19 mV low over the corners.} -600 -60 0 0 0.2 0.2 {}
T {Release at VREF less the same offset, 3 to 8 mV low, while M11 shorts R1. The string draws 0.17 uA from vref.} -600 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 140 0 0 {name=R1
L=72
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 110 0 0 {name=l1 lab=vref}
C {lab_pin.sym} -600 170 0 0 {name=l2 lab=tap}
C {lab_pin.sym} -620 140 0 1 {name=l3 lab=vss}
T {72 kOhm, 12 mV at tt, shorted by M11 while lift is high} -560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 240 0 0 {name=R3
L=876
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 210 0 0 {name=l4 lab=tap}
C {lab_pin.sym} -600 270 0 0 {name=l5 lab=rb_1}
C {lab_pin.sym} -620 240 0 1 {name=l6 lab=vss}
T {Rb = R3 to R10, 7 MOhm} -560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 340 0 0 {name=R4
L=876
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 310 0 0 {name=l7 lab=rb_1}
C {lab_pin.sym} -600 370 0 0 {name=l8 lab=rb_2}
C {lab_pin.sym} -620 340 0 1 {name=l9 lab=vss}
T {876 kOhm segment} -560 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 440 0 0 {name=R5
L=876
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 410 0 0 {name=l10 lab=rb_2}
C {lab_pin.sym} -600 470 0 0 {name=l11 lab=rb_3}
C {lab_pin.sym} -620 440 0 1 {name=l12 lab=vss}
T {876 kOhm segment} -560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 540 0 0 {name=R6
L=876
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 510 0 0 {name=l13 lab=rb_3}
C {lab_pin.sym} -600 570 0 0 {name=l14 lab=rb_4}
C {lab_pin.sym} -620 540 0 1 {name=l15 lab=vss}
T {876 kOhm segment} -560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 640 0 0 {name=R7
L=876
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 610 0 0 {name=l16 lab=rb_4}
C {lab_pin.sym} -600 670 0 0 {name=l17 lab=rb_5}
C {lab_pin.sym} -620 640 0 1 {name=l18 lab=vss}
T {876 kOhm segment} -560 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 740 0 0 {name=R8
L=876
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 710 0 0 {name=l19 lab=rb_5}
C {lab_pin.sym} -600 770 0 0 {name=l20 lab=rb_6}
C {lab_pin.sym} -620 740 0 1 {name=l21 lab=vss}
T {876 kOhm segment} -560 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 840 0 0 {name=R9
L=876
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 810 0 0 {name=l22 lab=rb_6}
C {lab_pin.sym} -600 870 0 0 {name=l23 lab=rb_7}
C {lab_pin.sym} -620 840 0 1 {name=l24 lab=vss}
T {876 kOhm segment} -560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 940 0 0 {name=R10
L=876
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -600 910 0 0 {name=l25 lab=rb_7}
C {lab_pin.sym} -600 970 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -620 940 0 1 {name=l27 lab=vss}
T {876 kOhm segment} -560 930 0 0 0.2 0.2 {}
C {capa.sym} -250 240 0 0 {name=Cw_tap m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -250 210 0 1 {name=l28 lab=tap}
C {lab_pin.sym} -250 270 0 1 {name=l29 lab=vss}
T {wire load estimate} -210 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 40 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 10 0 0 {name=l30 lab=vref}
C {lab_pin.sym} -230 70 0 0 {name=l31 lab=tap}
C {lab_pin.sym} -270 40 0 1 {name=l32 lab=lift_b}
C {lab_pin.sym} -230 40 0 0 {name=l33 lab=vin}
T {2/0.15, about 1.5 kOhm against the 72 kOhm it shorts} -180 20 0 0 0.2 0.2 {}
T {Comparator} 300 -100 0 0 0.4 0.4 {}
T {cmp_out sits at VIN while VOUT is above the trip level, so the first inverter draws no static current.} 300 -60 0 0 0.2 0.2 {}
T {M1 and M2 stay separate instances, because their mismatch sets the spread of the trip level.} 300 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 40 0 0 {name=M3 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l34 lab=vin}
C {lab_pin.sym} 320 70 0 0 {name=l35 lab=mirror}
C {lab_pin.sym} 280 40 0 1 {name=l36 lab=mirror}
C {lab_pin.sym} 320 40 0 0 {name=l37 lab=vin}
T {LVT mirror 8/1, keeps M1 out of triode at ss, 1.62 V, -20 C, 8 um2 for offset} 370 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 40 0 0 {name=M4 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 10 0 0 {name=l38 lab=vin}
C {lab_pin.sym} 720 70 0 0 {name=l39 lab=cmp_out}
C {lab_pin.sym} 680 40 0 1 {name=l40 lab=mirror}
C {lab_pin.sym} 720 40 0 0 {name=l41 lab=vin}
T {matched to M3} 770 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 320 230 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 280 200 0 1 {name=l44 lab=vout}
C {lab_pin.sym} 320 200 0 0 {name=l45 lab=vss}
T {input pair 8/1, weak inversion at 2.2 uA, 8 um2 for offset} 370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l46 lab=cmp_out}
C {lab_pin.sym} 720 230 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 680 200 0 1 {name=l48 lab=tap}
C {lab_pin.sym} 720 200 0 0 {name=l49 lab=vss}
T {matched to M1} 770 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 400 0 0 {name=R11
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 370 0 0 {name=l50 lab=tail}
C {lab_pin.sym} 300 430 0 0 {name=l51 lab=tail_1}
C {lab_pin.sym} 280 400 0 1 {name=l52 lab=vss}
T {tail resistor R11 and R12, 240 kOhm, about 2.2 uA from VOUT less one VGS at tt, for a decision within 40 ns on the fall of a wake} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 500 0 0 {name=R12
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 470 0 0 {name=l53 lab=tail_1}
C {lab_pin.sym} 300 530 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 280 500 0 1 {name=l55 lab=vss}
T {The tail is a resistor, because the bias block has no spare output. Below about 0.6 V of VOUT the comparator has no current, while vgon still holds every unit off.} 300 580 0 0 0.2 0.2 {}
T {Output} 1300 -100 0 0 0.4 0.4 {}
T {lift drives the driver gates of units 1 to 8 and their route, about 120 fF.} 1300 -60 0 0 0.2 0.2 {}
T {lift acts only while the code is 0. Above code 0 the auxiliary LDO is awake, and a lift whose units exceed the load would start a limit cycle with it.} 1300 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 40 0 0 {name=M5 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 10 0 0 {name=l56 lab=vin}
C {lab_pin.sym} 1320 70 0 0 {name=l57 lab=trip}
C {lab_pin.sym} 1280 40 0 1 {name=l58 lab=cmp_out}
C {lab_pin.sym} 1320 40 0 0 {name=l59 lab=vin}
T {strong LVT PMOS and a long NMOS put the switching point near the mirror node, so M2 and M4 see the VDS of M1 and M3 at the trip} 1370 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l60 lab=trip}
C {lab_pin.sym} 1320 230 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l62 lab=cmp_out}
C {lab_pin.sym} 1320 200 0 0 {name=l63 lab=vss}
T {long, weak} 1370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 40 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 10 0 0 {name=l64 lab=vin}
C {lab_pin.sym} 1720 70 0 0 {name=l65 lab=lift_b}
C {lab_pin.sym} 1680 40 0 1 {name=l66 lab=trip}
C {lab_pin.sym} 1720 40 0 0 {name=l67 lab=vin}
T {NAND of trip, assist_en and a zero code} 1770 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 40 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 10 0 0 {name=l68 lab=vin}
C {lab_pin.sym} 2020 70 0 0 {name=l69 lab=lift_b}
C {lab_pin.sym} 1980 40 0 1 {name=l70 lab=assist_en}
C {lab_pin.sym} 2020 40 0 0 {name=l71 lab=vin}
T {holds lift low in test mode and while en is low} 2070 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 40 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 10 0 0 {name=l72 lab=vin}
C {lab_pin.sym} 2320 70 0 0 {name=l73 lab=lift_b}
C {lab_pin.sym} 2280 40 0 1 {name=l74 lab=zero}
C {lab_pin.sym} 2320 40 0 0 {name=l75 lab=vin}
T {holds lift low once the code has left 0} 2370 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l76 lab=lift_b}
C {lab_pin.sym} 1720 230 0 0 {name=l77 lab=stack}
C {lab_pin.sym} 1680 200 0 1 {name=l78 lab=trip}
C {lab_pin.sym} 1720 200 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 350 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 320 0 0 {name=l80 lab=stack}
C {lab_pin.sym} 1720 380 0 0 {name=l81 lab=stack_2}
C {lab_pin.sym} 1680 350 0 1 {name=l82 lab=assist_en}
C {lab_pin.sym} 1720 350 0 0 {name=l83 lab=vss}
T {in series with M9} 1770 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 470 0 0 {name=l84 lab=stack_2}
C {lab_pin.sym} 1720 530 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1680 500 0 1 {name=l86 lab=zero}
C {lab_pin.sym} 1720 500 0 0 {name=l87 lab=vss}
T {in series with M10} 1770 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 650 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 620 0 0 {name=l88 lab=vin}
C {lab_pin.sym} 1320 680 0 0 {name=l89 lab=zero}
C {lab_pin.sym} 1280 650 0 1 {name=l90 lab=therm_0}
C {lab_pin.sym} 1320 650 0 0 {name=l91 lab=vin}
T {zero is high while the code is 0, from the first unit's code bit} 1370 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l92 lab=zero}
C {lab_pin.sym} 1320 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1280 800 0 1 {name=l94 lab=therm_0}
C {lab_pin.sym} 1320 800 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 40 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 10 0 0 {name=l96 lab=vin}
C {lab_pin.sym} 2520 70 0 0 {name=l97 lab=lift}
C {lab_pin.sym} 2480 40 0 1 {name=l98 lab=lift_b}
C {lab_pin.sym} 2520 40 0 0 {name=l99 lab=vin}
T {120 fF in about 1 ns at ss, 1.62 V} 2570 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l100 lab=lift}
C {lab_pin.sym} 2520 230 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2480 200 0 1 {name=l102 lab=lift_b}
C {lab_pin.sym} 2520 200 0 0 {name=l103 lab=vss}
