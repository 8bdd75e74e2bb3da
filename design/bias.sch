v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 0 -420 0 0 0.5 0.5 {}
T {Self-biased core with a start-up leg; vpreset from the core current on a diode. Every local net carries cwire to vss.
NPV[4:1], NPV[8:5] and NNV[4:1] are vectored instances: four equal fingers each.} 0 -360 0 0 0.25 0.25 {}
C {ipin.sym} 0 340 0 0 {name=p1 lab=en}
C {iopin.sym} 1900 280 0 0 {name=p2 lab=ibias_cp}
C {iopin.sym} 1900 320 0 0 {name=p3 lab=ibias_vco}
C {opin.sym} 1900 200 0 0 {name=p4 lab=vpreset}
C {iopin.sym} 0 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 640 0 1 {name=p6 lab=vss}

N 0 0 1900 0 {lab=vdd}
N 0 640 1900 640 {lab=vss}

T {enable} 0 -240 0 0 0.3 0.3 {}
T {NP5: en low turns the mirror off.
NN9: en low turns the pair off.
x1: enb for NN9.} 0 -190 0 0 0.2 0.2 {}
N 0 340 80 340 {lab=en}
N 80 340 120 340 {lab=en}
N 80 100 80 220 {lab=en}
N 80 220 80 340 {lab=en}
C {pfet.sym} 140 100 2 1 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 160 100 2 0 {name=l1 lab=vdd}
N 80 100 120 100 {lab=en}
N 160 0 160 70 {lab=vdd}
N 160 130 160 160 {lab=pgb}
C {lab_pin.sym} 160 160 2 0 {name=l2 lab=pgb}
C {INVx1_ASAP7_75t_R.sym} 160 340 0 0 {name=x1}
C {lab_pin.sym} 160 300 0 0 {name=l3 lab=vdd}
N 160 440 160 640 {lab=vss}
N 200 340 220 340 {lab=enb}
N 220 340 220 460 {lab=enb}
N 220 460 240 460 {lab=enb}
N 220 460 220 520 {lab=enb}
C {cap.sym} 220 550 0 0 {name=Cw1 value=\{cwire\}}
N 220 580 220 640 {lab=vss}
C {nfet.sym} 260 460 0 0 {name=NN9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 460 2 0 {name=l4 lab=vss}
N 280 490 280 640 {lab=vss}
N 280 430 280 400 {lab=ng}
C {lab_pin.sym} 280 400 2 0 {name=l5 lab=ng}

T {start-up} 380 -240 0 0 0.3 0.3 {}
T {R2 200k: weak pull-up, loses to NN5-NN6
once current flows.
NN5-NN6: sense the branch current, 4 fins.
NN7: kick into the PMOS mirror, 2 fins;
NN8: none while disabled.} 380 -190 0 0 0.2 0.2 {}
N 80 220 360 220 {lab=en}
N 360 220 360 340 {lab=en}
N 360 340 400 340 {lab=en}
C {nfet.sym} 420 340 0 0 {name=NN8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 340 2 0 {name=l6 lab=vss}
N 440 370 440 640 {lab=vss}
C {nfet.sym} 460 260 0 1 {name=NN7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 260 0 0 {name=l7 lab=vss}
N 440 290 440 300 {lab=nd}
N 440 300 440 310 {lab=nd}
N 440 300 500 300 {lab=nd}
C {cap.sym} 500 330 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 500 360 0 0 {name=l8 lab=vss}
N 440 230 440 180 {lab=pgb}
C {lab_pin.sym} 440 180 2 0 {name=l9 lab=pgb}
C {res.sym} 600 90 0 0 {name=R2 value=\{200k*rscale\}}
N 600 0 600 60 {lab=vdd}
N 600 120 600 160 {lab=st}
N 600 160 600 260 {lab=st}
N 600 260 600 350 {lab=st}
N 480 260 600 260 {lab=st}
N 540 160 600 160 {lab=st}
C {cap.sym} 540 190 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 540 220 0 0 {name=l10 lab=vss}
C {nfet.sym} 620 380 0 1 {name=NN5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 600 380 0 0 {name=l11 lab=vss}
C {nfet.sym} 620 460 0 1 {name=NN6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 600 460 0 0 {name=l12 lab=vss}
N 600 410 600 420 {lab=nc}
N 600 420 600 430 {lab=nc}
N 480 420 600 420 {lab=nc}
C {cap.sym} 480 450 0 0 {name=Cw10 value=\{cwire\}}
N 480 480 480 640 {lab=vss}
N 600 490 600 640 {lab=vss}
N 640 380 640 460 {lab=ng}
N 640 300 640 380 {lab=ng}

T {core} 720 -240 0 0 0.3 0.3 {}
T {NP1-NP4: 8 fins each, two in series against DIBL;
the mirror forces equal branch currents.
NN3-NN4: 32 fins, eight units against NN1-NN2;
the ratio sets the PTAT voltage on R1.
NN1-NN2: the unit side, 4 fins, two in series.
R1 9.5k: 10 uA a branch (osc bench, tt).} 720 -190 0 0 0.2 0.2 {}
N 640 300 720 300 {lab=ng}
N 720 300 840 300 {lab=ng}
C {cap.sym} 720 330 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 720 360 0 0 {name=l13 lab=vss}
C {pfet.sym} 860 60 2 0 {name=NP3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 840 60 0 0 {name=l14 lab=vdd}
N 840 0 840 30 {lab=vdd}
C {pfet.sym} 860 140 2 0 {name=NP4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 840 140 0 0 {name=l15 lab=vdd}
N 840 90 840 100 {lab=pc}
N 840 100 840 110 {lab=pc}
N 700 100 840 100 {lab=pc}
C {cap.sym} 700 130 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 700 160 0 0 {name=l16 lab=vss}
N 840 170 840 300 {lab=ng}
N 840 300 840 350 {lab=ng}
N 840 300 880 300 {lab=ng}
N 880 300 880 380 {lab=ng}
N 880 380 880 420 {lab=ng}
N 880 420 880 460 {lab=ng}
C {nfet.sym} 860 380 0 1 {name=NN1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 840 380 0 0 {name=l17 lab=vss}
C {nfet.sym} 860 460 0 1 {name=NN2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 840 460 0 0 {name=l18 lab=vss}
N 840 410 840 420 {lab=na}
N 840 420 840 430 {lab=na}
N 720 420 840 420 {lab=na}
C {cap.sym} 720 450 0 0 {name=Cw6 value=\{cwire\}}
N 720 480 720 640 {lab=vss}
N 840 490 840 640 {lab=vss}
N 880 60 880 140 {lab=pgb}
N 880 140 880 240 {lab=pgb}
N 880 240 1040 240 {lab=pgb}
N 880 420 1040 420 {lab=ng}
C {lab_wire.sym} 980 420 0 0 {name=l37 sig_type=std_logic lab=ng}
C {lab_wire.sym} 980 240 0 0 {name=l38 sig_type=std_logic lab=pgb}

C {pfet.sym} 1060 60 2 1 {name=NP1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1080 60 2 0 {name=l19 lab=vdd}
N 1080 0 1080 30 {lab=vdd}
C {pfet.sym} 1060 140 2 1 {name=NP2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1080 140 2 0 {name=l20 lab=vdd}
N 1080 90 1080 100 {lab=pa}
N 1080 100 1080 110 {lab=pa}
N 1080 100 1160 100 {lab=pa}
C {cap.sym} 1160 130 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 1160 160 2 0 {name=l21 lab=vss}
N 1040 60 1040 140 {lab=pgb}
N 1040 140 1040 240 {lab=pgb}
N 1040 240 1080 240 {lab=pgb}
N 1080 170 1080 240 {lab=pgb}
N 1080 240 1080 350 {lab=pgb}
C {nfet.sym} 1060 380 0 0 {name=NN3 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1080 380 2 0 {name=l22 lab=vss}
C {nfet.sym} 1060 460 0 0 {name=NN4 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1080 460 2 0 {name=l23 lab=vss}
N 1040 380 1040 420 {lab=ng}
N 1040 420 1040 460 {lab=ng}
N 1080 410 1080 420 {lab=nb}
N 1080 420 1080 430 {lab=nb}
N 1080 420 1140 420 {lab=nb}
C {cap.sym} 1140 450 0 0 {name=Cw7 value=\{cwire\}}
N 1140 480 1140 640 {lab=vss}
N 1080 490 1080 500 {lab=nr}
N 1080 500 1080 510 {lab=nr}
N 1000 500 1080 500 {lab=nr}
C {res.sym} 1080 540 0 0 {name=R1 value=\{9.5k*rscale\}}
N 1080 570 1080 640 {lab=vss}
C {cap.sym} 1000 530 0 0 {name=Cw8 value=\{cwire\}}
N 1000 560 1000 640 {lab=vss}
N 1080 240 1200 240 {lab=pgb}
N 1200 240 1280 240 {lab=pgb}
N 1200 240 1200 260 {lab=pgb}
C {cap.sym} 1200 290 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 1200 320 0 0 {name=l24 lab=vss}

T {vpreset} 1240 -240 0 0 0.3 0.3 {}
T {NPV[4:1], NPV[8:5]: the core current four times,
four fingers of the 8-fin pair NP1-NP2.
NNV[4:1]: slvt diode, four fingers of 3 fins at
10 uA each: 0.253 to 0.261 V at every corner, as the
threshold falls with heat while the core current rises;
53 to 61 mV over the window's bottom cover a 70 mV supply
rise or 40 K of heating after lock. Four fingers halve
the offset (11 mV a sigma with one) and charge the
filter four times as fast (osc bench).} 1240 -190 0 0 0.2 0.2 {}
C {pfet.sym} 1300 60 2 1 {name=NPV[4:1] model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1320 60 2 0 {name=l25 lab=vdd}
N 1320 0 1320 30 {lab=vdd}
C {pfet.sym} 1300 140 2 1 {name=NPV[8:5] model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1320 140 2 0 {name=l26 lab=vdd}
N 1280 60 1280 140 {lab=pgb}
N 1280 140 1280 240 {lab=pgb}
N 1320 90 1320 100 {lab=pv}
N 1320 100 1320 110 {lab=pv}
N 1320 100 1380 100 {lab=pv}
C {cap.sym} 1380 130 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 1380 160 2 0 {name=l27 lab=vss}
N 1320 170 1320 200 {lab=vpreset}
N 1320 200 1320 320 {lab=vpreset}
N 1320 320 1320 350 {lab=vpreset}
N 1280 320 1320 320 {lab=vpreset}
N 1280 320 1280 380 {lab=vpreset}
C {nfet.sym} 1300 380 0 0 {name=NNV[4:1] model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1320 380 2 0 {name=l28 lab=vss}
N 1320 410 1320 640 {lab=vss}
N 1320 200 1900 200 {lab=vpreset}

T {outputs} 1600 -240 0 0 0.3 0.3 {}
T {NN10-NN11: 10 uA to the pump reference,
two in series for output resistance.
NN12-NN13: fixed part of the ring current,
slvt and degenerated like the V-to-I so
Kvco/f holds over corners.
R5 9k: 11.1 uA at tt; the slowest band at
vpreset 3.86 GHz at ff_cold (osc bench).} 1600 -190 0 0 0.2 0.2 {}
C {nfet.sym} 1460 380 0 0 {name=NN10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1480 380 2 0 {name=l29 lab=vss}
C {nfet.sym} 1460 460 0 0 {name=NN11 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1480 460 2 0 {name=l30 lab=vss}
N 1440 380 1440 420 {lab=ng}
N 1440 420 1440 460 {lab=ng}
N 1420 420 1440 420 {lab=ng}
C {lab_pin.sym} 1420 420 0 0 {name=l31 lab=ng}
N 1480 350 1480 280 {lab=ibias_cp}
N 1480 280 1900 280 {lab=ibias_cp}
N 1480 410 1480 420 {lab=ne}
N 1480 420 1480 430 {lab=ne}
N 1480 420 1540 420 {lab=ne}
C {cap.sym} 1540 450 0 0 {name=Cw12 value=\{cwire\}}
N 1540 480 1540 640 {lab=vss}
N 1480 490 1480 640 {lab=vss}

C {nfet.sym} 1700 380 0 0 {name=NN12 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1720 380 2 0 {name=l33 lab=vss}
C {nfet.sym} 1700 460 0 0 {name=NN13 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1720 460 2 0 {name=l34 lab=vss}
N 1680 380 1680 420 {lab=ng}
N 1680 420 1680 460 {lab=ng}
N 1660 420 1680 420 {lab=ng}
C {lab_pin.sym} 1660 420 0 0 {name=l35 lab=ng}
N 1720 350 1720 320 {lab=ibias_vco}
N 1720 320 1900 320 {lab=ibias_vco}
N 1720 410 1720 420 {lab=nf}
N 1720 420 1720 430 {lab=nf}
N 1720 420 1780 420 {lab=nf}
C {cap.sym} 1780 450 0 0 {name=Cw13 value=\{cwire\}}
N 1780 480 1780 640 {lab=vss}
N 1720 490 1720 500 {lab=nrf}
N 1720 500 1720 510 {lab=nrf}
N 1640 500 1720 500 {lab=nrf}
C {res.sym} 1720 540 0 0 {name=R5 value=\{9k*rscale\}}
N 1720 570 1720 640 {lab=vss}
C {cap.sym} 1640 530 0 0 {name=Cw14 value=\{cwire\}}
N 1640 560 1640 640 {lab=vss}
