Vref bias cell
==============

``clatch_vref_1`` drives the VREF rail that biases every tail and follower sink of a block. It sets VREF one unit
tail's VBE above about 0.28 V, so each unit tail (an Nx 1 npn13G2 over a load-size rppd) drops 0.28 V across its
degeneration and carries 0.28 V over a load. Its current therefore follows the sheet resistance of the loads, and the
swing of every stage, tail current times load, stays near 0.28 V over process, temperature and supply. This holds the
swing inside the template's window (doc/template.rst, section Supply, swing and bias) rather than holding the current.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VREF
     - output, Metal3 rail
     - bias of every tail, driven by the beta helper
   * - VREF_ADJ
     - input
     - trim; left open, the tails keep their nominal current
   * - VCC, VEE
     - supply
     -

Circuit
-------

The reference is a delta-VBE cell of npn13G2 and rppd only, in the manner of a Widlar bandgap, with the beta helper of
a current mirror on its output. VREF takes no capacitor beyond the cells' bases and its own rail, because the loop
through XQ3, XQD3, XQH, VREF and XR2 back to C2 has no compensation for one: 2 pF on VREF oscillates at hbt bcs,
res wcs, -40 C and 3.15 V with the 13 units of ``div4_top`` on it.

* XQ1 (Nx 1, diode-connected) and XQ2 (Nx 8, with XR3 in its emitter) take their currents from VREF through XR1 and
  XR2. XQ2's current times XR3 is about VT ln(8 I1 / I2), a voltage that rises in proportion to
  temperature.
* XQ3 holds the node C2 at its own VBE and steers the beta helper XQH through the node G, which XRG pulls up from VCC.
  VREF therefore settles at XQ3's VBE plus the drop across XR2. That drop carries XQ2's current, which rises with
  temperature, and the current of XR5, which is XQ3's VBE over XR5 and falls with temperature. Their sum is set so
  that VREF less a unit tail's VBE stays flat.
* XQ3's current comes through XRG from VCC and so rises with the supply, which would raise its VBE and VREF. XRC, ten
  rppd in series from VCC into C2, takes away from XR2 a current that rises with the supply and cancels that.
* The beta helper XQH feeds VREF, every tail's base current and the reference branches. The diodes XQHD and XQD3 keep
  XQH and XQ3 under the VCE limit (design review, finding R2).
* VREF_ADJ injects current into C2 through XRA (5.5 kohm), the trim that the design review asks for in finding R12.
  At VEE it draws current out of C2, which raises VREF and the tails, and at VEE + 1.7 V it feeds C2, which lowers
  them. The series resistor bounds the current at any voltage on the pin, so the trim never fights the helper as a
  forced VREF would.

Every resistor is an rppd, the loads' own kind, so the ratios that set VREF hold over cornerRES, and the tail current
follows the loads. The resistor values were found by a search on the schematic that held the swing of a
``clatch_buf_1`` within the smallest band over tt at -40, 27 and 150 C and at 2.85 V and 3.15 V, plus the corners
hbt bcs at 150 C and 3.15 V, hbt wcs at -40 C and 2.85 V and hbt bcs, res bcs at 150 C and 3.15 V. The first sweep
of the extracted cells then put the swing at 0.2644 V to 0.2862 V, 5.6% under and 2.2% over 0.28 V, so XR2 was made
1.2% longer to centre it.

Stated currents
---------------

A bias cell carries no unit of tail, so the generator cannot take its currents from the tails as it does for a
current-mode cell. The pin statement ``cells/clatch_vref_1.pins.yaml`` states every device's current in mA under
``currents``, and the generator sizes wires, via arrays and resistor widths from it with the template's corner spread
and derating, as it does for a tail. The generator refuses a bias cell in which a device has no stated current. The
bias bench's row ``bias_device_current`` holds every HBT's collector current in the untrimmed cell at every corner to
at most 1.35 times its stated current, the spread that the sizing allows.

Figures
-------

The figures below come from ``make sweep`` (``signoff run signoff/sweep.toml --only spec`` on the extracted cells,
88 points: tt, slow and the nine crossings of cornerHBT and cornerRES, each at -40, 27, 125 and 150 C and at 2.85 V
and 3.15 V). In the headroom bench one bias cell feeds every other cell of the library, 36 units of tail in all.
``doc/studies/sweep.rst`` gives every point.

