# ----------------------------------------------------------------------------
# Makefile -- plots of the kit comparison and of one slew point
# ----------------------------------------------------------------------------

# Debian's interpreter, because its python3-matplotlib (tools/setup.sh) serves
# /usr/bin/python3 only; the python3 on PATH is a pyenv build without matplotlib
PYTHON     := /usr/bin/python3
SLIPCQ     := build/main/slipcq
COMPARISON := reports/typ/sg13g2_dfrbp_1.comparison.csv
OUT        := build/plots
JOBS       ?= 2
COUNT      ?= 40

.PHONY: plots

# Setup on a fresh machine, else an incremental build
plots:
	@if [ ! -x $(SLIPCQ) ] || ! $(PYTHON) -c 'import matplotlib' 2>/dev/null; then bash tools/setup.sh; fi
	cmake --build build/main -j$(JOBS)
	$(PYTHON) tools/plots.py --slipcq $(SLIPCQ) --comparison $(COMPARISON) --out $(OUT) \
	    --run-root $(OUT)/run --count $(COUNT)
