v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_core: inverting capacitive-feedback PGA around opamp, 34 dB (range = 1) and 14 dB (range = 0).
One common-centroid bank of cap_mim_m3_1 units: A = 85, B = 15, F = 2. Top plates (c0) on the summing node sn,
m3 bottom plates (c1) on the driven nets. 34 dB: A + B from vdet, F to fb (100/2). 14 dB: A from vdet, B + F to fb (85/17).
B's free plate nb moves by two transmission gates, to vdet or to fb, never to out.
Only gates, top plates and the n+ diffusion that MEA and MSA share, in an isolated p-well on vcm, touch sn:
no junction on sn is biased to a supply, and the channel of MEA sets the DC path.} -700 -1010 0 0 0.26 0.26 {}
T {DC path of sn: a bias-tracked nMOS pseudo-resistor, sn - MEA - pm - MEB - fb, symmetric and saturating.
MEA's gate sits V_GS(MRA) above vcm, MEB's V_GS(MRB) above fb, so each half limits one direction of current
to I_ref x (W/L)/(W/L)_replica, a few pA. In the 34 dB range it is held while the carrier is on (below).
MEA, MRA, MSA, MSC and MEC sit in an isolated p-well (deep n-well) tied to vcm, MEB and MRB in one tied to fb.
The wells' junctions to the deep n-well are not in the netlist: the kit's pw2dn and ps2dn models give a wrong
operating point in ngspice with a biased anode (doc/design-failures.md); their pA land on vcm (20 kOhm)
and fb (the follower).} -700 -860 0 0 0.26 0.26 {}
T {group A: 85 units of 5.5 x 5.5 um
(>= 53 fF each at the low cap corner)} 1120 -310 0 0 0.2 0.2 {}
T {xamp: inp = vcm, inn = sn, out = out
(the top level joins out and fb)} 3800 10 0 0 0.2 0.2 {}
T {group B, 15 units; free plate nb
to vdet (34 dB) or fb (14 dB)} 1520 -310 0 0 0.2 0.2 {}
T {TG1 nMOS: nb to vdet while range = 1; 2/0.15:
a few kOhm with its pMOS at 0.45 V, far below
1/(w C_B) of the 0.96 pF group at the 1.3 MHz
crossover; junctions on nb only} 570 -200 0 0 0.2 0.2 {}
T {TG1 pMOS, same 2/0.15: with the nMOS
keeps R_on flat over the 0.25 to
0.65 V that nb sees through fb} 1050 -200 0 0 0.2 0.2 {}
T {TG2 nMOS: nb to fb while range = 0
(R1: never to out); 2/0.15 as TG1,
so B sees the same switch in both ranges} 1570 300 0 0 0.2 0.2 {}
T {TG2 pMOS,
2/0.15 as TG1} 2000 120 0 0 0.2 0.2 {}
T {range inverter pMOS, 0.84/0.15 (2x the nMOS):
drives only four TG gates, a static CMOS level} -80 60 0 0 0.2 0.2 {}
T {range inverter nMOS,
minimum 0.42/0.15} -80 240 0 0 0.2 0.2 {}
T {group F, 2 units,
always in feedback} 2070 -310 0 0 0.2 0.2 {}
T {MIA1 to MIA4 and MIB1 to MIB4:
I_ref sources, four lvt 0.42/20
in series mirror about 3 nA from
isnk_amp (MPB 8/2 at 2 uA)} 3040 -1000 0 0 0.2 0.2 {}
T {MEA: half on sn, body vcm; one long
device, so only its two diffusions
sit at the op-amp offset from the
well; 0.6/20 (0.42/20 has no model
at ss)} 2670 -360 0 0 0.2 0.2 {}
T {MRA: replica diode, 8 fingers of 13/4 at
about 3 nA: MEA runs at its current
density times the W/L ratio} 2090 -110 0 0 0.2 0.2 {}
T {MEB: half on fb, body fb, same size as MEA:
the two directions saturate alike at DC
(under large swings pm pumps charge into sn:
doc/design-failures.md)} 2240 100 0 0 0.2 0.2 {}
T {MRB: replica on fb; source and body
on fb, so gb follows fb with no lag} 2650 420 0 0 0.2 0.2 {}
T {Settle T-switch: sn - MSA - ms - MSB - fb while settle = 1;
MSC holds ms at vcm while settle = 0, so nothing
leaks from fb into sn when out rails.} 3470 700 0 0 0.22 0.22 {}
T {MSA: minimum, for little charge on sn at
release; body vcm; its sn diffusion is
shared with MEA, so ad = 0 here} 3290 -350 0 0 0.2 0.2 {}
T {MSB: 2/0.15, a few kOhm with MSA: switch
pole far above the unity-gain crossover
while settling (phase margin 42 deg or more)} 2900 700 0 0 0.2 0.2 {}
T {MSC: clamp of ms to vcm
while settle = 0; body
vcm; minimum, as it only
holds a DC level} 3520 270 0 0 0.2 0.2 {}
T {settle inverter pMOS, 0.84/0.15:
drives MSC's gate only} 3160 870 0 0 0.2 0.2 {}
T {settle inverter nMOS,
minimum 0.42/0.15} 3160 1030 0 0 0.2 0.2 {}
T {DC path in the 34 dB range: MEA's gate on gb, not ga (gan), so its drive follows out at once: cut by
exp(-(vcm - out)/nU_T) below vcm, off for a clipped out. While the carrier is on (hold = range AND dout) MEC
clamps pm to vcm, so the current MEB draws comes from vcm and the kicks of pm at the data edges go to vcm,
not to sn. The carrier-off level sets the baseline, and a burst moves no charge.} 2300 1120 0 0 0.22 0.22 {}
T {NAND2 and inverter: hold = range AND dout;
minimum devices, the inverter's pMOS 2x} 2300 1780 0 0 0.2 0.2 {}
T {MHN, MHP: gax from ga while hold = 1;
MGN1, MGP1 and MGN2, MGP2: gan from ga in the
14 dB range, from gb in the 34 dB range; minimum
TGs, gates to drive, no current} 3200 1320 0 0 0.2 0.2 {}
T {MHD: gax to vss while hold = 0: MEC
off at 85 C too; minimum} 3180 1780 0 0 0.2 0.2 {}
T {MEC: 2.4/2, about 40x MEA's conductance at
the same gate drive: pm within 1 to 2 mV of vcm,
and a time constant of 1 to 2 us, inside the
comparator's delay, so the edge kicks of pm go to
vcm; short, so its gate takes little of ga's charge;
body vcm, in pocket A} 3580 1570 0 0 0.2 0.2 {}
C {iopin.sym} -700 -1150 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 1150 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 -250 0 0 {name=p3 lab=vdet}
C {ipin.sym} -700 500 0 0 {name=p4 lab=vcm}
C {ipin.sym} -700 160 0 0 {name=p5 lab=range}
C {ipin.sym} -700 940 0 0 {name=p6 lab=settle}
C {iopin.sym} -700 -1080 0 1 {name=p7 lab=isnk_amp}
C {opin.sym} 4400 -100 0 0 {name=p8 lab=out}
C {iopin.sym} 4400 640 0 0 {name=p9 lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -370 0 0 {name=XCA model=cap_mim_m3_1 W=5.5 L=5.5 MF=85 spiceprefix=X}
C {lab_wire.sym} 3100 -400 0 0 {name=l10 sig_type=std_logic lab=sn}
C {opamp.sym} 3920 -70 2 1 {name=xamp}
C {lab_pin.sym} 4080 -60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 4080 -40 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -370 0 0 {name=XCB model=cap_mim_m3_1 W=5.5 L=5.5 MF=15 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -140 0 0 {name=MT1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -140 0 1 {name=MT1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 -140 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 850 -140 0 0 {name=l14 lab=vdd}
C {lab_wire.sym} 1500 -120 0 0 {name=l15 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1480 150 2 1 {name=MT2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 150 2 0 {name=MT2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 150 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1780 150 0 0 {name=l17 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=MIRP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 240 0 0 {name=MIRN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 50 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -180 290 0 0 {name=l19 lab=vss}
C {lab_wire.sym} 200 170 0 0 {name=l20 sig_type=std_logic lab=range_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 -370 0 0 {name=XCF model=cap_mim_m3_1 W=5.5 L=5.5 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -230 0 0 {name=MEA W=0.6 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 250 0 1 {name=MEB W=0.6 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -140 0 0 {name=MRA W=104 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 330 0 0 {name=MRB W=104 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2580 100 0 0 {name=l21 sig_type=std_logic lab=pm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -1000 0 0 {name=MIA1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -900 0 0 {name=MIA2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -800 0 0 {name=MIA3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -700 0 0 {name=MIA4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -1000 0 0 {name=MIB1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -900 0 0 {name=MIB2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -800 0 0 {name=MIB3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -700 0 0 {name=MIB4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 2420 -945 0 0 {name=l22 sig_type=std_logic lab=ia1}
C {lab_wire.sym} 2420 -845 0 0 {name=l23 sig_type=std_logic lab=ia2}
C {lab_wire.sym} 2420 -745 0 0 {name=l24 sig_type=std_logic lab=ia3}
C {lab_wire.sym} 2420 -520 0 0 {name=l25 sig_type=std_logic lab=ga}
C {lab_wire.sym} 2920 -945 0 0 {name=l26 sig_type=std_logic lab=ib1}
C {lab_wire.sym} 2920 -845 0 0 {name=l27 sig_type=std_logic lab=ib2}
C {lab_wire.sym} 2920 -745 0 0 {name=l28 sig_type=std_logic lab=ib3}
C {lab_wire.sym} 2920 -520 0 0 {name=l29 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -230 0 0 {name=MSA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0}
C {sky130_fd_pr/nfet_01v8.sym} 3240 250 0 0 {name=MSB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3480 190 0 0 {name=MSC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3260 100 0 0 {name=l30 sig_type=std_logic lab=ms}
C {lab_pin.sym} 3360 250 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3040 900 0 0 {name=MISP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1040 0 0 {name=MISN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 850 0 0 {name=l32 lab=vdd}
C {lab_wire.sym} 3320 970 0 0 {name=l33 sig_type=std_logic lab=settle_b}
N -700 -1150 2940 -1150 {}
N -700 1150 3060 1150 {}
N 1100 -340 1100 -250 {}
N -700 -250 1100 -250 {}
N 1100 -400 3700 -400 {}
N 3700 -400 3700 -60 {}
N 3700 -60 3780 -60 {}
N -700 500 3740 500 {}
N 3740 500 3740 -40 {}
N 3740 -40 3780 -40 {}
N 4060 -100 4400 -100 {}
N 4060 -80 4140 -80 {}
N 4140 -80 4140 -1080 {}
N 4060 -60 4080 -60 {}
N 4060 -40 4080 -40 {}
N 500 -140 630 -140 {}
N 980 -140 850 -140 {}
N 500 -170 500 -250 {}
N 980 -170 980 -250 {}
N 500 -110 500 -40 {}
N 500 -40 1500 -40 {}
N 980 -110 980 -40 {}
N 1500 -340 1500 120 {}
N 1500 150 1620 150 {}
N 1900 150 1780 150 {}
N 1500 80 1900 80 {}
N 1900 80 1900 120 {}
N 1500 180 1500 640 {}
N 1900 180 1900 260 {}
N 1900 260 1500 260 {}
N -180 70 -180 50 {}
N -180 270 -180 290 {}
N -180 100 -160 100 {}
N -160 100 -160 70 {}
N -160 70 -180 70 {}
N -180 240 -160 240 {}
N -160 240 -160 270 {}
N -160 270 -180 270 {}
N -220 100 -220 240 {}
N -180 130 -180 210 {}
N -700 160 -220 160 {}
N -400 160 -400 -140 {}
N -400 -140 460 -140 {}
N -400 160 -400 400 {}
N -400 400 1980 400 {}
N 1980 400 1980 150 {}
N 1980 150 1940 150 {}
N -180 170 1040 170 {}
N 1040 170 1040 -140 {}
N 1040 -140 1020 -140 {}
N 1040 170 1440 170 {}
N 1440 170 1440 150 {}
N 1440 150 1460 150 {}
N 2050 -340 2050 640 {}
N 1500 640 4400 640 {}
N 2580 -260 2580 -400 {}
N 2580 -200 2580 220 {}
N 2580 280 2580 640 {}
N 2580 250 2560 250 {}
N 2560 250 2560 280 {}
N 2560 280 2580 280 {}
N 2580 -230 2640 -230 {}
N 2640 -230 2640 500 {}
N 2420 -670 2420 -170 {}
N 2500 -230 2540 -230 {}
N 2420 -200 2380 -200 {}
N 2380 -200 2380 -140 {}
N 2420 -140 2440 -140 {}
N 2440 -140 2440 -110 {}
N 2440 -110 2420 -110 {}
N 2420 -110 2420 500 {}
N 2920 -670 2920 300 {}
N 2920 250 2620 250 {}
N 2920 280 2880 280 {}
N 2880 280 2880 330 {}
N 2920 330 2940 330 {}
N 2940 330 2940 360 {}
N 2940 360 2920 360 {}
N 2920 360 2920 640 {}
N 2420 -1000 2440 -1000 {}
N 2420 -1030 2420 -1150 {}
N 2420 -900 2440 -900 {}
N 2420 -970 2420 -930 {}
N 2420 -800 2440 -800 {}
N 2420 -870 2420 -830 {}
N 2420 -700 2440 -700 {}
N 2420 -770 2420 -730 {}
N 2440 -1150 2440 -700 {}
N 2380 -1080 2380 -700 {}
N 2920 -1000 2940 -1000 {}
N 2920 -1030 2920 -1150 {}
N 2920 -900 2940 -900 {}
N 2920 -970 2920 -930 {}
N 2920 -800 2940 -800 {}
N 2920 -870 2920 -830 {}
N 2920 -700 2940 -700 {}
N 2920 -770 2920 -730 {}
N 2940 -1150 2940 -700 {}
N 2880 -1080 2880 -700 {}
N -700 -1080 4140 -1080 {}
N 3260 -260 3260 -400 {}
N 3260 -200 3260 220 {}
N 3260 280 3260 640 {}
N 3260 250 3360 250 {}
N 3260 -230 3400 -230 {}
N 3400 -230 3400 500 {}
N 3260 160 3500 160 {}
N 3500 190 3520 190 {}
N 3520 190 3520 220 {}
N 3520 220 3500 220 {}
N 3500 220 3500 500 {}
N 3220 -230 3200 -230 {}
N 3200 -230 3200 250 {}
N 3200 250 3220 250 {}
N 3060 870 3060 850 {}
N 3060 900 3080 900 {}
N 3080 900 3080 870 {}
N 3080 870 3060 870 {}
N 3060 1040 3080 1040 {}
N 3080 1040 3080 1070 {}
N 3080 1070 3060 1070 {}
N 3060 1070 3060 1150 {}
N 3020 900 3020 1040 {}
N 3060 930 3060 1010 {}
N -700 940 3020 940 {}
N 3020 900 3020 830 {}
N 3020 830 3200 830 {}
N 3200 830 3200 250 {}
N 3060 970 3440 970 {}
N 3440 970 3440 190 {}
N 3440 190 3460 190 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1450 0 0 {name=MNP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2380 1450 2340 1450 {}
C {lab_pin.sym} 2340 1450 0 0 {name=l34 sig_type=std_logic lab=range}
N 2420 1420 2420 1390 {}
C {lab_pin.sym} 2420 1390 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 2420 1480 2420 1510 {}
C {lab_pin.sym} 2420 1510 0 1 {name=l36 sig_type=std_logic lab=hold_b}
N 2420 1450 2460 1450 {}
C {lab_pin.sym} 2460 1450 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2660 1450 0 0 {name=MNP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2640 1450 2600 1450 {}
C {lab_pin.sym} 2600 1450 0 0 {name=l38 sig_type=std_logic lab=dout}
N 2680 1420 2680 1390 {}
C {lab_pin.sym} 2680 1390 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 2680 1480 2680 1510 {}
C {lab_pin.sym} 2680 1510 0 1 {name=l40 sig_type=std_logic lab=hold_b}
N 2680 1450 2720 1450 {}
C {lab_pin.sym} 2720 1450 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1650 0 0 {name=MNN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2380 1650 2340 1650 {}
C {lab_pin.sym} 2340 1650 0 0 {name=l42 sig_type=std_logic lab=range}
N 2420 1620 2420 1590 {}
C {lab_pin.sym} 2420 1590 0 1 {name=l43 sig_type=std_logic lab=hold_b}
N 2420 1680 2420 1710 {}
C {lab_pin.sym} 2420 1710 0 1 {name=l44 sig_type=std_logic lab=nx}
N 2420 1650 2460 1650 {}
C {lab_pin.sym} 2460 1650 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1650 0 0 {name=MNN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2640 1650 2600 1650 {}
C {lab_pin.sym} 2600 1650 0 0 {name=l46 sig_type=std_logic lab=dout}
N 2680 1620 2680 1590 {}
C {lab_pin.sym} 2680 1590 0 1 {name=l47 sig_type=std_logic lab=nx}
N 2680 1680 2680 1710 {}
C {lab_pin.sym} 2680 1710 0 1 {name=l48 sig_type=std_logic lab=vss}
N 2680 1650 2720 1650 {}
C {lab_pin.sym} 2720 1650 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2960 1450 0 0 {name=MIHP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2940 1450 2900 1450 {}
C {lab_pin.sym} 2900 1450 0 0 {name=l50 sig_type=std_logic lab=hold_b}
N 2980 1420 2980 1390 {}
C {lab_pin.sym} 2980 1390 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 2980 1480 2980 1510 {}
C {lab_pin.sym} 2980 1510 0 1 {name=l52 sig_type=std_logic lab=hold}
N 2980 1450 3020 1450 {}
C {lab_pin.sym} 3020 1450 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2960 1650 0 0 {name=MIHN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2940 1650 2900 1650 {}
C {lab_pin.sym} 2900 1650 0 0 {name=l54 sig_type=std_logic lab=hold_b}
N 2980 1620 2980 1590 {}
C {lab_pin.sym} 2980 1590 0 1 {name=l55 sig_type=std_logic lab=hold}
N 2980 1680 2980 1710 {}
C {lab_pin.sym} 2980 1710 0 1 {name=l56 sig_type=std_logic lab=vss}
N 2980 1650 3020 1650 {}
C {lab_pin.sym} 3020 1650 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3260 1450 0 0 {name=MHN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3240 1450 3200 1450 {}
C {lab_pin.sym} 3200 1450 0 0 {name=l58 sig_type=std_logic lab=hold}
N 3280 1420 3280 1390 {}
C {lab_pin.sym} 3280 1390 0 1 {name=l59 sig_type=std_logic lab=ga}
N 3280 1480 3280 1510 {}
C {lab_pin.sym} 3280 1510 0 1 {name=l60 sig_type=std_logic lab=gax}
N 3280 1450 3320 1450 {}
C {lab_pin.sym} 3320 1450 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3520 1450 0 0 {name=MHP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3500 1450 3460 1450 {}
C {lab_pin.sym} 3460 1450 0 0 {name=l62 sig_type=std_logic lab=hold_b}
N 3540 1420 3540 1390 {}
C {lab_pin.sym} 3540 1390 0 1 {name=l63 sig_type=std_logic lab=ga}
N 3540 1480 3540 1510 {}
C {lab_pin.sym} 3540 1510 0 1 {name=l64 sig_type=std_logic lab=gax}
N 3540 1450 3580 1450 {}
C {lab_pin.sym} 3580 1450 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3260 1650 0 0 {name=MHD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3240 1650 3200 1650 {}
C {lab_pin.sym} 3200 1650 0 0 {name=l66 sig_type=std_logic lab=hold_b}
N 3280 1620 3280 1590 {}
C {lab_pin.sym} 3280 1590 0 1 {name=l67 sig_type=std_logic lab=gax}
N 3280 1680 3280 1710 {}
C {lab_pin.sym} 3280 1710 0 1 {name=l68 sig_type=std_logic lab=vss}
N 3280 1650 3320 1650 {}
C {lab_pin.sym} 3320 1650 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3520 1650 0 0 {name=MEC W=2.4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3500 1650 3460 1650 {}
C {lab_pin.sym} 3460 1650 0 0 {name=l70 sig_type=std_logic lab=gax}
N 3540 1620 3540 1590 {}
C {lab_pin.sym} 3540 1590 0 1 {name=l71 sig_type=std_logic lab=pm}
N 3540 1680 3540 1710 {}
C {lab_pin.sym} 3540 1710 0 1 {name=l72 sig_type=std_logic lab=vcm}
N 3540 1650 3580 1650 {}
C {lab_pin.sym} 3580 1650 0 1 {name=l73 sig_type=std_logic lab=vcm}
C {ipin.sym} -700 1300 0 0 {name=p10 lab=dout}
C {sky130_fd_pr/nfet_01v8.sym} 3780 1450 0 0 {name=MGN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3760 1450 3720 1450 {}
C {lab_pin.sym} 3720 1450 0 0 {name=l74 sig_type=std_logic lab=range_b}
N 3800 1420 3800 1390 {}
C {lab_pin.sym} 3800 1390 0 1 {name=l75 sig_type=std_logic lab=ga}
N 3800 1480 3800 1510 {}
C {lab_pin.sym} 3800 1510 0 1 {name=l76 sig_type=std_logic lab=gan}
N 3800 1450 3840 1450 {}
C {lab_pin.sym} 3840 1450 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4040 1450 0 0 {name=MGP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4020 1450 3980 1450 {}
C {lab_pin.sym} 3980 1450 0 0 {name=l78 sig_type=std_logic lab=range}
N 4060 1420 4060 1390 {}
C {lab_pin.sym} 4060 1390 0 1 {name=l79 sig_type=std_logic lab=ga}
N 4060 1480 4060 1510 {}
C {lab_pin.sym} 4060 1510 0 1 {name=l80 sig_type=std_logic lab=gan}
N 4060 1450 4100 1450 {}
C {lab_pin.sym} 4100 1450 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3780 1650 0 0 {name=MGN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3760 1650 3720 1650 {}
C {lab_pin.sym} 3720 1650 0 0 {name=l82 sig_type=std_logic lab=range}
N 3800 1620 3800 1590 {}
C {lab_pin.sym} 3800 1590 0 1 {name=l83 sig_type=std_logic lab=gb}
N 3800 1680 3800 1710 {}
C {lab_pin.sym} 3800 1710 0 1 {name=l84 sig_type=std_logic lab=gan}
N 3800 1650 3840 1650 {}
C {lab_pin.sym} 3840 1650 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4040 1650 0 0 {name=MGP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4020 1650 3980 1650 {}
C {lab_pin.sym} 3980 1650 0 0 {name=l86 sig_type=std_logic lab=range_b}
N 4060 1620 4060 1590 {}
C {lab_pin.sym} 4060 1590 0 1 {name=l87 sig_type=std_logic lab=gb}
N 4060 1680 4060 1710 {}
C {lab_pin.sym} 4060 1710 0 1 {name=l88 sig_type=std_logic lab=gan}
N 4060 1650 4100 1650 {}
C {lab_pin.sym} 4100 1650 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 -230 0 0 {name=l90 sig_type=std_logic lab=gan}