.. list-table:: Bias rows over the sweep
   :header-rows: 1

   * - row
     - limit
     - worst over the sweep
   * - ``swing_low``, ``swing_high``
     - 0.266 V to 0.294 V (0.28 V, plus or minus 5%)
     - 0.2611 V (hbt wcs, res bcs, 150 C, 2.85 V), missed, to 0.2916 V (hbt bcs, res wcs, 27 C, 3.15 V)
   * - ``tail_follow_low``, ``tail_follow_high``
     - 0.9 to 1.1 of the current that 0.28 V drives through a lone load
     - 0.9620 (slow, -40 C, 2.85 V) to 1.0692 (hbt typ, res bcs, 150 C, 3.15 V), both on the level shift
   * - ``vref_base``
     - at most 6.0 uA of VREF current per mA of tail
     - 5.133 uA (hbt wcs, res bcs, 150 C, 2.85 V)
   * - ``bias_trim_up``
     - tail with VREF_ADJ at VEE at least 1.2 times the untrimmed tail
     - 1.2349 (hbt wcs, res bcs, 150 C, 2.85 V)
   * - ``bias_trim_down``
     - tail with VREF_ADJ at VEE + 1.7 V at most 0.8 times the untrimmed tail
     - 0.7218 (hbt wcs, res bcs, -40 C, 3.15 V)
   * - ``bias_trim_current``
     - at most 250 uA on VREF_ADJ at either end
     - 200.8 uA (hbt bcs, res bcs, 150 C, 2.85 V)
   * - ``bias_device_current``
     - at most 1.35 times the stated current, each HBT of the untrimmed cell
     - 1.209 (hbt wcs, res bcs, 150 C, 3.15 V)

The tail current itself follows the loads' sheet resistance: the tail_follow figures divide it by the current that
0.28 V drives through a lone load at the same corner. The level shift spreads widest, because its followers carry a
bleed as well as a tail (doc/latches.rst, section Sink headroom). In every state of the headroom bench but one the
swing stays within 4.3% of 0.28 V at every point, from 0.2680 V (the asymmetric latch holding with D at the held bit,
hbt wcs, res bcs, 150 C, 2.85 V) to 0.2916 V. The remaining state, a latch holding against the opposite D with its
clock from ``clatch_lshift_1``, falls under 0.266 V (doc/latches.rst, section Headroom and swing).

Trimmed, the tails move by at least 23.5% up and 27.8% down. The trim ends lie outside the template's swing window:
at VEE the swing reaches about 0.35 V, and with the template's lowest VBE of a conducting pair (0.7575 V) that
puts a pair under the VCE floor when hot, so the trim is meant for bring-up and for measuring a block at other
currents. With VREF_ADJ at VEE the beta helper and its diode
carry up to 1.45 mA, 1.45 times their stated 1.0 mA (a scratch run of the bias bench over 108 points of the sweep
on the schematic). That is past the 1.35 of the row, which judges the untrimmed cell only, and inside the template's
derating of 2.0 on the electromigration limits.

At both ends of the range, every HBT of the bias cell, both buffers and the level shift stays under the 1.6 V limit
over the sweep (row ``trim_vce_max`` of ``benches/trim.sp``, extracted cells). The highest is the level shift's Y sink
trimmed down, 1.5223 V at hbt bcs, res wcs, 150 C and 3.15 V, then at the same point the beta helper at 1.5099 V and
the buffers' tails at 1.4987 V. Trimmed up, the highest is XQ3 at 1.4339 V (hbt wcs, res bcs, -40 C, 2.85 V). The
latches are not in that bench.

.. list-table:: VCE of the bias cell's HBTs over the sweep, V (headroom bench, extracted)
   :header-rows: 1

   * - device
     - lowest
     - highest
   * - XQ1
     - 0.6946 (hbt bcs, res wcs, 150 C, 2.85 V)
     - 0.8940 (hbt wcs, res bcs, -40 C, 3.15 V)
   * - XQ2
     - 0.6001 (hbt bcs, res wcs, 150 C, 2.85 V)
     - 0.8215 (hbt wcs, res bcs, -40 C, 3.15 V)
   * - XQ3
     - 1.1043 (hbt bcs, res wcs, 150 C, 3.15 V)
     - 1.3125 (hbt wcs, res bcs, -40 C, 2.85 V)
   * - XQD3
     - 0.6773 (hbt bcs, res wcs, 150 C, 2.85 V)
     - 0.8789 (hbt wcs, res bcs, -40 C, 3.15 V)
   * - XQH
     - 0.6714 (hbt wcs, res bcs, -40 C, 2.85 V)
     - 1.3529 (hbt bcs, res wcs, 150 C, 3.15 V)
   * - XQHD
     - 0.7539 (hbt bcs, res wcs, 150 C, 2.85 V)
     - 0.9471 (hbt wcs, res bcs, -40 C, 3.15 V)

Untrimmed, the beta helper carries the library's highest VCE, 1.3529 V, 47 mV under the 1.4 V stretch limit.

Hand calculations
~~~~~~~~~~~~~~~~~

``tests/test_vref_hand.py`` compares three figures at tt with ngspice on the schematic. The Nx 2 tail of
``clatch_buf_2`` carries 2.0039 times the unit tail of ``clatch_buf_1`` (hand 2.0, within 1%). A unit tail carries
(VREF - VBE)/R_E, with the VBE of a lone npn13G2 at the same current and VCE, within 0.2% (tolerance 2%). XQ2's
current times XR3 equals n VT ln(8 I1 / I2) plus the emitter resistances' drops, with the model card's emission
coefficient n, within 0.8% (tolerance 3%); the plain VT ln(8 I1 / I2) would read 14% low.
