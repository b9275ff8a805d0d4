ECL D-latches
=============

``clatch_latch_sym_1`` and ``clatch_latch_asym_1`` are current-mode D-latches of the two-level kind. The clock pair
steers the tail current either into the reading pair, whose bases take D and D_N, or into the holding pair, whose
bases are cross-coupled to the outputs. While CLK is high the latch is transparent and Q follows D. While CLK is low
the holding pair keeps the value that Q had when CLK fell. Two loads of rppd set the output swing, the tail is an
npn13G2 with its base on VREF, and a degeneration resistor of the loads' size stands under it. The clock arrives one
VBE under the data, so the tail sees the supply less two VBE and its degeneration and needs no stack diode.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - D, D_N
     - input
     - L0 (high at VCC, low 0.28 V under it)
     - data
   * - CLK, CLK_N
     - input
     - L1 (one VBE under L0)
     - enable, transparent while CLK is high
   * - Q, Q_N
     - output
     - L0
     - IQ and IQN of the latch group
   * - VREF
     - bias input
     -
     - tail bias, fed by the bias cell through the VREF rail
   * - VCC, VEE
     - supply
     -
     -

A latch clocked from collector level would saturate its clock pair, so a divider puts a level shift in front of the
clock inputs (``clatch_lshift_1``, section Level shift below).

Sizes
-----

.. list-table::
   :header-rows: 1

   * - cell
     - reading pair
     - holding pair
     - clock pair and tail
     - tail current
     - loads (rppd)
     - size
   * - ``clatch_latch_sym_1``
     - Nx 1
     - Nx 1
     - Nx 1
     - 1 mA
     - w 3.02 um, l 2.995 um (280 ohm)
     - 43.68 um by 22.68 um
   * - ``clatch_latch_asym_1``
     - Nx 2
     - Nx 1
     - Nx 2
     - 2 mA
     - w 6.08 um, l 3.01 um (140 ohm)
     - 60.96 um by 22.68 um

The asymmetric latch gives its holding pair fewer emitters than its reading pair. The reading pair must run at no
less than the buffer's current density of 1 mA an emitter, because a pair at a lower density has a lower VBE, and
its VCE, which is VBE less the swing, falls under the 0.45 V floor when hot (an Nx 2 reading pair on a 1 mA tail reaches
0.435 V at 150 C and 3.15 V). The smallest asymmetric latch that keeps that density has an Nx 2 reading pair, and so
a 2 mA tail of Nx 2. Its holding pair is Nx 1, the fewest emitters, which halves the collector capacitance that the
holding pair hangs on Q and Q_N against a holding pair of the reading pair's size, and leaves the outputs to move
faster. While holding, that pair carries the whole 2 mA in one emitter. This raises its VBE and so its VCE, and stays
well under the 3.5 mA that an Nx 1 npn13G2 takes at most. The loads are halved to keep the 0.28 V swing at twice the
current.

Both layouts come from the general generator. The HBTs stand in one row, the pairs mirrored about the centre line
with the clock pair innermost. In ``clatch_latch_sym_1`` the tail takes the centre with its degeneration resistor
under it. In ``clatch_latch_asym_1``, whose wider nets leave no room for the pins over a central tail, the tail stands
at the right end and the cell is padded on the left to keep its centre on the pins' tracks.

Toggle rate
-----------

The maximum toggle rate is the highest clock frequency at which two copies of the extracted latch, wired as a
master-slave divide-by-two, divide by exactly two over 32 clock cycles. The clock is a sine of 0.28 V peak to peak on
each clock pin at L1, and the search is a bisection of eight steps between 10 GHz and 202 GHz (0.75 GHz resolution,
each figure the highest frequency that divided). The table is ``doc/reports/toggle.csv``, written by
``clatchgen toggle`` in ``make toggle``. The figures below come from the ``make toggle`` run of 2026-12-20 with
``clatch_vref_1`` feeding VREF. They equal those measured before with the ideal bias stand-in, because the bias cell
moves the unit tail by about 1%, less than one step of the bisection.

.. list-table:: Maximum toggle rate, GHz
   :header-rows: 1

   * - cell
     - tt (3.0 V, 27 C)
     - slow (2.85 V, 125 C, wcs)
   * - ``clatch_latch_sym_1``
     - 56.50
     - 41.50
   * - ``clatch_latch_asym_1``
     - 76.75
     - 55.75

