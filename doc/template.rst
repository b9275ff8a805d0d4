Cell template
=============

Every row cell of clatchgen sits on the site ``clatch_site``, 0.48 um wide and 22.68 um tall. The numbers on this
page live in ``template/cml.yaml``, which the generator, the benches and the checks read. Each is given with its
reason and the run that supports it. The runs named here were made on 2026-12-20 from the tree that carries this
page: ``make sweep`` (``signoff run signoff/sweep.toml --only spec`` and ``clatchgen sweep``, page
``doc/studies/sweep.rst``), ``make chain`` (``signoff sim signoff/clatchgen.toml chain --corner tt``),
``clatchgen budget``, ``clatchgen guard`` and ``signoff extract signoff/clatchgen.toml``.

clatchgen reads the template before it draws or writes anything, and stops with the key named when a value is
missing, unknown or of the wrong kind. Each length in um must lie on the manufacturing grid of the rule table
(5 nm). The generator halves the site width, the rail widths and the pin width, because the rails and the pin stubs
are centred and the pin tracks stand either side of the cell's centre line, so you must give these in multiples of
10 nm. It routes on tracks half a pin pitch apart, with wire pieces that reach half a track either side, so the pin
pitch must be a multiple of 20 nm. ``power.rows_per_rail`` and the counts of the toggle section must be whole
numbers, and ``supply.low`` must lie under ``supply.nominal``.

Site and floor plan
-------------------

The site is one Metal2 pitch wide, so every cell is a whole number of tracks wide. Its height is six rows of the
kit's CoreSite (3.78 um), so CML rows and CMOS rows share one placement grid. Six rows are the fewest that hold the
HBT row, the loads inside its guard ring and a Metal1 space under the VCC rail. Five rows (18.9 um) would put the
top of the ring at 18.455 um, past the VCC rail's lower edge at 17.4 um.

From the bottom up a cell holds the VEE rail with its substrate tie row, the VREF rail, the input pins, the HBT row
(stack diode, pair, tail) and the loads. Each load stands inside the guard ring right over its collector, so the
collector's Metal1 runs straight into the load's lower head and the outputs carry no Metal2 and no vias. VCC comes
down to the upper heads on Metal2 straps across the ring's top side, and VCC is no signal, so the straps' length
costs no delay. The tail resistor stands to the right of the ring and hangs from the tail emitter toward VEE. The
pair is centred on the cell.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - site
     - ``clatch_site``, 0.48 um by 22.68 um
     - one Metal2 pitch, six CoreSite rows
   * - VCC rail
     - Metal1, 3.0 um wide, centred on the top edge
     - the power budget below
   * - VEE rail
     - Metal1, 3.0 um wide, centred on the bottom edge, over a contacted ptap1 tie row
     - the power budget and the guard policy below
   * - VREF rail
     - Metal3, 1.0 um wide, centred 4.0 um above the bottom edge (3.5 um to 4.5 um), full width
     - a track of its own that no signal pin crosses, joined by abutment
   * - signal pins
     - Metal2 stubs 0.26 um wide and 1.6 um long, the true pin 0.24 um left and the complement 0.24 um right of the
       cell's centre line
     - the router reaches both members of a pair the same way
   * - current-carrying wires
     - 2.7 um of Metal1 and 1.35 um of Metal2 and Metal3 for each mA of tail (5.4 um and 2.7 um in ``clatch_buf_2``),
       with via arrays of as many cuts as the current needs
     - the electromigration budget of the tail current, which the router applies to every net that carries it

The rails are centred on the cell edges, so a flipped row shares them with its neighbour. Every cell is an odd
number of pitches wide (``clatch_buf_1`` 55, ``clatch_buf_2`` 85), so its centre line falls midway between two
Metal2 tracks and every pair sits on the same two tracks. Inputs and outputs share those tracks at different heights.
The generator puts the two pins of a pair end to end where the wiring leaves room, so that their stubs do not run
side by side, and side by side where it does not. A cell is also at least as wide as its tail current over the row
current budget below, 40.8 um for the 2 mA of ``clatch_buf_2``.

.. list-table:: Pins of ``clatch_buf_1``
   :header-rows: 1

   * - pin
     - offset from the centre line
     - height
   * - A
     - -0.24 um
     - 6.24 um to 7.84 um
   * - A_N
     - +0.24 um
     - 8.16 um to 9.76 um
   * - Y
     - -0.24 um
     - 10.8 um to 12.4 um
   * - Y_N
     - +0.24 um
     - 12.72 um to 14.32 um

