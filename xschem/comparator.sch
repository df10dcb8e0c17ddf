v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: continuous-time comparator with cross-coupled-load hysteresis, output stage and inverter.
dout = 1 while vin < vth (carrier on). isnk_cmp sinks 1 uA through MB. About 4 uA in all, hysteresis
about 9 mV, delay about 1.2 us at 10 mV overdrive.
Wire-load estimates (no layout of this block): tail, da and db span the two 50 um pair devices and the loads.} -500 -800 0 0 0.26 0.26 {}
T {bias diode: the bias block sinks 1 uA
through it; lvt keeps isnk_cmp at 0.72 V
or more (ss_cold) for that sink} 130 -460 0 0 0.2 0.2 {}
T {tail 2 uA: two fingers of MB, same L;
long L for output resistance;
V_SD 0.46 V at ss_cold (R6)} 690 -460 0 0 0.2 0.2 {}
T {input pair, lvt (R6), WL 75 um^2 each (R9): offset
sigma about 1.3 mV; 1 uA in W/L 33 is weak inversion,
so Cin is about 120 fF. Well on vdd: body effect lifts
the tail, so the pair keeps V_SD >= 0.2 V at ff and
85 C (well on tail: 0.05 V, no latch)} -430 -335 0 0 0.2 0.2 {}
T {input pair, vth side: a separate
instance, so its own mismatch draw} 1100 -330 0 0 0.2 0.2 {}
T {wire-load
estimate} 790 -340 0 0 0.18 0.18 {}
T {diode load: W/L 3/16, moderate
inversion (low Vgs for the pair);
48 um^2 so that M5/M3 matches:
hysteresis sigma about 0.9 mV} 330 220 0 0 0.2 0.2 {}
T {cross-coupled load, alpha =
W5/W3 = 3.52/3 = 1.17: a side
trips when the other side
carries alpha times its current;
hysteresis about 9 mV} 590 220 0 0 0.2 0.2 {}
T {cross-coupled load,
matched to M5} 790 220 0 0 0.2 0.2 {}
T {diode load,
matched to M3} 1050 220 0 0 0.2 0.2 {}
T {mirror diode for M7's
current; 2/1, moderate L
for a matched copy into
M10 at about 1 uA} 1480 -360 0 0 0.2 0.2 {}
T {pulls o1 up; in either state
one of M8, M10 is off, so o1
sits at a rail} 1750 -355 0 0 0.2 0.2 {}
T {copies M4 (vth side) into M9;
W/L 1/5 is M4's current density
with a small gate on db} 1440 200 0 0 0.2 0.2 {}
T {copies M3 (vin side),
pulls o1 down} 1740 200 0 0 0.2 0.2 {}
T {inverter to CMOS levels, drives a
CMOS input; no static current,
o1 is at a rail} 2060 -360 0 0 0.2 0.2 {}
T {inverter nMOS, minimum 0.5/0.15;
the pMOS is 2x wide for a
symmetric edge} 2060 200 0 0 0.2 0.2 {}
T {wire-load
estimate} 250 15 0 0 0.18 0.18 {}
T {wire-load
estimate} 1170 -105 0 0 0.18 0.18 {}
T {wire-load
estimate} 1550 -115 0 0 0.18 0.18 {}
T {wire-load
estimate} 1850 -165 0 0 0.18 0.18 {}
C {iopin.sym} -500 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=vin}
C {ipin.sym} -500 -360 0 0 {name=p4 lab=vth}
C {iopin.sym} -500 -500 0 1 {name=p5 lab=isnk_cmp}
C {opin.sym} 2450 -30 0 0 {name=p6 lab=dout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -420 0 0 {name=MB W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -420 0 0 {name=MT W=4 L=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -220 0 0 {name=M1 W=50 L=1.5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -220 0 1 {name=M2 W=50 L=1.5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 450 -250 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 450 -220 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 910 -220 0 0 {name=l9 lab=vdd}
C {devices/capa.sym} 760 -280 2 0 {name=Cw_tail m=1 value=5f}
C {lab_pin.sym} 760 -330 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=M3 W=3 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 150 0 1 {name=M5 W=3.52 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 150 0 0 {name=M6 W=3.52 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 150 0 0 {name=M4 W=3 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 320 -120 0 0 {name=l11 sig_type=std_logic lab=da}
C {lab_wire.sym} 1040 -100 0 0 {name=l12 sig_type=std_logic lab=db}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -420 0 1 {name=M9 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -420 0 0 {name=M10 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 150 0 0 {name=M7 W=1 L=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 150 0 0 {name=M8 W=1 L=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 1420 60 0 0 {name=l13 sig_type=std_logic lab=pm}
C {lab_wire.sym} 1720 60 0 0 {name=l14 sig_type=std_logic lab=o1}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -420 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 200 -20 0 0 {name=Cw_da m=1 value=5f}
C {lab_pin.sym} 200 30 0 0 {name=l15 lab=vss}
C {devices/capa.sym} 1120 -140 0 0 {name=Cw_db m=1 value=5f}
C {lab_pin.sym} 1120 -90 0 0 {name=l16 lab=vss}
C {devices/capa.sym} 1500 -150 0 0 {name=Cw_pm m=1 value=2f}
C {lab_pin.sym} 1500 -100 0 0 {name=l17 lab=vss}
C {devices/capa.sym} 1800 -200 0 0 {name=Cw_o1 m=1 value=2f}
C {lab_pin.sym} 1800 -150 0 0 {name=l18 lab=vss}
N -500 -560 2020 -560 {}
N -500 400 2020 400 {}
N 20 -560 20 -450 {}
N 20 -420 40 -420 {}
N 40 -420 40 -450 {}
N 40 -450 20 -450 {}
N -20 -420 -20 -500 {}
N 580 -560 580 -450 {}
N 580 -420 600 -420 {}
N 600 -420 600 -450 {}
N 600 -450 580 -450 {}
N 540 -420 540 -500 {}
N -500 -500 540 -500 {}
N 20 -390 20 -370 {}
N 20 -370 -20 -370 {}
N -20 -370 -20 -420 {}
N 320 -250 1040 -250 {}
N 580 -390 580 -250 {}
N 320 -220 450 -220 {}
N 1040 -220 910 -220 {}
N -500 -220 280 -220 {}
N -500 -360 1080 -360 {}
N 1080 -360 1080 -220 {}
N 760 -310 760 -330 {}
N 320 150 340 150 {}
N 340 150 340 180 {}
N 340 180 320 180 {}
N 560 150 540 150 {}
N 540 150 540 180 {}
N 540 180 560 180 {}
N 780 150 800 150 {}
N 800 150 800 180 {}
N 800 180 780 180 {}
N 1040 150 1060 150 {}
N 1060 150 1060 180 {}
N 1060 180 1040 180 {}
N 320 -190 320 120 {}
N 1040 -190 1040 120 {}
N 320 60 280 60 {}
N 280 60 280 150 {}
N 1040 105 1000 105 {}
N 1000 105 1000 150 {}
N 320 100 560 100 {}
N 560 100 560 120 {}
N 1040 80 780 80 {}
N 780 80 780 120 {}
N 740 150 740 60 {}
N 740 60 400 60 {}
N 400 60 400 100 {}
N 600 150 600 30 {}
N 600 30 940 30 {}
N 940 30 940 80 {}
N 320 180 320 400 {}
N 560 180 560 400 {}
N 780 180 780 400 {}
N 1040 180 1040 400 {}
N 1420 -560 1420 -450 {}
N 1420 -420 1400 -420 {}
N 1400 -420 1400 -450 {}
N 1400 -450 1420 -450 {}
N 1720 -560 1720 -450 {}
N 1720 -420 1740 -420 {}
N 1740 -420 1740 -450 {}
N 1740 -450 1720 -450 {}
N 1420 150 1440 150 {}
N 1440 150 1440 180 {}
N 1440 180 1420 180 {}
N 1720 150 1740 150 {}
N 1740 150 1740 180 {}
N 1740 180 1720 180 {}
N 1460 -420 1680 -420 {}
N 1420 -390 1420 -370 {}
N 1420 -370 1460 -370 {}
N 1460 -370 1460 -420 {}
N 1420 -390 1420 120 {}
N 1720 -390 1720 120 {}
N 1040 0 1380 0 {}
N 1380 0 1380 150 {}
N 320 -50 1660 -50 {}
N 1660 -50 1660 150 {}
N 1660 150 1680 150 {}
N 1420 180 1420 400 {}
N 1720 180 1720 400 {}
N 2020 -560 2020 -450 {}
N 2020 -420 2040 -420 {}
N 2040 -420 2040 -450 {}
N 2040 -450 2020 -450 {}
N 2020 150 2040 150 {}
N 2040 150 2040 180 {}
N 2040 180 2020 180 {}
N 2020 180 2020 400 {}
N 1980 -420 1980 150 {}
N 1720 -100 1980 -100 {}
N 2020 -390 2020 120 {}
N 2020 -30 2450 -30 {}
N 320 -50 200 -50 {}
N 200 10 200 30 {}
N 1040 -170 1120 -170 {}
N 1120 -110 1120 -90 {}
N 1420 -180 1500 -180 {}
N 1500 -120 1500 -100 {}
N 1720 -230 1800 -230 {}
N 1800 -170 1800 -150 {}
