Bias reference and band DAC design notes
========================================

We keep here what did not work in bgr and idac and how it was fixed.

- The first bgr mirror was 1 um wide and 4 um long. At 10 uA it needed a Vsg of
  about 1.3 V, so the gate line sat near 0.3 V and the core settled slowly. A
  square 1 um device brings the Vsg to about 0.8 V.
- With the cascode bias of bgr set higher than about 0.5 V, the mirror devices
  ran out of Vsd at the temperature extremes and the drift grew from 0.1% to
  2.5%. The bias diode is now long enough to hold pc near 0.45 V.
- Plain NMOS mirrors in idac ran in deep weak inversion. Drain-induced barrier
  lowering then gave 4% to 14% errors between a diode at 0.3 V and outputs at
  0.7 V to 1.1 V, even with 20 um long devices. Every NMOS mirror is now
  cascoded. The cascode gates come from the top of the input diode, which a
  small rppd resistor lifts by 0.2 V.
- Thin-oxide gate leakage of the 435 DAC cells flows through the reference
  filter resistor. With 2 Mohm and larger cells the drop reached 40 mV. It
  also depended on the code, because a cell that is switched off leaks about
  ten times more than one that conducts. The bypass removes this drop, so
  after settle fell the current drifted by 0.7% with the filter time constant.
  We reduced the cell gate to 1 um by 0.5 um, lowered the resistor to 850 kohm
  with 30 pF, and keep every cell conducting (next point), so the drop is
  small and constant.
- Turning cells off by pulling their cascode gates to vdda moved the channel
  charge of the cell devices onto the filtered gate line. After a band change
  the current was 4% off and recovered with the 20 us filter time constant.
  The DAC now steers each cell either to isum or to a dump diode, so the cell
  devices never change state. This costs a constant 505 uA.
- A high-voltage NMOS alone could not pass the cascode bias quickly because of
  its body effect, and the fast pull-up turned one side off before the other
  side was on, which pulled the cell drains to vdda. The off level (pch) now
  sits about 0.4 V below vdda, the on level is passed by a high-voltage NMOS in
  parallel with a thin-oxide PMOS whose well is tied to the switched node, and
  the pull-up to pch is weak, so the new side conducts first.
- A thin-oxide NMOS pass device was tried for the on level, but with its gate
  at 0 V it would hold 1.4 V across the oxide at the fast corner.
- At code 31 the dump diode carried no current and fell to 25 mV, so the off
  dump cascodes held 1.4 V across their oxide at the fast corner. Four cells
  that always feed the dump keep it near 0.2 V.
- At slow with vdda at 1.56 V, the body effect of the DAC cascodes left no
  headroom at isum of 1.0 V. The cell devices and the cascodes now have their
  wells tied to their sources.
- With settle held low, the DAC is still fully off at 20 us rather than 28%
  short. The filter capacitors return to vdda, so the cell gates start at vdda
  and the cells only conduct once the gate line is within about 0.4 V of its
  final value. This is intended, because the ring then starts from its lowest
  current.
- A gain error of about +0.8% remains on I_dac at every code. It comes from the
  residual gate leakage and the reference cells and is far below one band step.
