v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_core: inverting capacitive-feedback PGA, 34 dB (range = 1) and 14 dB (range = 0), around opamp.} 0 -460 0 0 0.3 0.3 {}
T {Bank of cap_mim_m3_1 units (one common-centroid array): A = 85, B = 15, F = 2. Top plates (c0) on the summing node sn,} 0 -430 0 0 0.3 0.3 {}
T {m3 bottom plates (c1) on the driven nets. 34 dB: A + B from vdet, F to fb (100/2). 14 dB: A from vdet, B + F to fb (85/17).} 0 -400 0 0 0.3 0.3 {}
T {B's free plate nb moves by two transmission gates, to vdet or to fb, never to out. Only gates, top plates and the n+ diffusion} 0 -370 0 0 0.3 0.3 {}
T {that MEA and MSA share, in an isolated p-well on vcm, touch sn: no junction on sn is biased to a supply, and the channel of MEA sets the DC path.} 0 -340 0 0 0.3 0.3 {}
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
T {MISP: settle inverter pMOS, 0.84/0.15: drives MSC's gate only} 1445 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MISN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l59 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 1380 700 0 0 {name=l60 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1420 730 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 700 0 1 {name=l62 sig_type=std_logic lab=vss}
T {MISN: settle inverter nMOS, minimum 0.42/0.15} 1445 655 0 0 0.15 0.15 {}

T {DC path of sn: a bias-tracked nMOS pseudo-resistor, sn - MEA - pm - MEB - fb, symmetric and saturating. MEA's gate sits V_GS(MRA) above vcm, MEB's V_GS(MRB) above fb,} 0 760 0 0 0.2 0.2 {}
T {so each half limits one direction of current to I_ref x (W/L)/(W/L)_replica, 2 to 5 pA (f_hp 44 to 134 Hz in the 34 dB range, 8.5x lower in 14 dB). MEA, MRA, MSA and MSC sit in an isolated} 0 785 0 0 0.2 0.2 {}
T {p-well (deep n-well) tied to vcm, MEB and MRB in one tied to fb. The wells' junctions to the deep n-well are not in the netlist: the kit's pw2dn and ps2dn models give a wrong operating point} 0 810 0 0 0.2 0.2 {}
T {in ngspice with a biased anode (doc/design-failures.md); their pA land on vcm (20 kOhm) and fb (the follower).} 0 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 950 0 0 {name=MEA W=0.6 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 920 0 1 {name=ln1 sig_type=std_logic lab=sn}
C {lab_pin.sym} 680 950 0 0 {name=ln2 sig_type=std_logic lab=ga}
C {lab_pin.sym} 720 980 0 1 {name=ln3 sig_type=std_logic lab=pm}
C {lab_pin.sym} 720 950 0 1 {name=ln4 sig_type=std_logic lab=vcm}
T {MEA: half on sn, body vcm; one long device, so only its two diffusions sit at the op-amp offset from the well; 0.6/20 (0.42/20 has no model at ss)} 745 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 950 0 0 {name=MEB W=0.6 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 920 0 1 {name=ln5 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1280 950 0 0 {name=ln6 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1320 980 0 1 {name=ln7 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1320 950 0 1 {name=ln8 sig_type=std_logic lab=fb}
T {MEB: half on fb, body fb, same size as MEA: the two directions saturate alike at DC (under large swings pm pumps charge into sn: doc/design-failures.md)} 1345 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MRA W=104 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=ln9 sig_type=std_logic lab=ga}
C {lab_pin.sym} 680 1200 0 0 {name=ln10 sig_type=std_logic lab=ga}
C {lab_pin.sym} 720 1230 0 1 {name=ln11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 720 1200 0 1 {name=ln12 sig_type=std_logic lab=vcm}
T {MRA: replica diode, 8 fingers of 13/4 at about 3 nA: MEA runs at its current density times the W/L ratio} 745 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MRB W=104 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=ln13 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1280 1200 0 0 {name=ln14 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1320 1230 0 1 {name=ln15 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1320 1200 0 1 {name=ln16 sig_type=std_logic lab=fb}
T {MRB: replica on fb; source and body on fb, so gb follows fb with no lag} 1345 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1450 0 0 {name=MIA1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1420 0 1 {name=ln17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1450 0 0 {name=ln18 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 720 1480 0 1 {name=ln19 sig_type=std_logic lab=ia1}
C {lab_pin.sym} 720 1450 0 1 {name=ln20 sig_type=std_logic lab=vdd}
T {MIA1 to MIA4: I_ref source, four lvt 0.42/20 in series mirror about 3 nA from isnk_amp (MPB 8/2 at 2 uA)} 745 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1600 0 0 {name=MIA2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=ln21 sig_type=std_logic lab=ia1}
C {lab_pin.sym} 680 1600 0 0 {name=ln22 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 720 1630 0 1 {name=ln23 sig_type=std_logic lab=ia2}
C {lab_pin.sym} 720 1600 0 1 {name=ln24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1750 0 0 {name=MIA3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1720 0 1 {name=ln25 sig_type=std_logic lab=ia2}
C {lab_pin.sym} 680 1750 0 0 {name=ln26 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 720 1780 0 1 {name=ln27 sig_type=std_logic lab=ia3}
C {lab_pin.sym} 720 1750 0 1 {name=ln28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1900 0 0 {name=MIA4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1870 0 1 {name=ln29 sig_type=std_logic lab=ia3}
C {lab_pin.sym} 680 1900 0 0 {name=ln30 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 720 1930 0 1 {name=ln31 sig_type=std_logic lab=ga}
C {lab_pin.sym} 720 1900 0 1 {name=ln32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1450 0 0 {name=MIB1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1420 0 1 {name=ln33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1450 0 0 {name=ln34 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 1320 1480 0 1 {name=ln35 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1320 1450 0 1 {name=ln36 sig_type=std_logic lab=vdd}
T {MIB1 to MIB4: I_ref source, four lvt 0.42/20 in series mirror about 3 nA from isnk_amp (MPB 8/2 at 2 uA)} 1345 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1600 0 0 {name=MIB2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=ln37 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1280 1600 0 0 {name=ln38 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 1320 1630 0 1 {name=ln39 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1320 1600 0 1 {name=ln40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1750 0 0 {name=MIB3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1720 0 1 {name=ln41 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1280 1750 0 0 {name=ln42 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 1320 1780 0 1 {name=ln43 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 1320 1750 0 1 {name=ln44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1900 0 0 {name=MIB4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1870 0 1 {name=ln45 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 1280 1900 0 0 {name=ln46 sig_type=std_logic lab=isnk_amp}
C {lab_pin.sym} 1320 1930 0 1 {name=ln47 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1320 1900 0 1 {name=ln48 sig_type=std_logic lab=vdd}
T {Settle T-switch: sn - MSA - ms - MSB - fb while settle = 1; MSC holds ms at vcm while settle = 0, so nothing leaks from fb into sn when out rails.} 0 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2250 0 0 {name=MSA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0}
C {lab_pin.sym} 720 2220 0 1 {name=ln49 sig_type=std_logic lab=sn}
C {lab_pin.sym} 680 2250 0 0 {name=ln50 sig_type=std_logic lab=settle}
C {lab_pin.sym} 720 2280 0 1 {name=ln51 sig_type=std_logic lab=ms}
C {lab_pin.sym} 720 2250 0 1 {name=ln52 sig_type=std_logic lab=vcm}
T {MSA: minimum, for little charge on sn at release; body vcm; its sn diffusion is shared with MEA, so ad = 0 here} 745 2205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2250 0 0 {name=MSB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2220 0 1 {name=ln53 sig_type=std_logic lab=ms}
C {lab_pin.sym} 1280 2250 0 0 {name=ln54 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1320 2280 0 1 {name=ln55 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1320 2250 0 1 {name=ln56 sig_type=std_logic lab=vss}
T {MSB: 2/0.15, a few kOhm with MSA: switch pole far above the unity-gain crossover while settling (phase margin 42 deg or more)} 1345 2205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2250 0 0 {name=MSC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2220 0 1 {name=ln57 sig_type=std_logic lab=ms}
C {lab_pin.sym} 1880 2250 0 0 {name=ln58 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 1920 2280 0 1 {name=ln59 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1920 2250 0 1 {name=ln60 sig_type=std_logic lab=vcm}
T {MSC: clamp of ms to vcm while settle = 0; body vcm; minimum, as it only holds a DC level} 1945 2205 0 0 0.15 0.15 {}
