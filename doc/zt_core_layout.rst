Drawn core
==========

zt_core (the four clamps, the selector and the transfer stage) is drawn by ``layout/zt_core.py``,
one KLayout script that places the kit's PCells from the SG13_dev library (nmosHV, pmosHV,
rppd, cmim, ptap1, ntap1) and wires them on tracks that the script assigns by hand. ``make
layout`` runs it and writes ``build/gds/zt_core.gds``, which is never committed. The core is
signed off on its own by ``signoff/zt_core.toml`` (kind analog): the kit's DRC deck, LVS by
Magic and netgen against the schematics, and the extracted pin-capacitance rows.

.. image:: zt_core.png

The picture was drawn by ``make layout-png`` from the GDS that the script writes (the drawn
layout, not an extraction). The block is 212.5 um by 105.5 um (22,427 um2).

Floorplan
---------

The devices stand in rows on both sides of a horizontal routing channel. NMOS rows lie below
the channel and PMOS rows above it, each with its tap strip on the far side, so every device
faces the channel with its drain and gate. From left to right the rows hold the three drive
legs and then the transfer stage.

- Each drive leg (DOFF, DREF, DX) is a clamp (rppd, ggNMOS, ggPMOS) and the selector's leg for
  that pin (inverter, transmission gate, grounding switch). The three legs are exact copies at a
  pitch of 26 um, and their four local nets use the same four tracks.
- The sense clamp sits below the legs on the DREF leg's axis, with its own small channel. It
  lies more than Magic's 8 um coupling halo away from every drive net, so the DOFF and DX legs
  are its mirror images in position and no leg couples to SNS or S at all.
- The transfer stage shares the legs' NMOS tap strip. Its PMOS row is deeper (for the 24 um
  fingers of M5p and the tail) and has a second tap strip along the channel, to keep every
  PMOS within 20 um of a tap. The two 192 um rppd (R5, R5p) run straight along the top, and
  the delay capacitor Cd sits below the NMOS row.

Wiring
------

Inside a device we use Metal1: sources joined below the fingers, drains above, gates by a poly
bar with its contact beside the drain bar. A source on the row's supply runs straight to the
tap strip. Every other terminal goes to its net's Metal3 track in the channel, by a Metal2 stub
from an NMOS row below or a Metal4 stub from a PMOS row above, so stubs of the two rows never
meet. Every net has its own track, except that the legs' local nets and the transfer stage's
nets share numbered tracks where they do not overlap (the script checks this). Ports are
labelled on their Metal3 tracks.

A new transfer-stage device is one more line in ``XFER_PMOS`` or ``XFER_NMOS``, a new net one
more name in ``XFER_NETS``, and a new capacitor one more ``mim()`` call. The script stops with
an error if two tracks overlap or if the PMOS row runs into M5p.

For LVS and extraction, ``zaptrace.unloaded`` writes copies of the four schematics without their
estimated wire loads into ``build/schematic``, since a drawn block has real wiring instead.
The models configuration still simulates the schematic core, with its wire loads.

Pin capacitance
---------------

The bench ``benches/pin_cap.sp`` runs an .ac at 1 MHz on the extracted core (capacitance only).
Every drive pin sits at VSS and SNS and S at VDDA/2, as on the integrator's virtual ground, each
fed through 100 Ohm. For
each pin in turn, its select line is set high, 1 V of test signal is put on the pin (the
transmission gate takes DRV with it), and the imaginary part of the current into the SNS and S
sources gives C(pin-SNS). A 5 fF bench capacitor from a pin of the bench's own is measured the
same way first, and the bench prints no figure unless it reads back within 1 %.

The table holds the figures of ``signoff run signoff/zt_core.toml`` (extracted layout; tt:
3.3 V, 27 C; slow: ss, 3.0 V, -40 C, res and cap wcs; fast: ff, 3.6 V, 125 C, res and cap
bcs). That run ended SIGNOFF PASS in 18 s.

.. list-table::
   :header-rows: 1
   :widths: 40 20 13 13 14

   * - Check or row
     - Limit
     - tt
     - slow
     - fast
   * - DRC, the kit's KLayout deck
     - no violation
     - 0
     -
     -
   * - LVS, Magic and netgen (73 devices, 38 nets after merging)
     - match
     - match
     -
     -
   * - C(DX-SNS) - C(DOFF-SNS)
     - within 2 fF
     - 0 fF
     - 0 fF
     - 0 fF
   * - C(DREF-SNS) - C(DOFF-SNS)
     - within 2 fF
     - 0 fF
     - 0 fF
     - 0 fF
   * - known 5 fF, read back
     - within 1 %
     - 5.000 fF
     - 5.000 fF
     - 5.000 fF

Each C(pin-SNS) itself is 0, because the extracted netlist holds no capacitor between a drive
net and SNS or S. To see that the bench finds a coupling where one is drawn, we added (outside
the committed script) a Metal2 wire on DREF across the sense clamp's tracks: Magic then gave
0.108 fF to S and 0.020 fF to SNS, and the bench read 0.139 fF for C(DREF-SNS) at tt.

In the same extraction, the legs' couplings to DRV agree within 2.2 aF. Their inner nodes
(DOFF_I and so on) differ by up to 0.31 fF in their capacitance to VSS and VDDA, because the
supply connections of the sense clamp, R5 and Cd each pass near one leg only. This capacitance
loads DRV or a grounded pin, not S.
