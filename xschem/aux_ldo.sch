v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
aux_ldo.sch  auxiliary LDO with sense copy and tap
------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vref}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=fb}
C {iopin.sym} 2600 -320 0 0 {name=p3 lab=vout}
C {opin.sym} 2600 -280 0 0 {name=p4 lab=vsense}
C {opin.sym} 2600 -240 0 0 {name=p5 lab=vtap}
C {iopin.sym} 2600 -200 0 0 {name=p6 lab=tail}
C {iopin.sym} 2600 -160 0 0 {name=p7 lab=casc}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=assist_en}
C {iopin.sym} 2600 -80 0 0 {name=p9 lab=vin}
C {iopin.sym} 2600 -40 0 0 {name=p10 lab=vss}
C {iopin.sym} 2600 0 0 0 {name=p11 lab=gate}
T {Error amplifier} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=mirror}
C {lab_pin.sym} -20 200 0 1 {name=l2 lab=fb}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {16 um2 each for offset, gm 0.14 mS at 7 uA} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l5 lab=gate}
C {lab_pin.sym} -20 400 0 1 {name=l6 lab=vref}
C {lab_pin.sym} 20 430 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 400 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3A1 L=0.15 W=60 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l9 lab=vin}
C {lab_pin.sym} -20 -400 0 1 {name=l10 lab=mirror}
C {lab_pin.sym} 20 -370 0 0 {name=l11 lab=stack_a1}
C {lab_pin.sym} 20 -400 0 0 {name=l12 lab=vin}
T {Load: three L=0.15 devices in series, 27 um2 per side.
VSG at 7 uA matches the pass at 0.6 mA.
A single L=1 device has a 0.3 V higher VTH and cannot match it.} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=M3A2 L=0.15 W=60 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l13 lab=stack_a1}
C {lab_pin.sym} -20 -280 0 1 {name=l14 lab=mirror}
C {lab_pin.sym} 20 -250 0 0 {name=l15 lab=stack_a2}
C {lab_pin.sym} 20 -280 0 0 {name=l16 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M3A3 L=0.15 W=60 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l17 lab=stack_a2}
C {lab_pin.sym} -20 -160 0 1 {name=l18 lab=mirror}
C {lab_pin.sym} 20 -130 0 0 {name=l19 lab=mirror}
C {lab_pin.sym} 20 -160 0 0 {name=l20 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M41 L=0.15 W=60 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l21 lab=vin}
C {lab_pin.sym} 480 -400 0 1 {name=l22 lab=mirror}
C {lab_pin.sym} 520 -370 0 0 {name=l23 lab=stack_b1}
C {lab_pin.sym} 520 -400 0 0 {name=l24 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 0 {name=M42 L=0.15 W=60 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -310 0 0 {name=l25 lab=stack_b1}
C {lab_pin.sym} 480 -280 0 1 {name=l26 lab=mirror}
C {lab_pin.sym} 520 -250 0 0 {name=l27 lab=stack_b2}
C {lab_pin.sym} 520 -280 0 0 {name=l28 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 0 {name=M43 L=0.15 W=60 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -190 0 0 {name=l29 lab=stack_b2}
C {lab_pin.sym} 480 -160 0 1 {name=l30 lab=mirror}
C {lab_pin.sym} 520 -130 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 520 -160 0 0 {name=l32 lab=vin}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 0 0 0 {name=R1
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l33 lab=gate}
C {lab_pin.sym} 500 30 0 0 {name=l34 lab=rout_1}
C {lab_pin.sym} 480 0 0 1 {name=l35 lab=vss}
T {with R21 and R22, 125 kOhm: R_out near 60 kOhm above the lag zero,
the gate pole near 3 MHz, twice the 1.4 MHz crossover} 540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 100 0 0 {name=R2
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 70 0 0 {name=l36 lab=rout_1}
C {lab_pin.sym} 500 130 0 0 {name=l37 lab=rout_2}
C {lab_pin.sym} 480 100 0 1 {name=l38 lab=vss}
T {Pass device and assist switch} 1000 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M5 L=0.15 W=1000 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l39 lab=vin}
C {lab_pin.sym} 980 -400 0 1 {name=l40 lab=gate}
C {lab_pin.sym} 1020 -370 0 0 {name=l41 lab=vout}
C {lab_pin.sym} 1020 -400 0 0 {name=l42 lab=vin}
T {3 mA at VSD 0.42 V with the gate at 0.62 V, ss, -20 C, 1.62 V} 1060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l43 lab=vin}
C {lab_pin.sym} 980 -200 0 1 {name=l44 lab=assist_en}
C {lab_pin.sym} 1020 -170 0 0 {name=l45 lab=gate}
C {lab_pin.sym} 1020 -200 0 0 {name=l46 lab=vin}
T {holds the pass gate at vin against the 14 uA tail} 1060 -220 0 0 0.2 0.2 {}
T {Current sense} 1600 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M7 L=0.15 W=10.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l49 lab=vin}
C {lab_pin.sym} 1580 -400 0 1 {name=l50 lab=gate}
C {lab_pin.sym} 1620 -370 0 0 {name=l51 lab=sense_drain}
C {lab_pin.sym} 1620 -400 0 0 {name=l52 lab=vin}
T {one pass finger, 1:100 copy} 1660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M8 L=0.15 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l53 lab=sense_drain}
C {lab_pin.sym} 1580 -200 0 1 {name=l54 lab=casc}
C {lab_pin.sym} 1620 -170 0 0 {name=l55 lab=sense_top}
C {lab_pin.sym} 1620 -200 0 0 {name=l56 lab=vin}
T {six diode fingers at 6 uA, so the copy drain sits near vout} 1660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l57 lab=vout}
C {lab_pin.sym} 1580 0 0 1 {name=l58 lab=casc}
C {lab_pin.sym} 1620 30 0 0 {name=l59 lab=casc}
C {lab_pin.sym} 1620 0 0 0 {name=l60 lab=vin}
T {diode from vout at 1 uA} 1660 -20 0 0 0.2 0.2 {}
T {Resistor array} 2100 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 -400 0 0 {name=R10
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -430 0 0 {name=l61 lab=sense_top}
C {lab_pin.sym} 2100 -370 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2080 -400 0 1 {name=l63 lab=vss}
T {50 kOhm, 0.3 V at 6 uA} 2140 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -400 0 0 {name=R11
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 -430 0 0 {name=l64 lab=vref}
C {lab_pin.sym} 2300 -370 0 0 {name=l65 lab=divider_1}
C {lab_pin.sym} 2280 -400 0 1 {name=l66 lab=vss}
T {same 50 kOhm unit as the sense resistor, 1:4 tap at 3 uA} 2340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -300 0 0 {name=R12
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 -330 0 0 {name=l67 lab=divider_1}
C {lab_pin.sym} 2300 -270 0 0 {name=l68 lab=divider_2}
C {lab_pin.sym} 2280 -300 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -200 0 0 {name=R13
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 -230 0 0 {name=l70 lab=divider_2}
C {lab_pin.sym} 2300 -170 0 0 {name=l71 lab=divider_3}
C {lab_pin.sym} 2280 -200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -100 0 0 {name=R14
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 -130 0 0 {name=l73 lab=divider_3}
C {lab_pin.sym} 2300 -70 0 0 {name=l74 lab=divider_4}
C {lab_pin.sym} 2280 -100 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 0 0 0 {name=R15
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l76 lab=divider_4}
C {lab_pin.sym} 2300 30 0 0 {name=l77 lab=divider_5}
C {lab_pin.sym} 2280 0 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 100 0 0 {name=R16
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 70 0 0 {name=l79 lab=divider_5}
C {lab_pin.sym} 2300 130 0 0 {name=l80 lab=vtap}
C {lab_pin.sym} 2280 100 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 200 0 0 {name=R17
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 170 0 0 {name=l82 lab=vtap}
C {lab_pin.sym} 2300 230 0 0 {name=l83 lab=divider_6}
C {lab_pin.sym} 2280 200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 300 0 0 {name=R18
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 270 0 0 {name=l85 lab=divider_6}
C {lab_pin.sym} 2300 330 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2280 300 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -100 0 0 {name=C1 model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 0 {name=l88 lab=vsense}
C {lab_pin.sym} 2100 -70 0 0 {name=l89 lab=vss}
T {0.6 pF, 45 ns behind 75 kOhm, same as vtap} 2140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=C2 model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l90 lab=vtap}
C {lab_pin.sym} 2100 130 0 0 {name=l91 lab=vss}
T {0.6 pF, 45 ns behind 75 kOhm (6 units over 2), same as vsense} 2140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 250 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 220 0 0 {name=l92 lab=lag}
C {lab_pin.sym} 650 280 0 0 {name=l93 lab=mirror}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 250 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 220 0 0 {name=l94 lab=lag}
C {lab_pin.sym} 750 280 0 0 {name=l95 lab=mirror}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 250 0 0 {name=C5 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 220 0 0 {name=l96 lab=lag}
C {lab_pin.sym} 850 280 0 0 {name=l97 lab=mirror}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 250 0 0 {name=C6 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 220 0 0 {name=l98 lab=lag}
C {lab_pin.sym} 950 280 0 0 {name=l99 lab=mirror}
T {4 x 5 pF in series with R1, R2, R21, R22: lag zero near 64 kHz,
below the lowest crossover (0.14 MHz, 0.1 mA, ff_hot), so the DC gain is
that of the five-transistor OTA. Bottom plates (c1) on the mirror node.} 650 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 -250 0 0 {name=R19
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -280 0 0 {name=l100 lab=sense_top}
C {lab_pin.sym} 2000 -220 0 0 {name=l101 lab=vsense}
C {lab_pin.sym} 1980 -250 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 -250 0 0 {name=R20
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -280 0 0 {name=l103 lab=sense_top}
C {lab_pin.sym} 2100 -220 0 0 {name=l104 lab=vsense}
C {lab_pin.sym} 2080 -250 0 1 {name=l105 lab=vss}
T {two units in parallel, 25 kOhm, so vsense sees 75 kOhm like vtap} 1700 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 200 0 0 {name=R21
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l106 lab=rout_2}
C {lab_pin.sym} 400 230 0 0 {name=l107 lab=lag}
C {lab_pin.sym} 380 200 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 200 0 0 {name=R22
L=105
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 170 0 0 {name=l109 lab=rout_2}
C {lab_pin.sym} 500 230 0 0 {name=l110 lab=lag}
C {lab_pin.sym} 480 200 0 1 {name=l111 lab=vss}
T {two units in parallel, 25 kOhm} 540 190 0 0 0.2 0.2 {}
