v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
output_sink.sch       output sink of the sleep entry
------------------------------------------------------------} -600 -600 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vout}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=vref}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=assist_en}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=therm_0}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vin}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
T {Comparator} 300 -100 0 0 0.4 0.4 {}
T {The VREF side has 1.65 times the width of the VOUT side, so the pair balances with VOUT about 21 mV above VREF at tt (n Vt ln 1.65 and the mirror offset).} 300 -60 0 0 0.2 0.2 {}
T {cmp_out sits at VIN while VOUT is below that level, so the inverter behind it draws no static current.} 300 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 40 0 0 {name=M3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l1 lab=vin}
C {lab_pin.sym} 320 70 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 280 40 0 1 {name=l3 lab=mirror}
C {lab_pin.sym} 320 40 0 0 {name=l4 lab=vin}
T {LVT mirror 4/4, 16 um2 for offset, diode on the VREF side} 370 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 40 0 0 {name=M4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 10 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 720 70 0 0 {name=l6 lab=cmp_out}
C {lab_pin.sym} 680 40 0 1 {name=l7 lab=mirror}
C {lab_pin.sym} 720 40 0 0 {name=l8 lab=vin}
T {matched to M3} 770 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M1A L=2 W=7.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l9 lab=cmp_out}
C {lab_pin.sym} 320 230 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 280 200 0 1 {name=l11 lab=vout}
C {lab_pin.sym} 320 200 0 0 {name=l12 lab=vss}
T {VOUT side, 14.5 um2 an instance, weak inversion} 370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M1B L=2 W=7.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l13 lab=cmp_out}
C {lab_pin.sym} 520 230 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 480 200 0 1 {name=l15 lab=vout}
C {lab_pin.sym} 520 200 0 0 {name=l16 lab=vss}
T {second instance} 570 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M2A L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} 720 230 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 680 200 0 1 {name=l19 lab=vref}
C {lab_pin.sym} 720 200 0 0 {name=l20 lab=vss}
T {VREF side, three instances} 770 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M2B L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 920 230 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 880 200 0 1 {name=l23 lab=vref}
C {lab_pin.sym} 920 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M2C L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l25 lab=mirror}
C {lab_pin.sym} 1120 230 0 0 {name=l26 lab=tail}
C {lab_pin.sym} 1080 200 0 1 {name=l27 lab=vref}
C {lab_pin.sym} 1120 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 400 0 0 {name=R1
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 370 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 300 430 0 0 {name=l30 lab=tail_1}
C {lab_pin.sym} 280 400 0 1 {name=l31 lab=vss}
T {tail, R1 to R8, 1.6 MOhm, 0.45 uA from VREF less one VGS} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 500 0 0 {name=R2
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 470 0 0 {name=l32 lab=tail_1}
C {lab_pin.sym} 300 530 0 0 {name=l33 lab=tail_2}
C {lab_pin.sym} 280 500 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 600 0 0 {name=R3
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l35 lab=tail_2}
C {lab_pin.sym} 300 630 0 0 {name=l36 lab=tail_3}
C {lab_pin.sym} 280 600 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 700 0 0 {name=R4
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 670 0 0 {name=l38 lab=tail_3}
C {lab_pin.sym} 300 730 0 0 {name=l39 lab=tail_4}
C {lab_pin.sym} 280 700 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 800 0 0 {name=R5
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 770 0 0 {name=l41 lab=tail_4}
C {lab_pin.sym} 300 830 0 0 {name=l42 lab=tail_5}
C {lab_pin.sym} 280 800 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 900 0 0 {name=R6
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 870 0 0 {name=l44 lab=tail_5}
C {lab_pin.sym} 300 930 0 0 {name=l45 lab=tail_6}
C {lab_pin.sym} 280 900 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1000 0 0 {name=R7
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 970 0 0 {name=l47 lab=tail_6}
C {lab_pin.sym} 300 1030 0 0 {name=l48 lab=tail_7}
C {lab_pin.sym} 280 1000 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1100 0 0 {name=R8
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 1070 0 0 {name=l50 lab=tail_7}
C {lab_pin.sym} 300 1130 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 280 1100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 40 0 0 {name=M18 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 10 0 0 {name=ls1 lab=vin}
C {lab_pin.sym} 920 70 0 0 {name=ls2 lab=cmp_out}
C {lab_pin.sym} 880 40 0 1 {name=ls3 lab=vref}
C {lab_pin.sym} 920 40 0 0 {name=ls4 lab=vin}
T {start: HVT 0.42/8, on only while VREF is more than about 0.8 V below VIN, so cmp_out (sink off) is defined before the tail has current; 1.8 nA at ff, 85 C and 1.98 V once VREF is up, 0.3 mV of trip} 970 20 0 0 0.2 0.2 {}
T {Gate} 1300 -100 0 0 0.4 0.4 {}
T {The sink acts only at code 0 in normal mode. Above code 0 the array is still sourcing, and the release clamp and the count-down take the excess.} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 40 0 0 {name=M5 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 10 0 0 {name=l53 lab=vin}
C {lab_pin.sym} 1320 70 0 0 {name=l54 lab=over}
C {lab_pin.sym} 1280 40 0 1 {name=l55 lab=cmp_out}
C {lab_pin.sym} 1320 40 0 0 {name=l56 lab=vin}
T {strong LVT PMOS, long NMOS: switches well above the tail node} 1370 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l57 lab=over}
C {lab_pin.sym} 1320 230 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l59 lab=cmp_out}
C {lab_pin.sym} 1320 200 0 0 {name=l60 lab=vss}
T {long, weak} 1370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 650 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 620 0 0 {name=l61 lab=vin}
C {lab_pin.sym} 1320 680 0 0 {name=l62 lab=zero}
C {lab_pin.sym} 1280 650 0 1 {name=l63 lab=therm_0}
C {lab_pin.sym} 1320 650 0 0 {name=l64 lab=vin}
T {zero is high while the code is 0} 1370 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l65 lab=zero}
C {lab_pin.sym} 1320 830 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1280 800 0 1 {name=l67 lab=therm_0}
C {lab_pin.sym} 1320 800 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 40 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 10 0 0 {name=l69 lab=vin}
C {lab_pin.sym} 1720 70 0 0 {name=l70 lab=sink_b}
C {lab_pin.sym} 1680 40 0 1 {name=l71 lab=over}
C {lab_pin.sym} 1720 40 0 0 {name=l72 lab=vin}
T {NAND of over, assist_en and zero} 1770 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 40 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 10 0 0 {name=l73 lab=vin}
C {lab_pin.sym} 2020 70 0 0 {name=l74 lab=sink_b}
C {lab_pin.sym} 1980 40 0 1 {name=l75 lab=assist_en}
C {lab_pin.sym} 2020 40 0 0 {name=l76 lab=vin}
T {off in test mode and with en low} 2070 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 40 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 10 0 0 {name=l77 lab=vin}
C {lab_pin.sym} 2320 70 0 0 {name=l78 lab=sink_b}
C {lab_pin.sym} 2280 40 0 1 {name=l79 lab=zero}
C {lab_pin.sym} 2320 40 0 0 {name=l80 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l81 lab=sink_b}
C {lab_pin.sym} 1720 230 0 0 {name=l82 lab=stack_1}
C {lab_pin.sym} 1680 200 0 1 {name=l83 lab=over}
C {lab_pin.sym} 1720 200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 350 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 320 0 0 {name=l85 lab=stack_1}
C {lab_pin.sym} 1720 380 0 0 {name=l86 lab=stack_2}
C {lab_pin.sym} 1680 350 0 1 {name=l87 lab=assist_en}
C {lab_pin.sym} 1720 350 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 470 0 0 {name=l89 lab=stack_2}
C {lab_pin.sym} 1720 530 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1680 500 0 1 {name=l91 lab=zero}
C {lab_pin.sym} 1720 500 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 40 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 10 0 0 {name=l93 lab=vin}
C {lab_pin.sym} 2520 70 0 0 {name=l94 lab=sink_on}
C {lab_pin.sym} 2480 40 0 1 {name=l95 lab=sink_b}
C {lab_pin.sym} 2520 40 0 0 {name=l96 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l97 lab=sink_on}
C {lab_pin.sym} 2520 230 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2480 200 0 1 {name=l99 lab=sink_b}
C {lab_pin.sym} 2520 200 0 0 {name=l100 lab=vss}
T {Sink} 1300 1000 0 0 0.4 0.4 {}
T {About 0.4 mA from VOUT, set by R9 rather than the switch, so it holds over the corners and the rail.} 1300 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1150 0 0 {name=MS L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1120 0 0 {name=l101 lab=vout}
C {lab_pin.sym} 1320 1180 0 0 {name=l102 lab=sink}
C {lab_pin.sym} 1280 1150 0 1 {name=l103 lab=sink_on}
C {lab_pin.sym} 1320 1150 0 0 {name=l104 lab=vss}
T {switch, about 0.3 kOhm} 1370 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 1350 0 0 {name=R9
L=10
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 1320 0 0 {name=l105 lab=sink}
C {lab_pin.sym} 1300 1380 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1280 1350 0 1 {name=l107 lab=vss}
T {2.5 kOhm, 1.41 um wide for the current} 1340 1340 0 0 0.2 0.2 {}
C {capa.sym} 2900 200 0 0 {name=Cw_sink_on m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 170 0 0 {name=l108 lab=sink_on}
C {lab_pin.sym} 2900 230 0 0 {name=l109 lab=vss}
T {wire load estimates} 2940 190 0 0 0.2 0.2 {}
C {capa.sym} 3100 200 0 0 {name=Cw_cmp_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3100 170 0 0 {name=l110 lab=cmp_out}
C {lab_pin.sym} 3100 230 0 0 {name=l111 lab=vss}
C {capa.sym} 3300 200 0 0 {name=Cw_vout m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3300 170 0 0 {name=l112 lab=vout}
C {lab_pin.sym} 3300 230 0 0 {name=l113 lab=vss}
