v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump} 0 -480 0 0 0.5 0.5 {}
T {Sources steer into vctrl or into dump; A1 holds dump at vctrl, A2 servos Idn to Iup through the replica. Two bands, each with vdd along
its top and vss along its bottom: the pump itself above, the Icp code, enable gate and amplifiers below. pg, nd, ntb, ptb, dump, rep and
enb cross the sheet by name. Every local net carries cwire to vss.} 0 -420 0 0 0.25 0.25 {}
C {ipin.sym} 0 360 0 0 {name=p1 lab=up}
C {ipin.sym} 0 440 0 0 {name=p2 lab=upb}
C {ipin.sym} 0 480 0 0 {name=p3 lab=dn}
C {ipin.sym} 0 580 0 0 {name=p4 lab=dnb}
C {ipin.sym} 0 1400 0 0 {name=p5 lab=ibias}
C {iopin.sym} 3560 370 0 0 {name=p6 lab=vctrl}
C {ipin.sym} 0 120 0 0 {name=p7 lab=en}
C {ipin.sym} 0 1560 0 0 {name=p10 lab=icp0}
C {ipin.sym} 0 1480 0 0 {name=p11 lab=icp1}
C {iopin.sym} 0 0 0 1 {name=p8 lab=vdd}
C {iopin.sym} 0 1760 0 1 {name=p9 lab=vss}

N 0 0 3560 0 {lab=vdd}
N 0 760 3560 760 {lab=vss}
C {lab_pin.sym} 0 760 0 0 {name=l1 lab=vss}

T {enable and input loads} 0 -240 0 0 0.3 0.3 {}
T {x1: enb for the switches that hold
or cut the pump while en is low.
x4, x5: INVx1 loads on up and dnb, as
x2 and x3 on upb and dn (with INVx4,
or a MOS dummy with source and drain
tied, ff_cold found no operating point).} 0 -190 0 0 0.2 0.2 {}
N 0 120 100 120 {lab=en}
C {INVx1_ASAP7_75t_R.sym} 140 120 0 0 {name=x1}
N 140 0 140 80 {lab=vdd}
C {lab_pin.sym} 140 220 0 0 {name=l2 lab=vss}
N 180 120 240 120 {lab=enb}
N 240 120 280 120 {lab=enb}
C {cap.sym} 240 150 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 240 180 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 280 120 2 0 {name=l4 lab=enb}
N 0 360 100 360 {lab=up}
C {INVx1_ASAP7_75t_R.sym} 140 360 0 0 {name=x4}
C {lab_pin.sym} 140 320 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 140 460 0 0 {name=l6 lab=vss}
N 180 360 240 360 {}
C {cap.sym} 240 390 0 0 {name=Cw38 value=\{cwire\}}
C {lab_pin.sym} 240 420 2 0 {name=l7 lab=vss}
N 0 580 100 580 {lab=dnb}
C {INVx1_ASAP7_75t_R.sym} 140 580 0 0 {name=x5}
C {lab_pin.sym} 140 540 0 0 {name=l8 lab=vdd}
N 140 680 140 760 {lab=vss}
N 180 580 240 580 {}
C {cap.sym} 240 610 0 0 {name=Cw39 value=\{cwire\}}
N 240 640 240 760 {lab=vss}

