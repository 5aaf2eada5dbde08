DCO_VA   := model/dco.va
DCO_OSDI := build/model/dco.osdi

.PHONY: osdi
osdi: $(DCO_OSDI)

# openvaf exits 0 on some failures, so the library itself is checked
$(DCO_OSDI): $(DCO_VA) model/model.mk
	@mkdir -p $(@D)
	openvaf $< -o $@
	@test -s $@ || { echo "osdi failed: openvaf did not write $@" >&2; exit 1; }

.PHONY: fit model

# one fit a corner and N, in build/runs/fit/CORNER/nN
fit: netlists
	$(BENCH) -m iwadcc.fit --corner $(CORNER) $(N_ARG)

# the model runs from the fit of make fit at this corner and N; the model bench under signoff measures its own
model: osdi cosim
	$(BENCH) -m benches.model --corner $(CORNER) $(N_ARG) --fit

# lock time at N = 22, 24 and 26 with the target at four places between two bands, each on its
# own fit; about 10 minutes a corner with two jobs
.PHONY: model-sweep
model-sweep: netlists osdi cosim
	$(BENCH) -m benches.model --corner $(CORNER) --sweep

# the same with every register but the control register at its reset value
.PHONY: model-sweep-reset
model-sweep-reset: netlists osdi cosim
	$(BENCH) -m benches.model --corner $(CORNER) --sweep --reset-registers
