DCO_VA   := model/dco.va
DCO_OSDI := build/model/dco.osdi

.PHONY: osdi
osdi: $(DCO_OSDI)

# openvaf exits 0 on some failures, so the library itself is checked
$(DCO_OSDI): $(DCO_VA) model/model.mk
	@mkdir -p $(@D)
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf did not write $@"; exit 1; }
