# The logic's build and tests (rtl/). Not built yet: these targets fail until it is.
.PHONY: cosim test-rtl
cosim:
	@echo "rtl: the d_cosim library is not built yet" >&2; exit 1
test-rtl:
	@echo "rtl: no tests yet" >&2; exit 1
