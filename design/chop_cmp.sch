v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chopped comparator} 0 -220 0 0 0.5 0.5 {}
T {Input swap through transmission gates (left), StrongARM with its reset devices (middle), NAND SR latch and output (right).
Every local net carries cwire to vss.} 0 -160 0 0 0.25 0.25 {}
C {ipin.sym} 0 380 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 420 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 600 0 0 {name=p3 lab=swap}
C {ipin.sym} 0 680 0 0 {name=p4 lab=clk}
C {opin.sym} 2120 100 0 0 {name=p5 lab=out}
C {iopin.sym} 0 0 0 1 {name=p6 lab=vdd}
C {iopin.sym} 0 740 0 1 {name=p7 lab=vss}

N 0 0 1920 0 {lab=vdd}
N 0 740 1980 740 {lab=vss}

T {input swap} 40 180 0 0 0.3 0.3 {}
T {NN1-NN4, NP1-NP4: slvt, 2 fins: 2.7 kOhm at mid-rail (tt),
27 ps into the hold capacitor. swap low: inp to gp, inn to gn;
swap high: inn to gp, inp to gn} 40 220 0 0 0.2 0.2 {}
C {nfet.sym} 160 350 0 0 {name=NN1 model=nmos_slvt l=20n nfin=2}
C {pfet.sym} 340 350 0 1 {name=NP1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 140 350 0 0 {name=l1 lab=swapb}
C {lab_pin.sym} 360 350 0 1 {name=l2 lab=swap}
C {lab_pin.sym} 180 350 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 350 0 0 {name=l4 lab=vdd}
C {nfet.sym} 520 350 0 0 {name=NN3 model=nmos_slvt l=20n nfin=2}
C {pfet.sym} 700 350 0 1 {name=NP3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 500 350 0 0 {name=l5 lab=swap}
C {lab_pin.sym} 720 350 0 1 {name=l6 lab=swapb}
C {lab_pin.sym} 540 350 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 350 0 0 {name=l8 lab=vdd}
C {nfet.sym} 160 470 2 1 {name=NN4 model=nmos_slvt l=20n nfin=2}
C {pfet.sym} 340 470 2 0 {name=NP4 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 140 470 0 0 {name=l9 lab=swap}
C {lab_pin.sym} 360 470 0 1 {name=l10 lab=swapb}
C {lab_pin.sym} 180 470 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 470 0 0 {name=l12 lab=vdd}
C {nfet.sym} 520 470 2 1 {name=NN2 model=nmos_slvt l=20n nfin=2}
C {pfet.sym} 700 470 2 0 {name=NP2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 500 470 0 0 {name=l13 lab=swapb}
C {lab_pin.sym} 720 470 0 1 {name=l14 lab=swap}
C {lab_pin.sym} 540 470 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 470 0 0 {name=l16 lab=vdd}
N 0 380 180 380 {lab=inp}
N 180 380 320 380 {lab=inp}
N 250 380 250 440 {lab=inp}
N 180 440 320 440 {lab=inp}
N 0 420 610 420 {lab=inn}
N 540 380 680 380 {lab=inn}
N 610 380 610 440 {lab=inn}
N 540 440 680 440 {lab=inn}
N 180 320 320 320 {lab=gp}
N 320 320 540 320 {lab=gp}
N 540 320 680 320 {lab=gp}
N 680 320 800 320 {lab=gp}
C {lab_wire.sym} 780 320 0 0 {name=l17 lab=gp}
N 800 320 800 400 {lab=gp}
N 800 400 1160 400 {lab=gp}
N 1160 400 1160 320 {lab=gp}
N 1160 320 1180 320 {lab=gp}
N 180 500 320 500 {lab=gn}
N 320 500 540 500 {lab=gn}
N 540 500 680 500 {lab=gn}
N 680 500 940 500 {lab=gn}
C {lab_pin.sym} 940 500 0 1 {name=l18 lab=gn}

T {C1, C2: 10 fF: kickback offset 0.15 mV with
30 kOhm against 100 Ohm sources, over 10 mV
with none (20 kOhm against 5 kOhm)} 420 520 0 0 0.2 0.2 {}
N 780 500 780 530 {lab=gn}
C {cap.sym} 780 560 0 0 {name=C2 value=\{10f*cscale\}}
N 780 590 780 740 {lab=vss}
N 880 500 880 530 {lab=gn}
C {cap.sym} 880 560 0 0 {name=Cw3 value=\{cwire\}}
N 880 590 880 740 {lab=vss}
N 1000 400 1000 440 {lab=gp}
C {cap.sym} 1000 470 0 0 {name=C1 value=\{10f*cscale\}}
N 1000 500 1000 740 {lab=vss}
N 1100 400 1100 440 {lab=gp}
C {cap.sym} 1100 470 0 0 {name=Cw2 value=\{cwire\}}
N 1100 500 1100 740 {lab=vss}

N 0 600 80 600 {lab=swap}
C {INVx1_ASAP7_75t_R.sym} 120 600 0 0 {name=x1}
N 120 560 120 535 {lab=vdd}
C {lab_pin.sym} 120 535 0 1 {name=l19 lab=vdd}
N 120 700 120 740 {lab=vss}
N 160 600 300 600 {lab=swapb}
C {lab_pin.sym} 300 600 0 1 {name=l20 lab=swapb}
N 240 600 240 640 {lab=swapb}
C {cap.sym} 240 670 0 0 {name=Cw1 value=\{cwire\}}
N 240 700 240 740 {lab=vss}
T {x1: kit INVx1 for the
swap complement} 420 630 0 0 0.2 0.2 {}

T {StrongARM} 1180 -60 0 0 0.3 0.3 {}
C {pfet.sym} 1040 80 2 1 {name=NP7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 80 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1060 80 0 1 {name=l22 lab=vdd}
N 1060 50 1060 0 {lab=vdd}
C {pfet.sym} 1240 80 2 0 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 80 0 0 {name=l23 lab=vdd}
N 1220 50 1220 0 {lab=vdd}
C {pfet.sym} 1360 80 2 1 {name=NP6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 80 0 1 {name=l24 lab=vdd}
N 1380 50 1380 0 {lab=vdd}
C {pfet.sym} 1560 80 2 0 {name=NP8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 80 0 1 {name=l25 lab=clk}
C {lab_pin.sym} 1540 80 0 0 {name=l26 lab=vdd}
N 1540 50 1540 0 {lab=vdd}
C {nfet.sym} 1240 200 0 1 {name=NN8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 200 0 0 {name=l27 lab=vss}
C {nfet.sym} 1360 200 0 0 {name=NN9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 200 0 1 {name=l28 lab=vss}
N 1260 80 1280 80 {lab=ob}
N 1280 80 1280 150 {lab=ob}
N 1280 150 1280 200 {lab=ob}
N 1280 200 1260 200 {lab=ob}
N 1340 80 1320 80 {lab=oa}
N 1320 80 1320 130 {lab=oa}
N 1320 130 1320 200 {lab=oa}
N 1320 200 1340 200 {lab=oa}
N 1220 110 1220 130 {lab=oa}
N 1220 130 1220 170 {lab=oa}
N 1060 110 1060 130 {lab=oa}
N 1060 130 1220 130 {lab=oa}
N 1220 130 1320 130 {lab=oa}
C {lab_wire.sym} 1170 130 0 0 {name=l29 lab=oa}
N 1380 110 1380 150 {lab=ob}
N 1380 150 1380 170 {lab=ob}
N 1540 110 1540 150 {lab=ob}
N 1540 150 1380 150 {lab=ob}
N 1380 150 1280 150 {lab=ob}
C {lab_wire.sym} 1480 150 0 0 {name=l30 lab=ob}
N 1090 130 1090 160 {lab=oa}
C {cap.sym} 1090 190 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 1090 220 0 0 {name=l31 lab=vss}
N 1510 150 1510 160 {lab=ob}
C {cap.sym} 1510 190 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 1510 220 0 1 {name=l32 lab=vss}

C {pfet.sym} 920 230 2 1 {name=NP9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 230 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 940 230 0 1 {name=l34 lab=vdd}
N 940 200 940 0 {lab=vdd}
N 940 260 1040 260 {lab=da}
N 1040 260 1220 260 {lab=da}
C {lab_wire.sym} 1010 260 0 0 {name=l35 lab=da}
N 1220 230 1220 260 {lab=da}
N 1220 260 1220 290 {lab=da}
C {cap.sym} 1040 290 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 1040 320 0 0 {name=l36 lab=vss}
C {pfet.sym} 1680 230 2 0 {name=NP10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 230 0 1 {name=l37 lab=clk}
C {lab_pin.sym} 1660 230 0 0 {name=l38 lab=vdd}
N 1660 200 1660 0 {lab=vdd}
N 1380 260 1560 260 {lab=db}
N 1560 260 1660 260 {lab=db}
C {lab_wire.sym} 1620 260 0 0 {name=l39 lab=db}
N 1380 230 1380 260 {lab=db}
N 1380 260 1380 290 {lab=db}
C {cap.sym} 1560 290 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 1560 320 0 1 {name=l40 lab=vss}

C {nfet.sym} 1200 320 0 0 {name=NN6 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 320 0 1 {name=l41 lab=vss}
C {nfet.sym} 1400 320 0 1 {name=NN7 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1380 320 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1420 320 0 1 {name=l43 lab=gn}
N 1220 350 1300 350 {lab=tail}
N 1300 350 1380 350 {lab=tail}
N 1300 350 1300 380 {lab=tail}
N 1300 380 1300 410 {lab=tail}
N 1300 380 1420 380 {lab=tail}
C {lab_wire.sym} 1390 380 0 0 {name=l44 lab=tail}
N 1420 380 1420 410 {lab=tail}
C {cap.sym} 1420 440 0 0 {name=Cw4 value=\{cwire\}}
N 1420 470 1420 740 {lab=vss}
C {nfet.sym} 1280 440 0 0 {name=NN5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1260 440 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 1300 440 0 1 {name=l46 lab=vss}
N 1300 470 1300 740 {lab=vss}

T {NP7, NP8: 2 fins: outputs back at vdd early in the low phase
NP5, NP6: 2 fins, matched to the NMOS latch
NN8, NN9: 2 fins: regenerate 0.5 mV well inside the 1.6 ns high phase
NN6, NN7: slvt for the 0.35 V common mode, 4 fins: 0.5 mV resolved
in 60 ps at tt (cmp bench)
NN5: 4 fins: clk to out 60 ps tt, 80 ps ss_hot
NP9, NP10: 1 fin: clear da and db, so no decision leaks into the next} 1440 500 0 0 0.2 0.2 {}

T {SR latch} 1840 -60 0 0 0.3 0.3 {}
C {NAND2xp5_ASAP7_75t_R.sym} 1920 100 0 0 {name=x2}
N 1920 60 1920 0 {lab=vdd}
N 1920 200 1920 215 {lab=vss}
C {lab_pin.sym} 1920 215 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1880 100 0 0 {name=l48 lab=oa}
C {NAND2xp5_ASAP7_75t_R.sym} 1920 340 0 0 {name=x3}
N 1920 300 1920 280 {lab=vdd}
C {lab_pin.sym} 1920 280 0 1 {name=l49 lab=vdd}
N 1920 440 1920 740 {lab=vss}
C {lab_pin.sym} 1880 340 0 0 {name=l50 lab=ob}
N 1960 100 2040 100 {lab=out}
N 2040 100 2120 100 {lab=out}
N 2040 100 2040 255 {lab=out}
N 2040 255 1830 255 {lab=out}
N 1830 255 1830 360 {lab=out}
N 1830 360 1880 360 {lab=out}
N 1960 340 1980 340 {lab=outb}
N 1980 340 1980 235 {lab=outb}
N 1980 235 1800 235 {lab=outb}
C {lab_wire.sym} 1870 235 0 0 {name=l51 lab=outb}
N 1800 235 1800 120 {lab=outb}
N 1800 120 1880 120 {lab=outb}
N 1980 340 1980 380 {lab=outb}
C {cap.sym} 1980 410 0 0 {name=Cw9 value=\{cwire\}}
N 1980 440 1980 740 {lab=vss}
T {x2, x3: kit NAND2xp5
SR latch holds the
decision through reset} 2000 470 0 0 0.2 0.2 {}
