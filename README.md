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
 | N half near Vb1   |    Co1, Co2 slew-limited drivers, I_int up/down by DIR      |
 | P half near Vb2   |                                                           v
 +-------------------+   zt_bias: IBIAS mirrors, Vb1/Vmid/Vb2 string    [zt_levelshift]
                                                                                 |
                                  zt_sequencer (SystemVerilog, 1.2 V) <----------+--> OUT
```

zt_core (selector, four clamps, transfer stage) is drawn by `layout/zt_core.py` and signed off
on its own by `signoff/zt_core.toml`; `doc/zt_core_layout.rst` describes the drawing and its
results. The analog top zaptrace_cap holds zt_core, zt_hold, zt_ota, zt_comp, zt_bias and zt_levelshift.

## Results

The figures below come from CI's whole run on commit 33101da (`.ci/run` on a clean clone, 128
minutes on 8 cores, SIGNOFF FAIL), which had the class-AB OTA, the soft-start transfer stage and
the extracted core but still the chop order A B A B. Corners are tt (3.3 V, 27 C), slow (ss,
3.0 V, -40 C, wcs passives) and fast (ff, 3.6 V, 125 C, bcs passives). All of them simulate the
extracted zt_core with every other block as its schematic.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function (frames decoded, M within 2 %) | at least 2 | 2 | no value | 2 | slow stops (pending) |
| ratio error at Cx 2, 10, 100 pF | at most 0.5 % | 0.015, 0.005, 0.014 % | no value at 2 and 10 pF | 0.034, 0.008, 0.015 % | slow stops (pending) |
| ratio error, 5 mismatch samples at tt | at most 0.5 % | worst 0.016 % | | | met |
| lambda, 5+5 and 75+75 pF | within 200 ppm | -223 to +1328 ppm over the six points | | worst +1328 ppm at 75+75 pF | missed (pending) |
| cable, Cx 10 pF with Cp1 100 pF | at most 0.1 % | met | no value | met | slow stops (pending) |
| loop phase margin, Cx + Cp1 1 to 400 pF | at least 45 deg | | worst 56.5 deg | | met |
| OTA phase margin | at least 45 deg | | | worst 59.0 deg | met |
| jitter over a chopper cycle at 10 pF | at most 50 ppm | 27.0 to 38.9 ppm over the corners | | | met |
| supply current at tt | at most 400 uA | 155.5 uA | | | met |
| reset test of the sequencer (Icarus) | 0 unknown outputs | 0 | | | met |
| model period, logic bench, OpenROAD flow | | | | | not built yet |

"No value" means that ngspice stopped with "timestep too small" because the solution turned NaN,
which `doc/slow_corner_nan.rst` traces as far as it goes. With the hidden returns (A B B A) the
frame bench at tt gave M = 0.666750 for Cx/Cref = 0.666667 (+125 ppm), a change of M of -24 ppm
between its two frames, one comparator edge in every half and at most 12.0 fC through the S
switch during a HOLD; the interference bench at tt gave a shift of 4.15 ppm (limit 20 ppm). Both
are single `signoff sim` runs on the extracted core before this release. The same frame bench at
the fast corner gave M = 0.6668, one comparator edge in every half and at most 18.1 fC through the
S switch. In the whole run on commit 763278f (hidden returns, gear with KLU; it had not finished
when this was written) the frame bench decoded two frames at all three corners, the ratio error
was 0.033, 0.012 and 0.373 % at tt and 0.072, 0.019 and 0.425 % at fast for 2, 10 and 100 pF,
and 0.011 % at slow for 10 pF, and the
slow runs at 2 and 100 pF stopped with the NaN. `signoff/pending` lists
every row that is not met and every part that is not built yet.

## Tools

The project needs these on the machine: ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice), Python 3.11 with
numpy and pytest, GNU make, and `signoff`, the sign-off command installed on this machine. signoff
judges every row of the specification over the corners and prints a verdict as its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of what is not met or not built yet.

## Use

Run the whole converter at the typical corner (Cx 10 pF, Cref 15 pF, Coff 0). It builds the
sequencer's library, simulates a start-up and two whole frames, and prints M and the frame
intervals:

    make demo

Run the tests, which are the Python tests and then `signoff run` on every configuration in
`signoff/`:

    make check

Both commands install the Python packages they need and build what they use. One bench at one
corner runs with `make bench BENCH=ratio CORNER=slow`; the gm/ID tables with `make tables`; the
sizing scripts with `make sizing`; the core's GDS with `make layout`, which `make all` includes.

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file: zt_clamp, zt_selector, zt_xfer, zt_core, zt_hold, zt_ota, zt_comp, zt_bias, zt_levelshift, zaptrace_cap |
| rtl/ | the sequencer, its d_cosim wrapper and its reset testbench |
| benches/ | ngspice decks of the sign-off benches and the digital side that every transient bench uses |
| signoff/ | the sign-off configurations (zaptrace, zt_core), the locked limits and the pending list |
| zaptrace/ | gm/ID tables, sizing scripts, period extraction, M and lambda |
| layout/ | the KLayout script that draws zt_core, and the one that draws its picture |
| tests/ | Python tests; tests/cases/ holds their inputs |
| doc/ | porting note, design review, first-cut runs, drawn core, design failure notes |
