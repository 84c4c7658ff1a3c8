# Test inputs

`make_cases.py` writes every `*.dat` file here except `wrdata_sample.dat`; run it from the project's
root to write them again (`python3 tests/cases/make_cases.py`), and `tests/test_frames.py` checks
that the committed files equal its output. They are synthetic records in ngspice's wrdata layout with
known periods: OUT with RST_N and the bench switch controls, and the integrator's CMP, Vint, Vmid, S
with DRV_UP, SEL_OFF and RST_N, and the S switch's HOLD, its on and return controls, VDDA and its
current. The damaged files are those that the reader must refuse.

`wrdata_sample.dat` was written by ngspice 45 from `wrdata_sample.cir`, so that the reader is tested
on the simulator's own layout; a test runs the deck again and compares.

The `model_*.json` files are parameter sets for the real-number model's tests, written by hand: an
ideal converter (`model_ideal.json`, no lag, hysteresis or delay), one with unequal currents, Co
and swings, one with a slow integrator (1.2 MHz), and two that must be refused (a missing key, a
file cut in the middle). `model_edges_*.txt` are edge records of the model's testbench that the
reader must refuse: one cut short before its END line and one with an unreadable time.

The `route_*` files are written by hand in the layout of ORFS's detailed routing step on this
machine (OpenROAD 26Q2): the router's DRC report (`-output_drc`, empty when clean), lines of its log
with the router's and the antenna checker's counts, and an antenna report, whose presence alone is
checked. `route_three.log` repeats the counts as a rerun after antenna repair would, so that the last
ones must be taken.

`model_deck/` holds a small deck with a header and a cell netlist in the layout that signoff hands
to a command bench, for the test of the model bench's deck writer.
