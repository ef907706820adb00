# SAR logic: the d_cosim library and the synthesis onto the kit's standard cells.
# Included by the top Makefile (`include rtl/logic.mk`); also runs alone with
# `make -f rtl/logic.mk cosim logic`.
#
#   make cosim  build/cosim/sar_cosim.so    sar_cosim (rtl/sar_cosim.sv) through Verilator, for
#                                           `.model ... d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"`
#   make logic  build/logic/sar_logic.v     gate netlist on sg13g2_stdcell (typ, 1.20 V, 25 C)
#               build/logic/sar_logic.spice the same as a SPICE subcircuit of kit cells:
#               .subckt sar_logic VDD VSS clk rst_n cmp_p cmp_n trk eq cmp_clk dp0..dp8 dn0..dn8 d0..d9 eoc

PDK_ROOT ?= /opt/pdk
BUILD    ?= build

LOGIC_RTL   := rtl/sar_logic.sv
# the clock gates: behavioural in simulation, the kit's cells in synthesis
CG_SIM      := rtl/sar_cg.sv
CG_KIT      := rtl/sar_cg_kit.sv
COSIM_RTL   := rtl/sar_cosim.sv $(LOGIC_RTL) $(CG_SIM)
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIB   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELLS := $(STDCELL)/spice/sg13g2_stdcell.spice

# The subcircuit's ports, in this order (the sar10 level instantiates it by position).
LOGIC_PORTS := VDD VSS clk rst_n cmp_p cmp_n trk eq cmp_clk \
               $(foreach k,0 1 2 3 4 5 6 7 8,dp$(k)) $(foreach k,0 1 2 3 4 5 6 7 8,dn$(k)) \
               $(foreach k,0 1 2 3 4 5 6 7 8 9,d$(k)) eoc

.PHONY: cosim logic

cosim: $(BUILD)/cosim/sar_cosim.so
logic: $(BUILD)/logic/sar_logic.v $(BUILD)/logic/sar_logic.spice

