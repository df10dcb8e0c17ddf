v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascoded mirrors from the 2 uA reference sunk at ibias. Wide-swing cascodes: every mirror main device runs
at V_DS of about 0.15 to 0.25 V, set by two composite (triode + diode) generators, so sinks hold to 0.3 V and the
source to vdd - 0.45 V. No self-biased loop: the external sink pulls ibias low until the cascode gates are up.
Own current 2 + 1 + 0.5 + 0.5 = 4 uA.
Units: pMOS 20/10 and nMOS 20/10 (WL = 200 um2 each, sigma(dI/I) about 0.7 % a pair) carry 1 uA; ratios by unit instances.} -500 -900 0 0 0.26 0.26 {}
T {wire-load estimate
on ibias} -80 -170 0 0 0.18 0.18 {}
T {ref unit 1 of 2 (2 uA):
long for matching,
moderate inversion} -300 -530 0 0 0.18 0.18 {}
T {ref cascode: gate of
M_PREF taken below it
(wide swing)} -300 -410 0 0 0.18 0.18 {}
T {ref unit 2 of 2} 490 -530 0 0 0.18 0.18 {}
T {ref cascode 2} 490 -410 0 0 0.18 0.18 {}
T {isrc_rep 1 uA: same unit
as the ref; matches M_PFEED} 890 -530 0 0 0.18 0.18 {}
T {cascode: r_out, same
V_SD as the ref} 890 -410 0 0 0.18 0.18 {}
T {1 uA into the nMOS ref;
matched to M_PSRC (R8)} 1250 -530 0 0 0.18 0.18 {}
T {cascoded like M_PSRCC:
equal V_SD} 1250 -410 0 0 0.18 0.18 {}
T {nMOS ref cascode;
M_NREF gate from
its drain} 1250 -20 0 0 0.18 0.18 {}
T {nMOS ref unit, 1 uA,
same as the sinks} 1250 170 0 0 0.18 0.18 {}
T {0.5 uA (half unit),
no cascode needed} 1610 -530 0 0 0.18 0.18 {}
T {half cascode: same
density as M_N*C} 1610 -20 0 0 0.18 0.18 {}
T {triode: sets V_DS of
nMOS mains ~0.15 V} 1610 170 0 0 0.18 0.18 {}
T {triode: sets V_SD of
pMOS mains ~0.2 V} 1970 -530 0 0 0.18 0.18 {}
T {half cascode: same
density as M_P*C} 1970 -410 0 0 0.18 0.18 {}
T {copy of M_NBD: 0.5 uA
from vbnc alone} 1970 -20 0 0 0.18 0.18 {}
T {copy of M_NBT (self-
cascode mirror, no loop)} 1970 170 0 0 0.18 0.18 {}
T {isnk_rep 1 uA: returns M_R
current (R8), cascode unit} 2370 -20 0 0 0.18 0.18 {}
T {sink unit 20/10} 2370 170 0 0 0.18 0.18 {}
T {isnk_det 1 uA: detector
follower, cascode unit} 2730 -20 0 0 0.18 0.18 {}
T {sink unit 20/10} 2730 170 0 0 0.18 0.18 {}
T {isnk_amp 2 uA: two
units, cascode unit} 3010 -20 0 0 0.18 0.18 {}
T {sink unit 20/10} 3010 170 0 0 0.18 0.18 {}
T {cascode unit} 3450 -20 0 0 0.18 0.18 {}
T {sink unit 20/10} 3450 170 0 0 0.18 0.18 {}
T {isnk_cmp 1 uA,
cascode unit} 3810 -20 0 0 0.18 0.18 {}
T {sink unit 20/10} 3810 170 0 0 0.18 0.18 {}
T {wire-load estimate
on vbpc} 2140 -205 0 0 0.18 0.18 {}
T {wire-load estimate
on vbnc} 4040 25 0 0 0.18 0.18 {}
T {wire-load estimate
on vbn} 4200 250 0 0 0.18 0.18 {}
C {iopin.sym} -500 -660 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 1 {name=M_PREF1 W=20 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -380 0 1 {name=M_PREFC1 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 -500 0 0 {name=M_PREF2 W=20 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -380 0 0 {name=M_PREFC2 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 230 -440 0 0 {name=l4 sig_type=std_logic lab=pa}
C {capa.sym} -100 -210 0 0 {name=Cw_ibias m=1 value=8f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} -100 -160 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 -500 0 0 {name=M_PSRC W=20 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -380 0 0 {name=M_PSRCC W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 780 -440 0 0 {name=l6 sig_type=std_logic lab=psrc}
C {opin.sym} 780 -200 0 0 {name=p7 lab=isrc_rep}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -500 0 0 {name=M_PFEED W=20 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -380 0 0 {name=M_PFEEDC W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 1140 -440 0 0 {name=l8 sig_type=std_logic lab=pfeed}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 20 0 0 {name=M_NREFC W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 140 0 0 {name=M_NREF W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1140 -150 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1140 80 0 0 {name=l10 sig_type=std_logic lab=nref}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -500 0 0 {name=M_PB W=10 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 20 0 0 {name=M_NBD W=5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 140 0 0 {name=M_NBT W=0.42 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 1500 80 0 0 {name=l11 sig_type=std_logic lab=yb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -500 0 0 {name=M_PDT W=0.6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -380 0 0 {name=M_PDD W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 1860 -440 0 0 {name=l12 sig_type=std_logic lab=xd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 20 0 0 {name=M_NDD W=5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 140 0 0 {name=M_NDT W=0.42 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 1860 80 0 0 {name=l13 sig_type=std_logic lab=yd}
C {lab_wire.sym} 1650 -290 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_wire.sym} 1350 -60 0 0 {name=l15 sig_type=std_logic lab=vbnc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 20 0 0 {name=M_NREPC W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 140 0 0 {name=M_NREP W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2260 80 0 0 {name=l16 sig_type=std_logic lab=nrep}
C {opin.sym} 2260 -200 0 0 {name=p17 lab=isnk_rep}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 20 0 0 {name=M_NDETC W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 140 0 0 {name=M_NDET W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2620 80 0 0 {name=l18 sig_type=std_logic lab=ndet}
C {opin.sym} 2620 -200 0 0 {name=p19 lab=isnk_det}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 20 0 1 {name=M_NAMPC1 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 140 0 1 {name=M_NAMP1 W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3320 20 0 0 {name=M_NAMPC2 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3320 140 0 0 {name=M_NAMP2 W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3340 80 0 0 {name=l20 sig_type=std_logic lab=namp}
C {opin.sym} 3340 -200 0 0 {name=p21 lab=isnk_amp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3680 20 0 0 {name=M_NCMPC W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 140 0 0 {name=M_NCMP W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3700 80 0 0 {name=l22 sig_type=std_logic lab=ncmp}
C {opin.sym} 3700 -200 0 0 {name=p23 lab=isnk_cmp}
C {capa.sym} 2120 -260 0 0 {name=Cw_vbpc m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2120 -210 0 0 {name=l24 lab=vss}
C {capa.sym} 4020 -30 0 0 {name=Cw_vbnc m=1 value=8f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 4020 20 0 0 {name=l25 lab=vss}
C {capa.sym} 4120 260 0 0 {name=Cw_vbn m=1 value=10f footprint=1206 device="wire-load estimate"}
N -500 -660 1860 -660 {}
N -500 300 4120 300 {}
N 80 -660 80 -530 {}
N 80 -500 60 -500 {}
N 60 -500 60 -530 {}
N 60 -530 80 -530 {}
N 120 -500 120 -600 {}
N 80 -470 80 -410 {}
N 80 -380 60 -380 {}
N 60 -380 60 -500 {}
N 120 -380 120 -290 {}
N 380 -660 380 -530 {}
N 380 -500 400 -500 {}
N 400 -500 400 -530 {}
N 400 -530 380 -530 {}
N 340 -500 340 -600 {}
N 380 -470 380 -410 {}
N 380 -380 400 -380 {}
N 400 -380 400 -500 {}
N 340 -380 340 -290 {}
N 80 -440 380 -440 {}
N 80 -350 80 -240 {}
N 380 -350 380 -240 {}
N -500 -240 380 -240 {}
N 0 -240 0 -600 {}
N -100 -180 -100 -160 {}
N 780 -660 780 -530 {}
N 780 -500 800 -500 {}
N 800 -500 800 -530 {}
N 800 -530 780 -530 {}
N 740 -500 740 -600 {}
N 780 -470 780 -410 {}
N 780 -380 800 -380 {}
N 800 -380 800 -500 {}
N 740 -380 740 -290 {}
N 780 -350 780 -200 {}
N 1140 -660 1140 -530 {}
N 1140 -500 1160 -500 {}
N 1160 -500 1160 -530 {}
N 1160 -530 1140 -530 {}
N 1100 -500 1100 -600 {}
N 1140 -470 1140 -410 {}
N 1140 -380 1160 -380 {}
N 1160 -380 1160 -500 {}
N 1100 -380 1100 -290 {}
N 1140 50 1140 110 {}
N 1140 140 1160 140 {}
N 1160 140 1160 170 {}
N 1160 170 1140 170 {}
N 1140 170 1140 300 {}
N 1140 20 1160 20 {}
N 1160 20 1160 140 {}
N 1100 20 1100 -60 {}
N 1100 140 1100 230 {}
N 1140 -350 1140 -10 {}
N 1140 -120 1200 -120 {}
N 1200 -120 1200 230 {}
N 1500 -660 1500 -530 {}
N 1500 -500 1520 -500 {}
N 1520 -500 1520 -530 {}
N 1520 -530 1500 -530 {}
N 1460 -500 1460 -600 {}
N 1500 -470 1500 -60 {}
N 1500 -60 1500 -10 {}
N 1500 50 1500 110 {}
N 1500 140 1520 140 {}
N 1520 140 1520 170 {}
N 1520 170 1500 170 {}
N 1500 170 1500 300 {}
N 1500 20 1520 20 {}
N 1520 20 1520 140 {}
N 1460 140 1460 -60 {}
N 1860 -660 1860 -530 {}
N 1860 -500 1880 -500 {}
N 1880 -500 1880 -530 {}
N 1880 -530 1860 -530 {}
N 1860 -470 1860 -410 {}
N 1860 -380 1880 -380 {}
N 1880 -380 1880 -500 {}
N 1820 -380 1820 -290 {}
N 1820 -500 1820 -290 {}
N 1860 -350 1860 -290 {}
N 1860 -290 1860 -10 {}
N 1860 50 1860 110 {}
N 1860 140 1880 140 {}
N 1880 140 1880 170 {}
N 1880 170 1860 170 {}
N 1860 170 1860 300 {}
N 1860 20 1880 20 {}
N 1880 20 1880 140 {}
N 1820 140 1820 -60 {}
N 0 -600 1460 -600 {}
N 120 -290 1860 -290 {}
N 1860 -290 2120 -290 {}
N 1100 -60 4020 -60 {}
N 1100 230 4120 230 {}
N 2260 50 2260 110 {}
N 2260 140 2280 140 {}
N 2280 140 2280 170 {}
N 2280 170 2260 170 {}
N 2260 170 2260 300 {}
N 2260 20 2280 20 {}
N 2280 20 2280 140 {}
N 2220 20 2220 -60 {}
N 2220 140 2220 230 {}
N 2260 -10 2260 -200 {}
N 2620 50 2620 110 {}
N 2620 140 2640 140 {}
N 2640 140 2640 170 {}
N 2640 170 2620 170 {}
N 2620 170 2620 300 {}
N 2620 20 2640 20 {}
N 2640 20 2640 140 {}
N 2580 20 2580 -60 {}
N 2580 140 2580 230 {}
N 2620 -10 2620 -200 {}
N 2940 50 2940 110 {}
N 2940 140 2920 140 {}
N 2920 140 2920 170 {}
N 2920 170 2940 170 {}
N 2940 170 2940 300 {}
N 2940 20 2920 20 {}
N 2920 20 2920 140 {}
N 2980 20 2980 -60 {}
N 2980 140 2980 230 {}
N 2940 -10 2940 -200 {}
N 3340 50 3340 110 {}
N 3340 140 3360 140 {}
N 3360 140 3360 170 {}
N 3360 170 3340 170 {}
N 3340 170 3340 300 {}
N 3340 20 3360 20 {}
N 3360 20 3360 140 {}
N 3300 20 3300 -60 {}
N 3300 140 3300 230 {}
N 3340 -10 3340 -200 {}
N 3700 50 3700 110 {}
N 3700 140 3720 140 {}
N 3720 140 3720 170 {}
N 3720 170 3700 170 {}
N 3700 170 3700 300 {}
N 3700 20 3720 20 {}
N 3720 20 3720 140 {}
N 3660 20 3660 -60 {}
N 3660 140 3660 230 {}
N 3700 -10 3700 -200 {}
N 2940 80 3340 80 {}
N 2940 -200 3340 -200 {}
N 2120 -230 2120 -210 {}
N 4020 0 4020 20 {}
N 4120 290 4120 300 {}
