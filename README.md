# zaptrace-cap

zaptrace-cap is a capacitance-to-period converter IP for capacitive sensors of 1 to 300 pF. It is a
throttled charge-transfer relaxation oscillator on IHP SG13G2 sg13_hv devices, running from 3.0 to
3.6 V over -40 to 125 C. The sensor's own charge is pumped into an integrator, and negative feedback
limits the transfer current so that the integrator never overloads. A microcontroller reads three
periods per frame from OUT (offset, reference, sensor) and forms M = (Tx - Toff)/(Tref - Toff) =
Cx/Cref. The front end follows "Features and Design Constraints for an Optimized SC Front-End Circuit
for Capacitive Sensors With a Wide Dynamic Range" (Heidary and Meijer), Sections II and III and
Appendix A.

This is the first cut: every block is transistors and the whole converter runs at the typical
corner with its sequencer in the loop. zt_core is drawn, and the other blocks are schematics.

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
results. The analog top zaptrace_cap holds zt_core, zt_ota, zt_comp, zt_bias and zt_levelshift.

## Results

Every figure below is from the schematic (these rows do not simulate the drawn core yet) and comes
from one whole run of `.ci/run` on a clean clone (`signoff run signoff/zaptrace.toml` on commit
01a27c8, whose circuits, benches and configuration are those of this release; corners tt: 3.3 V,
27 C; slow: ss, 3.0 V, -40 C, res and cap wcs; fast: ff, 3.6 V, 125 C, res and cap bcs). That run
took 68 minutes on 8 cores and ended SIGNOFF FAIL, because the slow-corner ratio miss was not listed
yet. Every row that it missed now stands in `signoff/pending` with its reason, which makes the
verdict of the same figures SIGNOFF OPEN.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function (frames decoded, M within 2 %) | at least 2 | 3 | 3 | 3 | met |
| ratio error at Cx 2, 10, 100 pF | at most 0.5 % | 0.30, 0.03, 0.39 % | 0.10, 0.04 %, none at 100 pF | 0.22, 0.03, 0.13 % | missed at slow, 100 pF |
| ratio error, 5 mismatch samples at tt | at most 0.5 % | worst 0.45 % | | | met |
| lambda, 5+5 and 75+75 pF | within 200 ppm | +964 ppm, none at 75 pF | +917 ppm, none at 75 pF | +444 ppm, none at 75 pF | missed |
| cable, Cx 10 pF with Cp1 100 pF | at most 0.1 % | 0.026 % | 0.032 % | 0.052 % | met |
| loop phase margin, Cx + Cp1 1 to 400 pF | at least 45 deg | 66.4 deg | 65.2 deg | 68.2 deg | met |
| OTA phase margin, C_S 8 to 320 pF | at least 45 deg | 60.0 deg | 61.3 deg | 58.8 deg | met |
| jitter over a chopper cycle at 10 pF (estimate from .noise) | at most 50 ppm | 25.7 ppm | 22.7 ppm | 30.8 ppm | met |
| supply current at tt | at most 400 uA | 131 uA | | | met |
| reset test of the sequencer (Icarus) | 0 unknown outputs | 0 | | | met |
| model period, logic bench, OpenROAD flow | | | | | not built yet |

"None" means that the run gave no value. At the slow corner with 100 pF, OUT repeats
intervals of 162, 20, 122 and 429 us where 20, 20, 122 and about 630 us are expected: the
sensor channel ends a period early and its last transfer spills into the offset channel, so
the decoder finds no valid frame. An outside-CI run at 300 pF showed the same pattern and
traced it to extra comparator toggles during the falling transfers; at this point the cause
has not been traced yet. The runs at the lightest and heaviest loads and at the points that the
design review named are in `doc/first_cut_runs.rst`.

## Tools

The project needs these on the machine: ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice), Python 3.11 with
numpy and pytest, GNU make, and `signoff`, the sign-off command installed on this machine. signoff
judges every row of the specification over the corners and prints a verdict as its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of what is not met or not built yet.

## Use

Run the whole converter at the typical corner (Cx 10 pF, Cref 15 pF, Coff 0). It builds the
sequencer's library, simulates a start-up and three frames, and prints M and the frame intervals:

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
| cells/ | one SPICE subcircuit a file: zt_clamp, zt_selector, zt_xfer, zt_core, zt_ota, zt_comp, zt_bias, zt_levelshift, zaptrace_cap |
| rtl/ | the sequencer, its d_cosim wrapper and its reset testbench |
| benches/ | ngspice decks of the sign-off benches and the digital side that every transient bench uses |
| signoff/ | the sign-off configurations (zaptrace, zt_core), the locked limits and the pending list |
| zaptrace/ | gm/ID tables, sizing scripts, period extraction, M and lambda |
| layout/ | the KLayout script that draws zt_core, and the one that draws its picture |
| tests/ | Python tests; tests/cases/ holds their inputs |
| doc/ | porting note, design review, first-cut runs, drawn core, design failure notes |
