Cell template
=============

Every row cell of clatchgen sits on the site ``clatch_site``, 0.48 um wide and 30.24 um tall. The width is one
Metal2 pitch and the height is eight CoreSite rows of the kit's standard cells, so CML rows and CMOS rows share one
placement grid. The numbers below live in ``template/cml.yaml``, which the generator, the benches and this page read.
Values marked provisional are first choices that hold for the CML buffers. The template study, which is not done yet,
will fix them.

Rails and pins
--------------

.. list-table::
   :header-rows: 1

   * - item
     - value
     - status
   * - VCC rail
     - Metal1, 3.0 um wide, centred on the top edge
     - provisional
   * - VEE rail
     - Metal1, 3.0 um wide, centred on the bottom edge, with a contacted ptap1 row under it
     - provisional
   * - VREF rail
     - Metal3, 1.0 um wide, centre 4.0 um above the bottom edge, full width
     - provisional
   * - signal pins
     - Metal2 stubs 0.26 um wide and 1.6 um long, centred on the kit's Metal2 tracks (pitch 0.48 um, offset 0)
     - provisional
   * - guard
     - a contacted ptap1 ring, 0.6 um wide, around the HBT row, tied to VEE through the row under the VEE rail
     - provisional

The rails are centred on the cell edges, so a flipped row shares them with its neighbour. The VEE rail carries the
tail currents of a row between the vertical TopMetal1 straps of the block, whose pitch the block's power grid will
set. The true and complement members of a pair sit on adjacent Metal2 tracks, just left and right of the pair's
centre line, so the router reaches both the same way. Input pins lie between the VEE and VREF rails, and output pins
lie above the guard ring, joined to the wide collector risers that carry the tail current to the loads.

The npn13G2 devices of a cell stand in one row. Next to each other their own substrate ties coincide, which the
layout rules allow (section 6.1.3, rule npnG2.f). The guard ring touches the outer ties of the row and takes their
pSD enclosure of 0.20 um (rule npnG2.c). The rule is held in ``rules/document.csv`` because neither of the kit's rule
files carries it.

Supply and currents
-------------------

The supply is 3.0 V between VCC and VEE, with 2.85 V and 3.15 V as its ends. The unit tail is 1.0 mA, so
``clatch_buf_1`` runs one unit and ``clatch_buf_2`` two. The loads are rppd, because its temperature coefficient of
170 ppm/K keeps the swing nearly flat, and they set a nominal single-ended swing of 0.30 V. The degeneration voltage
is 0.30 V, so the unit tail resistor matches the loads.

Until the bias cell is built, the benches and the sign-off fixture feed VREF from a reference branch: an ideal 1 mA
into a diode-connected npn13G2 (Nx=1) over the unit tail resistor. Every unit tail mirrors that current.

Electromigration
----------------

Widths and cut arrays on the tail current path come from the process specification, section "Maximum Current
Densities": Metal1 1 mA/um, Metal2 and Metal3 2 mA/um, 0.3 mA per contact and 0.4 mA per via. Each path is sized
for its nominal tail current times 1.35, the largest tail over all corners with a resistor-referenced mirror, and
times a margin of 2. The specification's limits hold for 11 years at 105 C. At 125 C, Black's law with an activation
energy near 0.9 eV and a current exponent of 2 shortens that life about four times, and halving the current density
wins it back. The margin is therefore 2.

The generator stops when an array cannot hold the cuts that its current needs, naming the place.

Headroom
--------

Every HBT must keep its VCE between 0.45 V and the model card's ``vce_max`` of 1.6 V. In the buffers the stack
diode places two VBE above every tail, as in the latches. The table gives the VCE of each HBT from the sign-off run
of ``benches/headroom.sp`` on the extracted buffers (``signoff run signoff/clatchgen.toml``, 2026-12-19), where each
buffer was simulated in both input states. The two buffers agree within 2 mV, so one set of columns serves both.

.. list-table::
   :header-rows: 1

   * - corner
     - pair, on side
     - pair, off side
     - stack diode
     - tail
   * - tt, 3.0 V, 27 C
     - 0.585
     - 0.880
     - 0.877
     - 0.947
   * - slow, 2.85 V, 125 C
     - 0.499
     - 0.816
     - 0.814
     - 0.898
   * - tt, 3.15 V, 150 C
     - 0.480
     - 0.779
     - 0.777
     - 1.293
   * - slow, 3.15 V, 150 C
     - 0.476
     - 0.796
     - 0.793
     - 1.236
   * - tt, 2.85 V, -40 C
     - 0.636
     - 0.929
     - 0.927
     - 0.700

The highest VCE is the tail's at 3.15 V and 150 C, because the reference holds the tail current while VBE falls. The
lowest is the conducting pair transistor when hot, one VBE less the swing. Results at 150 C lie outside the models'
qualified range of -40 C to 125 C.