T {down diode} 360 -240 0 0 0.3 0.3 {}
T {NPC1-3, NND1-3: ibias copied
(16:16) into the down diode,
which the main source copies 8:48.
NNOFF: pulls nd to vss while
en is low.} 360 -190 0 0 0.2 0.2 {}
C {pfet.sym} 420 60 2 1 {name=NPC1 model=pmos_lvt l=20n nfin=16}
C {pfet.sym} 420 140 2 1 {name=NPC2 model=pmos_lvt l=20n nfin=16}
C {pfet.sym} 420 220 2 1 {name=NPC3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 440 60 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 440 140 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 440 220 2 0 {name=l11 lab=vdd}
N 440 0 440 30 {lab=vdd}
N 400 60 400 140 {lab=pg}
N 400 140 400 220 {lab=pg}
C {lab_pin.sym} 400 60 0 0 {name=l12 lab=pg}
N 440 90 440 100 {}
N 440 100 440 110 {}
N 440 100 500 100 {}
C {cap.sym} 500 130 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 500 160 2 0 {name=l13 lab=vss}
N 440 170 440 180 {}
N 440 180 440 190 {}
N 440 180 500 180 {}
C {cap.sym} 500 210 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 500 240 2 0 {name=l14 lab=vss}
N 440 250 440 320 {lab=nd}
N 440 320 440 360 {lab=nd}
N 440 360 440 430 {lab=nd}
N 440 320 520 320 {lab=nd}
N 520 320 680 320 {lab=nd}
C {lab_wire.sym} 490 320 0 0 {name=l15 sig_type=std_logic lab=nd}
C {cap.sym} 520 350 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 520 380 2 0 {name=l16 lab=vss}
N 680 320 680 350 {lab=nd}
C {nfet.sym} 660 380 0 0 {name=NNOFF model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 380 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 640 380 0 0 {name=l18 lab=enb}
N 680 410 680 760 {lab=vss}
C {nfet.sym} 420 460 0 0 {name=NND3 model=nmos_lvt l=20n nfin=8}
C {nfet.sym} 420 540 0 0 {name=NND2 model=nmos_lvt l=20n nfin=8}
C {nfet.sym} 420 620 0 0 {name=NND1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 440 460 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 440 540 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 440 620 2 0 {name=l21 lab=vss}
N 400 460 400 540 {lab=nd}
N 400 540 400 620 {lab=nd}
N 400 360 400 460 {lab=nd}
N 400 360 440 360 {lab=nd}
N 440 490 440 500 {}
N 440 500 440 510 {}
N 440 500 500 500 {}
C {cap.sym} 500 530 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 500 560 2 0 {name=l22 lab=vss}
N 440 570 440 580 {}
N 440 580 440 590 {}
N 440 580 500 580 {}
C {cap.sym} 500 610 0 0 {name=Cw16 value=\{cwire\}}
N 500 640 500 760 {lab=vss}
N 440 650 440 760 {lab=vss}

T {replica} 760 -240 0 0 0.3 0.3 {}
T {Replica: a quarter of each source and
switch, the switches held on; A2 sets nd
so that rep sits at vctrl.
Crep: 100 fF, the servo's dominant pole.
NNRC: holds rep at vss while en is low,
so that no node floats (2 fins).} 760 -190 0 0 0.2 0.2 {}
C {pfet.sym} 820 60 2 1 {name=NPQ1 model=pmos_lvt l=20n nfin=24}
C {pfet.sym} 820 140 2 1 {name=NPQ2 model=pmos_lvt l=20n nfin=24}
C {pfet.sym} 820 220 2 1 {name=NPQ3 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 840 60 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 840 140 2 0 {name=l24 lab=vdd}
C {lab_pin.sym} 840 220 2 0 {name=l25 lab=vdd}
N 840 0 840 30 {lab=vdd}
N 800 60 800 140 {lab=pg}
N 800 140 800 220 {lab=pg}
C {lab_pin.sym} 800 60 0 0 {name=l26 lab=pg}
N 840 90 840 100 {}
N 840 100 840 110 {}
N 840 100 900 100 {}
C {cap.sym} 900 130 0 0 {name=Cw17 value=\{cwire\}}
C {lab_pin.sym} 900 160 2 0 {name=l27 lab=vss}
N 840 170 840 180 {}
N 840 180 840 190 {}
N 840 180 900 180 {}
C {cap.sym} 900 210 0 0 {name=Cw18 value=\{cwire\}}
C {lab_pin.sym} 900 240 2 0 {name=l28 lab=vss}
N 840 250 840 260 {}
N 840 260 840 270 {}
N 840 260 900 260 {}
C {cap.sym} 900 290 0 0 {name=Cw19 value=\{cwire\}}
C {lab_pin.sym} 900 320 2 0 {name=l29 lab=vss}
C {pfet.sym} 820 300 2 1 {name=NPQS model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 840 300 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 800 300 0 0 {name=l31 lab=vss}
N 840 330 840 340 {lab=rep}
N 840 340 840 350 {lab=rep}
N 840 340 920 340 {lab=rep}
N 920 340 1040 340 {lab=rep}
N 1040 340 1180 340 {lab=rep}
C {lab_wire.sym} 990 340 0 0 {name=l32 sig_type=std_logic lab=rep}
C {cap.sym} 920 370 0 0 {name=Crep value=\{100f*cscale\}}
C {lab_pin.sym} 920 400 2 0 {name=l33 lab=vss}
C {cap.sym} 1040 370 0 0 {name=Cw20 value=\{cwire\}}
C {lab_pin.sym} 1040 400 2 0 {name=l34 lab=vss}
N 1180 340 1180 350 {lab=rep}
C {nfet.sym} 1160 380 0 0 {name=NNRC model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 380 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 1140 380 0 0 {name=l36 lab=enb}
N 1180 410 1180 760 {lab=vss}
C {nfet.sym} 820 380 0 0 {name=NNQS model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 840 380 2 0 {name=l37 lab=vss}
C {lab_pin.sym} 800 380 0 0 {name=l38 lab=vdd}
N 840 410 840 420 {}
N 840 420 840 430 {}
N 840 420 1000 420 {}
C {cap.sym} 1000 450 0 0 {name=Cw21 value=\{cwire\}}
C {lab_pin.sym} 1000 480 2 0 {name=l39 lab=vss}
C {nfet.sym} 820 460 0 0 {name=NNQ3 model=nmos_lvt l=20n nfin=12}
C {nfet.sym} 820 540 0 0 {name=NNQ2 model=nmos_lvt l=20n nfin=12}
C {nfet.sym} 820 620 0 0 {name=NNQ1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 840 460 2 0 {name=l40 lab=vss}
C {lab_pin.sym} 840 540 2 0 {name=l41 lab=vss}
C {lab_pin.sym} 840 620 2 0 {name=l42 lab=vss}
N 800 460 800 540 {lab=nd}
N 800 540 800 620 {lab=nd}
N 780 540 800 540 {lab=nd}
C {lab_pin.sym} 780 540 0 0 {name=l43 lab=nd}
N 840 490 840 500 {}
N 840 500 840 510 {}
N 840 500 900 500 {}
C {cap.sym} 900 530 0 0 {name=Cw22 value=\{cwire\}}
C {lab_pin.sym} 900 560 2 0 {name=l44 lab=vss}
N 840 570 840 580 {}
N 840 580 840 590 {}
N 840 580 900 580 {}
C {cap.sym} 900 610 0 0 {name=Cw23 value=\{cwire\}}
N 900 640 900 760 {lab=vss}
N 840 650 840 760 {lab=vss}

T {amplifier tails} 1200 -240 0 0 0.3 0.3 {}
T {NPT1-3: 8 fins, 8/36 of ibias at code 0,
for the amplifiers' tails; NNTB, NNTC,
NPTB: 2 fins, so that A1's tails (4 fins)
take 3 to 6 uA over the window (op at tt).
NNTOFF, NPTOFF: pull ntb to vss and ptb
to vdd while en is low.} 1200 -190 0 0 0.2 0.2 {}
C {pfet.sym} 1260 60 2 1 {name=NPT1 model=pmos_lvt l=20n nfin=8}
C {pfet.sym} 1260 140 2 1 {name=NPT2 model=pmos_lvt l=20n nfin=8}
C {pfet.sym} 1260 220 2 1 {name=NPT3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1280 60 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1280 140 2 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1280 220 2 0 {name=l47 lab=vdd}
N 1280 0 1280 30 {lab=vdd}
N 1240 60 1240 140 {lab=pg}
N 1240 140 1240 220 {lab=pg}
C {lab_pin.sym} 1240 60 0 0 {name=l48 lab=pg}
N 1280 90 1280 100 {}
N 1280 100 1280 110 {}
N 1280 100 1340 100 {}
C {cap.sym} 1340 130 0 0 {name=Cw24 value=\{cwire\}}
C {lab_pin.sym} 1340 160 2 0 {name=l49 lab=vss}
N 1280 170 1280 180 {}
N 1280 180 1280 190 {}
N 1280 180 1340 180 {}
C {cap.sym} 1340 210 0 0 {name=Cw25 value=\{cwire\}}
C {lab_pin.sym} 1340 240 2 0 {name=l50 lab=vss}
N 1280 250 1280 380 {lab=ntb}
N 1280 380 1280 400 {lab=ntb}
N 1280 400 1280 430 {lab=ntb}
N 1240 400 1280 400 {lab=ntb}
N 1240 400 1240 460 {lab=ntb}
N 1280 380 1420 380 {lab=ntb}
N 1420 380 1480 380 {lab=ntb}
C {lab_wire.sym} 1360 380 0 0 {name=l51 sig_type=std_logic lab=ntb}
C {nfet.sym} 1260 460 0 0 {name=NNTB model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 460 2 0 {name=l52 lab=vss}
N 1280 490 1280 760 {lab=vss}
N 1420 380 1420 430 {lab=ntb}
C {nfet.sym} 1400 460 0 0 {name=NNTOFF model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 460 2 0 {name=l53 lab=vss}
C {lab_pin.sym} 1380 460 0 0 {name=l54 lab=enb}
N 1420 490 1420 760 {lab=vss}
C {cap.sym} 1480 410 0 0 {name=Cw26 value=\{cwire\}}
N 1480 440 1480 760 {lab=vss}

C {pfet.sym} 1560 60 2 1 {name=NPTB model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 60 2 0 {name=l55 lab=vdd}
N 1580 0 1580 30 {lab=vdd}
N 1540 60 1540 120 {lab=ptb}
N 1540 120 1580 120 {lab=ptb}
N 1580 90 1580 120 {lab=ptb}
N 1580 120 1580 150 {lab=ptb}
C {nfet.sym} 1560 180 0 0 {name=NNTC model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 180 2 0 {name=l56 lab=vss}
C {lab_pin.sym} 1540 180 0 0 {name=l57 lab=ntb}
N 1580 210 1580 760 {lab=vss}
C {pfet.sym} 1680 60 2 1 {name=NPTOFF model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 60 2 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1660 60 0 0 {name=l59 lab=en}
N 1700 0 1700 30 {lab=vdd}
N 1700 90 1700 120 {lab=ptb}
N 1580 120 1700 120 {lab=ptb}
N 1700 120 1760 120 {lab=ptb}
C {lab_wire.sym} 1650 120 0 0 {name=l60 sig_type=std_logic lab=ptb}
C {cap.sym} 1760 150 0 0 {name=Cw27 value=\{cwire\}}
C {lab_pin.sym} 1760 180 2 0 {name=l61 lab=vss}

T {steering and sources} 1880 -240 0 0 0.3 0.3 {}
T {NPU1-3: 96 fins, Icp = ibias x 96 / D, D the diode's fins; 3 in series for output resistance.
NPS1, NPS2: steering pair, 16 fins slvt keep Iup at vdd - 0.2 V (cpump bench).
NNS1, NNS2: 16 fins slvt, as the PMOS pair, so that both sides switch alike (cp_transfer).
NNU1-3: 48 fins, 6 x the diode's current; 3 in series.
x2, x3: the dump-side gates are made here from upb and dn, one inverter late, so that each side
steers make-before-break into vctrl whatever the skew between up and upb (cp_transfer at 0.5 V:
offset 0.11 to -0.01 fC).
Cdump: holds dump through a pulse; the gain error is about C(pa, nb) / Cdump (cp_transfer:
under 5% at 200 fF). NNDC: holds dump at vss while en is low, so that no node floats (2 fins).} 1880 -190 0 0 0.2 0.2 {}
N 1900 370 1960 370 {lab=dump}
N 1960 370 2040 370 {lab=dump}
N 2040 370 2280 370 {lab=dump}
C {lab_wire.sym} 2120 370 0 0 {name=l62 sig_type=std_logic lab=dump}
N 1900 370 1900 400 {lab=dump}
C {nfet.sym} 1880 430 0 0 {name=NNDC model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1900 430 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 1860 430 0 0 {name=l64 lab=enb}
N 1900 460 1900 760 {lab=vss}
C {cap.sym} 1960 400 0 0 {name=Cw8 value=\{cwire\}}
N 1960 430 1960 760 {lab=vss}
C {cap.sym} 2040 400 0 0 {name=Cdump value=\{200f*cscale\}}
N 2040 430 2040 760 {lab=vss}

C {INVx1_ASAP7_75t_R.sym} 2120 160 0 0 {name=x2}
C {lab_pin.sym} 2080 160 0 0 {name=l65 lab=upb}
N 2120 0 2120 120 {lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l66 lab=vss}
N 2160 160 2220 160 {lab=upd}
N 2220 160 2220 200 {lab=upd}
N 2220 200 2220 310 {lab=upd}
N 2220 200 2280 200 {lab=upd}
N 2220 310 2240 310 {lab=upd}
C {cap.sym} 2280 230 2 1 {name=Cw36 value=\{cwire\}}
C {lab_pin.sym} 2280 260 2 0 {name=l67 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 2120 560 0 0 {name=x3}
C {lab_pin.sym} 2080 560 0 0 {name=l68 lab=dn}
C {lab_pin.sym} 2120 520 0 0 {name=l69 lab=vdd}
N 2120 660 2120 760 {lab=vss}
N 2160 560 2180 560 {lab=dnd}
N 2180 560 2220 560 {lab=dnd}
N 2220 560 2220 430 {lab=dnd}
N 2220 430 2240 430 {lab=dnd}
C {cap.sym} 2180 590 0 0 {name=Cw37 value=\{cwire\}}
C {lab_pin.sym} 2180 620 2 0 {name=l70 lab=vss}

C {pfet.sym} 2260 310 2 1 {name=NPS2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2280 310 2 0 {name=l71 lab=vdd}
N 2280 340 2280 370 {lab=dump}
N 2280 370 2280 400 {lab=dump}
C {nfet.sym} 2260 430 0 0 {name=NNS2 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2280 430 2 0 {name=l72 lab=vss}
N 2280 280 2340 280 {lab=pa}
N 2340 280 2480 280 {lab=pa}
C {cap.sym} 2340 310 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 2340 340 2 0 {name=l73 lab=vss}
N 2280 460 2280 480 {lab=nb}
N 2280 480 2340 480 {lab=nb}
N 2340 480 2480 480 {lab=nb}
C {cap.sym} 2340 510 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 2340 540 2 0 {name=l74 lab=vss}

C {pfet.sym} 2460 60 2 1 {name=NPU1 model=pmos_lvt l=20n nfin=96}
C {pfet.sym} 2460 140 2 1 {name=NPU2 model=pmos_lvt l=20n nfin=96}
C {pfet.sym} 2460 220 2 1 {name=NPU3 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 2480 60 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2480 140 2 0 {name=l76 lab=vdd}
C {lab_pin.sym} 2480 220 2 0 {name=l77 lab=vdd}
N 2480 0 2480 30 {lab=vdd}
N 2440 60 2440 140 {lab=pg}
N 2440 140 2440 220 {lab=pg}
C {lab_pin.sym} 2440 60 0 0 {name=l78 lab=pg}
N 2480 90 2480 100 {}
N 2480 100 2480 110 {}
N 2480 100 2540 100 {}
C {cap.sym} 2540 130 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 2540 160 2 0 {name=l79 lab=vss}
N 2480 170 2480 180 {}
N 2480 180 2480 190 {}
N 2480 180 2540 180 {}
C {cap.sym} 2540 210 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 2540 240 2 0 {name=l80 lab=vss}
N 2480 250 2480 280 {lab=pa}
C {pfet.sym} 2460 310 2 1 {name=NPS1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2480 310 2 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2440 310 0 0 {name=l82 lab=upb}
N 2480 340 2480 370 {lab=vctrl}
N 2480 370 2480 400 {lab=vctrl}
N 2480 370 3560 370 {lab=vctrl}
C {nfet.sym} 2460 430 0 0 {name=NNS1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2480 430 2 0 {name=l83 lab=vss}
C {lab_pin.sym} 2440 430 0 0 {name=l84 lab=dn}
N 2480 460 2480 480 {lab=nb}
N 2480 480 2480 490 {lab=nb}
C {nfet.sym} 2460 520 0 0 {name=NNU3 model=nmos_lvt l=20n nfin=48}
C {nfet.sym} 2460 600 0 0 {name=NNU2 model=nmos_lvt l=20n nfin=48}
C {nfet.sym} 2460 680 0 0 {name=NNU1 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2480 520 2 0 {name=l85 lab=vss}
C {lab_pin.sym} 2480 600 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 2480 680 2 0 {name=l87 lab=vss}
N 2440 520 2440 600 {lab=nd}
N 2440 600 2440 680 {lab=nd}
N 2420 600 2440 600 {lab=nd}
C {lab_pin.sym} 2420 600 0 0 {name=l88 lab=nd}
N 2480 550 2480 560 {}
N 2480 560 2480 570 {}
N 2480 560 2540 560 {}
C {cap.sym} 2540 590 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 2540 620 2 0 {name=l89 lab=vss}
N 2480 630 2480 640 {}
N 2480 640 2480 650 {}
N 2480 640 2540 640 {}
C {cap.sym} 2540 670 0 0 {name=Cw11 value=\{cwire\}}
N 2540 700 2540 760 {lab=vss}
N 2480 710 2480 760 {lab=vss}

N 0 1000 3560 1000 {lab=vdd}
C {lab_pin.sym} 0 1000 0 0 {name=l90 lab=vdd}
N 0 1760 3560 1760 {lab=vss}

T {Icp code} 0 800 0 0 0.3 0.3 {}
T {Icp code: the ibias diode in four segments; D, its fins, is 36, 24, 18 and 12 at codes 0 to 3, so Icp = 96 / D x ibias
is about 30, 45, 60 and 90 uA. The down side, replica and tails all copy pg, so they follow the code. A segment is cut
at its gate (pulled to vdd), never in its channel: the diode runs near threshold, where a few mV in series moved Icp
by 11% (cpump bench).
xi0, xi1: the bits inverted for the pull-ups. NPH1, NPH2, NPH3A, NPH3B pull up and NPP1, NPP2, NPP3A, NPP3B pass:
2 fins, switches only.} 0 840 0 0 0.2 0.2 {}
N 0 1400 140 1400 {lab=ibias}
N 140 1400 180 1400 {lab=ibias}
N 180 1400 400 1400 {lab=ibias}
N 400 1400 580 1400 {lab=ibias}
N 580 1400 800 1400 {lab=ibias}
N 800 1400 940 1400 {lab=ibias}
N 940 1400 1320 1400 {lab=ibias}
N 1320 1400 1500 1400 {lab=ibias}
N 1500 1400 1700 1400 {lab=ibias}
N 1700 1400 1820 1400 {lab=ibias}

C {pfet.sym} 160 1060 2 1 {name=NPR0A model=pmos_lvt l=20n nfin=12}
C {pfet.sym} 160 1140 2 1 {name=NPR0B model=pmos_lvt l=20n nfin=12}
C {pfet.sym} 160 1220 2 1 {name=NPR0C model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 180 1060 2 0 {name=l91 lab=vdd}
C {lab_pin.sym} 180 1140 2 0 {name=l92 lab=vdd}
C {lab_pin.sym} 180 1220 2 0 {name=l93 lab=vdd}
N 180 1000 180 1030 {lab=vdd}
N 140 1060 140 1140 {lab=ibias}
N 140 1140 140 1220 {lab=ibias}
N 140 1220 140 1400 {lab=ibias}
N 180 1090 180 1100 {}
N 180 1100 180 1110 {}
N 180 1100 240 1100 {}
C {cap.sym} 240 1130 0 0 {name=Cw42 value=\{cwire\}}
C {lab_pin.sym} 240 1160 2 0 {name=l94 lab=vss}
N 180 1170 180 1180 {}
N 180 1180 180 1190 {}
N 180 1180 240 1180 {}
C {cap.sym} 240 1210 0 0 {name=Cw43 value=\{cwire\}}
C {lab_pin.sym} 240 1240 2 0 {name=l95 lab=vss}
N 180 1250 180 1400 {lab=ibias}
T {NPR0A-C: 12 fins, always on} 100 1420 0 0 0.2 0.2 {}

C {pfet.sym} 380 1100 2 1 {name=NPH1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 400 1100 2 0 {name=l96 lab=vdd}
C {lab_pin.sym} 360 1100 0 0 {name=l97 lab=icp1b}
N 400 1000 400 1070 {lab=vdd}
C {pfet.sym} 380 1220 2 1 {name=NPP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 400 1220 2 0 {name=l98 lab=vdd}
C {lab_pin.sym} 360 1220 0 0 {name=l99 lab=icp1}
N 400 1250 400 1400 {lab=ibias}
N 400 1130 400 1160 {lab=g1}
N 400 1160 400 1190 {lab=g1}
N 400 1160 460 1160 {lab=g1}
C {lab_wire.sym} 435 1160 0 0 {name=l185 sig_type=std_logic lab=g1}
N 460 1160 540 1160 {lab=g1}
C {cap.sym} 460 1190 0 0 {name=Cw44 value=\{cwire\}}
C {lab_pin.sym} 460 1220 2 0 {name=l100 lab=vss}
C {pfet.sym} 560 1060 2 1 {name=NPR1A model=pmos_lvt l=20n nfin=12}
C {pfet.sym} 560 1140 2 1 {name=NPR1B model=pmos_lvt l=20n nfin=12}
C {pfet.sym} 560 1220 2 1 {name=NPR1C model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 580 1060 2 0 {name=l101 lab=vdd}
C {lab_pin.sym} 580 1140 2 0 {name=l102 lab=vdd}
C {lab_pin.sym} 580 1220 2 0 {name=l103 lab=vdd}
N 580 1000 580 1030 {lab=vdd}
N 540 1060 540 1140 {lab=g1}
N 540 1140 540 1160 {lab=g1}
N 540 1160 540 1220 {lab=g1}
N 580 1090 580 1100 {}
N 580 1100 580 1110 {}
N 580 1100 640 1100 {}
C {cap.sym} 640 1130 0 0 {name=Cw45 value=\{cwire\}}
C {lab_pin.sym} 640 1160 2 0 {name=l104 lab=vss}
N 580 1170 580 1180 {}
N 580 1180 580 1190 {}
N 580 1180 640 1180 {}
C {cap.sym} 640 1210 0 0 {name=Cw46 value=\{cwire\}}
C {lab_pin.sym} 640 1240 2 0 {name=l105 lab=vss}
N 580 1250 580 1400 {lab=ibias}
T {NPR1A-C: 12 fins, on while icp1 is low} 380 1420 0 0 0.2 0.2 {}

C {pfet.sym} 780 1100 2 1 {name=NPH2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 1100 2 0 {name=l106 lab=vdd}
C {lab_pin.sym} 760 1100 0 0 {name=l107 lab=icp0b}
N 800 1000 800 1070 {lab=vdd}
C {pfet.sym} 780 1220 2 1 {name=NPP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 1220 2 0 {name=l108 lab=vdd}
C {lab_pin.sym} 760 1220 0 0 {name=l109 lab=icp0}
N 800 1250 800 1400 {lab=ibias}
N 800 1130 800 1160 {lab=g2}
N 800 1160 800 1190 {lab=g2}
N 800 1160 860 1160 {lab=g2}
C {lab_wire.sym} 835 1160 0 0 {name=l186 sig_type=std_logic lab=g2}
N 860 1160 900 1160 {lab=g2}
C {cap.sym} 860 1190 0 0 {name=Cw47 value=\{cwire\}}
C {lab_pin.sym} 860 1220 2 0 {name=l110 lab=vss}
C {pfet.sym} 920 1060 2 1 {name=NPR2A model=pmos_lvt l=20n nfin=6}
C {pfet.sym} 920 1140 2 1 {name=NPR2B model=pmos_lvt l=20n nfin=6}
C {pfet.sym} 920 1220 2 1 {name=NPR2C model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 940 1060 2 0 {name=l111 lab=vdd}
C {lab_pin.sym} 940 1140 2 0 {name=l112 lab=vdd}
C {lab_pin.sym} 940 1220 2 0 {name=l113 lab=vdd}
N 940 1000 940 1030 {lab=vdd}
N 900 1060 900 1140 {lab=g2}
N 900 1140 900 1160 {lab=g2}
N 900 1160 900 1220 {lab=g2}
N 940 1090 940 1100 {}
N 940 1100 940 1110 {}
N 940 1100 1000 1100 {}
C {cap.sym} 1000 1130 0 0 {name=Cw48 value=\{cwire\}}
C {lab_pin.sym} 1000 1160 2 0 {name=l114 lab=vss}
N 940 1170 940 1180 {}
N 940 1180 940 1190 {}
N 940 1180 1000 1180 {}
C {cap.sym} 1000 1210 0 0 {name=Cw49 value=\{cwire\}}
C {lab_pin.sym} 1000 1240 2 0 {name=l115 lab=vss}
N 940 1250 940 1400 {lab=ibias}
T {NPR2A-C: 6 fins, on while icp0 is low} 760 1420 0 0 0.2 0.2 {}

C {pfet.sym} 1160 1100 2 1 {name=NPH3B model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1180 1100 2 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1140 1100 0 0 {name=l117 lab=icp1b}
N 1180 1000 1180 1070 {lab=vdd}
N 1180 1130 1180 1160 {lab=g3}
N 1180 1160 1320 1160 {lab=g3}
C {lab_wire.sym} 1250 1160 0 0 {name=l187 sig_type=std_logic lab=g3}
C {pfet.sym} 1300 1100 2 1 {name=NPH3A model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 1100 2 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1280 1100 0 0 {name=l119 lab=icp0b}
N 1320 1000 1320 1070 {lab=vdd}
N 1320 1130 1320 1160 {lab=g3}
N 1320 1160 1320 1190 {lab=g3}
N 1320 1160 1380 1160 {lab=g3}
N 1380 1160 1460 1160 {lab=g3}
C {cap.sym} 1380 1190 0 0 {name=Cw50 value=\{cwire\}}
C {lab_pin.sym} 1380 1220 2 0 {name=l120 lab=vss}
C {pfet.sym} 1300 1220 2 1 {name=NPP3A model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 1220 2 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1280 1220 0 0 {name=l122 lab=icp0}
N 1320 1250 1320 1260 {}
N 1320 1260 1320 1270 {}
N 1320 1260 1380 1260 {}
C {cap.sym} 1380 1290 0 0 {name=Cw51 value=\{cwire\}}
C {lab_pin.sym} 1380 1320 2 0 {name=l123 lab=vss}
C {pfet.sym} 1300 1300 2 1 {name=NPP3B model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 1300 2 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1280 1300 0 0 {name=l125 lab=icp1}
N 1320 1330 1320 1400 {lab=ibias}
C {pfet.sym} 1480 1060 2 1 {name=NPR3A model=pmos_lvt l=20n nfin=6}
C {pfet.sym} 1480 1140 2 1 {name=NPR3B model=pmos_lvt l=20n nfin=6}
C {pfet.sym} 1480 1220 2 1 {name=NPR3C model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1500 1060 2 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1500 1140 2 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1500 1220 2 0 {name=l128 lab=vdd}
N 1500 1000 1500 1030 {lab=vdd}
N 1460 1060 1460 1140 {lab=g3}
N 1460 1140 1460 1160 {lab=g3}
N 1460 1160 1460 1220 {lab=g3}
N 1500 1090 1500 1100 {}
N 1500 1100 1500 1110 {}
N 1500 1100 1560 1100 {}
C {cap.sym} 1560 1130 0 0 {name=Cw52 value=\{cwire\}}
C {lab_pin.sym} 1560 1160 2 0 {name=l129 lab=vss}
N 1500 1170 1500 1180 {}
N 1500 1180 1500 1190 {}
N 1500 1180 1560 1180 {}
C {cap.sym} 1560 1210 0 0 {name=Cw53 value=\{cwire\}}
C {lab_pin.sym} 1560 1240 2 0 {name=l130 lab=vss}
N 1500 1250 1500 1400 {lab=ibias}
T {NPR3A-C: 6 fins, on while both bits are low} 1140 1420 0 0 0.2 0.2 {}

N 0 1560 120 1560 {lab=icp0}
C {INVx1_ASAP7_75t_R.sym} 160 1560 0 0 {name=xi0}
C {lab_pin.sym} 160 1520 0 0 {name=l131 lab=vdd}
N 160 1660 160 1760 {lab=vss}
N 200 1560 260 1560 {lab=icp0b}
N 260 1560 300 1560 {lab=icp0b}
C {cap.sym} 260 1590 0 0 {name=Cw40 value=\{cwire\}}
N 260 1620 260 1760 {lab=vss}
C {lab_pin.sym} 300 1560 2 0 {name=l132 lab=icp0b}
N 0 1480 440 1480 {lab=icp1}
N 440 1480 440 1560 {lab=icp1}
N 440 1560 480 1560 {lab=icp1}
C {INVx1_ASAP7_75t_R.sym} 520 1560 0 0 {name=xi1}
C {lab_pin.sym} 520 1520 0 0 {name=l133 lab=vdd}
N 520 1660 520 1760 {lab=vss}
N 560 1560 620 1560 {lab=icp1b}
N 620 1560 660 1560 {lab=icp1b}
C {cap.sym} 620 1590 0 0 {name=Cw41 value=\{cwire\}}
N 620 1620 620 1760 {lab=vss}
C {lab_pin.sym} 660 1560 2 0 {name=l134 lab=icp1b}

T {enable gate} 1640 800 0 0 0.3 0.3 {}
T {NNG, NPG, NPOFF: enable gate
on pg, 2 fins: only switches.} 1640 840 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1300 0 0 {name=NNG model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 1300 2 0 {name=l135 lab=vss}
C {lab_pin.sym} 1660 1300 0 0 {name=l136 lab=en}
C {pfet.sym} 1840 1300 0 1 {name=NPG model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1300 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1860 1300 2 0 {name=l138 lab=enb}
N 1700 1330 1700 1400 {lab=ibias}
N 1820 1330 1820 1400 {lab=ibias}
N 1700 1270 1700 1240 {lab=pg}
N 1820 1270 1820 1240 {lab=pg}
N 1700 1240 1760 1240 {lab=pg}
N 1760 1240 1820 1240 {lab=pg}
N 1820 1240 1940 1240 {lab=pg}
C {lab_wire.sym} 1890 1240 0 0 {name=l139 sig_type=std_logic lab=pg}
C {pfet.sym} 1740 1120 2 1 {name=NPOFF model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1760 1120 2 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1720 1120 0 0 {name=l141 lab=en}
N 1760 1000 1760 1090 {lab=vdd}
N 1760 1150 1760 1240 {lab=pg}
C {cap.sym} 1940 1270 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 1940 1300 2 0 {name=l142 lab=vss}

T {A1} 1960 800 0 0 0.3 0.3 {}
T {A1 holds dump at vctrl. NMOS pair for the top of the window, PMOS pair for
the bottom (0.2 to 0.465 V at ss_hot). Pairs 4 fins slvt, mirrors 2 fins,
tails 4 fins (3 to 6 uA): dump within 11 mV of vctrl (dc sweep of the idle
pump).} 1960 840 0 0 0.2 0.2 {}
C {pfet.sym} 2060 1060 2 0 {name=NA1PD model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2040 1060 0 0 {name=l143 lab=vdd}
C {pfet.sym} 2200 1060 2 1 {name=NA1PO model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2220 1060 2 0 {name=l144 lab=vdd}
N 2040 1000 2040 1030 {lab=vdd}
N 2220 1000 2220 1030 {lab=vdd}
N 2080 1060 2120 1060 {}
N 2120 1060 2180 1060 {}
N 2120 1060 2120 1120 {}
N 2040 1120 2120 1120 {}
N 2040 1090 2040 1120 {}
N 2040 1120 2040 1150 {}
C {cap.sym} 2120 1150 0 0 {name=Cw28 value=\{cwire\}}
C {lab_pin.sym} 2120 1180 2 0 {name=l145 lab=vss}
C {nfet.sym} 2020 1180 0 0 {name=NA1N1 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2040 1180 2 0 {name=l146 lab=vss}
C {lab_pin.sym} 2000 1180 0 0 {name=l147 lab=vctrl}
C {nfet.sym} 2240 1180 0 1 {name=NA1N2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2220 1180 0 0 {name=l148 lab=vss}
N 2220 1090 2220 1120 {lab=dump}
N 2220 1120 2220 1150 {lab=dump}
N 2220 1120 2260 1120 {lab=dump}
N 2260 1120 2300 1120 {lab=dump}
N 2260 1120 2260 1180 {lab=dump}
C {lab_pin.sym} 2300 1120 2 0 {name=l149 lab=dump}
N 2040 1210 2040 1240 {}
N 2220 1210 2220 1240 {}
N 2040 1240 2130 1240 {}
N 2130 1240 2220 1240 {}
N 2220 1240 2280 1240 {}
C {nfet.sym} 2110 1270 0 0 {name=NA1NT model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2130 1270 2 0 {name=l150 lab=vss}
C {lab_pin.sym} 2090 1270 0 0 {name=l151 lab=ntb}
N 2130 1300 2130 1760 {lab=vss}
C {cap.sym} 2280 1270 0 0 {name=Cw29 value=\{cwire\}}
N 2280 1300 2280 1760 {lab=vss}

C {pfet.sym} 2500 1060 2 1 {name=NA1PT model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2520 1060 2 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2480 1060 0 0 {name=l154 lab=ptb}
N 2520 1000 2520 1030 {lab=vdd}
N 2520 1090 2520 1120 {}
N 2440 1120 2520 1120 {}
N 2520 1120 2600 1120 {}
N 2600 1120 2660 1120 {}
C {cap.sym} 2660 1150 0 0 {name=Cw31 value=\{cwire\}}
C {lab_pin.sym} 2660 1180 2 0 {name=l155 lab=vss}
C {pfet.sym} 2420 1180 2 1 {name=NA1P1 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2440 1180 2 0 {name=l156 lab=vdd}
C {lab_pin.sym} 2400 1180 0 0 {name=l157 lab=vctrl}
C {pfet.sym} 2620 1180 2 0 {name=NA1P2 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2600 1180 0 0 {name=l158 lab=vdd}
N 2440 1120 2440 1150 {}
N 2600 1120 2600 1150 {}
N 2440 1210 2440 1240 {}
N 2440 1240 2440 1270 {}
N 2380 1240 2440 1240 {}
N 2440 1240 2520 1240 {}
N 2520 1240 2520 1300 {}
C {cap.sym} 2380 1270 0 0 {name=Cw30 value=\{cwire\}}
N 2380 1300 2380 1760 {lab=vss}
N 2600 1210 2600 1240 {lab=dump}
N 2600 1240 2600 1270 {lab=dump}
N 2600 1240 2640 1240 {lab=dump}
N 2640 1180 2640 1240 {lab=dump}
N 2640 1240 2680 1240 {lab=dump}
C {lab_pin.sym} 2680 1240 2 0 {name=l160 lab=dump}
C {nfet.sym} 2460 1300 0 1 {name=NA1ND model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2440 1300 0 0 {name=l161 lab=vss}
C {nfet.sym} 2580 1300 0 0 {name=NA1NO model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2600 1300 2 0 {name=l162 lab=vss}
N 2480 1300 2520 1300 {}
N 2520 1300 2560 1300 {}
N 2440 1330 2440 1760 {lab=vss}
N 2600 1330 2600 1760 {lab=vss}

T {A2} 2760 800 0 0 0.3 0.3 {}
T {A2 servos Idn to Iup at vctrl: rep against vctrl, output current into the
down diode nd. Half of A1: its range, the tail current, is half the diode's
at every code, enough for the mismatch over the window (cpump bench).} 2760 840 0 0 0.2 0.2 {}
C {pfet.sym} 2860 1060 2 0 {name=NA2PD model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2840 1060 0 0 {name=l163 lab=vdd}
C {pfet.sym} 3000 1060 2 1 {name=NA2PO model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 1060 2 0 {name=l164 lab=vdd}
N 2840 1000 2840 1030 {lab=vdd}
N 3020 1000 3020 1030 {lab=vdd}
N 2880 1060 2920 1060 {}
N 2920 1060 2980 1060 {}
N 2920 1060 2920 1120 {}
N 2840 1120 2920 1120 {}
N 2840 1090 2840 1120 {}
N 2840 1120 2840 1150 {}
C {cap.sym} 2920 1150 0 0 {name=Cw32 value=\{cwire\}}
C {lab_pin.sym} 2920 1180 2 0 {name=l165 lab=vss}
C {nfet.sym} 2820 1180 0 0 {name=NA2N1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2840 1180 2 0 {name=l166 lab=vss}
C {lab_pin.sym} 2800 1180 0 0 {name=l167 lab=rep}
C {nfet.sym} 3040 1180 0 1 {name=NA2N2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3020 1180 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 3060 1180 2 0 {name=l169 lab=vctrl}
N 3020 1090 3020 1120 {lab=nd}
N 3020 1120 3020 1150 {lab=nd}
N 3020 1120 3100 1120 {lab=nd}
C {lab_pin.sym} 3100 1120 2 0 {name=l170 lab=nd}
N 2840 1210 2840 1240 {}
N 3020 1210 3020 1240 {}
N 2840 1240 2930 1240 {}
N 2930 1240 3020 1240 {}
N 3020 1240 3080 1240 {}
C {nfet.sym} 2910 1270 0 0 {name=NA2NT model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2930 1270 2 0 {name=l171 lab=vss}
C {lab_pin.sym} 2890 1270 0 0 {name=l172 lab=ntb}
N 2930 1300 2930 1760 {lab=vss}
C {cap.sym} 3080 1270 0 0 {name=Cw33 value=\{cwire\}}
N 3080 1300 3080 1760 {lab=vss}

C {pfet.sym} 3300 1060 2 1 {name=NA2PT model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3320 1060 2 0 {name=l174 lab=vdd}
C {lab_pin.sym} 3280 1060 0 0 {name=l175 lab=ptb}
N 3320 1000 3320 1030 {lab=vdd}
N 3320 1090 3320 1120 {}
N 3240 1120 3320 1120 {}
N 3320 1120 3400 1120 {}
N 3400 1120 3520 1120 {}
C {cap.sym} 3520 1150 0 0 {name=Cw35 value=\{cwire\}}
C {lab_pin.sym} 3520 1180 2 0 {name=l176 lab=vss}
C {pfet.sym} 3220 1180 2 1 {name=NA2P1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3240 1180 2 0 {name=l177 lab=vdd}
C {lab_pin.sym} 3200 1180 0 0 {name=l178 lab=rep}
C {pfet.sym} 3420 1180 2 0 {name=NA2P2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3400 1180 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3440 1180 2 0 {name=l180 lab=vctrl}
N 3240 1120 3240 1150 {}
N 3400 1120 3400 1150 {}
N 3240 1210 3240 1240 {}
N 3240 1240 3240 1270 {}
N 3180 1240 3240 1240 {}
N 3240 1240 3320 1240 {}
N 3320 1240 3320 1300 {}
C {cap.sym} 3180 1270 0 0 {name=Cw34 value=\{cwire\}}
N 3180 1300 3180 1760 {lab=vss}
N 3400 1210 3400 1240 {lab=nd}
N 3400 1240 3400 1270 {lab=nd}
N 3400 1240 3480 1240 {lab=nd}
C {lab_pin.sym} 3480 1240 2 0 {name=l182 lab=nd}
C {nfet.sym} 3260 1300 0 1 {name=NA2ND model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 1300 0 0 {name=l183 lab=vss}
C {nfet.sym} 3380 1300 0 0 {name=NA2NO model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3400 1300 2 0 {name=l184 lab=vss}
N 3280 1300 3320 1300 {}
N 3320 1300 3360 1300 {}
N 3240 1330 3240 1760 {lab=vss}
N 3400 1330 3400 1760 {lab=vss}
