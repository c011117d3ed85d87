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
