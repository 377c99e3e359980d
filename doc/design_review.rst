Design review
=============

The track-and-hold of JABS samples ``vin`` onto a 1 pF hold capacitor through
the main switch MS. The gate ``g`` of MS is pre-charged to VDD by Ma and then
boosted by Cboot, as in "Reduction of Bootstrapped Switch Area Consumption
Using Pre-Charge Phase" (Sect. 3). Before any of it was designed, the
architecture was examined for concrete cases that break it, and the
architecture was then changed. This page keeps the result.

Each row gives the failing case, its severity, the fix now in the
architecture (or the rule that the part must follow when it is built), and
the bench, check or run that will show the case is handled. You should read
the severity as the specification row that the case would fail, or as lost
margin where it only narrows one. Rule numbers refer to the rules of the
bootstrap circuit in the architecture (section Bootstrap circuit). Nothing of
the block is built yet in this repository, so no covering bench, check or
fault entry exists yet and every row says so. A row is closed only when its
covering test runs in sign-off and passes.

First review
------------

The figures of the first review come from transistor-level ngspice models of
the bootstrap core with the kit's hv models, ideal logic and sizes chosen for
the review. They show that a fault exists but do not size the design.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - MNin and MNx were gated by ``g``, and ``b`` and ``x`` were left
       floating in pre-charge. Once Ma lifted ``g`` past a threshold, the
       Cboot side started the boost by itself and Mblk turned off early. The
       pre-charge then added 0.13 V instead of about 0.5 V, and the gate
       drive at vin 3.05 V was 2.48 V to 2.73 V (2.69 V at sf, -40 °C,
       cap bcs).
     - Blocks the gate drive row.
     - Rule 1. The Cboot side stays in hold until VS2 falls. MNbot and MPx
       take their gates from VS2, and MNin, MNx and MPchg from ``z``.
     - The ``vgs`` bench of the track-and-hold schematic at 0.25 V and
       3.05 V, printing V(``g``) at the fall of VS2, and a phase table of
       every device at both ends of the range. Not built yet.
   * - DR2
     - VS1 and VS2 switched on the same edge of ``gd``. The OR gate is one
       stage slower than the NAND, so Cboot was connected before Ma was off.
       Boosted charge flowed back through Ma, ``p`` reached 4.06 V (0.7 V of
       forward bias on the drain of Ma in its ``vdd`` well), and the gate
       drive lost 25 mV to 50 mV.
     - Narrows the gate drive margin.
     - VS2 is NAND(hb, VS1), so VS2 can fall only after VS1 has risen.
       Rule 2 keeps ``p`` below VDD + 0.3 V.
     - The largest V(``p``) minus VDD, printed by the ``stress`` bench with
       ``benches/stress.py``. Not built yet. No specification row gates this
       figure.
   * - DR3
     - Near the top of the input range, MNcas saw 4.15 V to 4.5 V for about
       80 ps at every hold edge. It conducts only once the stack's middle
       node is a threshold below VDD, while ``g`` is still near 5.9 V. MPcon
       stayed on and drained Cboot, and the ``vdd`` diffusion of MPchg was
       forward-biased into the ``t`` well by 0.57 V. A coarse time step
       misses the spike. With the two-step turn-off, releasing ``x``
       together with MNbot still put 4.5 V to 4.6 V on MPcon and Mblk.
       Releasing ``x`` with ``hd`` left 3.82 V as the worst figure (drain of
       MNoff, ss, -40 °C) with ideal 0.1 ns control edges, which is still
       above the limit of the stress rows.
     - Blocks both stress rows. They remain the tightest rows.
     - Rule 5. The boosted charge leaves ``g`` through MNbot and MPcon
       before MNoff conducts, and MPx releases ``x`` only with ``hd``.
       Stress is measured with time steps of 10 ps or less.
     - The ``stress`` bench with ``benches/stress.py`` at both ends of the
       input range and every corner. Not built yet.
   * - DR4
     - With ``en`` low and the clock stopped low, VS1 = OR(clk, gd) was low,
       so Ma and Mblk drove ``g`` against MNcas and MNoff. The standby
       current was 214 µA in one model and 808 µA in another.
     - Blocks the standby current row.
     - Every phase signal is derived from the internal hold ``h``, which is
       clk OR NOT en.
     - The ``standby`` bench with the clock stopped high and stopped low.
       Not built yet. R2.2 adds a running clock.
   * - DR5
     - After a long standby the first sample was off by -3.6 mV or +2.4 mV,
       against the 1 mV of the enable row. The charge lost from Cboot
       depended on the previous held value, and the phase of ``en`` against
       the clock was left open. With ``en`` rising just after ``clk``, the
       second sample came later than the limit.
     - Blocks the enable time row.
     - The history-dependent loss goes with the fixes of DR1 and DR2. The
       enable bench steps ``en`` through four phases of the clock and prints
       the worst.
     - The ``enable`` bench at 0.25 V and 3.05 V with four phases of ``en``.
       Not built yet.
   * - DR6
     - The gate drive faults could not fail on a design that is not
       weakened. Bypassing the delay moved the gate drive by 4 mV to 24 mV.
       Opening Ma cost only 37 mV, because MPclamp and MNcas pre-charged
       ``g`` to a threshold below VDD.
     - The fault check fails.
     - Rule 4 lets MPclamp act only while VS2 is low. With rule 1 an open
       Ma leaves MS off. The ``vgs`` bench prints the pre-charge level, and
       a goal of at least 3.1 V on it catches the delay bypass. A gate drive
       fault that still passes stays in as a listed miss.
     - The ``[[fault]]`` entries ``ma_open_vgs``, ``delay_bypass_vgs`` and
       ``delay_bypass_precharge`` in ``signoff/track_hold.toml``. Not planted
       yet.
   * - DR7
     - From the hold edge until VS2 fell, ``x`` floated and was coupled up
       to 3.82 V. An nmos Mb with its gate at 0 V then saw 3.82 V, and the
       drain of MPx was forward-biased by 0.5 V.
     - Blocks the gate stress row if Mb is an nmos.
     - Rule 3. ``x`` is driven in every phase. Mb may be a pmos gated by
       VS2.
     - The ``stress`` bench, with ``x`` among the probed nets. Not built
       yet.
   * - DR8
     - Eq. 13 left out the capacitance on ``t``, which is the n-well of the
       boosted pmos devices (about 14 fF for 12 µm by 10 µm), the junction
       of MPchg and the wiring. Counted, they cut the gate drive margin from
       97 mV to 6 mV. Magic's extraction rules for this kit have no n-well
       capacitance, so the gate drive after extraction reads about 0.1 V
       high.
     - Narrows the gate drive margin. Sign-off cannot see it.
     - Cboot is sized with the ``t`` parasitics counted. An own check
       computes the well capacitance from the layout and re-runs the gate
       drive with it added.
     - The hand analysis in ``analysis/`` with a test on the well term, and
       the well-capacitance check on the extracted netlist. Neither is built
       yet.
   * - DR9
     - With the 24 µm switch first planned and an ideal Eq. 13 gate, THD was
       -57 dB to -59 dB at every corner, and only -60 dB to -61 dB with a
       constant VGS of 3.3 V. Charge injection and the turn-off instant
       vary with the signal and set the distortion. The on-resistance moves
       by only 24 Ω.
     - Blocks the THD row.
     - MS shrinks to about 8 µm (-62 dB with a 1 ns gate fall, -66 dB with
       0.5 ns), the gate falls in 0.5 ns or less, and the hand analysis
       sizes MS from THD against fall time.
     - The ``thd`` bench with ``benches/fft.py`` on the schematic at every
       corner, and THD against fall time in ``analysis/``. Not built yet.
   * - DR10
     - A 16-device core took 16.4 s for a 6.6 µs transient. With the logic
       and resistance extraction a THD run can take about 164 s, and a
       sign-off run at nine corners would then need 63 min to 89 min on
       2 cores. That is longer than the 60 min allowed for the whole CI run.
     - Blocks the CI time limit.
     - Five locked corners, each MOS corner once at its worst temperature.
       The gate drive row runs at both temperature ends, benches share
       decks, mismatch samples use the worst level only, and the full matrix
       runs in characterisation outside CI.
     - The timing of the first extracted THD run and of ``.ci/run``. Not
       run yet, because no layout exists.
   * - DR11
     - A pmos from ``g`` to ``b`` gated by ``z``, first proposed for the
       return to hold, also conducts in pre-charge because ``z`` is low
       then. The pre-charge stopped at 2.69 V and the gate drive at vin
       3.05 V fell to 2.36 V.
     - Blocks the gate drive row.
     - Rule 5 forbids any discharge path of ``g`` that is gated by ``z``
       alone.
     - The phase table and the ``vgs`` bench of the schematic. Not built
       yet.
   * - DR12
     - With the hold capacitor tied to ground, the two-step turn-off of DR3
       lets MS turn off up to 1 ns later at low inputs than at high ones.
       THD was -47.2 dB at tt. With bottom-plate sampling the same core gave
       -70.7 dB at tt, -65.2 dB at ss_cold, -70.9 dB at sf_hot and -69.9 dB
       at ff_hot.
     - Blocks the THD row.
     - Rule 5. Mbp, with its source at ground, opens first and sets the
       sampling instant. MS turns off in two steps after it.
     - The ``thd`` bench at every corner, and the comparison of both
       schemes in ``analysis/``. Not built yet.
   * - DR13
     - Even with break before make, ``p`` rose to VDD + 0.74 V during the
       boost, because ``z`` (the gate of Mblk) lags ``t`` while ``g`` passes
       VDD. The drain junction of Ma in its ``vdd`` well then passes boosted
       charge to ``vdd``. An nmos Mb (gate NOT VS2) and a stronger pull-up
       in INVtb raised the gate drive from 2.36 V to 2.71 V, but ``p``
       stayed high. With Ma in the ``t`` well the junction stops conducting,
       but ``p`` floats to VDD + 1.4 V and the gate drive drops by about
       10 mV.
     - Narrows the gate drive margin and forward-biases a junction.
     - Rule 2. ``z`` must turn Mblk off before ``g`` passes VDD.
     - The largest V(``p``) minus VDD in the ``stress`` bench. Not built
       yet. No specification row gates this figure.
   * - DR14
     - ``x``, INVtb and MNx (gated by ``z`` since DR1) form a latch, because
       a low ``x`` makes ``z`` high, which keeps MNx on and ``x`` low. At
       hold entry MPx has to overpower MNx. At ss, -40 °C, cap bcs it did
       not. ``x`` stayed at 1.0 V, ``t`` at 2.35 V in hold, and the gate
       drive at vin 0.25 V was 2.55 V. With a pmos gated by VS2 in series
       with MNx, the gate drive was 2.76 V to 3.04 V at tt, ss_cold, sf_cold
       and ff_hot over the whole input range.
     - Blocks the gate drive row at the slow corners.
     - Rule 3. MNx reaches ``b`` only through a pmos gated by VS2, which is
       off in hold.
     - The ``vgs`` bench at every corner and both temperature ends. Not
       built yet.

