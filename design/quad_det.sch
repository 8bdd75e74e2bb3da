v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature detector} 0 -360 0 0 0.5 0.5 {}
T {XOR of input a with input b (XNOR with pol = 1), each picked from i, q, ib, qb by sel, averaged by a two-pole RC of about
1 ns each into vdet, so that a reading settles within 4 reference cycles. sel2 = 1 holds input b low: vdet then reads the duty
of input a. Every local net carries cwire to vss.} 0 -300 0 0 0.25 0.25 {}
T {Vectored instances: NNa[3:0] draws the four legs NNa[3] .. NNa[0] of a mux, and each pin takes its list in that order:
NNa[3] passes qb, NNa[0] passes i. A ripper (bus_connect) names one net of a bus.} 0 -200 0 0 0.25 0.25 {}

C {ipin.sym} 0 40 0 0 {name=p1 lab=i}
C {ipin.sym} 0 80 0 0 {name=p2 lab=q}
C {ipin.sym} 0 120 0 0 {name=p3 lab=ib}
C {ipin.sym} 0 160 0 0 {name=p4 lab=qb}
C {ipin.sym} 0 780 0 0 {name=p5 lab=sel0}
C {ipin.sym} 0 700 0 0 {name=p6 lab=sel1}
C {ipin.sym} 0 660 0 0 {name=p7 lab=sel2}
C {ipin.sym} 0 620 0 0 {name=p8 lab=pol}
C {opin.sym} 3860 200 0 0 {name=p9 lab=vdet}
C {iopin.sym} 0 0 0 1 {name=p10 lab=vdd}
C {iopin.sym} 0 1040 0 1 {name=p11 lab=vss}

N 0 0 1660 0 {lab=vdd}
N 1660 0 1780 0 {lab=vdd}
N 1780 0 2620 0 {lab=vdd}
N 2620 0 2780 0 {lab=vdd}
N 2780 0 2940 0 {lab=vdd}
N 2940 0 3100 0 {lab=vdd}
N 3100 0 3320 0 {lab=vdd}
N 0 1040 780 1040 {lab=vss}
N 780 1040 850 1040 {lab=vss}
N 850 1040 1020 1040 {lab=vss}
N 1020 1040 1200 1040 {lab=vss}
N 1200 1040 2700 1040 {lab=vss}
N 2700 1040 3020 1040 {lab=vss}
N 3020 1040 3320 1040 {lab=vss}
N 3320 1040 3530 1040 {lab=vss}
N 3530 1040 3770 1040 {lab=vss}

T {inputs: each phase joins the source
bus of both muxes by name} 200 40 0 0 0.2 0.2 {}
N 0 40 170 40 {lab=i}
N 0 80 170 80 {lab=q}
N 0 120 170 120 {lab=ib}
N 0 160 170 160 {lab=qb}
N 140 50 140 540 {lab=ib,qb,i,q bus=true}
N 140 540 1040 540 {lab=ib,qb,i,q bus=true}
N 1040 540 1040 570 {lab=ib,qb,i,q bus=true}
C {bus_connect.sym} 140 50 0 1 {name=l1 lab=i}
C {bus_connect.sym} 140 90 0 1 {name=l2 lab=q}
C {bus_connect.sym} 140 130 0 1 {name=l3 lab=ib}
C {bus_connect.sym} 140 170 0 1 {name=l4 lab=qb}
C {lab_wire.sym} 520 540 0 0 {name=l5 lab=ib,qb,i,q}
N 180 50 180 200 {lab=qb,ib,q,i bus=true}
N 180 200 1040 200 {lab=qb,ib,q,i bus=true}
N 1040 200 1040 230 {lab=qb,ib,q,i bus=true}
C {bus_connect.sym} 180 50 0 1 {name=l6 lab=i}
C {bus_connect.sym} 180 90 0 1 {name=l7 lab=q}
C {bus_connect.sym} 180 130 0 1 {name=l8 lab=ib}
C {bus_connect.sym} 180 170 0 1 {name=l9 lab=qb}
C {lab_wire.sym} 520 200 0 0 {name=l10 lab=qb,ib,q,i}

