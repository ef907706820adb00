# sar10 build. `make` builds everything from source into build/; `make check` runs the tests and
# signoff. Tools come from PATH: xschem, ngspice (vlnggen), verilator, yosys, iverilog, magic.

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD   := build
LEAVES  := cdac9 bp_drv sample_boot cmp_core
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists layout layout-png convert crossings supply-offset vddd charge duty converge venv test model-long flow logic-power plots check clean
all: netlists cosim logic layout venv

# --- Python for the measurement package, the model's benches and the plots: pinned, from PyPI ----
PY := $(BUILD)/venv/bin/python
venv: $(BUILD)/venv/.done
$(BUILD)/venv/.done: requirements.txt
	python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# --- tests of the measurement code on synthetic signals ---------------------------------------
test: venv
	$(PY) -m pytest -q tests

# --- logic: d_cosim library (make cosim) and synthesis onto the kit's cells (make logic) ----------
include rtl/logic.mk

# --- leaf cells: xschem schematics to SPICE subcircuits -------------------------------------
netlists: $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# --- layout: cmp_core drawn by a Magic script with the kit's device generators -----------------
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: $(BUILD)/layout/cmp_core.gds

$(BUILD)/layout/cmp_core.gds: layout/cmp_core.tcl
	@mkdir -p $(BUILD)/layout; rm -f $@
	CMP_CORE_GDS=$@ $(MAGIC) $< </dev/null > $(BUILD)/layout/cmp_core.log 2>&1 || { cat $(BUILD)/layout/cmp_core.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; cat $(BUILD)/layout/cmp_core.log; exit 1; }

# the datasheet's model and comparator plots, from the last `make check` (build/signoff/sar10/spec)
plots: venv
	$(PY) doc/make_plots.py $(BUILD)/signoff/sar10/spec doc

# the committed plot of the layout (KLayout's Python module, as $$PYTHON_EXE has it)
layout-png: $(BUILD)/layout/cmp_core.gds
	$(PYTHON_EXE) layout/cmp_core_png.py $< doc/cmp_core_layout.png

# --- the main job: the eight DC levels at the typical corner, codes printed ----------------------
convert: all
	signoff sim signoff/sar10.toml adc_dc --corner typ --out $(BUILD)/signoff/convert

# --- the crossings of the ranges, outside CI (doc/notes/crossings.md) -------------------------------
crossings: all
	signoff sim sweeps/crossings.toml samp_stress samp_gain cmp_kickback cmp_margin -j 4 --out $(BUILD)/signoff/crossings
	signoff sim sweeps/crossings.toml hold_droop --at vid=-0.998,0.998 -j 4 --out $(BUILD)/signoff/crossings_droop
	signoff sim sweeps/crossings.toml cmp_kickback --at vid=0.999,-0.999,0.1,-0.1 -j 4 --out $(BUILD)/signoff/crossings_kick
	signoff sim sweeps/crossings.toml cmp_noise --at vcm=0.5,0.05,0.003 -j 4 --out $(BUILD)/signoff/crossings_noise

# --- the comparator's offset against the supply after a calibration at 1.2 V, outside CI
# (doc/notes/cmp_offset-supply.md): five mismatch samples at typ, at 1.08, 1.2 and 1.32 V
supply-offset: all
	signoff sim signoff/sar10.toml cmp_offset --corner typ --samples 5 --at vdd=1.08,1.2,1.32 -j 3 --out $(BUILD)/signoff/supply_offset

# --- VDDD apart from VDD, outside CI (doc/notes/vddd-bound.md) -------------------------------------
vddd: all
	signoff sim sweeps/pins.toml vddd_levels --corner typ,slow_cold,fast_hot --at vdd=1.08,1.2,1.32 \
	    --at dvd=-0.4,-0.3,-0.25,-0.2,-0.15,-0.1,-0.05,0,0.05,0.1,0.15,0.2,0.25,0.3 -j 2 --out $(BUILD)/signoff/vddd

# --- what VIP, VIN and VREF deliver a conversion, outside CI (doc/notes/charge-a-conversion.md) ---
CHARGE_VID := -0.999023,-0.874023,-0.624023,-0.499023,-0.374023,-0.249023,-0.124023,-0.000977,$\
              0.000977,0.125977,0.250977,0.500977,0.750977,0.875977,0.999023
charge: all
	signoff sim sweeps/pins.toml charge --corner typ --at vid=$(CHARGE_VID) -j 2 --out $(BUILD)/signoff/charge
	signoff sim sweeps/pins.toml charge --corner slow_cold,fast_hot --at vid=0.000977 -j 2 \
	    --out $(BUILD)/signoff/charge_corners

# --- CLK's duty-cycle range at its ends, outside CI (doc/notes/clk-duty-cycle.md): the codes at
# slow_cold with CLK high 30 % and 54 % of the period, and the sampler's settling with the
# tracking that 30 % leaves (1.3 periods)
duty: all
	signoff sim signoff/sar10.toml adc_dc --corner slow_cold --at duty=0.30,0.54 -j 2 --out $(BUILD)/signoff/duty
	signoff sim signoff/sar10.toml samp_settle --corner slow_cold --at ttrk=1.0e-6 --out $(BUILD)/signoff/duty_settle

