Design review
=============

Before any design work started, the plan went through a design review that was given only the requirements and
the plan and stood apart from the writing of the plan. The review tried to break the plan with concrete cases in
ordinary operation at the typical corner, at the limits, on errors and mode changes, and against the budgets. The
cases were run with ngspice on the kit's models, the kit's DRC deck and an OpenROAD power-grid trial. Every finding
below comes with the case that fails, and the plan was changed to fix each one before design work began. Rows R1 to
R18 come from that review. Row C1 comes from a later reading of the plan. It holds for the plan as written, and it was
worked from the plan's own figures, without a simulation. Rows T1 to T5 come from the review of the plan's second
round of changes (the locked limits, the template's delay target and the general generator), which ran the sweep
on a copy that included the locked limits, simulated a hand-written latch on the kit's models and read signoff's
fault handling. Rows B1 to B5 come from the review of the third round (the routed block, its power grid and
VREF, the level check and the distributed characterisation), which ran pdngen and placement trials in OpenROAD on
the buffers' LEF, the kit's technology LEF and trial fill LEF, and a Dask trial. When you change the architecture, the change goes through the same review before it is built, and
its findings are added to this table.

The last column names what covers the fix in the project today. Where the covering part is not built yet, the entry
reads "not yet covered" and names the part that will cover it. The VCE limit in the failing cases is the
specification's 1.6 V.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 24 22

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1 One-level tails exceed the VCE limit
     - The tail of ``clatch_buf_1`` (pair at collector level) sees VCE 1.87 V at tt and 2.06 V at 3.15 V, 150 C, bcs.
     - high
     - A diode-connected npn13G2 of the tail's Nx is placed in series between the pair's emitters and every one-level
       tail.
     - The stack diode is in the schematics of ``clatch_buf_1`` and ``clatch_buf_2``. The headroom bench
       ``benches/headroom.sp`` judges its spec rows ``vce_max`` and ``vce_min`` at the CI corners tt and slow, each at
       2.85 V and 3.15 V and at -40 C and 150 C. The input buffer is not built yet.
   * - R2 The Vref beta helper exceeds the VCE limit
     - With its collector on VCC and its emitter on VREF the helper sees 1.91 V at tt and 2.10 V at 3.15 V, 150 C.
     - high
     - One or two diodes or a resistor in the helper's collector, with a bleed current large beside the block's base
       current.
     - ``clatch_vref_1`` puts the diode-connected npn13G2 XQHD in its helper's collector, and the helper feeds about
       0.9 mA into the reference branches beside the block's base current. ``benches/headroom.sp`` takes every HBT of
       the bias cell into ``vce_max`` and ``vce_min``: over the sweep the helper reaches 1.3529 V (hbt bcs, res wcs,
       150 C, 3.15 V), the highest VCE of the library (doc/bias.rst).
   * - R3 A pair driven from followers exceeds the VCE limit
     - The off side of the output buffer's pair sees two VBE, 1.79 V at tt and 1.92 V at -40 C, wcs.
     - high
     - A series diode, or a cascode based one VBE below VCC, in each collector.
     - Covered at the prototype level. ``benches/template/outpair.sp`` puts a diode-connected npn13G2 in each
       collector, and the sweep's ``outpair_vce_max`` row gives 1.3484 V at worst (hbt bcs, res wcs, 150 C,
       3.15 V). The headroom bench on ``clatch_outbuf_1`` will cover the cell.
   * - R4 The worst headroom case was never simulated
     - The VCE row was judged only at tt (3.0 V) and slow (2.85 V), so 3.15 V at 150 C never ran.
     - high
     - The VCE row is judged at ``vdd = [2.85, 3.15]`` and ``temp = [-40, 150]``.
     - The locked rows ``vce_max`` and ``vce_min`` carry that ``at`` at both CI corners. ``make sweep`` runs
       ``signoff/sweep.toml``, which adds the nine cornerHBT and cornerRES corners and the inner temperatures 27 C and
       125 C, on the buffers and on the role prototypes of ``benches/template/``. ``make test`` runs it, and
       ``doc/studies/sweep.rst`` gives the worst point of every row.
   * - R5 The second flip-flop was clocked at collector level
     - FF1's Q at 3.0 V and 2.7 V on FF2's clock pair gives VCE 0.15 V and VBC +0.91 V, and the swing falls from
       0.29 V to 0.24 V.
     - medium
     - Every port has a stated level (L0 or L1), and a follower stage sits between the two flip-flops.
     - Partly covered. Every port of the buffers and latches carries its level in the cell's pin statement
       (``cells/NAME.pins.yaml``), and its drive and output levels stand in ``signoff/clatchgen.toml``: the latches
       take D at L0 and CLK at L1, and ``logic`` judges them so at tt and slow. The headroom bench drives the
       latches' clock pairs at L1 and holds them to the locked rows. The dividers are not built, and their logic
       check at both corners will cover the rest.
   * - R6 Crossing delays disagree with signoff's arcs
     - A 61 mV offset in the level shift gives crossing delays of -2.5 ps and +4.0 ps where the single-ended delays are
       0.6 ps and 0.9 ps, against a tolerance of 5% or 2 ps.
     - high
     - Every arc is characterised single-ended. The crossing delay is kept only as a column of the CSV.
     - ``clatchgen char`` times every arc single-ended and keeps the crossing delay as the ``crossing_ps`` column of
       its CSV. The ``arcs`` check of ``signoff run`` passes every delay and slew of ``clatch_lshift_1`` at tt and
       slow, and ``tests/test_char.py`` holds one arc of ``clatch_buf_1`` to ln2 R C of its output node.
   * - R7 The rule table could not be read
     - ``LBE_h`` is the string "No value", ``Cnt_c_sram`` (0.006) is off the 5 nm grid, and several 0.0 entries mean
       that overlap is allowed.
     - high
     - Such entries are kept with a flag. Only a used key that is missing, non-numeric or off-grid stops the run.
     - ``tests/test_rules.py``: ``test_not_a_number_kept`` and ``test_off_grid_kept`` (the kit's own ``LBE_h`` and
       ``Cnt_c_sram``), ``test_zero_kept``, ``test_listed_rule_must_be_usable`` (a used key that is flagged),
       ``test_value_refuses`` and ``test_require_lists_every_bad_key`` (a missing or garbled used key),
       ``test_garbled_kit_files``, ``test_kinds_file_errors`` (an unknown kind, a rule that the table lacks) and
       ``test_unknown_kit`` (the made-up kit ``nokit``). ``tests/test_layout.py`` stops a layout on a missing and on
       a non-numeric used key.
   * - R8 The M1.c probe could never pass
     - A contact one grid outside Metal1 fires M1.c, Cnt.h and M1.c1 on the same shape (kit deck, 127 s).
     - medium
     - ``rules/kinds.csv`` lists the companion rules allowed for each probe, and a zero-enclosure probe keeps the
       opposite side at the endcap value.
     - ``doc/reports/rule_probes.csv``, written by ``clatchgen probe`` from one run of the kit's deck in CI, shows
       M1_c passed with Cnt.h and M1.c1 firing one grid past it. ``tests/test_probe.py``:
       ``test_listed_companions_pass`` holds the companions of M1_c in the table, and
       ``test_companion_not_listed_misses`` fails a probe on a companion that ``rules/kinds.csv`` does not list.
   * - R9 Schematic-side LVS faults cannot fail LVS
     - An Nx exchange in the schematic is followed by the generator and still matches, while a layout-side patch makes
       ``signoff extract`` refuse the netlist that the toggle table needs.
     - high
     - LVS faults are planted on the layout side. A separate schematic-side fault is caught by a project command that
       compares the toggle table with the committed one.
     - ``[[fault]]`` ``nx_exchange_lvs``: ``tests/faults/nx_exchange_lvs.patch`` makes the generator draw the
       reading and holding pairs with each other's Nx, and ``lvs`` fails. ``[[fault]]`` ``nx_exchange_toggle``:
       ``tests/faults/nx_exchange_toggle.patch`` exchanges them in the schematic, the layout is drawn again and
       extracted, and ``clatchgen toggle --against`` finds the toggle rate moved against the clean measurement.
   * - R10 The only-contact fault could not fail
     - A 2 mA tail reaches 2.71 mA at bcs, -40 C, 3.15 V and needs at least 10 contacts or 7 vias, so removing one
       leaves the node connected.
     - medium
     - The patch removes the whole contact or via array at the one cut that joins the tail collector to the pair
       emitters.
     - The ``[[fault]]`` entry ``tail_contact`` on the buffer in ``signoff/clatchgen.toml``, which must fail ``lvs``.
   * - R11 The D and CLK swap had no valid target
     - "lvs or logic" is no ``fails`` value, and a change of port order alone keeps every net name.
     - medium
     - ``ports`` fixes the order meant, and the first trial names the one check that catches the swap. If none does,
       the entry becomes a ``tool:`` row and the smallest project check stands in.
     - ``[[fault]]`` ``d_clk_swap``: ``ports`` of both latches in ``signoff/clatchgen.toml`` states the order meant,
       and the first trial of ``tests/faults/d_clk_swap.patch`` showed ``lvs`` failing
       ``clatch_latch_sym_1/port_order``, which the entry names.
   * - R12 The external Vref override fought the helper
     - Forcing VREF 60 mV below its natural 1.256 V makes the source sink 3.5 mA (ICMAX at Nx = 1), and 7.2 mA at
       100 mV below.
     - medium
     - The trim input VREF_ADJ injects current into the reference node through a series resistor.
     - ``clatch_vref_1`` takes its trim through a 5.5 kohm resistor into the reference node C2. The rows
       ``bias_trim_up``, ``bias_trim_down`` and ``bias_trim_current`` of ``benches/bias.sp`` hold the tails to at
       least 1.2 and at most 0.8 of the untrimmed tail at the ends of the range (VEE and VEE + 1.7 V) and the pin's
       current to 250 uA. Over the sweep they give 1.2349, 0.7218 and 200.8 uA at worst.
   * - R13 Metal5 straps cannot cross the rows
     - The kit's technology LEF makes Metal5 horizontal, and pdngen stops with PDN-0179.
     - medium
     - Vertical TopMetal1 straps, with the rail widths following from their pitch.
     - ``make block`` places and routes ``div4_top`` with vertical TopMetal1 straps 3.4 um wide at a 10.08 um pitch
       (``template/cml.yaml``, section power), and ``signoff run`` passes its DRC and LVS through ``routed``.
   * - R14 The termination could not be a row cell
     - Without a VCC rail, signoff's ``lef`` check finds no USE POWER pin with a rail across the whole width.
     - medium
     - The termination carries the VREF, VCC and VEE rails through.
     - Not yet covered. The ``lef`` and ``abutment`` checks on ``clatch_term_1`` will cover it.
   * - R15 Slow-corner junctions run past the model range
     - Self-heating of about 11 K/mW puts tails at 148 C to 163 C at the 125 C corner, while the EM limits hold for
       11 years at 105 C.
     - medium
     - Every HBT's junction temperature is recorded, figures above 125 C are marked as extrapolated, and the EM margin
       at 125 C is stated.
     - ``doc/template.rst`` states the EM margin of 2 for 125 C, and the cells' wiring and the rail budget of
       ``clatchgen budget`` both use it. ``clatchgen char`` records every HBT's junction temperature from the model's
       thermal node and marks each figure above 125 C as extrapolated (every slow-corner figure, up to 136.2 C).
   * - R16 The CI budget did not hold
     - At 0.44 s per latch delay point and 4.8 s per 100 cycles of a 19-HBT divider, a 5 by 5 grid takes about
       70 min against 60 min.
     - medium
     - Grids are fixed by a count of runs (4 by 4 for delay and slew, 2 by 2 for setup and hold by secant), the
       sensitivity point and the independent bench get budget lines, and every stage's time is printed.
     - ``.ci/run`` prints each stage's time beside its line in every CI log.
   * - R17 HBT cells must not be flattened
     - The layout rules (section "Bipolar Design Rules") forbid a flattened HBT cell and any shape but connection
       metal inside TRANS, and recognise devices by TRANS with a TEXT label.
     - high
     - Every npn13G2 is its own GDS cell per Nx, equal in polygons and label to the kit's predefined device.
     - ``tests/test_devices.py`` compares each cell with the kit's PCell for Nx 1 to 10 by an XOR of every layer and
       a label compare.
   * - R18 The tail current swings by a third
     - A mirror referenced by a resistor from VCC gives 1.37 mA to 2.71 mA for a 2 mA tail over the sweep.
     - medium
     - The mirror is fed from a supply-independent reference, and the template study states the limit met, with 10%
       as the goal.
     - ``clatch_vref_1`` takes its reference from a delta-VBE cell and XQ3's VBE, with a supply-cancelling resistor
       from VCC, so no reference current follows the supply. The supply current per unit of tail over the current
       that 0.28 V drives through a lone load stays within 0.9620 and 1.0692 over the sweep, the level shift's bleed
       included (rows ``tail_follow_low`` and ``tail_follow_high``), which meets the 10% goal.
   * - C1 The block's level-shift rule shifts the dividers' clocks twice
     - Input buffer, ``clatch_lshift_1`` and the followers of ``clatch_div2_1`` put the clock pair's emitters at
       VCC - 3 VBE, which is 0.31 V at 3.0 V, 27 C and about 0 V at 2.85 V, -40 C, where the tail needs about 0.2 V.
     - high
     - A level shift goes only in front of L1 clock inputs (the latches). The L0 clock inputs of ``clatch_div2_1`` and
       ``clatch_div4_1`` are driven from collector-level outputs directly, and the netlist of ``div4_top`` is checked
       for matching port levels on every connection.
     - Partly covered. ``clatchgen levels`` in ``make test`` holds every connection of ``div4_top`` to the levels
       of its pin statements. The dividers are built later, and their own clock inputs stay on the pending list
       until the level check and the divider logic at both corners cover them.
   * - B1 The strap-to-rail via stack breaks the current and drop budgets
     - pdngen put 18 cuts on each of Via1 to Via4 but only 3 TopVia1 cuts under a 1.64 um strap. The crossing
       carries two rows over a 20.16 um pitch, 5.44 mA derated, against 4.2 mA for three cuts, and the stack adds
       11.7 mV at the technology LEF's high via values against a 2.8 mV budget that counted only the rail.
     - high
     - The template sizes the straps by the stack, the budget counts the stack at the high via values, and
       ``clatchgen budget`` checks every stack in the routed DEF.
     - ``make block`` runs ``clatchgen budget --routed`` on ``div4_top``. Its straps are 3.4 um wide at a 10.08 um
       pitch, and each of its 86 stacks holds 42 cuts on every level from Via1 to Via4 and 9 TopVia1 cuts. The
       worst stack carries 1.008 mA and drops 2.368 mV, with 0.028 mV along its rail, under the 2.8 mV of the
       supply budget. ``tests/test_budget.py`` fails a stack one cut short and holds one stack's drop to a hand
       calculation.
   * - B2 A rail end past the last strap carries more than half a pitch
     - With the core from 5.28 to 105.6 um and pdngen's offset 2.0, a VEE rail ran 16.86 um past its last strap.
     - medium
     - Every rail end lies within half a pitch of a strap of its own net.
     - The flow makes the core a whole number of pitches wide, with VEE straps on both core edges and VCC straps
       midway. ``clatchgen budget --routed`` checks the run from every rail end to the nearest stack of its net,
       3.505 um at most in ``div4_top`` against 5.04 um. ``tests/test_budget.py`` fails a run one grid past half a
       pitch.
   * - B3 The VREF straps could not reach the cells' Metal3 rails
     - pdngen stopped with PDN-0112, because it connects only to shapes that it draws, and without ``-power``
       OpenROAD made VREF a signal net.
     - high
     - VREF is a power net and the domain's secondary net, pdngen draws Metal3 stripes over the rails at both row
       heights and Metal4 straps.
     - ``block/flow.tcl`` draws them, and the LVS of ``routed`` in ``signoff run`` joins every row's VREF to the
       output of ``clatch_vref_1``.
   * - B4 The level check failed the plan's own first block
     - The untrimmed bias cell leaves VREF_ADJ open, and the block's ports had no level.
     - medium
     - The block's ports carry stated levels and act as drivers, and a pin statement may let a bias input stay
       open.
     - ``clatchgen levels`` runs in ``make test`` on ``div4_top`` with ``block/div4_top.pins.yaml``, and VREF_ADJ
       carries ``open: allowed``. ``tests/test_levels.py`` passes the first block and fails a copy with an L1 output
       into an L0 input, an undriven input and a garbled netlist.
   * - B5 The distributed run could not show that jobs run elsewhere
     - A job that read ``build/extracted/`` passed on a local cluster and failed on a worker in another folder.
     - medium
     - A job carries its netlist, deck and ``.spiceinit`` as text and runs in a scratch folder.
     - ``clatchgen char`` jobs carry their files as text. ``tests/test_char.py`` runs a job from an empty folder and
       holds the tables of an in-process Dask cluster equal to the process pool's.
   * - T1 The pairs' VCE floor fails in the sweep
     - A conducting pair device sits at VBE less the swing. The extracted buffers gave ``vce_min`` 0.4326 V at hbt
       bcs, res wcs, 150 C and 3.15 V, with a swing of 0.331 V, because a fixed tail current lets the swing grow
       with the rppd sheet resistance.
     - high
     - The template states the swing window (0.25 V to 0.3075 V) and a nominal swing of 0.28 V. The bias holds the
       swing: a set voltage across an rppd of the loads' size sets the tail current.
     - ``clatch_vref_1`` biases every bench and the fixture of the logic checks. The rows ``vce_min``, ``swing`` and
       ``swing_high`` hold over the sweep (``doc/studies/sweep.rst``), and ``swing_low`` in every state but that of
       row F2: ``vce_min`` 0.4697 V and a swing of 0.2611 V to 0.2916 V.
   * - T2 A low-density reading pair fails the floor
     - An Nx 2 reading pair on a 1 mA tail lowers its VBE by 41 mV, and its VCE falls to 0.435 V at tt, 150 C and
       3.15 V.
     - high
     - The reading pair keeps at least the buffer's current density, so an Nx 2 reading pair takes an Nx 2 tail.
     - ``clatch_latch_asym_1`` has an Nx 2 reading pair on an Nx 2 tail (2 mA), and an Nx 1 holding pair. The locked
       rows judge it through ``benches/headroom.sp`` at both CI corners, and ``make sweep`` over the whole sweep.
   * - T3 The idle upper pair of a latch sits far below the floor
     - With no tail current its emitter floats at a leakage VBE, and the device on the low output sees 0.33 V at
       -40 C and 0.175 V at 150 C.
     - high
     - The locked ``vce_min`` row covers HBTs that carry at least 5% of the unit tail. Idle devices get a figure of
       their own.
     - ``benches/headroom.sp`` takes ``vce_min`` over HBTs of at least 0.05 mA and prints ``idle_vce_min``, a stretch
       row. ``tests/test_headroom_bench.py``: ``test_floor_takes_only_hbts_past_5_percent_of_the_tail`` puts one
       HBT just over and just under the threshold. Both latches are in the bench, holding and transparent, and their
       idle upper pairs land in ``idle_vce_min``, never in ``vce_min``.
   * - T4 Two fault entries would fail on a clean copy after the next change
     - The toggle fault compared with the committed table to within one bisection step, and the tail-contact patch
       edits code that the general generator replaces.
     - medium
     - The toggle fault compares with the clean measurement in ``build/``, an own check holds the committed table to
       that measurement, and a change that rewrites patched code plants the fault again in the same commit.
     - ``tests/faults/tail_contact.patch`` was made again against the general generator in the commit that brought
       it, and ``signoff run`` catches it by ``lvs``. The toggle fault compares with ``build/toggle/toggle.csv``,
       which ``make toggle`` measures before ``signoff run``, and ``clatchgen toggle --committed`` holds
       ``doc/reports/toggle.csv`` equal to it. Its threshold is two steps of the bisection. With ``clatch_vref_1`` in
       place of the stand-in the table was measured again (``make toggle``) and came out the same, and the commit that
       brought the bias cell made ``nx_exchange_lvs.patch`` again against the changed generator.
   * - T5 A 10% tail-current limit fails from the resistor spread alone
     - A reference of npn13G2 and resistors is a voltage over a resistor, so cornerRES alone moves the tail by +11.1%
       and -9.1%.
     - medium
     - The limits are stated on the swing (within 5% of the nominal 0.28 V) and on a tail-current band that follows
       the sheet resistance (0.9 to 1.1 of the current that 0.28 V drives through a lone load). The trim gets its own
       rows.
     - The rows ``swing_low``, ``swing_high``, ``tail_follow_low`` and ``tail_follow_high`` of
       ``signoff/headroom.toml`` at both CI corners and over the sweep, with ``clatch_vref_1`` as the bias: the swing
       stays within 4.3% of 0.28 V in every state but that of row F2. The trim rows ``bias_trim_up``,
       ``bias_trim_down`` and ``bias_trim_current`` of ``benches/bias.sp`` judge the trim at the same points.
   * - F1 Trimmed down, the level shift's sinks pass 1.6 V
     - VREF_ADJ at VEE + 1.7 V: XQS1 at 1.716 V (hbt bcs, res wcs, 150 C, 3.15 V).
     - medium
     - A bleed rppd from each sink's collector.
     - The row ``trim_vce_max`` of ``benches/trim.sp``.
   * - F2 A latch holding against the opposite D loses swing
     - Clocked through ``clatch_lshift_1``: 0.2611 V, hbt wcs, res bcs, 150 C, 2.85 V.
     - low
     - None kept; three attempts left out.
     - ``benches/headroom.sp``; unmet, listed in ``signoff/pending``.
