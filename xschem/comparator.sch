v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: continuous-time comparator with cross-coupled-load hysteresis, output stage, inverter} -200 -700 0 0 0.4 0.4 {}
T {dout = 1 while vin < vth (carrier on). isnk_cmp sinks 1 uA through MB. About 4 uA in all, hysteresis about 9 mV, delay about 1.2 us at 10 mV overdrive} -200 -660 0 0 0.25 0.25 {}
C {iopin.sym} -180 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -180 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -180 -500 0 0 {name=p3 lab=vin}
C {ipin.sym} -180 -460 0 0 {name=p4 lab=vth}
C {iopin.sym} -180 -420 0 0 {name=p5 lab=isnk_cmp}
C {opin.sym} -180 -380 0 0 {name=p6 lab=dout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MB W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l7 sel=true lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l8 sel=true lab=isnk_cmp}
C {lab_pin.sym} -20 -300 0 0 {name=l9 sel=true lab=isnk_cmp}
C {lab_pin.sym} 20 -300 0 1 {name=l10 sel=true lab=vdd}
T {bias diode: the bias block sinks 1 uA through it; lvt keeps isnk_cmp at 0.72 V or more (ss_cold) for that sink} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MT W=4 L=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l11 sel=true lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l12 sel=true lab=tail}
C {lab_pin.sym} -20 -150 0 0 {name=l13 sel=true lab=isnk_cmp}
C {lab_pin.sym} 20 -150 0 1 {name=l14 sel=true lab=vdd}
T {tail 2 uA: two fingers of MB, same L; long L for output resistance; V_SD 0.46 V at ss_cold (R6)} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=50 L=1.5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l15 sel=true lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l16 sel=true lab=da}
C {lab_pin.sym} -20 0 0 0 {name=l17 sel=true lab=vin}
C {lab_pin.sym} 20 0 0 1 {name=l18 sel=true lab=vdd}
T {input pair, lvt (R6), WL 75 um^2 each (R9): offset sigma about 1.3 mV; 1 uA in W/L 33 is weak inversion, so Cin is about 120 fF} 60 -20 0 0 0.2 0.2 {}
T {well on vdd: body effect lifts the tail, so the pair keeps V_SD >= 0.2 V at ff and 85 C (well on tail: 0.05 V, no latch)} 60 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=M2 W=50 L=1.5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l19 sel=true lab=tail}
C {lab_pin.sym} 20 150 0 1 {name=l20 sel=true lab=db}
C {lab_pin.sym} -20 120 0 0 {name=l21 sel=true lab=vth}
C {lab_pin.sym} 20 120 0 1 {name=l22 sel=true lab=vdd}
T {input pair, vth side: a separate instance, so its own mismatch draw} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M3 W=3 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 sel=true lab=da}
C {lab_pin.sym} 20 330 0 1 {name=l24 sel=true lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l25 sel=true lab=da}
C {lab_pin.sym} 20 300 0 1 {name=l26 sel=true lab=vss}
T {diode load: W/L 3/16, moderate inversion (low Vgs for the pair); 48 um^2 so that M5/M3 matches: hysteresis sigma about 0.9 mV} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 420 0 0 {name=M4 W=3 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l27 sel=true lab=db}
C {lab_pin.sym} 20 450 0 1 {name=l28 sel=true lab=vss}
C {lab_pin.sym} -20 420 0 0 {name=l29 sel=true lab=db}
C {lab_pin.sym} 20 420 0 1 {name=l30 sel=true lab=vss}
T {diode load, matched to M3} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 540 0 0 {name=M5 W=3.52 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l31 sel=true lab=da}
C {lab_pin.sym} 20 570 0 1 {name=l32 sel=true lab=vss}
C {lab_pin.sym} -20 540 0 0 {name=l33 sel=true lab=db}
C {lab_pin.sym} 20 540 0 1 {name=l34 sel=true lab=vss}
T {cross-coupled load, alpha = W5/W3 = 3.52/3 = 1.17: a side trips when the other side carries alpha times its current; hysteresis about 9 mV} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=M6 W=3.52 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l35 sel=true lab=db}
C {lab_pin.sym} 20 690 0 1 {name=l36 sel=true lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l37 sel=true lab=da}
C {lab_pin.sym} 20 660 0 1 {name=l38 sel=true lab=vss}
T {cross-coupled load, matched to M5} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 300 0 0 {name=M7 W=1 L=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l39 sel=true lab=pm}
C {lab_pin.sym} 1720 330 0 1 {name=l40 sel=true lab=vss}
C {lab_pin.sym} 1680 300 0 0 {name=l41 sel=true lab=db}
C {lab_pin.sym} 1720 300 0 1 {name=l42 sel=true lab=vss}
T {output stage: copies M4 (vth side) into M9; W/L 1/5 is M4's current density with a small gate on db} 1760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 420 0 0 {name=M8 W=1 L=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l43 sel=true lab=o1}
C {lab_pin.sym} 1720 450 0 1 {name=l44 sel=true lab=vss}
C {lab_pin.sym} 1680 420 0 0 {name=l45 sel=true lab=da}
C {lab_pin.sym} 1720 420 0 1 {name=l46 sel=true lab=vss}
T {output stage: copies M3 (vin side), pulls o1 down} 1760 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M9 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l47 sel=true lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l48 sel=true lab=pm}
C {lab_pin.sym} 1680 0 0 0 {name=l49 sel=true lab=pm}
C {lab_pin.sym} 1720 0 0 1 {name=l50 sel=true lab=vdd}
T {pMOS mirror diode for M7's current; 2/1, moderate L for a matched copy into M10 at about 1 uA} 1760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 120 0 0 {name=M10 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 90 0 1 {name=l51 sel=true lab=vdd}
C {lab_pin.sym} 1720 150 0 1 {name=l52 sel=true lab=o1}
C {lab_pin.sym} 1680 120 0 0 {name=l53 sel=true lab=pm}
C {lab_pin.sym} 1720 120 0 1 {name=l54 sel=true lab=vdd}
T {pulls o1 up; in either state one of M8, M10 is off, so o1 sits at a rail} 1760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l55 sel=true lab=vdd}
C {lab_pin.sym} 1720 630 0 1 {name=l56 sel=true lab=dout}
C {lab_pin.sym} 1680 600 0 0 {name=l57 sel=true lab=o1}
C {lab_pin.sym} 1720 600 0 1 {name=l58 sel=true lab=vdd}
T {inverter to CMOS levels, drives a CMOS input; no static current, o1 is at a rail} 1760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 720 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 690 0 1 {name=l59 sel=true lab=dout}
C {lab_pin.sym} 1720 750 0 1 {name=l60 sel=true lab=vss}
C {lab_pin.sym} 1680 720 0 0 {name=l61 sel=true lab=o1}
C {lab_pin.sym} 1720 720 0 1 {name=l62 sel=true lab=vss}
T {inverter nMOS, minimum 0.5/0.15; the pMOS is 2x wide for a symmetric edge} 1760 700 0 0 0.2 0.2 {}
T {Wire-load estimates (the block is not drawn): tail, da and db span the two 50 um pair devices and the loads} 2800 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 900 0 0 {name=Cw_tail m=1 value=5f}
C {lab_pin.sym} 2900 870 0 1 {name=l63 sel=true lab=tail}
C {lab_pin.sym} 2900 930 0 1 {name=l64 sel=true lab=vss}
T {wire-load estimate} 2920 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 3050 900 0 0 {name=Cw_da m=1 value=5f}
C {lab_pin.sym} 3050 870 0 1 {name=l65 sel=true lab=da}
C {lab_pin.sym} 3050 930 0 1 {name=l66 sel=true lab=vss}
T {wire-load estimate} 3070 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 900 0 0 {name=Cw_db m=1 value=5f}
C {lab_pin.sym} 3200 870 0 1 {name=l67 sel=true lab=db}
C {lab_pin.sym} 3200 930 0 1 {name=l68 sel=true lab=vss}
T {wire-load estimate} 3220 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 3350 900 0 0 {name=Cw_pm m=1 value=2f}
C {lab_pin.sym} 3350 870 0 1 {name=l69 sel=true lab=pm}
C {lab_pin.sym} 3350 930 0 1 {name=l70 sel=true lab=vss}
T {wire-load estimate} 3370 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 900 0 0 {name=Cw_o1 m=1 value=2f}
C {lab_pin.sym} 3500 870 0 1 {name=l71 sel=true lab=o1}
C {lab_pin.sym} 3500 930 0 1 {name=l72 sel=true lab=vss}
T {wire-load estimate} 3520 890 0 0 0.2 0.2 {}
