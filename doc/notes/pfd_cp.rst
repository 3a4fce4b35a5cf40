PFD and charge pump design notes
================================

Phase-frequency detector
------------------------

- We first shifted the pulse nodes to vcp with a cross-coupled latch of
  thick-oxide devices. With 1.2 V on the pull-down gates the latch took about
  400 ps from the ref edge to up, and the outputs were stretched by another
  300 ps on release. The thick-oxide PMOS threshold is about 0.75 V, above
  vcp - vlv (0.55 to 0.61 V over the corners), so a plain thick-oxide inverter
  on vcp driven at 1.2 V is already a level shifter with only leakage through
  its PMOS. The latch was removed.
- With two delay inverters after the reset NOR the reset pulse was about
  300 ps. The NOR alone closes the loop now, and the strength of its series
  pull-up sets the width.
- At a 150 ps internal pulse the outputs did not reach full swing because the
  thick-oxide drivers loaded the dynamic node directly. The pulse node now goes
  through a small inverter and a fanout-of-three buffer. The complement takes
  one more inverter, so the true path gets an always-on pass gate of about the
  same delay, which keeps up and upb within about 15 ps of each other.
- Skewing the drivers (fast fall, slow rise for up and upb) made both PMOS
  steering switches overlap at each edge and cut the source-node bump in the
  pump from 140 mV to 40 mV. The weak pull-up left up below mid-rail in lock,
  so we went back to balanced drivers and accept the bump.
- The dn pull-down is 5 um instead of 4 um. This trims the integral pump's net
  charge in lock at out = 0.8 V to about -0.1 fC per reference cycle at tt.
- The integral pump's net charge in lock moves with the corner, from about
  +0.4 fC per cycle at fast to -0.65 fC at slow (about +30 ps and -50 ps of
  phase at 13 uA). The source and sink nodes still bump by 100 to 200 mV at
  each edge, and the large source and sink devices put tens of fF on them, so
  this is the likely cause. A weak cross-coupled inverter pair that pulled the
  true and complement crossings together cut the spread by about 0.13 fC at
  each corner, but it narrowed the lagging pulse to 60 ps at fast and added
  6 uA on vlv, so it was not kept. Cascoding the source and sink would
  isolate these nodes and is the next step.
- The lagging pulse is about 30 ps shorter than the pulse in lock (136 ps
  against 163 ps at tt), because the stacked NOR pull-up is slower when both
  inputs fall together. The detector gain is therefore steeper over the first
  few tens of ps of phase error.
- The reset pulse scales with the corner, from about 100 ps at fast to 200 ps
  at slow.

Charge pump
-----------

- A thick-oxide input pair cannot cover out from 0.35 to 1.3 V on a 1.69 to
  1.87 V rail (the PMOS threshold alone is about 0.75 V). The matching
  amplifier and the dump buffer use thin-oxide NMOS pairs with thin-oxide PMOS
  diode loads. Their drains stay near 1.3 V, so no thin-oxide device sees more
  than about 1.3 V. The buffer's mirror output needs a thick-oxide cascode
  because the dump node goes down to 0.35 V.
- A sink gate driven only by the amplifier's mirrored current made the
  amplifier supply the whole sink bias, and the amplifier lost headroom at the
  top of the range. Three quarters of the sink current now comes from a fixed
  PMOS copy and the amplifier adds the last quarter, which also keeps the sink
  gate at a low impedance so the matching loop has one dominant pole (0.5 pF on
  the replica node).
- Steering switches of 1 um raised the source node to about 1.25 V at 24 uA.
  At the slow corner this pushed the PMOS source out of saturation and the up
  current fell to 19 uA. The switches are 2 um, and the source, replica and
  bias PMOS use twice the width they started with.
- At 24 uA, slow corner and out = 1.3 V the source still runs out of headroom
  (22 uA, 5.8% mismatch). Every other corner and current holds matching within
  1%.
- With the tails biased from the switched gate line, disabling the pump left
  the thin-oxide pair drains near vcp with out as low as 0.35 V on the gates,
  about 1.4 V across the oxide at the fast corner. The tails now hang on
  ibias directly, so the amplifier and buffer stay biased while the pump is
  disabled (about 44 uA from vcp at 13 uA, the band DAC's own current
  included).
- With up or dn held static, the dump buffer sources or sinks the idle
  current, so the supply figure with a switch closed is higher than in lock.
