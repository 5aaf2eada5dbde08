# corrector bench: calibration on transistors with dcc_cal co-simulated
DCC_SO   := build/cosim/dcc_cosim.so
DCC_WORK := build/cosim/dcc_work

.PHONY: dcc dcc-seeds dcc-extremes dcc-phase dcc-offset

$(DCC_SO): rtl/dcc_cal.sv rtl/cosim/dcc_cosim.sv benches/dcc.mk
	rm -rf $(DCC_WORK) $@
	mkdir -p $(DCC_WORK)
	ln -s $(abspath rtl/cosim/dcc_cosim.sv) $(DCC_WORK)/dcc_cosim.v
	cd $(DCC_WORK) && ngspice -- vlnggen -sv -j $(JOBS) --top-module dcc_cosim dcc_cosim.v $(abspath rtl/dcc_cal.sv) \
	  > vlnggen.log 2>&1 || { tail -30 vlnggen.log; echo "cosim failed: vlnggen stopped on $@" >&2; exit 1; }
	@test -f $(DCC_WORK)/dcc_cosim.so || { tail -30 $(DCC_WORK)/vlnggen.log; \
	  echo "cosim failed: vlnggen did not build $@, see $(DCC_WORK)/vlnggen.log" >&2; exit 1; }
	@tr -d ' ' < $(DCC_WORK)/dcc_cosim_obj_dir/outputs.h | grep VL_DATA | tr '\n' ' ' \
	  | grep -qx 'VL_DATA(,dout,24,0) ' || { echo "cosim failed: $@ has an unexpected output port" >&2; exit 1; }
	mv $(DCC_WORK)/dcc_cosim.so $@

# one calibration from 40% and one from 60% input duty, mismatch drawn from SEED
dcc: netlists $(DCC_SO)
	$(BENCH) -m benches.dcc --corner $(CORNER) --seed $(SEED)

# seeds 1 to 8 at 40% and 60%, for the search reach and the offset's spread beyond the sign-off's four seeds
dcc-seeds: netlists $(DCC_SO)
	$(BENCH) -m benches.dcc --corner $(CORNER) --seeds 8 --folder dcc_seeds

# the running taps farthest from 50%, the two stopped taps and the running taps beyond the reach
dcc-extremes: netlists $(DCC_SO)
	$(BENCH) -m benches.dcc --corner $(CORNER) --seed $(SEED) --duty --beyond --running --folder dcc_extremes

# the same with the reference phase stepped over one clock period; tt, seed 1, refo at 0, 38, 77 and 115 ps,
# with the earlier 127-code searches and one range leg: final tp 20 or 21 at 40% and tn 49 or 50 at 60%, 0.133 to
# 0.469% of the period, no flag, 315 to 376 s a calibration (schematic); not run since on the present cells
dcc-phase: netlists $(DCC_SO)
	$(BENCH) -m benches.dcc --corner $(CORNER) --seed $(SEED) --phases 4

# no mismatch, a 20 mV threshold shift on the comparator's even input device and 50% input duty
dcc-offset: netlists $(DCC_SO)
	$(BENCH) -m benches.dcc --corner $(CORNER) --offset-mv 20 --folder dcc_offset

# make build carries the calibration library with the loop's
cosim: $(DCC_SO)
