# sevrx build: leaf netlists from xschem, then everything that depends on them

XSCHEM ?= xschem
PYTHON ?= python3
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps netlists rtl synth params test check lane signoff clean margin skewed driver eye_ss_hot stateye \
  offset_seeds crossed
all: netlists rtl driver

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS) $(BUILD)/channel3.sp

# xschem comments out the top .subckt line of a leaf, so it is restored here
# for decks that include the netlist directly.
$(BUILD)/cells/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/sym/*.sym) | $(BUILD)/cells $(BUILD)/xhome/.xschem
	cd xschem && HOME=$(abspath $(BUILD)/xhome) $(XSCHEM) -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory' -o $(abspath $(BUILD)/cells) -N $*.raw.spice $*.sch
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(BUILD)/cells/$*.raw.spice > $@
	rm -f $(BUILD)/cells/$*.raw.spice

$(BUILD)/channel3.sp: sevrx/channel.py
	$(PYTHON) -m sevrx.channel $@

$(BUILD)/cells $(BUILD)/xhome/.xschem:
	mkdir -p $@

test: deps netlists rtl synth driver
	$(PYTHON) -m pytest -q tests

# the tests, then every configuration in signoff/ whole
check: test
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done

# Both print nothing until they end, so they say first what they run. signoff
# sim and signoff run write to build/signoff/sevrx and empty it first.
lane: deps netlists rtl
	@echo "lane: signoff sim of bench lane at tt: characterisation, training by the RTL on the bit model,"
	@echo "lane: then the transistor lane; about 16 minutes on one core, silent until it ends"
	@signoff sim signoff/sevrx.toml lane --corner tt || { \
	  echo "lane: failed; its decks (lane.sp last), their logs and command.log are in $(RUN)/lane/tt/" >&2; \
	  exit 1; }

signoff: netlists rtl driver
	@echo "signoff: signoff run of signoff/sevrx.toml, every bench at the corners of its rows;"
	@echo "signoff: about 45 minutes on 8 cores; its last line is the verdict"
	@signoff run signoff/sevrx.toml || { \
	  echo "signoff: failed; report.json is in $(BUILD)/signoff/sevrx/, each bench's deck and log in $(RUN)/BENCH/CORNER/" >&2; \
	  exit 1; }

# Lane with the passives skewed against the process: ss_hot at 0.8 and
# ff_cold at 1.2, each trained on the model of its own corner. About 40 CPU
# minutes. Both corners run even when the first fails.
skewed: deps netlists rtl
	status=0; for corner in ss_hot_rc08 ff_cold_rc12; do \
	  signoff sim bench/corners/crossed.toml lane --corner $$corner \
	    --out $(BUILD)/skewed/$$corner || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)

# Every bench at the crossings of bench/corners/crossed.toml, one signoff sim
# for each crossing and bench in build/crossed/CORNER/BENCH, up to
# CROSSED_JOBS at a time with the longest first; not part of CI. Each run's
# line relays the verdicts that signoff printed on its rows, and the lines go
# to build/crossed/summary.txt too. It fails when a binding row misses, a run
# fails or a run prints no verdict, once every run has ended. By the benches'
# earlier times the whole set is about 4 CPU hours. Narrow it while working:
#   make crossed CROSSED_CORNERS=ss_hot_rc08 CROSSED_BENCHES="bias input"
CROSSED_CORNERS ?=
CROSSED_BENCHES ?=
CROSSED_JOBS ?= $(shell nproc)
crossed: deps netlists rtl
	@$(PYTHON) -m sevrx.crossed --jobs $(CROSSED_JOBS) --out $(BUILD)/crossed \
	  $(if $(strip $(CROSSED_CORNERS)),--corners $(CROSSED_CORNERS)) \
	  $(if $(strip $(CROSSED_BENCHES)),--benches $(CROSSED_BENCHES))

# The offset bench at OFFSET_CORNER (a locked corner or a crossing) on 32
# seeds past its own 1 to 8, four signoff runs of 8 seeds side by side, each in
# its own folder; not part of CI. The seeds reach the bench through
# SEVRX_OFFSET_SEEDS, because signoff gives a bench no arguments. Each run's
# line relays signoff's verdicts on the offset rows, and its figures follow. A
# run that misses a row still prints its figures, so those are shown first and
# the target fails afterwards.
OFFSET_CORNER ?= ss_hot
OFFSET_SEED_RUNS := 9-16 17-24 25-32 33-40
offset_seeds: netlists
	@echo "offset_seeds: the offset bench at $(OFFSET_CORNER) on seeds 9 to 40 in four runs side by side, about 5 minutes each"
	@status=0; \
	$(PYTHON) -m sevrx.crossed --corners $(OFFSET_CORNER) --benches offset --seeds $(OFFSET_SEED_RUNS) \
	  --jobs 4 --out $(BUILD)/offset_seeds || status=1; \
	for seeds in $(OFFSET_SEED_RUNS); do \
	  log=$(BUILD)/offset_seeds/$(OFFSET_CORNER)/offset_$$seeds/spec/offset/$(OFFSET_CORNER)/command.log; \
	  echo "seeds $$seeds: $$log"; \
	  grep -E '^(worst|residual_mv|residual_own_mv|residual_after_loop_mv|open_brackets|cycles|cpu_s)' $$log \
	    || { echo "offset_seeds: seeds $$seeds printed no figures" >&2; status=1; }; \
	done; exit $$status

# logic: the Verilator simulator of the RTL and its cocotb harness, built once
RTL_SOURCES := $(wildcard rtl/*.sv) bench/logic/sevrx_logic_tb.sv
rtl: $(BUILD)/rtl/sevrx_logic_tb

$(BUILD)/rtl/sevrx_logic_tb: $(RTL_SOURCES) sevrx/cosim.py
	$(PYTHON) -m sevrx.cosim build

# The logic bench and the C training code run around the bit model without
# transistors, so they read committed characterisations; this remakes them
# from the model bench at each corner, four runs side by side, and heads each
# file with the run that made it.
PARAM_CORNERS := tt ss_hot ss_cold ff_cold
params: deps netlists rtl
	@echo "params: signoff sim of the model bench at $(PARAM_CORNERS), side by side, about 4 minutes"
	@commit=$$(git describe --always --dirty); \
	for corner in $(PARAM_CORNERS); do \
	  signoff sim signoff/sevrx.toml model --corner $$corner --out $(BUILD)/signoff/params_$$corner \
	    > $(BUILD)/params_$$corner.log 2>&1 & \
	done; wait; \
	for corner in $(PARAM_CORNERS); do \
	  $(PYTHON) -m sevrx.characterise.stamp $(BUILD)/signoff/params_$$corner/spec/model/$$corner/params.json \
	    bench/logic/params_$$corner.json "make params on commit $$commit" \
	    || { echo "params: no characterisation at $$corner, see $(BUILD)/params_$$corner.log" >&2; exit 1; }; \
	done

# C training code, loaded by sevrx.driver through ctypes
DRIVER_CFLAGS := -std=c11 -O2 -Wall -Wextra -Werror -fPIC
driver: $(BUILD)/driver/libsevrx_train.so

$(BUILD)/driver/libsevrx_train.so: driver/sevrx_train.c driver/sevrx_train.h c/sevrx_regs.h
	mkdir -p $(dir $@)
	gcc $(DRIVER_CFLAGS) -Ic -shared -o $@ driver/sevrx_train.c

# logic synthesis in Yosys; fails on any latch or check problem
synth:
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth.log bench/logic/synth.ys > /dev/null


# margin scan at ss_hot, 1x and 2x summer wire loads, from the last signoff run
RUN := build/signoff/sevrx/spec
margin:
	$(PYTHON) -m sevrx.plot_margin $(RUN)/lane/ss_hot/margin.json $(RUN)/lane_wires2x/ss_hot/margin.json \
	  doc/margin_ss_hot.png

# slicer inputs of the lane at ss_hot, from the last signoff run
eye_ss_hot:
	$(PYTHON) -m sevrx.plot_eye $(RUN)/lane/ss_hot doc/eye_ss_hot.png

# statistical eye and bathtub at tt on the committed characterisation, with
# the codes that the RTL trains on it; about 30 CPU seconds. The title names
# the run that heads bench/logic/params_tt.json.
stateye: deps rtl
	$(PYTHON) -m sevrx.plot_stateye bench/logic/params_tt.json doc/stateye_tt.png --folder $(BUILD)/stateye

# the logic through the stock OpenROAD flow in build/flow, and the routed picture
.PHONY: flow
flow:
	$(PYTHON) -m sevrx.flow --png doc/logic_routed.png
