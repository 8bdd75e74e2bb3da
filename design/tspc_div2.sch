v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-two} 40 -560 0 0 0.5 0.5 {}
T {True single-phase clock flip-flop with its state fed back through the first stage, so that q toggles
on every rising edge of clk. Four of these make the ripple divider. Every local net carries cwire to vss.} 40 -500 0 0 0.25 0.25 {}
C {ipin.sym} 40 -40 0 0 {name=p1 lab=clk}
C {opin.sym} 1400 -100 0 0 {name=p2 lab=q}
C {opin.sym} 1400 -40 0 0 {name=p3 lab=qb}
C {iopin.sym} 40 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} 40 140 0 1 {name=p5 lab=vss}

N 40 -200 40 -150 {lab=vdd}
N 40 -150 220 -150 {lab=vdd}
N 220 -150 500 -150 {lab=vdd}
N 500 -150 780 -150 {lab=vdd}
N 780 -150 1060 -150 {lab=vdd}
N 1060 -150 1260 -150 {lab=vdd}

N 40 140 40 70 {lab=vss}
N 40 70 220 70 {lab=vss}
N 220 70 300 70 {lab=vss}
N 300 70 500 70 {lab=vss}
N 500 70 580 70 {lab=vss}
N 580 70 780 70 {lab=vss}
N 780 70 860 70 {lab=vss}
N 860 70 1060 70 {lab=vss}
N 1060 70 1260 70 {lab=vss}

T {stage 1, open while clk is low} 120 -420 0 0 0.3 0.3 {}
T {NP1 2 fins: x rises through two
p devices in series.
NP2 1 fin keeps the clk load at
4 fins, still toggles at 12 GHz
at ss_hot.
NN1 1 fin: x falls only after y
has evaluated.} 120 -380 0 0 0.2 0.2 {}
C {pfet.sym} 200 -120 2 1 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -120 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l2 lab=state}
N 220 -90 220 -70 {lab=a}
N 220 -90 300 -90 {lab=a}
C {lab_wire.sym} 280 -90 0 0 {name=l3 lab=a}
C {cap.sym} 300 -60 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 300 -30 0 1 {name=l4 lab=vss}
C {pfet.sym} 200 -40 2 1 {name=NP2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -40 0 1 {name=l5 lab=vdd}
N 40 -40 180 -40 {lab=clk}
N 220 -10 220 10 {lab=x}
C {nfet.sym} 200 40 0 0 {name=NN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 40 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 180 40 0 0 {name=l7 lab=state}
N 220 10 300 10 {lab=x}
N 300 10 420 10 {lab=x}
C {lab_wire.sym} 280 10 0 0 {name=l8 lab=x}
C {cap.sym} 300 40 0 0 {name=Cw2 value=\{cwire\}}
N 420 10 420 -40 {lab=x}
N 420 -40 460 -40 {lab=x}

T {stage 2, y precharges on clk low} 400 -420 0 0 0.3 0.3 {}
T {NP3 1 fin: y has the whole clk-low
phase to precharge.
NN2 2 fins: the y fall starts the
clk to q delay.
NN3 1 fin, clocked foot: clk load.} 400 -380 0 0 0.2 0.2 {}
C {pfet.sym} 480 -120 2 1 {name=NP3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 -120 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 -120 0 0 {name=l10 lab=clk}
N 500 -90 500 -80 {lab=y}
N 500 -80 500 -70 {lab=y}
N 500 -80 580 -80 {lab=y}
N 580 -80 680 -80 {lab=y}
C {lab_wire.sym} 560 -80 0 0 {name=l11 lab=y}
C {cap.sym} 580 -50 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 580 -20 0 1 {name=l12 lab=vss}
C {nfet.sym} 480 -40 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 -40 0 1 {name=l13 lab=vss}
N 500 -10 500 10 {lab=b}
C {nfet.sym} 480 40 0 0 {name=NN3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 40 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 460 40 0 0 {name=l15 lab=clk}
N 500 10 580 10 {lab=b}
C {lab_wire.sym} 560 10 0 0 {name=l16 lab=b}
C {cap.sym} 580 40 0 0 {name=Cw3 value=\{cwire\}}

T {stage 3, open while clk is high} 680 -420 0 0 0.3 0.3 {}
T {NP4 2 fins: drives state and the
output inverter.
NN4 1 fin, clocked: clk load.
NN5 2 fins, in series with NN4.} 680 -380 0 0 0.2 0.2 {}
N 680 -120 680 -80 {lab=y}
N 680 -80 680 40 {lab=y}
N 680 -120 740 -120 {lab=y}
N 680 40 740 40 {lab=y}
C {pfet.sym} 760 -120 2 1 {name=NP4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 -120 0 1 {name=l17 lab=vdd}
N 780 -90 780 -80 {lab=state}
N 780 -80 780 -70 {lab=state}
N 780 -80 860 -80 {lab=state}
N 860 -80 1020 -80 {lab=state}
C {lab_wire.sym} 840 -80 0 0 {name=l18 lab=state}
C {cap.sym} 860 -50 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 860 -20 0 1 {name=l19 lab=vss}
C {nfet.sym} 760 -40 0 0 {name=NN4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 780 -40 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 740 -40 0 0 {name=l21 lab=clk}
N 780 -10 780 10 {lab=c}
C {nfet.sym} 760 40 0 0 {name=NN5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 40 0 1 {name=l22 lab=vss}
N 780 10 860 10 {lab=c}
C {lab_wire.sym} 840 10 0 0 {name=l23 lab=c}
C {cap.sym} 860 40 0 0 {name=Cw5 value=\{cwire\}}

T {output inverters} 1000 -420 0 0 0.3 0.3 {}
T {NP5 2 fins, NN6 1 fin: keep the next
clock load off the dynamic state node;
the q fall is not on the clk to q path.
NP6 2 fins, NN7 1 fin: the complement,
drives only a gate or the fb buffer.} 1000 -380 0 0 0.2 0.2 {}
N 1020 -120 1020 -80 {lab=state}
N 1020 -80 1020 40 {lab=state}
C {pfet.sym} 1040 -120 2 1 {name=NP5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 -120 0 1 {name=l24 lab=vdd}
N 1060 -90 1060 -40 {lab=q}
N 1060 -40 1060 10 {lab=q}
C {nfet.sym} 1040 40 0 0 {name=NN6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 40 0 1 {name=l25 lab=vss}
N 1060 -40 1140 -40 {lab=q}
N 1140 -40 1220 -40 {lab=q}
C {lab_wire.sym} 1120 -40 0 0 {name=l26 lab=q}
C {cap.sym} 1140 -10 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 1140 20 0 1 {name=l27 lab=vss}

N 1220 -120 1220 -40 {lab=q}
N 1220 -40 1220 40 {lab=q}
C {pfet.sym} 1240 -120 2 1 {name=NP6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 -120 0 1 {name=l28 lab=vdd}
N 1260 -90 1260 -40 {lab=qb}
N 1260 -40 1260 10 {lab=qb}
C {nfet.sym} 1240 40 0 0 {name=NN7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 40 0 1 {name=l29 lab=vss}
N 1260 -40 1340 -40 {lab=qb}
N 1340 -40 1400 -40 {lab=qb}
C {cap.sym} 1340 -10 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 1340 20 0 1 {name=l30 lab=vss}
