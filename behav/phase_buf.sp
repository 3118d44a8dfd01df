* behavioural view of phase_buf (same ports as analog/phase_buf.sp): a limiter at
* vdd/2 and a 1 kohm / 12 fF lag, non-inverting; not fitted to the transistor buffer.
* phase_out puts three on each line, and their resistors average them as the
* transistor buffers' drive does.
.subckt phase_buf in out vdd vss
Blim lim vss V = v(vdd,vss)*0.5*(1 + tanh(40*(v(in,vss) - v(vdd,vss)/2)))
Rlag lim out 1k
Clag out vss 12f
.ends phase_buf