T {static select bits: kit inverters} 160 580 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_R.sym} 700 620 0 0 {name=x4}
C {lab_pin.sym} 700 580 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 700 720 0 1 {name=l12 lab=vss}
N 0 620 660 620 {lab=pol}
N 740 620 770 620 {lab=polb}
N 770 620 820 620 {lab=polb}
C {lab_wire.sym} 815 620 0 0 {name=l13 lab=polb}
C {cap.sym} 770 650 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 770 680 0 0 {name=l14 lab=vss}

C {INVx1_ASAP7_75t_R.sym} 700 800 0 0 {name=x3}
C {lab_pin.sym} 700 760 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 700 900 0 1 {name=l16 lab=vss}
N 0 660 640 660 {lab=sel2}
N 640 660 640 800 {lab=sel2}
N 640 800 660 800 {lab=sel2}
N 740 800 770 800 {lab=sel2b}
N 770 800 830 800 {lab=sel2b}
C {lab_wire.sym} 825 800 0 0 {name=l17 lab=sel2b}
C {cap.sym} 770 830 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 770 860 0 0 {name=l18 lab=vss}

C {INVx1_ASAP7_75t_R.sym} 100 780 0 0 {name=x1}
C {lab_pin.sym} 100 740 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 100 880 0 1 {name=l20 lab=vss}
N 0 780 30 780 {lab=sel0}
N 30 780 60 780 {lab=sel0}
N 30 780 30 900 {lab=sel0}
N 30 900 230 900 {lab=sel0}
C {bus_connect.sym} 240 910 0 1 {name=l21 lab=sel0}
N 140 780 170 780 {lab=sel0b}
N 170 780 230 780 {lab=sel0b}
C {bus_connect.sym} 240 790 0 1 {name=l22 lab=sel0b}
C {cap.sym} 170 810 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 170 840 0 0 {name=l23 lab=vss}
N 240 790 240 960 {lab=sel0b,sel0,sel0b,sel0 bus=true}
N 240 960 740 960 {lab=sel0b,sel0,sel0b,sel0 bus=true}
C {lab_wire.sym} 500 960 0 0 {name=l24 lab=sel0b,sel0,sel0b,sel0}

C {INVx1_ASAP7_75t_R.sym} 380 780 0 0 {name=x2}
C {lab_pin.sym} 380 740 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 880 0 1 {name=l26 lab=vss}
N 0 700 320 700 {lab=sel1}
N 320 700 320 780 {lab=sel1}
N 320 780 340 780 {lab=sel1}
N 320 700 510 700 {lab=sel1}
C {bus_connect.sym} 520 710 0 1 {name=l27 lab=sel1}
N 420 780 450 780 {lab=sel1b}
N 450 780 510 780 {lab=sel1b}
C {bus_connect.sym} 520 790 0 1 {name=l28 lab=sel1b}
C {cap.sym} 450 810 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 450 840 0 0 {name=l29 lab=vss}
N 520 710 520 940 {lab=sel1b,sel1b,sel1,sel1 bus=true}
N 520 940 740 940 {lab=sel1b,sel1b,sel1,sel1 bus=true}
C {lab_wire.sym} 730 940 0 0 {name=l30 lab=sel1b,sel1b,sel1,sel1}

