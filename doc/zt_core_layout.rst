Drawn core
==========

zt_core (the four clamps, the selector and the transfer stage) is drawn by ``layout/zt_core.py``,
one KLayout script that places the kit's PCells from the SG13_dev library (nmosHV, pmosHV,
rppd, rhigh, cmim, ptap1, ntap1) and wires them on tracks that the script assigns by hand.
``make layout`` runs it and writes ``build/gds/zt_core.gds``, which is never committed. The core is
signed off on its own by ``signoff/zt_core.toml`` (kind analog): the kit's DRC deck, LVS by
Magic and netgen against the schematics, and the extracted pin-capacitance rows.

.. image:: zt_core.png

The picture was drawn by ``make layout-png`` (``layout/zt_core_png.py``, which marks the PNG
as generated) from the GDS that the script writes at this revision (the drawn layout, not an
extraction). The block is 196.6 um by 122.5 um (24,084 um2).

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
- The transfer stage shares the legs' NMOS tap strip. Its PMOS row is deeper (for the 12 um
  fingers of the tail, M1p and M5p) and has a second tap strip along the channel, to keep every
  PMOS within 20 um of a tap. M5p stands at the left end of the row, next to a bay of eight
  Metal4 columns that bring the resistors' nets down to the channel.
- The six resistors lie in one field above the PMOS row: R5p, R5, and the soft start's Rss and
  R2 of each half. Each resistor is cut into an even number of straight strips of equal length
  (R5p 4 x 96 um, R5 4 x 72 um, Rss 2 x 90 um, R2 4 x 100 um), joined in series by Metal1 at
  alternate ends, so every resistor's two ends sit on the field's left side. R5p's VDDA end
  drops straight onto the tap strip and its other end goes across to M5p's source.
- The three MIM capacitors sit below the NMOS row: Cssp, Cssn and then Cd. The bottom plates of
  Cssn and Cd reach the NMOS tap strip by a Metal5 tab. Cssp's bottom plate is on VDDA, so its
  tab is a Metal5 column that crosses the NMOS row and the channel to the tap strip along the
  channel.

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
more name in ``XFER_NETS``, a new resistor one more chain in the field, and a new capacitor one
more ``mim()`` call. The script stops with an error if two tracks overlap or if Metal4 columns
of two nets meet. A capacitor's top-plate column takes the first free place to the right of the
capacitor's centre.

LVS merges the strips of a resistor in series and compares the sum with the schematic's length.
Each extra strip adds a pair of contact heads, which by the PCells' own figures raises R5 by
0.28 %, R5p by 0.21 % and the rhigh resistors by less than 0.1 %.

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
bcs), with the planted layout fault of the configuration included. That run ended SIGNOFF
PASS in 17 s.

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
   * - LVS, Magic and netgen (64 devices and 17 ports after merging)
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
net and SNS or S. To see that the bench finds a coupling where one is drawn, we added a Metal2
wire on DREF across the sense clamp's tracks, outside the committed script and on the earlier
drawing of this core (before the soft start). Magic then gave 0.108 fF to S and 0.020 fF to
SNS, and the bench read 0.139 fF for C(DREF-SNS) at tt. That test was not repeated on the
present drawing.

In the extraction of the run above, the legs' couplings to DRV agree within 2 aF. Their inner
nodes (DOFF_I and so on) differ by up to 0.29 fF in their capacitance to VSS and 0.21 fF to
VDDA. DREF_I differs most, likely because the sense clamp's VDDA link runs beside the DREF leg
only. This capacitance loads DRV or a grounded pin, not S.

Planted fault
-------------

The configuration plants one layout fault in a copy of the project: a patch that drops the
Via1 at the foot of R5p's Metal2 strap to the PMOS tap strip, after which the GDS is remade.
LVS must fail on it. In the run above it did, with one net more in the layout than in the
schematic (R5p's VDDA end left open).
