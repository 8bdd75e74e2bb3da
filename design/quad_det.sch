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

T {NPab, NNab 3 fins: sharpen the switch node's edges, so that
both halves of the splitter start from one edge and one threshold.
NPai1 .. NNai2 3 fins: the inverter half, two inverters, gives
the complement. NNap, NPap 2 fins: an always-on pass gate in place
of the first inverter, so that the true half is as deep; NPat, NNat
3 fins as NPai2. NPal1 .. NNal2 1 fin: a weak latch that pulls the
crossings of true and complement together.} 1640 -200 0 0 0.2 0.2 {}
C {pfet.sym} 1640 220 2 1 {name=NPab model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1640 300 0 0 {name=NNab model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1660 190 0 1 {name=la1 lab=vdd}
C {lab_pin.sym} 1660 220 0 1 {name=la2 lab=vdd}
C {lab_pin.sym} 1660 300 0 1 {name=la3 lab=vss}
C {lab_pin.sym} 1660 330 0 1 {name=la4 lab=vss}
N 1620 220 1620 230 {lab=na}
N 1620 230 1620 300 {lab=na}
N 1660 250 1660 260 {lab=a_buffer}
N 1660 260 1660 270 {lab=a_buffer}
N 1660 260 1690 260 {lab=a_buffer}
N 1690 260 1720 260 {lab=a_buffer}
N 1720 220 1720 260 {lab=a_buffer}
N 1720 260 1720 300 {lab=a_buffer}
C {cap.sym} 1690 370 0 0 {name=Cwa1 value=\{cwire\}}
N 1690 260 1690 340 {lab=a_buffer}
C {lab_pin.sym} 1690 400 0 0 {name=la5 lab=vss}
C {lab_pin.sym} 1690 260 0 1 {name=la58 lab=a_buffer}

C {pfet.sym} 1740 220 2 1 {name=NPai1 model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1740 300 0 0 {name=NNai1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1760 190 0 1 {name=la6 lab=vdd}
C {lab_pin.sym} 1760 220 0 1 {name=la7 lab=vdd}
C {lab_pin.sym} 1760 300 0 1 {name=la8 lab=vss}
C {lab_pin.sym} 1760 330 0 1 {name=la9 lab=vss}
N 1760 250 1760 260 {lab=a_middle}
N 1760 260 1760 270 {lab=a_middle}
N 1760 260 1790 260 {lab=a_middle}
N 1790 260 1820 260 {lab=a_middle}
N 1820 220 1820 260 {lab=a_middle}
N 1820 260 1820 300 {lab=a_middle}
C {cap.sym} 1790 370 0 0 {name=Cwa2 value=\{cwire\}}
N 1790 260 1790 340 {lab=a_middle}
C {lab_pin.sym} 1790 400 0 0 {name=la10 lab=vss}
C {lab_pin.sym} 1790 260 0 1 {name=la59 lab=a_middle}

C {pfet.sym} 1840 220 2 1 {name=NPai2 model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1840 300 0 0 {name=NNai2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1860 190 0 1 {name=la11 lab=vdd}
C {lab_pin.sym} 1860 220 0 1 {name=la12 lab=vdd}
C {lab_pin.sym} 1860 300 0 1 {name=la13 lab=vss}
C {lab_pin.sym} 1860 330 0 1 {name=la14 lab=vss}
N 1860 250 1860 260 {lab=a_complement}
N 1860 260 1860 270 {lab=a_complement}
N 1860 260 1890 260 {lab=a_complement}
C {lab_pin.sym} 1890 260 0 1 {name=la15 lab=a_complement}
C {cap.sym} 1890 370 0 0 {name=Cwa3 value=\{cwire\}}
N 1890 260 1890 340 {lab=a_complement}
C {lab_pin.sym} 1890 400 0 0 {name=la16 lab=vss}

C {nfet.sym} 1960 140 0 0 {name=NNap model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 2080 140 0 1 {name=NPap model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 140 0 0 {name=la17 lab=vdd}
C {lab_pin.sym} 1980 140 0 1 {name=la18 lab=vss}
C {lab_pin.sym} 2060 140 0 0 {name=la19 lab=vdd}
C {lab_pin.sym} 2100 140 0 1 {name=la20 lab=vss}
N 1980 110 2060 110 {lab=a_buffer}
C {lab_pin.sym} 1980 110 0 0 {name=la21 lab=a_buffer}
N 1980 170 2060 170 {lab=a_pass}
N 2060 170 2100 170 {lab=a_pass}
N 2100 170 2140 170 {lab=a_pass}
N 2140 170 2140 260 {lab=a_pass}
N 2140 260 2160 260 {lab=a_pass}
C {cap.sym} 2100 200 0 0 {name=Cwa4 value=\{cwire\}}
C {lab_pin.sym} 2100 230 0 0 {name=la22 lab=vss}
C {lab_pin.sym} 2140 260 0 0 {name=la60 lab=a_pass}

C {pfet.sym} 2180 220 2 1 {name=NPat model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 2180 300 0 0 {name=NNat model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2200 190 0 1 {name=la23 lab=vdd}
C {lab_pin.sym} 2200 220 0 1 {name=la24 lab=vdd}
C {lab_pin.sym} 2200 300 0 1 {name=la25 lab=vss}
C {lab_pin.sym} 2200 330 0 1 {name=la26 lab=vss}
N 2160 220 2160 260 {lab=a_pass}
N 2160 260 2160 300 {lab=a_pass}
N 2200 250 2200 260 {lab=a_true}
N 2200 260 2200 270 {lab=a_true}
N 2200 260 2230 260 {lab=a_true}
C {lab_pin.sym} 2230 260 0 1 {name=la27 lab=a_true}
C {cap.sym} 2250 130 0 0 {name=Cwa5 value=\{cwire\}}
C {lab_pin.sym} 2250 100 0 1 {name=la28 lab=a_true}
C {lab_pin.sym} 2250 160 0 1 {name=la57 lab=vss}

C {pfet.sym} 2300 220 2 1 {name=NPal1 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 2300 300 0 0 {name=NNal1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 190 0 1 {name=la29 lab=vdd}
C {lab_pin.sym} 2320 220 0 1 {name=la30 lab=vdd}
C {lab_pin.sym} 2320 300 0 1 {name=la31 lab=vss}
C {lab_pin.sym} 2320 330 0 1 {name=la32 lab=vss}
N 2280 220 2280 260 {lab=a_complement}
N 2280 260 2280 300 {lab=a_complement}
C {lab_pin.sym} 2280 260 0 0 {name=la33 lab=a_complement}
N 2320 250 2320 260 {lab=a_true}
N 2320 260 2320 270 {lab=a_true}
C {lab_pin.sym} 2320 260 0 1 {name=la34 lab=a_true}

C {pfet.sym} 2400 220 2 1 {name=NPal2 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 2400 300 0 0 {name=NNal2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 190 0 1 {name=la35 lab=vdd}
C {lab_pin.sym} 2420 220 0 1 {name=la36 lab=vdd}
C {lab_pin.sym} 2420 300 0 1 {name=la37 lab=vss}
C {lab_pin.sym} 2420 330 0 1 {name=la38 lab=vss}
N 2380 220 2380 260 {lab=a_true}
N 2380 260 2380 300 {lab=a_true}
C {lab_pin.sym} 2380 260 0 0 {name=la39 lab=a_true}
N 2420 250 2420 260 {lab=a_complement}
N 2420 260 2420 270 {lab=a_complement}
C {lab_pin.sym} 2420 260 0 1 {name=la40 lab=a_complement}

C {nfet.sym} 1960 400 0 0 {name=NNas[1:0] model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 2080 400 0 1 {name=NPas[1:0] model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1940 400 0 0 {name=la41 lab=pol,polb}
C {lab_pin.sym} 1980 400 0 1 {name=la42 lab=vss}
C {lab_pin.sym} 2060 400 0 0 {name=la43 lab=vdd}
C {lab_pin.sym} 2100 400 0 1 {name=la44 lab=polb,pol}
N 1980 370 2060 370 {lab=at}
C {lab_pin.sym} 1980 370 0 0 {name=la45 lab=at}
N 1980 430 2060 430 {lab=a_true,a_complement bus=true}
C {lab_pin.sym} 1980 430 0 0 {name=la46 lab=a_true,a_complement}
C {pfet.sym} 2200 400 0 0 {name=NPas[3:2] model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 2360 400 0 1 {name=NNas[3:2] model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2180 400 0 0 {name=la47 lab=polb,pol}
C {lab_pin.sym} 2220 400 0 1 {name=la48 lab=vdd}
C {lab_pin.sym} 2340 400 0 0 {name=la49 lab=vss}
C {lab_pin.sym} 2380 400 0 1 {name=la50 lab=pol,polb}
N 2220 370 2340 370 {lab=ac}
C {lab_pin.sym} 2340 370 0 1 {name=la51 lab=ac}
N 2220 430 2340 430 {lab=a_complement,a_true bus=true}
C {lab_pin.sym} 2340 430 0 1 {name=la52 lab=a_complement,a_true}
C {cap.sym} 2460 400 0 0 {name=Cw17 value=\{cwire\}}
C {lab_pin.sym} 2460 370 0 1 {name=la53 lab=at}
C {lab_pin.sym} 2460 430 0 1 {name=la54 lab=vss}
C {cap.sym} 2520 400 0 0 {name=Cw18 value=\{cwire\}}
C {lab_pin.sym} 2520 370 0 1 {name=la55 lab=ac}
C {lab_pin.sym} 2520 430 0 1 {name=la56 lab=vss}
T {NNas, NPas 3 fins: pol swaps true and complement, both two
stages deep, so that the two pol states are mirror images (design
review H4). pol = 0 takes the complement to at: the gate's XNOR,
then y and the output stage, make x the XOR of a and b.} 1960 -60 0 0 0.2 0.2 {}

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

C {pfet.sym} 1640 560 2 1 {name=NPbb model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1640 640 0 0 {name=NNbb model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1660 530 0 1 {name=lb1 lab=vdd}
C {lab_pin.sym} 1660 560 0 1 {name=lb2 lab=vdd}
C {lab_pin.sym} 1660 640 0 1 {name=lb3 lab=vss}
C {lab_pin.sym} 1660 670 0 1 {name=lb4 lab=vss}
N 1620 560 1620 570 {lab=nb}
N 1620 570 1620 640 {lab=nb}
N 1660 590 1660 600 {lab=b_buffer}
N 1660 600 1660 610 {lab=b_buffer}
N 1660 600 1690 600 {lab=b_buffer}
N 1690 600 1720 600 {lab=b_buffer}
N 1720 560 1720 600 {lab=b_buffer}
N 1720 600 1720 640 {lab=b_buffer}
C {cap.sym} 1690 710 0 0 {name=Cwb1 value=\{cwire\}}
N 1690 600 1690 680 {lab=b_buffer}
C {lab_pin.sym} 1690 740 0 0 {name=lb5 lab=vss}
C {lab_pin.sym} 1690 600 0 1 {name=lb58 lab=b_buffer}

C {pfet.sym} 1740 560 2 1 {name=NPbi1 model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1740 640 0 0 {name=NNbi1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1760 530 0 1 {name=lb6 lab=vdd}
C {lab_pin.sym} 1760 560 0 1 {name=lb7 lab=vdd}
C {lab_pin.sym} 1760 640 0 1 {name=lb8 lab=vss}
C {lab_pin.sym} 1760 670 0 1 {name=lb9 lab=vss}
N 1760 590 1760 600 {lab=b_middle}
N 1760 600 1760 610 {lab=b_middle}
N 1760 600 1790 600 {lab=b_middle}
N 1790 600 1820 600 {lab=b_middle}
N 1820 560 1820 600 {lab=b_middle}
N 1820 600 1820 640 {lab=b_middle}
C {cap.sym} 1790 710 0 0 {name=Cwb2 value=\{cwire\}}
N 1790 600 1790 680 {lab=b_middle}
C {lab_pin.sym} 1790 740 0 0 {name=lb10 lab=vss}
C {lab_pin.sym} 1790 600 0 1 {name=lb59 lab=b_middle}

C {pfet.sym} 1840 560 2 1 {name=NPbi2 model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1840 640 0 0 {name=NNbi2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1860 530 0 1 {name=lb11 lab=vdd}
C {lab_pin.sym} 1860 560 0 1 {name=lb12 lab=vdd}
C {lab_pin.sym} 1860 640 0 1 {name=lb13 lab=vss}
C {lab_pin.sym} 1860 670 0 1 {name=lb14 lab=vss}
N 1860 590 1860 600 {lab=b_complement}
N 1860 600 1860 610 {lab=b_complement}
N 1860 600 1890 600 {lab=b_complement}
C {lab_pin.sym} 1890 600 0 1 {name=lb15 lab=b_complement}
C {cap.sym} 1890 710 0 0 {name=Cwb3 value=\{cwire\}}
N 1890 600 1890 680 {lab=b_complement}
C {lab_pin.sym} 1890 740 0 0 {name=lb16 lab=vss}

C {nfet.sym} 1960 480 0 0 {name=NNbp model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 2080 480 0 1 {name=NPbp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 480 0 0 {name=lb17 lab=vdd}
C {lab_pin.sym} 1980 480 0 1 {name=lb18 lab=vss}
C {lab_pin.sym} 2060 480 0 0 {name=lb19 lab=vdd}
C {lab_pin.sym} 2100 480 0 1 {name=lb20 lab=vss}
N 1980 450 2060 450 {lab=b_buffer}
C {lab_pin.sym} 1980 450 0 0 {name=lb21 lab=b_buffer}
N 1980 510 2060 510 {lab=b_pass}
N 2060 510 2100 510 {lab=b_pass}
N 2100 510 2140 510 {lab=b_pass}
N 2140 510 2140 600 {lab=b_pass}
N 2140 600 2160 600 {lab=b_pass}
C {cap.sym} 2100 540 0 0 {name=Cwb4 value=\{cwire\}}
C {lab_pin.sym} 2100 570 0 0 {name=lb22 lab=vss}
C {lab_pin.sym} 2140 600 0 0 {name=lb60 lab=b_pass}

C {pfet.sym} 2180 560 2 1 {name=NPbt model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 2180 640 0 0 {name=NNbt model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2200 530 0 1 {name=lb23 lab=vdd}
C {lab_pin.sym} 2200 560 0 1 {name=lb24 lab=vdd}
C {lab_pin.sym} 2200 640 0 1 {name=lb25 lab=vss}
C {lab_pin.sym} 2200 670 0 1 {name=lb26 lab=vss}
N 2160 560 2160 600 {lab=b_pass}
N 2160 600 2160 640 {lab=b_pass}
N 2200 590 2200 600 {lab=b_true}
N 2200 600 2200 610 {lab=b_true}
N 2200 600 2230 600 {lab=b_true}
C {lab_pin.sym} 2230 600 0 1 {name=lb27 lab=b_true}
C {cap.sym} 2250 470 0 0 {name=Cwb5 value=\{cwire\}}
C {lab_pin.sym} 2250 440 0 1 {name=lb28 lab=b_true}
C {lab_pin.sym} 2250 500 0 1 {name=lb57 lab=vss}

C {pfet.sym} 2300 560 2 1 {name=NPbl1 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 2300 640 0 0 {name=NNbl1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 530 0 1 {name=lb29 lab=vdd}
C {lab_pin.sym} 2320 560 0 1 {name=lb30 lab=vdd}
C {lab_pin.sym} 2320 640 0 1 {name=lb31 lab=vss}
C {lab_pin.sym} 2320 670 0 1 {name=lb32 lab=vss}
N 2280 560 2280 600 {lab=b_complement}
N 2280 600 2280 640 {lab=b_complement}
C {lab_pin.sym} 2280 600 0 0 {name=lb33 lab=b_complement}
N 2320 590 2320 600 {lab=b_true}
N 2320 600 2320 610 {lab=b_true}
C {lab_pin.sym} 2320 600 0 1 {name=lb34 lab=b_true}

C {pfet.sym} 2400 560 2 1 {name=NPbl2 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 2400 640 0 0 {name=NNbl2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 530 0 1 {name=lb35 lab=vdd}
C {lab_pin.sym} 2420 560 0 1 {name=lb36 lab=vdd}
C {lab_pin.sym} 2420 640 0 1 {name=lb37 lab=vss}
C {lab_pin.sym} 2420 670 0 1 {name=lb38 lab=vss}
N 2380 560 2380 600 {lab=b_true}
N 2380 600 2380 640 {lab=b_true}
C {lab_pin.sym} 2380 600 0 0 {name=lb39 lab=b_true}
N 2420 590 2420 600 {lab=b_complement}
N 2420 600 2420 610 {lab=b_complement}
C {lab_pin.sym} 2420 600 0 1 {name=lb40 lab=b_complement}

C {nfet.sym} 1960 740 0 0 {name=NNbs[1:0] model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 2080 740 0 1 {name=NPbs[1:0] model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1940 740 0 0 {name=lb41 lab=vdd,vss}
C {lab_pin.sym} 1980 740 0 1 {name=lb42 lab=vss}
C {lab_pin.sym} 2060 740 0 0 {name=lb43 lab=vdd}
C {lab_pin.sym} 2100 740 0 1 {name=lb44 lab=vss,vdd}
N 1980 710 2060 710 {lab=bt}
C {lab_pin.sym} 1980 710 0 0 {name=lb45 lab=bt}
N 1980 770 2060 770 {lab=b_true,b_complement bus=true}
C {lab_pin.sym} 1980 770 0 0 {name=lb46 lab=b_true,b_complement}
C {pfet.sym} 2200 740 0 0 {name=NPbs[3:2] model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 2360 740 0 1 {name=NNbs[3:2] model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2180 740 0 0 {name=lb47 lab=vss,vdd}
C {lab_pin.sym} 2220 740 0 1 {name=lb48 lab=vdd}
C {lab_pin.sym} 2340 740 0 0 {name=lb49 lab=vss}
C {lab_pin.sym} 2380 740 0 1 {name=lb50 lab=vdd,vss}
N 2220 710 2340 710 {lab=bc}
C {lab_pin.sym} 2340 710 0 1 {name=lb51 lab=bc}
N 2220 770 2340 770 {lab=b_complement,b_true bus=true}
C {lab_pin.sym} 2340 770 0 1 {name=lb52 lab=b_complement,b_true}
C {cap.sym} 2460 740 0 0 {name=Cw23 value=\{cwire\}}
C {lab_pin.sym} 2460 710 0 1 {name=lb53 lab=bt}
C {lab_pin.sym} 2460 770 0 1 {name=lb54 lab=vss}
C {cap.sym} 2520 740 0 0 {name=Cw24 value=\{cwire\}}
C {lab_pin.sym} 2520 710 0 1 {name=lb55 lab=bc}
C {lab_pin.sym} 2520 770 0 1 {name=lb56 lab=vss}

T {NNb[3:0], NPb[3:0] 2 fins each side, as input a.
NNben, NPben 2 fins: open input b for the duty codes.
NNbpd 1 fin: holds input b low for the duty codes.
NPbb .. NNbl2 as input a: both XOR inputs arrive through
one splitter and one delay.
NNbs[3:0], NPbs[3:0] 3 fins, tied to pass the true half
to bt: load twin of the pol swap.} 1260 810 0 0 0.2 0.2 {}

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
T {NPy 4, NNy 3 fins: keep the XOR's node light. Driving the output
stage itself, z swung too slowly for 10 GHz pulses and the reading
grew faster than the phase.
NPo 9, NNo 6 fins into R1 14k: R1 four times the driver's old load,
so that the driver's resistance, which changes along the swing, is
small beside it (the reading's gain against phase at ss_hot: 1.26
with 3.5k, 1.06 with 14k and y). C1 50f: R1 C1 0.7 ns, the first pole.
R2 80k with C2 13.75f: the second pole 1.1 ns; R2 over 5 times R1
keeps the poles apart. The comparator input switches load vdet too.} 3340 -250 0 0 0.2 0.2 {}
C {pfet.sym} 3300 160 2 1 {name=NPy model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 3300 240 0 0 {name=NNy model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3320 160 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 3320 240 0 1 {name=l154 lab=vss}
N 3320 0 3320 130 {lab=vdd}
N 3280 160 3280 200 {lab=z}
N 3280 200 3280 240 {lab=z}
N 3320 190 3320 200 {lab=y}
N 3320 200 3320 210 {lab=y}
C {lab_pin.sym} 3320 270 0 1 {name=l159 lab=vss}
N 3320 200 3370 200 {lab=y}
C {lab_wire.sym} 3360 200 0 0 {name=l155 lab=y}
C {cap.sym} 3370 230 0 0 {name=Cwy value=\{cwire\}}
C {lab_pin.sym} 3370 260 0 1 {name=l156 lab=vss}

C {pfet.sym} 3300 400 2 1 {name=NPo model=pmos_lvt l=20n nfin=9}
C {nfet.sym} 3300 480 0 0 {name=NNo model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 3320 370 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 3320 400 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 3320 480 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 3320 510 0 1 {name=l163 lab=vss}
N 3280 400 3280 440 {lab=y}
N 3280 440 3280 480 {lab=y}
C {lab_pin.sym} 3280 440 0 0 {name=l164 lab=y}
N 3320 430 3320 440 {lab=x}
N 3320 440 3320 450 {lab=x}
N 3320 440 3370 440 {lab=x}
N 3370 440 3400 440 {lab=x}
C {lab_pin.sym} 3400 440 0 1 {name=l165 lab=x}
C {cap.sym} 3370 470 0 0 {name=Cw32 value=\{cwire\}}
C {lab_pin.sym} 3370 500 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 3430 200 0 0 {name=l167 lab=x}

C {res.sym} 3460 200 3 0 {name=R1 value=\{14k*rscale\}}
N 3490 200 3530 200 {lab=f1}
N 3530 200 3610 200 {lab=f1}
N 3610 200 3660 200 {lab=f1}
C {lab_wire.sym} 3650 200 0 0 {name=l157 lab=f1}
C {cap.sym} 3530 230 0 0 {name=C1 value=\{50f*cscale\}}
N 3530 260 3530 1040 {lab=vss}
C {cap.sym} 3610 230 0 0 {name=Cw33 value=\{cwire\}}
C {lab_pin.sym} 3610 260 0 1 {name=l158 lab=vss}
C {res.sym} 3690 200 3 0 {name=R2 value=\{80k*rscale\}}
N 3720 200 3770 200 {lab=vdet}
N 3770 200 3860 200 {lab=vdet}
C {cap.sym} 3770 230 0 0 {name=C2 value=\{13.75f*cscale\}}
N 3770 260 3770 1040 {lab=vss}
