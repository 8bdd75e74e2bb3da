v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=q}
C {opin.sym} -400 80 0 0 {name=p3 lab=qb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=state}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins, x rises through two p devices in series} 40 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 100 0 0 {name=NP2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=x}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=a}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
T {1 fin keeps the clk load at 4 fins, still toggles at 12 GHz at ss_hot} 40 90 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=NN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=state}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {1 fin, x falls only after y has evaluated} 40 190 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vdd}
T {1 fin, y has the whole clk-low phase to precharge} 440 -10 0 0 0.2 0.2 {}
C {nfet.sym} 400 100 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=y}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=x}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=b}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=vss}
T {2 fins, the y fall starts the clk to q delay} 440 90 0 0 0.2 0.2 {}
C {nfet.sym} 400 200 0 0 {name=NN3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=b}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
T {1 fin clocked foot, clk load} 440 190 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=NP4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=state}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=y}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=vdd}
T {2 fins, drives state and the output inverter} 840 -10 0 0 0.2 0.2 {}
C {nfet.sym} 800 100 0 0 {name=NN4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 70 0 0 {name=l29 lab=state}
C {lab_pin.sym} 780 100 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 820 130 0 0 {name=l31 lab=c}
C {lab_pin.sym} 820 100 0 0 {name=l32 lab=vss}
T {1 fin clocked, clk load} 840 90 0 0 0.2 0.2 {}
C {nfet.sym} 800 200 0 0 {name=NN5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=c}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=y}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {2 fins, in series with NN4} 840 190 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=q}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=state}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=vdd}
T {keeps the next clock load off the dynamic state node} 1240 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1200 100 0 0 {name=NN6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 70 0 0 {name=l41 lab=q}
C {lab_pin.sym} 1180 100 0 0 {name=l42 lab=state}
C {lab_pin.sym} 1220 130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l44 lab=vss}
T {1 fin, the q fall is not on the clk to q path} 1240 90 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=NP6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1620 30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l48 lab=vdd}
T {complement, drives the fb buffer} 1640 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1600 100 0 0 {name=NN7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 70 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 1580 100 0 0 {name=l50 lab=q}
C {lab_pin.sym} 1620 130 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l52 lab=vss}
T {1 fin, drives only a gate or the fb buffer} 1640 90 0 0 0.2 0.2 {}
C {cap.sym} 2000 100 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 2000 70 0 0 {name=l53 lab=a}
C {lab_pin.sym} 2000 130 0 0 {name=l54 lab=vss}
C {cap.sym} 2100 100 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 2100 70 0 0 {name=l55 lab=x}
C {lab_pin.sym} 2100 130 0 0 {name=l56 lab=vss}
C {cap.sym} 2200 100 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 2200 70 0 0 {name=l57 lab=b}
C {lab_pin.sym} 2200 130 0 0 {name=l58 lab=vss}
C {cap.sym} 2300 100 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 2300 70 0 0 {name=l59 lab=y}
C {lab_pin.sym} 2300 130 0 0 {name=l60 lab=vss}
C {cap.sym} 2400 100 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 2400 70 0 0 {name=l61 lab=c}
C {lab_pin.sym} 2400 130 0 0 {name=l62 lab=vss}
C {cap.sym} 2500 100 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 2500 70 0 0 {name=l63 lab=state}
C {lab_pin.sym} 2500 130 0 0 {name=l64 lab=vss}
C {cap.sym} 2600 100 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 2600 70 0 0 {name=l65 lab=q}
C {lab_pin.sym} 2600 130 0 0 {name=l66 lab=vss}
C {cap.sym} 2700 100 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 2700 70 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 2700 130 0 0 {name=l68 lab=vss}
