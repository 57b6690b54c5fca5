# uc-slices build, characterisation and sign-off

PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
OPENROAD ?= openroad
CELLS = ucml_buf ucml_buf2 ucml_dly ucml_xor2 iso_lo ls_up
# cells whose minimum-rule variant is built and checked
VARIANTS = ucml_buf ucml_buf2 ucml_xor2 ucml_dly iso_lo ls_up
CORNERS = typ slow
# the cells that char and verilog know, of those that are built
CHARACTERISED = $(filter $(shell $(PYTHON) -m ucslices known),$(CELLS))
CONFIG = signoff/ucslices.toml
EXTRA = signoff/ucslices-corners.toml
TIMES = build/times.txt

.PHONY: all build variants area block slice extract density char hand verilog signoff check corners views test clean
.PHONY: $(CELLS:%=build-%) $(VARIANTS:%=variant-%) $(CORNERS:%=char-%)

all: check

# layout, CDL and LEF, one process per cell
build: $(CELLS:%=build-%)

$(CELLS:%=build-%): build-%:
	$(PYTHON) -m ucslices build $*

# minimum-rule variants under build/variants, with their drc and lvs
variants: $(VARIANTS:%=variant-%)
	$(SIGNOFF) run signoff/variants.toml --only drc,lvs

$(VARIANTS:%=variant-%): variant-%:
	$(PYTHON) -m ucslices build $* --variant min

# the table in doc/area.md, from the last runs of both configurations
area:
	$(PYTHON) -m ucslices area

# echo block placed and routed by OpenROAD, build/block/echo.{odb,def,gds}
block:
	$(OPENROAD) -no_init -threads 1 -exit flow/echo.tcl

# one-lane slice, tiled here and routed by flow/slice.tcl in OpenROAD
slice:
	$(PYTHON) -m ucslices slice --lanes 1

extract:
	$(SIGNOFF) extract $(CONFIG) $(CELLS)

# DC current density and rail drop of the routed slice's supply: the fast
# corner's currents at -40 C for the density, the slow corner's at 125 C for
# the drop. Each MCML cell draws what headroom measured on its extracted netlist.
SLICE_LEFS = $(foreach cell,ucml_dly ucml_buf2 ucml_xor2 ls_up iso_lo,--lef lef/$(cell).lef)
density: export OMP_NUM_THREADS = 1
density:
	$(PYTHON) -m ucslices headroom --corner fast
	$(PYTHON) -m ucslices headroom --corner slow
	$(PYTHON) -m ucslices density build/block/slice_1.def --currents build/headroom/currents_fast.csv \
		--currents tests/cases/density/cmos_currents.csv $(SLICE_LEFS) --temp -40 \
		--report build/density/slice_1_fast.csv
	$(PYTHON) -m ucslices density build/block/slice_1.def --currents build/headroom/currents_slow.csv \
		--currents tests/cases/density/cmos_currents.csv $(SLICE_LEFS) --temp 125 \
		--report build/density/slice_1_slow.csv

# One ngspice session per cell, mode and part, two at a time, each with one thread.
char: $(CORNERS:%=char-%)

$(CORNERS:%=char-%): export OMP_NUM_THREADS = 1
$(CORNERS:%=char-%): char-%:
	$(PYTHON) -m ucslices char --corner $* $(CHARACTERISED)

# extracted char table at typ against hand figures from the schematic; the
# hand model is a buffer's, so the other gates' figures are not compared.
# balance reads every extracted MCML cell, whether char knows it or not.
HAND = ucml_buf
BALANCED = ucml_buf ucml_buf2 ucml_xor2 ucml_dly
hand:
	$(PYTHON) -m ucslices hand --corner typ $(HAND)
	$(PYTHON) -m ucslices balance $(BALANCED)

verilog:
	$(PYTHON) -m ucslices verilog $(CHARACTERISED) slice_1

signoff:
	$(SIGNOFF) run $(CONFIG)

# Each step runs in its own make so that a stage finishes before the next
# starts under -j, and its time goes to build/times.txt for CI.
define stage
@mkdir -p build; start=$$(date +%s); \
$(MAKE) --no-print-directory $(1); status=$$?; \
echo "$(1) $$(( $$(date +%s) - start ))" >> $(TIMES); \
exit $$status
endef

check:
	@mkdir -p build; rm -f $(TIMES)
	$(call stage,build)
	$(call stage,variants)
	$(call stage,block)
	$(call stage,slice)
	$(call stage,extract)
	$(call stage,density)
	$(call stage,char)
	$(call stage,hand)
	$(call stage,verilog)
	$(call stage,signoff)

corners:
	@if [ ! -f $(EXTRA) ]; then \
		echo "$(EXTRA) is not written yet, so there is nothing to run for the fast, sf and fs corners"; \
		exit 1; \
	fi
	$(SIGNOFF) run $(EXTRA)

# committed views, copied from build/ by hand and never by CI
views:
	@for pair in build/lef/*.lef:lef build/cdl/*.cdl:cells build/verilog/*.v:cells build/char/*.csv:doc/char build/lib/*.lib:lib; do \
		pattern=$${pair%%:*}; folder=$${pair##*:}; \
		set -- $$pattern; \
		if [ ! -e "$$1" ]; then \
			case $$folder in lib) echo "no Liberty in build/lib yet"; continue;; esac; \
			echo "nothing matches $$pattern, run make check first"; exit 1; \
		fi; \
		mkdir -p $$folder; \
		for file in "$$@"; do cp -v "$$file" $$folder/; done; \
	done

test:
	$(PYTHON) -m pytest

clean:
	rm -rf build
