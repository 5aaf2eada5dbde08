# rtl/rtl.mk: logic build fragment, included by the top Makefile (paths are
# relative to the repository root). Also usable alone: make -f rtl/rtl.mk cosim
#
# logic: benches/logic.py, the logic bench (Verilator testbench and Icarus reset test).
# cosim: build/cosim/iwadcc_cosim.so, the d_cosim library of rtl/cosim/
# iwadcc_cosim.sv, built by ngspice's vlnggen script (Verilator + g++).
# vlnggen names its output after the first *.v argument (with none it writes
# a bare ".so"), so the wrapper is given to it through a symlink named
# iwadcc_cosim.v in a scratch folder, with -sv so Verilator reads every file as
# SystemVerilog; the library is then moved to build/cosim/. vlnggen passes
# only --CFLAGS -fpic and Verilator's own optimisation is -Os: no -march flag
# anywhere (never -march=native here). Verilator warnings stay fatal.
# ngspice exits 0 even when vlnggen fails, so the result is checked, and so is
# the port order vlnggen read (outputs.h), on which the deck's node order
# depends.

# keep the including Makefile's default goal (restored at the end)
RTL_MK_GOAL  := $(.DEFAULT_GOAL)

RTL_SV       := $(sort $(wildcard rtl/*.sv))
RTL_COSIM_SV := rtl/cosim/iwadcc_cosim.sv
COSIM_DIR    := build/cosim
COSIM_SO     := $(COSIM_DIR)/iwadcc_cosim.so
COSIM_WORK   := $(COSIM_DIR)/work
VLNGGEN_ARGS := -sv -j $(or $(JOBS),1) --top-module iwadcc_cosim iwadcc_cosim.v $(abspath $(RTL_SV))

.PHONY: cosim cosim-clean
cosim: $(COSIM_SO)

$(COSIM_SO): $(RTL_SV) $(RTL_COSIM_SV) rtl/rtl.mk
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	ln -s $(abspath $(RTL_COSIM_SV)) $(COSIM_WORK)/iwadcc_cosim.v
	cd $(COSIM_WORK) && ngspice -- vlnggen $(VLNGGEN_ARGS) > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log; echo "cosim failed: vlnggen stopped on $@" >&2; exit 1; }
	@test -f $(COSIM_WORK)/iwadcc_cosim.so || { tail -30 $(COSIM_WORK)/vlnggen.log; \
	  echo "cosim failed: vlnggen did not build $@, see $(COSIM_WORK)/vlnggen.log" >&2; exit 1; }
	@tr -d ' ' < $(COSIM_WORK)/iwadcc_cosim_obj_dir/outputs.h | grep VL_DATA | tr '\n' ' ' \
	  | grep -qx 'VL_DATA(8,dout3,3,0) VL_DATA(,dout2,30,0) VL_DATA(,dout1,31,0) VL_DATA(,dout0,31,0) ' \
	  || { cat $(COSIM_WORK)/iwadcc_cosim_obj_dir/outputs.h; \
	       echo "cosim failed: $@ has an unexpected output port order" >&2; exit 1; }
	@tr -d ' ' < $(COSIM_WORK)/iwadcc_cosim_obj_dir/inputs.h | grep VL_DATA | tr '\n' ' ' \
	  | grep -qx 'VL_DATA(,din,19,0) ' \
	  || { cat $(COSIM_WORK)/iwadcc_cosim_obj_dir/inputs.h; \
	       echo "cosim failed: $@ has an unexpected input port" >&2; exit 1; }
	mv $(COSIM_WORK)/iwadcc_cosim.so $@

cosim-clean:
	rm -rf $(COSIM_DIR)

# logic: the Verilator bench around the behavioural loop and the Icarus reset test
.PHONY: logic
logic:
	IWADCC_JOBS=$(or $(JOBS),1) $(or $(PYTHON),python3) -m benches.logic

.DEFAULT_GOAL := $(RTL_MK_GOAL)
