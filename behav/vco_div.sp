* Phase-domain view of the ring and the feedback divider together, for the loop
* bench's step deck: no GHz waveform, only fdiv's edges from the integrated
* phase over N. The deck fits its parameters to the corner's own runs: the
* ring's f(vint, vprop) as a cubic surface about the lock point (f0 at vi0,
* vp0; Hz/V, Hz/V^2 and Hz/V^3), fitted over the span the deck crosses, and
* the latency from the ring's start to fdiv (lat).
* fdiv parks high while run is low and rises N ring cycles and lat after run
* and ring_en rise, as the transistor divider does. The band and the divider
* word load their nets only; ph0..ph7 are not modelled.
.subckt vco_div vint vprop ring_en run b4 b3 b2 b1 b0 nc3 a1 a0 fdiv vdd vss
+ f0=3.2e9 vi0=0.35 vp0=0.35 ki1=1e9 ki2=0 ki3=0 kp1=0.3e9 kp2=0 kp3=0 kx=0 ndiv=8 lat=50p

* INPUT LOADS: the gates that the ring and the divider hang on each input,
* 0.042 fF a fin at L = 20 nm and 0.076 at 40 nm (gate charge of an nmos over
* 0 to 0.7 V at tt); a driven net left bare stops ngspice on "timestep too small"
Cen ring_en vss 0.67f
Crun run vss 0.38f
Cb4 b4 vss 5.4f
Cb3 b3 vss 2.7f
Cb2 b2 vss 1.34f
Cb1 b1 vss 0.67f
Cb0 b0 vss 0.34f
Cnc3 nc3 vss 0.17f
Ca1 a1 vss 0.38f
Ca0 a0 vss 0.08f
Cvint vint vss 2.3f
Cvprop vprop vss 0.76f

* RING FREQUENCY, GHz
Bf fg vss V = 1e-9*({f0} + {ki1}*(v(vint,vss)-{vi0}) + {ki2}*(v(vint,vss)-{vi0})^2
+ + {ki3}*(v(vint,vss)-{vi0})*(v(vint,vss)-{vi0})*(v(vint,vss)-{vi0})
+ + {kp1}*(v(vprop,vss)-{vp0}) + {kp2}*(v(vprop,vss)-{vp0})^2
+ + {kp3}*(v(vprop,vss)-{vp0})*(v(vprop,vss)-{vp0})*(v(vprop,vss)-{vp0})
+ + {kx}*(v(vint,vss)-{vi0})*(v(vprop,vss)-{vp0}))

* RUN GATE, 0 stopped to 1 running
Bs on vss V = 0.25*(1 + tanh(40*(v(run,vss)/v(vdd,vss) - 0.5)))*(1 + tanh(40*(v(ring_en,vss)/v(vdd,vss) - 0.5)))

* PHASE, in thousands of fdiv cycles: 100 pF charged at f/N while running;
* the deck's 1 nS shunt draws under 1e-5 of that current
Cph ph vss 100p
Bph vss ph I = 1e-4*v(on,vss)*v(fg,vss)/{ndiv}

* ORIGIN: follows the phase while stopped (0.5 ns), held while running; the
* phase since the start is their difference
Cor org vss 100p
Bor vss org I = (1 - v(on,vss))*0.2*(v(ph,vss) - v(org,vss))
Bcy cy vss V = 1e3*(v(ph,vss) - v(org,vss)) - {lat}*1e9*v(fg,vss)/{ndiv}

* FDIV: rises where the phase less the latency crosses a whole cycle (edges
* about 20 ps at 400 MHz); high while stopped and for the first quarter cycle
* after a start, so the parked level falls before the first rising edge
Bwv wv vss V = (v(cy,vss) < 0.25) ? 1 : sin(6.283185307*v(cy,vss))
Bdiv fdiv vss V = 0.5*v(vdd,vss)*(1 + tanh(43.7*(v(on,vss)*v(wv,vss) + 1 - v(on,vss))))
.ends vco_div