T {decoder, kit NOR2 and INV, one a leg:
leg k of both muxes is on for sel1 sel0 = k} 260 990 0 0 0.2 0.2 {}
C {NOR2xp33_ASAP7_75t_R.sym} 780 940 0 0 {name=x[11:5:2]}
C {lab_pin.sym} 780 900 0 0 {name=l31 lab=vdd}
N 820 940 850 940 {lab=leg3,leg2,leg1,leg0 bus=true}
N 850 940 920 940 {lab=leg3,leg2,leg1,leg0 bus=true}
N 920 940 980 940 {lab=leg3,leg2,leg1,leg0 bus=true}
C {cap.sym} 850 970 0 0 {name=Cw[11:5:2] value=\{cwire\}}
N 850 1000 850 1040 {lab=vss}
C {INVx1_ASAP7_75t_R.sym} 1020 940 0 0 {name=x[12:6:2]}
C {lab_pin.sym} 1020 900 0 0 {name=l32 lab=vdd}
N 1060 940 1160 940 {lab=leg3b,leg2b,leg1b,leg0b bus=true}
N 1160 940 1200 940 {lab=leg3b,leg2b,leg1b,leg0b bus=true}
C {cap.sym} 1200 970 0 0 {name=Cw[12:6:2] value=\{cwire\}}
N 1200 1000 1200 1040 {lab=vss}
N 920 260 920 600 {lab=leg3,leg2,leg1,leg0 bus=true}
N 920 600 920 940 {lab=leg3,leg2,leg1,leg0 bus=true}
C {lab_wire.sym} 920 400 0 0 {name=l33 lab=leg3,leg2,leg1,leg0}
N 1160 260 1160 600 {lab=leg3b,leg2b,leg1b,leg0b bus=true}
N 1160 600 1160 940 {lab=leg3b,leg2b,leg1b,leg0b bus=true}
C {lab_wire.sym} 1160 400 0 0 {name=l34 lab=leg3b,leg2b,leg1b,leg0b}

