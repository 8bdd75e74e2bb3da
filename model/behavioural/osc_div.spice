* Oscillator and divide-by-16, fitted per corner
* The phase in cycles is the voltage of a 1 pF capacitor fed with 1 pA for
* every hertz, on the global ground so that no supply carries that current.
* The fit is f = f0 + f1*(vctrl - v0) + f2*(vctrl - v0)^2, from the loop
* bench's own open-loop runs of the transistor oscillator at the corner.
.subckt osc_div vctrl fb vdd vss f0=5e9 f1=3e9 f2=0 v0=0.35
Bfreq 0 phase I={1e-12*(f0 + f1*(V(vctrl)-v0) + f2*(V(vctrl)-v0)*(V(vctrl)-v0))}
Cphase phase 0 1p
.ic v(phase)=0
Bfb fb vss V={V(vdd,vss)/2*(1 + tanh(20*sin(2*pi*V(phase)/16)))}
.ends osc_div
