# docent-gain: the project's two jobs.
#   make       every bench at tt through `signoff sim` (signoff is the project's sign-off command),
#              then the results table that signoff leaves for the datasheet
#   make test  pytest, then the whole sign-off: every bench at every corner and every sample
# Both need ngspice 45, the sky130A kit under $PDK_ROOT and signoff on PATH.

CONFIG  := signoff/docent_gain.toml
SIM     := signoff sim $(CONFIG)
BENCHES := ac thd supply iq noise psrr stab startup trim incm rarray gain_dec cdn6
PYTHON  ?= python3

.PHONY: all sim test pytest signoff layout clean
all: sim

sim:
	$(SIM) $(BENCHES) --corner tt
	@echo "== ac at gain codes 6 and 7 (both must give x32)"
	$(SIM) ac --corner tt --at code=6,7

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending
	signoff run $(CONFIG)

test: pytest signoff

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/norton.tcl </dev/null

clean:
	rm -rf build
