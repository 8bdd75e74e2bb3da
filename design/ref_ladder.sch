v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} 0 -220 0 0 0.5 0.5 {}
T {A resistor string makes 64 taps of vdd/360 centred on vdd/2; a tree of transmission gates, one level a code bit,
passes tap c5..c0 to vref. Every local net carries cwire to vss.} 0 -160 0 0 0.25 0.25 {}
T {Vectored instances: NN[64:1] draws the 64 n-switches NN[64] to NN[1] of level 1, and each takes the next bit of the net
on each of its pins: t[63:0] is t[63], t[62], ..; n1[31:0]*2 is n1[31], n1[31], n1[30], ..; 32*(c0,c0b) is c0, c0b, c0, ..
So in each pair the n-switch on ck and the p-switch on ckb pass the odd input, the other two the even one.} 0 -100 0 0 0.25 0.25 {}
C {ipin.sym} 0 420 0 0 {name=p1 lab=c0}
C {ipin.sym} 0 460 0 0 {name=p2 lab=c1}
C {ipin.sym} 0 500 0 0 {name=p3 lab=c2}
C {ipin.sym} 0 540 0 0 {name=p4 lab=c3}
C {ipin.sym} 0 580 0 0 {name=p5 lab=c4}
C {ipin.sym} 0 620 0 0 {name=p6 lab=c5}
C {opin.sym} 2480 240 0 0 {name=p7 lab=vref}
C {iopin.sym} 0 100 0 1 {name=p8 lab=vdd}
C {iopin.sym} 0 720 0 1 {name=p9 lab=vss}

N 0 100 300 100 {lab=vdd}
N 0 720 2360 720 {lab=vss}

T {string} 280 40 0 0 0.3 0.3 {}
C {res.sym} 300 160 0 0 {name=R66 value=\{8.88k*rscale\}}
N 300 100 300 130 {lab=vdd}
N 300 190 300 210 {lab=t[64]}
C {lab_pin.sym} 300 210 0 0 {name=l1 lab=t[64]}
N 300 210 380 210 {lab=t[64]}
C {cap.sym} 380 240 0 0 {name=Cw71 value=\{cwire\}}
C {lab_pin.sym} 380 270 2 0 {name=l2 lab=vss}
C {res.sym} 300 300 0 0 {name=R[65:2] value=\{60*rscale\}}
N 300 250 300 270 {lab=t[64:1]}
C {lab_pin.sym} 300 250 0 0 {name=l3 lab=t[64:1]}
T {60 Ohm unit: 23 uW at tt,
full-scale settling 2.0 ns
at ss_hot into the comparator
(100 Ohm: 2.6 ns)} 20 260 0 0 0.25 0.25 {}
N 300 330 300 360 {lab=t[63:0] bus=true}
N 300 360 640 360 {lab=t[63:0] bus=true}
C {lab_wire.sym} 420 360 0 0 {name=l4 sig_type=std_logic lab=t[63:0]}
C {res.sym} 300 620 0 0 {name=R1 value=\{8.88k*rscale\}}
N 300 570 300 590 {lab=t[0]}
C {lab_pin.sym} 300 570 0 0 {name=l5 lab=t[0]}
N 300 650 300 720 {lab=vss}
T {R66 and R1: 148 units at
each end, so tap k sits at
vdd*(1/2 + (k - 32)/360)} 20 150 0 0 0.25 0.25 {}
T {kit INVx1 per bit for
the select complements} 420 560 0 0 0.25 0.25 {}

