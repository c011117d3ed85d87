# docent_cal: place and route

The start-up offset search (docent_cal) is taken from RTL to a routed block by the stock
OpenROAD flow of OpenROAD-flow-scripts on sky130hd. The flow is configured by
flow/config.mk and constrained by flow/docent_cal.sdc; flow/run.sh runs it into a folder of
its own, and flow/report.tcl reads the routed database (6_final.odb) with the flow's own
extraction (6_final.spef) for the figures below.

## Constraints

| Item | Value |
|---|---|
| Clock | clk, the SAR ADC's clock, 10 MHz (period 100 ns) |
| Clock uncertainty | 0.25 ns |
| Input delay | 20 % of the period (20 ns) on every input except clk (rst_n too) |
| Output delay | 20 % of the period (20 ns) |
| Input drive | sky130_fd_sc_hd__buf_2 |
| Output load | 20 fF |
| Derate | late paths 1.05, early paths 0.95, cell and wire delays |

## Corners

The stock flow repairs and times both corners in one session.

| Corner | Liberty (sky130_fd_sc_hd) | Used for |
|---|---|---|
| slow | ss_100C_1v60 | setup |
| fast | ff_n40C_1v95 | hold |

The operating range is 1.7 to 1.98 V and -20 to 85 C. The slow library lies beyond it (1.60 V,
100 C). The kit has no fast library above 1.95 V, so the fast corner sits 30 mV below the top
of the range. The flow repairs hold with a margin of 0.1 ns and setup with 0.5 ns.

## Figures

`cal_flow` (bench/cal_flow.py) runs flow/run.sh in signoff's run folder and prints the worst
setup and hold slack over both corners and the count of routing DRC violations that
drt::check_drc finds in the final database. It also compares the widths of the trim, gain and
fine buses with norton's trim pins and gain_dec's gain and fine pins in the netlist that signoff
hands it, and fails if they differ. `make flow` runs the same script into build/flow and draws
doc/plots/cal_layout.png (layout/plot.py, routing layers only).

| Figure | slow | fast |
|---|---|---|
| Worst setup slack | 76.94 ns | 78.88 ns |
| Worst hold slack | 0.807 ns | 0.086 ns |
| Routing DRC violations | 0 | |

These figures come from `signoff sim signoff/docent_gain.toml cal_sim cal_flow --corner tt`
(2026-12-25) on rtl/docent_cal.sv with its fine and cal_fine ports (149 registers, 2,640
instances with taps and fill). The flow took 179 s on two threads of a shared machine. The fast
corner's hold slack is close to the flow's hold margin of 0.1 ns, since repair stops once that
margin is met, and it stays above zero.
