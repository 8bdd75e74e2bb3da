v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} 20 -300 0 0 0.5 0.5 {}
T {Every local net carries cwire to vss} 20 -240 0 0 0.25 0.25 {}
C {ipin.sym} 20 0 0 0 {name=p1 lab=ref}
C {ipin.sym} 20 600 0 0 {name=p2 lab=fb}
C {opin.sym} 2040 140 0 0 {name=p3 lab=up}
C {opin.sym} 2040 0 0 0 {name=p4 lab=upb}
C {opin.sym} 2040 740 0 0 {name=p5 lab=dn}
C {opin.sym} 2040 600 0 0 {name=p6 lab=dnb}
C {opin.sym} 1620 1150 0 0 {name=p7 lab=ld}
C {iopin.sym} 20 -180 0 0 {name=p8 lab=vdd}
C {iopin.sym} 20 1680 0 0 {name=p9 lab=vss}
T {Kit inverter pair, the same on ref and fb} 40 -120 0 0 0.25 0.25 {}
T {DFFASRHQNx1: QN low while up is on} 330 -160 0 0 0.25 0.25 {}
T {OR with mask ends each pulse one overlap
after both are on, before the flops clear} 1420 -160 0 0 0.25 0.25 {}
T {x13, x15, x16, x18, INVx4: twice the pump's switch gates reach
the rails; INVx3 left 1.9 ps of width skew there} 1800 -110 0 0 0.25 0.25 {}

