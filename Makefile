# sevrx build: leaf netlists from xschem, then everything that depends on them

XSCHEM ?= xschem
PYTHON ?= python3
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps netlists rtl synth params test check lane signoff clean margin skewed
all: netlists rtl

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

test: deps netlists rtl synth
	$(PYTHON) -m pytest -q tests

# the tests, then every configuration in signoff/ whole
check: test
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done

lane: deps netlists rtl
	signoff sim signoff/sevrx.toml lane --corner tt

signoff: netlists rtl
	signoff run signoff/sevrx.toml

# Lane with the passives skewed against the process: ss_hot at 0.8 and
# ff_cold at 1.2, each trained on the model of its own corner. About 40 CPU
# minutes. Both corners run even when the first fails.
skewed: deps netlists rtl
	status=0; for corner in ss_hot_rc08 ff_cold_rc12; do \
	  signoff sim bench/corners/crossed.toml crossed_lane --corner $$corner \
	    --out $(BUILD)/skewed/$$corner || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)

# logic: the Verilator simulator of the RTL and its cocotb harness, built once
RTL_SOURCES := $(wildcard rtl/*.sv) bench/logic/sevrx_logic_tb.sv
rtl: $(BUILD)/rtl/sevrx_logic_tb

$(BUILD)/rtl/sevrx_logic_tb: $(RTL_SOURCES) sevrx/cosim.py
	$(PYTHON) -m sevrx.cosim build

# The logic bench and the C training code run around the bit model without
# transistors, so they read committed characterisations; this remakes them
# from the model bench at each corner.
PARAM_CORNERS := tt ss_hot ss_cold ff_cold
params: deps netlists rtl
	for corner in $(PARAM_CORNERS); do \
	  signoff sim signoff/sevrx.toml model --corner $$corner --out $(BUILD)/signoff/params_$$corner || exit 1; \
	  cp $(BUILD)/signoff/params_$$corner/spec/model/$$corner/params.json bench/logic/params_$$corner.json; done

# logic synthesis in Yosys; fails on any latch or check problem
synth:
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth.log bench/logic/synth.ys > /dev/null


# margin scan at ss_hot, 1x and 2x summer wire loads, from the last signoff run
RUN := build/signoff/sevrx/spec
margin:
	$(PYTHON) -m sevrx.plot_margin $(RUN)/lane/ss_hot/margin.json $(RUN)/lane_wires2x/ss_hot/margin.json \
	  doc/margin_ss_hot.png

# the logic through the stock OpenROAD flow in build/flow, and the routed picture
.PHONY: flow
flow:
	$(PYTHON) -m sevrx.flow --png doc/logic_routed.png
