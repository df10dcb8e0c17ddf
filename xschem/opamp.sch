v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opamp: two-stage Miller op-amp, pMOS lvt input pair, nMOS lvt mirror load, lvt common-source second stage,} 0 -400 0 0 0.3 0.3 {}
T {compensation Cc in series with a triode nfet_01v8_lvt nulling resistor Rz whose gate tracks M6 through an lvt replica stack,} 0 -370 0 0 0.3 0.3 {}
T {nfet_01v8_lvt source-follower output near 0.45 V. Topology after 'A 180 nm Low-Cost Operational Amplifier for IoT Applications', sec. II.} 0 -340 0 0 0.3 0.3 {}
T {Bias: isnk_amp sinks 2 uA through the pMOS diode MPB; every pMOS source mirrors it (same L, current set by W).} 0 -310 0 0 0.3 0.3 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -300 -250 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 -210 0 0 {name=p3 lab=vss}
C {lab_pin.sym} -300 -210 0 1 {name=l4 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -170 0 0 {name=p5 lab=inp}
C {lab_pin.sym} -300 -170 0 1 {name=l6 sig_type=std_logic lab=inp}
C {ipin.sym} -300 -130 0 0 {name=p7 lab=inn}
C {lab_pin.sym} -300 -130 0 1 {name=l8 sig_type=std_logic lab=inn}
C {iopin.sym} -300 -90 0 0 {name=p9 lab=isnk_amp}
C {lab_pin.sym} -300 -90 0 1 {name=l10 sig_type=std_logic lab=isnk_amp}
C {opin.sym} -300 -50 0 0 {name=p11 lab=out}
C {lab_pin.sym} -300 -50 0 1 {name=l12 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {MPB: bias diode, W/L = 4: carries the 2 uA that isnk_amp sinks; lvt and wide for a low V_SG (isnk_amp near 1.2 V, room for the bias sink)} 45 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MPT W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {MPT: simple long-L tail (R6), 2x MPB = 4 uA; V_SD,sat about 0.15 V against 0.46 V available at ss_cold} 345 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M7 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 620 30 0 1 {name=l23 sig_type=std_logic lab=o2}
C {lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {M7: second-stage load, 4 uA = tail current, so M6 (2x M4) runs at M4's current density} 645 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPZ W=6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 920 30 0 1 {name=l27 sig_type=std_logic lab=vgz}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {MPZ: plain pMOS source, 1.5 uA, feeds the Rz gate stack (R5); its V_SD is the gate headroom} 945 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPN W=6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 1220 30 0 1 {name=l31 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 1220 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {MPN: 1.5 uA reference for the follower sink} 1245 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=M1 W=40 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 250 0 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 280 0 1 {name=l35 sig_type=std_logic lab=nd}
C {lab_pin.sym} 320 250 0 1 {name=l36 sig_type=std_logic lab=tail}
T {M1: input pair, inn side: 40/3 = 120 um^2 for matching and flicker, W/L 13 for gm/Id near weak inversion; well on tail (no body effect, tail headroom)} 345 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=M2 W=40 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 250 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 280 0 1 {name=l39 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 250 0 1 {name=l40 sig_type=std_logic lab=tail}
T {M2: input pair (inp side), separate instance, matched to M1} 645 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=M3 W=8 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l41 sig_type=std_logic lab=nd}
C {lab_pin.sym} 280 500 0 0 {name=l42 sig_type=std_logic lab=nd}
C {lab_pin.sym} 320 530 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {M3: mirror load diode, 2 uA; 8/8 = 64 um^2: its V_th mismatch sets most of the output offset (sigma at out 2.2 mV at 4/4, 1.1 mV at 8/8: scratch schematic runs at tt); long L for flicker} 345 455 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=M4 W=8 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 500 0 0 {name=l46 sig_type=std_logic lab=nd}
C {lab_pin.sym} 620 530 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l48 sig_type=std_logic lab=vss}
T {M4: mirror load output; n1 = first-stage output} 645 455 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 500 0 0 {name=M6 W=16 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l49 sig_type=std_logic lab=o2}
C {lab_pin.sym} 880 500 0 0 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 530 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {M6: second stage, 4 uA: 2x M4 at 2x M4's current, same type, L and density, so no systematic offset} 945 455 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=MZ W=2.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l53 sig_type=std_logic lab=nz}
C {lab_pin.sym} 880 250 0 0 {name=l54 sig_type=std_logic lab=vgz}
C {lab_pin.sym} 920 280 0 1 {name=l55 sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 250 0 1 {name=l56 sig_type=std_logic lab=vss}
T {MZ: Rz, triode at V_DS = 0 (about 40 kOhm at tt): its overdrive is MZR's, so Rz*gm6 = 2.2 +-6 % at every corner; LHP zero near the follower pole} 945 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 250 0 0 {name=XCC model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 220 0 1 {name=l57 sig_type=std_logic lab=nz}
C {lab_pin.sym} 1100 280 0 1 {name=l58 sig_type=std_logic lab=o2}
T {XCC: Cc, about 0.73 pF: GBW = gm1/(2 pi Cc) about 6 MHz; m3 bottom plate (c1) on the driven o2} 1125 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=MZR W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l59 sig_type=std_logic lab=vgz}
C {lab_pin.sym} 1180 500 0 0 {name=l60 sig_type=std_logic lab=vgz}
C {lab_pin.sym} 1220 530 0 1 {name=l61 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1220 500 0 1 {name=l62 sig_type=std_logic lab=vss}
T {MZR: replica of Rz, diode, same L, 1.6x W; source at V_GS6 like Rz: V_G(Rz) = V_GS6 + V_GS(MZR), below vdd - 0.25 V at ss_cold} 1245 455 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 750 0 0 {name=M6R W=6 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l63 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1180 750 0 0 {name=l64 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1220 780 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 750 0 1 {name=l66 sig_type=std_logic lab=vss}
T {M6R: lvt replica of M6 at M6's current density and L (1.5 uA, 6/8): nr = V_GS6, as at Rz's source} 1245 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=MF W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 250 0 0 {name=l68 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1520 280 0 1 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 250 0 1 {name=l70 sig_type=std_logic lab=vss}
T {MF: source follower, 6 uA, W/L 20 near weak inversion: g_mf about 0.17 mS, pole above 10 MHz with 1.3 pF + network; out near 0.45 V} 1545 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MSF W=14 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 500 0 0 {name=l72 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 1520 530 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 500 0 1 {name=l74 sig_type=std_logic lab=vss}
T {MSF: follower sink, 3.5x MNR = 6 uA (its V_DS is below MNR's); long L for r_out, V_DS,sat about 0.12 V (out down to 0.25 V)} 1545 455 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNR W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l75 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 1180 1000 0 0 {name=l76 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 1220 1030 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l78 sig_type=std_logic lab=vss}
T {MNR: nMOS diode of the sink mirror, 1.5 uA from MPN} 1245 955 0 0 0.15 0.15 {}
