# zaptrace-cap

zaptrace-cap is a capacitance-to-period converter IP for capacitive sensors of 1 to 300 pF. It is a
throttled charge-transfer relaxation oscillator on IHP SG13G2 sg13_hv devices, running from 3.0 to
3.6 V over -40 to 125 C. The sensor's own charge is pumped into an integrator, and negative feedback
limits the transfer current so that the integrator never overloads. A microcontroller reads three
periods per frame from OUT (offset, reference, sensor) and forms M = (Tx - Toff)/(Tref - Toff) =
Cx/Cref. The front end follows "Features and Design Constraints for an Optimized SC Front-End Circuit
for Capacitive Sensors With a Wide Dynamic Range" (Heidary and Meijer), Sections II and III and
Appendix A.

Every block is transistors, zt_core is drawn and every transistor row simulates it as extracted
from its layout (capacitance only), and the sequencer runs in the loop through d_cosim. Each
channel runs the chop order A B B A with hidden returns through zt_hold.

## Block diagram

```
   DOFF   DREF   DX                    SNS
    |      |      |                     |
 [clamp][clamp][clamp]               [clamp]          zt_clamp: series rppd, ggNMOS, ggPMOS
    |      |      |                     |
 +--+------+------+--+                  | S (virtual ground at Vmid)
 |    zt_selector    |  selected pin to DRV, others to VSS
 +---------+---------+                  |
           | DRV                        +--||-- Cint --+
 +---------+---------+                  |              |
 | zt_xfer           |<---- Vint -------+--[zt_ota]----+--> Vint --> [zt_comp] --> CMP
 | N half near Vr1   |    Co1, Co2 slew-limited drivers, I_int up/down by DIR      |
 | P half near Vr2   |                                                           v
 +-------------------+   zt_bias: IBIAS mirrors, Vb1 to Vb2 string     [zt_levelshift]
                                                                                 |
                                  zt_sequencer (SystemVerilog, 1.2 V) <----------+--> OUT
```

zt_core (selector, four clamps, transfer stage) is drawn by `layout/zt_core.py` and signed off
on its own by `signoff/zt_core.toml`; `doc/zt_core_layout.rst` describes the drawing and its
results. The analog top zaptrace_cap holds zt_core, zt_hold, zt_ota, zt_comp, zt_bias and zt_levelshift.

## Results

The figures below come from a whole `.ci/run` on a clean clone of commit 5266ada, run outside
CI's own job (`doc/ci_time.rst`). Corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs
passives) and fast (ff, 3.6 V, 125 C, bcs passives). Every transistor row simulates the extracted
zt_core with every other block as its schematic. `doc/datasheet.rst` has every row with its worst
figure at each corner, and the plots. The interference row comes from `signoff run
signoff/interference.toml` in the same run.

The rows hold with the sensor network of the benches: 100 Ohm in series with each electrode, 1 pF
of board on each pin and 5 pF from SNS to ground (Cp2). The jitter estimate rises with the
capacitance on S, Cp2 included, because the integrator's noise gain grows with it. Its bench puts
Cx and 3 pF of pins on S and leaves out Cref and Cp2.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function (frames decoded, M within 2 %) | at least 2 | 2 | no value | 2 | slow stops (pending) |
| ratio error at Cx 2, 10, 100 pF | at most 0.5 % | 0.0061, 0.0009, 0.024 % | no value | 0.0010, 0.0009, 0.026 % | slow stops (pending) |
| ratio error, 5 mismatch samples at tt | at most 0.5 % | worst 0.0082, 0.0012, 0.0250 % | | | met |
| lambda, 5+5 and 75+75 pF | within 200 ppm | +145, -50 ppm | no value | +32, -147 ppm | slow stops (pending) |
| cable, Cx 10 pF with Cp1 100 pF | at most 0.1 % | 0.0013 % | no value | 0.00023 % | slow stops (pending) |
| loop phase margin, Cx + Cp1 1 to 400 pF | at least 45 deg | worst 55.4 deg | worst 54.3 deg | worst 54.7 deg | met |
| OTA phase margin | at least 45 deg | 60.6 deg | 61.5 deg | 59.0 deg | met |
| jitter over a chopper cycle at 10 pF (estimate from .noise) | at most 50 ppm | 31.4 ppm | 27.0 ppm | 38.9 ppm | met |
| supply current at tt | at most 400 uA | 198.9 uA | | | met |
| model period against transistors at 10 pF | at most 0.5 % | 0.048 % | 0.075 % | 0.002 % | met |
| model lambda over pairs 1 to 300 pF (stretch, model) | within 200 ppm | -0.001 ppm | +0.001 ppm | -0.029 ppm | met |
| sequencer bench around the model | 0 failures | 0 | | | met |
| reset test of the sequencer (Icarus) | 0 unknown outputs | 0 | | | met |
| sequencer through ORFS, 5 % derate | 0 violations, slack at least 0 | 0 | 0.380 ns | 0.127 ns | met |
| Vint against Vb1 and Vb2, 300 pF behind Cp1 100 pF (own rows swing, swing_slow) | at most 0 mV beyond either | -114.3, -104.5 mV | -104.3, -108.5 mV (20 ns step) | -71.7, -97.9 mV | met |
| Vint against Vb1 and Vb2, Cx 10 pF (own rows, frame bench) | at most 0 mV beyond either | -121.2, -135.3 mV | no value | -114.8, -157.8 mV | slow stops (pending) |
| interference (own row, signoff/interference.toml), Cx 100 pF | at most 20 ppm | 19.2 ppm | | | met |

