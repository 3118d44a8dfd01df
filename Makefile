# hokku-clock: benches, the loop, the tests and the sign-off.
# Hand runs write under build/ (never committed); signoff writes build/signoff/.
CONFIG  := signoff/hokku.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: test pytest pending signoff loop loop-behav ring prescaler divider pfdcp lock-copy clean

# The README's test command: measurement tests, the pending list, then the
# whole sign-off.
test: pytest pending signoff

# Everything not met or not built yet, with its reason.
pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# Exit 0 on SIGNOFF PASS or OPEN (everything failing is pending); 1 on FAIL, 2 on ERROR.
signoff:
	signoff run $(CONFIG)

# One bench at one corner while designing: make ring CORNER=ss_hot
ring prescaler divider pfdcp loop:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The loop by hand, behavioural views for the blocks named: make loop-behav BEHAV=ring,pfd
BEHAV ?= pfd,cp_int,cp_prop,loop_filter,ring,phase_buf,bias,prescaler,counters
loop-behav:
	$(PYTHON) benches/loop.py --corner $(CORNER) --behav $(BEHAV) --out build/loop-behav/$(CORNER)

# Refresh the project's copy of the locked limits.
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build .venv