Second review
-------------

The second review worked through the architecture by reading only, and
nothing was simulated. None of the parts that its cases concern is built
yet. The rule in each row is what the part must follow when it is built, and
each case is to be tested once the schematic exists. The specification rows
named here stand in ``signoff/track_hold.toml``. They fail until their
benches exist, and the pending rows of their locked parents
(``thd*``, ``standby_current*``, ``stress_vgs*`` and ``stress_vds*``) hold them
open meanwhile.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 6 36 14 26 18

   * - id
     - failing case
     - severity
     - rule for the part
     - specification row
   * - R2.1
     - At every hold edge ``vin`` is shorted to ``vss`` through MNin and
       MNbot. With vin at 1.65 V in track, ``h`` rises, VS2 rises and MNbot
       turns on. Rule 5 holds ``x`` low until ``hd``, so ``z`` stays at
       ``t`` and MNin stays on until ``hd``. The input source then drives
       about 3 mA into ``vss``, which no supply current row counts. A 50 Ω
       source survives it. An envelope detector with an output resistance
       of some kΩ does not, because ``vin`` collapses while MS is still on
       (``g`` about 3.3 V), ``vout`` follows, and ``bp`` is pulled below
       ground until Mbp conducts. The sample is then lost, and no current
       row, all of which use a 50 Ω source, can show it.
     - Loses the sample with the envelope detector as source.
     - No path from ``vin`` to ``vss`` may conduct in any phase or at any
       edge. The path from ``vin`` to ``b`` must be opened by ``h`` before
       MNbot conducts, for example with a transmission gate between ``vin``
       and MNin. The node between the two devices must have a defined level
       in every phase (rule 3).
     - ``thd_source_4k7``. THD at most -60 dB with the input source
       resistance raised to 4.7 kΩ, and the mean ``vin`` current printed.
   * - R2.2
     - The running clock toggles a node in standby. Built with a NAND,
       ``h`` = clk OR NOT en is NAND(NOT clk, en), which needs an inverter
       on ``clk`` ahead of the NAND. That inverter keeps switching while
       ``en`` is low. Its load (one NAND input plus drain and wiring, about
       8 fF) draws about 260 nA from ``vdd`` at 10 MHz before any
       short-circuit current. The standby row measures a stopped clock
       only.
     - Blocks the standby current row with a running clock.
     - In standby the clock must switch no node that is charged from
       ``vdd``. ``hb`` is formed as NOR(clk, NOT en) and ``h`` is derived
       from ``hb``, so ``clk`` drives only a gate whose output ``en``
       holds. In that NOR the pmos driven by NOT en is placed next to
       ``vdd``, to avoid recharging the stack node at every clock edge.
     - ``standby_current_clock_running``. At most 100 nA with ``en`` low and
       the clock running at 10 MHz.
   * - R2.3
     - The stress bench never holds a value that differs from the input.
       With a DC input ``vout`` already equals ``vin`` when track starts.
       With a held 0.25 V and a new input of 3.05 V, ``g`` reaches only
       about 3.2 V in pre-charge, and MS works as a source follower that
       lifts the 1 pF to about 1.2 V to 1.6 V in 0.5 ns to 1 ns. Cboot
       then takes ``g`` towards 5.9 V in about 0.1 ns, faster than MS
       (about 180 Ω at 8 µm) can charge ``vout``. The gate-to-``vout``
       voltage of MS then peaks near 3.7 V to 4 V.
     - Blocks the gate stress row. The present stimulus cannot show it.
     - Every device must stay within the stress limits when track starts
       with the held value at the opposite end of the input range, in both
       directions and at every corner. The rise of ``g`` after pre-charge
       and the length of the pre-charge must be set so that ``vout``
       follows closely enough.
     - ``stress_vgs_step`` and ``stress_vds_step``. Each at most 3.6 V,
       with ``vin`` stepped between 0.25 V and 3.05 V during hold in both
       directions, at every corner.

