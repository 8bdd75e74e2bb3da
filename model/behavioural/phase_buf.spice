* Behavioural phase buffer
.subckt phase_buf in out t0 t1 t2 t3 t4 vdd vss
Bout out vss V={0.35*(1 + tanh(30*(V(in)-0.275)))}
.ends phase_buf
