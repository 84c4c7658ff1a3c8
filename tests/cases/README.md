# Test inputs

`make_cases.py` writes every `*.dat` file here except `wrdata_sample.dat`; run it from the project's
root to write them again (`python3 tests/cases/make_cases.py`), and `tests/test_frames.py` checks
that the committed files equal its output. They are synthetic records in ngspice's wrdata layout with
known periods: OUT with RST_N and the bench switch controls, and the integrator's CMP, Vint, Vmid, S
with DRV_UP, SEL_OFF and RST_N, and the S switch's HOLD, its on and return controls, VDDA and its
current. The damaged files are those that the reader must refuse.

`wrdata_sample.dat` was written by ngspice 45 from `wrdata_sample.cir`, so that the reader is tested
on the simulator's own layout; a test runs the deck again and compares.

`model_deck/` holds a small deck with a header and a cell netlist in the layout that signoff hands
to a command bench, for the test of the model bench's deck writer.