"No value" means that ngspice stopped with "timestep too small" because the solution turned NaN;
`doc/slow_corner_nan.rst` traces it to three current terms of the kit's PSP103 cards and to
ngspice's OSDI retry, which starts from the failed iterate. Only the model bench's short run
(to the end of the first chopper cycle) and the swing_slow run, whose 20 ns step keeps every
comparator decision out of a single step, went through at the slow corner. The sequencer's flow
gives its violations under tt and its slack at the slow and fast libraries under slow and fast;
signoff judges all three at tt. The four planted faults are caught by their rows: an OTA Miller
capacitor a tenth as wide (ota), HOLD released one CMP edge late in the sequencer (seq_bench),
a missing via in zt_core's layout (LVS), and the OTA's HOLD input tied low in the analog top,
which moves the model row to 10.3 % at tt, 11.2 % at slow and 9.6 % at fast. `signoff/pending`
lists every row that is not met and every part that is not built yet.

## Tools

The project needs these on the machine: ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (for the
sequencer's flow), the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice), Python 3.11
with numpy and pytest (matplotlib for the datasheet's plots), GNU make, and `signoff`, the sign-off command installed on this machine. signoff
judges every row of the specification over the corners and prints a verdict as its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of what is not met or not built yet.

## Use

Run the whole converter at the typical corner (Cx 10 pF, Cref 15 pF, Coff 0). It builds the
sequencer's library, simulates a start-up and two whole frames, and prints M and the frame
intervals:

    make demo

Run the tests, which are the Python tests and then `signoff run` on every configuration in
`signoff/` (side by side, each printed when it ends):

    make check

Both commands install the Python packages they need and build what they use. One bench at one
corner runs with `make bench BENCH=ratio CORNER=slow`; the gm/ID tables with `make tables`; the
sizing scripts with `make sizing`; the core's GDS with `make layout`, which `make all` includes.
The real-number model runs with `python3 -m zaptrace.model run` (one converter run) and `range`
(lambda over pairs from 1 to 300 pF); `make model-records CORNER=tt` writes its full-range records
under `doc/records/` from the corner's block runs.
The datasheet's row table and plots are written by `python3 -m zaptrace.datasheet` from the
values that `signoff run` leaves in `build/signoff/*/spec/` (`doc/datasheet.rst`).

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file: zt_clamp, zt_selector, zt_xfer, zt_core, zt_hold, zt_ota, zt_comp, zt_bias, zt_levelshift, zaptrace_cap |
| rtl/ | the sequencer, its d_cosim wrapper, its reset testbench and its testbench around the model |
| model/ | the real-number model of the analog part and its testbench around the sequencer (`doc/model.rst`) |
| flow/ | the sequencer's ORFS configuration, constraints and the script of the seq_flow bench |
| benches/ | ngspice decks of the sign-off benches and the digital side that every transient bench uses |
| signoff/ | the sign-off configurations (zaptrace, zt_core), the locked limits and the pending list |
| zaptrace/ | gm/ID tables, sizing scripts, period extraction, M and lambda, routing violation counts |
| layout/ | the KLayout script that draws zt_core, and the one that draws its picture |
| tests/ | Python tests; tests/cases/ holds their inputs |
| doc/ | datasheet and its plots, model and model bench notes, the model's records, porting note, design review, first-cut runs, drawn core, sequencer flow and bench, design failure notes |
