v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring tune source} 0 -380 0 0 0.5 0.5 {}
T {Two PMOS sources into vring: a vctrl part from a degenerated NMOS V-to-I at a low mirror ratio, and a fixed part
mirrored from ibias_vco through an RC on its gate. Every local net carries cwire to vss.} 0 -320 0 0 0.25 0.25 {}
C {ipin.sym} 0 500 0 0 {name=p1 lab=vctrl}
C {ipin.sym} 0 640 0 0 {name=p2 lab=ibias_vco}
C {ipin.sym} 0 380 0 0 {name=p3 lab=en}
C {opin.sym} 1720 440 0 0 {name=p4 lab=vring}
C {iopin.sym} 0 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 720 0 1 {name=p6 lab=vss}

N 0 0 1720 0 {lab=vdd}
N 0 720 1720 720 {lab=vss}

T {controlled part: reference and V-to-I} 40 -220 0 0 0.3 0.3 {}
T {NP7-NP9: 40 fins, three in series for flicker and
output resistance; the V-to-I's scale, 1:4 to NP10-NP12.
NPU: en low turns the vctrl part off.
NN1: en low opens the leg.
NN2-NN3: 40 fins, two in series; five times the old
pair at a fifth of its R, so Kvco by band holds.
RV 6.6k: sets Kvco; 6.2k gave Kvco 5 to 10% high
(osc bench).} 40 -170 0 0 0.2 0.2 {}
C {pfet.sym} 200 60 2 1 {name=NP7 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 220 60 2 0 {name=l1 lab=vdd}
N 220 0 220 30 {}
C {pfet.sym} 200 140 2 1 {name=NP8 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 220 140 2 0 {name=l2 lab=vdd}
C {pfet.sym} 200 220 2 1 {name=NP9 model=pmos_slvt l=20n nfin=40}
C {lab_pin.sym} 220 220 2 0 {name=l3 lab=vdd}
N 220 90 220 100 {}
N 220 100 220 110 {}
N 220 100 280 100 {}
C {cap.sym} 280 130 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 280 160 2 0 {name=l4 lab=vss}
N 220 170 220 180 {}
N 220 180 220 190 {}
N 220 180 280 180 {}
C {cap.sym} 280 210 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 280 240 2 0 {name=l5 lab=vss}
N 180 60 180 140 {}
N 180 140 180 220 {}
N 180 220 180 280 {}
N 180 280 220 280 {}
N 220 250 220 280 {}
N 220 280 220 350 {}
N 220 280 420 280 {}
N 420 280 460 280 {}
N 460 280 480 280 {}
C {lab_wire.sym} 340 280 0 0 {name=l6 sig_type=std_logic lab=pc}
C {cap.sym} 460 310 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 460 340 2 0 {name=l7 lab=vss}

C {pfet.sym} 400 220 2 1 {name=NPU model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 220 2 0 {name=l8 lab=vdd}
C {lab_pin.sym} 380 220 0 0 {name=l9 lab=en}
N 420 0 420 190 {}
N 420 250 420 280 {}

N 0 380 180 380 {}
C {nfet.sym} 200 380 0 0 {name=NN1 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 220 380 2 0 {name=l10 lab=vss}
N 220 410 220 420 {}
N 220 420 220 430 {}
N 220 420 300 420 {}
C {cap.sym} 300 450 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 300 480 2 0 {name=l11 lab=vss}
C {nfet.sym} 200 460 0 0 {name=NN2 model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 220 460 2 0 {name=l12 lab=vss}
N 220 490 220 500 {}
N 220 500 220 510 {}
N 220 500 300 500 {}
C {cap.sym} 300 530 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 300 560 2 0 {name=l13 lab=vss}
C {nfet.sym} 200 540 0 0 {name=NN3 model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 220 540 2 0 {name=l14 lab=vss}
N 180 460 180 500 {}
N 180 500 180 540 {}
N 0 500 180 500 {}
N 220 570 220 580 {}
N 220 580 220 590 {}
N 220 580 300 580 {}
C {cap.sym} 300 610 0 0 {name=Cw6 value=\{cwire\}}
N 300 640 300 720 {}
C {res.sym} 220 620 0 0 {name=RV value=\{6.6k*rscale\}}
N 220 650 220 720 {}

T {controlled part: output} 460 -220 0 0 0.3 0.3 {}
T {NP10-NP12: 160 fins, ratio 4:
lower ratios cut the V-to-I's
noise but raised Kpush at
ff_cold (noise, osc benches).} 460 -170 0 0 0.2 0.2 {}
C {pfet.sym} 500 60 2 1 {name=NP10 model=pmos_slvt l=20n nfin=160}
C {lab_pin.sym} 520 60 2 0 {name=l15 lab=vdd}
N 520 0 520 30 {}
C {pfet.sym} 500 140 2 1 {name=NP11 model=pmos_slvt l=20n nfin=160}
C {lab_pin.sym} 520 140 2 0 {name=l16 lab=vdd}
C {pfet.sym} 500 220 2 1 {name=NP12 model=pmos_slvt l=20n nfin=160}
C {lab_pin.sym} 520 220 2 0 {name=l17 lab=vdd}
N 520 90 520 100 {}
N 520 100 520 110 {}
N 520 100 600 100 {}
C {cap.sym} 600 130 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 600 160 2 0 {name=l18 lab=vss}
N 520 170 520 180 {}
N 520 180 520 190 {}
N 520 180 600 180 {}
C {cap.sym} 600 210 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 600 240 2 0 {name=l19 lab=vss}
N 480 60 480 140 {}
N 480 140 480 220 {}
N 480 220 480 280 {}
N 520 250 520 440 {}
N 520 440 1620 440 {}
N 1620 440 1720 440 {}

T {fixed part: reference} 720 -220 0 0 0.3 0.3 {}
T {NPF: always on, matches
NPS at 1:20.
NP1-NP3: 8 fins, three in
series, the diode for
ibias_vco.} 720 -170 0 0 0.2 0.2 {}
C {pfet.sym} 760 60 2 1 {name=NPF model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 60 2 0 {name=l20 lab=vdd}
C {lab_pin.sym} 740 60 0 0 {name=l21 lab=vss}
N 780 0 780 30 {}
C {pfet.sym} 760 140 2 1 {name=NP1 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 780 140 2 0 {name=l22 lab=vdd}
C {pfet.sym} 760 220 2 1 {name=NP2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 780 220 2 0 {name=l23 lab=vdd}
C {pfet.sym} 760 300 2 1 {name=NP3 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 780 300 2 0 {name=l24 lab=vdd}
N 780 90 780 100 {}
N 780 100 780 110 {}
N 780 100 860 100 {}
C {cap.sym} 860 130 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 860 160 2 0 {name=l25 lab=vss}
N 780 170 780 180 {}
N 780 180 780 190 {}
N 780 180 860 180 {}
C {cap.sym} 860 210 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 860 240 2 0 {name=l26 lab=vss}
N 780 250 780 260 {}
N 780 260 780 270 {}
N 780 260 860 260 {}
C {cap.sym} 860 290 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 860 320 2 0 {name=l27 lab=vss}
N 740 140 740 220 {}
N 740 220 740 300 {}
N 740 300 740 360 {}
N 740 360 780 360 {}
N 780 330 780 360 {}
N 780 360 960 360 {}
N 960 360 1140 360 {}
C {lab_pin.sym} 740 360 0 0 {name=l28 lab=ibias_vco}

T {gate filter} 940 -220 0 0 0.3 0.3 {}
T {RF 2M, CF 4p: 20 kHz; CF slews in
110 ns on 11 uA; 16M with 2p stalled
the osc bench's operating point;
CF to vdd holds the gate to the supply.
NPB: shorts RF until 400 ns after en
rises, so the gate settles on the
diode, not on RF CF.} 940 -170 0 0 0.2 0.2 {}
C {cap.sym} 960 130 0 0 {name=CF value=\{4p*cscale\}}
N 960 0 960 100 {}
N 960 160 960 200 {}
N 960 200 1140 200 {}
N 1140 200 1200 200 {}
N 1200 200 1240 200 {}
C {lab_wire.sym} 1010 200 0 0 {name=l29 sig_type=std_logic lab=pg}
C {res.sym} 960 290 0 0 {name=RF value=\{2meg*rscale\}}
N 960 200 960 260 {}
N 960 320 960 360 {}
C {pfet.sym} 1120 290 2 1 {name=NPB model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1140 290 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1100 290 0 0 {name=l31 lab=en_d}
N 1140 200 1140 260 {}
N 1140 320 1140 360 {}
C {cap.sym} 1040 230 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 1040 260 0 0 {name=l32 lab=vss}

T {fixed part: output} 1220 -220 0 0 0.3 0.3 {}
T {NPS: 40 fins, en low turns the fixed
part off and leaves its gate filtered;
its drop degenerates the stack, dI/dvdd
4% below 160 fins (ff_cold).
NP4-NP6: 160 fins, ratio 20 to NP1-NP3,
three in series keep supply pushing
low (osc bench, tt).} 1220 -170 0 0 0.2 0.2 {}
C {pfet.sym} 1260 60 2 1 {name=NPS model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 1280 60 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1240 60 0 0 {name=l34 lab=enb}
N 1280 0 1280 30 {}
C {pfet.sym} 1260 140 2 1 {name=NP4 model=pmos_slvt l=20n nfin=160}
C {lab_pin.sym} 1280 140 2 0 {name=l35 lab=vdd}
C {pfet.sym} 1260 220 2 1 {name=NP5 model=pmos_slvt l=20n nfin=160}
C {lab_pin.sym} 1280 220 2 0 {name=l36 lab=vdd}
C {pfet.sym} 1260 300 2 1 {name=NP6 model=pmos_slvt l=20n nfin=160}
C {lab_pin.sym} 1280 300 2 0 {name=l37 lab=vdd}
N 1280 90 1280 100 {}
N 1280 100 1280 110 {}
N 1280 100 1360 100 {}
C {cap.sym} 1360 130 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 1360 160 2 0 {name=l38 lab=vss}
N 1280 170 1280 180 {}
N 1280 180 1280 190 {}
N 1280 180 1360 180 {}
C {cap.sym} 1360 210 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 1360 240 2 0 {name=l39 lab=vss}
N 1280 250 1280 260 {}
N 1280 260 1280 270 {}
N 1280 260 1360 260 {}
C {cap.sym} 1360 290 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 1360 320 2 0 {name=l40 lab=vss}
N 1240 140 1240 200 {}
N 1240 200 1240 220 {}
N 1240 220 1240 300 {}
N 1280 330 1280 440 {}

T {enable} 1500 -220 0 0 0.3 0.3 {}
T {x1: enb for NPS and NN7.
NN7: en low holds the
ring at vss.} 1500 -170 0 0 0.2 0.2 {}
C {nfet.sym} 1600 560 0 0 {name=NN7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 560 2 0 {name=l41 lab=vss}
C {lab_pin.sym} 1580 560 0 0 {name=l42 lab=enb}
N 1620 440 1620 530 {}
N 1620 590 1620 720 {}

T {start-up bypass: RD 2M, CD 0.3p: en delayed by 400 ns at tt;
x2, x3: square the slow edge into en_d for NPB.} 1000 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 580 0 0 {name=l43 lab=en}
N 600 580 640 580 {}
C {INVx1_ASAP7_75t_R.sym} 680 580 0 0 {name=x1}
C {lab_pin.sym} 680 540 0 0 {name=l44 lab=vdd}
N 680 680 680 720 {}
N 720 580 780 580 {}
N 780 580 800 580 {}
C {cap.sym} 780 610 0 0 {name=Cw16 value=\{cwire\}}
N 780 640 780 720 {}
C {lab_pin.sym} 800 580 2 0 {name=l45 lab=enb}

C {lab_pin.sym} 900 580 0 0 {name=l46 lab=en}
N 900 580 920 580 {}
C {res.sym} 950 580 3 0 {name=RD value=\{2meg*rscale\}}
N 980 580 1000 580 {}
N 1000 580 1060 580 {}
N 1060 580 1160 580 {}
C {lab_wire.sym} 1130 580 0 0 {name=l47 sig_type=std_logic lab=en_slow}
C {cap.sym} 1000 610 0 0 {name=Cw17 value=\{cwire\}}
N 1000 640 1000 720 {}
C {cap.sym} 1060 610 0 0 {name=CD value=\{0.3p*cscale\}}
N 1060 640 1060 720 {}
C {INVx1_ASAP7_75t_R.sym} 1200 580 0 0 {name=x2}
C {lab_pin.sym} 1200 540 0 0 {name=l48 lab=vdd}
N 1200 680 1200 720 {}
N 1240 580 1280 580 {}
N 1280 580 1320 580 {}
C {cap.sym} 1280 610 0 0 {name=Cw18 value=\{cwire\}}
N 1280 640 1280 720 {}
C {INVx1_ASAP7_75t_R.sym} 1360 580 0 0 {name=x3}
C {lab_pin.sym} 1360 540 0 0 {name=l49 lab=vdd}
N 1360 680 1360 720 {}
N 1400 580 1460 580 {}
N 1460 580 1480 580 {}
C {cap.sym} 1460 610 0 0 {name=Cw19 value=\{cwire\}}
N 1460 640 1460 720 {}
C {lab_pin.sym} 1480 580 2 0 {name=l50 lab=en_d}
