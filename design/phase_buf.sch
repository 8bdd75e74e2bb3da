v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by design/draw/phase_buf.py} 0 -120 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -170 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=t0}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=t1}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=t2}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=t3}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=t4}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p9 lab=vss}
C {cap.sym} 0 0 0 0 {name=CC1 value=\{2.5f*cscale\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=coupled}
T {2.5 fF passes about 3/4 of the ring swing and loads the ring node with 0.6 to 0.75 fF (buf bench)} 40 -10 0 0 0.2 0.2 {}
C {res.sym} 0 200 0 0 {name=RF1 value=\{200k*rscale\}}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=stage1}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=coupled}
T {Ideal resistor rather than an off device, so the bias corner follows rscale alone. 200 kohm gives a bias time constant near 0.35 ns, so the coupling corner sits near 0.5 GHz, well under 4 GHz} 40 190 0 0 0.2 0.2 {}
C {pfet.sym} 200 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=stage1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=coupled}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {p:n of 4:3 puts the trip point near vdd/2 at every corner, duty 49.5 to 50.3% (buf bench)} 260 -10 0 0 0.2 0.2 {}
C {nfet.sym} 200 150 0 0 {name=NN1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 120 0 0 {name=l9 lab=stage1}
C {lab_pin.sym} 180 150 0 0 {name=l10 lab=coupled}
C {lab_pin.sym} 220 180 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 150 0 0 {name=l12 lab=vss}
C {pfet.sym} 600 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=15}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=trimmed}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 600 150 0 0 {name=NN2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 620 120 0 0 {name=l17 lab=trimmed}
C {lab_pin.sym} 580 150 0 0 {name=l18 lab=stage1}
C {lab_pin.sym} 620 180 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l20 lab=vss}
T {Drives the trim node. 12 and 15 fins set the trim step near 0.3 ps at tt (buf bench)} 660 140 0 0 0.2 0.2 {}
C {pfet.sym} 1000 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=stage3}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=trimmed}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 1000 150 0 0 {name=NN3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 120 0 0 {name=l25 lab=stage3}
C {lab_pin.sym} 980 150 0 0 {name=l26 lab=trimmed}
C {lab_pin.sym} 1020 180 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1020 150 0 0 {name=l28 lab=vss}
T {Kept small so the trim node carries little fixed load} 1060 140 0 0 0.2 0.2 {}
C {pfet.sym} 1400 0 0 0 {name=NP4 model=pmos_lvt l=20n nfin=15}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=stage3}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {nfet.sym} 1400 150 0 0 {name=NN4 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1420 120 0 0 {name=l33 lab=out}
C {lab_pin.sym} 1380 150 0 0 {name=l34 lab=stage3}
C {lab_pin.sym} 1420 180 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1420 150 0 0 {name=l36 lab=vss}
T {Drives 20 fF plus the divider clock input} 1460 140 0 0 0.2 0.2 {}
C {pfet.sym} 0 500 0 0 {name=NPB0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 470 0 0 {name=l37 lab=t0_b}
C {lab_pin.sym} -20 500 0 0 {name=l38 lab=t0}
C {lab_pin.sym} 20 530 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l40 lab=vdd}
T {Static complement of the bit, one fin each} 60 490 0 0 0.2 0.2 {}
C {nfet.sym} 0 650 0 0 {name=NNB0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 620 0 0 {name=l41 lab=t0_b}
C {lab_pin.sym} -20 650 0 0 {name=l42 lab=t0}
C {lab_pin.sym} 20 680 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 650 0 0 {name=l44 lab=vss}
C {nfet.sym} 0 800 0 0 {name=NNS0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l45 lab=trimmed}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=t0}
C {lab_pin.sym} 20 830 0 0 {name=l47 lab=load0}
C {lab_pin.sym} 20 800 0 0 {name=l48 lab=vss}
C {pfet.sym} 0 950 0 0 {name=NPS0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 920 0 0 {name=l49 lab=trimmed}
C {lab_pin.sym} -20 950 0 0 {name=l50 lab=t0_b}
C {lab_pin.sym} 20 980 0 0 {name=l51 lab=load0}
C {lab_pin.sym} 20 950 0 0 {name=l52 lab=vdd}
C {nfet.sym} 0 1100 0 0 {name=NNK0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1070 0 0 {name=l53 lab=load0}
C {lab_pin.sym} -20 1100 0 0 {name=l54 lab=t0_b}
C {lab_pin.sym} 20 1130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l56 lab=vss}
T {Holds an unselected capacitor at vss so its node never floats. Fins follow the bit weight to keep the bits binary} 60 1090 0 0 0.2 0.2 {}
C {cap.sym} 150 1250 0 0 {name=CT0 value=\{0.07f*cscale\}}
C {lab_pin.sym} 150 1220 0 0 {name=l57 lab=load0}
C {lab_pin.sym} 150 1280 0 0 {name=l58 lab=vss}
T {Each capacitor is its weight times 0.22 fF less one cwire, so every bit stays binary. Bits 3 and 4 carry 5% and 12% more to offset the smaller step at high load (buf bench sweep)} 190 1240 0 0 0.2 0.2 {}
C {pfet.sym} 400 500 0 0 {name=NPB1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 470 0 0 {name=l59 lab=t1_b}
C {lab_pin.sym} 380 500 0 0 {name=l60 lab=t1}
C {lab_pin.sym} 420 530 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 420 500 0 0 {name=l62 lab=vdd}
C {nfet.sym} 400 650 0 0 {name=NNB1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 620 0 0 {name=l63 lab=t1_b}
C {lab_pin.sym} 380 650 0 0 {name=l64 lab=t1}
C {lab_pin.sym} 420 680 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 420 650 0 0 {name=l66 lab=vss}
C {nfet.sym} 400 800 0 0 {name=NNS1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 770 0 0 {name=l67 lab=trimmed}
C {lab_pin.sym} 380 800 0 0 {name=l68 lab=t1}
C {lab_pin.sym} 420 830 0 0 {name=l69 lab=load1}
C {lab_pin.sym} 420 800 0 0 {name=l70 lab=vss}
C {pfet.sym} 400 950 0 0 {name=NPS1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 920 0 0 {name=l71 lab=trimmed}
C {lab_pin.sym} 380 950 0 0 {name=l72 lab=t1_b}
C {lab_pin.sym} 420 980 0 0 {name=l73 lab=load1}
C {lab_pin.sym} 420 950 0 0 {name=l74 lab=vdd}
C {nfet.sym} 400 1100 0 0 {name=NNK1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1070 0 0 {name=l75 lab=load1}
C {lab_pin.sym} 380 1100 0 0 {name=l76 lab=t1_b}
C {lab_pin.sym} 420 1130 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 420 1100 0 0 {name=l78 lab=vss}
C {cap.sym} 550 1250 0 0 {name=CT1 value=\{0.29f*cscale\}}
C {lab_pin.sym} 550 1220 0 0 {name=l79 lab=load1}
C {lab_pin.sym} 550 1280 0 0 {name=l80 lab=vss}
C {pfet.sym} 800 500 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 470 0 0 {name=l81 lab=t2_b}
C {lab_pin.sym} 780 500 0 0 {name=l82 lab=t2}
C {lab_pin.sym} 820 530 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 820 500 0 0 {name=l84 lab=vdd}
C {nfet.sym} 800 650 0 0 {name=NNB2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 620 0 0 {name=l85 lab=t2_b}
C {lab_pin.sym} 780 650 0 0 {name=l86 lab=t2}
C {lab_pin.sym} 820 680 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 650 0 0 {name=l88 lab=vss}
C {nfet.sym} 800 800 0 0 {name=NNS2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 770 0 0 {name=l89 lab=trimmed}
C {lab_pin.sym} 780 800 0 0 {name=l90 lab=t2}
C {lab_pin.sym} 820 830 0 0 {name=l91 lab=load2}
C {lab_pin.sym} 820 800 0 0 {name=l92 lab=vss}
C {pfet.sym} 800 950 0 0 {name=NPS2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 920 0 0 {name=l93 lab=trimmed}
C {lab_pin.sym} 780 950 0 0 {name=l94 lab=t2_b}
C {lab_pin.sym} 820 980 0 0 {name=l95 lab=load2}
C {lab_pin.sym} 820 950 0 0 {name=l96 lab=vdd}
C {nfet.sym} 800 1100 0 0 {name=NNK2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 1070 0 0 {name=l97 lab=load2}
C {lab_pin.sym} 780 1100 0 0 {name=l98 lab=t2_b}
C {lab_pin.sym} 820 1130 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 820 1100 0 0 {name=l100 lab=vss}
C {cap.sym} 950 1250 0 0 {name=CT2 value=\{0.73f*cscale\}}
C {lab_pin.sym} 950 1220 0 0 {name=l101 lab=load2}
C {lab_pin.sym} 950 1280 0 0 {name=l102 lab=vss}
C {pfet.sym} 1200 500 0 0 {name=NPB3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 470 0 0 {name=l103 lab=t3_b}
C {lab_pin.sym} 1180 500 0 0 {name=l104 lab=t3}
C {lab_pin.sym} 1220 530 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l106 lab=vdd}
C {nfet.sym} 1200 650 0 0 {name=NNB3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 620 0 0 {name=l107 lab=t3_b}
C {lab_pin.sym} 1180 650 0 0 {name=l108 lab=t3}
C {lab_pin.sym} 1220 680 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1220 650 0 0 {name=l110 lab=vss}
C {nfet.sym} 1200 800 0 0 {name=NNS3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 770 0 0 {name=l111 lab=trimmed}
C {lab_pin.sym} 1180 800 0 0 {name=l112 lab=t3}
C {lab_pin.sym} 1220 830 0 0 {name=l113 lab=load3}
C {lab_pin.sym} 1220 800 0 0 {name=l114 lab=vss}
C {pfet.sym} 1200 950 0 0 {name=NPS3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 920 0 0 {name=l115 lab=trimmed}
C {lab_pin.sym} 1180 950 0 0 {name=l116 lab=t3_b}
C {lab_pin.sym} 1220 980 0 0 {name=l117 lab=load3}
C {lab_pin.sym} 1220 950 0 0 {name=l118 lab=vdd}
C {nfet.sym} 1200 1100 0 0 {name=NNK3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 1070 0 0 {name=l119 lab=load3}
C {lab_pin.sym} 1180 1100 0 0 {name=l120 lab=t3_b}
C {lab_pin.sym} 1220 1130 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1220 1100 0 0 {name=l122 lab=vss}
C {cap.sym} 1350 1250 0 0 {name=CT3 value=\{1.7f*cscale\}}
C {lab_pin.sym} 1350 1220 0 0 {name=l123 lab=load3}
C {lab_pin.sym} 1350 1280 0 0 {name=l124 lab=vss}
C {pfet.sym} 1600 500 0 0 {name=NPB4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 470 0 0 {name=l125 lab=t4_b}
C {lab_pin.sym} 1580 500 0 0 {name=l126 lab=t4}
C {lab_pin.sym} 1620 530 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1620 500 0 0 {name=l128 lab=vdd}
C {nfet.sym} 1600 650 0 0 {name=NNB4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 620 0 0 {name=l129 lab=t4_b}
C {lab_pin.sym} 1580 650 0 0 {name=l130 lab=t4}
C {lab_pin.sym} 1620 680 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1620 650 0 0 {name=l132 lab=vss}
C {nfet.sym} 1600 800 0 0 {name=NNS4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 770 0 0 {name=l133 lab=trimmed}
C {lab_pin.sym} 1580 800 0 0 {name=l134 lab=t4}
C {lab_pin.sym} 1620 830 0 0 {name=l135 lab=load4}
C {lab_pin.sym} 1620 800 0 0 {name=l136 lab=vss}
T {Transmission gates so both edges see the same switched load. Fins follow the bit weight} 1660 790 0 0 0.2 0.2 {}
C {pfet.sym} 1600 950 0 0 {name=NPS4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 920 0 0 {name=l137 lab=trimmed}
C {lab_pin.sym} 1580 950 0 0 {name=l138 lab=t4_b}
C {lab_pin.sym} 1620 980 0 0 {name=l139 lab=load4}
C {lab_pin.sym} 1620 950 0 0 {name=l140 lab=vdd}
C {nfet.sym} 1600 1100 0 0 {name=NNK4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 1070 0 0 {name=l141 lab=load4}
C {lab_pin.sym} 1580 1100 0 0 {name=l142 lab=t4_b}
C {lab_pin.sym} 1620 1130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=l144 lab=vss}
C {cap.sym} 1750 1250 0 0 {name=CT4 value=\{3.79f*cscale\}}
C {lab_pin.sym} 1750 1220 0 0 {name=l145 lab=load4}
C {lab_pin.sym} 1750 1280 0 0 {name=l146 lab=vss}
C {cap.sym} 2200 0 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 2200 -30 0 0 {name=l147 lab=coupled}
C {lab_pin.sym} 2200 30 0 0 {name=l148 lab=vss}
C {cap.sym} 2320 0 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 2320 -30 0 0 {name=l149 lab=stage1}
C {lab_pin.sym} 2320 30 0 0 {name=l150 lab=vss}
C {cap.sym} 2440 0 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 2440 -30 0 0 {name=l151 lab=trimmed}
C {lab_pin.sym} 2440 30 0 0 {name=l152 lab=vss}
C {cap.sym} 2560 0 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 2560 -30 0 0 {name=l153 lab=stage3}
C {lab_pin.sym} 2560 30 0 0 {name=l154 lab=vss}
C {cap.sym} 2680 0 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 2680 -30 0 0 {name=l155 lab=t0_b}
C {lab_pin.sym} 2680 30 0 0 {name=l156 lab=vss}
C {cap.sym} 2800 0 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 2800 -30 0 0 {name=l157 lab=t1_b}
C {lab_pin.sym} 2800 30 0 0 {name=l158 lab=vss}
C {cap.sym} 2920 0 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 2920 -30 0 0 {name=l159 lab=t2_b}
C {lab_pin.sym} 2920 30 0 0 {name=l160 lab=vss}
C {cap.sym} 2200 150 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 2200 120 0 0 {name=l161 lab=t3_b}
C {lab_pin.sym} 2200 180 0 0 {name=l162 lab=vss}
C {cap.sym} 2320 150 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 2320 120 0 0 {name=l163 lab=t4_b}
C {lab_pin.sym} 2320 180 0 0 {name=l164 lab=vss}
C {cap.sym} 2440 150 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 2440 120 0 0 {name=l165 lab=load0}
C {lab_pin.sym} 2440 180 0 0 {name=l166 lab=vss}
C {cap.sym} 2560 150 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 2560 120 0 0 {name=l167 lab=load1}
C {lab_pin.sym} 2560 180 0 0 {name=l168 lab=vss}
C {cap.sym} 2680 150 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 2680 120 0 0 {name=l169 lab=load2}
C {lab_pin.sym} 2680 180 0 0 {name=l170 lab=vss}
C {cap.sym} 2800 150 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 2800 120 0 0 {name=l171 lab=load3}
C {lab_pin.sym} 2800 180 0 0 {name=l172 lab=vss}
C {cap.sym} 2920 150 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 2920 120 0 0 {name=l173 lab=load4}
C {lab_pin.sym} 2920 180 0 0 {name=l174 lab=vss}
