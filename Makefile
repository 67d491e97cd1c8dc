# Fabric clock PLL
CONFIG := signoff/pll.toml
SIM    := signoff sim $(CONFIG)

.PHONY: all build lock loop-full test unit signoff layout corners crossings wires clean

all: build

# Nothing is compiled yet: the blocks are hand-written SPICE read as they are.
build:
	@echo "build: sources are SPICE netlists and Python benches, nothing to compile"

# MAIN JOB
# signoff sim fails on every row not yet met, pending or not, so its verdicts are kept and
# plot_lock.py fails only on a row that is neither met nor in signoff/pending.
lock:
	@mkdir -p build/sim
	$(SIM) loop --corner tt --out build/sim/loop 2>&1 | tee build/sim/loop.log
	python3 tools/plot_lock.py build/sim/loop/spec/loop/tt/settle.txt doc/img/lock_tt.png --rows build/sim/loop.log

# TESTS
test: build unit signoff

unit:
	python3 -m pytest -q tests

# signoff hands out one core a bench run and starts the runs in the order of the rows, which puts
# the loop runs, the longest, behind the ring, divider and pump runs. Twelve slots start them some
# minutes sooner, and let each fault's copy run its three model corners side by side.
signoff:
	@mkdir -p build
	@echo 'Pending items (signoff/pending):'
	@cat signoff/pending
	signoff run -j 12 $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# LOGIC LAYOUT
# The flow bench on its own, and the datasheet's drawing of the routed logic from its GDS.
layout:
	@mkdir -p build/sim
	$(SIM) flow --corner tt --out build/sim/flow
	$(PYTHON_EXE) tools/plot_layout.py build/sim/flow/spec/flow/tt/orfs doc/img/logic_layout.png

# SWEEPS OUTSIDE CI
corners:
	for bench in ring divider bias pump pump_dc gate; do \
	  $(SIM) $$bench --corner tt,ss,ff --out build/sim/corners-$$bench || exit 1; done

# signoff takes --at res_scale and cap_scale only for a bench whose own deck names both, so the
# passives crossing runs on the command benches, which read the scales from the environment.
# The three crossings run side by side, each in its own folder. A missed row makes signoff sim
# exit non-zero, so every run is made first and the target fails at the end.
crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	status=0; \
	$(SIM) ring divider bias pump pump_dc gate loop model --corner ss --at temp=-40 -j 3 \
	  --out build/crossings/cold-ss > build/crossings/cold-ss.log 2>&1 & cold=$$!; \
	$(SIM) ring divider bias pump pump_dc gate loop model --corner ff --at vdd=0.665 --at temp=125 -j 3 \
	  --out build/crossings/hot-ff > build/crossings/hot-ff.log 2>&1 & hot=$$!; \
	$(SIM) pump loop model --corner ss --at res_scale=0.8 --at cap_scale=0.8 -j 3 \
	  --out build/crossings/passives-ss > build/crossings/passives-ss.log 2>&1 & passives=$$!; \
	wait $$cold || status=1; wait $$hot || status=1; wait $$passives || status=1; \
	tail -n 40 build/crossings/*.log; exit $$status

# The whole 500 ns closed loop on transistors at tt, with its own characterisation and model comparison;
# it reuses the header and cells of make lock, whose split judges the rows in CI.
loop-full: lock
	rm -rf build/sim/loop_full
	SIGNOFF_HEADER=build/sim/loop/spec/loop/tt/header.spice SIGNOFF_NETLIST=build/sim/loop/spec/loop/tt/cells.spice \
	SIGNOFF_DIR=build/sim/loop_full SIGNOFF_VDD=0.7 SIGNOFF_CORNER=tt python3 benches/loop.py --full

# MODEL PARAMETERS
# The model bench at each corner, whose characterisation writes the parameter files that the logic
# bench reads. No other bench judges a row from them. A row that fails there does not stop the copy,
# since signoff run judges the rows.
.PHONY: model-params
model-params:
	for corner in tt ss ff; do \
	  rm -rf build/sim/model-$$corner; \
	  $(SIM) model --corner $$corner --out build/sim/model-$$corner; \
	  cp build/sim/model-$$corner/spec/model/$$corner/model_params.txt model/params/$$corner.txt || exit 1; done

# Every bench at tt, ss and ff with the wire loads at 1x and 2x, each load and corner in its own
# folder, and the detector at its own crossings. The corners run side by side and the loads one
# after the other. With both loads at once, 26 processes shared the 8 cores, at which rate the
# loop benches would have run past their time limit. A missed row makes signoff sim exit non-zero, so
# the runs are judged by tools/wires_table.py, which fails on a figure missing from a run or a row
# missed at 2x that is not on the pending list.
WIRES_RUN ?= make wires on commit $(shell git describe --always --dirty)

wires:
	rm -rf build/wires
	mkdir -p build/wires
	for load in 1 2; do \
	  for corner in tt ss ff; do \
	    benches="ring divider bias pump pump_dc gate loop model"; \
	    if [ $$corner = tt ]; then benches="$$benches power"; fi; \
	    $(SIM) $$benches --corner $$corner --at wire_scale=$$load -j 2 --out build/wires/x$$load-$$corner \
	      > build/wires/x$$load-$$corner.log 2>&1 & \
	  done; \
	  $(SIM) detector --at wire_scale=$$load -j 2 --out build/wires/x$$load-crossings \
	    > build/wires/x$$load-crossings.log 2>&1 & \
	  wait; \
	done
	python3 tools/wires_table.py --plain build/wires/x1-*/ --doubled build/wires/x2-*/ --run "$(WIRES_RUN)" \
	  --left-out "logic=the logic bench has no corner, and its model runs read the parameter files of the 1x characterisation" \
	  --left-out "flow=the flow bench times the logic's layout, which has no wire-load parameter; its figures are under Logic layout in the datasheet"

clean:
	rm -rf build
