MODEL_OSDI := build/model/borlag_line.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/borlag_line.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@
