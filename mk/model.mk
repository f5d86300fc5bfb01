# =============================================================================
# model.mk  --  Verilog-A model of the VCII, compiled by OpenVAF
# =============================================================================

MODEL_VA   := model/vcii.va
MODEL_OSDI := $(BUILD)/model/vcii.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_VA)
	@mkdir -p $(@D)
	openvaf $< -o $@ >$(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }
