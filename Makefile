# hokku-clock: benches, the loop, the tests and the sign-off.
# Hand runs write under build/ (never committed); signoff writes build/signoff/.
CONFIG  := signoff/hokku.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := ring prescaler divider pfdcp phases model loop logic

.PHONY: test pytest pending signoff $(BENCHES) loop-steps ring-replay loop-converge kvp-lock trim-reach restart-every-n restart-band band-pair band-law loop-behav crossings margins noise logic-synth lock-copy clean

# The README's test command: unit tests (with the logic's reset test), the
# pending list, then the whole sign-off.
test: pytest pending signoff

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# Exit 0 on SIGNOFF PASS or OPEN (everything failing is pending); 1 on FAIL, 2 on ERROR.
signoff:
	signoff run $(CONFIG)

# One bench at one corner while designing: make phases CORNER=ss_hot
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Part (c) of the loop bench, outside CI: the 50 ps phase step and the 1 %
# frequency step on the whole transistor pll, five corners side by side, each a
# hand run of the model bench's steps stage (about an hour of ngspice a corner).
STEP_CORNERS ?= tt ss_hot ss_cold ff_cold ff_hot
loop-steps:
	mkdir -p build/loop-steps
	fail=0; for c in $(STEP_CORNERS); do \
	  $(PYTHON) benches/model.py --stage steps --corner $$c --out build/loop-steps/$$c > build/loop-steps/$$c.log 2>&1 & \
	done; for job in $$(jobs -p); do wait $$job || fail=1; done; \
	grep -H -E "^(lock_ns|power_mw|phase_step_err_pct|freq_step_err_pct|sim_seconds) =" build/loop-steps/*.log; \
	exit $$fail

# A part (c) run's ring and divider apart from the loop (R52), by hand: the
# divider's latency and the ring's lag behind the view's surface from the
# run's own waveforms, then the ring and divider alone replayed under the
# run's vint and vprop (one ngspice: 573 core-seconds at 5 ps over the
# frequency step, run RP4, about twice that from before the phase step).
# FLAGS: --static the ring's static table (350 s), --pulses trains of vprop
# kicks (210 s), --model the model on either, --window freq the frequency
# step only, --no-replay no replay deck
RUN ?= build/loop-steps/ff_hot
FLAGS ?=
ring-replay:
	nice -n 5 $(PYTHON) benches/ring_replay.py $(RUN) $(FLAGS)

# Convergence in time step at tt (doc/loop.md): part (b) at four largest
# steps and once with a tighter truncation tolerance, and part (a) at 3.5 ps,
# side by side; part (c) the same way by hand (--stage steps).
VIEW_STEPS ?= 400 500 714 1000
loop-converge:
	mkdir -p build/loop-converge
	fail=0; for s in $(VIEW_STEPS); do \
	  $(PYTHON) benches/model.py --stage view --corner tt --steps-per-ref $$s --out build/loop-converge/view$$s > build/loop-converge/view$$s.log 2>&1 & \
	done; \
	$(PYTHON) benches/model.py --stage view --corner tt --steps-per-ref 500 --trtol 1 --out build/loop-converge/view_trtol1 > build/loop-converge/view_trtol1.log 2>&1 & \
	$(PYTHON) benches/model.py --stage start --corner tt --steps-per-ref 714 --out build/loop-converge/start714 > build/loop-converge/start714.log 2>&1 & \
	for job in $$(jobs -p); do wait $$job || fail=1; done; \
	grep -H -E "^(lock_ns|power_mw|first_[a-z_]+|phase_step_err_pct|freq_step_err_pct|sim_points|sim_seconds) =" build/loop-converge/*.log; \
	exit $$fail

# Which count difference sees K_vp at the lock point (R12), five corners side
# by side, by hand (doc/failures.md, the loop rows, 4): build/kvp/CORNER/kvp.log
kvp-lock:
	mkdir -p build/kvp
	fail=0; for c in $(STEP_CORNERS); do \
	  $(PYTHON) benches/kvp_lock.py $$c build/kvp/$$c > build/kvp-$$c.log 2>&1 & \
	done; for job in $$(jobs -p); do wait $$job || fail=1; done; \
	grep -h "lock .* V (" build/kvp/*/kvp.log; exit $$fail

