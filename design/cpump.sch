v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by design/draw/pfd_pump_filter.py} 0 -120 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_R.sym} 200 200 0 0 {name=x1}
C {lab_pin.sym} 200 160 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 160 200 0 0 {name=l3 lab=en}
C {lab_pin.sym} 240 200 0 0 {name=l4 lab=enb}
C {pfet.sym} 500 200 0 0 {name=NPR1 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 520 170 0 0 {name=l5 lab=npr1}
C {lab_pin.sym} 480 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 520 230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520 200 0 0 {name=l8 lab=vdd}
T {3 in series for output resistance, 16 fins for headroom at the top of the window} 550 140 0 0 0.2 0.2 {}
C {pfet.sym} 800 200 0 0 {name=NPR2 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=npr2}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 820 230 0 0 {name=l11 lab=npr1}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vdd}
C {pfet.sym} 1100 200 0 0 {name=NPR3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1120 170 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 1080 200 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1120 230 0 0 {name=l15 lab=npr2}
C {lab_pin.sym} 1120 200 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1400 200 0 0 {name=NNG model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 170 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 1380 200 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1420 230 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 1420 200 0 0 {name=l20 lab=vss}
T {gate TG opens the mirror while en is low} 1450 140 0 0 0.2 0.2 {}
C {pfet.sym} 1700 200 0 0 {name=NPG model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1720 170 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 1680 200 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 1720 230 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 1720 200 0 0 {name=l24 lab=vdd}
C {pfet.sym} 2000 200 0 0 {name=NPOFF model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 170 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 1980 200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 2020 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2020 200 0 0 {name=l28 lab=vdd}
T {holds the PMOS gates at vdd while en is low} 2050 140 0 0 0.2 0.2 {}
C {pfet.sym} 2300 200 0 0 {name=NPU1 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 2320 170 0 0 {name=l29 lab=npu1}
C {lab_pin.sym} 2280 200 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 2320 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2320 200 0 0 {name=l32 lab=vdd}
T {x6 of the diode, drawn as six fingers of each device} 2350 140 0 0 0.2 0.2 {}
C {pfet.sym} 200 460 0 0 {name=NPU2 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 220 430 0 0 {name=l33 lab=npu2}
C {lab_pin.sym} 180 460 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 220 490 0 0 {name=l35 lab=npu1}
C {lab_pin.sym} 220 460 0 0 {name=l36 lab=vdd}
C {pfet.sym} 500 460 0 0 {name=NPU3 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 520 430 0 0 {name=l37 lab=pa}
C {lab_pin.sym} 480 460 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 520 490 0 0 {name=l39 lab=npu2}
C {lab_pin.sym} 520 460 0 0 {name=l40 lab=vdd}
C {pfet.sym} 800 460 0 0 {name=NPS1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 820 430 0 0 {name=l41 lab=vctrl}
C {lab_pin.sym} 780 460 0 0 {name=l42 lab=upb}
C {lab_pin.sym} 820 490 0 0 {name=l43 lab=pa}
C {lab_pin.sym} 820 460 0 0 {name=l44 lab=vdd}
T {slvt, 16 fins, drops little where the source runs out of headroom} 850 400 0 0 0.2 0.2 {}
C {pfet.sym} 1100 460 0 0 {name=NPS2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1120 430 0 0 {name=l45 lab=dump}
C {lab_pin.sym} 1080 460 0 0 {name=l46 lab=up}
C {lab_pin.sym} 1120 490 0 0 {name=l47 lab=pa}
C {lab_pin.sym} 1120 460 0 0 {name=l48 lab=vdd}
T {steers the idle up current to dump} 1150 400 0 0 0.2 0.2 {}
C {pfet.sym} 1400 460 0 0 {name=NPC1 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1420 430 0 0 {name=l49 lab=npc1}
C {lab_pin.sym} 1380 460 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 1420 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1420 460 0 0 {name=l52 lab=vdd}
T {x1 copy feeds the NMOS diode} 1450 400 0 0 0.2 0.2 {}
C {pfet.sym} 1700 460 0 0 {name=NPC2 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1720 430 0 0 {name=l53 lab=npc2}
C {lab_pin.sym} 1680 460 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 1720 490 0 0 {name=l55 lab=npc1}
C {lab_pin.sym} 1720 460 0 0 {name=l56 lab=vdd}
C {pfet.sym} 2000 460 0 0 {name=NPC3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2020 430 0 0 {name=l57 lab=nd}
C {lab_pin.sym} 1980 460 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 2020 490 0 0 {name=l59 lab=npc2}
C {lab_pin.sym} 2020 460 0 0 {name=l60 lab=vdd}
C {nfet.sym} 2300 460 0 0 {name=NND1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2320 430 0 0 {name=l61 lab=nd}
C {lab_pin.sym} 2280 460 0 0 {name=l62 lab=nd}
C {lab_pin.sym} 2320 490 0 0 {name=l63 lab=nnd1}
C {lab_pin.sym} 2320 460 0 0 {name=l64 lab=vss}
T {3 in series, 8 fins, balances Idn against Iup at mid window} 2350 400 0 0 0.2 0.2 {}
C {nfet.sym} 200 720 0 0 {name=NND2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 220 690 0 0 {name=l65 lab=nnd1}
C {lab_pin.sym} 180 720 0 0 {name=l66 lab=nd}
C {lab_pin.sym} 220 750 0 0 {name=l67 lab=nnd2}
C {lab_pin.sym} 220 720 0 0 {name=l68 lab=vss}
C {nfet.sym} 500 720 0 0 {name=NND3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 690 0 0 {name=l69 lab=nnd2}
C {lab_pin.sym} 480 720 0 0 {name=l70 lab=nd}
C {lab_pin.sym} 520 750 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 720 0 0 {name=l72 lab=vss}
C {nfet.sym} 800 720 0 0 {name=NNOFF model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 690 0 0 {name=l73 lab=nd}
C {lab_pin.sym} 780 720 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 820 750 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=l76 lab=vss}
T {holds the NMOS gates at vss while en is low} 850 660 0 0 0.2 0.2 {}
C {nfet.sym} 1100 720 0 0 {name=NNU1 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1120 690 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 1080 720 0 0 {name=l78 lab=nd}
C {lab_pin.sym} 1120 750 0 0 {name=l79 lab=nnu1}
C {lab_pin.sym} 1120 720 0 0 {name=l80 lab=vss}
T {x6 of the diode, drawn as six fingers of each device} 1150 660 0 0 0.2 0.2 {}
C {nfet.sym} 1400 720 0 0 {name=NNU2 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1420 690 0 0 {name=l81 lab=nnu1}
C {lab_pin.sym} 1380 720 0 0 {name=l82 lab=nd}
C {lab_pin.sym} 1420 750 0 0 {name=l83 lab=nnu2}
C {lab_pin.sym} 1420 720 0 0 {name=l84 lab=vss}
C {nfet.sym} 1700 720 0 0 {name=NNU3 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1720 690 0 0 {name=l85 lab=nnu2}
C {lab_pin.sym} 1680 720 0 0 {name=l86 lab=nd}
C {lab_pin.sym} 1720 750 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1720 720 0 0 {name=l88 lab=vss}
C {nfet.sym} 2000 720 0 0 {name=NNS1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2020 690 0 0 {name=l89 lab=vctrl}
C {lab_pin.sym} 1980 720 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 2020 750 0 0 {name=l91 lab=nb}
C {lab_pin.sym} 2020 720 0 0 {name=l92 lab=vss}
T {slvt, 8 fins, strong at the bottom of the window where the sink needs headroom} 2050 660 0 0 0.2 0.2 {}
C {nfet.sym} 2300 720 0 0 {name=NNS2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2320 690 0 0 {name=l93 lab=dump}
C {lab_pin.sym} 2280 720 0 0 {name=l94 lab=dnb}
C {lab_pin.sym} 2320 750 0 0 {name=l95 lab=nb}
C {lab_pin.sym} 2320 720 0 0 {name=l96 lab=vss}
T {dump is shared, so it settles where the idle currents balance} 2350 660 0 0 0.2 0.2 {}
C {cap.sym} 200 980 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 200 950 0 0 {name=l97 lab=enb}
C {lab_pin.sym} 200 1010 0 0 {name=l98 lab=vss}
C {cap.sym} 500 980 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 500 950 0 0 {name=l99 lab=pg}
C {lab_pin.sym} 500 1010 0 0 {name=l100 lab=vss}
C {cap.sym} 800 980 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 800 950 0 0 {name=l101 lab=nd}
C {lab_pin.sym} 800 1010 0 0 {name=l102 lab=vss}
C {cap.sym} 1100 980 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 1100 950 0 0 {name=l103 lab=pa}
C {lab_pin.sym} 1100 1010 0 0 {name=l104 lab=vss}
C {cap.sym} 1400 980 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 1400 950 0 0 {name=l105 lab=nb}
C {lab_pin.sym} 1400 1010 0 0 {name=l106 lab=vss}
C {cap.sym} 1700 980 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 1700 950 0 0 {name=l107 lab=dump}
C {lab_pin.sym} 1700 1010 0 0 {name=l108 lab=vss}
C {cap.sym} 2000 980 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 2000 950 0 0 {name=l109 lab=npr1}
C {lab_pin.sym} 2000 1010 0 0 {name=l110 lab=vss}
C {cap.sym} 2300 980 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 2300 950 0 0 {name=l111 lab=npr2}
C {lab_pin.sym} 2300 1010 0 0 {name=l112 lab=vss}
C {cap.sym} 200 1240 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 200 1210 0 0 {name=l113 lab=npu1}
C {lab_pin.sym} 200 1270 0 0 {name=l114 lab=vss}
C {cap.sym} 500 1240 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 500 1210 0 0 {name=l115 lab=npu2}
C {lab_pin.sym} 500 1270 0 0 {name=l116 lab=vss}
C {cap.sym} 800 1240 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 800 1210 0 0 {name=l117 lab=npc1}
C {lab_pin.sym} 800 1270 0 0 {name=l118 lab=vss}
C {cap.sym} 1100 1240 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 1100 1210 0 0 {name=l119 lab=npc2}
C {lab_pin.sym} 1100 1270 0 0 {name=l120 lab=vss}
C {cap.sym} 1400 1240 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 1400 1210 0 0 {name=l121 lab=nnd1}
C {lab_pin.sym} 1400 1270 0 0 {name=l122 lab=vss}
C {cap.sym} 1700 1240 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 1700 1210 0 0 {name=l123 lab=nnd2}
C {lab_pin.sym} 1700 1270 0 0 {name=l124 lab=vss}
C {cap.sym} 2000 1240 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 2000 1210 0 0 {name=l125 lab=nnu1}
C {lab_pin.sym} 2000 1270 0 0 {name=l126 lab=vss}
C {cap.sym} 2300 1240 0 0 {name=Cw16 value=\{cwire\}}
C {lab_pin.sym} 2300 1210 0 0 {name=l127 lab=nnu2}
C {lab_pin.sym} 2300 1270 0 0 {name=l128 lab=vss}
C {ipin.sym} 0 200 0 0 {name=p1 lab=up}
C {ipin.sym} 0 240 0 0 {name=p2 lab=upb}
C {ipin.sym} 0 280 0 0 {name=p3 lab=dn}
C {ipin.sym} 0 320 0 0 {name=p4 lab=dnb}
C {ipin.sym} 0 360 0 0 {name=p5 lab=ibias}
C {iopin.sym} 0 400 0 0 {name=p6 lab=vctrl}
C {ipin.sym} 0 440 0 0 {name=p7 lab=en}
C {iopin.sym} 0 480 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 520 0 0 {name=p9 lab=vss}
