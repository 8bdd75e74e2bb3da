v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by design/draw/vco_leaves.py} -400 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ibias_vco}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {opin.sym} -400 120 0 0 {name=p4 lab=vring}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ra}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias_vco}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {mirror reference, three in series for output resistance} 40 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 100 0 0 {name=NP2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=rb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ibias_vco}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=ra}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=NP3 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=ibias_vco}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=ibias_vco}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=rb}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
C {pfet.sym} 400 0 0 0 {name=NP4 model=pmos_slvt l=20n nfin=160}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=oa}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=ibias_vco}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vdd}
T {ratio 20 to the reference, three in series keep supply pushing low (osc bench, tt)} 440 -10 0 0 0.2 0.2 {}
C {pfet.sym} 400 100 0 0 {name=NP5 model=pmos_slvt l=20n nfin=160}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=ob}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=ibias_vco}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=oa}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=vdd}
C {pfet.sym} 400 200 0 0 {name=NP6 model=pmos_slvt l=20n nfin=160}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=vring}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=ibias_vco}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=ob}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
C {pfet.sym} 800 0 0 0 {name=NP7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=ibias_vco}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=vdd}
T {en low turns the source off} 840 -10 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_R.sym} 800 150 0 0 {name=x1}
C {lab_pin.sym} 800 110 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 800 250 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 760 150 0 0 {name=l31 lab=en}
C {lab_pin.sym} 840 150 0 0 {name=l32 lab=enb}
C {nfet.sym} 800 350 0 0 {name=NN7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 320 0 0 {name=l33 lab=vring}
C {lab_pin.sym} 780 350 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 820 380 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 350 0 0 {name=l36 lab=vss}
T {en low holds the ring at vss} 840 340 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=NN1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 370 0 0 {name=l37 lab=ibias_vco}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l39 lab=va}
C {lab_pin.sym} 20 400 0 0 {name=l40 lab=vss}
T {en low opens the V-to-I leg} 40 390 0 0 0.2 0.2 {}
C {nfet.sym} 0 500 0 0 {name=NN2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=va}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=vctrl}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=vb}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=vss}
T {V-to-I, two in series for output resistance} 40 490 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=NN3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=vb}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=vctrl}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=vs}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vss}
C {res.sym} 20 730 0 0 {name=R1 value=\{31k*rscale\}}
C {lab_pin.sym} 20 700 0 0 {name=l49 lab=vs}
C {lab_pin.sym} 20 760 0 0 {name=l50 lab=vss}
T {degeneration sets Kvco, 31k keeps the band overlap above 30 percent at ss_hot after the ISF resizing (osc bench)} 60 720 0 0 0.2 0.2 {}
C {cap.sym} 0 900 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 0 870 0 0 {name=l51 lab=ra}
C {lab_pin.sym} 0 930 0 0 {name=l52 lab=vss}
C {cap.sym} 120 900 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 120 870 0 0 {name=l53 lab=rb}
C {lab_pin.sym} 120 930 0 0 {name=l54 lab=vss}
C {cap.sym} 240 900 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 240 870 0 0 {name=l55 lab=oa}
C {lab_pin.sym} 240 930 0 0 {name=l56 lab=vss}
C {cap.sym} 360 900 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 360 870 0 0 {name=l57 lab=ob}
C {lab_pin.sym} 360 930 0 0 {name=l58 lab=vss}
C {cap.sym} 480 900 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 480 870 0 0 {name=l59 lab=enb}
C {lab_pin.sym} 480 930 0 0 {name=l60 lab=vss}
C {cap.sym} 600 900 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 600 870 0 0 {name=l61 lab=va}
C {lab_pin.sym} 600 930 0 0 {name=l62 lab=vss}
C {cap.sym} 720 900 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 720 870 0 0 {name=l63 lab=vb}
C {lab_pin.sym} 720 930 0 0 {name=l64 lab=vss}
C {cap.sym} 840 900 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 840 870 0 0 {name=l65 lab=vs}
C {lab_pin.sym} 840 930 0 0 {name=l66 lab=vss}
