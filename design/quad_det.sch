v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by design/draw/quad_det.py} 0 -120 0 0 0.3 0.3 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=i}
C {ipin.sym} -600 40 0 0 {name=p2 lab=q}
C {ipin.sym} -600 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -600 120 0 0 {name=p4 lab=qb}
C {ipin.sym} -600 160 0 0 {name=p5 lab=sel0}
C {ipin.sym} -600 200 0 0 {name=p6 lab=sel1}
C {ipin.sym} -600 240 0 0 {name=p7 lab=sel2}
C {ipin.sym} -600 280 0 0 {name=p8 lab=pol}
C {opin.sym} -600 320 0 0 {name=p9 lab=vdet}
C {iopin.sym} -600 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 400 0 0 {name=p11 lab=vss}
T {sel2 sel1 sel0 | XOR input a | XOR input b | vdet / vdd with pol = 0} -600 500 0 0 0.3 0.3 {}
T {0 0 0   |   i   |   q   |   phase of q after i / 180 deg} -600 540 0 0 0.3 0.3 {}
T {0 0 1   |   q   |   i   |   same phase, inputs exchanged} -600 570 0 0 0.3 0.3 {}
T {0 1 0   |   ib   |   qb   |   phase of qb after ib / 180 deg} -600 600 0 0 0.3 0.3 {}
T {0 1 1   |   qb   |   ib   |   same phase, inputs exchanged} -600 630 0 0 0.3 0.3 {}
T {1 0 0   |   i   |   low   |   duty of i} -600 660 0 0 0.3 0.3 {}
T {1 0 1   |   q   |   low   |   duty of q} -600 690 0 0 0.3 0.3 {}
T {1 1 0   |   ib   |   low   |   duty of ib} -600 720 0 0 0.3 0.3 {}
T {1 1 1   |   qb   |   low   |   duty of qb} -600 750 0 0 0.3 0.3 {}
T {pol = 1 inverts input a ahead of the XOR, so vdet / vdd reads one minus the value above.} -600 790 0 0 0.3 0.3 {}
T {Average the exchanged pair and both pol states: port delay and most rise-fall skew cancel,} -600 820 0 0 0.3 0.3 {}
T {a delay before the exchange (the phase buffers) is read as phase.} -600 850 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_R.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=sel0}
C {lab_pin.sym} 40 0 0 0 {name=l4 lab=sel0b}
C {INVx1_ASAP7_75t_R.sym} 0 200 0 0 {name=x2}
C {lab_pin.sym} 0 160 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 300 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -40 200 0 0 {name=l7 lab=sel1}
C {lab_pin.sym} 40 200 0 0 {name=l8 lab=sel1b}
C {INVx1_ASAP7_75t_R.sym} 0 400 0 0 {name=x3}
C {lab_pin.sym} 0 360 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 500 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -40 400 0 0 {name=l11 lab=sel2}
C {lab_pin.sym} 40 400 0 0 {name=l12 lab=sel2b}
C {INVx1_ASAP7_75t_R.sym} 0 600 0 0 {name=x4}
C {lab_pin.sym} 0 560 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 700 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -40 600 0 0 {name=l15 lab=pol}
C {lab_pin.sym} 40 600 0 0 {name=l16 lab=polb}
T {static select bits, kit cells} -30 710 0 0 0.2 0.2 {}
C {NOR2xp33_ASAP7_75t_R.sym} 200 0 0 0 {name=x5}
C {lab_pin.sym} 200 -40 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 200 100 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 160 0 0 0 {name=l19 lab=sel1}
C {lab_pin.sym} 160 20 0 0 {name=l20 lab=sel0}
C {lab_pin.sym} 240 0 0 0 {name=l21 lab=leg0}
C {INVx1_ASAP7_75t_R.sym} 400 0 0 0 {name=x6}
C {lab_pin.sym} 400 -40 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 400 100 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l24 lab=leg0}
C {lab_pin.sym} 440 0 0 0 {name=l25 lab=leg0b}
C {NOR2xp33_ASAP7_75t_R.sym} 200 200 0 0 {name=x7}
C {lab_pin.sym} 200 160 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 200 300 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 160 200 0 0 {name=l28 lab=sel1}
C {lab_pin.sym} 160 220 0 0 {name=l29 lab=sel0b}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=leg1}
C {INVx1_ASAP7_75t_R.sym} 400 200 0 0 {name=x8}
C {lab_pin.sym} 400 160 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 400 300 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 360 200 0 0 {name=l33 lab=leg1}
C {lab_pin.sym} 440 200 0 0 {name=l34 lab=leg1b}
C {NOR2xp33_ASAP7_75t_R.sym} 200 400 0 0 {name=x9}
C {lab_pin.sym} 200 360 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 200 500 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 160 400 0 0 {name=l37 lab=sel1b}
C {lab_pin.sym} 160 420 0 0 {name=l38 lab=sel0}
C {lab_pin.sym} 240 400 0 0 {name=l39 lab=leg2}
C {INVx1_ASAP7_75t_R.sym} 400 400 0 0 {name=x10}
C {lab_pin.sym} 400 360 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 400 500 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 360 400 0 0 {name=l42 lab=leg2}
C {lab_pin.sym} 440 400 0 0 {name=l43 lab=leg2b}
C {NOR2xp33_ASAP7_75t_R.sym} 200 600 0 0 {name=x11}
C {lab_pin.sym} 200 560 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 200 700 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 160 600 0 0 {name=l46 lab=sel1b}
C {lab_pin.sym} 160 620 0 0 {name=l47 lab=sel0b}
C {lab_pin.sym} 240 600 0 0 {name=l48 lab=leg3}
C {INVx1_ASAP7_75t_R.sym} 400 600 0 0 {name=x12}
C {lab_pin.sym} 400 560 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 400 700 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 360 600 0 0 {name=l51 lab=leg3}
C {lab_pin.sym} 440 600 0 0 {name=l52 lab=leg3b}
T {leg k of both muxes is on for sel1 sel0 = k} 200 820 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=NNa0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l53 lab=ma}
C {lab_pin.sym} 780 0 0 0 {name=l54 lab=leg0}
C {lab_pin.sym} 820 30 0 0 {name=l55 lab=i}
C {lab_pin.sym} 820 0 0 0 {name=l56 lab=vss}
T {2 fins each side, the phase buffer sees one leg of each mux} 840 -10 0 0 0.2 0.2 {}
C {pfet.sym} 800 100 0 0 {name=NPa0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 70 0 0 {name=l57 lab=ma}
C {lab_pin.sym} 780 100 0 0 {name=l58 lab=leg0b}
C {lab_pin.sym} 820 130 0 0 {name=l59 lab=i}
C {lab_pin.sym} 820 100 0 0 {name=l60 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=NNa1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 170 0 0 {name=l61 lab=ma}
C {lab_pin.sym} 780 200 0 0 {name=l62 lab=leg1}
C {lab_pin.sym} 820 230 0 0 {name=l63 lab=q}
C {lab_pin.sym} 820 200 0 0 {name=l64 lab=vss}
C {pfet.sym} 800 300 0 0 {name=NPa1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 270 0 0 {name=l65 lab=ma}
C {lab_pin.sym} 780 300 0 0 {name=l66 lab=leg1b}
C {lab_pin.sym} 820 330 0 0 {name=l67 lab=q}
C {lab_pin.sym} 820 300 0 0 {name=l68 lab=vdd}
C {nfet.sym} 800 400 0 0 {name=NNa2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 370 0 0 {name=l69 lab=ma}
C {lab_pin.sym} 780 400 0 0 {name=l70 lab=leg2}
C {lab_pin.sym} 820 430 0 0 {name=l71 lab=ib}
C {lab_pin.sym} 820 400 0 0 {name=l72 lab=vss}
C {pfet.sym} 800 500 0 0 {name=NPa2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 470 0 0 {name=l73 lab=ma}
C {lab_pin.sym} 780 500 0 0 {name=l74 lab=leg2b}
C {lab_pin.sym} 820 530 0 0 {name=l75 lab=ib}
C {lab_pin.sym} 820 500 0 0 {name=l76 lab=vdd}
C {nfet.sym} 800 600 0 0 {name=NNa3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 570 0 0 {name=l77 lab=ma}
C {lab_pin.sym} 780 600 0 0 {name=l78 lab=leg3}
C {lab_pin.sym} 820 630 0 0 {name=l79 lab=qb}
C {lab_pin.sym} 820 600 0 0 {name=l80 lab=vss}
C {pfet.sym} 800 700 0 0 {name=NPa3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 670 0 0 {name=l81 lab=ma}
C {lab_pin.sym} 780 700 0 0 {name=l82 lab=leg3b}
C {lab_pin.sym} 820 730 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 820 700 0 0 {name=l84 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=NNaen model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l85 lab=na}
C {lab_pin.sym} 1180 0 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l87 lab=ma}
C {lab_pin.sym} 1220 0 0 0 {name=l88 lab=vss}
T {always on, matches the enable switch of input b} 1240 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1200 100 0 0 {name=NPaen model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 70 0 0 {name=l89 lab=na}
C {lab_pin.sym} 1180 100 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1220 130 0 0 {name=l91 lab=ma}
C {lab_pin.sym} 1220 100 0 0 {name=l92 lab=vdd}
C {nfet.sym} 1200 200 0 0 {name=NNapd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 170 0 0 {name=l93 lab=na}
C {lab_pin.sym} 1180 200 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1220 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l96 lab=vss}
T {off, load twin of the input b pull-down} 1240 190 0 0 0.2 0.2 {}
C {nfet.sym} 1200 400 0 0 {name=NNai1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 370 0 0 {name=l97 lab=a1}
C {lab_pin.sym} 1180 400 0 0 {name=l98 lab=na}
C {lab_pin.sym} 1220 430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l100 lab=vss}
T {restores the switch node edges} 1240 390 0 0 0.2 0.2 {}
C {pfet.sym} 1200 500 0 0 {name=NPai1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 470 0 0 {name=l101 lab=a1}
C {lab_pin.sym} 1180 500 0 0 {name=l102 lab=na}
C {lab_pin.sym} 1220 530 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l104 lab=vdd}
C {nfet.sym} 1200 600 0 0 {name=NNai2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 570 0 0 {name=l105 lab=a2}
C {lab_pin.sym} 1180 600 0 0 {name=l106 lab=a1}
C {lab_pin.sym} 1220 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l108 lab=vss}
T {same size as the first, so both polarities leave with matched edges} 1240 590 0 0 0.2 0.2 {}
C {pfet.sym} 1200 700 0 0 {name=NPai2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 670 0 0 {name=l109 lab=a2}
C {lab_pin.sym} 1180 700 0 0 {name=l110 lab=a1}
C {lab_pin.sym} 1220 730 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1220 700 0 0 {name=l112 lab=vdd}
C {nfet.sym} 1600 0 0 0 {name=NNas0 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 -30 0 0 {name=l113 lab=at}
C {lab_pin.sym} 1580 0 0 0 {name=l114 lab=polb}
C {lab_pin.sym} 1620 30 0 0 {name=l115 lab=a2}
C {lab_pin.sym} 1620 0 0 0 {name=l116 lab=vss}
T {pol swaps true and complement, the inversion point sits ahead of the XOR} 1640 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1600 100 0 0 {name=NPas0 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 70 0 0 {name=l117 lab=at}
C {lab_pin.sym} 1580 100 0 0 {name=l118 lab=pol}
C {lab_pin.sym} 1620 130 0 0 {name=l119 lab=a2}
C {lab_pin.sym} 1620 100 0 0 {name=l120 lab=vdd}
C {nfet.sym} 1600 200 0 0 {name=NNas1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 170 0 0 {name=l121 lab=at}
C {lab_pin.sym} 1580 200 0 0 {name=l122 lab=pol}
C {lab_pin.sym} 1620 230 0 0 {name=l123 lab=a1}
C {lab_pin.sym} 1620 200 0 0 {name=l124 lab=vss}
C {pfet.sym} 1600 300 0 0 {name=NPas1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 270 0 0 {name=l125 lab=at}
C {lab_pin.sym} 1580 300 0 0 {name=l126 lab=polb}
C {lab_pin.sym} 1620 330 0 0 {name=l127 lab=a1}
C {lab_pin.sym} 1620 300 0 0 {name=l128 lab=vdd}
C {nfet.sym} 1600 400 0 0 {name=NNas2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 370 0 0 {name=l129 lab=ac}
C {lab_pin.sym} 1580 400 0 0 {name=l130 lab=polb}
C {lab_pin.sym} 1620 430 0 0 {name=l131 lab=a1}
C {lab_pin.sym} 1620 400 0 0 {name=l132 lab=vss}
C {pfet.sym} 1600 500 0 0 {name=NPas2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 470 0 0 {name=l133 lab=ac}
C {lab_pin.sym} 1580 500 0 0 {name=l134 lab=pol}
C {lab_pin.sym} 1620 530 0 0 {name=l135 lab=a1}
C {lab_pin.sym} 1620 500 0 0 {name=l136 lab=vdd}
C {nfet.sym} 1600 600 0 0 {name=NNas3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 570 0 0 {name=l137 lab=ac}
C {lab_pin.sym} 1580 600 0 0 {name=l138 lab=pol}
C {lab_pin.sym} 1620 630 0 0 {name=l139 lab=a2}
C {lab_pin.sym} 1620 600 0 0 {name=l140 lab=vss}
C {pfet.sym} 1600 700 0 0 {name=NPas3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 670 0 0 {name=l141 lab=ac}
C {lab_pin.sym} 1580 700 0 0 {name=l142 lab=polb}
C {lab_pin.sym} 1620 730 0 0 {name=l143 lab=a2}
C {lab_pin.sym} 1620 700 0 0 {name=l144 lab=vdd}
C {nfet.sym} 2400 0 0 0 {name=NNb0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 -30 0 0 {name=l145 lab=mb}
C {lab_pin.sym} 2380 0 0 0 {name=l146 lab=leg0}
C {lab_pin.sym} 2420 30 0 0 {name=l147 lab=q}
C {lab_pin.sym} 2420 0 0 0 {name=l148 lab=vss}
T {2 fins each side, the phase buffer sees one leg of each mux} 2440 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2400 100 0 0 {name=NPb0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 70 0 0 {name=l149 lab=mb}
C {lab_pin.sym} 2380 100 0 0 {name=l150 lab=leg0b}
C {lab_pin.sym} 2420 130 0 0 {name=l151 lab=q}
C {lab_pin.sym} 2420 100 0 0 {name=l152 lab=vdd}
C {nfet.sym} 2400 200 0 0 {name=NNb1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 170 0 0 {name=l153 lab=mb}
C {lab_pin.sym} 2380 200 0 0 {name=l154 lab=leg1}
C {lab_pin.sym} 2420 230 0 0 {name=l155 lab=i}
C {lab_pin.sym} 2420 200 0 0 {name=l156 lab=vss}
C {pfet.sym} 2400 300 0 0 {name=NPb1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 270 0 0 {name=l157 lab=mb}
C {lab_pin.sym} 2380 300 0 0 {name=l158 lab=leg1b}
C {lab_pin.sym} 2420 330 0 0 {name=l159 lab=i}
C {lab_pin.sym} 2420 300 0 0 {name=l160 lab=vdd}
C {nfet.sym} 2400 400 0 0 {name=NNb2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 370 0 0 {name=l161 lab=mb}
C {lab_pin.sym} 2380 400 0 0 {name=l162 lab=leg2}
C {lab_pin.sym} 2420 430 0 0 {name=l163 lab=qb}
C {lab_pin.sym} 2420 400 0 0 {name=l164 lab=vss}
C {pfet.sym} 2400 500 0 0 {name=NPb2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 470 0 0 {name=l165 lab=mb}
C {lab_pin.sym} 2380 500 0 0 {name=l166 lab=leg2b}
C {lab_pin.sym} 2420 530 0 0 {name=l167 lab=qb}
C {lab_pin.sym} 2420 500 0 0 {name=l168 lab=vdd}
C {nfet.sym} 2400 600 0 0 {name=NNb3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 570 0 0 {name=l169 lab=mb}
C {lab_pin.sym} 2380 600 0 0 {name=l170 lab=leg3}
C {lab_pin.sym} 2420 630 0 0 {name=l171 lab=ib}
C {lab_pin.sym} 2420 600 0 0 {name=l172 lab=vss}
C {pfet.sym} 2400 700 0 0 {name=NPb3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 670 0 0 {name=l173 lab=mb}
C {lab_pin.sym} 2380 700 0 0 {name=l174 lab=leg3b}
C {lab_pin.sym} 2420 730 0 0 {name=l175 lab=ib}
C {lab_pin.sym} 2420 700 0 0 {name=l176 lab=vdd}
C {nfet.sym} 2800 0 0 0 {name=NNben model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 -30 0 0 {name=l177 lab=nb}
C {lab_pin.sym} 2780 0 0 0 {name=l178 lab=sel2b}
C {lab_pin.sym} 2820 30 0 0 {name=l179 lab=mb}
C {lab_pin.sym} 2820 0 0 0 {name=l180 lab=vss}
T {opens input b for the duty codes} 2840 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2800 100 0 0 {name=NPben model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 70 0 0 {name=l181 lab=nb}
C {lab_pin.sym} 2780 100 0 0 {name=l182 lab=sel2}
C {lab_pin.sym} 2820 130 0 0 {name=l183 lab=mb}
C {lab_pin.sym} 2820 100 0 0 {name=l184 lab=vdd}
C {nfet.sym} 2800 200 0 0 {name=NNbpd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2820 170 0 0 {name=l185 lab=nb}
C {lab_pin.sym} 2780 200 0 0 {name=l186 lab=sel2}
C {lab_pin.sym} 2820 230 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2820 200 0 0 {name=l188 lab=vss}
T {holds input b low for the duty codes} 2840 190 0 0 0.2 0.2 {}
C {nfet.sym} 2800 400 0 0 {name=NNbi1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2820 370 0 0 {name=l189 lab=b1}
C {lab_pin.sym} 2780 400 0 0 {name=l190 lab=nb}
C {lab_pin.sym} 2820 430 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l192 lab=vss}
C {pfet.sym} 2800 500 0 0 {name=NPbi1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2820 470 0 0 {name=l193 lab=b1}
C {lab_pin.sym} 2780 500 0 0 {name=l194 lab=nb}
C {lab_pin.sym} 2820 530 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 2820 500 0 0 {name=l196 lab=vdd}
C {nfet.sym} 2800 600 0 0 {name=NNbi2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2820 570 0 0 {name=l197 lab=b2}
C {lab_pin.sym} 2780 600 0 0 {name=l198 lab=b1}
C {lab_pin.sym} 2820 630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 2820 600 0 0 {name=l200 lab=vss}
C {pfet.sym} 2800 700 0 0 {name=NPbi2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2820 670 0 0 {name=l201 lab=b2}
C {lab_pin.sym} 2780 700 0 0 {name=l202 lab=b1}
C {lab_pin.sym} 2820 730 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 2820 700 0 0 {name=l204 lab=vdd}
C {nfet.sym} 3200 0 0 0 {name=NNbs0 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3220 -30 0 0 {name=l205 lab=bt}
C {lab_pin.sym} 3180 0 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 3220 30 0 0 {name=l207 lab=b2}
C {lab_pin.sym} 3220 0 0 0 {name=l208 lab=vss}
T {tied straight, load twin of the pol swap} 3240 -10 0 0 0.2 0.2 {}
C {pfet.sym} 3200 100 0 0 {name=NPbs0 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3220 70 0 0 {name=l209 lab=bt}
C {lab_pin.sym} 3180 100 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 3220 130 0 0 {name=l211 lab=b2}
C {lab_pin.sym} 3220 100 0 0 {name=l212 lab=vdd}
C {nfet.sym} 3200 200 0 0 {name=NNbs1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3220 170 0 0 {name=l213 lab=bt}
C {lab_pin.sym} 3180 200 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 3220 230 0 0 {name=l215 lab=b1}
C {lab_pin.sym} 3220 200 0 0 {name=l216 lab=vss}
C {pfet.sym} 3200 300 0 0 {name=NPbs1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3220 270 0 0 {name=l217 lab=bt}
C {lab_pin.sym} 3180 300 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 3220 330 0 0 {name=l219 lab=b1}
C {lab_pin.sym} 3220 300 0 0 {name=l220 lab=vdd}
C {nfet.sym} 3200 400 0 0 {name=NNbs2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3220 370 0 0 {name=l221 lab=bc}
C {lab_pin.sym} 3180 400 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 3220 430 0 0 {name=l223 lab=b1}
C {lab_pin.sym} 3220 400 0 0 {name=l224 lab=vss}
C {pfet.sym} 3200 500 0 0 {name=NPbs2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3220 470 0 0 {name=l225 lab=bc}
C {lab_pin.sym} 3180 500 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 3220 530 0 0 {name=l227 lab=b1}
C {lab_pin.sym} 3220 500 0 0 {name=l228 lab=vdd}
C {nfet.sym} 3200 600 0 0 {name=NNbs3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3220 570 0 0 {name=l229 lab=bc}
C {lab_pin.sym} 3180 600 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 3220 630 0 0 {name=l231 lab=b2}
C {lab_pin.sym} 3220 600 0 0 {name=l232 lab=vss}
C {pfet.sym} 3200 700 0 0 {name=NPbs3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3220 670 0 0 {name=l233 lab=bc}
C {lab_pin.sym} 3180 700 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 3220 730 0 0 {name=l235 lab=b2}
C {lab_pin.sym} 3220 700 0 0 {name=l236 lab=vdd}
C {nfet.sym} 4000 0 0 0 {name=NNx1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 4020 -30 0 0 {name=l237 lab=z}
C {lab_pin.sym} 3980 0 0 0 {name=l238 lab=at}
C {lab_pin.sym} 4020 30 0 0 {name=l239 lab=za}
C {lab_pin.sym} 4020 0 0 0 {name=l240 lab=vss}
T {true input on top in both stacks, symmetric under a-b exchange} 4040 -10 0 0 0.2 0.2 {}
C {nfet.sym} 4000 100 0 0 {name=NNx2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 4020 70 0 0 {name=l241 lab=za}
C {lab_pin.sym} 3980 100 0 0 {name=l242 lab=bc}
C {lab_pin.sym} 4020 130 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 4020 100 0 0 {name=l244 lab=vss}
C {nfet.sym} 4000 200 0 0 {name=NNx3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 4020 170 0 0 {name=l245 lab=z}
C {lab_pin.sym} 3980 200 0 0 {name=l246 lab=bt}
C {lab_pin.sym} 4020 230 0 0 {name=l247 lab=zb}
C {lab_pin.sym} 4020 200 0 0 {name=l248 lab=vss}
C {nfet.sym} 4000 300 0 0 {name=NNx4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 4020 270 0 0 {name=l249 lab=zb}
C {lab_pin.sym} 3980 300 0 0 {name=l250 lab=ac}
C {lab_pin.sym} 4020 330 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 4020 300 0 0 {name=l252 lab=vss}
C {pfet.sym} 4400 0 0 0 {name=NPx1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4420 -30 0 0 {name=l253 lab=zc}
C {lab_pin.sym} 4380 0 0 0 {name=l254 lab=at}
C {lab_pin.sym} 4420 30 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 4420 0 0 0 {name=l256 lab=vdd}
T {each p stack drawn as two fingers with the gates in both orders, so a and b see one position mix} 4440 -10 0 0 0.2 0.2 {}
C {pfet.sym} 4400 100 0 0 {name=NPx2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4420 70 0 0 {name=l257 lab=z}
C {lab_pin.sym} 4380 100 0 0 {name=l258 lab=bt}
C {lab_pin.sym} 4420 130 0 0 {name=l259 lab=zc}
C {lab_pin.sym} 4420 100 0 0 {name=l260 lab=vdd}
C {pfet.sym} 4400 200 0 0 {name=NPx3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4420 170 0 0 {name=l261 lab=zd}
C {lab_pin.sym} 4380 200 0 0 {name=l262 lab=bt}
C {lab_pin.sym} 4420 230 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 4420 200 0 0 {name=l264 lab=vdd}
C {pfet.sym} 4400 300 0 0 {name=NPx4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4420 270 0 0 {name=l265 lab=z}
C {lab_pin.sym} 4380 300 0 0 {name=l266 lab=at}
C {lab_pin.sym} 4420 330 0 0 {name=l267 lab=zd}
C {lab_pin.sym} 4420 300 0 0 {name=l268 lab=vdd}
C {pfet.sym} 4400 400 0 0 {name=NPx5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4420 370 0 0 {name=l269 lab=ze}
C {lab_pin.sym} 4380 400 0 0 {name=l270 lab=ac}
C {lab_pin.sym} 4420 430 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 4420 400 0 0 {name=l272 lab=vdd}
C {pfet.sym} 4400 500 0 0 {name=NPx6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4420 470 0 0 {name=l273 lab=z}
C {lab_pin.sym} 4380 500 0 0 {name=l274 lab=bc}
C {lab_pin.sym} 4420 530 0 0 {name=l275 lab=ze}
C {lab_pin.sym} 4420 500 0 0 {name=l276 lab=vdd}
C {pfet.sym} 4400 600 0 0 {name=NPx7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4420 570 0 0 {name=l277 lab=zf}
C {lab_pin.sym} 4380 600 0 0 {name=l278 lab=bc}
C {lab_pin.sym} 4420 630 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 4420 600 0 0 {name=l280 lab=vdd}
C {pfet.sym} 4400 700 0 0 {name=NPx8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4420 670 0 0 {name=l281 lab=z}
C {lab_pin.sym} 4380 700 0 0 {name=l282 lab=ac}
C {lab_pin.sym} 4420 730 0 0 {name=l283 lab=zf}
C {lab_pin.sym} 4420 700 0 0 {name=l284 lab=vdd}
C {nfet.sym} 4800 0 0 0 {name=NNo model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 4820 -30 0 0 {name=l285 lab=x}
C {lab_pin.sym} 4780 0 0 0 {name=l286 lab=z}
C {lab_pin.sym} 4820 30 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 4820 0 0 0 {name=l288 lab=vss}
T {9 p to 6 n fins balances the pull-up and pull-down into R1} 4840 -10 0 0 0.2 0.2 {}
C {pfet.sym} 4800 100 0 0 {name=NPo model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 4820 70 0 0 {name=l289 lab=x}
C {lab_pin.sym} 4780 100 0 0 {name=l290 lab=z}
C {lab_pin.sym} 4820 130 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 4820 100 0 0 {name=l292 lab=vdd}
C {res.sym} 5200 0 0 0 {name=R1 value=\{3.5k*rscale\}}
C {lab_pin.sym} 5200 -30 0 0 {name=l293 lab=x}
C {lab_pin.sym} 5200 30 0 0 {name=l294 lab=f1}
T {first pole near 1 ns with the driver resistance} 5220 10 0 0 0.2 0.2 {}
C {cap.sym} 5200 200 0 0 {name=C1 value=\{200f*cscale\}}
C {lab_pin.sym} 5200 170 0 0 {name=l295 lab=f1}
C {lab_pin.sym} 5200 230 0 0 {name=l296 lab=vss}
C {res.sym} 5400 0 0 0 {name=R2 value=\{40k*rscale\}}
C {lab_pin.sym} 5400 -30 0 0 {name=l297 lab=f1}
C {lab_pin.sym} 5400 30 0 0 {name=l298 lab=vdet}
T {over 10 times R1 keeps the poles apart, settles in 4 reference cycles} 5420 10 0 0 0.2 0.2 {}
C {cap.sym} 5400 200 0 0 {name=C2 value=\{27.5f*cscale\}}
C {lab_pin.sym} 5400 170 0 0 {name=l299 lab=vdet}
C {lab_pin.sym} 5400 230 0 0 {name=l300 lab=vss}
T {comparator input switches load this node} 5420 210 0 0 0.2 0.2 {}
C {cap.sym} -200 1100 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} -200 1070 0 0 {name=l301 lab=sel0b}
C {lab_pin.sym} -200 1130 0 0 {name=l302 lab=vss}
C {cap.sym} -100 1100 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} -100 1070 0 0 {name=l303 lab=sel1b}
C {lab_pin.sym} -100 1130 0 0 {name=l304 lab=vss}
C {cap.sym} 0 1100 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 0 1070 0 0 {name=l305 lab=sel2b}
C {lab_pin.sym} 0 1130 0 0 {name=l306 lab=vss}
C {cap.sym} 100 1100 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 100 1070 0 0 {name=l307 lab=polb}
C {lab_pin.sym} 100 1130 0 0 {name=l308 lab=vss}
C {cap.sym} 200 1100 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 200 1070 0 0 {name=l309 lab=leg0}
C {lab_pin.sym} 200 1130 0 0 {name=l310 lab=vss}
C {cap.sym} 300 1100 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 300 1070 0 0 {name=l311 lab=leg0b}
C {lab_pin.sym} 300 1130 0 0 {name=l312 lab=vss}
C {cap.sym} 400 1100 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 400 1070 0 0 {name=l313 lab=leg1}
C {lab_pin.sym} 400 1130 0 0 {name=l314 lab=vss}
C {cap.sym} 500 1100 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 500 1070 0 0 {name=l315 lab=leg1b}
C {lab_pin.sym} 500 1130 0 0 {name=l316 lab=vss}
C {cap.sym} 600 1100 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 600 1070 0 0 {name=l317 lab=leg2}
C {lab_pin.sym} 600 1130 0 0 {name=l318 lab=vss}
C {cap.sym} 700 1100 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 700 1070 0 0 {name=l319 lab=leg2b}
C {lab_pin.sym} 700 1130 0 0 {name=l320 lab=vss}
C {cap.sym} 800 1100 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 800 1070 0 0 {name=l321 lab=leg3}
C {lab_pin.sym} 800 1130 0 0 {name=l322 lab=vss}
C {cap.sym} 900 1100 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 900 1070 0 0 {name=l323 lab=leg3b}
C {lab_pin.sym} 900 1130 0 0 {name=l324 lab=vss}
C {cap.sym} 1000 1100 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 1000 1070 0 0 {name=l325 lab=ma}
C {lab_pin.sym} 1000 1130 0 0 {name=l326 lab=vss}
C {cap.sym} 1100 1100 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 1100 1070 0 0 {name=l327 lab=na}
C {lab_pin.sym} 1100 1130 0 0 {name=l328 lab=vss}
C {cap.sym} 1200 1100 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 1200 1070 0 0 {name=l329 lab=a1}
C {lab_pin.sym} 1200 1130 0 0 {name=l330 lab=vss}
C {cap.sym} 1300 1100 0 0 {name=Cw16 value=\{cwire\}}
C {lab_pin.sym} 1300 1070 0 0 {name=l331 lab=a2}
C {lab_pin.sym} 1300 1130 0 0 {name=l332 lab=vss}
C {cap.sym} 1400 1100 0 0 {name=Cw17 value=\{cwire\}}
C {lab_pin.sym} 1400 1070 0 0 {name=l333 lab=at}
C {lab_pin.sym} 1400 1130 0 0 {name=l334 lab=vss}
C {cap.sym} 1500 1100 0 0 {name=Cw18 value=\{cwire\}}
C {lab_pin.sym} 1500 1070 0 0 {name=l335 lab=ac}
C {lab_pin.sym} 1500 1130 0 0 {name=l336 lab=vss}
C {cap.sym} 1600 1100 0 0 {name=Cw19 value=\{cwire\}}
C {lab_pin.sym} 1600 1070 0 0 {name=l337 lab=mb}
C {lab_pin.sym} 1600 1130 0 0 {name=l338 lab=vss}
C {cap.sym} 1700 1100 0 0 {name=Cw20 value=\{cwire\}}
C {lab_pin.sym} 1700 1070 0 0 {name=l339 lab=nb}
C {lab_pin.sym} 1700 1130 0 0 {name=l340 lab=vss}
C {cap.sym} -200 1300 0 0 {name=Cw21 value=\{cwire\}}
C {lab_pin.sym} -200 1270 0 0 {name=l341 lab=b1}
C {lab_pin.sym} -200 1330 0 0 {name=l342 lab=vss}
C {cap.sym} -100 1300 0 0 {name=Cw22 value=\{cwire\}}
C {lab_pin.sym} -100 1270 0 0 {name=l343 lab=b2}
C {lab_pin.sym} -100 1330 0 0 {name=l344 lab=vss}
C {cap.sym} 0 1300 0 0 {name=Cw23 value=\{cwire\}}
C {lab_pin.sym} 0 1270 0 0 {name=l345 lab=bt}
C {lab_pin.sym} 0 1330 0 0 {name=l346 lab=vss}
C {cap.sym} 100 1300 0 0 {name=Cw24 value=\{cwire\}}
C {lab_pin.sym} 100 1270 0 0 {name=l347 lab=bc}
C {lab_pin.sym} 100 1330 0 0 {name=l348 lab=vss}
C {cap.sym} 200 1300 0 0 {name=Cw25 value=\{cwire\}}
C {lab_pin.sym} 200 1270 0 0 {name=l349 lab=z}
C {lab_pin.sym} 200 1330 0 0 {name=l350 lab=vss}
C {cap.sym} 300 1300 0 0 {name=Cw26 value=\{cwire\}}
C {lab_pin.sym} 300 1270 0 0 {name=l351 lab=za}
C {lab_pin.sym} 300 1330 0 0 {name=l352 lab=vss}
C {cap.sym} 400 1300 0 0 {name=Cw27 value=\{cwire\}}
C {lab_pin.sym} 400 1270 0 0 {name=l353 lab=zb}
C {lab_pin.sym} 400 1330 0 0 {name=l354 lab=vss}
C {cap.sym} 500 1300 0 0 {name=Cw28 value=\{cwire\}}
C {lab_pin.sym} 500 1270 0 0 {name=l355 lab=zc}
C {lab_pin.sym} 500 1330 0 0 {name=l356 lab=vss}
C {cap.sym} 600 1300 0 0 {name=Cw29 value=\{cwire\}}
C {lab_pin.sym} 600 1270 0 0 {name=l357 lab=zd}
C {lab_pin.sym} 600 1330 0 0 {name=l358 lab=vss}
C {cap.sym} 700 1300 0 0 {name=Cw30 value=\{cwire\}}
C {lab_pin.sym} 700 1270 0 0 {name=l359 lab=ze}
C {lab_pin.sym} 700 1330 0 0 {name=l360 lab=vss}
C {cap.sym} 800 1300 0 0 {name=Cw31 value=\{cwire\}}
C {lab_pin.sym} 800 1270 0 0 {name=l361 lab=zf}
C {lab_pin.sym} 800 1330 0 0 {name=l362 lab=vss}
C {cap.sym} 900 1300 0 0 {name=Cw32 value=\{cwire\}}
C {lab_pin.sym} 900 1270 0 0 {name=l363 lab=x}
C {lab_pin.sym} 900 1330 0 0 {name=l364 lab=vss}
C {cap.sym} 1000 1300 0 0 {name=Cw33 value=\{cwire\}}
C {lab_pin.sym} 1000 1270 0 0 {name=l365 lab=f1}
C {lab_pin.sym} 1000 1330 0 0 {name=l366 lab=vss}