The fills ``clatch_fill_1``, ``clatch_fill_2`` and ``clatch_fill_4`` close the gaps that placement leaves in a row.
They hold no device. Each draws the three rails as every cell does, and the two wider ones also draw the contacted tie
row under VEE. Their LEF class is ``CORE SPACER``, which OpenROAD's ``filler_placement`` and ``remove_fillers`` look
for. The tie row's Activ stands 0.2 um in from each cell edge, so it is 0.4 um narrower than the fill. It must be at
least 0.30 um wide, which is one Cont (Cnt.a, 0.16 um) with its Activ enclosure (Cnt.c, 0.07 um) on each side. Act.a
(0.15 um) and Act.d (0.122 um2 over the 1.1 um tall row) ask for less. A fill therefore holds the tie row from
0.70 um up, and the generator takes that width from the rule table. One site would leave 0.08 um of Activ, so
``clatch_fill_1`` carries the rails only. The cut counts below are those that ``clatchgen layout`` draws.

.. list-table:: Fills
   :header-rows: 1

   * - fill
     - width
     - tie row
   * - ``clatch_fill_1``
     - 0.48 um, one site
     - none
   * - ``clatch_fill_2``
     - 0.96 um, two sites
     - 0.56 um of Activ, one column of 3 Cont
   * - ``clatch_fill_4``
     - 1.92 um, four sites
     - 1.52 um of Activ, four columns of 3 Cont

In Liberty a fill has its VCC and VEE pg_pins, ``is_filler_cell`` and VREF as a bias pin. VREF reaches no device
in the schematic, so its direction is inout and its capacitance zero. ``signoff run signoff/clatchgen.toml --only
drc,lvs,lef,original,abutment`` passes the three fills in drc, lvs, lef and abutment. The original check leaves
them out, because it does not compare cells that hold no device.

Supply, swing and bias
----------------------

The supply is 3.0 V between VCC and VEE, with 2.85 V and 3.15 V as its ends. The unit tail is 1.0 mA, so
``clatch_buf_1`` runs one unit and ``clatch_buf_2`` two. The loads are rppd, because its temperature coefficient of
170 ppm/K keeps the swing nearly flat. A load of ``clatch_buf_1`` is w=3.02u l=2.995u, 280.0 ohm at tt and 27 C
(ngspice operating point), and the loads of ``clatch_buf_2`` are w=6.08u l=3.01u, 139.98 ohm. Every tail resistor under
a pair matches the loads, so the degeneration voltage equals the swing. The level shift's sinks take 1.5 loads,
because a bleed shares their followers' current (doc/latches.rst, section Sink headroom).

