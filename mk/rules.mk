# =============================================================================
# rules.mk  --  own check of LU.b and wide-metal spacing
# =============================================================================

RULE_CELLS := vcii bias_mirror

.PHONY: rule-check

# The kit's deck runs in sign-off. This is the project's own measurement of
# the two rules, and it stops at the first cell that fails or is missing.
rule-check:
	@for cell in $(RULE_CELLS); do \
	  echo "== rule_check $$cell"; \
	  python3 scripts/rule_check.py $(BUILD)/layout/$$cell.gds --top $$cell || exit 1; \
	done
