v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring stage} 40 -480 0 0 0.5 0.5 {}
T {Two main inverters, each drives one output; a cross-coupled latch between outp and outn.
The latch sits in a window: strong enough that the common mode decays at the trip point,
weak enough that no static differential state holds. Every local net carries cwire to vss.
Vectored names (NP1[9:1]) are a layout's fingers, one instance each, so that each finger
draws its own offset in the mismatch benches.} 40 -420 0 0 0.25 0.25 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 40 80 0 0 {name=p2 lab=inn}
C {opin.sym} 1260 -40 0 0 {name=p3 lab=outp}
C {opin.sym} 1260 40 0 0 {name=p4 lab=outn}
C {iopin.sym} 40 -250 0 1 {name=p5 lab=vring}
C {iopin.sym} 40 300 0 1 {name=p6 lab=vss}

N 40 -250 40 -200 {lab=vring}
N 40 -200 220 -200 {lab=vring}
N 220 -200 580 -200 {lab=vring}
N 580 -200 780 -200 {lab=vring}
N 780 -200 1120 -200 {lab=vring}

N 40 300 40 200 {lab=vss}
N 40 200 220 200 {lab=vss}
N 220 200 320 200 {lab=vss}
N 320 200 480 200 {lab=vss}
N 480 200 580 200 {lab=vss}
N 580 200 780 200 {lab=vss}
N 780 200 880 200 {lab=vss}
N 880 200 1040 200 {lab=vss}
N 1040 200 1120 200 {lab=vss}

