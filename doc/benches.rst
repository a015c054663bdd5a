Specification benches
=====================

Each cell with a row in the specification has a plain ngspice deck in benches/ that measures the
row's figure. signoff runs the deck on its own extraction of the cell at both corners and at each
load of the row, supplying the models, the temperature, the cell's netlist and the parameters
vdd, slew and cload, and judges every figure that the deck prints as "name = number".

.. list-table::
   :header-rows: 1

   * - Deck
     - Arcs
     - Figures
   * - benches/inv_1.sp
     - A to Y
     - a_rise, a_fall, signed_pct, mismatch_pct
   * - benches/mux2_1.sp
     - A0 to X with A1 low and high (S low), A1 to X with A0 low and high (S high)
     - a delay for each arc, side state and output edge, signed_pct, mismatch_pct, skew_pct
   * - benches/buf_4.sp
     - A to X
     - a_rise, a_fall, signed_pct, mismatch_pct
   * - benches/ebufn_2.sp
     - A to Z with TE_B low
     - a_rise, a_fall, signed_pct, mismatch_pct

The input is a straight ramp whose 20 to 80 % time is {slew}, so the full ramp takes slew/0.6.
Delays run from 50 % of the input to 50 % of the output, and each is named by the edge of the
output, so that t_rise is the delay to a rising output. signed_pct is 100 (t_rise - t_fall) over
their mean for the worst arc and side state, and mismatch_pct is its size. skew_pct compares A0
to X with A1 to X for each output edge, pairing the arcs whose idle data input sits at the same
level, and takes the worst of the four pairs. The multiplexer's deck runs its four arcs in one
transient of four 12 ns segments. The three-state driver's deck holds TE_B low and leaves 6 ns
between its two edges, so that the falling edge at 90 fF starts from a settled output.

The worst arc is picked in one expression that compares every arc with the others. An earlier
form compared each arc with the mismatch_pct that a previous measure had computed, and the
rounding of that figure let the comparison fail for every arc at ss_100C_3v00 and 45 fF, so the
last arc was taken instead of the worst.

nesttwig/char/bench.py renders a deck as signoff does, on a netlist of our choice, so that the
tests can run it on the built cells and on edited copies. tests/test_benches.py holds each deck
to the cell's Liberty at the reference point (200 ps and 15 fF per unit of drive, so 60 fF for
ne_buf_4 and 30 fF for ne_ebufn_2) at tt_025C_3v30: the mismatch within one percentage
point of the one from cell_rise and cell_fall, the signed figure with the same sign and within
one point, and the multiplexer's skew within one point of the one from its A0 and A1 tables.
3 fF added on one input inverter's output must raise the skew above 5 %, the pick must find the
worst arc wherever it stands in the deck, and a netlist without a pin or a run that fails must
fail.

The figures that `signoff run signoff/ne.toml` printed on commit 01246ca:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - 5 fF
     - 15 fF
     - 45 fF
     - Limit
   * - inv_1_mismatch (%)
     - tt_025C_3v30
     - 4.21
     - 2.04
     - 7.33
     - 5
   * - inv_1_mismatch (%)
     - ss_100C_3v00
     - 3.78
     - 7.83
     - 11.60
     - 5

ne_inv_1 misses its row at 45 fF and at ss_100C_3v00, and stands in signoff/pending until the
sizing loop picks its widths. The multiplexer's rows are met, and Cells gives their figures.
