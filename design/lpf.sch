v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} 0 -400 0 0 0.5 0.5 {}
T {R1 in series with C1 sets the zero, C2 across takes the ripple; while preset is high
the gate ties vctrl to vpreset. Every local net carries cwire to vss.} 0 -340 0 0 0.25 0.25 {}
C {iopin.sym} 1100 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} 0 160 0 0 {name=p2 lab=vpreset}
C {ipin.sym} 0 300 0 0 {name=p3 lab=preset}
C {iopin.sym} 0 -220 0 1 {name=p4 lab=vdd}
C {iopin.sym} 0 440 0 1 {name=p5 lab=vss}

N 0 -220 1100 -220 {lab=vdd}
N 0 440 1100 440 {lab=vss}

T {preset gate} 380 -180 0 0 0.3 0.3 {}
T {NNT, NPT: 2 fins each, a few kOhm on,
under R1; off leakage under 1 nA.
x1: presetb for NPT.} 380 -130 0 0 0.2 0.2 {}
C {nfet.sym} 440 100 0 0 {name=NNT model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 100 2 0 {name=l1 lab=vss}
C {pfet.sym} 600 100 0 1 {name=NPT model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 580 100 0 0 {name=l2 lab=vdd}
N 460 70 460 0 {lab=vctrl}
N 580 70 580 0 {lab=vctrl}
N 460 0 580 0 {lab=vctrl}
N 460 130 460 160 {lab=vpreset}
N 580 130 580 160 {lab=vpreset}
N 0 160 460 160 {lab=vpreset}
N 460 160 580 160 {lab=vpreset}

N 0 300 120 300 {lab=preset}
N 120 300 200 300 {lab=preset}
N 120 300 120 100 {lab=preset}
N 120 100 420 100 {lab=preset}
C {INVx1_ASAP7_75t_R.sym} 240 300 0 0 {name=x1}
C {lab_pin.sym} 240 260 0 0 {name=l3 lab=vdd}
N 240 400 240 440 {lab=vss}
N 280 300 480 300 {lab=presetb}
N 480 300 680 300 {lab=presetb}
N 680 300 680 100 {lab=presetb}
N 680 100 620 100 {lab=presetb}
C {cap.sym} 480 330 0 0 {name=Cw2 value=\{cwire\}}
N 480 360 480 440 {lab=vss}

T {filter} 740 -180 0 0 0.3 0.3 {}
T {R1 8k: zero 3.3 MHz, unity gain about 9 MHz
with Icp 30 uA and Kvco 3.9 GHz/V at tt.
C1 6p: closed loop 12 to 17 MHz over corners
and bands, margin 50 deg with the sampling delay.
C2 0.3p: ripple pole 70 MHz.} 740 -130 0 0 0.2 0.2 {}
N 580 0 840 0 {lab=vctrl}
N 840 0 960 0 {lab=vctrl}
N 960 0 1100 0 {lab=vctrl}
C {res.sym} 840 30 0 0 {name=R1 value=\{8k*rscale\}}
N 840 60 840 90 {lab=zero}
N 760 90 840 90 {lab=zero}
C {lab_wire.sym} 810 90 0 0 {name=l4 sig_type=std_logic lab=zero}
C {cap.sym} 840 120 0 0 {name=C1 value=\{6p*cscale\}}
N 840 150 840 440 {lab=vss}
C {cap.sym} 760 120 0 0 {name=Cw1 value=\{cwire\}}
N 760 150 760 440 {lab=vss}
C {cap.sym} 960 30 0 0 {name=C2 value=\{0.3p*cscale\}}
N 960 60 960 440 {lab=vss}