The asymmetric latch toggles about 36% faster at tt and 34% faster at the slow corner. It buys that with twice the
tail current and 40% more area, so per milliampere of tail the symmetric latch is the faster one. Neither is the
better in general. The symmetric latch suits a divider stage that must save current, and the asymmetric latch a first
stage that must reach the highest clock. The divider studies compare the two as first stages.

Headroom and swing
------------------

The headroom bench (``benches/headroom.sp``) places each latch six times: transparent with D high and low, holding a
1 and a 0 with D at the held bit, and holding a 1 and a 0 against the opposite D with its clock from a
``clatch_lshift_1`` and each output loading one ``clatch_buf_1`` input, the state in which a divider's master holds.
It judges every HBT against the specification's VCE window at both supply ends and from -40 C to 150 C. The idle
upper pair, which carries no current, is reported on its own.

The single-ended swing of every output stays within 5% of the nominal 0.28 V (rows ``swing_low`` and ``swing_high``)
over the whole corner sweep (``doc/studies/sweep.rst``) in every state but the last. A latch holding against the
opposite D through ``clatch_lshift_1`` falls under 0.266 V at hbt wcs and 2.85 V from 125 C. The bench prints the least
swing of that state for each latch, ``swing_opposite_sym`` and ``swing_opposite_asym``. In the ``make sweep`` run of
2026-12-21 (extracted cells, each point's log under ``build/signoff/sweep``) the asymmetric latch gives 0.2611 V at res
bcs and 150 C, 0.2641 V at res typ and 150 C and 0.2653 V at res bcs and 125 C, and the symmetric latch 0.2637 V and
0.2659 V at 150 C with res bcs and res typ. The level shift leaves the holding clock pair its swing less its offset, and
hot a share of the tail leaks through the clock pair into the reading pair, whose D stands opposite, so both output
levels move in; in the asymmetric latch the Nx 1 holding pair at 2 mA leaks as well. The specification's 0.25 V (row
``swing``) holds. The miss is listed in ``signoff/pending``.

The table gives the VCE of each device over the sixteen points of the locked rows (tt and slow, 2.85 V and 3.15 V, -40 C
and 150 C) and the four states that the bench held then, on the extracted latches, as ``signoff run`` printed them at
the landing of the latches. The low ends of the upper pairs are their idle states, in which the pair carries no current
and its emitter floats. Conducting, every latch HBT stays above the 0.45 V floor, which the ``vce_min`` row judges.

.. list-table:: VCE over the locked rows, V
   :header-rows: 1

   * - device
     - ``clatch_latch_sym_1``
     - ``clatch_latch_asym_1``
   * - reading pair XQD1, XQD2
     - 0.2161 to 0.9397
     - 0.2158 to 0.9393
   * - holding pair XQH1, XQH2
     - 0.2164 to 0.9397
     - 0.2413 to 0.9901
   * - clock pair XQC1
     - 0.8967 to 1.1799
     - 0.8963 to 1.1799
   * - clock pair XQC2
     - 0.8955 to 1.1797
     - 0.8351 to 1.1616
   * - tail XQT
     - 0.7339 to 1.1915
     - 0.7337 to 1.1912

Level shift
-----------

``clatch_lshift_1`` takes a clock pair at L0 and hands it to the latches' clock inputs at L1. Each input drives an
Nx 1 emitter follower, which an npn13G2 sink on VREF and a bleed resistor to VEE load together with about one unit
of current, 1 mA (section Sink headroom). Y follows A and Y_N follows A_N, one VBE under. Both paths have the same
followers at the same current density. The only difference is the rppd ``XROFS`` (w 5.5 um, l 1 um, 60 ohm at tt)
between the emitter of the A_N follower and Y_N, which puts Y_N a further 60 mV under Y. Y_N drives the latches'
CLK_N, the holding side, so the lower CLK_N shortens the hold phase and lengthens the reading phase. This is the
level shift block of the 110 GHz static divider in SiGe bipolar technology, which gives the DC offset by a resistor
in the first follower of the Clk_n path.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - A, A_N
     - input
     - L0 (high at VCC, low 0.28 V under it)
     - clock pair from collector level
   * - Y
     - output
     - L1 (one VBE under A)
     - A, to the latches' CLK
   * - Y_N
     - output
     - L1, 60 mV under Y
     - !A, to the latches' CLK_N
   * - VREF
     - bias input
     -
     - sink bias, fed by the bias cell through the VREF rail
   * - VCC, VEE
     - supply
     -
     -