T {main inverter, inp to outn} 120 -290 0 0 0.3 0.3 {}
T {NP1-NP2: 108 fins, nine fingers of 12, sized
with the band bank for 5 GHz (osc bench, tt);
two in series for twice the minimum length,
against flicker noise} 120 -260 0 0 0.2 0.2 {}
C {pfet.sym} 200 -170 2 1 {name=NP1[9:1] model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=vring}
C {pfet.sym} 200 -90 2 1 {name=NP2[9:1] model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 220 -90 0 1 {name=l2 lab=vring}
N 220 -140 220 -120 {lab=pa}
N 220 -140 320 -140 {lab=pa}
C {lab_wire.sym} 300 -140 0 0 {name=l24 lab=pa}
C {cap.sym} 320 -110 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 320 -80 0 1 {name=l3 lab=vss}
N 220 -60 220 0 {lab=outn}
N 220 0 220 60 {lab=outn}
C {nfet.sym} 200 90 0 0 {name=NN1[5:1] model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 220 90 0 1 {name=l4 lab=vss}
C {nfet.sym} 200 170 0 0 {name=NN2[5:1] model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=vss}
N 220 120 220 140 {lab=na}
N 220 140 320 140 {lab=na}
C {lab_wire.sym} 300 140 0 0 {name=l25 lab=na}
C {cap.sym} 320 170 0 0 {name=Cw2 value=\{cwire\}}
T {NN1-NN2: 50 fins against 108 P slow
the fall and pull the ISF DC term down
(noise bench, tt); five fingers of 10, the
largest duty term a finger (duty sensitivity
run, tt); two in series as on the P side} 120 220 0 0 0.2 0.2 {}
N 40 0 180 0 {lab=inp}
N 180 -170 180 -90 {lab=inp}
N 180 -90 180 0 {lab=inp}
N 180 0 180 90 {lab=inp}
N 180 90 180 170 {lab=inp}

N 220 0 400 0 {lab=outn}
N 400 0 580 0 {lab=outn}
C {lab_wire.sym} 400 0 0 0 {name=l6 lab=outn}

T {latch half, outp to outn} 440 -290 0 0 0.3 0.3 {}
T {NP5-NP6: 30 fins, three fingers of 10;
the weak pull-up lowers the ISF DC term
(noise bench, tt); two in series as in
the inverters} 440 -260 0 0 0.2 0.2 {}
C {pfet.sym} 600 -170 2 0 {name=NP5[3:1] model=pmos_slvt l=20n nfin=10}
C {lab_pin.sym} 580 -170 0 0 {name=l7 lab=vring}
C {pfet.sym} 600 -90 2 0 {name=NP6[3:1] model=pmos_slvt l=20n nfin=10}
C {lab_pin.sym} 580 -90 0 0 {name=l8 lab=vring}
N 580 -140 580 -120 {lab=pc}
N 580 -140 480 -140 {lab=pc}
C {lab_wire.sym} 560 -140 0 0 {name=l26 lab=pc}
C {cap.sym} 480 -110 0 1 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 480 -80 0 0 {name=l9 lab=vss}
N 580 -60 580 -20 {lab=outn}
N 580 -20 580 0 {lab=outn}
N 580 0 580 60 {lab=outn}
C {nfet.sym} 600 90 0 1 {name=NN5[12:1] model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 580 90 0 0 {name=l10 lab=vss}
C {nfet.sym} 600 170 0 1 {name=NN6[12:1] model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 580 170 0 0 {name=l11 lab=vss}
N 580 120 580 140 {lab=nc}
N 580 140 480 140 {lab=nc}
C {lab_wire.sym} 560 140 0 0 {name=l27 lab=nc}
C {cap.sym} 480 170 0 1 {name=Cw6 value=\{cwire\}}
T {NN5-NN6: 120 fins, twelve fingers of 10;
the strong pull-down cancels the DC term
that the current-fed vring adds, c0/c1 0.08
(noise bench, tt)} 440 220 0 0 0.2 0.2 {}
N 620 -170 620 -90 {lab=outp}
N 620 -90 620 20 {lab=outp}
N 620 20 620 90 {lab=outp}
N 620 90 620 170 {lab=outp}

N 580 -20 740 -20 {lab=outn}
N 620 20 780 20 {lab=outp}

T {latch half, outn to outp} 700 -290 0 0 0.3 0.3 {}
T {NP7-NP8, NN7-NN8:
matched to the other
latch half} 800 -260 0 0 0.2 0.2 {}
C {pfet.sym} 760 -170 2 1 {name=NP7[3:1] model=pmos_slvt l=20n nfin=10}
C {lab_pin.sym} 780 -170 0 1 {name=l12 lab=vring}
C {pfet.sym} 760 -90 2 1 {name=NP8[3:1] model=pmos_slvt l=20n nfin=10}
C {lab_pin.sym} 780 -90 0 1 {name=l13 lab=vring}
N 780 -140 780 -120 {lab=pd}
N 780 -140 880 -140 {lab=pd}
C {lab_wire.sym} 860 -140 0 0 {name=l28 lab=pd}
C {cap.sym} 880 -110 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 880 -80 0 1 {name=l14 lab=vss}
N 780 -60 780 0 {lab=outp}
N 780 0 780 20 {lab=outp}
N 780 20 780 60 {lab=outp}
C {nfet.sym} 760 90 0 0 {name=NN7[12:1] model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 780 90 0 1 {name=l15 lab=vss}
C {nfet.sym} 760 170 0 0 {name=NN8[12:1] model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 780 170 0 1 {name=l16 lab=vss}
N 780 120 780 140 {lab=nd}
N 780 140 880 140 {lab=nd}
C {lab_wire.sym} 860 140 0 0 {name=l29 lab=nd}
C {cap.sym} 880 170 0 0 {name=Cw8 value=\{cwire\}}
N 740 -170 740 -90 {lab=outn}
N 740 -90 740 -20 {lab=outn}
N 740 -20 740 90 {lab=outn}
N 740 90 740 170 {lab=outn}

N 780 0 960 0 {lab=outp}
N 960 0 1120 0 {lab=outp}
C {lab_wire.sym} 960 0 0 0 {name=l17 lab=outp}

T {main inverter, inn to outp} 1000 -290 0 0 0.3 0.3 {}
T {NP3-NP4, NN3-NN4:
matched to the outn side} 1000 -260 0 0 0.2 0.2 {}
C {pfet.sym} 1140 -170 2 0 {name=NP3[9:1] model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1120 -170 0 0 {name=l18 lab=vring}
C {pfet.sym} 1140 -90 2 0 {name=NP4[9:1] model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1120 -90 0 0 {name=l19 lab=vring}
N 1120 -140 1120 -120 {lab=pb}
N 1120 -140 1040 -140 {lab=pb}
C {lab_wire.sym} 1100 -140 0 0 {name=l30 lab=pb}
C {cap.sym} 1040 -110 0 1 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 1040 -80 0 0 {name=l20 lab=vss}
N 1120 -60 1120 0 {lab=outp}
N 1120 0 1120 60 {lab=outp}
C {nfet.sym} 1140 90 0 1 {name=NN3[5:1] model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 1120 90 0 0 {name=l21 lab=vss}
C {nfet.sym} 1140 170 0 1 {name=NN4[5:1] model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 1120 170 0 0 {name=l22 lab=vss}
N 1120 120 1120 140 {lab=nb}
N 1120 140 1040 140 {lab=nb}
C {lab_wire.sym} 1100 140 0 0 {name=l31 lab=nb}
C {cap.sym} 1040 170 0 1 {name=Cw4 value=\{cwire\}}
N 1160 -170 1160 -90 {lab=inn}
N 1160 -90 1160 0 {lab=inn}
N 1160 0 1160 90 {lab=inn}
N 1160 90 1160 170 {lab=inn}
C {lab_pin.sym} 1160 0 0 1 {name=l23 lab=inn}
