# Test inputs written by the project

- `trim_*.csv`: synthetic trim curves (code,vod_mv; codes 0..63; LSB 8.5 mV), written by
  `make_cases.py`, whose text lists what each curve holds. The search is checked against the
  best code of each curve; the non-monotonic curve is a listed miss of the search.
- `tian_two_pole.sp`: a two-pole loop with a finite-impedance break point and a Tian probe;
  the loop tests run it in a temporary folder and compare with the analytic return ratio.
- `ngspice_formats.sp`: prints measurements (one failing) and writes wrdata in its four
  layouts; the reader's tests run it in a temporary folder. `ngspice_formats.log` is the log
  of one run with ngspice 45, kept so that the parser is tested without ngspice.

No waveform or raw file is kept here: tests that need wrdata files write them into pytest's
temporary folder.

- `wires/blocks.spice`: two blocks under one assembly cell, for the wire-load estimate of
  docent.wires (a net inside one block, a net between blocks, a shared diffusion, the supplies);
  `wires/garbled.spice` names a subcircuit that does not exist and must fail.
- `noise_listing.txt`: a noise plot listing in the form of ngspice's `print all`, with one
  resistor (rbody and rhead with their parts) and two MOS (with their parts), for the noise
  reader; its contributors are known by hand.

- `flow_report.txt`: the report that flow/report.tcl wrote for docent_cal's routed block
  (flow/run.sh at the slow and fast corners); its slacks and DRC count are the known answer.
  `flow_report_failing.txt` holds a negative hold slack and three DRC errors, which must be read
  as they are. The others are the same report damaged: a corner missing (`_no_fast`), a slack
  that is no number (`_garbled`), an untimed 1e30 slack (`_untimed`), another clock period
  (`_period`) and a file cut short (`_cut`); each must fail.
- `flow_pins.spice`: norton's and gain_dec's pins, for the bus widths that cal_flow compares with
  the routed block; `flow_pins_narrow.spice` has one trim pin fewer and must fail.
- `flow_drc_three.drc`: the first three violations that check_drc wrote for a routed docent_cal
  whose first five registers were moved by 1.38 um after routing (60 in all); the count must
  be 3. `flow_drc_clean.drc` is the empty file of a clean block, and `flow_drc_garbled.drc` has a
  bbox line that belongs to no violation, which must fail.
- `warm_ladder.sp`: a diode ladder that solves its operating point, writes it with wrnodev and
  loads the warm copy of itself (docent/warm.py); the test compares both operating points and
  their iteration counts.
