v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {envdet: subthreshold nMOS envelope detector with a matched diode-connected replica.} -200 -480 0 0 0.25 0.25 {}
T {M_D follows rfin at 1 uA (isnk_det); with the gate swinging A, the source rises by Ut*ln I0(kappa*A/Ut).} -200 -448 0 0 0.25 0.25 {}
T {M_R, the same device, carries the same 1 uA (isrc_rep) from vcm; its gate biases rfin through R_B, so vdet} -200 -416 0 0 0.25 0.25 {}
T {rests at vcm + mismatch + the small drain-voltage (DIBL) difference. isnk_rep returns M_R current to the} -200 -384 0 0 0.25 0.25 {}
T {bias block on chip, so the vcm pin carries only the mirror mismatch (R8). nfet_01v8_lvt: kappa ~ 0.70 (more} -200 -352 0 0 0.25 0.25 {}
T {conversion at 20 mV, hot) and V_GS 0.37 to 0.53 V, which keeps M_R drain (isrc_rep) at or below 1 V, inside the} -200 -320 0 0 0.25 0.25 {}
T {pMOS source compliance at 1.62 V.} -200 -288 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=rfin}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=settle}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=isrc_rep}
C {ipin.sym} -400 0 0 0 {name=p6 lab=isnk_rep}
C {ipin.sym} -400 40 0 0 {name=p7 lab=isnk_det}
C {opin.sym} -400 80 0 0 {name=p8 lab=vdet}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M_D W=60 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=gd}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {follower, 1 uA: W/L 20 keeps weak inversion at every corner; WL 180 um2: sigma(dVgs) < 1 mV; L 3 for low DIBL} 60 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M_R W=60 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=isrc_rep}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=isrc_rep}
C {lab_pin.sym} 420 30 0 1 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {replica of M_D: separate instance, same size, same 1 uA, source at vcm} 460 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R_B W=0.35 L=331 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l17 sig_type=std_logic lab=isrc_rep}
C {lab_pin.sym} 800 30 0 1 {name=l18 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {300 kOhm (>= 200 k at res low): isolates the carrier from M_R, biases rfin at M_R gate} 860 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=C_DET model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=l20 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 0 280 0 1 {name=l21 sig_type=std_logic lab=vss}
T {2.07 pF: envelope hold, carrier at vdet / 5; bottom plate to vss} 60 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 250 0 0 {name=C_R model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 220 0 1 {name=l22 sig_type=std_logic lab=isrc_rep}
C {lab_pin.sym} 400 280 0 1 {name=l23 sig_type=std_logic lab=vss}
T {1 pF: quiet replica bias; leaves 1/20 of the carrier on M_R gate} 460 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_m1.sym} 800 250 0 0 {name=R_SREP W=1 L=2 model=res_generic_m1 mult=1}
C {lab_pin.sym} 800 220 0 1 {name=l24 sig_type=std_logic lab=isnk_rep}
C {lab_pin.sym} 800 280 0 1 {name=l25 sig_type=std_logic lab=vcm}
T {metal1 strap: isnk_rep sinks M_R current at the vcm node} 860 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_m1.sym} 1200 250 0 0 {name=R_SDET W=1 L=2 model=res_generic_m1 mult=1}
C {lab_pin.sym} 1200 220 0 1 {name=l26 sig_type=std_logic lab=isnk_det}
C {lab_pin.sym} 1200 280 0 1 {name=l27 sig_type=std_logic lab=vdet}
T {metal1 strap: isnk_det is the follower sink at vdet} 1260 270 0 0 0.15 0.15 {}
C {capa.sym} 0 500 0 0 {name=Cw_rfin m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 470 0 1 {name=l28 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 0 530 0 1 {name=l29 sig_type=std_logic lab=vss}
T {wire-load estimate on rfin} 20 510 0 0 0.15 0.15 {}
C {capa.sym} 300 500 0 0 {name=Cw_isrc_rep m=1 value=3f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 300 470 0 1 {name=l30 sig_type=std_logic lab=isrc_rep}
C {lab_pin.sym} 300 530 0 1 {name=l31 sig_type=std_logic lab=vss}
T {wire-load estimate on isrc_rep} 320 510 0 0 0.15 0.15 {}
T {Settle blanking (review case: a settle pulse while the carrier is on). While settle is high, M_D gate (gd) leaves rfin} -200 700 0 0 0.25 0.25 {}
T {for the replica quiet bias (isrc_rep, M_R gate, filtered by C_R): vdet rests at vcm + offset whatever rfin carries, so the PGA} -200 730 0 0 0.25 0.25 {}
T {stores a quiet baseline. sd, settle delayed by R_DL*C_DL (about 0.1 us), reconnects rfin only after the PGA settle switch has opened.} -200 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M_TRN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=ls1 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -20 900 0 0 {name=ls2 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 20 930 0 1 {name=ls3 sig_type=std_logic lab=gd}
C {lab_pin.sym} 20 900 0 1 {name=ls4 sig_type=std_logic lab=vss}
T {TG rfin-gd, on when sd = 0: lvt, about 1 kOhm at 0.9 V; with gd 0.7 pF its pole is > 100 MHz} 60 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=M_TRP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=ls5 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 280 900 0 0 {name=ls6 sig_type=std_logic lab=sd}
C {lab_pin.sym} 320 930 0 1 {name=ls7 sig_type=std_logic lab=gd}
C {lab_pin.sym} 320 900 0 1 {name=ls8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M_TQN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=ls9 sig_type=std_logic lab=isrc_rep}
C {lab_pin.sym} -20 1100 0 0 {name=ls10 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 1130 0 1 {name=ls11 sig_type=std_logic lab=gd}
C {lab_pin.sym} 20 1100 0 1 {name=ls12 sig_type=std_logic lab=vss}
T {TG isrc_rep-gd, on when sd = 1: holds M_D at M_R bias; 1 um, as it only holds a DC level} 60 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1100 0 0 {name=M_TQP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=ls13 sig_type=std_logic lab=isrc_rep}
C {lab_pin.sym} 280 1100 0 0 {name=ls14 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 320 1130 0 1 {name=ls15 sig_type=std_logic lab=gd}
C {lab_pin.sym} 320 1100 0 1 {name=ls16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=R_DL W=0.35 L=111 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 1 {name=ls101 sig_type=std_logic lab=settle}
C {lab_pin.sym} 600 930 0 1 {name=ls102 sig_type=std_logic lab=sdl}
C {lab_pin.sym} 580 900 0 0 {name=ls200 sig_type=std_logic lab=vss}
T {about 100 kOhm} 640 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C_DL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=ls103 sig_type=std_logic lab=sdl}
C {lab_pin.sym} 800 930 0 1 {name=ls104 sig_type=std_logic lab=vss}
T {1 pF: tau about 0.1 us} 840 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 850 0 0 {name=M_I1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 820 0 1 {name=ls17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 850 0 0 {name=ls18 sig_type=std_logic lab=sdl}
C {lab_pin.sym} 1020 880 0 1 {name=ls19 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 1020 850 0 1 {name=ls20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 950 0 0 {name=M_I1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 920 0 1 {name=ls21 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 980 950 0 0 {name=ls22 sig_type=std_logic lab=sdl}
C {lab_pin.sym} 1020 980 0 1 {name=ls23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 950 0 1 {name=ls24 sig_type=std_logic lab=vss}
T {inverter: sdb; minimum sizes (1/0.15, 0.5/0.15), it drives four TG gates only} 1060 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 850 0 0 {name=M_I2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 820 0 1 {name=ls25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 850 0 0 {name=ls26 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 1320 880 0 1 {name=ls27 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1320 850 0 1 {name=ls28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 950 0 0 {name=M_I2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 920 0 1 {name=ls29 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1280 950 0 0 {name=ls30 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 1320 980 0 1 {name=ls31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 950 0 1 {name=ls32 sig_type=std_logic lab=vss}
T {inverter: sd; minimum sizes, restores a sharp edge after the slow RC} 1360 900 0 0 0.15 0.15 {}
C {capa.sym} 600 1100 0 0 {name=Cw_gd m=1 value=3f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 600 1070 0 1 {name=ls300 sig_type=std_logic lab=gd}
C {lab_pin.sym} 600 1130 0 1 {name=ls301 sig_type=std_logic lab=vss}
T {wire-load estimate on gd} 620 1110 0 0 0.15 0.15 {}
