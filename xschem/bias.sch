v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascoded mirrors from the 2 uA reference sunk at ibias. Wide-swing cascodes: every mirror} -200 -420 0 0 0.3 0.3 {}
T {main device runs at V_DS of about 0.15 to 0.25 V, set by two composite (triode + diode) generators, so} -200 -385 0 0 0.3 0.3 {}
T {sinks hold to 0.3 V and the source to vdd - 0.45 V. No self-biased loop: the external sink pulls ibias} -200 -350 0 0 0.3 0.3 {}
T {low until the cascode gates are up. Own current 2 + 1 + 0.5 + 0.5 = 4 uA.} -200 -315 0 0 0.3 0.3 {}
T {Units: pMOS 20/10 and nMOS 20/10 (WL = 200 um2 each, sigma(dI/I) ~ 0.7 % a pair) carry 1 uA; ratios by unit instances.} -200 -280 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -80 0 0 {name=p4 lab=isrc_rep}
C {opin.sym} -400 -40 0 0 {name=p5 lab=isnk_rep}
C {opin.sym} -400 0 0 0 {name=p6 lab=isnk_det}
C {opin.sym} -400 40 0 0 {name=p7 lab=isnk_amp}
C {opin.sym} -400 80 0 0 {name=p8 lab=isnk_cmp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_PREF1 W=20 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {ref unit 1 of 2 (2 uA): long for matching, moderate inversion} 60 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M_PREFC1 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 sig_type=std_logic lab=pa}
C {lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 190 0 1 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 160 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {ref cascode: gate of M_PREF taken below it (wide swing)} 60 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M_PREF2 W=20 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=pa}
C {lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {ref unit 2 of 2} 360 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 160 0 0 {name=M_PREFC2 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l21 sig_type=std_logic lab=pa}
C {lab_pin.sym} 280 160 0 0 {name=l22 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 190 0 1 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 160 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {ref cascode 2} 360 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M_PSRC W=20 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l27 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {isrc_rep 1 uA: same unit as the ref; matches M_PFEED} 660 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 160 0 0 {name=M_PSRCC W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l29 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 580 160 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 620 190 0 1 {name=l31 sig_type=std_logic lab=isrc_rep}
C {lab_pin.sym} 620 160 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {cascode: r_out, same V_SD as the ref} 660 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M_PFEED W=20 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 30 0 1 {name=l35 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1 uA into the nMOS ref; matched to M_PSRC (R8)} 960 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 160 0 0 {name=M_PFEEDC W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l37 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 880 160 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 920 190 0 1 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 160 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {cascoded like M_PSRCC: equal V_SD} 960 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=M_NREFC W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 400 0 0 {name=l42 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 920 430 0 1 {name=l43 sig_type=std_logic lab=nref}
C {lab_pin.sym} 920 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {nMOS ref cascode; M_NREF gate from its drain} 960 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 560 0 0 {name=M_NREF W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l45 sig_type=std_logic lab=nref}
C {lab_pin.sym} 880 560 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 590 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 560 0 1 {name=l48 sig_type=std_logic lab=vss}
T {nMOS ref unit, 1 uA, same as the sinks} 960 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M_PB W=10 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l51 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {0.5 uA (half unit), no cascode needed} 1260 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M_NBD W=5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l53 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1180 400 0 0 {name=l54 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 430 0 1 {name=l55 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1220 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {half cascode: same density as M_N*C} 1260 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 560 0 0 {name=M_NBT W=0.42 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l57 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1180 560 0 0 {name=l58 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 590 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 560 0 1 {name=l60 sig_type=std_logic lab=vss}
T {triode: sets V_DS of nMOS mains ~0.15 V} 1260 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M_PDT W=0.6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l62 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1520 30 0 1 {name=l63 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1520 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {triode: sets V_SD of pMOS mains ~0.2 V} 1560 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 160 0 0 {name=M_PDD W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l65 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1480 160 0 0 {name=l66 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1520 190 0 1 {name=l67 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1520 160 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {half cascode: same density as M_P*C} 1560 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M_NDD W=5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l69 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1480 400 0 0 {name=l70 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1520 430 0 1 {name=l71 sig_type=std_logic lab=yd}
C {lab_pin.sym} 1520 400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {copy of M_NBD: 0.5 uA from vbnc alone} 1560 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 560 0 0 {name=M_NDT W=0.42 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 530 0 1 {name=l73 sig_type=std_logic lab=yd}
C {lab_pin.sym} 1480 560 0 0 {name=l74 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1520 590 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 560 0 1 {name=l76 sig_type=std_logic lab=vss}
T {copy of M_NBT (self-cascode mirror, no loop)} 1560 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=M_NREPC W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l77 sig_type=std_logic lab=isnk_rep}
C {lab_pin.sym} 1780 400 0 0 {name=l78 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1820 430 0 1 {name=l79 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 1820 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {isnk_rep 1 uA: returns M_R current (R8), cascode unit} 1860 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=M_NREP W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l81 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 1780 560 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 590 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 560 0 1 {name=l84 sig_type=std_logic lab=vss}
T {sink unit 20/10} 1860 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=M_NDETC W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l85 sig_type=std_logic lab=isnk_det}
C {lab_pin.sym} 2080 400 0 0 {name=l86 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2120 430 0 1 {name=l87 sig_type=std_logic lab=ndet}
C {lab_pin.sym} 2120 400 0 1 {name=l88 sig_type=std_logic lab=vss}
T {isnk_det 1 uA: detector follower, cascode unit} 2160 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 560 0 0 {name=M_NDET W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l89 sig_type=std_logic lab=ndet}
C {lab_pin.sym} 2080 560 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 590 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 560 0 1 {name=l92 sig_type=std_logic lab=vss}
T {sink unit 20/10} 2160 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=M_NAMPC1 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l93 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 2380 400 0 0 {name=l94 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2420 430 0 1 {name=l95 sig_type=std_logic lab=namp}
C {lab_pin.sym} 2420 400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {isnk_amp 2 uA: two units, cascode unit} 2460 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 560 0 0 {name=M_NAMP1 W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 530 0 1 {name=l97 sig_type=std_logic lab=namp}
C {lab_pin.sym} 2380 560 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 590 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 560 0 1 {name=l100 sig_type=std_logic lab=vss}
T {sink unit 20/10} 2460 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 400 0 0 {name=M_NAMPC2 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l101 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 2680 400 0 0 {name=l102 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2720 430 0 1 {name=l103 sig_type=std_logic lab=namp}
C {lab_pin.sym} 2720 400 0 1 {name=l104 sig_type=std_logic lab=vss}
T {cascode unit} 2760 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 560 0 0 {name=M_NAMP2 W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 530 0 1 {name=l105 sig_type=std_logic lab=namp}
C {lab_pin.sym} 2680 560 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2720 590 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 560 0 1 {name=l108 sig_type=std_logic lab=vss}
T {sink unit 20/10} 2760 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 400 0 0 {name=M_NCMPC W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l109 sig_type=std_logic lab=isnk_cmp}
C {lab_pin.sym} 2980 400 0 0 {name=l110 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3020 430 0 1 {name=l111 sig_type=std_logic lab=ncmp}
C {lab_pin.sym} 3020 400 0 1 {name=l112 sig_type=std_logic lab=vss}
T {isnk_cmp 1 uA, cascode unit} 3060 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 560 0 0 {name=M_NCMP W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 530 0 1 {name=l113 sig_type=std_logic lab=ncmp}
C {lab_pin.sym} 2980 560 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3020 590 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 560 0 1 {name=l116 sig_type=std_logic lab=vss}
T {sink unit 20/10} 3060 580 0 0 0.15 0.15 {}
C {capa.sym} 0 800 0 0 {name=Cw_ibias m=1 value=8f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 770 0 1 {name=l117 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 830 0 1 {name=l118 sig_type=std_logic lab=vss}
T {wire-load estimate on ibias} 20 810 0 0 0.15 0.15 {}
C {capa.sym} 300 800 0 0 {name=Cw_vbpc m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 300 770 0 1 {name=l119 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 300 830 0 1 {name=l120 sig_type=std_logic lab=vss}
T {wire-load estimate on vbpc} 320 810 0 0 0.15 0.15 {}
C {capa.sym} 600 800 0 0 {name=Cw_vbnc m=1 value=8f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 600 770 0 1 {name=l121 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 600 830 0 1 {name=l122 sig_type=std_logic lab=vss}
T {wire-load estimate on vbnc} 620 810 0 0 0.15 0.15 {}
C {capa.sym} 900 800 0 0 {name=Cw_vbn m=1 value=10f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 900 770 0 1 {name=l123 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 830 0 1 {name=l124 sig_type=std_logic lab=vss}
T {wire-load estimate on vbn} 920 810 0 0 0.15 0.15 {}
