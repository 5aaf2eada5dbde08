DCO_VA   := model/dco.va
DCO_OSDI := build/model/dco.osdi

.PHONY: osdi
osdi: $(DCO_OSDI)

# openvaf exits 0 on some failures, so the library itself is checked
$(DCO_OSDI): $(DCO_VA) model/model.mk
	@mkdir -p $(@D)
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf did not write $@"; exit 1; }

.PHONY: fit model
FIT_JSON = build/runs/fit/$(CORNER)/fit.json

fit: choice netlists
	$(PYTHON) -m iwadcc.fit --corner $(CORNER) $(N_ARG)

# the model runs from the last fit at this corner; the model bench under signoff measures its own
model: choice osdi cosim
	@test -s $(FIT_JSON) || { echo "no fit at corner $(CORNER): run make fit CORNER=$(CORNER) first"; exit 1; }
	$(PYTHON) -m benches.model --corner $(CORNER) $(N_ARG) --fit $(FIT_JSON)

# lock time at N = 22, 24 and 26 with the target at four places between two bands, each on its
# own fit; two ngspice processes at a time, about 10 minutes a corner
.PHONY: model-sweep
model-sweep: choice netlists osdi cosim
	$(PYTHON) -m benches.model --corner $(CORNER) --sweep
