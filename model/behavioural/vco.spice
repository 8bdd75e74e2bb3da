* Behavioural oscillator
* The phase in cycles is the voltage of a 1 pF capacitor fed with 1 pA for
* every hertz, on the global ground so that no supply carries that current.
.subckt vco vctrl ibias_vco en b0 b1 b2 p0 p90 p180 p270 vdd vss
.param fcentre=5e9 kvco=2.5e9 vcentre=0.35 fband=0.32e9 swing=0.55
Rbias ibias_vco vss 100k
Bcode code vss V={(V(b0)>0.35) + 2*(V(b1)>0.35) + 4*(V(b2)>0.35)}
Bfreq 0 phase I={1e-12*(V(en)>0.35 ? fcentre + kvco*(V(vctrl)-vcentre) + fband*(3.5-V(code)) : 1e6)}
Cphase phase 0 1p
.ic v(phase)=0
Bp0 p0 vss V={swing/2*(1 + tanh(6*sin(2*pi*V(phase))))}
Bp90 p90 vss V={swing/2*(1 + tanh(6*sin(2*pi*(V(phase)-0.25))))}
Bp180 p180 vss V={swing/2*(1 - tanh(6*sin(2*pi*V(phase))))}
Bp270 p270 vss V={swing/2*(1 - tanh(6*sin(2*pi*(V(phase)-0.25))))}
.ends vco