# --- the calibrated codes' convergence, outside CI (doc/notes/d_cosim-benches-trtol.md): adc_cal at
# typ, mismatch samples 1 and 2, at CI's reltol 1e-4 with a 20 ns largest step and at reltol 1e-5 with
# 5 ns (sweeps/converge.toml); prints both runs' codes side by side, and fails where a code is missing
CONV  := $(BUILD)/signoff/converge
CODES := code_cal_a code_pos code_neg code_mid code_cal_a2 code_mid2 code_cal_a3 code_mid3
converge: all
	signoff sim signoff/sar10.toml adc_cal --corner typ --samples 2 -j 2 --out $(CONV)/ci
	signoff sim sweeps/converge.toml adc_cal --corner typ --samples 2 -j 2 --at tmax=5n --out $(CONV)/tight
	@echo "sample  run                      $(CODES)"
	@for s in 1 2; do for r in ci tight; do \
	    log=$$(ls $(CONV)/$$r/spec/adc_cal/typ*_sample_$$s/run.log 2>/dev/null); \
	    [ -n "$$log" ] || { echo "converge: no run.log for sample $$s in $(CONV)/$$r"; exit 1; }; \
	    awk -v s=$$s -v r=$$r -v names="$(CODES)" 'BEGIN { n = split(names, k) } \
	        $$2 == "=" { v[$$1] = $$3 } \
	        END { line = sprintf("%-7s %-24s", s, r == "ci" ? "reltol 1e-4, 20 ns (CI)" : "reltol 1e-5, 5 ns"); \
	              for (i = 1; i <= n; i++) { if (!(k[i] in v)) { print "converge: no " k[i] " in sample " s ", " r; exit 1 } \
	                                         line = line sprintf(" %d", v[k[i]]) } print line }' $$log || exit 1; \
	done; done

# --- sar_logic through the kit's stock OpenROAD flow, timed at slow and fast (build/flow/); the
# logic_flow bench runs the same script inside signoff
flow:
	bash flow/run.sh

# --- the logic's share of the power, a Liberty estimate for design, outside CI (build/logic_power/):
# the synthesised netlist with sar10's VDDD buffers (flow/sar10_vddd.v, checked against
# spice/sar10.spice) on the kit's Verilog models in Icarus, over reset, the calibration and three
# conversions (flow/logic_power.sv); OpenSTA prices one converting conversion's activity at typ
# (flow/logic_power.tcl). Prints vddd_uw, logic_uw, buffers_uw, and the logic's cells and devices.
KIT_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LP    := $(BUILD)/logic_power
logic-power: $(BUILD)/logic/sar_logic.v $(BUILD)/logic/sar_logic.spice
	@mkdir -p $(LP)
	@awk '/^XB/ { print $$1, $$NF }' spice/sar10.spice | while read i c; do \
	    grep -q "^ *$$c $$i " flow/sar10_vddd.v || { echo "flow/sar10_vddd.v has no $$c $$i as spice/sar10.spice"; exit 1; }; done
	iverilog -g2012 -s logic_power -o $(LP)/logic_power.vvp flow/logic_power.sv flow/sar10_vddd.v \
	    model/sar10_clock.sv $< $(KIT_V)/sg13g2_stdcell.v $(KIT_V)/sg13g2_udp.v > $(LP)/iverilog.log 2>&1 \
	    || { cat $(LP)/iverilog.log; exit 1; }
	vvp -n $(LP)/logic_power.vvp +vcd=$(LP)/logic_power.vcd
	SAR_POWER_LIB=$(LOGIC_LIB) SAR_POWER_NETLIST=$< SAR_POWER_VCD=$(LP)/logic_power.vcd \
	    sta -no_splash -exit flow/logic_power.tcl > $(LP)/sta.log 2>&1; cat $(LP)/sta.log
	@grep -q '^unannotated *0$$' $(LP)/sta.log || { echo "logic-power: pins without the record's activity"; exit 1; }
	@grep -q '^vddd_uw = ' $(LP)/sta.log || { echo "logic-power: no figure in $(LP)/sta.log"; exit 1; }
	@awk 'NR == FNR { if ($$1 == ".subckt") c = $$2; else if ($$1 == ".ends") c = ""; \
	                  else if (c != "" && /sg13_lv_[np]mos/) n[c]++; next } \
	     /^X/ { if (!($$NF in n)) { print "no devices for " $$NF > "/dev/stderr"; exit 1 } cells++; dev += n[$$NF] } \
	     END { printf "logic_cells = %d\nlogic_devices = %d\n", cells, dev }' $(LOGIC_CELLS) $(BUILD)/logic/sar_logic.spice

# --- the model's long records, outside CI (doc/notes/model-long.md) ---------------------------------
model-long: all
	signoff sim sweeps/model_long.toml model_long -j 3 --out $(BUILD)/signoff/model_long

# --- the test command: everything from source, then the sign-off of each configuration -----------
# signoff's verdict is its last line; only SIGNOFF PASS is signed off. SIGNOFF OPEN (exit 0) means
# that all that failed stands in signoff/pending, which is printed after it.
check: all test
	signoff run signoff/sar10.toml
	signoff run signoff/cmp_core.toml
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
