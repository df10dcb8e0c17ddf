v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_core: inverting capacitive-feedback PGA, 34 dB (range = 1) and 14 dB (range = 0), around opamp.} 0 -460 0 0 0.3 0.3 {}
T {Bank of cap_mim_m3_1 units (one common-centroid array): A = 85, B = 15, F = 2. Top plates (c0) on the summing node sn,} 0 -430 0 0 0.3 0.3 {}
T {m3 bottom plates (c1) on the driven nets. 34 dB: A + B from vdet, F to fb (100/2). 14 dB: A from vdet, B + F to fb (85/17).} 0 -400 0 0 0.3 0.3 {}
T {B's free plate nb moves by two transmission gates, to vdet or to fb, never to out. Only gates, top plates, the pseudo-resistor's} 0 -370 0 0 0.3 0.3 {}
T {and the settle switch's p+ diffusions touch sn, in a well on fb: no junction on sn is biased to a supply, and their junction into fb is the DC path.} 0 -340 0 0 0.3 0.3 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -300 -250 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 -210 0 0 {name=p3 lab=vss}
C {lab_pin.sym} -300 -210 0 1 {name=l4 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -170 0 0 {name=p5 lab=vdet}
C {lab_pin.sym} -300 -170 0 1 {name=l6 sig_type=std_logic lab=vdet}
C {ipin.sym} -300 -130 0 0 {name=p7 lab=vcm}
C {lab_pin.sym} -300 -130 0 1 {name=l8 sig_type=std_logic lab=vcm}
C {ipin.sym} -300 -90 0 0 {name=p9 lab=range}
C {lab_pin.sym} -300 -90 0 1 {name=l10 sig_type=std_logic lab=range}
C {ipin.sym} -300 -50 0 0 {name=p11 lab=settle}
C {lab_pin.sym} -300 -50 0 1 {name=l12 sig_type=std_logic lab=settle}
C {iopin.sym} -300 -10 0 0 {name=p13 lab=isnk_amp}
C {lab_pin.sym} -300 -10 0 1 {name=l14 sig_type=std_logic lab=isnk_amp}
C {opin.sym} -300 30 0 0 {name=p15 lab=out}
C {lab_pin.sym} -300 30 0 1 {name=l16 sig_type=std_logic lab=out}
C {iopin.sym} -300 70 0 0 {name=p17 lab=fb}
C {lab_pin.sym} -300 70 0 1 {name=l18 sig_type=std_logic lab=fb}
C {opamp.sym} 300 0 0 0 {name=xamp}
C {lab_pin.sym} 160 -30 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 160 -10 0 0 {name=l20 sig_type=std_logic lab=sn}
C {lab_pin.sym} 440 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -10 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 10 0 1 {name=l23 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 440 30 0 1 {name=l24 sig_type=std_logic lab=out}
T {xamp: op-amp; inp = vcm, inn = summing node sn, out = out (the top level joins out and fb)} 180 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=XCA model=cap_mim_m3_1 W=5.5 L=5.5 MF=85 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l25 sig_type=std_logic lab=sn}
C {lab_pin.sym} 700 30 0 1 {name=l26 sig_type=std_logic lab=vdet}
T {XCA: group A, 85 units of 5.5 x 5.5 um (>= 53 fF each at the low cap corner)} 725 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 250 0 0 {name=XCB model=cap_mim_m3_1 W=5.5 L=5.5 MF=15 spiceprefix=X}
C {lab_pin.sym} 700 220 0 1 {name=l27 sig_type=std_logic lab=sn}
C {lab_pin.sym} 700 280 0 1 {name=l28 sig_type=std_logic lab=nb}
T {XCB: group B, 15 units; free plate nb switched to vdet (34 dB) or fb (14 dB)} 725 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 500 0 0 {name=XCF model=cap_mim_m3_1 W=5.5 L=5.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l29 sig_type=std_logic lab=sn}
C {lab_pin.sym} 700 530 0 1 {name=l30 sig_type=std_logic lab=fb}
T {XCF: group F, 2 units, always in feedback} 725 455 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MT1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l31 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1080 0 0 0 {name=l32 sig_type=std_logic lab=range}
C {lab_pin.sym} 1120 30 0 1 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1120 0 0 1 {name=l34 sig_type=std_logic lab=vss}
T {MT1N: TG1 nMOS: nb to vdet while range = 1; 2/0.15: a few kOhm with its pMOS at 0.45 V, far below 1/(w C_B) of the 0.96 pF group at the 1.3 MHz crossover, junctions on nb only} 1145 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MT1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l35 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1380 0 0 0 {name=l36 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 1420 30 0 1 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 0 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {MT1P: TG1 pMOS, same 2/0.15: with the nMOS keeps R_on flat over the 0.25 to 0.65 V that nb sees through fb} 1445 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=MT2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l39 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1080 250 0 0 {name=l40 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 1120 280 0 1 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1120 250 0 1 {name=l42 sig_type=std_logic lab=vss}
T {MT2N: TG2 nMOS: nb to fb while range = 0 (R1: never to out); 2/0.15 as TG1, so B sees the same switch in both ranges} 1145 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 250 0 0 {name=MT2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l43 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1380 250 0 0 {name=l44 sig_type=std_logic lab=range}
C {lab_pin.sym} 1420 280 0 1 {name=l45 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 250 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {MT2P: TG2 pMOS, 2/0.15 as TG1} 1445 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 550 0 0 {name=MIRP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 550 0 0 {name=l48 sig_type=std_logic lab=range}
C {lab_pin.sym} 1120 580 0 1 {name=l49 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 1120 550 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {MIRP: range inverter pMOS, 0.84/0.15 (2x the nMOS): drives only four TG gates, a static CMOS level} 1145 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MIRN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l51 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 1080 700 0 0 {name=l52 sig_type=std_logic lab=range}
C {lab_pin.sym} 1120 730 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 700 0 1 {name=l54 sig_type=std_logic lab=vss}
T {MIRN: range inverter nMOS, minimum 0.42/0.15} 1145 655 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 550 0 0 {name=MISP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 520 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 550 0 0 {name=l56 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1420 580 0 1 {name=l57 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 1420 550 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {MISP: settle inverter pMOS, 0.84/0.15: drives MSW gate only} 1445 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MISN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l59 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 1380 700 0 0 {name=l60 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1420 730 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 700 0 1 {name=l62 sig_type=std_logic lab=vss}
T {MISN: settle inverter nMOS, minimum 0.42/0.15} 1445 655 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MRA W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l63 sig_type=std_logic lab=pm}
C {lab_pin.sym} 680 800 0 0 {name=l64 sig_type=std_logic lab=pm}
C {lab_pin.sym} 720 830 0 1 {name=l65 sig_type=std_logic lab=sn}
C {lab_pin.sym} 720 800 0 1 {name=l66 sig_type=std_logic lab=fb}
T {MRA: pseudo-resistor half on sn, gate on the middle node pm (V_GS = 0). Well on fb, which the follower holds: the well-to-substrate leakage lands there, and the p+ drain on sn sits at zero bias to it (R7, review case on leakage). No gate area bridges sn to fb. In the models the DC path from sn is this p+ junction into the fb well (about 5.6e10 Ohm at ff_hot, 0.8 of the current, MSW the rest); the channels carry fA} 745 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MRB W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l67 sig_type=std_logic lab=pm}
C {lab_pin.sym} 980 800 0 0 {name=l68 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1020 830 0 1 {name=l69 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1020 800 0 1 {name=l70 sig_type=std_logic lab=fb}
T {MRB: pseudo-resistor half on fb, back to back with MRA (shared well on fb); V_GS = 0, long L 4 um so the channels carry fA and the DC path stays the junction (5.6e10 Ohm at ff_hot, f_hp 13.8 Hz <= 30 Hz)} 1045 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1050 0 0 {name=MSW W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1020 0 1 {name=l71 sig_type=std_logic lab=fb}
C {lab_pin.sym} 680 1050 0 0 {name=l72 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 720 1080 0 1 {name=l73 sig_type=std_logic lab=sn}
C {lab_pin.sym} 720 1050 0 1 {name=l74 sig_type=std_logic lab=fb}
T {MSW: settle switch (R2): shorts fb to sn while settle = 1; lvt to conduct at 0.45 V (about 4 MOhm at ss_cold); well on fb, so no supply-biased junction on sn; minimum size for little charge injection} 745 1005 0 0 0.15 0.15 {}
C {capa.sym} 1700 250 0 0 {name=Cw_sn m=1 value=20f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1700 220 0 1 {name=l75 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1700 280 0 1 {name=l76 sig_type=std_logic lab=vss}
T {Cw_sn: wire-load estimate (bank plate)} 1725 205 0 0 0.15 0.15 {}
C {capa.sym} 1850 250 0 0 {name=Cw_nb m=1 value=15f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1850 220 0 1 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1850 280 0 1 {name=l78 sig_type=std_logic lab=vss}
T {Cw_nb: wire-load estimate (bank plate)} 1875 205 0 0 0.15 0.15 {}
C {capa.sym} 2000 250 0 0 {name=Cw_fb m=1 value=10f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2000 220 0 1 {name=l79 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2000 280 0 1 {name=l80 sig_type=std_logic lab=vss}
T {Cw_fb: wire-load estimate} 2025 205 0 0 0.15 0.15 {}
C {capa.sym} 2150 250 0 0 {name=Cw_pm m=1 value=1f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2150 220 0 1 {name=l81 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2150 280 0 1 {name=l82 sig_type=std_logic lab=vss}
T {Cw_pm: wire-load estimate} 2175 205 0 0 0.15 0.15 {}
C {capa.sym} 2300 250 0 0 {name=Cw_vdet m=1 value=40f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2300 220 0 1 {name=l83 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 2300 280 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Cw_vdet: wire-load estimate (bank plate)} 2325 205 0 0 0.15 0.15 {}
T {Well-to-substrate junction (review case: leakage offset at every corner). The kit's combined models have no nwell-to-substrate} 600 1250 0 0 0.2 0.2 {}
T {diode, so its nearest junction, p-substrate to deep n-well, stands in, sized as the shared well is estimated to be drawn.} 600 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1300 1050 0 0 {name=DW_FB model=model__parasitic__diode_ps2dn area=22 perim=26 spiceprefix=X}
C {lab_pin.sym} 1300 1080 0 1 {name=ldw3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1020 0 1 {name=ldw4 sig_type=std_logic lab=fb}
T {the well of MRA, MRB and MSW (on fb) to substrate, about 22 um2: fb is held by the follower, so its leakage moves nothing} 1340 1040 0 0 0.15 0.15 {}