Arithmetic of the second review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of the second review were recomputed by hand from the
architecture. They are estimates, not simulation results.

.. list-table:: Recomputed figures
   :header-rows: 1
   :widths: 6 24 30 40

   * - id
     - figure as stated
     - recomputed
     - remark
   * - R2.1
     - 3 mA through about 500 Ω at vin 1.65 V
     - 1.65 V / 500 Ω = 3.3 mA
     - Follows. The 500 Ω is assumed, because the architecture sizes
       neither MNin nor MNbot. At vin 3.05 V the same path carries about
       6.1 mA, so the top of the range is the worse case.
   * - R2.1
     - 30 µA average per ns of overlap
     - 3.3 mA × 1 ns × 10 MHz = 33 µA
     - Follows. The architecture does not give the overlap, which lasts
       from MNbot turning on until ``hd``.
   * - R2.1
     - A 50 Ω source survives, a source of some kΩ does not
     - 1.65 V × 500 / 550 = 1.50 V with 50 Ω. 1.65 V × 500 / 5200 = 0.16 V
       with 4.7 kΩ.
     - Follows. The 0.15 V dip stays within the floating swing of ``bp``,
       while a drop of about 1.5 V drives ``bp`` far enough below ground
       for Mbp to conduct. Note also that ``b`` then sits on a divider
       between ``vin`` and ``vss`` instead of at ground, so ``g`` falls by
       less than vin in the first step of rule 5. This is not quantified
       here.
   * - R2.2
     - About 5 fF for a NAND input of 3 µm gate width
     - 41 fF × 3 / 24 = 5.1 fF
     - Follows if the logic uses L = 0.45 µm as MS does. The 41 fF is the
       inversion capacitance of MS at 24 µm, so the figure bounds the mean
       gate load from above.
   * - R2.2
     - 8 fF × 3.3 V × 10 MHz = 260 nA
     - 264 nA
     - Follows. This is the mean supply current C·V·f (the power is
       C·V²·f, about 0.87 µW). Short-circuit current adds to it, so the
       limit of 100 nA is missed by more than a factor of 2.
   * - R2.3
     - ``g`` at most 3.2 V in pre-charge
     - 3.19 V to 3.22 V in the prototype core of the architecture
     - Follows.
   * - R2.3
     - MS about 180 Ω at 8 µm
     - 60 Ω × 24 / 8 = 180 Ω
     - Follows for VGS 3.3 V at vin 0.25 V. At VGS 2.7 V and vin 3.05 V the
       same scaling gives about 250 Ω.
   * - R2.3
     - ``vout`` at 1.2 V to 1.6 V after 0.5 ns to 1 ns of pre-charge
     - Square-law follower with β of about 2.1 mA/V² (from 180 Ω at 2.6 V
       overdrive), the threshold rising from 0.70 V to 1.09 V with ``vout``,
       ``g`` stepped to 3.2 V at once and a 50 Ω source gives 1.4 V and
       1.7 V.
     - Follows. The estimate is high because ``g`` in fact rises during the
       pre-charge. The architecture gives no pre-charge length.
   * - R2.3
     - Peak gate-to-``vout`` voltage of 3.7 V to 4 V
     - The same model with ``g`` rising linearly to 5.9 V gives 3.9 V to
       4.1 V for a 0.1 ns rise and 3.7 V to 3.9 V for a 0.2 ns rise.
     - Follows in size. The estimate ignores the dip of ``vin`` on its
       50 Ω source, which lowers ``g`` slightly. The architecture does not
       fix the rise time of the boost (0.1 ns is the ideal control edge of
       the first review's model).

Later changes
-------------

A later change to the architecture gets the same review before its design
work starts. The change is worked through concrete cases against the
specification and the architecture alone, with headroom, range, stability
and start-up checked at the worst corner with real loads and parasitics.
Only faults that come with a failing case are kept. The findings are added to
this page as a new table with ids of their own (R3.1 and on), each with its
severity, its fix or the reason for none, and the bench, check or run that
covers it. A case that needs a new condition gets a new specification row,
and no existing limit is changed. Rows already on this page stay as they are.