# The trim's reach over the two bands around each N's target (R41, R48), five
# corners side by side at WIRE_SCALE, by hand: build/trim-reach/xS/CORNER.log
WIRE_SCALE ?= 1
trim-reach:
	mkdir -p build/trim-reach/x$(WIRE_SCALE)
	fail=0; for c in $(STEP_CORNERS); do \
	  $(PYTHON) benches/trim_reach.py $$c $(WIRE_SCALE) build/trim-reach/x$(WIRE_SCALE)/$$c > build/trim-reach/x$(WIRE_SCALE)/$$c.log 2>&1 & \
	done; for job in $$(jobs -p); do wait $$job || fail=1; done; \
	grep -h "ideal codes of the accepted" build/trim-reach/x$(WIRE_SCALE)/*.log; exit $$fail

# The restart on wake and the model's relock at every N and corner (R55), the
# corners one after another, by hand: build/restart-every-n/table.md and
# restart.json
restart-every-n:
	mkdir -p build/restart-every-n
	$(PYTHON) benches/restart_every_n.py table build/restart-every-n $(STEP_CORNERS) > build/restart-every-n/run.log; \
	status=$$?; cat build/restart-every-n/table.md; exit $$status

# The ring's first edge after the wake against its period: the restart deck
# at one corner and N with the band and vint forced (BAND:VINT), by hand
RESTART_POINTS ?= 21:0.3325 23:0.3325 25:0.3325 27:0.3325 29:0.3325 31:0.3325 25:0.25 25:0.42
restart-band:
	mkdir -p build/restart-band
	$(PYTHON) benches/restart_every_n.py band build/restart-band/$(CORNER) $(CORNER) 6 $(RESTART_POINTS) \
	  > build/restart-band/$(CORNER).log; status=$$?; cat build/restart-band/$(CORNER)/band.md; exit $$status

# Row 5 on both bands around every N's target (R54), BAND_JOBS corners at a
# time at WIRE_SCALE, by hand: build/band-pair/xS/CORNER/band_pair.log
BAND_JOBS ?= 2
band-pair:
	mkdir -p build/band-pair/x$(WIRE_SCALE)
	printf '%s\n' $(STEP_CORNERS) | xargs -P $(BAND_JOBS) -I{} sh -c \
	  '$(PYTHON) benches/band_pair.py {} $(WIRE_SCALE) build/band-pair/x$(WIRE_SCALE)/{} > build/band-pair/x$(WIRE_SCALE)/{}.log 2>&1'; \
	fail=$$?; grep -h "both bands" build/band-pair/x$(WIRE_SCALE)/*/band_pair.log; exit $$fail