The bias sets the sink's current near 0.28 V over a load, and the bleed's current is a voltage over rppd, so the
follower current and with it the offset follow the sheet resistance of the loads, and the offset stays near 0.28 V
times the ratio of ``XROFS`` to a load. It drifts because the bleed's share rises with the supply, the temperature
and the output level, about 3 mV more offset at the high level than at the low one, and because the head resistance
of an rppd, which has its own temperature coefficient and no process corner, is 21% of ``XROFS`` and 8% of a load. The
length of ``XROFS`` is a whole number of microns, the only lengths on the 5 nm grid that stay on it when drawn 1.5%
longer, as the planted fault ``offset_resistor_length`` draws it, and 1.5% lies clearly past LVS's 1% size tolerance.

.. list-table:: Output levels and offset, V, from
   ``tests/test_lshift.py::test_headroom_and_offset_over_the_sweep`` (schematic, biased by ``clatch_vref_1``
   untrimmed, A at VCC and at VCC - 0.28 V, unloaded outputs)
   :header-rows: 1

   * - figure
     - tt (3.0 V, 27 C)
     - slow (2.85 V, 125 C, wcs)
   * - Y high
     - 2.1199 (VCC - 0.8801)
     - 2.0395 (VCC - 0.8105)
   * - Y low
     - 1.8455 (VCC - 1.1545)
     - 1.7655 (VCC - 1.0845)
   * - Y_N high
     - 2.0587 (VCC - 0.9413)
     - 1.9815 (VCC - 0.8685)
   * - Y_N low
     - 1.7875 (VCC - 1.2125)
     - 1.7107 (VCC - 1.1393)
   * - offset, Y less Y_N, high and low
     - 0.0612 and 0.0580
     - 0.0580 and 0.0548

Over the sweep of ``cornerHBT`` and ``cornerRES`` (typ, bcs, wcs each), -40 C to 150 C and 2.85 V to 3.15 V, the same
run gives an offset of 54.8 mV (hbt wcs, res wcs, 150 C, 2.85 V) to 64.4 mV (hbt bcs, res bcs, 27 C, 3.15 V), inside
the rows ``lshift_offset_low`` and ``lshift_offset_high`` (50 mV to 70 mV) of ``signoff/headroom.toml``. At tt the
clock pair of a latch sees 0.332 V while reading (Y high over Y_N low) and 0.213 V while holding (Y_N high over Y
low). ``tests/test_lshift.py::test_levels_match_hand_calculation`` holds the tt levels to VCC less the VBE of one
npn13G2 at the follower's current, less 0.28 V for the low levels, and less that current times ``XROFS`` for Y_N,
within 5 mV. The hand takes the follower's current as the sink's, 0.28 V plus VT ln 1.5 over ``XRE1``, and the
bleed's, the collector node's voltage over ``XRB1A`` and ``XRB1B``: 1.0143 mA with Y high and 0.9596 mA with Y low.
They agree within 3.5 mV (Y_N high and low).

Sink headroom
~~~~~~~~~~~~~

A sink straight under its output would see the output less its degeneration drop, up to about 2.1 V, past the
1.6 V limit. As in the follower prototype (``benches/template/follower.sp``), a level-shift resistor stands in the
sink's collector: three rppd of w 3.02 um and l 2.745 um, 259 ohm each and 777 ohm in all.

The trim of the bias cell moves the sink's current with every tail's, by 20% or more at either end. A level-shift
resistor that carried the sink's current alone would drop less when the tails are trimmed down, and the sink's
collector would rise towards the output by the drop that was lost. Each follower's current is therefore shared
between the sink and a bleed from the sink's collector to VEE, ``XRB1A`` and ``XRB1B`` in series (4.3 kohm at tt),
which carries about 0.3 mA of it. The bleed's current is the collector's voltage over rppd, which the trim does
not move, so the drop over the level-shift resistor, and with it the sink's VCE, moves less. The sink's degeneration
``XRE1`` is 1.5 loads long, so that sink and bleed together carry about one unit. The bleed's lower rppd is 1 um wide
for its 0.43 mA at most, under the template's 1.2 mA per um of rppd halved by its derating (trimmed down, hbt bcs,
res bcs, 150 C, 3.15 V, on the schematic, ``tests/test_lshift.py::test_bleed_current_stays_within_its_width``). Its
upper rppd has the level-shift resistor's size, because the generator sizes every resistor on a sink's collector for
the sink's whole unit. The bleed's share rises with the supply, the temperature and the output level, so the level
shift's supply current spreads wider than a tail's, over 0.962 to 1.066 of the current that 0.28 V drives through a
load (rows ``tail_follow_low`` and ``tail_follow_high`` over the sweep).

