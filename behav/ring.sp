* behavioural view of ring (same ports as analog/ring.sp): a phase integrator.
* Frequency by band from the transistor ring's table at tt (benches/ring.py, corner tt,
* 2026-12-22, f at the window's middle, mean of the vl and vh columns), times a linear gain:
* f = f_b * (1 + kf*(vint - vdd/2) + kf/M*(vprop - vdd/2)), kf = 0.635 /V (K_vi/f
* over bands at tt: 0.62 to 0.65), M = 3. The phase is the angle theta of a quadrature pair
* (x, y) = (cos theta, sin theta) on 1 pF capacitors, turning at 2 pi f with a weak
* amplitude hold (a node that counted cycles grew without bound, and ngspice's
* relative tolerance on it became phase noise of several ps; doc/failures.md).
* en low pulls theta to 0.45 cycle: p0..p3 high, p4..p7 low, the transistor ring's
* stopped state; en high restarts with p0 falling and p4 rising first, as in the ring,
* 0.05 cycle after en (16 ps at 3.2 GHz; not fitted to the transistor ring).
* p(k) is high while sin(theta - k pi/4) > 0 (edges about 1 % of a period wide).
.subckt ring vint vprop en b4 b3 b2 b1 b0 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
.param kf=0.635 mdiv=3
Bcode code vss V = (v(b4,vss) > v(vdd,vss)/2)*16 + (v(b3,vss) > v(vdd,vss)/2)*8 + (v(b2,vss) > v(vdd,vss)/2)*4 + (v(b1,vss) > v(vdd,vss)/2)*2 + (v(b0,vss) > v(vdd,vss)/2)
Bf fr vss V = 1e-9 * pwl(v(code,vss), 0,1.4568e9, 1,1.4855e9, 2,1.5233e9, 3,1.5547e9, 4,1.6074e9, 5,1.6423e9, 6,1.6887e9, 7,1.7272e9, 8,1.8064e9, 9,1.8504e9, 10,1.9095e9, 11,1.9590e9, 12,2.0425e9, 13,2.0991e9, 14,2.1749e9, 15,2.2389e9, 16,2.4028e9, 17,2.4811e9, 18,2.5876e9, 19,2.6782e9, 20,2.8360e9, 21,2.9447e9, 22,3.0952e9, 23,3.2241e9, 24,3.5123e9, 25,3.6786e9, 26,3.9139e9, 27,4.1188e9, 28,4.4969e9, 29,4.7640e9, 30,5.1527e9, 31,5.4941e9) * (1 + kf*(v(vint,vss) - v(vdd,vss)/2) + kf/mdiv*(v(vprop,vss) - v(vdd,vss)/2))
* quadrature pair: C dx/dt = -C w y + hold, C dy/dt = C w x + hold (w = 2 pi f)
Cx x vss 1p
Cy y vss 1p
Bx vss x I = (v(en,vss) > v(vdd,vss)/2) ? 1e-12*(-6.283185307e9*v(fr,vss)*v(y,vss) + 2e9*(1 - v(x,vss)^2 - v(y,vss)^2)*v(x,vss)) : 0.1*(-0.951056516 - v(x,vss))
By vss y I = (v(en,vss) > v(vdd,vss)/2) ? 1e-12*(6.283185307e9*v(fr,vss)*v(x,vss) + 2e9*(1 - v(x,vss)^2 - v(y,vss)^2)*v(y,vss)) : 0.1*(0.309016994 - v(y,vss))
Bp0 p0 vss V = v(vdd,vss)*0.5*(1 + tanh(20*(v(y,vss)*1 - v(x,vss)*0)))
Bp1 p1 vss V = v(vdd,vss)*0.5*(1 + tanh(20*(v(y,vss)*0.707106781 - v(x,vss)*0.707106781)))
Bp2 p2 vss V = v(vdd,vss)*0.5*(1 + tanh(20*(v(y,vss)*0 - v(x,vss)*1)))
Bp3 p3 vss V = v(vdd,vss)*0.5*(1 + tanh(20*(v(y,vss)*(-0.707106781) - v(x,vss)*0.707106781)))
Bp4 p4 vss V = v(vdd,vss)*0.5*(1 + tanh(20*(v(y,vss)*(-1) - v(x,vss)*0)))
Bp5 p5 vss V = v(vdd,vss)*0.5*(1 + tanh(20*(v(y,vss)*(-0.707106781) + v(x,vss)*0.707106781)))
Bp6 p6 vss V = v(vdd,vss)*0.5*(1 + tanh(20*(v(y,vss)*0 + v(x,vss)*1)))
Bp7 p7 vss V = v(vdd,vss)*0.5*(1 + tanh(20*(v(y,vss)*0.707106781 + v(x,vss)*0.707106781)))
.ends ring