# Those runs judged under the tree's trim law, and the law's constants fitted over them
band-law:
	$(PYTHON) benches/band_law.py $(wildcard build/band-pair/x*/*/)

# The loop by hand, behavioural views for the blocks named: make loop-behav BEHAV=ring,pfd
BEHAV ?= pfd,cp_int,cp_prop,loop_filter,ring,phase_buf,bias,prescaler,counters
loop-behav:
	$(PYTHON) benches/loop.py --corner $(CORNER) --behav $(BEHAV) --out build/loop-behav/$(CORNER)

# Each block's shortest bench at the crossings the ranges allow (not in CI):
# fast devices hot at the low supply, and passives against transistors (slow
# devices with passives at 0.8, fast ones at 1.2): the resistors for pfdcp,
# the 40 fF lines for the others. Three streams, one a crossing.
CROSS_BENCHES ?= prescaler divider pfdcp phases
crossings:
	mkdir -p build/crossings
	( for b in $(CROSS_BENCHES); do signoff sim $(CONFIG) $$b --corner ff_hot --at vdd=0.665 --out build/crossings/$$b-ff_hot-lowvdd; done > build/crossings/ff_hot-lowvdd.log 2>&1 ) & \
	( for b in $(CROSS_BENCHES); do signoff sim $(CONFIG) $$b --corner ss_hot $$( [ $$b = pfdcp ] && echo --at r_spread=0.8 || echo --at c_spread=0.8 ) --out build/crossings/$$b-ss_hot-rc08; done > build/crossings/ss_hot-rc08.log 2>&1 ) & \
	( for b in $(CROSS_BENCHES); do signoff sim $(CONFIG) $$b --corner ff_cold $$( [ $$b = pfdcp ] && echo --at r_spread=1.2 || echo --at c_spread=1.2 ) --out build/crossings/$$b-ff_cold-rc12; done > build/crossings/ff_cold-rc12.log 2>&1 ) & \
	wait
	grep -h "^row " build/crossings/*.log

# Every bench of the sign-off at every corner with the wire loads doubled,
# prescaler first, and the prescaler and divider clocked up to 10 GHz at ss_hot
# at 1x and 2x; doc/margins.md from these and the last whole sign-off
# (ONE: its spec folder; ONE_RUN, TWO_RUN, SWEEP_RUN: how the runs are named).
MARGIN_BENCHES ?= prescaler divider ring pfdcp phases model loop
ALL_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
FCK   ?= 4.4g,5g,5.5g,6g,6.5g,7g,7.5g,8g,8.5g,9g,10g
JOBS  ?= 8
ONE   ?= build/signoff/hokku/spec
ONE_RUN   ?= the last signoff run in build/signoff
TWO_RUN   ?= make margins, build/margins/x2
SWEEP_RUN ?= make margins, build/margins/fck
NOISE_RUN ?= make noise, build/noise
margins:
	signoff sim $(CONFIG) $(MARGIN_BENCHES) --corner $(ALL_CORNERS) --at wire_scale=2 -j $(JOBS) --out build/margins/x2
	signoff sim $(CONFIG) prescaler divider --corner ss_hot --at wire_scale=1,2 --at fck=$(FCK) -j $(JOBS) --out build/margins/fck
	$(PYTHON) benches/margins.py --one $(ONE) --one-run "$(ONE_RUN)" --two build/margins/x2/spec \
	  --two-run "$(TWO_RUN)" --sweep build/margins/fck/spec --sweep-run "$(SWEEP_RUN)" > doc/margins.md

# The model bench at every corner, then each noise source alone through the
# loop: the phase noise by source at tt (doc/img/noise_tt.png) and the
# integrated jitter of each source at each corner (build/noise/sources.md),
# with the figure of merit where the last whole sign-off's loop bench gave the
# corner's power (NOISE_LOOP).
NOISE_LOOP ?= build/signoff/hokku/spec/loop
noise:
	signoff sim $(CONFIG) model --corner $(ALL_CORNERS) -j 5 --out build/noise
	$(PYTHON) decks/plots.py noise build/noise/spec/model/tt/noise.json doc/img/noise_tt.png "$(NOISE_RUN)"
	$(PYTHON) -m model.noise $(foreach c,tt ss_hot ss_cold ff_cold ff_hot,build/noise/spec/model/$(c)/noise.json) \
	  --loop $(NOISE_LOOP) | tee build/noise/sources.md

# The logic through Yosys: fails on any latch, prints the cell count.
logic-synth:
	mkdir -p build
	yosys -q -p 'read_slang rtl/*.sv; synth -top pll_control; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR_* t:$$sr; tee -q -o build/logic-synth.txt stat'
	grep -E "cells|DFF" build/logic-synth.txt

# Refresh the project's copy of the locked limits.
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build .venv