N 20 0 60 0 {lab=ref}
C {INVx1_ASAP7_75t_R.sym} 100 0 0 0 {name=x1}
C {lab_pin.sym} 100 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 100 0 0 {name=l2 lab=vss}
N 140 0 170 0 {lab=refn}
N 170 0 200 0 {lab=refn}
N 170 0 170 30 {lab=refn}
C {cap.sym} 170 60 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 170 90 0 0 {name=l3 lab=vss}
C {INVx2_ASAP7_75t_R.sym} 240 0 0 0 {name=x2}
C {lab_pin.sym} 240 -40 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 240 100 0 0 {name=l5 lab=vss}
N 280 0 310 0 {lab=refi}
N 310 0 360 0 {lab=refi}
N 310 0 310 100 {lab=refi}
C {lab_wire.sym} 345 0 0 0 {name=l6 sig_type=std_logic lab=refi}
C {cap.sym} 310 130 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 310 160 0 0 {name=l7 lab=vss}
C {DFFASRHQNx1_ASAP7_75t_R.sym} 400 0 0 0 {name=x5}
C {lab_pin.sym} 400 -40 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 400 100 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 360 20 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 360 40 0 0 {name=l11 lab=rstn}
C {lab_pin.sym} 360 60 0 0 {name=l12 lab=vdd}
N 440 0 470 0 {lab=upq}
N 470 0 470 300 {lab=upq}
N 470 300 520 300 {lab=upq}
N 470 0 700 0 {lab=upq}
N 700 0 760 0 {lab=upq}
N 700 0 700 30 {lab=upq}
C {cap.sym} 700 60 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 700 90 0 0 {name=l13 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 800 0 0 0 {name=x36}
C {lab_pin.sym} 800 -40 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 800 100 0 0 {name=l136 lab=vss}
N 840 0 870 0 {lab=upd}
N 870 0 900 0 {lab=upd}
N 870 0 870 30 {lab=upd}
C {cap.sym} 870 60 0 0 {name=Cw33 value=\{cwire\}}
C {lab_pin.sym} 870 90 0 0 {name=l137 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 940 0 0 0 {name=x37}
C {lab_pin.sym} 940 -40 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 940 100 0 0 {name=l139 lab=vss}
N 980 0 1010 0 {lab=upp}
N 1010 0 1480 0 {lab=upp}
N 1010 0 1010 30 {lab=upp}
C {cap.sym} 1010 60 0 0 {name=Cw34 value=\{cwire\}}
C {lab_pin.sym} 1010 90 0 0 {name=l140 lab=vss}
T {x36, x37: two INVx1 between QN and the pulse OR, and x40
apart for the reset, so that no load slows QN's edge
(cp_transfer's charge slope near zero, design review H1)} 700 -160 0 0 0.25 0.25 {}
C {OR2x2_ASAP7_75t_R.sym} 1520 0 0 0 {name=x11}
C {lab_pin.sym} 1520 -40 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l15 lab=vss}
N 1560 0 1600 0 {lab=upan}
N 1600 0 1650 0 {lab=upan}
N 1600 0 1600 200 {lab=upan}
N 1600 200 1660 200 {lab=upan}
N 1660 200 1700 200 {lab=upan}
N 1700 200 1800 200 {lab=upan}
N 1700 200 1700 230 {lab=upan}
C {cap.sym} 1700 260 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 1700 290 0 0 {name=l16 lab=vss}
C {nfet.sym} 1640 170 0 0 {name=NNup model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 170 2 0 {name=l18 lab=vss}
C {pfet.sym} 1780 170 0 0 {name=NPup model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1760 170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1800 170 2 0 {name=l20 lab=vdd}
T {NNup, NPup: always-on TG, 2 fins, matches the INVx1 (x14)
so up and upb cross together} 1560 310 0 0 0.25 0.25 {}
N 1660 140 1800 140 {lab=upt}
N 1800 140 1860 140 {lab=upt}
N 1860 140 1900 140 {lab=upt}
N 1860 140 1860 170 {lab=upt}
C {cap.sym} 1860 200 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 1860 230 0 0 {name=l21 lab=vss}
C {INVx4_ASAP7_75t_R.sym} 1940 140 0 0 {name=x13}
C {lab_pin.sym} 1940 100 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1940 240 0 0 {name=l23 lab=vss}
N 1980 140 2040 140 {lab=up}
C {INVx1_ASAP7_75t_R.sym} 1690 0 0 0 {name=x14}
C {lab_pin.sym} 1690 -40 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1690 100 0 0 {name=l25 lab=vss}
N 1730 0 1760 0 {lab=upm}
N 1760 0 1790 0 {lab=upm}
N 1760 0 1760 30 {lab=upm}
C {cap.sym} 1760 60 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 1760 90 0 0 {name=l26 lab=vss}
C {INVx4_ASAP7_75t_R.sym} 1830 0 0 0 {name=x15}
C {lab_pin.sym} 1830 -40 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1830 100 0 0 {name=l28 lab=vss}
N 1870 0 2040 0 {lab=upb}

C {INVx1_ASAP7_75t_R.sym} 560 300 0 0 {name=x40}
C {lab_pin.sym} 560 260 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 560 400 0 0 {name=l30 lab=vss}
N 600 300 620 300 {lab=upr}
N 620 300 660 300 {lab=upr}
N 620 300 620 330 {lab=upr}
C {cap.sym} 620 360 0 0 {name=Cw35 value=\{cwire\}}
C {lab_pin.sym} 620 390 0 0 {name=l141 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 560 470 0 0 {name=x41}
C {lab_pin.sym} 560 430 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 560 570 0 0 {name=l143 lab=vss}
N 600 470 650 470 {lab=dnr}
N 650 470 650 320 {lab=dnr}
N 650 320 660 320 {lab=dnr}
N 620 470 620 490 {lab=dnr}
C {cap.sym} 620 520 0 0 {name=Cw36 value=\{cwire\}}
C {lab_pin.sym} 620 550 0 0 {name=l144 lab=vss}
C {NAND2xp5_ASAP7_75t_R.sym} 700 300 0 0 {name=x7}
C {lab_pin.sym} 700 260 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l146 lab=vss}
T {rstn falls once up and dn are both on
(NAND of Q, from x40 and x41) and clears both flops} 500 180 0 0 0.25 0.25 {}
N 740 300 770 300 {lab=rstn}
N 770 300 800 300 {lab=rstn}
N 770 300 770 330 {lab=rstn}
C {lab_wire.sym} 795 300 0 0 {name=l31 sig_type=std_logic lab=rstn}
C {cap.sym} 770 360 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 770 390 0 0 {name=l32 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 840 300 0 0 {name=x8}
C {lab_pin.sym} 840 260 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 840 400 0 0 {name=l34 lab=vss}
N 880 300 910 300 {lab=m1}
N 910 300 940 300 {lab=m1}
N 910 300 910 330 {lab=m1}
C {cap.sym} 910 360 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 910 390 0 0 {name=l35 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 980 300 0 0 {name=x9}
C {lab_pin.sym} 980 260 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l37 lab=vss}
N 1020 300 1050 300 {lab=m2}
N 1050 300 1080 300 {lab=m2}
N 1050 300 1050 330 {lab=m2}
C {cap.sym} 1050 360 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 1050 390 0 0 {name=l38 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 1120 300 0 0 {name=x10}
C {lab_pin.sym} 1120 260 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1120 400 0 0 {name=l40 lab=vss}
N 1160 300 1190 300 {lab=m3}
N 1190 300 1220 300 {lab=m3}
N 1190 300 1190 330 {lab=m3}
C {cap.sym} 1190 360 0 0 {name=Cw37 value=\{cwire\}}
C {lab_pin.sym} 1190 390 0 0 {name=l147 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 1260 300 0 0 {name=x42}
C {lab_pin.sym} 1260 260 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1260 400 0 0 {name=l149 lab=vss}
N 1300 300 1330 300 {lab=m4}
N 1330 300 1360 300 {lab=m4}
N 1330 300 1330 330 {lab=m4}
C {cap.sym} 1330 360 0 0 {name=Cw38 value=\{cwire\}}
C {lab_pin.sym} 1330 390 0 0 {name=l150 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 1400 300 0 0 {name=x43}
C {lab_pin.sym} 1400 260 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1400 400 0 0 {name=l152 lab=vss}
T {Five INVx1 set the overlap, since x36 to x39 delay each
pulse's start by two INVx1: 55.7, 78.1 and 40.9 ps at tt,
ss_hot and ff_cold; the flops' own reset path alone gave
about 110, 155 and 80 ps} 700 430 0 0 0.25 0.25 {}
N 1440 300 1450 300 {lab=mask}
N 1450 300 1470 300 {lab=mask}
N 1450 300 1450 330 {lab=mask}
C {cap.sym} 1450 360 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 1450 390 0 0 {name=l41 lab=vss}
N 1470 300 1470 20 {lab=mask}
N 1470 20 1480 20 {lab=mask}
N 1470 300 1470 620 {lab=mask}
N 1470 620 1480 620 {lab=mask}

N 20 600 60 600 {lab=fb}
C {INVx1_ASAP7_75t_R.sym} 100 600 0 0 {name=x3}
C {lab_pin.sym} 100 560 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 100 700 0 0 {name=l43 lab=vss}
N 140 600 170 600 {lab=fbn}
N 170 600 200 600 {lab=fbn}
N 170 600 170 630 {lab=fbn}
C {cap.sym} 170 660 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 170 690 0 0 {name=l44 lab=vss}
C {INVx2_ASAP7_75t_R.sym} 240 600 0 0 {name=x4}
C {lab_pin.sym} 240 560 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 240 700 0 0 {name=l46 lab=vss}
N 280 600 310 600 {lab=fbi}
N 310 600 360 600 {lab=fbi}
N 310 600 310 700 {lab=fbi}
C {lab_wire.sym} 345 600 0 0 {name=l47 sig_type=std_logic lab=fbi}
C {cap.sym} 310 730 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 310 760 0 0 {name=l48 lab=vss}
C {DFFASRHQNx1_ASAP7_75t_R.sym} 400 600 0 0 {name=x6}
C {lab_pin.sym} 400 560 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 400 700 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 360 620 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 360 640 0 0 {name=l52 lab=rstn}
C {lab_pin.sym} 360 660 0 0 {name=l53 lab=vdd}
N 440 600 490 600 {lab=dnq}
N 490 600 490 470 {lab=dnq}
N 490 470 520 470 {lab=dnq}
N 490 600 700 600 {lab=dnq}
N 700 600 760 600 {lab=dnq}
N 700 600 700 630 {lab=dnq}
C {cap.sym} 700 660 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 700 690 0 0 {name=l54 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 800 600 0 0 {name=x38}
C {lab_pin.sym} 800 560 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 800 700 0 0 {name=l154 lab=vss}
N 840 600 870 600 {lab=dnd}
N 870 600 900 600 {lab=dnd}
N 870 600 870 630 {lab=dnd}
C {cap.sym} 870 660 0 0 {name=Cw39 value=\{cwire\}}
C {lab_pin.sym} 870 690 0 0 {name=l155 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 940 600 0 0 {name=x39}
C {lab_pin.sym} 940 560 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 940 700 0 0 {name=l157 lab=vss}
N 980 600 1010 600 {lab=dnp}
N 1010 600 1480 600 {lab=dnp}
N 1010 600 1010 630 {lab=dnp}
C {cap.sym} 1010 660 0 0 {name=Cw40 value=\{cwire\}}
C {lab_pin.sym} 1010 690 0 0 {name=l158 lab=vss}
C {OR2x2_ASAP7_75t_R.sym} 1520 600 0 0 {name=x12}
C {lab_pin.sym} 1520 560 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 700 0 0 {name=l56 lab=vss}
N 1560 600 1600 600 {lab=dnan}
N 1600 600 1650 600 {lab=dnan}
N 1600 600 1600 800 {lab=dnan}
N 1600 800 1660 800 {lab=dnan}
N 1660 800 1700 800 {lab=dnan}
N 1700 800 1800 800 {lab=dnan}
N 1700 800 1700 830 {lab=dnan}
C {cap.sym} 1700 860 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 1700 890 0 0 {name=l57 lab=vss}
C {nfet.sym} 1640 770 0 0 {name=NNdn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 770 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1660 770 2 0 {name=l59 lab=vss}
C {pfet.sym} 1780 770 0 0 {name=NPdn model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1760 770 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1800 770 2 0 {name=l61 lab=vdd}
N 1660 740 1800 740 {lab=dnt}
N 1800 740 1860 740 {lab=dnt}
N 1860 740 1900 740 {lab=dnt}
N 1860 740 1860 770 {lab=dnt}
C {cap.sym} 1860 800 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 1860 830 0 0 {name=l62 lab=vss}
T {NNdn, NPdn: the same TG, matches x17,
so dn and dnb cross together} 1780 880 0 0 0.25 0.25 {}
C {INVx4_ASAP7_75t_R.sym} 1940 740 0 0 {name=x16}
C {lab_pin.sym} 1940 700 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1940 840 0 0 {name=l64 lab=vss}
N 1980 740 2040 740 {lab=dn}
C {INVx1_ASAP7_75t_R.sym} 1690 600 0 0 {name=x17}
C {lab_pin.sym} 1690 560 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1690 700 0 0 {name=l66 lab=vss}
N 1730 600 1760 600 {lab=dnm}
N 1760 600 1790 600 {lab=dnm}
N 1760 600 1760 630 {lab=dnm}
C {cap.sym} 1760 660 0 0 {name=Cw16 value=\{cwire\}}
C {lab_pin.sym} 1760 690 0 0 {name=l67 lab=vss}
C {INVx4_ASAP7_75t_R.sym} 1830 600 0 0 {name=x18}
C {lab_pin.sym} 1830 560 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1830 700 0 0 {name=l69 lab=vss}
N 1870 600 2040 600 {lab=dnb}

T {Lock window (design review F1). tau: four NOR2xp33 and two INVx1, about 60 ps at tt,
above clock-to-output plus setup at every corner} 40 900 0 0 0.25 0.25 {}
C {lab_pin.sym} 60 1000 0 0 {name=l70 lab=refi}
C {NOR2xp33_ASAP7_75t_R.sym} 100 1000 0 0 {name=x19}
C {lab_pin.sym} 100 960 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 100 1100 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 60 1020 0 0 {name=l73 lab=vss}
N 140 1000 170 1000 {lab=refd1}
N 170 1000 200 1000 {lab=refd1}
N 170 1000 170 1030 {lab=refd1}
C {cap.sym} 170 1060 0 0 {name=Cw17 value=\{cwire\}}
C {lab_pin.sym} 170 1090 0 0 {name=l74 lab=vss}
C {NOR2xp33_ASAP7_75t_R.sym} 240 1000 0 0 {name=x20}
C {lab_pin.sym} 240 960 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 240 1100 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 200 1020 0 0 {name=l77 lab=vss}
N 280 1000 310 1000 {lab=refd2}
N 310 1000 340 1000 {lab=refd2}
N 310 1000 310 1030 {lab=refd2}
C {cap.sym} 310 1060 0 0 {name=Cw18 value=\{cwire\}}
C {lab_pin.sym} 310 1090 0 0 {name=l78 lab=vss}
C {NOR2xp33_ASAP7_75t_R.sym} 380 1000 0 0 {name=x21}
C {lab_pin.sym} 380 960 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 380 1100 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 340 1020 0 0 {name=l81 lab=vss}
N 420 1000 450 1000 {lab=refd3}
N 450 1000 480 1000 {lab=refd3}
N 450 1000 450 1030 {lab=refd3}
C {cap.sym} 450 1060 0 0 {name=Cw19 value=\{cwire\}}
C {lab_pin.sym} 450 1090 0 0 {name=l82 lab=vss}
C {NOR2xp33_ASAP7_75t_R.sym} 520 1000 0 0 {name=x22}
C {lab_pin.sym} 520 960 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 520 1100 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 480 1020 0 0 {name=l85 lab=vss}
N 560 1000 590 1000 {lab=refd4}
N 590 1000 620 1000 {lab=refd4}
N 590 1000 590 1030 {lab=refd4}
C {cap.sym} 590 1060 0 0 {name=Cw20 value=\{cwire\}}
C {lab_pin.sym} 590 1090 0 0 {name=l86 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 660 1000 0 0 {name=x23}
C {lab_pin.sym} 660 960 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 660 1100 0 0 {name=l88 lab=vss}
N 700 1000 730 1000 {lab=refd5}
N 730 1000 760 1000 {lab=refd5}
N 730 1000 730 1030 {lab=refd5}
C {cap.sym} 730 1060 0 0 {name=Cw21 value=\{cwire\}}
C {lab_pin.sym} 730 1090 0 0 {name=l89 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 800 1000 0 0 {name=x24}
C {lab_pin.sym} 800 960 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 800 1100 0 0 {name=l91 lab=vss}
N 840 1000 870 1000 {lab=refd}
N 870 1000 960 1000 {lab=refd}
N 870 1000 870 1030 {lab=refd}
C {cap.sym} 870 1060 0 0 {name=Cw22 value=\{cwire\}}
C {lab_pin.sym} 870 1090 0 0 {name=l92 lab=vss}
C {DFFHQNx1_ASAP7_75t_R.sym} 1000 1000 0 0 {name=x31}
C {lab_pin.sym} 1000 960 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1000 1100 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 960 1020 0 0 {name=l95 lab=fbi}
T {lagq: fb lags ref by more than tau} 940 910 0 0 0.25 0.25 {}
N 1040 1000 1070 1000 {lab=lagq}
N 1070 1000 1100 1000 {lab=lagq}
N 1070 1000 1070 1030 {lab=lagq}
C {cap.sym} 1070 1060 0 0 {name=Cw23 value=\{cwire\}}
C {lab_pin.sym} 1070 1090 0 0 {name=l96 lab=vss}
N 1100 1000 1100 1150 {lab=lagq}
N 1100 1150 1200 1150 {lab=lagq}
C {NOR2xp33_ASAP7_75t_R.sym} 1240 1150 0 0 {name=x33}
C {lab_pin.sym} 1240 1110 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1240 1250 0 0 {name=l98 lab=vss}
N 1280 1150 1320 1150 {lab=inwin}
N 1320 1150 1320 1170 {lab=inwin}
N 1320 1170 1380 1170 {lab=inwin}
N 1320 1170 1320 1200 {lab=inwin}
C {cap.sym} 1320 1230 0 0 {name=Cw24 value=\{cwire\}}
C {lab_pin.sym} 1320 1260 0 0 {name=l99 lab=vss}
C {DFFHQNx1_ASAP7_75t_R.sym} 1420 1150 0 0 {name=x34}
C {lab_pin.sym} 1420 1110 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1420 1250 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1380 1150 0 0 {name=l102 lab=refi}
T {ld: QN gives the OR of both misses, retimed to ref} 1360 1050 0 0 0.25 0.25 {}
N 1460 1150 1620 1150 {lab=ld}

C {lab_pin.sym} 60 1300 0 0 {name=l103 lab=fbi}
C {NOR2xp33_ASAP7_75t_R.sym} 100 1300 0 0 {name=x25}
C {lab_pin.sym} 100 1260 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 100 1400 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 60 1320 0 0 {name=l106 lab=vss}
N 140 1300 170 1300 {lab=fbd1}
N 170 1300 200 1300 {lab=fbd1}
N 170 1300 170 1330 {lab=fbd1}
C {cap.sym} 170 1360 0 0 {name=Cw25 value=\{cwire\}}
C {lab_pin.sym} 170 1390 0 0 {name=l107 lab=vss}
C {NOR2xp33_ASAP7_75t_R.sym} 240 1300 0 0 {name=x26}
C {lab_pin.sym} 240 1260 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 240 1400 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 200 1320 0 0 {name=l110 lab=vss}
N 280 1300 310 1300 {lab=fbd2}
N 310 1300 340 1300 {lab=fbd2}
N 310 1300 310 1330 {lab=fbd2}
C {cap.sym} 310 1360 0 0 {name=Cw26 value=\{cwire\}}
C {lab_pin.sym} 310 1390 0 0 {name=l111 lab=vss}
C {NOR2xp33_ASAP7_75t_R.sym} 380 1300 0 0 {name=x27}
C {lab_pin.sym} 380 1260 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 340 1320 0 0 {name=l114 lab=vss}
N 420 1300 450 1300 {lab=fbd3}
N 450 1300 480 1300 {lab=fbd3}
N 450 1300 450 1330 {lab=fbd3}
C {cap.sym} 450 1360 0 0 {name=Cw27 value=\{cwire\}}
C {lab_pin.sym} 450 1390 0 0 {name=l115 lab=vss}
C {NOR2xp33_ASAP7_75t_R.sym} 520 1300 0 0 {name=x28}
C {lab_pin.sym} 520 1260 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 520 1400 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 480 1320 0 0 {name=l118 lab=vss}
N 560 1300 590 1300 {lab=fbd4}
N 590 1300 620 1300 {lab=fbd4}
N 590 1300 590 1330 {lab=fbd4}
C {cap.sym} 590 1360 0 0 {name=Cw28 value=\{cwire\}}
C {lab_pin.sym} 590 1390 0 0 {name=l119 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 660 1300 0 0 {name=x29}
C {lab_pin.sym} 660 1260 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 660 1400 0 0 {name=l121 lab=vss}
N 700 1300 730 1300 {lab=fbd5}
N 730 1300 760 1300 {lab=fbd5}
N 730 1300 730 1330 {lab=fbd5}
C {cap.sym} 730 1360 0 0 {name=Cw29 value=\{cwire\}}
C {lab_pin.sym} 730 1390 0 0 {name=l122 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 800 1300 0 0 {name=x30}
C {lab_pin.sym} 800 1260 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 800 1400 0 0 {name=l124 lab=vss}
N 840 1300 870 1300 {lab=fbd}
N 870 1300 960 1300 {lab=fbd}
N 870 1300 870 1330 {lab=fbd}
C {cap.sym} 870 1360 0 0 {name=Cw30 value=\{cwire\}}
C {lab_pin.sym} 870 1390 0 0 {name=l125 lab=vss}
C {DFFHQNx1_ASAP7_75t_R.sym} 1000 1300 0 0 {name=x32}
C {lab_pin.sym} 1000 1260 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1000 1400 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 960 1320 0 0 {name=l128 lab=refi}
T {leadq: fb leads ref by more than tau} 940 1440 0 0 0.25 0.25 {}
N 1040 1300 1070 1300 {lab=leadq}
N 1070 1300 1120 1300 {lab=leadq}
N 1070 1300 1070 1330 {lab=leadq}
C {cap.sym} 1070 1360 0 0 {name=Cw31 value=\{cwire\}}
C {lab_pin.sym} 1070 1390 0 0 {name=l129 lab=vss}
N 1120 1300 1120 1170 {lab=leadq}
N 1120 1170 1200 1170 {lab=leadq}

C {DFFHQNx1_ASAP7_75t_R.sym} 1420 1450 0 0 {name=x35}
C {lab_pin.sym} 1420 1410 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1420 1550 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1380 1450 0 0 {name=l132 lab=fbi}
C {lab_pin.sym} 1380 1470 0 0 {name=l133 lab=vss}
N 1460 1450 1490 1450 {lab=dumq}
N 1490 1450 1490 1480 {lab=dumq}
C {cap.sym} 1490 1510 0 0 {name=Cw32 value=\{cwire\}}
C {lab_pin.sym} 1490 1540 0 0 {name=l134 lab=vss}
T {Dummy clock load on fbi, as the ld flop's
on refi: equal loads (design review G2)} 1200 1590 0 0 0.25 0.25 {}
