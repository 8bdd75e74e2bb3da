v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by design/draw/chop_cmp.py} 0 -120 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=swap}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=clk}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {INVx1_ASAP7_75t_R.sym} -200 -400 0 0 {name=x1}
C {lab_pin.sym} -200 -440 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -200 -300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -240 -400 0 0 {name=l3 lab=swap}
C {lab_pin.sym} -160 -400 0 0 {name=l4 lab=swapb}
T {kit INVx1 for the swap complement} -230 -290 0 0 0.2 0.2 {}
C {nfet.sym} 0 -400 0 0 {name=NN1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=gp}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=swapb}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
T {slvt, 2 fins: 2.7 kOhm at mid-rail (tt), 27 ps into the hold capacitor} 40 -420 0 0 0.2 0.2 {}
C {pfet.sym} 0 -250 0 0 {name=NP1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -280 0 0 {name=l9 lab=gp}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=swap}
C {lab_pin.sym} 20 -220 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 20 -250 0 0 {name=l12 lab=vdd}
C {nfet.sym} 300 -400 0 0 {name=NN2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 -430 0 0 {name=l13 lab=gn}
C {lab_pin.sym} 280 -400 0 0 {name=l14 lab=swapb}
C {lab_pin.sym} 320 -370 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 320 -400 0 0 {name=l16 lab=vss}
C {pfet.sym} 300 -250 0 0 {name=NP2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 -280 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 280 -250 0 0 {name=l18 lab=swap}
C {lab_pin.sym} 320 -220 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 320 -250 0 0 {name=l20 lab=vdd}
C {nfet.sym} 600 -400 0 0 {name=NN3 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 620 -430 0 0 {name=l21 lab=gp}
C {lab_pin.sym} 580 -400 0 0 {name=l22 lab=swap}
C {lab_pin.sym} 620 -370 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 620 -400 0 0 {name=l24 lab=vss}
C {pfet.sym} 600 -250 0 0 {name=NP3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 620 -280 0 0 {name=l25 lab=gp}
C {lab_pin.sym} 580 -250 0 0 {name=l26 lab=swapb}
C {lab_pin.sym} 620 -220 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 620 -250 0 0 {name=l28 lab=vdd}
C {nfet.sym} 900 -400 0 0 {name=NN4 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 -430 0 0 {name=l29 lab=gn}
C {lab_pin.sym} 880 -400 0 0 {name=l30 lab=swap}
C {lab_pin.sym} 920 -370 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 920 -400 0 0 {name=l32 lab=vss}
C {pfet.sym} 900 -250 0 0 {name=NP4 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 -280 0 0 {name=l33 lab=gn}
C {lab_pin.sym} 880 -250 0 0 {name=l34 lab=swapb}
C {lab_pin.sym} 920 -220 0 0 {name=l35 lab=inp}
C {lab_pin.sym} 920 -250 0 0 {name=l36 lab=vdd}
C {nfet.sym} 0 300 0 0 {name=NN5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 270 0 0 {name=l37 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 20 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l40 lab=vss}
T {4 fins: clk to out 60 ps tt, 80 ps ss_hot} 40 280 0 0 0.2 0.2 {}
C {nfet.sym} 0 150 0 0 {name=NN6 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 120 0 0 {name=l41 lab=da}
C {lab_pin.sym} -20 150 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 20 180 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 20 150 0 0 {name=l44 lab=vss}
T {slvt for the 0.35 V common mode, 4 fins: 0.5 mV resolved in 60 ps at tt (cmp bench)} 40 130 0 0 0.2 0.2 {}
C {nfet.sym} 300 150 0 0 {name=NN7 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 320 120 0 0 {name=l45 lab=db}
C {lab_pin.sym} 280 150 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 320 180 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 320 150 0 0 {name=l48 lab=vss}
C {nfet.sym} 0 0 0 0 {name=NN8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l49 lab=oa}
C {lab_pin.sym} -20 0 0 0 {name=l50 lab=ob}
C {lab_pin.sym} 20 30 0 0 {name=l51 lab=da}
C {lab_pin.sym} 20 0 0 0 {name=l52 lab=vss}
T {2 fins: regenerates 0.5 mV well inside the 1.6 ns high phase} 40 -20 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=NN9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l53 lab=ob}
C {lab_pin.sym} 280 0 0 0 {name=l54 lab=oa}
C {lab_pin.sym} 320 30 0 0 {name=l55 lab=db}
C {lab_pin.sym} 320 0 0 0 {name=l56 lab=vss}
C {pfet.sym} 0 -150 0 0 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -180 0 0 {name=l57 lab=oa}
C {lab_pin.sym} -20 -150 0 0 {name=l58 lab=ob}
C {lab_pin.sym} 20 -120 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l60 lab=vdd}
T {2 fins, matched to the NMOS latch} 40 -170 0 0 0.2 0.2 {}
C {pfet.sym} 300 -150 0 0 {name=NP6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -180 0 0 {name=l61 lab=ob}
C {lab_pin.sym} 280 -150 0 0 {name=l62 lab=oa}
C {lab_pin.sym} 320 -120 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 320 -150 0 0 {name=l64 lab=vdd}
C {pfet.sym} 600 -150 0 0 {name=NP7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -180 0 0 {name=l65 lab=oa}
C {lab_pin.sym} 580 -150 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 620 -120 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 -150 0 0 {name=l68 lab=vdd}
T {2 fins: outputs back at vdd early in the low phase} 640 -170 0 0 0.2 0.2 {}
C {pfet.sym} 900 -150 0 0 {name=NP8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -180 0 0 {name=l69 lab=ob}
C {lab_pin.sym} 880 -150 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 920 -120 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 920 -150 0 0 {name=l72 lab=vdd}
C {pfet.sym} 600 0 0 0 {name=NP9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l73 lab=da}
C {lab_pin.sym} 580 0 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 620 30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l76 lab=vdd}
T {1 fin: clears da and db, so no decision leaks into the next} 640 -20 0 0 0.2 0.2 {}
C {pfet.sym} 900 0 0 0 {name=NP10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 0 {name=l77 lab=db}
C {lab_pin.sym} 880 0 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 920 30 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l80 lab=vdd}
C {NAND2xp5_ASAP7_75t_R.sym} 1300 -150 0 0 {name=x2}
C {lab_pin.sym} 1300 -190 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1300 -50 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1260 -150 0 0 {name=l83 lab=oa}
C {lab_pin.sym} 1260 -130 0 0 {name=l84 lab=outb}
C {lab_pin.sym} 1340 -150 0 0 {name=l85 lab=out}
T {kit NAND2xp5 SR latch holds the decision through reset} 1270 -40 0 0 0.2 0.2 {}
C {NAND2xp5_ASAP7_75t_R.sym} 1300 100 0 0 {name=x3}
C {lab_pin.sym} 1300 60 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1300 200 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l88 lab=ob}
C {lab_pin.sym} 1260 120 0 0 {name=l89 lab=out}
C {lab_pin.sym} 1340 100 0 0 {name=l90 lab=outb}
C {cap.sym} 0 500 0 0 {name=C1 value=\{10f*cscale\}}
C {lab_pin.sym} 0 470 0 0 {name=l91 lab=gp}
C {lab_pin.sym} 0 530 0 0 {name=l92 lab=vss}
T {10 fF: kickback offset 0.15 mV with 30 kOhm against 100 Ohm sources, over 10 mV with none (20 kOhm against 5 kOhm)} 20 510 0 0 0.2 0.2 {}
C {cap.sym} 300 500 0 0 {name=C2 value=\{10f*cscale\}}
C {lab_pin.sym} 300 470 0 0 {name=l93 lab=gn}
C {lab_pin.sym} 300 530 0 0 {name=l94 lab=vss}
C {cap.sym} 1600 400 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 1600 370 0 0 {name=l95 lab=swapb}
C {lab_pin.sym} 1600 430 0 0 {name=l96 lab=vss}
C {cap.sym} 1700 400 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 1700 370 0 0 {name=l97 lab=gp}
C {lab_pin.sym} 1700 430 0 0 {name=l98 lab=vss}
C {cap.sym} 1800 400 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 1800 370 0 0 {name=l99 lab=gn}
C {lab_pin.sym} 1800 430 0 0 {name=l100 lab=vss}
C {cap.sym} 1900 400 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 1900 370 0 0 {name=l101 lab=tail}
C {lab_pin.sym} 1900 430 0 0 {name=l102 lab=vss}
C {cap.sym} 2000 400 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 2000 370 0 0 {name=l103 lab=da}
C {lab_pin.sym} 2000 430 0 0 {name=l104 lab=vss}
C {cap.sym} 2100 400 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 2100 370 0 0 {name=l105 lab=db}
C {lab_pin.sym} 2100 430 0 0 {name=l106 lab=vss}
C {cap.sym} 2200 400 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 2200 370 0 0 {name=l107 lab=oa}
C {lab_pin.sym} 2200 430 0 0 {name=l108 lab=vss}
C {cap.sym} 2300 400 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 2300 370 0 0 {name=l109 lab=ob}
C {lab_pin.sym} 2300 430 0 0 {name=l110 lab=vss}
C {cap.sym} 2400 400 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 2400 370 0 0 {name=l111 lab=outb}
C {lab_pin.sym} 2400 430 0 0 {name=l112 lab=vss}
