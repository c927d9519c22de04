# Offset budget of the comparator, outside CI: each matched device's threshold moved in turn by
# its own sigma on the comparator block bench at tt (about 5 minutes on 6 cores)

.PHONY: offset-budget

offset-budget:
	$(PYTHON) -m yelenv.offset_budget --out build/offset_budget