A conducting pair transistor sits at one VBE less the swing, whatever the supply, so the swing has a window. It must
be at least 0.25 V (the specification's swing row), and at most the lowest VBE of a conducting pair transistor less
the 0.45 V floor. That VBE is lowest at hbt bcs, res wcs, 150 C and 3.15 V, where the sweep gives 0.7600 V for the
conducting pair transistor of ``clatch_buf_2`` (VCE 0.4697 V plus its swing 0.2903 V), so the window is 0.25 V to
0.3100 V. The nominal swing is 0.28 V, which leaves 30 mV to the floor and 30 mV to the ceiling.

The bias holds the swing rather than the current. The bias cell ``clatch_vref_1`` (doc/bias.rst) sets VREF one unit
tail's VBE above about 0.28 V, so every unit tail drops 0.28 V across its degeneration and carries 0.28 V over a load.
The tail then follows the loads' sheet resistance and temperature, and the swing stays near 0.28 V. The bias cell
feeds every bench and the fixture of the logic checks, and the bias rows of ``signoff/headroom.toml`` hold the result
at both CI corners and over the sweep, but for ``swing_low`` in the one state named in the table.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst over the sweep
   * - ``swing_low``, ``swing_high``
     - 0.266 V to 0.294 V (nominal 0.28 V, plus or minus 5%)
     - 0.2611 V (hbt wcs, res bcs, 150 C, 2.85 V), missed by a latch holding against the opposite D (doc/latches.rst,
       section Headroom and swing), to 0.2916 V (hbt bcs, res wcs, 27 C, 3.15 V)
   * - ``tail_follow_low``, ``tail_follow_high``
     - 0.9 to 1.1 of the current that 0.28 V drives through a lone load at the same corner
     - 0.9620 to 1.0692
   * - ``vref_base``
     - at most 6.0 uA of VREF current per mA of tail
     - 5.133 uA (hbt wcs, res bcs, 150 C, 2.85 V)

Headroom
--------

Every conducting HBT must keep its VCE between 0.45 V and 1.6 V, the model card's ``vce_max`` and the typical
BVCEO of the process specification (section "Bipolar Parameters"). The floor applies to HBTs that carry at least 5%
of the unit tail. An idle HBT, such as the off side of a pair or the idle upper pair of a latch, gets a figure of its
own and is not held to the floor. The 1.4 V minimum BVCEO is a stretch row.

Each device role of the library has a prototype stage in ``benches/template/``, simulated on its schematic by the
bench ``roles`` of the sweep, biased by ``clatch_vref_1``. These prototypes fixed the topology that the latches, the
level shift and the output buffer use. The reference mirror prototype takes its reference current from an ideal
mirror and stays as the study that chose the collector diode of the beta helper; the bias cell itself departs from
it (doc/bias.rst). The level shift departs from the follower prototype by a bleed resistor on each sink's collector,
which keeps its sinks under the limit when the bias is trimmed down (doc/latches.rst, section Sink headroom). The
cells themselves are judged on their extracted netlists by ``benches/headroom.sp``.

.. list-table::
   :header-rows: 1

   * - role
     - topology
     - highest VCE
     - lowest VCE, conducting
     - idle HBTs
   * - buffer (``clatch_buf_1``, ``clatch_buf_2``, extracted)
     - one-level pair at L0 on a stack diode of the tail's Nx
     - 1.3415 V, tail
     - 0.4697 V, on-side pair
     - 0.7579 V (3.15 V in place of 2.85 V)
   * - buffer stage prototype
     - as the buffers
     - 1.3414 V, tail
     - 0.4704 V, on-side pair
     - 0.7568 V (2.85 V)
   * - latch stage
     - data and holding pairs at L0 on a clock pair at L1, tail and degeneration directly below
     - 1.3417 V, tail
     - 0.4718 V, holding pair
     - 0.1848 V, idle holding pair
   * - emitter follower, L0 to L1
     - Nx 1 follower at one unit, npn13G2 sink on VREF with 2 2/3 loads of level-shift resistor in its collector
     - 1.3259 V, sink
     - 0.5968 V, sink with the input low (hbt wcs, res wcs, -40 C, 2.85 V)
     - none
   * - Vref mirror
     - reference device with two loads in its collector, beta helper with a diode-connected npn13G2 in its
       collector, a bleed of four loads
     - 1.3588 V, beta helper
     - 0.6658 V, beta helper (hbt wcs, res bcs, -40 C, 2.85 V)
     - none
   * - output pair from followers
     - Nx 1 pair at L1, a diode-connected npn13G2 in each collector
     - 1.3392 V, tail
     - 0.4732 V, on-side pair
     - 0.4756 V, off-side collector diode

Unless the table says otherwise, every highest and lowest value falls at hbt bcs, res wcs, 150 C and 3.15 V, which
lies outside the models' qualified range of -40 C to 125 C. Inside that range the buffers' worst values are 1.2968 V
and 0.4913 V, both at 125 C and 3.15 V. The latch prototype's output swing stays between 0.2723 V and 0.2904 V.
``doc/studies/sweep.rst`` gives every point.

The highest VCE belongs to the tails and the helper, because the bias holds the tail current while VBE falls when
hot. The lowest belongs to a conducting pair transistor when hot, one VBE less the swing. Each topology choice keeps a
device that would otherwise pass the limit inside it:

* A one-level tail would see the supply less one VBE and the degeneration, about 1.84 V at tt, so the buffer puts a
  stack diode between the pair's emitters and the tail.
* A follower's current sink would see 1.62 V to 2.11 V, so its collector takes a level-shift resistor. With
  2 1/2 loads it reached 1.4004 V, just over the stretch limit, so it takes 2 2/3.
* The reference device would see two VBE, 1.91 V when cold, and takes a collector resistor. The beta helper would see
  the supply less VREF, up to 2.12 V, and takes a diode in its collector. Its bleed of at least 0.8 mA is about eight
  times the base current of 16 unit tails at the lowest beta of the sweep (about 176 at hbt wcs and 150 C).
* A pair driven from followers would see two VBE on its off side, so each collector takes a diode.
* The latch's clock pair arrives at L1 and sees about one VBE, and its tail sees the supply less two VBE and the
  degeneration drop, 1.04 V to 1.35 V, with no stack diode.
* A reading pair keeps at least the buffer's current density, so an Nx 2 reading pair takes an Nx 2 tail.

The tightest margins are 20 mV to 23 mV to the floor, on the conducting pair transistors of the buffer, the latch and
the output pair at 150 C and 3.15 V. The level shift and the bias cell have tables of their own in doc/latches.rst and
doc/bias.rst.

Power rails
-----------

A block feeds its rows from vertical TopMetal1 straps, because the kit's Metal5 is horizontal and cannot cross the
rows. The straps are 3.4 um wide and stand 10.08 um apart (21 sites), VCC and VEE alternating half a pitch apart.
Every um of row draws at most 0.05 mA, which holds the densest cell today, because the generator widens a cell until
its tails draw no more (``clatch_buf_2``, 2 mA over 40.8 um, 0.049 mA/um). Flipped rows share each rail, so a rail
takes two rows' current, and at a strap it carries half a pitch of it from each side, 0.504 mA. The electromigration
budget below (1 mA/um on Metal1, times the tail spread of 1.35 and the 125 C margin of 2) needs a rail 1.36 um wide,
and the rails are 3.0 um.

The current comes down from a strap to its rail through a stack of vias, Via1 to Via4 and TopVia1, and the stack
carries a whole pitch of both rows, 1.008 mA. With the spread and the margin that is 2.72 mA, which needs 7 cuts on
each of Via1 to Via4 at 0.4 mA and 2 TopVia1 cuts at 1.4 mA (the technology LEF's current limits). The drop is
counted at the technology LEF's high cut resistances, 20 ohm a Via1 to Via4 cut and 4 ohm a TopVia1 cut. In the block of ``make block``, pdngen puts
42 cuts on each of Via1 to Via4 (6 by 7 at the 0.29 um space of a large array) and 9 TopVia1 cuts (3 by 3) where a
3.4 um strap crosses a 3.0 um rail, which is 4 x 20 / 42 + 4 / 9 = 2.349 ohm and 2.368 mV. The drop along the rail
peaks midway between two stacks at j r L^2 / 8. With Metal1 at 0.135 ohm per square (the kit's technology LEF) a
3.0 um rail has 0.045 ohm/um, and the two rows' 0.1 mA/um give at most 0.057 mV over a whole pitch. The limit on the
stack and the rail together is 2.8 mV, one percent of the swing, because a drop on VCC shifts the levels between
driving and receiving cells and a drop on VEE moves the tails. At the 20.16 um pitch of the first plan, the same
stack carried 2.016 mA and dropped 4.7 mV, so the pitch was halved. A rail end must lie within half a pitch of a
stack of its own net, so that no end run carries more than a stack's share. ``clatchgen budget --routed`` reads the
routed DEF of a block and checks every stack's cuts against the current of its own share of the rail, the stack's
and the rail's drop, and the run from each rail end to the nearest stack.

VREF runs along a row from the bias cell at one end and feeds the tails' bases. The sweep's largest base current is
5.23 uA per mA of tail (row ``vref_base``, limit 6.0), so a row of 0.05 mA/um draws at most 0.3 uA/um. On the 1.0 um
Metal3 rail (0.103 ohm per square) a 400 um row drops j r L^2 / 2 = 2.47 mV at its far end, under the 2.8 mV limit.
A degenerated tail moves by the drop over the degeneration voltage plus VT, so the far tails run 0.81% low. A second
simulation of ``clatch_buf_1`` with its VREF lowered by that drop gives 0.73% (``tests/test_budget.py``). A longer
row needs the bias cell in its middle or a second bias cell. VREF takes no capacitor beyond the cells' bases and its
own rail, because the bias cell's loop has no compensation for one: 2 pF on VREF oscillates at hbt bcs, res wcs,
-40 C and 3.15 V (doc/bias.rst, section Circuit).

``clatchgen budget`` checks these numbers on every build, and checks that no library cell draws more than 0.05 mA per
um of its width.

Guard policy
------------

Every npn13G2 group of a cell stands inside a closed ring of contacted ptap1 (Activ inside pSD) at least 0.6 um wide,
covered by Metal1 along its whole length and joined to the tie row under the VEE rail. The tie row runs the cell's
whole width, at most 0.2 um in from each edge (npnG2.c, so the pSD that stops at the edge encloses it as it does an
npn13G2's own tie). Every ring side and the tie row is full of Cont: no gap between neighbouring cuts or lines of
cuts and no end or side of a run may leave room for one more cut. A gap must stay under Cnt.a plus twice Cnt.b
(0.52 um), and the first cut or line of a run must stand within 0.405 um of its end or side. The generator puts a
cut in each top corner of a ring, spreads the cuts between at no less than the least pitch, and starts each side a
cut space above the tie row's cuts. Both buffers show gaps of at most 0.185 um and ends of at most 0.22 um.

The policy lies well inside the latch-up rules of the SG13G2 Layout Rules, section 7.2, where LU.d1 lets the Activ of
a substrate tie reach 6 um past its Cont and LU.b keeps every N+ Activ within 20 um of a substrate tie.
``clatchgen guard`` checks every ring and tie row of every built cell in ``make test`` and names the place of any
missing cut.

Electromigration
----------------

Widths and cut arrays on the tail current path come from the process specification, section "Maximum Current
Densities": Metal1 1 mA/um, Metal2 and Metal3 2 mA/um, 0.3 mA per contact and 0.4 mA per via. Each path is sized
for its nominal tail current times 1.35, the spread that a resistor-referenced mirror allowed, and times a margin of 2.
With the bias that follows the sheet resistance the sweep's largest tail is 1.11 mA per unit (hbt and res bcs), so
1.35 keeps room for the bias cell. The specification's limits hold for 11 years at 105 C. At 125 C, Black's law with an
activation energy near 0.9 eV and a current exponent of 2 shortens that life about four times, and halving the
current density wins it back. The margin is therefore 2.

Each rppd head holds one row of contacts, because rule Rppd.c fixes the space from SalBlock to Cont, so a 1 mA load
is at least as wide as its nine contacts (3.02 um). The generator also holds every resistor body to the kit's own
PCell limits, 1.2 mA per um of rppd width and 2.0 mA per um of rsil width (its technology parameters
``rppdG2_ipspec`` and ``rsil_ipspec``), with the same spread and margin. A 1 mA rppd load needs 2.25 um for that, so
today the contacts set the width.

The generator stops when an array cannot hold the cuts that its current needs, naming the place.

Delay
-----

The layout's cost in speed is measured on a chain of five ``clatch_buf_1`` at fanout one, run at tt on the schematic
and on the netlist that ``signoff extract`` writes. The mean stage delay of the inner stages is taken over both edges
at the differential crossing and, as a second route, between single-ended midpoints. ``signoff run`` holds the
crossing ratio to at most 1.25 (row ``chain_ratio``).

.. list-table::
   :header-rows: 1

   * - floor plan
     - schematic
     - extracted
     - ratio, crossing
     - ratio, midpoints
   * - 30.24 um tall, loads under the VCC rail (the previous layout, through ``benches/chain/chain.py``)
     - 2.865 ps
     - 4.264 ps
     - 1.488
     - 1.487
   * - 22.68 um tall, loads over their collectors, drawn by the template study's own builder
     - 2.750 ps
     - 3.254 ps
     - 1.183
     - 1.173
   * - the same floor plan, drawn by the general generator and its router (``make chain``)
     - 2.750 ps
     - 3.270 ps
     - 1.189
     - 1.180

The wiring capacitance of each signal net, summed over the extracted coupling capacitors, fell as follows.

.. list-table::
   :header-rows: 1

   * - net
     - ``clatch_buf_1`` before
     - ``clatch_buf_1`` now
     - ``clatch_buf_2`` before
     - ``clatch_buf_2`` now
   * - A
     - 1.772 fF
     - 0.773 fF
     - 2.098 fF
     - 1.093 fF
   * - A_N
     - 1.543 fF
     - 0.788 fF
     - 1.916 fF
     - 1.087 fF
   * - Y
     - 4.381 fF
     - 1.719 fF
     - 8.746 fF
     - 2.822 fF
   * - Y_N
     - 4.815 fF
     - 1.744 fF
     - 9.523 fF
     - 2.855 fF

The general generator, which replaced the study's own builder, draws the same floor plan with its router. Extracted
by ``signoff extract`` at the landing of the latches, its ``clatch_buf_1`` has 0.790 fF on A, 1.011 fF on A_N,
1.946 fF on Y and 1.795 fF on Y_N, and its ``clatch_buf_2`` 1.381 fF, 1.291 fF, 3.216 fF and 2.836 fF. Against the
study's layout, the outputs of ``clatch_buf_1`` gain 0.05 fF to 0.23 fF and Y of ``clatch_buf_2`` gains 0.39 fF,
while Y_N stays within 0.02 fF. The chain ratio rises from 1.183 to 1.189, inside its limit.

Characterisation
----------------

``make char`` extracts ``clatch_buf_1``, ``clatch_buf_2``, ``clatch_lshift_1``, ``clatch_latch_sym_1`` and
``clatch_latch_asym_1`` with ``signoff extract``, runs ``clatchgen char`` on those netlists at the Liberty corners tt and slow of ``signoff/clatchgen.limits.toml``, and
writes the views again, so that Liberty carries the tables and Verilog its ``specify`` delays. Each job is one cell,
one corner and one input slew. It carries the bench ``benches/char/arcs.sp``, the cell's netlist, the bias cell
``clatch_vref_1`` and the kit's ``.spiceinit`` as text, runs in a scratch folder of its own with one ngspice thread,
and reads only the kit's model files under the worker's ``PDK_ROOT``. The jobs go to a local process pool of ``-j``
workers (default 2). To spread them over more machines, you pass ``--scheduler ADDRESS`` and the same jobs go to that
Dask distributed scheduler, whose workers need the kit and nothing of the project. An in-process cluster gave the same
24 tables as the pool in 217 s on two workers.

The bench drives A and A_N at once, each between its levels in ``signoff/clatchgen.toml`` (L0, vdd - 0.28 V to vdd),
with the same edge mirrored, and loads Y and Y_N with the same capacitor. This is how the ``arcs`` check of
``signoff run`` drives the cells. Every arc is timed single-ended, from an input's crossing of its own threshold to an
output's crossing at the same share of the levels that the output settles at before and after the edge, and the slew
is taken between the two slew shares of those levels. The crossing of Y - Y_N after that of A - A_N is kept only as the
``crossing_ps`` column of ``build/char/CELL.CORNER.csv``, because the level shift's 60 mV offset between Y and Y_N
moves it by several picoseconds (0.4 ps rising and 3.5 ps falling at tt, against single-ended delays of 1.3 ps to
2.7 ps). Liberty gets arcs from both A and A_N to both outputs, with the same tables, so that a timer can follow
either net of a pair.

.. list-table::
   :header-rows: 1

   * - key of ``char``
     - value
     - reason
   * - ``slews_ps``
     - 4, 8, 16, 32
     - a buffer's own output slew is 4 ps to 9 ps at fanout one
   * - ``loads_pf``
     - 0.002, 0.008, 0.02, 0.05
     - from signoff's own 2 fF through one ``clatch_buf_1`` input with its wire to a long route
   * - ``delay_share``
     - 0.5
     - the usual midpoint
   * - ``slew_low_share``, ``slew_high_share``
     - 0.2, 0.8
     - an output settles as an RC, so 10% and 90% would time mostly its slow end
   * - ``waveform``
     - [[0, 0], [1, 1]]
     - a straight ramp, restated as ``waveform`` under ``[models]`` in ``signoff/clatchgen.toml``
   * - ``settle_ps``
     - 2000
     - signoff takes an output's levels 2 ns after the edge
   * - ``step_ps``
     - 0.5
     - the longest time step, an eighth of the shortest input slew
   * - ``specify_slew``, ``specify_load``
     - 2, 2
     - Verilog takes its delays from the tt tables at 8 ps and 8 fF, about a buffer's own edge at fanout one
   * - ``latch_settle_ps``
     - 300
     - a latch's outputs lie within 0.2 mV of their final levels 200 ps after its edge
   * - ``constraint_slews_ps``
     - 8, 32
     - the clock and data slews of the setup and hold grid, and the clock slews of the pulse width
   * - ``search_steps``
     - 16
     - the most runs of one search past its two bounds
   * - ``search_resolution_ps``
     - 0.5
     - signoff moves a limit by at least 2 ps when it checks it, so the search must close well inside that

clatchgen refuses a grid that is not four rising positive numbers, shares that are not ordered low, delay, high, a
waveform that does not rise from share 0 to share 1, a specify index past the grid, a time step over a quarter of
the shortest slew, a constraint grid that is not two rising positive numbers and a search resolution over 1 ps. ``clatchgen views`` refuses a table whose slew or load lies off the grid, or that lacks a point.

The table below gives the delay from A and the output slew at 8 ps and 8 fF, from ``make char`` on 2026-12-20 (112
jobs, the latches' among them, in 602 s on two workers).

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - Y rise
     - Y fall
     - Y_N rise
     - Y_N fall
   * - ``clatch_buf_1``
     - tt
     - 3.51 ps, 7.65 ps
     - 3.90 ps, 4.10 ps
     - 3.44 ps, 7.82 ps
     - 3.86 ps, 4.06 ps
   * - ``clatch_buf_1``
     - slow
     - 4.24 ps, 8.59 ps
     - 4.78 ps, 4.70 ps
     - 4.14 ps, 8.72 ps
     - 4.73 ps, 4.66 ps
   * - ``clatch_buf_2``
     - tt
     - 2.69 ps, 7.08 ps
     - 3.20 ps, 3.42 ps
     - 2.65 ps, 7.17 ps
     - 3.18 ps, 3.41 ps
   * - ``clatch_buf_2``
     - slow
     - 3.23 ps, 7.80 ps
     - 4.00 ps, 4.05 ps
     - 3.18 ps, 7.86 ps
     - 3.98 ps, 4.03 ps
   * - ``clatch_lshift_1``
     - tt
     - 1.27 ps, 8.31 ps
     - 1.51 ps, 8.53 ps
     - 2.48 ps, 8.76 ps
     - 2.74 ps, 9.07 ps
   * - ``clatch_lshift_1``
     - slow
     - 1.63 ps, 8.38 ps
     - 2.01 ps, 8.76 ps
     - 2.91 ps, 8.96 ps
     - 3.31 ps, 9.59 ps

``signoff run signoff/clatchgen.toml --only liberty,arcs,rebuilt`` on these tables passed every item of the three
cells. Its 240 delay and slew runs lay within 2.9% of the tables and never more than 0.27 ps from them, for example
10.96 ps in the table and 10.98 ps in ngspice for A to Y rising of ``clatch_buf_1`` at tt, 4 ps and 50 fF.

Two routes check one arc. From the output node, the delay of ``clatch_buf_1`` grows by ln 2 R per farad of load and
the 20 to 80% slew by ln 4 R, with R the 280.5 ohm load rppd at tt (the kit's 260 ohm per square over 2.995 um by
3.026 um, and 11.6 ohm of contact at each end). Between 20 fF and 50 fF at 4 ps, the delay grows by 0.975 to 0.997
times that and the slew by 0.974 to 1.074 times (``tests/test_char.py``, on the schematic). The chain bench
(``make chain``, 2026-12-20) gives 3.207 ps for the mean extracted stage between single-ended midpoints, where each
stage drives one ``clatch_buf_1`` input (7.6 fF to 7.9 fF by signoff's charge over swing) with the previous stage's
edges of 4 ps and 8 ps. The tables give a mean of 3.20 ps at 4 ps and 7.8 fF and 3.42 ps at 6 ps.

The kit's npn13G2 model heats itself, and the voltage of its thermal node is the rise in kelvin. From it the CSV
records each device's junction temperature in both input states and the hottest junction of every run. At slow,
every HBT of the three cells runs above the models' 125 C (the tails of the buffers at 134.8 C and 135.5 C, the level
shift's followers at 136.2 C), so every figure at slow is marked extrapolated. At tt the hottest junction is 40.4 C.

Two parts of the views are not built yet (``signoff/pending``). The static supply power and the switching energy are
not characterised, so Liberty carries no ``leakage_power`` or ``internal_power``. Every input capacitance in the pin
statements and both Liberty files is the schematic's at tt. The extracted cells load their drivers more, most at the
latches' D and clock pins and at the slow corner, and are not characterised yet.

Latches
~~~~~~~

``benches/char/latch.sp`` holds the latch between the bias cell and two loads, as ``arcs.sp`` holds a buffer. D and
D_N move together, as do CLK and CLK_N, each between its levels in ``signoff/clatchgen.toml`` (D at L0, CLK at L1).
The latch is transparent while CLK is high. Each delay job is one latch, one corner and one input slew, and makes four
runs at each load:

- D rises or falls with CLK high, which times D and D_N to Q and Q_N.
- CLK rises with D at 1 or at 0, after CLK has fallen and D has turned with the latch closed, which times CLK and
  CLK_N to Q and Q_N.

The edges that lead up to the timed one have a 10 ps slew and stand 100 ps apart. Each CSV row names its side state,
and ``clatchgen views`` keeps the slowest side state at each grid point, because signoff holds a delay to the slowest
state that its ``when`` allows. With the legal pairs of these latches every arc has one side state.

Liberty gets D and D_N to both outputs as combinational arcs, CLK to both outputs as ``rising_edge`` and CLK_N as
``falling_edge``. D carries ``setup_falling`` and ``hold_falling`` against CLK, each with a 2 by 2 table of clock
slew (``index_1``) by data slew (``index_2``) for D rising and falling. CLK carries ``min_pulse_width`` with a
``rise_constraint`` along its own slew, the shortest high pulse that writes D. Verilog takes only the path delays.

Every setup, hold and pulse width is found by its own search on the extracted netlist, at the lightest load of the
delay grid (2 fF), between two gaps of the threshold times that bracket it. The margin of a run is the one that
signoff's ``arcs`` check judges, in shares of the output levels stated for Q and Q_N. At the end of the run every
output must lie within 0.3 of the level it should hold, and in a hold run, where the outputs should stand, neither
may move 0.5 away at any time. The search steps by regula falsi with the Illinois rule and bisects after any step
that does not halve the bracket, because a latch's margin jumps where it stops storing. It keeps the last gap that
works, so the table is at most 0.5 ps past the limit. A search that does not close within its steps, or whose bounds
do not bracket the limit, fails the whole run.

The table below gives the delays and output slews of Q at 8 ps and 8 fF, and the limits at clock and data slews of
8 ps, from ``make char`` on 2026-12-20 (112 jobs of the five cells in 543 s on two workers). A run of the two latches
alone gave the same tables from its 88 jobs in 288 s on two workers. A negative setup means that D may still turn
after the clock edge.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - D to Q rise, fall
     - CLK to Q rise, fall
     - setup D rise, fall
     - hold D rise, fall
     - pulse width
   * - ``clatch_latch_sym_1``
     - tt
     - 7.46 ps, 6.12 ps
     - 9.35 ps, 9.35 ps
     - 0.01 ps, -1.09 ps
     - 0.34 ps, 2.05 ps
     - 7.78 ps
   * - ``clatch_latch_sym_1``
     - slow
     - 8.98 ps, 7.25 ps
     - 11.84 ps, 12.60 ps
     - 0.25 ps, -1.16 ps
     - 0.10 ps, 1.97 ps
     - 8.77 ps
   * - ``clatch_latch_asym_1``
     - tt
     - 5.14 ps, 4.69 ps
     - 6.55 ps, 7.86 ps
     - -1.82 ps, -2.57 ps
     - 2.74 ps, 3.44 ps
     - 6.83 ps
   * - ``clatch_latch_asym_1``
     - slow
     - 6.29 ps, 5.71 ps
     - 8.48 ps, 10.49 ps
     - -2.29 ps, -3.35 ps
     - 3.18 ps, 4.19 ps
     - 7.42 ps

The output slews of Q at the same point are 14.2 ps rising and 11.05 ps falling from D, and 15.5 ps and 10.9 ps from
CLK, for ``clatch_latch_sym_1`` at tt. At slow, every HBT of both latches runs above the models' 125 C (the clock
pair's transistor at 134.2 C and 134.9 C), so every figure of theirs at slow is marked extrapolated. At tt the
hottest junction is 38.7 C.

``signoff run signoff/clatchgen.toml --only liberty,arcs`` on these tables passed every liberty item of both latches
and 354 of their 356 arcs items. Every delay, slew, setup, hold and pulse width passed at tt and slow. The largest
difference from ngspice was 1.36 ps, for CLK to Q falling of ``clatch_latch_asym_1`` at slow, 32 ps and 20 fF
(12.07 ps in the table, 13.43 ps in ngspice), inside the 2 ps that signoff allows. The two items that failed are the
capacitance of CLK of ``clatch_latch_asym_1``, whose pin statement still holds the schematic's 13.3 fF, while
``benches/char/capacitance_latch.sp`` on the extracted netlist gives 20.1 fF.

A scan of the data edge checks one setup by a second route. On the schematic of ``clatch_latch_sym_1`` at slow, with
an 8 ps clock and a 32 ps data edge, the search gives 2.55 ps, and runs at fixed offsets of D's rising edge before
CLK's falling edge, judged only by which side of the midpoint Q and Q_N end on, lose the value at 2.0 ps and keep it
at 2.5 ps (``tests/test_char.py``).
