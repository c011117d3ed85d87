# docent-gain: the project's two jobs.
#   make       every bench at tt through `signoff sim` (signoff is the project's sign-off command),
#              then the results table that signoff leaves for the datasheet
#   make test  pytest, then the whole sign-off of each configuration: every bench at every corner
#              and every sample, and the drawn core's own checks
# Both need ngspice 45, the sky130A kit under $PDK_ROOT and signoff on PATH.

CONFIG  := signoff/docent_gain.toml
CONFIGS := signoff/docent_gain.toml signoff/norton.toml
SIM     := signoff sim $(CONFIG)
BENCHES := ac thd supply iq noise psrr stab startup trim incm rarray gain_dec cdn6
PYTHON  ?= python3

.PHONY: all sim test pytest signoff layout crossings clean
all: sim

sim:
	$(SIM) $(BENCHES) --corner tt
	@echo "== ac at gain codes 6 and 7 (both must give x32)"
	$(SIM) ac --corner tt --at code=6,7
	signoff sim signoff/norton.toml core --corner tt

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "== $$config: signoff run took $$(( $$(date +%s) - start )) s"; \
	done

test: pytest layout signoff

# the shortest bench of each block once at the crossings of the range (outside CI)
CROSSINGS := ss_cold_high_vdd,ff_hot_low_vdd,ss_low_rc,ff_high_rc,tt_low_vdd,tt_high_vdd
crossings:
	signoff sim bench/crossings.toml ac stab loops startup cdn6 rarray gain_dec --corner $(CROSSINGS) \
	  --out build/crossings

# norton's layout from the Magic script: build/layout/norton.gds
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/norton.tcl </dev/null

clean:
	rm -rf build