# --- d_cosim library (DR1) ---------------------------------------------------------------
# vlnggen names its library after the first argument that ends in .v, so the wrapper is
# copied in as sar_cosim.v and Verilator reads every file as SystemVerilog (-sv).
# ngspice exits 0 even when the script stops on an error: the library's presence is the check.
$(BUILD)/cosim/sar_cosim.so: $(COSIM_RTL) rtl/logic.mk
	@rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp rtl/sar_cosim.sv $(BUILD)/cosim/sar_cosim.v
	cp $(LOGIC_RTL) $(CG_SIM) $(BUILD)/cosim/
	cd $(BUILD)/cosim && ngspice vlnggen -- -sv --top-module sar_cosim \
	    sar_cosim.v sar_logic.sv sar_cg.sv > vlnggen.log 2>&1
	@test -f $@ || { tail -30 $(BUILD)/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# --- synthesis onto sg13g2_stdcell (DR13) -------------------------------------------------
# The RTL gates its own clocks: rtl/sar_cg_kit.sv instantiates the kit's nand2, and2 and or2
# for them, which synthesis keeps as they are (the Liberty cells are read first, so read_slang
# takes them as black boxes). The kit has no falling-edge flop: a falling-edge group is a
# group of rising-edge flops behind its NAND gate. opt_merge -share_all after abc merges cells
# of one type with the same inputs. Inner nets lose their names (rst_sync keeps its own, for the benches),
# so that no net is left as an alias of another: write_spice would need a jumper for it.
# Constants go through tie cells; a constant left in the netlist fails.
$(BUILD)/logic/sar_logic.v: $(LOGIC_RTL) $(CG_KIT) rtl/logic.mk
	@mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/yosys.log -p "\
	    read_liberty -lib $(LOGIC_LIB); \
	    read_slang $(LOGIC_RTL) $(CG_KIT); \
	    hierarchy -check -top sar_logic; \
	    synth -top sar_logic -flatten; \
	    dfflibmap -liberty $(LOGIC_LIB); \
	    opt_merge; opt_clean; \
	    abc -liberty $(LOGIC_LIB); \
	    opt_merge -share_all; opt_clean; \
	    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	    rename -hide w:* i:* o:* w:rst_sync %u %u %d; splitnets; \
	    opt_clean -purge; check -assert; \
	    tee -o $(BUILD)/logic/sar_logic.stat stat -liberty $(LOGIC_LIB); \
	    write_verilog -noattr -noexpr $@.tmp"
	@! grep -n "1'[bh]\|assign " $@.tmp || { echo "constant or alias left in $@"; exit 1; }
	@mv $@.tmp $@

# The kit's SPICE port order, not Liberty's: blackbox modules are made from the kit's own
# .subckt lines (every cell ends in VDD VSS, which is checked) and Yosys writes the instances
# in that order; VDD VSS are then added before each cell name. Bus bits become dp0, dn0, d0
# (dout), other dots underscores. Any line other than a cell instance (a jumper source
# for an alias, say) fails, as does a port of the subcircuit that no cell touches, or a cell
# that signoff/sar10.toml does not list for its extracted wiring.
$(BUILD)/logic/sg13g2_spice_order.v: $(LOGIC_CELLS) rtl/logic.mk
	@mkdir -p $(BUILD)/logic
	awk '/^\.subckt sg13g2_/ { \
	    if ($$(NF-1) != "VDD" || $$NF != "VSS") { print "power pins not last in " $$2 > "/dev/stderr"; exit 1 } \
	    printf "(* blackbox *) module %s(", $$2; s = ""; \
	    for (i = 3; i <= NF - 2; i++) { printf "%s%s", s, $$i; s = ", " } print ");"; \
	    for (i = 3; i <= NF - 2; i++) print "  inout " $$i ";"; print "endmodule" }' $< > $@.tmp
	@mv $@.tmp $@

$(BUILD)/logic/sar_logic.spice: $(BUILD)/logic/sar_logic.v $(BUILD)/logic/sg13g2_spice_order.v signoff/sar10.toml
	yosys -q -p "read_verilog $(BUILD)/logic/sg13g2_spice_order.v; read_verilog $<; \
	    hierarchy -check -top sar_logic; write_spice -inames -pos VDD -neg VSS $@.raw"
	awk -v ports="$(LOGIC_PORTS)" ' \
	    BEGIN { print "* sar_logic: rtl/sar_logic.sv synthesised by Yosys onto sg13g2_stdcell (typ 1.20 V 25 C)."; \
	            print "* Generated by make logic (rtl/logic.mk): do not edit. Cells in the kit SPICE port order."; \
	            print ".subckt sar_logic " ports } \
	    /^\*/ || /^[ \t]*$$/ { next } \
	    /^X/ { for (i = 2; i < NF; i++) { n = $$i; \
	             if (n ~ /^dout\.[0-9]+$$/) sub(/^dout\./, "d", n); \
	             else if (n ~ /^d[pn]\.[0-9]+$$/) sub(/\./, "", n); \
	             gsub(/\./, "_", n); $$i = n } \
	           $$NF = "VDD VSS " $$NF; print; cells++; next } \
	    { print "unexpected line in netlist: " $$0 > "/dev/stderr"; bad = 1 } \
	    END { print ".ends sar_logic"; if (bad || cells == 0) exit 1 }' $@.raw > $@.tmp
	@for p in $(LOGIC_PORTS); do \
	    grep -q "^X.* $$p " $@.tmp || { echo "port $$p reaches no cell in $@"; exit 1; }; done
	@for c in $$(awk '/^X/ { print $$NF }' $@.tmp | sort -u); do \
	    grep -q "^name = \"$$c\"" signoff/sar10.toml || \
	    { echo "$$c has no [[cell]] in signoff/sar10.toml: the benches would simulate it without its wiring"; exit 1; }; done
	@mv $@.tmp $@ && rm -f $@.raw
