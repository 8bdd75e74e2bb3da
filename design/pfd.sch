v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by design/draw/pfd_pump_filter.py} 0 -120 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_R.sym} 200 200 0 0 {name=x1}
C {lab_pin.sym} 200 160 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 160 200 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 240 200 0 0 {name=l4 lab=refn}
C {INVx2_ASAP7_75t_R.sym} 500 200 0 0 {name=x2}
C {lab_pin.sym} 500 160 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 500 300 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 460 200 0 0 {name=l7 lab=refn}
C {lab_pin.sym} 540 200 0 0 {name=l8 lab=refi}
T {refi fans out to four clock and data pins} 550 140 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_R.sym} 800 200 0 0 {name=x3}
C {lab_pin.sym} 800 160 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 800 300 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 760 200 0 0 {name=l11 lab=fb}
C {lab_pin.sym} 840 200 0 0 {name=l12 lab=fbn}
C {INVx2_ASAP7_75t_R.sym} 1100 200 0 0 {name=x4}
C {lab_pin.sym} 1100 160 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1100 300 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l15 lab=fbn}
C {lab_pin.sym} 1140 200 0 0 {name=l16 lab=fbi}
T {same buffer as ref so both edges see one delay} 1150 140 0 0 0.2 0.2 {}
C {DFFASRHQNx1_ASAP7_75t_R.sym} 1400 200 0 0 {name=x5}
C {lab_pin.sym} 1400 160 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1400 300 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1360 200 0 0 {name=l19 lab=refi}
C {lab_pin.sym} 1360 220 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1360 240 0 0 {name=l21 lab=rstn}
C {lab_pin.sym} 1360 260 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1440 200 0 0 {name=l23 lab=upq}
T {upq is low while up is asserted} 1450 140 0 0 0.2 0.2 {}
C {DFFASRHQNx1_ASAP7_75t_R.sym} 1700 200 0 0 {name=x6}
C {lab_pin.sym} 1700 160 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1700 300 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1660 200 0 0 {name=l26 lab=fbi}
C {lab_pin.sym} 1660 220 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1660 240 0 0 {name=l28 lab=rstn}
C {lab_pin.sym} 1660 260 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1740 200 0 0 {name=l30 lab=dnq}
C {OR2x2_ASAP7_75t_R.sym} 2000 200 0 0 {name=x7}
C {lab_pin.sym} 2000 160 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2000 300 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1960 200 0 0 {name=l33 lab=upq}
C {lab_pin.sym} 1960 220 0 0 {name=l34 lab=dnq}
C {lab_pin.sym} 2040 200 0 0 {name=l35 lab=rst0}
T {rstn falls once both QN are low, the AND of up and dn} 2050 140 0 0 0.2 0.2 {}
C {NOR2xp33_ASAP7_75t_R.sym} 2300 200 0 0 {name=x8}
C {lab_pin.sym} 2300 160 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 2300 300 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2260 200 0 0 {name=l38 lab=rst0}
C {lab_pin.sym} 2260 220 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2340 200 0 0 {name=l40 lab=rst1}
T {NOR2xp33 chain, about 46 ps at tt, keeps both pump switches on past the dead zone} 2350 140 0 0 0.2 0.2 {}
C {NOR2xp33_ASAP7_75t_R.sym} 200 460 0 0 {name=x9}
C {lab_pin.sym} 200 420 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 200 560 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 160 460 0 0 {name=l43 lab=rst1}
C {lab_pin.sym} 160 480 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 240 460 0 0 {name=l45 lab=rst2}
C {NOR2xp33_ASAP7_75t_R.sym} 500 460 0 0 {name=x10}
C {lab_pin.sym} 500 420 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 500 560 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 460 460 0 0 {name=l48 lab=rst2}
C {lab_pin.sym} 460 480 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 540 460 0 0 {name=l50 lab=rst3}
C {NOR2xp33_ASAP7_75t_R.sym} 800 460 0 0 {name=x11}
C {lab_pin.sym} 800 420 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 800 560 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 760 460 0 0 {name=l53 lab=rst3}
C {lab_pin.sym} 760 480 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 840 460 0 0 {name=l55 lab=rstn}
C {nfet.sym} 1100 460 0 0 {name=NNup model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 430 0 0 {name=l56 lab=upt}
C {lab_pin.sym} 1080 460 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1120 490 0 0 {name=l58 lab=upq}
C {lab_pin.sym} 1120 460 0 0 {name=l59 lab=vss}
T {always-on TG matches one INVx1 so up and upb cross together} 1150 400 0 0 0.2 0.2 {}
C {pfet.sym} 1400 460 0 0 {name=NPup model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 430 0 0 {name=l60 lab=upt}
C {lab_pin.sym} 1380 460 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1420 490 0 0 {name=l62 lab=upq}
C {lab_pin.sym} 1420 460 0 0 {name=l63 lab=vdd}
C {INVx2_ASAP7_75t_R.sym} 1700 460 0 0 {name=x12}
C {lab_pin.sym} 1700 420 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1700 560 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1660 460 0 0 {name=l66 lab=upt}
C {lab_pin.sym} 1740 460 0 0 {name=l67 lab=up}
C {INVx1_ASAP7_75t_R.sym} 2000 460 0 0 {name=x13}
C {lab_pin.sym} 2000 420 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 2000 560 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1960 460 0 0 {name=l70 lab=upq}
C {lab_pin.sym} 2040 460 0 0 {name=l71 lab=upm}
C {INVx2_ASAP7_75t_R.sym} 2300 460 0 0 {name=x14}
C {lab_pin.sym} 2300 420 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 2300 560 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 2260 460 0 0 {name=l74 lab=upm}
C {lab_pin.sym} 2340 460 0 0 {name=l75 lab=upb}
C {nfet.sym} 200 720 0 0 {name=NNdn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 690 0 0 {name=l76 lab=dnt}
C {lab_pin.sym} 180 720 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 220 750 0 0 {name=l78 lab=dnq}
C {lab_pin.sym} 220 720 0 0 {name=l79 lab=vss}
T {always-on TG matches one INVx1 so dn and dnb cross together} 250 660 0 0 0.2 0.2 {}
C {pfet.sym} 500 720 0 0 {name=NPdn model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 690 0 0 {name=l80 lab=dnt}
C {lab_pin.sym} 480 720 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 520 750 0 0 {name=l82 lab=dnq}
C {lab_pin.sym} 520 720 0 0 {name=l83 lab=vdd}
C {INVx2_ASAP7_75t_R.sym} 800 720 0 0 {name=x15}
C {lab_pin.sym} 800 680 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 800 820 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 760 720 0 0 {name=l86 lab=dnt}
C {lab_pin.sym} 840 720 0 0 {name=l87 lab=dn}
C {INVx1_ASAP7_75t_R.sym} 1100 720 0 0 {name=x16}
C {lab_pin.sym} 1100 680 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1100 820 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1060 720 0 0 {name=l90 lab=dnq}
C {lab_pin.sym} 1140 720 0 0 {name=l91 lab=dnm}
C {INVx2_ASAP7_75t_R.sym} 1400 720 0 0 {name=x17}
C {lab_pin.sym} 1400 680 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1400 820 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1360 720 0 0 {name=l94 lab=dnm}
C {lab_pin.sym} 1440 720 0 0 {name=l95 lab=dnb}
C {NOR2xp33_ASAP7_75t_R.sym} 1700 720 0 0 {name=x18}
C {lab_pin.sym} 1700 680 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1700 820 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1660 720 0 0 {name=l98 lab=refi}
C {lab_pin.sym} 1660 740 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1740 720 0 0 {name=l100 lab=refd1}
T {tau about 60 ps at tt, above setup at every corner} 1750 660 0 0 0.2 0.2 {}
C {NOR2xp33_ASAP7_75t_R.sym} 2000 720 0 0 {name=x19}
C {lab_pin.sym} 2000 680 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2000 820 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1960 720 0 0 {name=l103 lab=refd1}
C {lab_pin.sym} 1960 740 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 2040 720 0 0 {name=l105 lab=refd2}
C {NOR2xp33_ASAP7_75t_R.sym} 2300 720 0 0 {name=x20}
C {lab_pin.sym} 2300 680 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2300 820 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2260 720 0 0 {name=l108 lab=refd2}
C {lab_pin.sym} 2260 740 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2340 720 0 0 {name=l110 lab=refd3}
C {NOR2xp33_ASAP7_75t_R.sym} 200 980 0 0 {name=x21}
C {lab_pin.sym} 200 940 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 200 1080 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 160 980 0 0 {name=l113 lab=refd3}
C {lab_pin.sym} 160 1000 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 240 980 0 0 {name=l115 lab=refd4}
C {INVx1_ASAP7_75t_R.sym} 500 980 0 0 {name=x22}
C {lab_pin.sym} 500 940 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 500 1080 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 460 980 0 0 {name=l118 lab=refd4}
C {lab_pin.sym} 540 980 0 0 {name=l119 lab=refd5}
C {INVx1_ASAP7_75t_R.sym} 800 980 0 0 {name=x23}
C {lab_pin.sym} 800 940 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 800 1080 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 760 980 0 0 {name=l122 lab=refd5}
C {lab_pin.sym} 840 980 0 0 {name=l123 lab=refd}
C {NOR2xp33_ASAP7_75t_R.sym} 1100 980 0 0 {name=x24}
C {lab_pin.sym} 1100 940 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1100 1080 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1060 980 0 0 {name=l126 lab=fbi}
C {lab_pin.sym} 1060 1000 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1140 980 0 0 {name=l128 lab=fbd1}
T {tau about 60 ps at tt, above setup at every corner} 1150 920 0 0 0.2 0.2 {}
C {NOR2xp33_ASAP7_75t_R.sym} 1400 980 0 0 {name=x25}
C {lab_pin.sym} 1400 940 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1400 1080 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1360 980 0 0 {name=l131 lab=fbd1}
C {lab_pin.sym} 1360 1000 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1440 980 0 0 {name=l133 lab=fbd2}
C {NOR2xp33_ASAP7_75t_R.sym} 1700 980 0 0 {name=x26}
C {lab_pin.sym} 1700 940 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1700 1080 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1660 980 0 0 {name=l136 lab=fbd2}
C {lab_pin.sym} 1660 1000 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1740 980 0 0 {name=l138 lab=fbd3}
C {NOR2xp33_ASAP7_75t_R.sym} 2000 980 0 0 {name=x27}
C {lab_pin.sym} 2000 940 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2000 1080 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 1960 980 0 0 {name=l141 lab=fbd3}
C {lab_pin.sym} 1960 1000 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2040 980 0 0 {name=l143 lab=fbd4}
C {INVx1_ASAP7_75t_R.sym} 2300 980 0 0 {name=x28}
C {lab_pin.sym} 2300 940 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 2300 1080 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 2260 980 0 0 {name=l146 lab=fbd4}
C {lab_pin.sym} 2340 980 0 0 {name=l147 lab=fbd5}
C {INVx1_ASAP7_75t_R.sym} 200 1240 0 0 {name=x29}
C {lab_pin.sym} 200 1200 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 200 1340 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 160 1240 0 0 {name=l150 lab=fbd5}
C {lab_pin.sym} 240 1240 0 0 {name=l151 lab=fbd}
C {DFFHQNx1_ASAP7_75t_R.sym} 500 1240 0 0 {name=x30}
C {lab_pin.sym} 500 1200 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 500 1340 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 460 1240 0 0 {name=l154 lab=refd}
C {lab_pin.sym} 460 1260 0 0 {name=l155 lab=fbi}
C {lab_pin.sym} 540 1240 0 0 {name=l156 lab=lagq}
T {lagq is high when fb lags ref by more than tau} 550 1180 0 0 0.2 0.2 {}
C {DFFHQNx1_ASAP7_75t_R.sym} 800 1240 0 0 {name=x31}
C {lab_pin.sym} 800 1200 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 800 1340 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 760 1240 0 0 {name=l159 lab=fbd}
C {lab_pin.sym} 760 1260 0 0 {name=l160 lab=refi}
C {lab_pin.sym} 840 1240 0 0 {name=l161 lab=leadq}
T {leadq is high when fb leads ref by more than tau} 850 1180 0 0 0.2 0.2 {}
C {NOR2xp33_ASAP7_75t_R.sym} 1100 1240 0 0 {name=x32}
C {lab_pin.sym} 1100 1200 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1100 1340 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1060 1240 0 0 {name=l164 lab=lagq}
C {lab_pin.sym} 1060 1260 0 0 {name=l165 lab=leadq}
C {lab_pin.sym} 1140 1240 0 0 {name=l166 lab=inwin}
C {DFFHQNx1_ASAP7_75t_R.sym} 1400 1240 0 0 {name=x33}
C {lab_pin.sym} 1400 1200 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1400 1340 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 1360 1240 0 0 {name=l169 lab=refi}
C {lab_pin.sym} 1360 1260 0 0 {name=l170 lab=inwin}
C {lab_pin.sym} 1440 1240 0 0 {name=l171 lab=ld}
T {QN gives the OR of both misses, retimed to ref} 1450 1180 0 0 0.2 0.2 {}
C {cap.sym} 1700 1240 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 1700 1210 0 0 {name=l172 lab=refn}
C {lab_pin.sym} 1700 1270 0 0 {name=l173 lab=vss}
C {cap.sym} 2000 1240 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 2000 1210 0 0 {name=l174 lab=refi}
C {lab_pin.sym} 2000 1270 0 0 {name=l175 lab=vss}
C {cap.sym} 2300 1240 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 2300 1210 0 0 {name=l176 lab=fbn}
C {lab_pin.sym} 2300 1270 0 0 {name=l177 lab=vss}
C {cap.sym} 200 1500 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 200 1470 0 0 {name=l178 lab=fbi}
C {lab_pin.sym} 200 1530 0 0 {name=l179 lab=vss}
C {cap.sym} 500 1500 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 500 1470 0 0 {name=l180 lab=rst0}
C {lab_pin.sym} 500 1530 0 0 {name=l181 lab=vss}
C {cap.sym} 800 1500 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 800 1470 0 0 {name=l182 lab=rst1}
C {lab_pin.sym} 800 1530 0 0 {name=l183 lab=vss}
C {cap.sym} 1100 1500 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 1100 1470 0 0 {name=l184 lab=rst2}
C {lab_pin.sym} 1100 1530 0 0 {name=l185 lab=vss}
C {cap.sym} 1400 1500 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 1400 1470 0 0 {name=l186 lab=rst3}
C {lab_pin.sym} 1400 1530 0 0 {name=l187 lab=vss}
C {cap.sym} 1700 1500 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 1700 1470 0 0 {name=l188 lab=rstn}
C {lab_pin.sym} 1700 1530 0 0 {name=l189 lab=vss}
C {cap.sym} 2000 1500 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 2000 1470 0 0 {name=l190 lab=upt}
C {lab_pin.sym} 2000 1530 0 0 {name=l191 lab=vss}
C {cap.sym} 2300 1500 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 2300 1470 0 0 {name=l192 lab=upm}
C {lab_pin.sym} 2300 1530 0 0 {name=l193 lab=vss}
C {cap.sym} 200 1760 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 200 1730 0 0 {name=l194 lab=dnt}
C {lab_pin.sym} 200 1790 0 0 {name=l195 lab=vss}
C {cap.sym} 500 1760 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 500 1730 0 0 {name=l196 lab=dnm}
C {lab_pin.sym} 500 1790 0 0 {name=l197 lab=vss}
C {cap.sym} 800 1760 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 800 1730 0 0 {name=l198 lab=refd1}
C {lab_pin.sym} 800 1790 0 0 {name=l199 lab=vss}
C {cap.sym} 1100 1760 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 1100 1730 0 0 {name=l200 lab=refd2}
C {lab_pin.sym} 1100 1790 0 0 {name=l201 lab=vss}
C {cap.sym} 1400 1760 0 0 {name=Cw16 value=\{cwire\}}
C {lab_pin.sym} 1400 1730 0 0 {name=l202 lab=refd3}
C {lab_pin.sym} 1400 1790 0 0 {name=l203 lab=vss}
C {cap.sym} 1700 1760 0 0 {name=Cw17 value=\{cwire\}}
C {lab_pin.sym} 1700 1730 0 0 {name=l204 lab=refd4}
C {lab_pin.sym} 1700 1790 0 0 {name=l205 lab=vss}
C {cap.sym} 2000 1760 0 0 {name=Cw18 value=\{cwire\}}
C {lab_pin.sym} 2000 1730 0 0 {name=l206 lab=refd5}
C {lab_pin.sym} 2000 1790 0 0 {name=l207 lab=vss}
C {cap.sym} 2300 1760 0 0 {name=Cw19 value=\{cwire\}}
C {lab_pin.sym} 2300 1730 0 0 {name=l208 lab=refd}
C {lab_pin.sym} 2300 1790 0 0 {name=l209 lab=vss}
C {cap.sym} 200 2020 0 0 {name=Cw20 value=\{cwire\}}
C {lab_pin.sym} 200 1990 0 0 {name=l210 lab=fbd1}
C {lab_pin.sym} 200 2050 0 0 {name=l211 lab=vss}
C {cap.sym} 500 2020 0 0 {name=Cw21 value=\{cwire\}}
C {lab_pin.sym} 500 1990 0 0 {name=l212 lab=fbd2}
C {lab_pin.sym} 500 2050 0 0 {name=l213 lab=vss}
C {cap.sym} 800 2020 0 0 {name=Cw22 value=\{cwire\}}
C {lab_pin.sym} 800 1990 0 0 {name=l214 lab=fbd3}
C {lab_pin.sym} 800 2050 0 0 {name=l215 lab=vss}
C {cap.sym} 1100 2020 0 0 {name=Cw23 value=\{cwire\}}
C {lab_pin.sym} 1100 1990 0 0 {name=l216 lab=fbd4}
C {lab_pin.sym} 1100 2050 0 0 {name=l217 lab=vss}
C {cap.sym} 1400 2020 0 0 {name=Cw24 value=\{cwire\}}
C {lab_pin.sym} 1400 1990 0 0 {name=l218 lab=fbd5}
C {lab_pin.sym} 1400 2050 0 0 {name=l219 lab=vss}
C {cap.sym} 1700 2020 0 0 {name=Cw25 value=\{cwire\}}
C {lab_pin.sym} 1700 1990 0 0 {name=l220 lab=fbd}
C {lab_pin.sym} 1700 2050 0 0 {name=l221 lab=vss}
C {cap.sym} 2000 2020 0 0 {name=Cw26 value=\{cwire\}}
C {lab_pin.sym} 2000 1990 0 0 {name=l222 lab=lagq}
C {lab_pin.sym} 2000 2050 0 0 {name=l223 lab=vss}
C {cap.sym} 2300 2020 0 0 {name=Cw27 value=\{cwire\}}
C {lab_pin.sym} 2300 1990 0 0 {name=l224 lab=leadq}
C {lab_pin.sym} 2300 2050 0 0 {name=l225 lab=vss}
C {cap.sym} 200 2280 0 0 {name=Cw28 value=\{cwire\}}
C {lab_pin.sym} 200 2250 0 0 {name=l226 lab=inwin}
C {lab_pin.sym} 200 2310 0 0 {name=l227 lab=vss}
C {ipin.sym} 0 200 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 240 0 0 {name=p2 lab=fb}
C {opin.sym} 0 280 0 0 {name=p3 lab=up}
C {opin.sym} 0 320 0 0 {name=p4 lab=upb}
C {opin.sym} 0 360 0 0 {name=p5 lab=dn}
C {opin.sym} 0 400 0 0 {name=p6 lab=dnb}
C {opin.sym} 0 440 0 0 {name=p7 lab=ld}
C {iopin.sym} 0 480 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 520 0 0 {name=p9 lab=vss}