.. list-table:: VCE, V, from ``tests/test_lshift.py::test_headroom_and_offset_over_the_sweep`` (schematic, biased
   by ``clatch_vref_1`` untrimmed, each HBT with A high and with A low)
   :header-rows: 1

   * - device
     - tt, A high / A low
     - slow, A high / A low
     - lowest over the sweep
     - highest over the sweep
   * - follower XQF1 (Y)
     - 0.8801 / 1.1545
     - 0.8105 / 1.0845
     - 0.7569 (hbt bcs, res wcs, 150 C, 2.85 V)
     - 1.2262 (hbt wcs, res bcs, -40 C, 3.15 V)
   * - follower XQF2 (Y_N)
     - 1.1539 / 0.8794
     - 1.0837 / 0.8097
     - 0.7563 (hbt bcs, res wcs, 150 C, 2.85 V)
     - 1.2254 (hbt wcs, res bcs, -40 C, 3.15 V)
   * - sink XQS1 (Y)
     - 1.0033 / 0.7743
     - 0.9475 / 0.7179
     - 0.5973 (hbt wcs, res bcs, -40 C, 2.85 V)
     - 1.2313 (hbt bcs, res wcs, 150 C, 3.15 V)
   * - sink XQS2 (Y_N)
     - 0.7259 / 0.9522
     - 0.6720 / 0.8989
     - 0.5504 (hbt wcs, res bcs, -40 C, 2.85 V)
     - 1.1791 (hbt bcs, res wcs, 150 C, 3.15 V)

Every HBT conducts in both states. The tightest margins are 100 mV over the floor on the Y_N sink and 169 mV under
the stretch limit on the Y sink. The Y_N sink stands an offset lower than the Y sink.

At the ends of the trim range, ``benches/trim.sp`` runs the extracted level shift in both input states on a bias cell
with VREF_ADJ at VEE and on one with it at VEE + 1.7 V, and the row ``trim_vce_max`` holds every HBT under 1.6 V.
The table gives each HBT's extremes over both states and the 88 points of ``make sweep``.

.. list-table:: VCE at the trim ends, V, from ``make sweep`` (``benches/trim.sp``, extracted)
   :header-rows: 1

   * - device
     - VREF_ADJ at VEE, lowest to highest
     - VREF_ADJ at VEE + 1.7 V, lowest to highest
   * - follower XQF1 (Y)
     - 0.7648 to 1.2367
     - 0.7436 to 1.2161
   * - follower XQF2 (Y_N)
     - 0.7641 to 1.2358
     - 0.7429 to 1.2154
   * - sink XQS1 (Y)
     - 0.3696 to 1.0390
     - 0.8209 to 1.5223
   * - sink XQS2 (Y_N)
     - 0.3142 to 0.9799
     - 0.7822 to 1.4805

Trimmed down, the Y sink reaches 1.5223 V at hbt bcs, res wcs, 150 C and 3.15 V, 78 mV under the limit. Trimmed up,
the sinks carry more current and fall to 0.3142 V at hbt wcs, res bcs, -40 C and 2.85 V, under the 0.45 V floor,
which the untrimmed cells hold and the trim ends do not (doc/bias.rst, section Figures).

.. list-table:: Input capacitance, pF, from ``benches/char/capacitance_lshift.sp`` (schematic, tt, biased by
   ``clatch_vref_1`` untrimmed, outputs unloaded)
   :header-rows: 1

   * - pin
     - charge over the 0.28 V step
     - small-signal at 1 GHz, mean over the step
   * - A
     - 0.00195
     - 0.00195
   * - A_N
     - 0.00195
     - 0.00195
   * - VREF
     -
     - 0.0112

A and A_N see mostly the follower's base-collector capacitance, since its emitter follows the base. VREF sees about
three times a buffer tail's 0.0037 pF (``benches/char/capacitance.sp``): each sink's collector swings against its
base by its load, the 777 ohm of level-shift resistor beside the 4.3 kohm bleed, over the 0.45 kohm of degeneration
and emitter, 1.5 times, which multiplies its base-collector capacitance. The pin statement
``cells/clatch_lshift_1.pins.yaml`` carries 0.00195 pF for A and A_N and 0.0112 pF for VREF.