T {input a} 960 14 0 0 0.3 0.3 {}
T {NNa[3:0], NPa[3:0] 2 fins each side:
the phase buffer sees one leg of each mux} 960 60 0 0 0.2 0.2 {}
C {nfet.sym} 960 260 2 1 {name=NNa[3:0] model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1120 260 2 0 {name=NPa[3:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 260 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1100 260 0 0 {name=l36 lab=vdd}
N 920 260 940 260 {lab=leg3,leg2,leg1,leg0 bus=true}
N 1140 260 1160 260 {lab=leg3b,leg2b,leg1b,leg0b bus=true}
N 980 230 1040 230 {lab=qb,ib,q,i bus=true}
N 1040 230 1100 230 {lab=qb,ib,q,i bus=true}
N 980 290 1100 290 {lab=ma}
N 1100 290 1210 290 {lab=ma}
N 1210 290 1300 290 {lab=ma}
C {lab_wire.sym} 1250 290 0 0 {name=l37 lab=ma}
C {cap.sym} 1210 320 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 1210 350 0 0 {name=l38 lab=vss}

T {NNaen, NPaen 2 fins: always on,
matches the enable switch of input b.
NNapd 1 fin: off, load twin of
the input b pull-down} 1260 60 0 0 0.2 0.2 {}
C {nfet.sym} 1280 260 0 0 {name=NNaen model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1440 260 0 1 {name=NPaen model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 260 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 260 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1260 260 0 0 {name=l41 lab=vdd}
N 1300 290 1420 290 {lab=ma}
N 1300 230 1420 230 {lab=na}
N 1460 260 1520 260 {lab=vss}
C {lab_wire.sym} 1510 260 0 0 {name=l42 lab=vss}
C {nfet.sym} 1540 260 0 0 {name=NNapd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 260 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1560 290 0 1 {name=l44 lab=vss}
N 1420 230 1560 230 {lab=na}
N 1560 230 1590 230 {lab=na}
N 1590 230 1620 230 {lab=na}
C {lab_wire.sym} 1540 230 0 0 {name=l45 lab=na}
C {cap.sym} 1590 200 2 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 1590 170 0 0 {name=l46 lab=vss}

T {NNai1, NPai1 3 fins: restore the switch node edges.
NNai2, NPai2 3 fins, the same, so that both polarities
leave with matched edges} 1800 30 0 0 0.2 0.2 {}
C {pfet.sym} 1640 220 2 1 {name=NPai1 model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1640 300 0 0 {name=NNai1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1660 220 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1660 300 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1660 330 0 1 {name=l49 lab=vss}
N 1660 0 1660 190 {lab=vdd}
N 1620 220 1620 230 {lab=na}
N 1620 230 1620 300 {lab=na}
N 1660 250 1660 260 {lab=a1}
N 1660 260 1660 270 {lab=a1}
N 1660 260 1710 260 {lab=a1}
N 1710 260 1740 260 {lab=a1}
N 1710 260 1710 360 {lab=a1}
N 1710 360 1880 360 {lab=a1}
N 1880 360 1990 360 {lab=a1}
N 1990 360 2270 360 {lab=a1}
C {lab_wire.sym} 1790 360 0 0 {name=l50 lab=a1}
C {cap.sym} 1880 390 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 1880 420 0 0 {name=l51 lab=vss}
C {pfet.sym} 1760 220 2 1 {name=NPai2 model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1760 300 0 0 {name=NNai2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1780 220 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1780 300 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1780 330 0 1 {name=l54 lab=vss}
N 1780 0 1780 190 {lab=vdd}
N 1740 220 1740 260 {lab=a1}
N 1740 260 1740 300 {lab=a1}
N 1780 250 1780 260 {lab=a2}
N 1780 260 1780 270 {lab=a2}
N 1780 260 1830 260 {lab=a2}
N 1830 260 1830 320 {lab=a2}
N 1830 320 1990 320 {lab=a2}
N 1990 320 2270 320 {lab=a2}
N 2270 320 2400 320 {lab=a2}
C {lab_wire.sym} 1930 320 0 0 {name=l55 lab=a2}
C {cap.sym} 2400 350 0 0 {name=Cw16 value=\{cwire\}}
C {lab_pin.sym} 2400 380 0 1 {name=l56 lab=vss}

T {NNas[3:0], NPas[3:0] 3 fins: pol swaps true and complement,
the inversion point sits ahead of the XOR} 2100 100 0 0 0.2 0.2 {}
C {nfet.sym} 1920 260 0 0 {name=NNas[1:0] model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 2080 260 0 1 {name=NPas[1:0] model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1940 260 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2060 260 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1900 260 0 0 {name=l59 lab=pol,polb}
N 2100 260 2180 260 {lab=polb,pol bus=true}
C {lab_wire.sym} 2170 260 0 0 {name=l60 lab=polb,pol}
N 1940 230 2000 230 {lab=at}
N 2000 230 2060 230 {lab=at}
N 2000 190 2000 230 {lab=at}
N 2000 190 2440 190 {lab=at}
N 2440 190 2540 190 {lab=at}
C {lab_pin.sym} 2540 190 0 1 {name=l61 lab=at}
C {cap.sym} 2440 160 2 0 {name=Cw17 value=\{cwire\}}
C {lab_pin.sym} 2440 130 0 0 {name=l62 lab=vss}
N 1940 290 2000 290 {lab=a1,a2 bus=true}
N 2000 290 2060 290 {lab=a1,a2 bus=true}
N 2000 290 2000 380 {lab=a1,a2 bus=true}
C {lab_pin.sym} 2000 380 0 1 {name=l63 lab=a1,a2}
C {bus_connect.sym} 2000 330 0 1 {name=l64 lab=a2}
C {bus_connect.sym} 2000 370 0 1 {name=l65 lab=a1}
C {pfet.sym} 2200 260 0 0 {name=NPas[3:2] model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 2360 260 0 1 {name=NNas[3:2] model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2220 260 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2340 260 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2380 260 0 1 {name=l68 lab=pol,polb}
N 2220 230 2340 230 {lab=ac}
N 2340 230 2500 230 {lab=ac}
N 2500 230 2540 230 {lab=ac}
C {lab_pin.sym} 2540 230 0 1 {name=l69 lab=ac}
C {cap.sym} 2500 260 0 0 {name=Cw18 value=\{cwire\}}
C {lab_pin.sym} 2500 290 0 0 {name=l70 lab=vss}
N 2220 290 2280 290 {lab=a2,a1 bus=true}
N 2280 290 2340 290 {lab=a2,a1 bus=true}
N 2280 290 2280 380 {lab=a2,a1 bus=true}
C {lab_pin.sym} 2280 380 0 1 {name=l71 lab=a2,a1}
C {bus_connect.sym} 2280 330 0 1 {name=l72 lab=a2}
C {bus_connect.sym} 2280 370 0 1 {name=l73 lab=a1}

T {input b} 960 470 0 0 0.3 0.3 {}
C {nfet.sym} 960 600 2 1 {name=NNb[3:0] model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1120 600 2 0 {name=NPb[3:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 600 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1100 600 0 0 {name=l75 lab=vdd}
N 920 600 940 600 {lab=leg3,leg2,leg1,leg0 bus=true}
N 1140 600 1160 600 {lab=leg3b,leg2b,leg1b,leg0b bus=true}
N 980 570 1040 570 {lab=ib,qb,i,q bus=true}
N 1040 570 1100 570 {lab=ib,qb,i,q bus=true}
N 980 630 1100 630 {lab=mb}
N 1100 630 1210 630 {lab=mb}
N 1210 630 1300 630 {lab=mb}
C {lab_wire.sym} 1250 630 0 0 {name=l76 lab=mb}
C {cap.sym} 1210 660 0 0 {name=Cw19 value=\{cwire\}}
C {lab_pin.sym} 1210 690 0 0 {name=l77 lab=vss}

C {nfet.sym} 1280 600 0 0 {name=NNben model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1440 600 0 1 {name=NPben model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 600 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1260 600 0 0 {name=l80 lab=sel2b}
N 1300 630 1420 630 {lab=mb}
N 1300 570 1420 570 {lab=nb}
N 1460 600 1520 600 {lab=sel2}
C {lab_wire.sym} 1510 600 0 0 {name=l81 lab=sel2}
C {nfet.sym} 1540 600 0 0 {name=NNbpd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 600 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1560 630 0 1 {name=l83 lab=vss}
N 1420 570 1560 570 {lab=nb}
N 1560 570 1590 570 {lab=nb}
N 1590 570 1620 570 {lab=nb}
C {lab_wire.sym} 1540 570 0 0 {name=l84 lab=nb}
C {cap.sym} 1590 540 2 0 {name=Cw20 value=\{cwire\}}
C {lab_pin.sym} 1590 510 0 0 {name=l85 lab=vss}

C {pfet.sym} 1640 560 2 1 {name=NPbi1 model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1640 640 0 0 {name=NNbi1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1660 560 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1660 640 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1660 530 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1660 670 0 1 {name=l89 lab=vss}
N 1620 560 1620 570 {lab=nb}
N 1620 570 1620 640 {lab=nb}
N 1660 590 1660 600 {lab=b1}
N 1660 600 1660 610 {lab=b1}
N 1660 600 1710 600 {lab=b1}
N 1710 600 1740 600 {lab=b1}
N 1710 600 1710 700 {lab=b1}
N 1710 700 1880 700 {lab=b1}
N 1880 700 1990 700 {lab=b1}
N 1990 700 2270 700 {lab=b1}
C {lab_wire.sym} 1790 700 0 0 {name=l90 lab=b1}
C {cap.sym} 1880 730 0 0 {name=Cw21 value=\{cwire\}}
C {lab_pin.sym} 1880 760 0 0 {name=l91 lab=vss}
C {pfet.sym} 1760 560 2 1 {name=NPbi2 model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1760 640 0 0 {name=NNbi2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1780 560 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1780 640 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1780 530 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1780 670 0 1 {name=l95 lab=vss}
N 1740 560 1740 600 {lab=b1}
N 1740 600 1740 640 {lab=b1}
N 1780 590 1780 600 {lab=b2}
N 1780 600 1780 610 {lab=b2}
N 1780 600 1830 600 {lab=b2}
N 1830 600 1830 660 {lab=b2}
N 1830 660 1990 660 {lab=b2}
N 1990 660 2270 660 {lab=b2}
N 2270 660 2400 660 {lab=b2}
C {lab_wire.sym} 1930 660 0 0 {name=l96 lab=b2}
C {cap.sym} 2400 690 0 0 {name=Cw22 value=\{cwire\}}
C {lab_pin.sym} 2400 720 0 1 {name=l97 lab=vss}

C {nfet.sym} 1920 600 0 0 {name=NNbs[1:0] model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 2080 600 0 1 {name=NPbs[1:0] model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1940 600 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2060 600 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1900 600 0 0 {name=l100 lab=vss,vdd}
N 2100 600 2180 600 {lab=vdd,vss bus=true}
C {lab_wire.sym} 2170 600 0 0 {name=l101 lab=vdd,vss}
N 1940 570 2000 570 {lab=bt}
N 2000 570 2060 570 {lab=bt}
N 2000 530 2000 570 {lab=bt}
N 2000 530 2440 530 {lab=bt}
N 2440 530 2540 530 {lab=bt}
C {lab_pin.sym} 2540 530 0 1 {name=l102 lab=bt}
C {cap.sym} 2440 500 2 0 {name=Cw23 value=\{cwire\}}
C {lab_pin.sym} 2440 470 0 0 {name=l103 lab=vss}
N 1940 630 2000 630 {lab=b1,b2 bus=true}
N 2000 630 2060 630 {lab=b1,b2 bus=true}
N 2000 630 2000 720 {lab=b1,b2 bus=true}
C {lab_pin.sym} 2000 720 0 1 {name=l104 lab=b1,b2}
C {bus_connect.sym} 2000 670 0 1 {name=l105 lab=b2}
C {bus_connect.sym} 2000 710 0 1 {name=l106 lab=b1}
C {pfet.sym} 2200 600 0 0 {name=NPbs[3:2] model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 2360 600 0 1 {name=NNbs[3:2] model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2220 600 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2340 600 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 2380 600 0 1 {name=l109 lab=vss,vdd}
N 2220 570 2340 570 {lab=bc}
N 2340 570 2500 570 {lab=bc}
N 2500 570 2540 570 {lab=bc}
C {lab_pin.sym} 2540 570 0 1 {name=l110 lab=bc}
C {cap.sym} 2500 600 0 0 {name=Cw24 value=\{cwire\}}
C {lab_pin.sym} 2500 630 0 0 {name=l111 lab=vss}
N 2220 630 2280 630 {lab=b2,b1 bus=true}
N 2280 630 2340 630 {lab=b2,b1 bus=true}
N 2280 630 2280 720 {lab=b2,b1 bus=true}
C {lab_pin.sym} 2280 720 0 1 {name=l112 lab=b2,b1}
C {bus_connect.sym} 2280 670 0 1 {name=l113 lab=b2}
C {bus_connect.sym} 2280 710 0 1 {name=l114 lab=b1}

T {NNb[3:0], NPb[3:0] 2 fins each side, as input a.
NNben, NPben 2 fins: open input b for the duty codes.
NNbpd 1 fin: holds input b low for the duty codes.
NNbi1 .. NPbi2 3 fins, as input a: both XOR inputs arrive
with one delay.
NNbs[3:0], NPbs[3:0] 3 fins, tied straight: load twin of
the pol swap.} 1260 810 0 0 0.2 0.2 {}

T {sel2 sel1 sel0, with pol = 0:
000: input a = i, input b = q, vdet / vdd = phase of q after i / 180 deg
001: input a = q, input b = i, the same phase with the inputs exchanged
010: input a = ib, input b = qb, vdet / vdd = phase of qb after ib / 180 deg
011: input a = qb, input b = ib, the same phase with the inputs exchanged
100, 101, 110, 111: input a = i, q, ib, qb, input b held low: vdet / vdd = its duty
pol = 1 inverts input a ahead of the XOR, so vdet / vdd reads one minus the value above.
Average the exchanged pair and both pol states: port delay and most rise-fall skew cancel;
a delay before the exchange (the phase buffers) is read as phase.} 1620 810 0 0 0.2 0.2 {}

T {XOR} 2580 -60 0 0 0.3 0.3 {}
C {pfet.sym} 2600 60 2 1 {name=NPx1 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 2600 140 2 1 {name=NPx2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 60 0 0 {name=l115 lab=at}
C {lab_pin.sym} 2580 140 0 0 {name=l116 lab=bt}
C {lab_pin.sym} 2620 60 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2620 140 0 1 {name=l118 lab=vdd}
N 2620 0 2620 30 {lab=vdd}
N 2620 90 2620 100 {lab=zc}
N 2620 100 2620 110 {lab=zc}
N 2620 100 2670 100 {lab=zc}
C {lab_wire.sym} 2660 100 0 0 {name=l119 lab=zc}
C {cap.sym} 2670 130 0 0 {name=Cw28 value=\{cwire\}}
C {lab_pin.sym} 2670 160 0 1 {name=l120 lab=vss}
N 2620 170 2620 200 {lab=z}

C {pfet.sym} 2760 60 2 1 {name=NPx3 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 2760 140 2 1 {name=NPx4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2740 60 0 0 {name=l121 lab=bt}
C {lab_pin.sym} 2740 140 0 0 {name=l122 lab=at}
C {lab_pin.sym} 2780 60 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2780 140 0 1 {name=l124 lab=vdd}
N 2780 0 2780 30 {lab=vdd}
N 2780 90 2780 100 {lab=zd}
N 2780 100 2780 110 {lab=zd}
N 2780 100 2830 100 {lab=zd}
C {lab_wire.sym} 2820 100 0 0 {name=l125 lab=zd}
C {cap.sym} 2830 130 0 0 {name=Cw29 value=\{cwire\}}
C {lab_pin.sym} 2830 160 0 1 {name=l126 lab=vss}
N 2780 170 2780 200 {lab=z}

C {pfet.sym} 2920 60 2 1 {name=NPx5 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 2920 140 2 1 {name=NPx6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2900 60 0 0 {name=l127 lab=ac}
C {lab_pin.sym} 2900 140 0 0 {name=l128 lab=bc}
C {lab_pin.sym} 2940 60 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2940 140 0 1 {name=l130 lab=vdd}
N 2940 0 2940 30 {lab=vdd}
N 2940 90 2940 100 {lab=ze}
N 2940 100 2940 110 {lab=ze}
N 2940 100 2990 100 {lab=ze}
C {lab_wire.sym} 2980 100 0 0 {name=l131 lab=ze}
C {cap.sym} 2990 130 0 0 {name=Cw30 value=\{cwire\}}
C {lab_pin.sym} 2990 160 0 1 {name=l132 lab=vss}
N 2940 170 2940 200 {lab=z}

C {pfet.sym} 3080 60 2 1 {name=NPx7 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 3080 140 2 1 {name=NPx8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3060 60 0 0 {name=l133 lab=bc}
C {lab_pin.sym} 3060 140 0 0 {name=l134 lab=ac}
C {lab_pin.sym} 3100 60 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 3100 140 0 1 {name=l136 lab=vdd}
N 3100 0 3100 30 {lab=vdd}
N 3100 90 3100 100 {lab=zf}
N 3100 100 3100 110 {lab=zf}
N 3100 100 3150 100 {lab=zf}
C {lab_wire.sym} 3140 100 0 0 {name=l137 lab=zf}
C {cap.sym} 3150 130 0 0 {name=Cw31 value=\{cwire\}}
C {lab_pin.sym} 3150 160 0 1 {name=l138 lab=vss}
N 3100 170 3100 200 {lab=z}

N 2620 200 2700 200 {lab=z}
N 2700 200 2780 200 {lab=z}
N 2780 200 2940 200 {lab=z}
N 2940 200 3020 200 {lab=z}
N 3020 200 3100 200 {lab=z}
N 3100 200 3200 200 {lab=z}
N 3200 200 3280 200 {lab=z}
C {lab_wire.sym} 3250 200 0 0 {name=l139 lab=z}
C {cap.sym} 3200 230 0 0 {name=Cw25 value=\{cwire\}}
C {lab_pin.sym} 3200 260 0 1 {name=l140 lab=vss}

C {nfet.sym} 2680 260 0 0 {name=NNx1 model=nmos_lvt l=20n nfin=4}
C {nfet.sym} 2680 340 0 0 {name=NNx2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2660 260 0 0 {name=l141 lab=at}
C {lab_pin.sym} 2660 340 0 0 {name=l142 lab=bc}
C {lab_pin.sym} 2700 260 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2700 340 0 1 {name=l144 lab=vss}
N 2700 200 2700 230 {lab=z}
N 2700 290 2700 300 {lab=za}
N 2700 300 2700 310 {lab=za}
N 2700 300 2750 300 {lab=za}
C {lab_wire.sym} 2740 300 0 0 {name=l145 lab=za}
C {cap.sym} 2750 330 0 0 {name=Cw26 value=\{cwire\}}
C {lab_pin.sym} 2750 360 0 1 {name=l146 lab=vss}
N 2700 370 2700 1040 {lab=vss}

C {nfet.sym} 3000 260 0 0 {name=NNx3 model=nmos_lvt l=20n nfin=4}
C {nfet.sym} 3000 340 0 0 {name=NNx4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2980 260 0 0 {name=l147 lab=bt}
C {lab_pin.sym} 2980 340 0 0 {name=l148 lab=ac}
C {lab_pin.sym} 3020 260 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 3020 340 0 1 {name=l150 lab=vss}
N 3020 200 3020 230 {lab=z}
N 3020 290 3020 300 {lab=zb}
N 3020 300 3020 310 {lab=zb}
N 3020 300 3070 300 {lab=zb}
C {lab_wire.sym} 3060 300 0 0 {name=l151 lab=zb}
C {cap.sym} 3070 330 0 0 {name=Cw27 value=\{cwire\}}
C {lab_pin.sym} 3070 360 0 1 {name=l152 lab=vss}
N 3020 370 3020 1040 {lab=vss}

T {NNx1 .. NNx4 4 fins: the true input
on top in both stacks, symmetric
under the a-b exchange.
NPx1 .. NPx8 2 fins: each p stack
drawn as two fingers with the gates
in both orders, so that a and b see
one mix of positions.} 2740 440 0 0 0.2 0.2 {}

T {output and filter} 3300 -60 0 0 0.3 0.3 {}
T {NPo 9, NNo 6 fins: balance the pull-up and the pull-down into R1.
R1 3.5k with C1 200f: the first pole, near 1 ns with the driver
resistance. R2 40k, over 10 times R1, keeps the poles apart;
with C2 27.5f the second pole is 1.1 ns. The comparator input
switches load vdet too.} 3340 20 0 0 0.2 0.2 {}
C {pfet.sym} 3300 160 2 1 {name=NPo model=pmos_lvt l=20n nfin=9}
C {nfet.sym} 3300 240 0 0 {name=NNo model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 3320 160 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 3320 240 0 1 {name=l154 lab=vss}
N 3320 0 3320 130 {lab=vdd}
N 3280 160 3280 200 {lab=z}
N 3280 200 3280 240 {lab=z}
N 3320 190 3320 200 {lab=x}
N 3320 200 3320 210 {lab=x}
N 3320 270 3320 1040 {lab=vss}
N 3320 200 3370 200 {lab=x}
N 3370 200 3430 200 {lab=x}
C {lab_wire.sym} 3410 200 0 0 {name=l155 lab=x}
C {cap.sym} 3370 230 0 0 {name=Cw32 value=\{cwire\}}
C {lab_pin.sym} 3370 260 0 1 {name=l156 lab=vss}

C {res.sym} 3460 200 3 0 {name=R1 value=\{3.5k*rscale\}}
N 3490 200 3530 200 {lab=f1}
N 3530 200 3610 200 {lab=f1}
N 3610 200 3660 200 {lab=f1}
C {lab_wire.sym} 3650 200 0 0 {name=l157 lab=f1}
C {cap.sym} 3530 230 0 0 {name=C1 value=\{200f*cscale\}}
N 3530 260 3530 1040 {lab=vss}
C {cap.sym} 3610 230 0 0 {name=Cw33 value=\{cwire\}}
C {lab_pin.sym} 3610 260 0 1 {name=l158 lab=vss}
C {res.sym} 3690 200 3 0 {name=R2 value=\{40k*rscale\}}
N 3720 200 3770 200 {lab=vdet}
N 3770 200 3860 200 {lab=vdet}
C {cap.sym} 3770 230 0 0 {name=C2 value=\{27.5f*cscale\}}
N 3770 260 3770 1040 {lab=vss}
