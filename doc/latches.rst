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
clock inputs.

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
``clatchgen toggle`` in ``make toggle``.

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

The headroom bench (``benches/headroom.sp``) places each latch four times, transparent with D high and low and
holding a 1 and a 0, and judges every HBT against the specification's VCE window at both supply ends and from -40 C
to 150 C. The idle upper pair, which carries no current, is reported on its own. The single-ended swing of every
output stays within 5% of the nominal 0.28 V over the whole corner sweep (``doc/studies/sweep.rst``).

The table gives the VCE of each device over the sixteen points of the locked rows (tt and slow, 2.85 V and 3.15 V,
-40 C and 150 C) and the four states, on the extracted latches, as ``signoff run`` printed them at the landing of the
latches. The low ends of the upper pairs are their idle states, in which the pair carries no current and its emitter
floats. Conducting, every latch HBT stays above the 0.45 V floor, which the ``vce_min`` row judges.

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
