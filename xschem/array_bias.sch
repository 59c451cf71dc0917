v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
array_bias.sch  replica loop setting the array on-level vgon
------------------------------------------------------------} -1300 -550 0 0 0.3 0.3 {}
C {ipin.sym} -1300 -350 0 0 {name=p1 lab=vref}
C {ipin.sym} -1300 -300 0 0 {name=p2 lab=fb}
C {iopin.sym} -1300 -250 0 0 {name=p3 lab=vrep}
C {opin.sym} -1300 -200 0 0 {name=p4 lab=vgon}
C {iopin.sym} -1300 -150 0 0 {name=p5 lab=tail}
C {iopin.sym} -1300 -100 0 0 {name=p6 lab=vin}
C {iopin.sym} -1300 -50 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MR L=0.18 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=vrep}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=vgon}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vin}
T {one power_unit finger, 5.1 uA at balance} 90 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=R1 L=37.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l5 lab=vrep}
C {lab_pin.sym} 0 -70 0 1 {name=l6 lab=mid1}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=vss}
T {six 39 kOhm segments, 233 kOhm, so a unit carries 0.26 mA at tt
and the array has about 20 units to spare at ss, 85 C, 1.62 V and 10 mA} 150 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R2 L=37.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l8 lab=mid1}
C {lab_pin.sym} 0 30 0 1 {name=l9 lab=mid2}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=R3 L=37.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l11 lab=mid2}
C {lab_pin.sym} 0 130 0 1 {name=l12 lab=mid3}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R4 L=37.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l14 lab=mid3}
C {lab_pin.sym} 0 230 0 1 {name=l15 lab=mid4}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=R5 L=37.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=mid4}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=mid5}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R6 L=37.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l20 lab=mid5}
C {lab_pin.sym} 0 430 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 100 0 0 {name=M1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 70 0 1 {name=l23 lab=mirror}
C {lab_pin.sym} -880 130 0 1 {name=l24 lab=tail}
C {lab_pin.sym} -920 100 0 0 {name=l25 lab=fb}
C {lab_pin.sym} -880 100 0 1 {name=l26 lab=vss}
T {64 um2 pair, weak inversion on the 2 uA tail,
wide for gm, long for a high VGS, so the tail
stays about 90 mV below vgon at ss_cold} -960 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 100 0 0 {name=M2 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 70 0 1 {name=l27 lab=vgon}
C {lab_pin.sym} -580 130 0 1 {name=l28 lab=tail}
C {lab_pin.sym} -620 100 0 0 {name=l29 lab=vref}
C {lab_pin.sym} -580 100 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -900 -200 0 0 {name=M3 L=0.25 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -230 0 1 {name=l31 lab=vin}
C {lab_pin.sym} -880 -170 0 1 {name=l32 lab=mirror}
C {lab_pin.sym} -920 -200 0 0 {name=l33 lab=mirror}
C {lab_pin.sym} -880 -200 0 1 {name=l34 lab=vin}
T {short load, because a long pfet_01v8 needs VSG 1.1 V at ss_cold
and would push the input pair into triode at VIN 1.62 V} -960 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -200 0 0 {name=M4 L=0.25 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -230 0 1 {name=l35 lab=vin}
C {lab_pin.sym} -580 -170 0 1 {name=l36 lab=vgon}
C {lab_pin.sym} -620 -200 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} -580 -200 0 1 {name=l38 lab=vin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=10 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l39 lab=vgon}
C {lab_pin.sym} 500 -270 0 1 {name=l40 lab=vin}
T {18 pF, the dominant pole of the replica loop
kept small, so the array step is back within 5% half a clock after a
unit switches. The 3.5 mV kick per unit then costs no more charge.} 560 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 500 0 0 {name=MD1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 470 0 1 {name=l41 lab=vin}
C {lab_pin.sym} -880 530 0 1 {name=l42 lab=ref_low}
C {lab_pin.sym} -920 500 0 0 {name=l43 lab=vref}
C {lab_pin.sym} -880 500 0 1 {name=l44 lab=vin}
T {VREF detector, releases vgon at VREF 0.67 to 0.70 V
MD1 long and weak, so the trip follows MD2's threshold and
not VIN: at 1.98 V a trip near VIN/2 let the code run up
before the units could conduct
less than 30 nA once VREF is up} -960 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 600 0 0 {name=MD2 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 570 0 1 {name=l45 lab=ref_low}
C {lab_pin.sym} -880 630 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -920 600 0 0 {name=l47 lab=vref}
C {lab_pin.sym} -880 600 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 500 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 470 0 1 {name=l49 lab=vin}
C {lab_pin.sym} -580 530 0 1 {name=l50 lab=release}
C {lab_pin.sym} -620 500 0 0 {name=l51 lab=ref_low}
C {lab_pin.sym} -580 500 0 1 {name=l52 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} -600 600 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 570 0 1 {name=l53 lab=release}
C {lab_pin.sym} -580 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -620 600 0 0 {name=l55 lab=ref_low}
C {lab_pin.sym} -580 600 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 500 0 0 {name=MH L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 470 0 1 {name=l57 lab=vin}
C {lab_pin.sym} -280 530 0 1 {name=l58 lab=vgon}
C {lab_pin.sym} -320 500 0 0 {name=l59 lab=release}
C {lab_pin.sym} -280 500 0 1 {name=l60 lab=vin}
T {holds vgon at vin while the OTA has no tail headroom
off with VSG 0 once VREF is up, so no load on the loop} -360 580 0 0 0.25 0.25 {}
C {capa.sym} 500 -50 0 0 {name=Cw_vgon m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 -80 0 1 {name=l61 lab=vgon}
C {lab_pin.sym} 500 -20 0 1 {name=l62 lab=vss}
T {wire load estimate} 560 -70 0 0 0.25 0.25 {}
C {capa.sym} 500 150 0 0 {name=Cw_vrep m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 120 0 1 {name=l63 lab=vrep}
C {lab_pin.sym} 500 180 0 1 {name=l64 lab=vss}
T {wire load estimate} 560 130 0 0 0.25 0.25 {}
T {Start slew} 860 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l65 lab=vin}
C {lab_pin.sym} 920 530 0 1 {name=l66 lab=slew}
C {lab_pin.sym} 880 500 0 0 {name=l67 lab=vrep}
C {lab_pin.sym} 920 500 0 1 {name=l68 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l69 lab=slew}
C {lab_pin.sym} 920 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l71 lab=vrep}
C {lab_pin.sym} 920 600 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MS3 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l73 lab=vgon}
C {lab_pin.sym} 1220 530 0 1 {name=l74 lab=pull}
C {lab_pin.sym} 1180 500 0 0 {name=l75 lab=slew}
C {lab_pin.sym} 1220 500 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l77 lab=pull}
C {lab_pin.sym} 1220 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l79 lab=release}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=vss}
T {MS3 pulls vgon down at about 20 uA after the hold releases,
until the replica has half its current (vrep near 0.6 V),
because the 2 uA tail alone slews 18 pF too slowly at ss_cold.
The inverter MS1, MS2 draws about 5.4 nA at ff_hot once VREF is up.} 860 680 0 0 0.25 0.25 {}
