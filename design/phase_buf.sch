v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase buffer} -120 -220 0 0 0.5 0.5 {}
T {The first stage is AC-coupled and biased through RF1, so it switches at the mean of the ring swing whatever vring is
(design review F4). A 5-bit switched load on the trimmed node sets the skew trim, 31 steps of 0.47 to 0.74 ps; from mid-scale it
reaches at least 7.1 ps either way at ff_cold, 1.39 times the worst pre-trim error at 4 GHz (design review H3).
Every local net carries cwire to vss. Vectored names (NP2[5:1]) are a layout's fingers of 3 fins, as the kit's cells draw
them, one instance each, so that each finger draws its own offset in the mismatch benches.} -120 -160 0 0 0.25 0.25 {}
C {ipin.sym} 0 150 0 0 {name=p1 lab=in}
C {opin.sym} 2040 150 0 0 {name=p2 lab=out}
C {ipin.sym} 0 600 0 0 {name=p3 lab=t[0..4]}
C {iopin.sym} -120 0 0 1 {name=p4 lab=vdd}
C {iopin.sym} -120 800 0 1 {name=p5 lab=vss}

N -120 0 1690 0 {lab=vdd}
N -120 0 -120 460 {lab=vdd}
N 200 350 2120 350 {lab=vss}
N 2120 350 2120 800 {lab=vss}
N -120 800 2120 800 {lab=vss}

T {CC1: 2.5 fF passes about 3/4 of the
ring swing and loads the ring node
with 0.6 to 0.75 fF (buf bench)} -100 200 0 0 0.2 0.2 {}
N 0 150 50 150 {lab=in}
C {cap.sym} 80 150 3 0 {name=CC1 value=\{2.5f*cscale\}}
N 110 150 240 150 {lab=coupled}
C {lab_wire.sym} 170 150 0 0 {name=l1 lab=coupled}
N 200 150 200 250 {lab=coupled}
C {cap.sym} 200 280 0 0 {name=Cw1 value=\{cwire\}}
N 200 310 200 350 {lab=vss}

