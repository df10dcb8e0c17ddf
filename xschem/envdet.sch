v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {envdet: subthreshold nMOS envelope detector with a matched diode-connected replica.
M_D follows rfin at 1 uA (isnk_det); with the gate swinging A, the source rises by Ut*ln I0(kappa*A/Ut).
M_R, the same device, carries the same 1 uA (isrc_rep) from vcm; its gate biases rfin through R_B, so vdet rests
at vcm + mismatch + the small drain-voltage (DIBL) difference. isnk_rep returns M_R current to the bias block
on chip, so the vcm pin carries only the mirror mismatch (R8). nfet_01v8_lvt: kappa about 0.70 (more conversion
at 20 mV, hot) and V_GS 0.37 to 0.53 V, which keeps M_R drain (isrc_rep) at or below 1 V, inside the pMOS
source compliance at 1.62 V.} -600 -920 0 0 0.26 0.26 {}
T {replica of M_D: separate
instance, same size, same
1 uA, source at vcm} 770 -330 0 0 0.2 0.2 {}
T {metal1 strap: isnk_rep sinks
M_R current at the vcm node} 330 -220 0 0 0.2 0.2 {}
T {1 pF: quiet replica bias; leaves
1/20 of the carrier on M_R gate} 1190 -400 0 0 0.2 0.2 {}
T {wire-load
estimate} 1600 -370 0 0 0.18 0.18 {}
T {300 kOhm (>= 200 k at res low):
isolates the carrier from M_R,
biases rfin at M_R gate} 700 -210 0 0 0.2 0.2 {}
T {wire-load
estimate} 30 -100 0 0 0.18 0.18 {}
T {TG rfin-gd, on when sd = 0: lvt,
about 1 kOhm at 0.9 V; with gd
0.7 pF its pole is > 100 MHz} 1240 90 0 0 0.2 0.2 {}
T {TG isrc_rep-gd, on when sd = 1:
holds M_D at M_R bias; 1 um, as
it only holds a DC level} 1940 90 0 0 0.2 0.2 {}
T {wire-load
estimate} 2570 90 0 0 0.18 0.18 {}
T {follower, 1 uA: W/L 20 keeps weak inversion
at every corner; WL 180 um2: sigma(dVgs)
< 1 mV; L 3 for low DIBL} 2760 -200 0 0 0.2 0.2 {}
T {2.07 pF: envelope hold,
carrier at vdet / 5;
bottom plate to vss} 2880 230 0 0 0.2 0.2 {}
T {metal1 strap: isnk_det is
the follower sink at vdet} 3180 -20 0 0 0.2 0.2 {}
T {Settle blanking (review case: a settle pulse while the carrier is on). While settle is high, M_D gate (gd)
leaves rfin for the replica quiet bias (isrc_rep, M_R gate, filtered by C_R): vdet rests at vcm + offset
whatever rfin carries, so the PGA stores a quiet baseline. sd, settle delayed by R_DL*C_DL (about 0.1 us),
reconnects rfin only after the PGA settle switch has opened.} -600 700 0 0 0.26 0.26 {}
T {about
100 kOhm} 230 410 0 0 0.2 0.2 {}
T {1 pF: tau
about 0.1 us} 230 560 0 0 0.2 0.2 {}
T {inverter: sdb; minimum sizes
(1/0.15, 0.5/0.15), it drives
four TG gates only} 640 600 0 0 0.18 0.18 {}
T {inverter: sd; minimum sizes,
restores a sharp edge
after the slow RC} 940 600 0 0 0.18 0.18 {}
C {iopin.sym} -600 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 640 0 1 {name=p2 lab=vss}
C {ipin.sym} -600 -150 0 0 {name=p3 lab=rfin}
C {ipin.sym} -600 -260 0 0 {name=p4 lab=vcm}
C {ipin.sym} -600 380 0 0 {name=p5 lab=settle}
C {ipin.sym} -600 -440 0 0 {name=p6 lab=isrc_rep}
C {ipin.sym} -600 -330 0 0 {name=p7 lab=isnk_rep}
C {ipin.sym} -600 -560 0 0 {name=p8 lab=isnk_det}
C {opin.sym} 3500 160 0 0 {name=p9 lab=vdet}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -340 0 0 {name=M_R W=60 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 750 -340 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/res_generic_m1.sym} 300 -290 0 0 {name=R_SREP W=1 L=2 model=res_generic_m1 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -410 0 0 {name=C_R model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -360 0 0 {name=l11 lab=vss}
C {capa.sym} 1560 -410 0 0 {name=Cw_isrc_rep m=1 value=3f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1560 -360 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -280 0 1 {name=R_B W=0.35 L=331 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -280 0 1 {name=l13 lab=vss}
C {capa.sym} 0 -120 0 0 {name=Cw_rfin m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 -70 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -60 0 0 {name=M_TRN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -60 0 1 {name=M_TRP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -60 0 0 {name=M_TQN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 -60 0 1 {name=M_TQP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1350 -60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1490 -60 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 2050 -60 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2190 -60 0 0 {name=l18 lab=vdd}
C {lab_wire.sym} 1780 40 0 0 {name=l19 sig_type=std_logic lab=gd}
C {capa.sym} 2540 70 0 0 {name=Cw_gd m=1 value=3f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2540 120 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -60 0 0 {name=M_D W=60 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2850 -60 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 250 0 0 {name=C_DET model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_generic_m1.sym} 3150 60 0 0 {name=R_SDET W=1 L=2 model=res_generic_m1 mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 440 0 0 {name=R_DL W=0.35 L=111 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 440 0 0 {name=l22 lab=vss}
C {lab_wire.sym} 250 500 0 0 {name=l23 sig_type=std_logic lab=sdl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 530 0 0 {name=C_DL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M_I1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=M_I1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M_I2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 540 0 0 {name=M_I2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 920 350 0 0 {name=l25 lab=vdd}
C {lab_wire.sym} 760 470 0 0 {name=l26 sig_type=std_logic lab=sdb}
C {lab_wire.sym} 1450 240 0 0 {name=l27 sig_type=std_logic lab=sd}
N -600 -640 2720 -640 {}
N -600 640 2720 640 {}
N -600 -440 2320 -440 {}
N -600 -260 620 -260 {}
N 620 -440 620 -370 {}
N 620 -390 580 -390 {}
N 580 -390 580 -340 {}
N 620 -310 620 -260 {}
N 620 -340 750 -340 {}
N -600 -330 300 -330 {}
N 300 -330 300 -320 {}
N 1080 -380 1080 -360 {}
N 1560 -380 1560 -360 {}
N 1000 -440 1000 -310 {}
N 1000 -250 1000 -150 {}
N 1020 -280 1060 -280 {}
N -600 -150 1620 -150 {}
N 0 -90 0 -70 {}
N 1220 -90 1220 -150 {}
N 1620 -90 1620 -150 {}
N 1920 -90 1920 -440 {}
N 2320 -90 2320 -440 {}
N 1220 -60 1350 -60 {}
N 1620 -60 1490 -60 {}
N 1920 -60 2050 -60 {}
N 2320 -60 2190 -60 {}
N 1220 -30 1220 40 {}
N 1620 -30 1620 40 {}
N 1920 -30 1920 40 {}
N 2320 -30 2320 40 {}
N 1220 40 2680 40 {}
N 2540 100 2540 120 {}
N 2720 -90 2720 -640 {}
N 2680 40 2680 -60 {}
N 2720 -60 2850 -60 {}
N 2720 -30 2720 160 {}
N 2720 160 3500 160 {}
N 2720 160 2720 220 {}
N 2720 280 2720 640 {}
N -600 -560 3150 -560 {}
N 3150 -560 3150 30 {}
N 3150 90 3150 160 {}
N -600 380 100 380 {}
N 100 380 100 410 {}
N 80 440 40 440 {}
N 100 470 100 500 {}
N 100 500 580 500 {}
N 350 560 350 640 {}
N 620 370 620 350 {}
N 620 400 640 400 {}
N 640 400 640 370 {}
N 640 370 620 370 {}
N 620 540 640 540 {}
N 640 540 640 570 {}
N 640 570 620 570 {}
N 620 570 620 640 {}
N 580 400 580 540 {}
N 620 430 620 510 {}
N 920 370 920 350 {}
N 920 400 940 400 {}
N 940 400 940 370 {}
N 940 370 920 370 {}
N 920 540 940 540 {}
N 940 540 940 570 {}
N 940 570 920 570 {}
N 920 570 920 640 {}
N 880 400 880 540 {}
N 920 430 920 510 {}
N 620 470 880 470 {}
N 760 470 760 300 {}
N 760 300 1160 300 {}
N 1160 300 1160 -60 {}
N 1160 -60 1180 -60 {}
N 1160 300 2380 300 {}
N 2380 300 2380 -60 {}
N 2380 -60 2360 -60 {}
N 920 470 1240 470 {}
N 1240 470 1240 240 {}
N 1240 240 1680 240 {}
N 1680 240 1680 -60 {}
N 1680 -60 1660 -60 {}
N 1680 240 1860 240 {}
N 1860 240 1860 -60 {}
N 1860 -60 1880 -60 {}