T {c0, level 1: slvt, 2 fins;
64 pairs on the taps, kept
small for tap capacitance} 660 40 0 0 0.25 0.25 {}
C {nfet.sym} 700 300 0 0 {name=NN[64:1] model=nmos_slvt l=20n nfin=2}
C {pfet.sym} 880 300 0 1 {name=NP[64:1] model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 720 300 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 860 300 0 0 {name=l7 lab=vdd}
N 680 300 680 200 {lab=32*(c0,c0b)}
C {lab_pin.sym} 680 200 2 0 {name=l8 lab=32*(c0,c0b)}
N 900 300 900 400 {lab=32*(c0b,c0)}
C {lab_pin.sym} 900 400 0 0 {name=l9 lab=32*(c0b,c0)}
N 720 270 720 240 {lab=n1[31:0]*2 bus=true}
N 720 240 860 240 {lab=n1[31:0]*2 bus=true}
N 860 240 860 270 {lab=n1[31:0]*2 bus=true}
N 860 240 940 240 {lab=n1[31:0]*2 bus=true}
N 940 240 940 160 {lab=n1[31:0]*2 bus=true}
C {lab_pin.sym} 940 160 2 0 {name=l10 lab=n1[31:0]*2}
N 720 330 720 360 {lab=t[63:0] bus=true}
N 720 360 860 360 {lab=t[63:0] bus=true}
N 860 360 860 330 {lab=t[63:0] bus=true}
N 640 360 720 360 {lab=t[63:0] bus=true}
N 640 360 640 470 {lab=t[63:0] bus=true}
C {cap.sym} 640 500 0 0 {name=Cw[70:7] value=\{cwire\}}
N 640 530 640 720 {lab=vss}
C {INVx1_ASAP7_75t_R.sym} 760 600 0 0 {name=x1}
C {lab_pin.sym} 760 560 0 0 {name=l11 lab=vdd}
N 760 700 760 720 {lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l12 lab=c0}
N 800 600 860 600 {lab=c0b}
C {lab_wire.sym} 852 600 0 0 {name=l13 sig_type=std_logic lab=c0b}
C {cap.sym} 860 630 0 0 {name=Cw1 value=\{cwire\}}
N 860 660 860 720 {lab=vss}

T {c1, level 2: slvt,
2 fins, 32 pairs} 960 40 0 0 0.25 0.25 {}
C {nfet.sym} 1000 300 0 0 {name=NN[96:65] model=nmos_slvt l=20n nfin=2}
C {pfet.sym} 1180 300 0 1 {name=NP[96:65] model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1020 300 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 1160 300 0 0 {name=l15 lab=vdd}
N 980 300 980 200 {lab=16*(c1,c1b)}
C {lab_pin.sym} 980 200 2 0 {name=l16 lab=16*(c1,c1b)}
N 1200 300 1200 400 {lab=16*(c1b,c1)}
C {lab_pin.sym} 1200 400 0 0 {name=l17 lab=16*(c1b,c1)}
N 1020 270 1020 240 {lab=n2[15:0]*2 bus=true}
N 1020 240 1160 240 {lab=n2[15:0]*2 bus=true}
N 1160 240 1160 270 {lab=n2[15:0]*2 bus=true}
N 1160 240 1240 240 {lab=n2[15:0]*2 bus=true}
N 1240 240 1240 160 {lab=n2[15:0]*2 bus=true}
C {lab_pin.sym} 1240 160 2 0 {name=l18 lab=n2[15:0]*2}
N 1020 330 1020 360 {lab=n1[31:0] bus=true}
N 1020 360 1160 360 {lab=n1[31:0] bus=true}
N 1160 360 1160 330 {lab=n1[31:0] bus=true}
N 940 360 1020 360 {lab=n1[31:0] bus=true}
N 940 360 940 440 {lab=n1[31:0] bus=true}
N 940 440 940 470 {lab=n1[31:0] bus=true}
C {lab_pin.sym} 940 440 0 0 {name=l19 lab=n1[31:0]}
C {cap.sym} 940 500 0 0 {name=Cw[103:72] value=\{cwire\}}
N 940 530 940 720 {lab=vss}
C {INVx1_ASAP7_75t_R.sym} 1060 600 0 0 {name=x2}
C {lab_pin.sym} 1060 560 0 0 {name=l20 lab=vdd}
N 1060 700 1060 720 {lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l21 lab=c1}
N 1100 600 1160 600 {lab=c1b}
C {lab_wire.sym} 1152 600 0 0 {name=l22 sig_type=std_logic lab=c1b}
C {cap.sym} 1160 630 0 0 {name=Cw2 value=\{cwire\}}
N 1160 660 1160 720 {lab=vss}

T {c2, level 3: slvt, 4 fins:
fewer pairs from here,
widened for path resistance} 1260 40 0 0 0.25 0.25 {}
C {nfet.sym} 1300 300 0 0 {name=NN[112:97] model=nmos_slvt l=20n nfin=4}
C {pfet.sym} 1480 300 0 1 {name=NP[112:97] model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1320 300 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 1460 300 0 0 {name=l24 lab=vdd}
N 1280 300 1280 200 {lab=8*(c2,c2b)}
C {lab_pin.sym} 1280 200 2 0 {name=l25 lab=8*(c2,c2b)}
N 1500 300 1500 400 {lab=8*(c2b,c2)}
C {lab_pin.sym} 1500 400 0 0 {name=l26 lab=8*(c2b,c2)}
N 1320 270 1320 240 {lab=n3[7:0]*2 bus=true}
N 1320 240 1460 240 {lab=n3[7:0]*2 bus=true}
N 1460 240 1460 270 {lab=n3[7:0]*2 bus=true}
N 1460 240 1540 240 {lab=n3[7:0]*2 bus=true}
N 1540 240 1540 160 {lab=n3[7:0]*2 bus=true}
C {lab_pin.sym} 1540 160 2 0 {name=l27 lab=n3[7:0]*2}
N 1320 330 1320 360 {lab=n2[15:0] bus=true}
N 1320 360 1460 360 {lab=n2[15:0] bus=true}
N 1460 360 1460 330 {lab=n2[15:0] bus=true}
N 1240 360 1320 360 {lab=n2[15:0] bus=true}
N 1240 360 1240 440 {lab=n2[15:0] bus=true}
N 1240 440 1240 470 {lab=n2[15:0] bus=true}
C {lab_pin.sym} 1240 440 0 0 {name=l28 lab=n2[15:0]}
C {cap.sym} 1240 500 0 0 {name=Cw[119:104] value=\{cwire\}}
N 1240 530 1240 720 {lab=vss}
C {INVx1_ASAP7_75t_R.sym} 1360 600 0 0 {name=x3}
C {lab_pin.sym} 1360 560 0 0 {name=l29 lab=vdd}
N 1360 700 1360 720 {lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l30 lab=c2}
N 1400 600 1460 600 {lab=c2b}
C {lab_wire.sym} 1452 600 0 0 {name=l31 sig_type=std_logic lab=c2b}
C {cap.sym} 1460 630 0 0 {name=Cw3 value=\{cwire\}}
N 1460 660 1460 720 {lab=vss}

T {c3, level 4: slvt,
4 fins, 8 pairs} 1560 40 0 0 0.25 0.25 {}
C {nfet.sym} 1600 300 0 0 {name=NN[120:113] model=nmos_slvt l=20n nfin=4}
C {pfet.sym} 1780 300 0 1 {name=NP[120:113] model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1620 300 2 0 {name=l32 lab=vss}
C {lab_pin.sym} 1760 300 0 0 {name=l33 lab=vdd}
N 1580 300 1580 200 {lab=4*(c3,c3b)}
C {lab_pin.sym} 1580 200 2 0 {name=l34 lab=4*(c3,c3b)}
N 1800 300 1800 400 {lab=4*(c3b,c3)}
C {lab_pin.sym} 1800 400 0 0 {name=l35 lab=4*(c3b,c3)}
N 1620 270 1620 240 {lab=n4[3:0]*2 bus=true}
N 1620 240 1760 240 {lab=n4[3:0]*2 bus=true}
N 1760 240 1760 270 {lab=n4[3:0]*2 bus=true}
N 1760 240 1840 240 {lab=n4[3:0]*2 bus=true}
N 1840 240 1840 160 {lab=n4[3:0]*2 bus=true}
C {lab_pin.sym} 1840 160 2 0 {name=l36 lab=n4[3:0]*2}
N 1620 330 1620 360 {lab=n3[7:0] bus=true}
N 1620 360 1760 360 {lab=n3[7:0] bus=true}
N 1760 360 1760 330 {lab=n3[7:0] bus=true}
N 1540 360 1620 360 {lab=n3[7:0] bus=true}
N 1540 360 1540 440 {lab=n3[7:0] bus=true}
N 1540 440 1540 470 {lab=n3[7:0] bus=true}
C {lab_pin.sym} 1540 440 0 0 {name=l37 lab=n3[7:0]}
C {cap.sym} 1540 500 0 0 {name=Cw[127:120] value=\{cwire\}}
N 1540 530 1540 720 {lab=vss}
C {INVx1_ASAP7_75t_R.sym} 1660 600 0 0 {name=x4}
C {lab_pin.sym} 1660 560 0 0 {name=l38 lab=vdd}
N 1660 700 1660 720 {lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l39 lab=c3}
N 1700 600 1760 600 {lab=c3b}
C {lab_wire.sym} 1752 600 0 0 {name=l40 sig_type=std_logic lab=c3b}
C {cap.sym} 1760 630 0 0 {name=Cw4 value=\{cwire\}}
N 1760 660 1760 720 {lab=vss}

T {c4, level 5: slvt, 8 fins:
settling 2.8 to 2.6 ns at ss_hot
against 2 fins throughout} 1860 40 0 0 0.25 0.25 {}
C {nfet.sym} 1900 300 0 0 {name=NN[124:121] model=nmos_slvt l=20n nfin=8}
C {pfet.sym} 2080 300 0 1 {name=NP[124:121] model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1920 300 2 0 {name=l41 lab=vss}
C {lab_pin.sym} 2060 300 0 0 {name=l42 lab=vdd}
N 1880 300 1880 200 {lab=2*(c4,c4b)}
C {lab_pin.sym} 1880 200 2 0 {name=l43 lab=2*(c4,c4b)}
N 2100 300 2100 400 {lab=2*(c4b,c4)}
C {lab_pin.sym} 2100 400 0 0 {name=l44 lab=2*(c4b,c4)}
N 1920 270 1920 240 {lab=n5[1:0]*2 bus=true}
N 1920 240 2060 240 {lab=n5[1:0]*2 bus=true}
N 2060 240 2060 270 {lab=n5[1:0]*2 bus=true}
N 2060 240 2140 240 {lab=n5[1:0]*2 bus=true}
N 2140 240 2140 160 {lab=n5[1:0]*2 bus=true}
C {lab_pin.sym} 2140 160 2 0 {name=l45 lab=n5[1:0]*2}
N 1920 330 1920 360 {lab=n4[3:0] bus=true}
N 1920 360 2060 360 {lab=n4[3:0] bus=true}
N 2060 360 2060 330 {lab=n4[3:0] bus=true}
N 1840 360 1920 360 {lab=n4[3:0] bus=true}
N 1840 360 1840 440 {lab=n4[3:0] bus=true}
N 1840 440 1840 470 {lab=n4[3:0] bus=true}
C {lab_pin.sym} 1840 440 0 0 {name=l46 lab=n4[3:0]}
C {cap.sym} 1840 500 0 0 {name=Cw[131:128] value=\{cwire\}}
N 1840 530 1840 720 {lab=vss}
C {INVx1_ASAP7_75t_R.sym} 1960 600 0 0 {name=x5}
C {lab_pin.sym} 1960 560 0 0 {name=l47 lab=vdd}
N 1960 700 1960 720 {lab=vss}
C {lab_pin.sym} 1920 600 0 0 {name=l48 lab=c4}
N 2000 600 2060 600 {lab=c4b}
C {lab_wire.sym} 2052 600 0 0 {name=l49 sig_type=std_logic lab=c4b}
C {cap.sym} 2060 630 0 0 {name=Cw5 value=\{cwire\}}
N 2060 660 2060 720 {lab=vss}

T {c5, level 6: slvt, 8 fins,
one pair onto vref} 2160 40 0 0 0.25 0.25 {}
C {nfet.sym} 2200 300 0 0 {name=NN[126:125] model=nmos_slvt l=20n nfin=8}
C {pfet.sym} 2380 300 0 1 {name=NP[126:125] model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2220 300 2 0 {name=l50 lab=vss}
C {lab_pin.sym} 2360 300 0 0 {name=l51 lab=vdd}
N 2180 300 2180 200 {lab=c5,c5b}
C {lab_pin.sym} 2180 200 2 0 {name=l52 lab=c5,c5b}
N 2400 300 2400 400 {lab=c5b,c5}
C {lab_pin.sym} 2400 400 0 0 {name=l53 lab=c5b,c5}
N 2220 270 2220 240 {lab=vref}
N 2220 240 2360 240 {lab=vref}
N 2360 240 2360 270 {lab=vref}
N 2360 240 2480 240 {lab=vref}
N 2220 330 2220 360 {lab=n5[1:0] bus=true}
N 2220 360 2360 360 {lab=n5[1:0] bus=true}
N 2360 360 2360 330 {lab=n5[1:0] bus=true}
N 2140 360 2220 360 {lab=n5[1:0] bus=true}
N 2140 360 2140 440 {lab=n5[1:0] bus=true}
N 2140 440 2140 470 {lab=n5[1:0] bus=true}
C {lab_pin.sym} 2140 440 0 0 {name=l54 lab=n5[1:0]}
C {cap.sym} 2140 500 0 0 {name=Cw[133:132] value=\{cwire\}}
N 2140 530 2140 720 {lab=vss}
C {INVx1_ASAP7_75t_R.sym} 2260 600 0 0 {name=x6}
C {lab_pin.sym} 2260 560 0 0 {name=l55 lab=vdd}
N 2260 700 2260 720 {lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l56 lab=c5}
N 2300 600 2360 600 {lab=c5b}
C {lab_wire.sym} 2352 600 0 0 {name=l57 sig_type=std_logic lab=c5b}
C {cap.sym} 2360 630 0 0 {name=Cw6 value=\{cwire\}}
N 2360 660 2360 720 {lab=vss}