C {pfet.sym} 280 60 2 1 {name=NP1 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 280 280 0 0 {name=NN1 model=nmos_lvt l=20n nfin=3}
N 260 60 240 60 {lab=coupled}
N 240 60 240 150 {lab=coupled}
N 240 150 240 280 {lab=coupled}
N 240 280 260 280 {lab=coupled}
N 300 90 300 150 {lab=stage1}
N 300 150 300 250 {lab=stage1}
N 300 30 300 0 {lab=vdd}
N 300 60 340 60 {lab=vdd}
N 340 60 340 0 {lab=vdd}
N 300 310 300 350 {lab=vss}
N 300 280 340 280 {lab=vss}
N 340 280 340 350 {lab=vss}
C {res.sym} 270 150 1 0 {name=RF1 value=\{200k*rscale\}}
T {NP1, NN1: p:n of 4:3 puts the trip point
near vdd/2 at every corner, duty 49.5
to 50.3% (buf bench). Their offsets move
the duty most; a second finger and 5 fF
raised the nominal die's duty 0.45 points
at tt, more than it took off the spread
(duty bench), so one finger each} 370 30 0 0 0.2 0.2 {}
T {RF1: ideal resistor rather than an off
device, so the bias corner follows rscale
alone. 200 kohm gives a bias time constant
near 0.35 ns, so the coupling corner sits
near 0.5 GHz, well under 4 GHz} 450 180 0 0 0.2 0.2 {}
N 300 150 690 150 {lab=stage1}
C {lab_wire.sym} 560 150 0 0 {name=l2 lab=stage1}
N 380 150 380 250 {lab=stage1}
C {cap.sym} 380 280 0 0 {name=Cw2 value=\{cwire\}}
N 380 310 380 350 {lab=vss}

C {pfet.sym} 730 60 2 1 {name=NP2[5:1] model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 730 280 0 0 {name=NN2[4:1] model=nmos_lvt l=20n nfin=3}
N 710 60 690 60 {lab=stage1}
N 690 60 690 150 {lab=stage1}
N 690 150 690 280 {lab=stage1}
N 690 280 710 280 {lab=stage1}
N 750 90 750 150 {lab=trimmed}
N 750 150 750 250 {lab=trimmed}
N 750 30 750 0 {lab=vdd}
N 750 60 790 60 {lab=vdd}
N 790 60 790 0 {lab=vdd}
N 750 310 750 350 {lab=vss}
N 750 280 790 280 {lab=vss}
N 790 280 790 350 {lab=vss}
T {NP2, NN2: drive the trim node; with the
switched load they set the trim step,
0.56 ps at tt (buf bench); five and four
fingers of 3} 820 30 0 0 0.2 0.2 {}
N 750 150 1140 150 {lab=trimmed}
C {lab_wire.sym} 1010 150 0 0 {name=l3 lab=trimmed}
N 830 150 830 250 {lab=trimmed}
C {cap.sym} 830 280 0 0 {name=Cw3 value=\{cwire\}}
N 830 310 830 350 {lab=vss}

C {pfet.sym} 1180 60 2 1 {name=NP3 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 1180 280 0 0 {name=NN3 model=nmos_lvt l=20n nfin=3}
N 1160 60 1140 60 {lab=trimmed}
N 1140 60 1140 150 {lab=trimmed}
N 1140 150 1140 280 {lab=trimmed}
N 1140 280 1160 280 {lab=trimmed}
N 1200 90 1200 150 {lab=stage3}
N 1200 150 1200 250 {lab=stage3}
N 1200 30 1200 0 {lab=vdd}
N 1200 60 1240 60 {lab=vdd}
N 1240 60 1240 0 {lab=vdd}
N 1200 310 1200 350 {lab=vss}
N 1200 280 1240 280 {lab=vss}
N 1240 280 1240 350 {lab=vss}
T {NP3, NN3: kept small so the trim node
carries little fixed load} 1270 30 0 0 0.2 0.2 {}
N 1200 150 1590 150 {lab=stage3}
C {lab_wire.sym} 1460 150 0 0 {name=l4 lab=stage3}
N 1280 150 1280 250 {lab=stage3}
C {cap.sym} 1280 280 0 0 {name=Cw4 value=\{cwire\}}
N 1280 310 1280 350 {lab=vss}

C {pfet.sym} 1630 60 2 1 {name=NP4[5:1] model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1630 280 0 0 {name=NN4[4:1] model=nmos_lvt l=20n nfin=3}
N 1610 60 1590 60 {lab=stage3}
N 1590 60 1590 150 {lab=stage3}
N 1590 150 1590 280 {lab=stage3}
N 1590 280 1610 280 {lab=stage3}
N 1650 90 1650 150 {lab=out}
N 1650 150 1650 250 {lab=out}
N 1650 30 1650 0 {lab=vdd}
N 1650 60 1690 60 {lab=vdd}
N 1690 60 1690 0 {lab=vdd}
N 1650 310 1650 350 {lab=vss}
N 1650 280 1690 280 {lab=vss}
N 1690 280 1690 350 {lab=vss}
T {NP4, NN4: drive 20 fF plus
the divider clock input; five and four
fingers of 3} 1720 30 0 0 0.2 0.2 {}
N 1650 150 2040 150 {lab=out}

N -120 460 280 460 {lab=vdd}
T {NPB, NNB: static complement
of the bit, one fin each} -100 660 0 0 0.2 0.2 {}
N 0 600 140 600 {lab=t[0..4] bus=true}
C {pfet.sym} 180 530 2 1 {name=NPB[0..4] model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 180 670 0 0 {name=NNB[0..4] model=nmos_lvt l=20n nfin=1}
N 160 530 140 530 {lab=t[0..4] bus=true}
N 140 530 140 600 {lab=t[0..4] bus=true}
N 140 600 140 670 {lab=t[0..4] bus=true}
N 140 670 160 670 {lab=t[0..4] bus=true}
N 200 560 200 600 {lab=t[0..4]_b bus=true}
N 200 600 200 640 {lab=t[0..4]_b bus=true}
N 200 500 200 460 {lab=vdd}
N 200 530 280 530 {lab=vdd}
N 280 530 280 460 {lab=vdd}
N 200 700 200 800 {lab=vss}
N 200 670 280 670 {lab=vss}
N 280 670 280 800 {lab=vss}
N 200 600 370 600 {lab=t[0..4]_b bus=true}
N 320 600 320 640 {lab=t[0..4]_b bus=true}
C {cap.sym} 320 670 0 0 {name=Cw[5..9] value=\{cwire\}}
N 320 700 320 800 {lab=vss}
C {lab_pin.sym} 370 600 0 1 {name=l5 lab=t[0..4]_b}

T {NNS, NPS: transmission gates so both edges
see the same switched load. Fins follow the
bit weight: 1, 2, 4, 8 and 16} 520 380 0 0 0.2 0.2 {}
T {NNK: holds an unselected capacitor at vss so
its node never floats. Fins follow the bit
weight to keep the bits binary} 1010 380 0 0 0.2 0.2 {}
T {NNC, NPC: gate capacitors, which grow at ff and shrink
at ss as the drive does, so the step spreads 1.6 times over
the corners; fixed capacitors follow cscale the other way
and spread it 2.4 times. n:p of 3:5 evens the rise and fall
delays: the duty moves under 0.7% over the codes. Fins per
bit fitted against the switches' own load so the bits stay
binary (buf bench sweep)} 1500 380 0 0 0.2 0.2 {}
N 470 500 1930 500 {lab=trimmed}
C {lab_pin.sym} 470 500 0 0 {name=l6 lab=trimmed}

T {bit 0} 500 520 0 0 0.25 0.25 {}
C {nfet.sym} 520 560 0 0 {name=NNS0 model=nmos_lvt l=20n nfin=1}
C {pfet.sym} 700 560 0 1 {name=NPS0 model=pmos_lvt l=20n nfin=1}
N 610 500 610 530 {lab=trimmed}
N 540 530 680 530 {lab=trimmed}
N 540 590 680 590 {lab=load0}
C {lab_pin.sym} 500 560 0 0 {name=l7 lab=t0}
C {lab_pin.sym} 720 560 0 1 {name=l8 lab=t0_b}
C {lab_pin.sym} 540 560 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 680 560 0 0 {name=l10 lab=vdd}
N 540 590 540 650 {lab=load0}
C {nfet.sym} 520 680 0 0 {name=NNK0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 680 0 0 {name=l11 lab=t0_b}
C {lab_pin.sym} 540 680 0 1 {name=l12 lab=vss}
N 540 650 775 650 {lab=load0}
C {lab_wire.sym} 570 650 0 0 {name=l13 lab=load0}
N 600 650 600 700 {lab=load0}
C {nfet.sym} 620 700 0 0 {name=NNC0 model=nmos_lvt l=20n nfin=3}
N 640 670 640 700 {lab=vss}
N 640 700 640 730 {lab=vss}
N 640 730 640 800 {lab=vss}
N 680 650 680 700 {lab=load0}
C {pfet.sym} 700 700 0 0 {name=NPC0 model=pmos_lvt l=20n nfin=5}
N 720 670 720 700 {lab=vdd}
N 720 700 720 730 {lab=vdd}
C {lab_pin.sym} 720 730 0 1 {name=l42 lab=vdd}
C {cap.sym} 775 680 0 0 {name=Cw10 value=\{cwire\}}
N 540 710 540 800 {lab=vss}
N 775 710 775 800 {lab=vss}

T {bit 1} 830 520 0 0 0.25 0.25 {}
C {nfet.sym} 850 560 0 0 {name=NNS1 model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1030 560 0 1 {name=NPS1 model=pmos_lvt l=20n nfin=2}
N 940 500 940 530 {lab=trimmed}
N 870 530 1010 530 {lab=trimmed}
N 870 590 1010 590 {lab=load1}
C {lab_pin.sym} 830 560 0 0 {name=l14 lab=t1}
C {lab_pin.sym} 1050 560 0 1 {name=l15 lab=t1_b}
C {lab_pin.sym} 870 560 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1010 560 0 0 {name=l17 lab=vdd}
N 870 590 870 650 {lab=load1}
C {nfet.sym} 850 680 0 0 {name=NNK1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 830 680 0 0 {name=l18 lab=t1_b}
C {lab_pin.sym} 870 680 0 1 {name=l19 lab=vss}
N 870 650 1105 650 {lab=load1}
C {lab_wire.sym} 900 650 0 0 {name=l20 lab=load1}
N 930 650 930 700 {lab=load1}
C {nfet.sym} 950 700 0 0 {name=NNC1 model=nmos_lvt l=20n nfin=7}
N 970 670 970 700 {lab=vss}
N 970 700 970 730 {lab=vss}
N 970 730 970 800 {lab=vss}
N 1010 650 1010 700 {lab=load1}
C {pfet.sym} 1030 700 0 0 {name=NPC1 model=pmos_lvt l=20n nfin=12}
N 1050 670 1050 700 {lab=vdd}
N 1050 700 1050 730 {lab=vdd}
C {lab_pin.sym} 1050 730 0 1 {name=l43 lab=vdd}
C {cap.sym} 1105 680 0 0 {name=Cw11 value=\{cwire\}}
N 870 710 870 800 {lab=vss}
N 1105 710 1105 800 {lab=vss}

T {bit 2} 1160 520 0 0 0.25 0.25 {}
C {nfet.sym} 1180 560 0 0 {name=NNS2 model=nmos_lvt l=20n nfin=4}
C {pfet.sym} 1360 560 0 1 {name=NPS2 model=pmos_lvt l=20n nfin=4}
N 1270 500 1270 530 {lab=trimmed}
N 1200 530 1340 530 {lab=trimmed}
N 1200 590 1340 590 {lab=load2}
C {lab_pin.sym} 1160 560 0 0 {name=l21 lab=t2}
C {lab_pin.sym} 1380 560 0 1 {name=l22 lab=t2_b}
C {lab_pin.sym} 1200 560 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1340 560 0 0 {name=l24 lab=vdd}
N 1200 590 1200 650 {lab=load2}
C {nfet.sym} 1180 680 0 0 {name=NNK2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1160 680 0 0 {name=l25 lab=t2_b}
C {lab_pin.sym} 1200 680 0 1 {name=l26 lab=vss}
N 1200 650 1435 650 {lab=load2}
C {lab_wire.sym} 1230 650 0 0 {name=l27 lab=load2}
N 1260 650 1260 700 {lab=load2}
C {nfet.sym} 1280 700 0 0 {name=NNC2 model=nmos_lvt l=20n nfin=15}
N 1300 670 1300 700 {lab=vss}
N 1300 700 1300 730 {lab=vss}
N 1300 730 1300 800 {lab=vss}
N 1340 650 1340 700 {lab=load2}
C {pfet.sym} 1360 700 0 0 {name=NPC2 model=pmos_lvt l=20n nfin=26}
N 1380 670 1380 700 {lab=vdd}
N 1380 700 1380 730 {lab=vdd}
C {lab_pin.sym} 1380 730 0 1 {name=l44 lab=vdd}
C {cap.sym} 1435 680 0 0 {name=Cw12 value=\{cwire\}}
N 1200 710 1200 800 {lab=vss}
N 1435 710 1435 800 {lab=vss}

T {bit 3} 1490 520 0 0 0.25 0.25 {}
C {nfet.sym} 1510 560 0 0 {name=NNS3 model=nmos_lvt l=20n nfin=8}
C {pfet.sym} 1690 560 0 1 {name=NPS3 model=pmos_lvt l=20n nfin=8}
N 1600 500 1600 530 {lab=trimmed}
N 1530 530 1670 530 {lab=trimmed}
N 1530 590 1670 590 {lab=load3}
C {lab_pin.sym} 1490 560 0 0 {name=l28 lab=t3}
C {lab_pin.sym} 1710 560 0 1 {name=l29 lab=t3_b}
C {lab_pin.sym} 1530 560 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1670 560 0 0 {name=l31 lab=vdd}
N 1530 590 1530 650 {lab=load3}
C {nfet.sym} 1510 680 0 0 {name=NNK3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1490 680 0 0 {name=l32 lab=t3_b}
C {lab_pin.sym} 1530 680 0 1 {name=l33 lab=vss}
N 1530 650 1765 650 {lab=load3}
C {lab_wire.sym} 1560 650 0 0 {name=l34 lab=load3}
N 1590 650 1590 700 {lab=load3}
C {nfet.sym} 1610 700 0 0 {name=NNC3 model=nmos_lvt l=20n nfin=33}
N 1630 670 1630 700 {lab=vss}
N 1630 700 1630 730 {lab=vss}
N 1630 730 1630 800 {lab=vss}
N 1670 650 1670 700 {lab=load3}
C {pfet.sym} 1690 700 0 0 {name=NPC3 model=pmos_lvt l=20n nfin=54}
N 1710 670 1710 700 {lab=vdd}
N 1710 700 1710 730 {lab=vdd}
C {lab_pin.sym} 1710 730 0 1 {name=l45 lab=vdd}
C {cap.sym} 1765 680 0 0 {name=Cw13 value=\{cwire\}}
N 1530 710 1530 800 {lab=vss}
N 1765 710 1765 800 {lab=vss}

T {bit 4} 1820 520 0 0 0.25 0.25 {}
C {nfet.sym} 1840 560 0 0 {name=NNS4 model=nmos_lvt l=20n nfin=16}
C {pfet.sym} 2020 560 0 1 {name=NPS4 model=pmos_lvt l=20n nfin=16}
N 1930 500 1930 530 {lab=trimmed}
N 1860 530 2000 530 {lab=trimmed}
N 1860 590 2000 590 {lab=load4}
C {lab_pin.sym} 1820 560 0 0 {name=l35 lab=t4}
C {lab_pin.sym} 2040 560 0 1 {name=l36 lab=t4_b}
C {lab_pin.sym} 1860 560 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2000 560 0 0 {name=l38 lab=vdd}
N 1860 590 1860 650 {lab=load4}
C {nfet.sym} 1840 680 0 0 {name=NNK4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1820 680 0 0 {name=l39 lab=t4_b}
C {lab_pin.sym} 1860 680 0 1 {name=l40 lab=vss}
N 1860 650 2095 650 {lab=load4}
C {lab_wire.sym} 1890 650 0 0 {name=l41 lab=load4}
N 1920 650 1920 700 {lab=load4}
C {nfet.sym} 1940 700 0 0 {name=NNC4 model=nmos_lvt l=20n nfin=69}
N 1960 670 1960 700 {lab=vss}
N 1960 700 1960 730 {lab=vss}
N 1960 730 1960 800 {lab=vss}
N 2000 650 2000 700 {lab=load4}
C {pfet.sym} 2020 700 0 0 {name=NPC4 model=pmos_lvt l=20n nfin=116}
N 2040 670 2040 700 {lab=vdd}
N 2040 700 2040 730 {lab=vdd}
C {lab_pin.sym} 2040 730 0 1 {name=l46 lab=vdd}
C {cap.sym} 2095 680 0 0 {name=Cw14 value=\{cwire\}}
N 1860 710 1860 800 {lab=vss}
N 2095 710 2095 800 {lab=vss}
