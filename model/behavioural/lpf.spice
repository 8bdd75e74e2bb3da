* Behavioural loop filter
.subckt lpf vctrl vpreset preset vdd vss
R1 vctrl zero {10k*rscale}
C1 zero vss {4.2p*cscale}
C2 vctrl vss {0.35p*cscale}
Spreset vctrl vpreset preset vss preset_switch
.model preset_switch sw(vt=0.35 vh=0.01 ron=100 roff=1e12)
.ends lpf
