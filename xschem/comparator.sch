v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: continuous-time comparator with cross-coupled-load hysteresis, output stage, inverter} -200 -700 0 0 0.4 0.4 {}
T {dout = 1 while vin < vth. Bias: isnk_cmp sinks 1 uA through MB. Budget <= 6 uA, hysteresis 6 to 12 mV.} -200 -660 0 0 0.25 0.25 {}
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
T {bias diode: the bias block sinks 1 uA here; lvt keeps isnk_cmp high for its cascoded sink} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MT W=4 L=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l11 sel=true lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l12 sel=true lab=tail}
C {lab_pin.sym} -20 -150 0 0 {name=l13 sel=true lab=isnk_cmp}
C {lab_pin.sym} 20 -150 0 1 {name=l14 sel=true lab=vdd}
T {tail 2 uA (2x MB, same L); long L for output resistance; lvt for V_SD headroom at ss_cold (R6)} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=50 L=1.5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l15 sel=true lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l16 sel=true lab=da}
C {lab_pin.sym} -20 0 0 0 {name=l17 sel=true lab=vin}
C {lab_pin.sym} 20 0 0 1 {name=l18 sel=true lab=vdd}
T {input pair, WL 75 um^2 each: Vos sigma < 1 mV; weak inversion (1 uA in W/L 33) keeps Cin low;} 60 -20 0 0 0.2 0.2 {}
T {well on tail: no body effect, Cgb bootstrapped; separate instances for separate mismatch draws} 60 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=M2 W=50 L=1.5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l19 sel=true lab=tail}
C {lab_pin.sym} 20 150 0 1 {name=l20 sel=true lab=db}
C {lab_pin.sym} -20 120 0 0 {name=l21 sel=true lab=vth}
C {lab_pin.sym} 20 120 0 1 {name=l22 sel=true lab=vdd}
T {input pair, vth side (matched to M1)} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M3 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 sel=true lab=da}
C {lab_pin.sym} 20 330 0 1 {name=l24 sel=true lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l25 sel=true lab=da}
C {lab_pin.sym} 20 300 0 1 {name=l26 sel=true lab=vss}
T {diode load: long L, strong inversion, so its Vt mismatch refers to the input reduced ~3x} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 420 0 0 {name=M4 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l27 sel=true lab=db}
C {lab_pin.sym} 20 450 0 1 {name=l28 sel=true lab=vss}
C {lab_pin.sym} -20 420 0 0 {name=l29 sel=true lab=db}
C {lab_pin.sym} 20 420 0 1 {name=l30 sel=true lab=vss}
T {diode load (matched to M3)} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 540 0 0 {name=M5 W=1.15 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l31 sel=true lab=da}
C {lab_pin.sym} 20 570 0 1 {name=l32 sel=true lab=vss}
C {lab_pin.sym} -20 540 0 0 {name=l33 sel=true lab=db}
C {lab_pin.sym} 20 540 0 1 {name=l34 sel=true lab=vss}
T {cross-coupled load, alpha = W5/W3: trip at i1/i2 = alpha, hysteresis = 2 n Ut ln(alpha)} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=M6 W=1.15 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l35 sel=true lab=db}
C {lab_pin.sym} 20 690 0 1 {name=l36 sel=true lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l37 sel=true lab=da}
C {lab_pin.sym} 20 660 0 1 {name=l38 sel=true lab=vss}
T {cross-coupled load (matched to M5)} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=M7 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l39 sel=true lab=pm}
C {lab_pin.sym} 920 330 0 1 {name=l40 sel=true lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l41 sel=true lab=db}
C {lab_pin.sym} 920 300 0 1 {name=l42 sel=true lab=vss}
T {output stage: copies M4 (vth side) into the pMOS mirror} 960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 420 0 0 {name=M8 W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l43 sel=true lab=o1}
C {lab_pin.sym} 920 450 0 1 {name=l44 sel=true lab=vss}
C {lab_pin.sym} 880 420 0 0 {name=l45 sel=true lab=da}
C {lab_pin.sym} 920 420 0 1 {name=l46 sel=true lab=vss}
T {output stage: copies M3 (vin side), pulls o1 down} 960 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M9 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l47 sel=true lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l48 sel=true lab=pm}
C {lab_pin.sym} 880 0 0 0 {name=l49 sel=true lab=pm}
C {lab_pin.sym} 920 0 0 1 {name=l50 sel=true lab=vdd}
T {pMOS mirror diode} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=M10 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l51 sel=true lab=vdd}
C {lab_pin.sym} 920 150 0 1 {name=l52 sel=true lab=o1}
C {lab_pin.sym} 880 120 0 0 {name=l53 sel=true lab=pm}
C {lab_pin.sym} 920 120 0 1 {name=l54 sel=true lab=vdd}
T {pulls o1 up: o1 swings rail to rail, one side always off} 960 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l55 sel=true lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l56 sel=true lab=dout}
C {lab_pin.sym} 880 600 0 0 {name=l57 sel=true lab=o1}
C {lab_pin.sym} 920 600 0 1 {name=l58 sel=true lab=vdd}
T {inverter to CMOS levels; no static current, o1 sits at a rail} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l59 sel=true lab=dout}
C {lab_pin.sym} 920 750 0 1 {name=l60 sel=true lab=vss}
C {lab_pin.sym} 880 720 0 0 {name=l61 sel=true lab=o1}
C {lab_pin.sym} 920 720 0 1 {name=l62 sel=true lab=vss}
T {inverter nMOS} 960 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 900 0 0 {name=Cw_tail m=1 value=3f}
C {lab_pin.sym} 1600 870 0 1 {name=l63 sel=true lab=tail}
C {lab_pin.sym} 1600 930 0 1 {name=l64 sel=true lab=vss}
T {wire-load estimate} 1620 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1750 900 0 0 {name=Cw_da m=1 value=2f}
C {lab_pin.sym} 1750 870 0 1 {name=l65 sel=true lab=da}
C {lab_pin.sym} 1750 930 0 1 {name=l66 sel=true lab=vss}
T {wire-load estimate} 1770 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 900 0 0 {name=Cw_db m=1 value=2f}
C {lab_pin.sym} 1900 870 0 1 {name=l67 sel=true lab=db}
C {lab_pin.sym} 1900 930 0 1 {name=l68 sel=true lab=vss}
T {wire-load estimate} 1920 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 2050 900 0 0 {name=Cw_pm m=1 value=1f}
C {lab_pin.sym} 2050 870 0 1 {name=l69 sel=true lab=pm}
C {lab_pin.sym} 2050 930 0 1 {name=l70 sel=true lab=vss}
T {wire-load estimate} 2070 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 900 0 0 {name=Cw_o1 m=1 value=2f}
C {lab_pin.sym} 2200 870 0 1 {name=l71 sel=true lab=o1}
C {lab_pin.sym} 2200 930 0 1 {name=l72 sel=true lab=vss}
T {wire-load estimate} 2220 890 0 0 0.2 0.2 {}
