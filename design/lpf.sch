v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by design/draw/pfd_pump_filter.py} 0 -120 0 0 0.3 0.3 {}
C {res.sym} 200 200 0 0 {name=R1 value=\{10k*rscale\}}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=zero}
C {cap.sym} 500 200 0 0 {name=C1 value=\{4.2p*cscale\}}
C {lab_pin.sym} 500 170 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 500 230 0 0 {name=l4 lab=vss}
C {cap.sym} 800 200 0 0 {name=C2 value=\{0.35p*cscale\}}
C {lab_pin.sym} 800 170 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 800 230 0 0 {name=l6 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 1100 200 0 0 {name=x1}
C {lab_pin.sym} 1100 160 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1100 300 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l9 lab=preset}
C {lab_pin.sym} 1140 200 0 0 {name=l10 lab=presetb}
C {nfet.sym} 1400 200 0 0 {name=NNT model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 170 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} 1380 200 0 0 {name=l12 lab=preset}
C {lab_pin.sym} 1420 230 0 0 {name=l13 lab=vpreset}
C {lab_pin.sym} 1420 200 0 0 {name=l14 lab=vss}
T {TG on resistance a few kOhm, well below R1, leakage off under 1 nA} 1450 140 0 0 0.2 0.2 {}
C {pfet.sym} 1700 200 0 0 {name=NPT model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1720 170 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 1680 200 0 0 {name=l16 lab=presetb}
C {lab_pin.sym} 1720 230 0 0 {name=l17 lab=vpreset}
C {lab_pin.sym} 1720 200 0 0 {name=l18 lab=vdd}
C {cap.sym} 200 460 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 200 430 0 0 {name=l19 lab=zero}
C {lab_pin.sym} 200 490 0 0 {name=l20 lab=vss}
C {cap.sym} 500 460 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 500 430 0 0 {name=l21 lab=presetb}
C {lab_pin.sym} 500 490 0 0 {name=l22 lab=vss}
C {iopin.sym} 0 200 0 0 {name=p1 lab=vctrl}
C {ipin.sym} 0 240 0 0 {name=p2 lab=vpreset}
C {ipin.sym} 0 280 0 0 {name=p3 lab=preset}
C {iopin.sym} 0 320 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 360 0 0 {name=p5 lab=vss}
