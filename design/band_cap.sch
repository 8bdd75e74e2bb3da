v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band capacitor bank} 40 -540 0 0 0.5 0.5 {}
T {Switched capacitors from node to vss: three binary legs on b0, b1 and b2, and three legs that a
switch pair in series decodes, so that the eight codes step geometrically. The four instances on the
ring's nodes share one code. Every local net carries cwire to vss.} 40 -480 0 0 0.25 0.25 {}
C {iopin.sym} 1400 -220 0 0 {name=p1 lab=node}
C {ipin.sym} 40 40 0 0 {name=p2 lab=b0}
C {ipin.sym} 40 -40 0 0 {name=p3 lab=b1}
C {ipin.sym} 40 -100 0 0 {name=p4 lab=b2}
C {iopin.sym} 40 140 0 1 {name=p5 lab=vss}

N 200 -220 420 -220 {lab=node}
N 420 -220 640 -220 {lab=node}
N 640 -220 860 -220 {lab=node}
N 860 -220 1080 -220 {lab=node}
N 1080 -220 1300 -220 {lab=node}
N 1300 -220 1400 -220 {lab=node}

N 40 140 40 70 {lab=vss}
N 40 70 200 70 {lab=vss}
N 200 70 280 70 {lab=vss}
N 280 70 420 70 {lab=vss}
N 420 70 500 70 {lab=vss}
N 500 70 640 70 {lab=vss}
N 640 70 720 70 {lab=vss}
N 720 70 860 70 {lab=vss}
N 860 70 940 70 {lab=vss}
N 940 70 1080 70 {lab=vss}
N 1080 70 1160 70 {lab=vss}
N 1160 70 1300 70 {lab=vss}
N 1300 70 1380 70 {lab=vss}

T {binary legs, one bit each} 160 -390 0 0 0.3 0.3 {}
T {C1 2.74f, b0: LSB, steps of 9.5
percent, under 0.7 of a band span
at ss_hot (osc bench).
NN1 4 fins: R_on C near 4 ps} 160 -350 0 0 0.2 0.2 {}
N 200 -220 200 -180 {lab=node}
C {cap.sym} 200 -150 0 0 {name=C1 value=\{2.74f*cscale\}}
N 200 -120 200 10 {lab=x0}
C {nfet.sym} 180 40 0 0 {name=NN1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 200 40 0 1 {name=l1 lab=vss}
N 40 40 160 40 {lab=b0}
N 200 10 280 10 {lab=x0}
C {lab_wire.sym} 260 10 0 0 {name=l2 lab=x0}
C {cap.sym} 280 40 0 0 {name=Cw1 value=\{cwire\}}

T {C2 5.73f, b1: 2.1 LSB.
NN2 8 fins: scaled with C2} 380 -350 0 0 0.2 0.2 {}
N 420 -220 420 -180 {lab=node}
C {cap.sym} 420 -150 0 0 {name=C2 value=\{5.73f*cscale\}}
N 420 -120 420 10 {lab=x1}
C {nfet.sym} 400 40 0 0 {name=NN2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 40 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 380 40 0 0 {name=l4 lab=b1}
N 420 10 500 10 {lab=x1}
C {lab_wire.sym} 480 10 0 0 {name=l5 lab=x1}
C {cap.sym} 500 40 0 0 {name=Cw2 value=\{cwire\}}

T {C3 12.6f, b2: 4.6 LSB.
NN3 16 fins: scaled with C3} 600 -350 0 0 0.2 0.2 {}
N 640 -220 640 -180 {lab=node}
C {cap.sym} 640 -150 0 0 {name=C3 value=\{12.6f*cscale\}}
N 640 -120 640 10 {lab=x2}
C {nfet.sym} 620 40 0 0 {name=NN3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 640 40 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 600 40 0 0 {name=l7 lab=b2}
N 640 10 720 10 {lab=x2}
C {lab_wire.sym} 700 10 0 0 {name=l8 lab=x2}
C {cap.sym} 720 40 0 0 {name=Cw3 value=\{cwire\}}

T {decoded legs: they make the steps geometric} 820 -390 0 0 0.3 0.3 {}
T {C4 0.55f: added in codes 3
and 7. NN4-NN5 2 fins: the
pair in series decodes b0
and b1} 820 -350 0 0 0.2 0.2 {}
N 860 -220 860 -180 {lab=node}
C {cap.sym} 860 -150 0 0 {name=C4 value=\{0.55f*cscale\}}
N 860 -120 860 -70 {lab=x3}
N 860 -120 940 -120 {lab=x3}
C {lab_wire.sym} 920 -120 0 0 {name=l9 lab=x3}
C {cap.sym} 940 -90 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 940 -60 0 1 {name=l10 lab=vss}
C {nfet.sym} 840 -40 0 0 {name=NN4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 -40 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 -40 0 0 {name=l12 lab=b0}
N 860 -10 860 10 {lab=x3_0}
C {nfet.sym} 840 40 0 0 {name=NN5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 40 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 820 40 0 0 {name=l14 lab=b1}
N 860 10 940 10 {lab=x3_0}
C {lab_wire.sym} 920 10 0 0 {name=l15 lab=x3_0}
C {cap.sym} 940 40 0 0 {name=Cw5 value=\{cwire\}}

T {C5 1.21f: added in codes 5
and 7. NN6-NN7 4 fins: the
pair decodes b0 and b2} 1040 -350 0 0 0.2 0.2 {}
N 1080 -220 1080 -180 {lab=node}
C {cap.sym} 1080 -150 0 0 {name=C5 value=\{1.21f*cscale\}}
N 1080 -120 1080 -70 {lab=x4}
N 1080 -120 1160 -120 {lab=x4}
C {lab_wire.sym} 1140 -120 0 0 {name=l16 lab=x4}
C {cap.sym} 1160 -90 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 1160 -60 0 1 {name=l17 lab=vss}
C {nfet.sym} 1060 -40 0 0 {name=NN6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1080 -40 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1040 -40 0 0 {name=l19 lab=b0}
N 1080 -10 1080 10 {lab=x4_0}
C {nfet.sym} 1060 40 0 0 {name=NN7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1080 40 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1040 40 0 0 {name=l21 lab=b2}
N 1080 10 1160 10 {lab=x4_0}
C {lab_wire.sym} 1140 10 0 0 {name=l22 lab=x4_0}
C {cap.sym} 1160 40 0 0 {name=Cw7 value=\{cwire\}}

T {C6 2.53f: added in codes 6
and 7. NN8-NN9 6 fins: the
pair decodes b1 and b2} 1260 -350 0 0 0.2 0.2 {}
N 1300 -220 1300 -180 {lab=node}
C {cap.sym} 1300 -150 0 0 {name=C6 value=\{2.53f*cscale\}}
N 1300 -120 1300 -70 {lab=x5}
N 1300 -120 1380 -120 {lab=x5}
C {lab_wire.sym} 1360 -120 0 0 {name=l23 lab=x5}
C {cap.sym} 1380 -90 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 1380 -60 0 1 {name=l24 lab=vss}
C {nfet.sym} 1280 -40 0 0 {name=NN8 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1300 -40 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1260 -40 0 0 {name=l26 lab=b1}
N 1300 -10 1300 10 {lab=x5_0}
C {nfet.sym} 1280 40 0 0 {name=NN9 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1300 40 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1260 40 0 0 {name=l28 lab=b2}
N 1300 10 1380 10 {lab=x5_0}
C {lab_wire.sym} 1360 10 0 0 {name=l29 lab=x5_0}
C {cap.sym} 1380 40 0 0 {name=Cw9 value=\{cwire\}}
