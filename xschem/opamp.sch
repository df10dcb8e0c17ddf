v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opamp: two-stage Miller op-amp. pMOS lvt input pair, nMOS lvt mirror load, lvt common-source second stage.
Cc in series with a triode nfet_01v8_lvt nulling resistor Rz whose gate tracks M6 through an lvt replica stack;
nfet_01v8_lvt source-follower output near 0.45 V. Topology after 'A 180 nm Low-Cost Operational Amplifier
for IoT Applications', sec. II. Bias: isnk_amp sinks 2 uA through the pMOS diode MPB, and every pMOS
source mirrors it (same L, current set by W).} -200 -720 0 0 0.3 0.3 {}
T {bias diode, W/L 4, carries the 2 uA that
isnk_amp sinks; lvt and wide for a low V_SG
(isnk_amp near 1.2 V, room for the bias sink)} 130 -395 0 0 0.2 0.2 {}
T {tail, 2x MPB = 4 uA; simple, long L (R6):
V_SD,sat about 0.15 V against 0.46 V
available at ss_cold} 690 -395 0 0 0.2 0.2 {}
T {plain source, 1.5 uA into the Rz gate
stack (R5); its V_SD is the gate headroom} 1170 -395 0 0 0.2 0.2 {}
T {second-stage load, 4 uA = tail current,
so M6 (2x M4) runs at M4's current density} 1810 -395 0 0 0.2 0.2 {}
T {1.5 uA reference for
the follower sink} 2310 -395 0 0 0.2 0.2 {}
T {input pair, inn side: 40/3 = 120 um^2 for
matching and flicker, W/L 13 for gm/Id near
weak inversion; well on tail (no body effect,
tail headroom)} 110 -120 0 0 0.2 0.2 {}
T {inp side: a separate
instance, matched to M1} 790 -190 0 0 0.2 0.2 {}
T {mirror diode, 2 uA; 8/8 = 64 um^2, as its V_th
mismatch sets most of the output offset (sigma
at out 2.2 mV at 4/4, 1.1 mV at 8/8: scratch
schematic runs at tt); long L for flicker} 110 290 0 0 0.2 0.2 {}
T {mirror output;
n1 = first-stage output} 730 380 0 0 0.2 0.2 {}
T {replica of Rz, diode, same L, 1.6x W; source
at V_GS6 like Rz: V_G(Rz) = V_GS6 + V_GS(MZR),
below vdd - 0.25 V at ss_cold} 1270 150 0 0 0.2 0.2 {}
T {lvt replica of M6 at M6's current density and L
(1.5 uA, 6/8): nr = V_GS6, as at Rz's source} 1270 300 0 0 0.2 0.2 {}
T {Rz: triode at V_DS = 0, about 40 kOhm at tt;
its overdrive is MZR's, so Rz*gm6 tracks: 2.2 at tt,
2.6 at ss_cold (40.7 kOhm, 63.3 uS); LHP zero
near the follower pole} 1090 -260 0 0 0.2 0.2 {}
T {Cc, about 0.73 pF: GBW = gm1/(2 pi Cc)
about 6 MHz; m3 bottom plate (c1) on the
driven o2} 1300 -180 0 0 0.2 0.2 {}
T {second stage, 4 uA: 2x M4 at 2x M4's current,
same type, L and density, so no systematic offset} 1730 380 0 0 0.2 0.2 {}
T {source follower, about 5 uA, W/L 20 near weak
inversion: g_mf about 0.17 mS, pole above
10 MHz with 1.3 pF + network; out near 0.45 V} 2600 -150 0 0 0.2 0.2 {}
T {follower sink, 3.5x MNR: 5.25 uA nominal, 6.3 uA
at ss_hot (its V_DS is below MNR's); long L for r_out, V_DS,sat
about 0.12 V (out down to 0.25 V)} 2610 370 0 0 0.2 0.2 {}
T {sink mirror diode,
1.5 uA from MPN} 2230 380 0 0 0.2 0.2 {}
C {iopin.sym} -200 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 470 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -250 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 -290 0 1 {name=p5 lab=isnk_amp}
C {opin.sym} 2860 60 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=MPB W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -360 0 0 {name=MPT W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -360 0 0 {name=MPZ W=6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -360 0 0 {name=M7 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -360 0 0 {name=MPN W=6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -160 0 0 {name=M1 W=40 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -160 0 1 {name=M2 W=40 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 530 -190 0 0 {name=l7 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 320 0 1 {name=M3 W=8 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 320 0 0 {name=M4 W=8 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 460 100 0 0 {name=l8 sig_type=std_logic lab=nd}
C {lab_wire.sym} 700 0 0 0 {name=l9 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 180 0 0 {name=MZR W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 320 0 0 {name=M6R W=6 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 1060 -250 0 0 {name=l10 sig_type=std_logic lab=vgz}
C {lab_wire.sym} 1060 255 0 0 {name=l11 sig_type=std_logic lab=nr}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -20 0 0 {name=MZ W=2.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -20 0 0 {name=XCC model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 320 0 0 {name=M6 W=16 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 1350 -80 0 0 {name=l12 sig_type=std_logic lab=nz}
C {lab_wire.sym} 1700 200 0 0 {name=l13 sig_type=std_logic lab=o2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 -200 0 0 {name=MF W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 320 0 0 {name=MSF W=14 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 320 0 1 {name=MNR W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2200 -250 0 0 {name=l14 sig_type=std_logic lab=nbf}
N -200 -500 2560 -500 {}
N -200 470 2560 470 {}
N 20 -500 20 -390 {}
N 20 -360 40 -360 {}
N 40 -360 40 -390 {}
N 40 -390 20 -390 {}
N -20 -360 -20 -440 {}
N 20 -330 20 -290 {}
N 20 -290 -20 -290 {}
N -20 -290 -20 -360 {}
N -200 -290 -20 -290 {}
N 580 -500 580 -390 {}
N 580 -360 600 -360 {}
N 600 -360 600 -390 {}
N 600 -390 580 -390 {}
N 540 -360 540 -440 {}
N 1060 -500 1060 -390 {}
N 1060 -360 1080 -360 {}
N 1080 -360 1080 -390 {}
N 1080 -390 1060 -390 {}
N 1020 -360 1020 -440 {}
N 1700 -500 1700 -390 {}
N 1700 -360 1720 -360 {}
N 1720 -360 1720 -390 {}
N 1720 -390 1700 -390 {}
N 1660 -360 1660 -440 {}
N 2200 -500 2200 -390 {}
N 2200 -360 2220 -360 {}
N 2220 -360 2220 -390 {}
N 2220 -390 2200 -390 {}
N 2160 -360 2160 -440 {}
N -20 -440 2160 -440 {}
N 460 -160 480 -160 {}
N 480 -160 480 -190 {}
N 700 -160 680 -160 {}
N 680 -160 680 -190 {}
N 460 -190 700 -190 {}
N 580 -330 580 -190 {}
N -200 -160 420 -160 {}
N -200 -250 760 -250 {}
N 760 -250 760 -160 {}
N 760 -160 740 -160 {}
N 460 320 440 320 {}
N 440 320 440 350 {}
N 440 350 460 350 {}
N 700 320 720 320 {}
N 720 320 720 350 {}
N 720 350 700 350 {}
N 500 320 660 320 {}
N 460 -130 460 290 {}
N 460 240 580 240 {}
N 580 240 580 320 {}
N 700 -130 700 290 {}
N 460 350 460 470 {}
N 700 350 700 470 {}
N 1060 -330 1060 150 {}
N 1060 120 1020 120 {}
N 1020 120 1020 180 {}
N 1060 180 1080 180 {}
N 1080 180 1080 350 {}
N 1080 350 1060 350 {}
N 1060 320 1080 320 {}
N 1060 210 1060 290 {}
N 1060 250 1020 250 {}
N 1020 250 1020 320 {}
N 1060 350 1060 470 {}
N 1700 320 1720 320 {}
N 1720 320 1720 350 {}
N 1720 350 1700 350 {}
N 1060 -20 1180 -20 {}
N 700 80 1660 80 {}
N 1660 80 1660 320 {}
N 1220 10 1220 80 {}
N 1220 -50 1220 -80 {}
N 1220 -80 1480 -80 {}
N 1480 -80 1480 -50 {}
N 1480 10 1480 30 {}
N 1480 30 1700 30 {}
N 1220 -20 1240 -20 {}
N 1240 -20 1240 470 {}
N 1700 -330 1700 290 {}
N 1700 350 1700 470 {}
N 2560 320 2580 320 {}
N 2580 320 2580 350 {}
N 2580 350 2560 350 {}
N 2200 320 2180 320 {}
N 2180 320 2180 350 {}
N 2180 350 2200 350 {}
N 2560 -230 2560 -500 {}
N 1700 -200 2520 -200 {}
N 2560 -170 2560 290 {}
N 2560 -200 2580 -200 {}
N 2580 -200 2580 320 {}
N 2560 60 2860 60 {}
N 2200 -330 2200 290 {}
N 2200 250 2240 250 {}
N 2240 250 2240 320 {}
N 2240 320 2520 320 {}
N 2560 350 2560 470 {}
N 2200 350 2200 470 {}
