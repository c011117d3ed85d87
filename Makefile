# docent-gain: the project's two jobs.
#   make       every bench at tt through `signoff sim` (signoff is the project's sign-off command),
#              then the results table that signoff leaves for the datasheet
#   make test  pytest, then the whole sign-off of each configuration: every bench at every corner
#              and every sample, and the drawn core's own checks
# Both need ngspice 45, the sky130A kit under $PDK_ROOT and signoff on PATH; the model bench
# also needs openvaf. make model-cards, ecg and trimcurve fit the model and run its long records.

CONFIG  := signoff/docent_gain.toml
CONFIGS := signoff/docent_gain.toml signoff/norton.toml
SIM     := signoff sim $(CONFIG)
BENCHES := ac fine thd supply iq noise psrr stab startup trim incm rarray gain_dec cdn6
PYTHON  ?= python3

.PHONY: all sim test pytest signoff layout flow crossings thd-seeds plots model-cards ecg trimcurve clean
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
	  signoff run $$config; status=$$?; \
	  echo "== $$config: signoff run took $$(( $$(date +%s) - start )) s; time of each bench:"; \
	  $(PYTHON) -m docent.timetable build/signoff/$$(basename $$config .toml) || exit 1; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# the whole of make test's wall and cpu time, every child process included
test:
	@bash -c 'TIMEFORMAT="== make test took %0R s of wall time and %0U s user + %0S s system cpu time"; \
	  time $(MAKE) --no-print-directory pytest layout signoff'

# the shortest bench of each block once at the crossings of the range (outside CI)
CROSSINGS := ss_cold_high_vdd,ff_hot_low_vdd,ss_low_rc,ff_high_rc,tt_low_vdd,tt_high_vdd
crossings:
	signoff sim bench/crossings.toml ac fine stab loops startup cdn6 rarray gain_dec --corner $(CROSSINGS) \
	  --out build/crossings

# thd at tt on fixed mismatch seeds (signoff's samples 1 to 5), for the datasheet (outside CI);
# the thd_x32 row itself runs without mismatch, where the differential output has no even order
THD_SEEDS := 5
thd-seeds: layout
	$(SIM) thd --corner tt --samples $(THD_SEEDS) --out build/thd-seeds
	$(PYTHON) bench/thd_seeds.py build/thd-seeds/spec/thd $(THD_SEEDS)

# the fitted model at every corner, then the long records on it (outside CI)
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
model-cards:
	$(SIM) model --corner $(MODEL_CORNERS) --out build/model
	$(PYTHON) -m docent.model_records cards build/model/spec/model model/cards

ecg:
	$(PYTHON) -m docent.model_records ecg model/cards/tt.spice build/records

trimcurve:
	$(PYTHON) -m docent.model_records trimcurve model/cards build/records

# norton's layout from the Magic script: build/layout/norton.gds
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/norton.tcl </dev/null

# the datasheet's curves at tt on norton's extraction (outside CI; needs matplotlib)
plots: layout trimcurve
	signoff extract signoff/norton.toml norton
	$(PYTHON) doc/plots.py
	klayout -zz -r layout/plot.py -rd gds=build/layout/norton.gds -rd cell=norton -rd png=doc/plots/layout.png

# docent_cal through the stock OpenROAD flow outside signoff (build/flow), and its layout plot
CAL_RTL   ?= rtl/docent_cal.sv
CAL_FINAL := build/flow/work/results/sky130hd/docent_cal/base/6_final.gds
flow:
	flow/run.sh build/flow $(CAL_RTL)
	klayout -zz -r layout/plot.py -rd gds=$(CAL_FINAL) -rd cell=docent_cal -rd png=doc/plots/cal_layout.png \
		-rd layers=67/20,68/20,69/20,70/20,71/20,72/20 -rd width=560

clean:
	rm -rf build
