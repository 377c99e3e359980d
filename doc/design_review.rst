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
bootstrap circuit in the architecture (section Bootstrap circuit). The block
exists as a schematic, with no layout yet. Where a part that carries a row's
test exists (the hand analysis, the logic and delay cells, the schematic and
its benches), the row says what it shows, and every other covering part is
marked "Not built yet". The figures of the schematic benches are in the
sections Schematic of the block (the first schematic) and Cut-off of rule 11
in the schematic (the committed one). A row is closed only when its covering test
runs in sign-off and passes, on the extracted layout for a specification
row.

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
       every device at both ends of the range. Built; see Schematic of the
       block.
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
       ``benches/stress.py``. Built; see Schematic of the block. No
       specification row gates this figure.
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
       input range and every corner. Built; see Schematic of the block.
   * - DR4
     - With ``en`` low and the clock stopped low, VS1 = OR(clk, gd) was low,
       so Ma and Mblk drove ``g`` against MNcas and MNoff. The standby
       current was 214 µA in one model and 808 µA in another.
     - Blocks the standby current row.
     - Every phase signal is derived from the internal hold ``h``, which is
       clk OR NOT en.
     - The ``standby`` bench with the clock stopped high and stopped low.
       R2.2 adds a running clock. Built; see Schematic of the block.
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
       Built; see Schematic of the block.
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
     - The ``stress`` bench, with ``x`` among the probed nets. Built; see
       Schematic of the block.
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
       the well-capacitance check on the extracted netlist. The hand
       analysis counts the well in the budget of ``g`` and ``t`` and sizes
       Cboot with it (up to 65 mV of gate drive at vin 3.05 V, see the hand
       analysis report), and ``tests/test_bootstrap.py`` holds the well term
       against a hand value. The well-capacitance check is not built yet.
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
       corner, and THD against fall time in ``analysis/``. The analysis
       bench ``analysis/ms_thd.py`` is built: at L 0.6 µm with the hold
       capacitor grounded, 24 µm gave -53.7 dB to -56.4 dB and 8 µm with a
       1 ns fall -60.6 dB at the worst corner, so MS is 8 µm. The ``thd``
       bench is not built yet.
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
     - The phase table and the ``vgs`` bench of the schematic. Built; see
       Schematic of the block.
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
       schemes in ``analysis/``. The comparison is built
       (``analysis/ms_thd.py``): with an ideal gate, 8 µm and a 1 ns fall,
       bottom-plate sampling gave -71.1 dB at the worst corner against
       -60.6 dB grounded. The ``thd`` bench is not built yet.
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
     - The largest V(``p``) minus VDD in the ``stress`` bench. Built; see
       Schematic of the block. No specification row gates this figure.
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
     - The ``vgs`` bench at every corner and both temperature ends. Built;
       see Schematic of the block.

Second review
-------------

The second review worked through the architecture by reading only, and
nothing was simulated. None of the parts that its cases concern is built
yet. The rule in each row is what the part must follow when it is built, and
each case is to be tested once the schematic exists. The rule column states
rules 7 to 9 as the architecture now has them, after C1, C3, C4, P3 and P8
below. The specification rows named here stand in
``signoff/track_hold.toml``. They fail until their benches exist, and the
pending rows of their locked parents (``thd*``, ``standby_current*``,
``stress_vgs*`` and ``stress_vds*``) hold them open meanwhile.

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
     - Rule 7. ``vin`` is cut off from ``b`` before MNbot closes at the
       hold edge, and MNbot opens before ``vin`` is connected again at the
       start of track. MNin stays on ``z``, and a transmission gate in
       series with it (nmos on ``hb``, pmos on ``h``) opens one NAND delay
       before VS2 rises. The node between the transmission gate and MNin is
       held at a defined level in hold.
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
     - Rule 8. With ``en`` low a running clock toggles no internal node.
       ``hb`` is NOR(clk, NOT en), made in a ``nor2`` cell with a fixed
       input order in which the pmos driven by NOT en sits next to ``vdd``.
       The series node between the two pmos devices is then cut off from
       the rail in standby. ``h`` is NOT hb.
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
     - Rule 9. The pre-charge length and the rate of rise of ``b`` are set
       so that the voltage between ``g`` and ``vout`` stays within 3.6 V
       with ``vin`` stepped in both directions during hold. It is designed
       for 3.3 V. The rate is set by an rppd of about 10 kΩ in the path
       from ``vin`` to ``b``, in series with the transmission gate of
       rule 7. No resistance is placed between ``t`` and ``g``.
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
     - Follows for logic at L = 0.45 µm, the length first chosen for MS.
       The 41 fF is the inversion capacitance of MS at 24 µm, so
       the figure bounds the mean gate load from above. At the rated lengths
       of rule 10 the gate capacitance grows by about a third, which makes
       the standby case worse.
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

Rated gate length
-----------------

R3.1 comes from a reading of the SG13G2 Process Specification (Rev. 1.2,
sections 2.4 and 2.5), and no simulation is behind it.

.. list-table:: Finding on the rated gate length
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3.1
     - MS and the prototype cores were sized at L = 0.45 µm. The layout
       rules allow 0.45 µm and 0.40 µm (Gat.a3, Gat.a4), but the process
       specification rates a gate voltage of 3.3 V at most (27 °C) only at
       L ≥ 0.6 µm for ``sg13_hv_nmos`` and L ≥ 0.5 µm for
       ``sg13_hv_pmos``. Every device of the block conducts at its full
       voltage at some edge.
     - Puts the block outside the process rating. No row sees it.
     - Rule 10. Every hv device of a signed-off block is drawn at or above
       the rated length. The gate capacitance grows by about a third, so
       MS and Cboot are sized at the rated lengths.
     - A test over each block netlist that refuses a device shorter than
       the rated length, added with the first block netlist. Not built
       yet.

The generator side is the only part of R3.1 that is built. The ``hv_switch``
sweep has instances at the rated lengths (``hv_switch_n4_rated`` at L 0.6 µm,
``hv_switch_p4_rated`` at L 0.5 µm) and one long-channel instance
(``hv_switch_n2_long`` at L 3 µm), each with an on-resistance row in
``signoff/primitives.toml``. The other ``hv_switch`` instances stay at
L 0.45 µm.

Review of rules 7 to 10
-----------------------

"Design review of the track-and-hold plan" (section Later findings) reports
that the change which added rules 7 to 10 was examined with small ngspice
models on the kit's hv models, ideal switches and an ideal Cboot. Those
models, like the prototype and the further examination that follow, are not
part of this repository and were not run here. Their figures guide the design, and the project
measures its own before it quotes any. Two rows that these findings call for
stand in ``signoff/track_hold.toml``: ``input_current`` (mean ``vin`` current
at DC 3.05 V through 50 Ω, at most 5 µA) and the stretch row
``stress_rated`` (largest device voltage against the process rating of
3.3 V, with the time above it printed). Their benches come with the stress
and THD benches.

.. list-table:: Findings of the review of rules 7 to 10
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Neither way first suggested for rule 7 keeps the gate drive. A
       series nmos of 4 µm by 0.6 µm with its gate at 3.3 V lifted ``b``
       only to 2.33 V (tt) and 2.27 V (ss) from a 3.05 V input. A series
       pmos with its gate at 0 V moved ``b`` only to 0.03 V from a 0.25 V
       input. An MNin replaced by a transmission gate loses the ``z``
       interlock, and Cboot kept 3.07 V instead of 3.22 V with a lead of
       0.2 ns.
     - Blocks the gate drive row.
     - Rule 7. MNin stays on ``z``, and a transmission gate in series with
       it (nmos on ``hb``, pmos on ``h``) opens one NAND delay before VS2
       rises.
     - The ``vgs`` bench at 0.25 V and 3.05 V, and the bench of the
       ``input_current`` row. Not built yet.
   * - C2
     - The THD row with a 4.7 kΩ source cannot see an overlap at the start
       of track, because its time constant of 4.8 ns has decayed by more
       than 3000 times before Mbp opens. An overlap of 0.1 ns to 0.2 ns
       between the ``vin`` path and MNbot draws 5.5 µA to 11 µA from the
       input at 3.05 V.
     - Leaves the track-start half of rule 7 without a gating row.
     - The ``input_current`` row. The bootstrap's own charge accounts for
       about 2 µA of its 5 µA.
     - The bench of the ``input_current`` row. Not built yet.
   * - C3
     - Rule 10 cites a rating of 3.3 V at most, while rule 9 as first
       written designed MS to 3.6 V. With 1 kΩ in series in the ``t`` to
       ``g`` path, the peak between ``g`` and ``vout`` was 3.58 V, which
       passes the stress rows and exceeds the rating.
     - Puts the block outside the rating that rule 10 cites. No row sees
       it.
     - Rule 9 is designed for 3.3 V (about 10 kΩ gave 3.0 V, and P3 moves
       that resistance into the path from ``vin`` to ``b``), and ``hd``
       follows MNbot by more than the lag of ``g``. The stress bench prints
       the largest voltage of every device and its time above 3.3 V for the
       ``stress_rated`` row. The 3.6 V rows of the specification are
       unchanged.
     - The ``stress`` bench, which feeds the ``stress_rated`` stretch row.
       Not built yet.
   * - C4
     - Rule 8 contradicted the Operation section of the architecture, which
       combined the enable in a NAND and so needed an inverter on ``clk``
       (260 nA in standby). No primitive offered a NOR with a fixed input
       order.
     - Fails the standby row with a running clock.
     - Rule 8. ``hb`` is NOR(clk, NOT en) in a ``nor2`` cell with a fixed
       input order and the NOT en pmos next to ``vdd``.
     - The ``standby`` bench with a running clock, and the ``nor2`` logic
       cell with its benches. The ``nor2`` cell is built, with input ``a``
       on the pmos next to ``vdd``, and its level, delay and leakage rows
       pass in ``signoff/primitives.toml``. The ``standby`` bench is not
       built yet.
   * - C5
     - The THD run with the 4.7 kΩ source doubles the THD runs, about
       15 core-minutes at five corners with a 3-minute extracted run. A
       separate step run would add five more runs at 10 ps steps.
     - Threatens the time budget of sign-off.
     - The step stimulus of ``stress_step`` falls in hold within the same
       stress run, and the 4.7 kΩ THD run shares the THD deck. Both are
       timed with the first extracted THD run.
     - The ``stress`` and ``thd`` benches, and the timing of the first
       extracted THD run. Not built yet.

The same review found no fault in these points. A boost slowed by 1 kΩ to
3 kΩ kept ``g`` within 0.08 ns to 0.18 ns of ``t`` in step 1 of rule 5, with
a gate drive of 2.88 V. A held value of 0 V instead of 0.25 V adds only 9 mV
to the peak of rule 9. A NOR with the NOT en device next to the rail has no
supply path while the clock runs. The lengths of rule 10 and the values of
Gat.a3 and Gat.a4 match the kit's documents.

Prototype at the rated lengths
------------------------------

A transistor-level prototype of the core at the rated lengths was built
outside this repository to find out whether rules 1 to 10 can meet the rows.
It is schematic only, with behavioural logic of fixed delays and 0.15 ns
edges, and it ran at seven corners (the five locked ones, sf at -40 °C and
ss at 85 °C). Each fault below was shown by the final prototype with that
one fix taken out. With every fix in, the prototype gave a gate drive of at
least 2.961 V (sf, 85 °C, vin 3.05 V), no device above 3.47 V and a mean
input current of at most 1.91 µA. Its sizes and the figures of each corner
are in the architecture, section Hand analysis.

.. list-table:: Faults found with the prototype at the rated lengths
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - VS2 = NAND(hb, VS1) pulses low for about 0.3 ns at every start of
       track, because ``hb`` rises before VS1 falls. During pre-charge
       ``z`` reached 3.2 V to 3.5 V and ``b`` 0.4 V to 0.56 V. Cboot kept
       3.17 V instead of 3.30 V, the gate drive at vin 3.05 V fell to
       2.862 V (ss, -40 °C), and the largest device voltage rose to
       3.62 V.
     - Breaks rule 1 and blocks the stress rows.
     - The NAND takes ``hbx``, which is ``hb`` with its rise delayed. This
       replaces the NAND(hb, VS1) of DR2.
     - The ``vgs`` bench, printing the pre-charge level, and the ``stress``
       bench. Not built yet.
   * - P2
     - With MNoff and MPx on the same ``hd``, MNoff conducts while MPcon is
       still on and drains Cboot, which drives ``b`` and ``x`` to -0.8 V.
       The largest device voltage was 3.68 V, and a junction was
       forward-biased by 0.74 V.
     - Blocks the stress rows.
     - Rule 5. MNoff switches on ``hdo``, about 0.5 ns after ``hd``, with
       tens of fF on ``m``.
     - The ``stress`` bench. Not built yet.
   * - P3
     - An rppd between ``t`` and ``g``, as rule 9 was first written, makes
       ``g`` lag ``t``. The ``g`` diffusion of Mblk is then forward-biased
       into the ``t`` well by 1.1 V, and ``p`` reaches VDD + 0.66 V.
     - Breaks rule 2.
     - Rule 9. The rppd sits in the path from ``vin`` to ``b``.
     - The ``stress`` bench, printing ``p`` and the junction bias. Not
       built yet.
   * - P4
     - The pre-charge lifts ``g`` 0.04 V to 0.1 V above VDD before VS2
       falls, so a ``z`` that turns Mblk off in time is not enough on its
       own. Without a capacitor on ``p``, ``p`` reached VDD + 0.48 V to
       0.60 V.
     - Breaks rule 2.
     - Rule 2. About 30 fF from ``p`` to ``vdd``.
     - The largest V(``p``) minus VDD in the ``stress`` bench. Not built
       yet.
   * - P5
     - ``x`` floats from the rise of VS2 until ``hd``, against rule 3, and
       is coupled to -0.24 V. The largest device voltage was 3.54 V.
     - Breaks rule 3.
     - Rule 3. The gate of Mb is NOT VS2 OR (h AND NOT hd), and at the
       start of track Mb turns on only after MPx is off.
     - The ``stress`` bench, with ``x`` among the probed nets. Built; see
       Schematic of the block.
   * - P6
     - With MNx next to ``x``, the middle node of the MNx stack floats in
       hold and is kicked, which puts 3.68 V across MNx.
     - Blocks the stress rows.
     - Rule 3. The pmos gated by VS2 sits next to ``x``, with a few fF on
       the middle node.
     - The ``stress`` bench. Not built yet.
   * - P7
     - A strong MNbot (4 µm) lets ``b`` and ``t`` fall faster than ``g``
       can follow through MPcon. MPcon saw 3.74 V at ss, -40 °C.
     - Blocks the stress rows.
     - Rule 5. MNbot is about 1 µm wide and MPcon 3 µm, and ``hd`` comes
       about 2.5 ns after VS2.
     - The ``stress`` bench at ss_cold. Not built yet.
   * - P8
     - The node between the transmission gate and MNin floats in hold near
       -0.1 V, so the pmos of the transmission gate sees 3.4 V for the
       whole hold.
     - Exceeds the 3.3 V rating for most of the cycle.
     - Rule 7. The node is held in hold. The prototype did not carry this
       fix.
     - The ``stress`` bench, which feeds the ``stress_rated`` stretch row.
       Not built yet.

Review of the prototype timing
------------------------------

The same document reports that the circuit with the fixes P1 to P8 was
examined once more with reduced ngspice models, again outside this
repository and not run here. Three findings followed.

.. list-table:: Findings of the review of the prototype timing
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - Built from the listed gates, the gate of MPx switches one stage after
       ``hd``, while the gate of Mb needs three. MPx then turns on about
       0.3 ns before Mb turns off. ``b`` rose by 0.55 V, ``g`` peaked at
       3.8 V to 3.9 V, and MS saw 3.63 V to 3.67 V from a 0.25 V input.
     - Blocks the gate stress row.
     - Rule 5. The switching on ``x`` breaks before it makes at both ends,
       and at ``hd`` Mb turns off before MPx turns on. The stress bench runs
       with transistor-level logic.
     - The ``stress`` bench on the schematic with transistor-level gates.
       Not built yet.
   * - Q2
     - An ``hd`` made of inverters and delay cells alone is delayed on both
       edges, so MNcas and MNoff hold ``g`` for the first 2.8 ns of
       pre-charge against Ma. ``g`` sat at 0.19 V with 130 µA flowing and
       reached 2.5 V at 4.75 ns instead of 1.81 ns. The mean supply current
       rose by 3.8 µA.
     - Narrows the active current margin and shortens the pre-charge.
     - ``hd`` is delayed on its rise only, as the AND of ``h`` and a
       delayed ``h``.
     - The ``vgs`` bench, printing the pre-charge level, and the ``active``
       bench. Not built yet.
   * - Q3
     - The new timing needs about 12 ns of delay. A chain of minimum-drive
       stages at the rated lengths draws about 2.6 µA per ns of delay at
       10 MS/s, or 31 µA. With the core's 4.6 µA and the added capacitors,
       about 3 µA of the 40 µA row is left for all the logic gates.
     - Threatens the active current row.
     - Delay stages with long channels (0.3 / 3 µm and 0.6 / 3 µm drew
       0.31 µA per ns), every delay taken as a tap of one chain, and a line
       for each delay cell in the current budget.
     - The ``active`` bench and the delay cell benches. The ``delay`` cell
       is built with 0.3 / 3 µm and 0.6 / 3 µm stages, and its delay, level
       and leakage rows pass. The ``active`` bench is not built yet.

Schematic of the block
----------------------

This section keeps the figures of the first schematic of the block, with
the project's transistor-level logic cells and the two-step turn-off of rule
5. The schematic now carries the cut-off of rule 11; its figures are in the
section Cut-off of rule 11 in the schematic, and they replace these where
the two differ. The benches ran in ``signoff/track_hold.toml``
on the schematic at every locked corner. The figures below come from one
run of ``signoff run signoff/track_hold.toml`` on 8 cores (9 min, 63 min of
CPU), on the schematic and benches of commit cc2e4b8, from the working
tree before that commit, which added documents, tests and the pending list
to what was run. The gate drive ran at both
temperature ends of each corner and in 30 mismatch samples at tt.

.. list-table:: Figures of the first review's cases on the schematic
   :header-rows: 1
   :widths: 8 52 40

   * - id
     - figure at every locked corner
     - worst
   * - DR1
     - Gate drive at vin 0.25 V and 3.05 V (``vgs``): tt 3.142 and
       3.048 V, ss_cold 3.133 and 3.036 V, ff_hot 3.148 and 3.059 V,
       sf_hot 3.124 and 3.025 V, fs_cold 3.155 and 3.068 V (the lower of
       the two temperature ends). V(``g``) when VS2 falls: 3.308 V to
       3.334 V. The states of every device in each phase are in
       ``doc/phase_table.md`` (``make phases``).
     - 3.025 V at sf_hot, 0.325 V above the row. The pre-charge reaches
       VDD at every corner.
   * - DR2, DR13
     - V(``p``) minus VDD (``stress``): tt 0.212 V, ss_cold 0.228 V,
       ff_hot 0.202 V, sf_hot 0.218 V, fs_cold 0.205 V, and 0.216 V to
       0.248 V after the input step.
     - 0.248 V at ss_cold after the step, under the 0.3 V of rule 2.
   * - DR3, DR7
     - Largest gate and drain voltage of any device with 10 ps steps
       (``stress``): tt 3.556 V, ss_cold 3.582 V, ff_hot 3.556 V, sf_hot
       3.547 V, fs_cold 3.575 V, the same after the input step. The worst
       devices are logic devices: the series nmos and a pmos of the NAND
       ``xk``, whose output ``k`` is lifted to 3.58 V as ``mbg`` rises
       through the series nmos of ``xmbg`` that S2 gave to ``k`` (S-R7),
       and the NOR ``xqb``. MNcas, Mb, MPx and MNoff stay at or under
       3.544 V, and MS at or under 3.335 V.
     - 3.582 V at ss_cold, 18 mV under the rows. The stretch row against
       3.3 V is missed at every corner.
   * - DR4
     - Supply current with ``en`` low, the larger of the clock stopped high
       and stopped low (``standby``): tt 0.010 nA, ss_cold 0.0002 nA,
       ff_hot 0.81 nA, sf_hot 0.37 nA, fs_cold 0.0002 nA. With the clock
       running: -2.2 nA to 1.6 nA, a numerical spread around the leakage.
     - 0.81 nA at ff_hot.
   * - DR5
     - Time from ``en`` to the end of the first settled hold edge, worst of
       four phases and both ends of the range (``enable``): tt 111.0 ns,
       ss_cold 110.1 ns, ff_hot 111.8 ns, sf_hot 111.9 ns, fs_cold
       110.0 ns, each with ``en`` 4 ns before a hold edge, whose first track
       is too short; the other phases are valid from their first hold edge.
       These figures come from ``signoff sim signoff/track_hold.toml enable
       --schematic --samples 0`` after the phases of S-R3; the sign-off run
       above, with the earlier phases, gave 96.0 ns to 97.9 ns. The valid
       held values after standby agree within 0.11 mV.
     - 111.9 ns at sf_hot, against 200 ns.
   * - DR11
     - No device gated by ``z`` alone discharges ``g`` in pre-charge (phase
       table), and V(``g``) at the fall of VS2 is 3.308 V to 3.334 V.
     - 3.308 V at fs_cold.
   * - DR14
     - Gate drive at ss_cold and -40 °C: 3.135 V at 0.25 V and 3.038 V at
       3.05 V; at sf_hot and -40 °C 3.025 V.
     - No latch in hold at any corner.

The input current at DC 3.05 V through 50 Ω with the clock running (the
``input_current`` row of C2) is 1.53 µA to 1.68 µA, against the 5 µA of
the row and the estimate of about 2 µA for the bootstrap's own charge.

Bringing up the stress bench found these faults in the schematic. Each was
fixed and the fix checked with the stress bench at the corners named.

.. list-table:: Faults found with the schematic benches
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A weak delay output that enters a two-input gate is kicked past the
       rail when the gate's other input switches, through the channel of
       the series device on it. ``hb35`` went to -0.51 V and ``hb1`` to
       3.76 V, putting 3.81 V on the last stage of ``xhb35`` and the first
       stage of ``xhb6`` (tt).
     - Blocks the stress rows.
     - Two inverters buffer ``hb1`` and ``hb35`` before ``xhbxb`` and
       ``xhdo``, and ``xhbxb`` is drawn at half width.
     - The ``stress`` bench.
   * - S2
     - A series node of a NAND or NOR is left floating when the device next
       to the rail turns off after the device next to the output, and that
       device's channel charge pumps it 0.4 V past the rail. The series
       nmos of ``xmbg`` and ``xr`` saw 3.68 V and the series pmos of
       ``xhdm`` 3.70 V, for up to 140 ns (tt).
     - Blocks the stress rows.
     - In each NAND the input that falls last sits on the device next to
       the output, and in each NOR the input that rises last (``xk``,
       ``xr``, ``xmbg``, ``xhdm``, ``xsb`` and the OR of VS1 reordered).
     - The ``stress`` bench.
   * - S3
     - Mb's channel charge lands on ``x`` when Mb turns off at ``hd``,
       before MPx takes ``x``. At 2 µm ``x`` went to -0.22 V, with 3.61 V
       on MPx and 3.58 V on MNcas (tt).
     - Blocks the stress rows.
     - Mb is 1 / 0.6 µm.
     - The ``stress`` bench.
   * - S4
     - The slowed inverter on ``hbx`` (1 / 1.2 µm and 2 / 1 µm) dumped its
       channel charge into ``hbx`` and drove it to -0.29 V.
     - Narrows the stress margin to 14 mV.
     - The inverter keeps its drive with narrow devices at the rated
       lengths (0.5 / 0.6 µm and 1 / 0.5 µm).
     - The ``stress`` bench.
   * - S5
     - The node ``m`` of MNcas and MNoff rises to 3.50 V above VDD once
       MPclamp is off, lifted again when ``x`` turns MNcas on, while the
       fall of ``hb35`` pulls the gate of MNoff to -0.17 V: 3.67 V on MNoff
       (tt). With the 8 µm pmos devices of the first NOR, the clock's rise
       lifted ``hb`` to 3.59 V at sf_hot.
     - Blocks the stress rows.
     - Cm is about 60 fF (6.3 µm square), ``hdo`` carries a 10 fF MIM
       capacitor, and the pmos devices of the NOR on ``clk`` are 4 µm.
     - The ``stress`` bench.
   * - S6
     - A mismatch sample at tt (seed 9) found no operating point, because
       five copies of the block start with several floating nodes.
     - The mismatch row cannot be judged.
     - Every deck hints the operating point with the hold state of each
       copy (``.nodeset``).
     - The 30 mismatch samples of ``vgs``.
   * - S7
     - At the default reltol of 1e-3 with 0.25 ns steps, the held value at
       ss_cold moved by 4 mV from one sample to the next, so the enable
       bench could not tell a settled sample within its 1 mV.
     - The enable row cannot be judged.
     - The enable deck runs at reltol 1e-4 (0.05 mV between samples).
     - The ``enable`` bench.
   * - S8
     - In the conventional switch, MPclamp and MNcas lift ``g`` from 0 V to
       1.85 V at tt between the fall of VS2 and the fall of ``x``, the path
       of DR6, so its gate drive at 3.05 V is only 39 mV below
       ``track_hold``'s against 120 mV in the budget of the hand analysis.
     - Makes ``track_hold_conv`` partly pre-charged, so the turn-on and
       Cboot comparisons would read low.
     - Not fixed. MPclamp must stay off, or MNcas's gate low, until ``x``
       has fallen in the conventional switch.
     - A listed miss in ``tests/test_track_hold_netlist.py``.
   * - S9
     - The node between MPxs and MNx floats in hold and sits at -0.07 V to
       -0.10 V, so MPxs (gate VS2 at VDD) carries up to 3.48 V, above the
       3.3 V rating for 109 ns of the 305 ns before the input step, the
       longest time of any device.
     - Misses the ``stress_rated`` stretch row; rule 3 says no node
       floats.
     - Not fixed yet.
     - The ``stress`` bench (``t_above_rated_ns``).

The stress rows pass with 18 mV to spare, and the largest junction forward
bias is 0.455 V (the drain of Mbp, when ``bp`` is driven below ground as Mbp
closes again), which rule 11 will have to bring under 0.3 V.

Review of the schematic benches
-------------------------------

A reviewer who had no part in the schematic changes of S1 to S5, the
conventional switch and the four benches read them (the schematic writer,
both netlists, the benches, their runners and post scripts, the sign-off
configuration, the pending list and the new tests) and hunted for failing
cases with the sign-off run above, short ngspice runs of its own at tt (the
enable stimulus with other phases, operating points with ``en`` low, one
copy with current probes on MNtg and the rppd) and a script on the stress
run's raw data. It did not run the project's tests, the conventional switch,
or any bench at a mismatch sample, and its switching instants use a fixed
0.7 V threshold. Its findings follow, with what was done.

.. list-table:: Findings of the review of the schematic benches
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S-R1
     - At the hold edge the transmission gate is off 0.27 ns to 0.36 ns
       before Mbp opens at vin 0.25 V, and at 3.05 V MNtg (gate ``h``)
       turns on about 0.25 ns after the clock, while MNin is still on, and
       grounds ``b`` before Mbp opens. When Mbp opens, ``b`` has moved by
       -0.20 V to -0.26 V and ``g`` by -0.11 V to -0.22 V at every locked
       corner, by an amount that depends on ``vin``.
     - Breaks the order of rule 5. A risk for the THD rows, which are not
       built.
     - Not fixed. The hold edge is to be timed again with the cut-off of
       rule 11, so that Mbp opens before the gate and MNtg. The deviation
       is in the pending row of the schematic.
     - An edge-order figure in the stress bench, and the ``thd`` bench.
   * - S-R2
     - At the start of track MNtg is still on while the gate's pmos
       conducts: at tt and 3.05 V, 28.8 fC a cycle (a 102 µA peak) flows
       from ``vin`` through the rppd, the gate and MNtg to ``vss``, about
       0.29 µA of the 1.54 µA to 1.66 µA input current.
     - Breaks the break before make of rule 7 at the start of track. The
       input current row is met.
     - Not fixed; the same timing as S-R1.
     - The ``input_current`` row.
   * - S-R3
     - The four phases of ``en`` (10 ns and 35 ns into hold, 10 ns and
       35 ns into track) all reached the same first hold edge, so the bench
       printed 97.9 ns. With ``en`` 4 ns before a clock rise the first
       track is too short, and the enable time at tt is 111.0 ns.
     - The row's condition "worst case printed" was not met. The limit is.
     - The phases are now 4 ns before a track, mid-track, 4 ns before a
       hold edge and 0.6 ns after one, and the run is 450 ns long.
     - The ``enable`` bench.
   * - S-R4
     - The split of the stress run at 305 ns cut the third hold edge of the
       DC stimulus: MNoff turns on at 305.3 ns (ff_hot, sf_hot) and Mbp
       closes again at 306.0 ns to 307.9 ns, so that part counted only in
       the ``step_`` figures, and the stretch row ``stress_rated`` reads the
       part before the split.
     - A bench condition unlike the written one of the stress rows. No
       figure changed.
     - The split is at 309 ns, before the step at 310 ns. The stretch row
       still reads the part before the split.
     - The ``stress`` bench.
   * - S-R5
     - ``p`` is held by nothing in hold and standby: the standby bench
       prints back its own initial value of 0.64 V, an operating point with
       ``en`` low gives 0.92 V (tt) and puts ``nx`` at 3.24 V against the
       0 V that every deck starts it at. The enable run from those levels
       gives the same samples within 0.03 mV.
     - Breaks rule 3 and the defined standby level of ``p``. No row
       fails.
     - Not fixed. ``p`` and ``nx`` need a holder in hold, or rule 3 has to
       bound them.
     - The standby bench, with ``p`` and ``nx`` from an operating point.
   * - S-R6
     - JABS architecture (section Specification) names the step rows
       ``stress_step.vgs_max_v`` and ``stress_step.vds_max_v`` and asks for a
       return step; the sign-off configuration reads
       ``stress.step_vgs_max_v``, ``stress.step_vds_max_v`` and
       ``vgs.i_vin_ua``, and each copy is stepped once, one up and one down.
     - JABS architecture and ``signoff/track_hold.toml`` disagree on the
       figure names. The limits and conditions of the rows are unchanged.
     - Not fixed here: JABS architecture is kept outside this repository.
       The rows follow C5 and the rule of JABS architecture (section
       Benches) that benches sharing a stimulus share one deck.
     - A reading of JABS architecture (sections Specification and
       Benches).
   * - S-R7
     - The worst device is the NAND ``xk`` at 3.58 V (ss_cold): ``k`` rises
       to 3.581 V as ``mbg`` rises, through the series nmos of ``xmbg``
       that the reordering of S2 gave to ``k``, and the weak pull-up of
       ``xk`` does not hold it. The same drives ``qb`` below ground at
       ``hd`` (the worst case at ff_hot and sf_hot). No failing case; 18 mV
       of margin.
     - Threatens the stress rows.
     - Not fixed. A stronger holder or a few fF of MIM on ``k`` and ``qb``.
     - The ``stress`` bench at ss_cold and fs_cold.

The reviewer found sound: every reordered gate and buffer keeps its logic
and rule 8's input order; every break-before-make order of rules 1, 2, 3, 5
and 7 and of P1, P2 and Q1 holds at the five corners and both ends, the
thinnest being 0.05 ns to 0.12 ns (MPx off before Mb on at the start of
track); the input current of the gate drive run agrees with the 10 ps stress
run within 10 nA; and the conventional switch matches the architecture apart
from S8.

Cut-off of rule 11 in the schematic
-----------------------------------

The schematic now turns MS off with one fall of ``g`` (rule 11, with U1 to
U4 and the elements of T4). You find each attempt below with its circuit
change, the THD at the worst corner where it was run, and the worst stress
and junction forward bias. The runs were made with ``signoff sim
signoff/track_hold.toml stress --schematic --samples 0`` on a work copy of
the schematic writer, and with scratch ngspice decks of the THD stimulus
(one copy of the block, reltol 1e-4, steps of at most 0.5 ns, 64 held
samples) and of eight DC levels; the scratch decks are not in the
repository. The figures of the committed schematic are those of the
sign-off run named in the section Schematic of the block.

.. list-table:: Attempts at the cut-off of rule 11
   :header-rows: 1
   :widths: 6 40 18 18 18

   * - id
     - circuit change
     - THD
     - stress
     - junction, active current
   * - A0
     - The two-step turn-off of rule 5, as committed before this work
       (ea48615). The pedestal curve has the kink of T1 near 2.35 V (tt:
       30.55, 26.23, 23.72, 22.51, 22.76, 24.45, 26.55, 22.32, 21.21 mV at
       0.25 V to 3.05 V in steps of 0.35 V).
     - -53.5 dB (sf_hot) to -55.2 dB (ss_cold)
     - 3.582 V (ss_cold)
     - 0.455 V at the drain of Mbp; 34.3 µA to 39.6 µA (ff_hot)
   * - A1
     - The domain of T4 in transistors: a latch powered from ``t`` and
       ``b`` (node ``lt`` at ``b`` in track) set through a 40 fF command
       capacitor, an 11 fF complement into ``b``, MPcon's gate as
       NAND(``lb``, ``z``), a pull device from ``g`` to ``b`` driven by an
       inverter powered from ``lt`` behind a slow fall of ``cgb``, a
       bypass from the input node to ``b``, the reset of the latch and the
       hold-off of the pull device by NOT ``z`` with a slow rise, MNsense
       gated by ``x``, the transmission gate ahead of the rppd and opened
       from ``hb35``, MNbot gated by VS2 AND NOT ``tgn``.
     - one fall at both ends at tt, ``g`` at ``vin`` 2.5 ns after the clock
     - not run
     - MNtg on ``h`` shorted ``vin`` through the still-closed gate; MNtg
       and the bypass then grounded ``b`` in under 1 ns, and ``lt`` rose
       0.81 V above ``t``; ``bp`` fell to -0.41 V while ``g`` fell below
       ``vin`` with Mbp open
   * - A2
     - Mbp closes again from ``hb3``, after the cut-off and before ``g``
       falls below ``vin``; MNbot 1 / 2 µm; MPl1 and MNrst 2 µm; MNoff
       before ``x``. The pedestal curve is straight (tt: 30.75, 28.96,
       27.31, 25.83, 24.47, 23.14, 21.82, 20.52 mV at 0.25 V to 3.05 V in
       steps of 0.4 V, 0.35 mV at most from its straight line).
     - -73.8 dB at tt (H2 -73.9 dBc)
     - 3.576 V (ss_cold)
     - 0.535 V (Mblk, ``p`` into the ``t`` well) and 0.449 V (MPchg,
       ``vdd`` into ``t``): ``b`` is grounded before ``z`` falls, so
       ``t`` sits at the 2.85 V left on Cboot; 65.9 µA (ff_hot, 8
       periods)
   * - A3
     - ``x`` released as the transmission gate opens, so that ``z`` falls
       while ``b`` falls and MPchg tops ``t`` up; MNtg on ``hdo``
     - not run
     - 3.58 V (ss_cold)
     - 0.449 V: MNtg grounded ``b`` through the bypass, and ``lt`` lagged
       ``t``; MPchg 0.305 V; 60.4 µA (ff_hot, 8 periods)
   * - A4
     - MNtg from NOR(``hb``, ``cmd``), the complement capacitor left out,
       Cboot 26 µm for a higher ``t`` in hold
     - -64.9 dB at ff_hot
     - 3.83 V (ff_hot): ``lt`` lagging ``b`` in the boost (MPl1), and
       INVtb with ``x`` released early
     - 0.44 V to 0.48 V; 62.4 µA (ff_hot, 8 periods)
   * - A5
     - Cboot back to 21.04 µm, a stronger hold of ``lt`` (MNl1 1 / 0.6
       µm), ``x`` from ``hb6``, the pull-up of ``lt`` cut during the reset
       (MPl1s), a slow ``zbd`` both ways, MNtg from ``hb10``
     - the latch no longer flipped with MNl1 1 / 0.6 µm, and without the
       complement capacitor it failed at ss_cold
     - 4.80 V on MNcas at ss_cold, where the latch failed
     - 56.7 µA (ff_hot, 8 periods): the reset fight was not the cause
   * - A6
     - The complement capacitor back, MNl1 0.5 / 2 µm, ``x`` from ``hb8``,
       MPl1s on a fast NOT ``z``
     - not run
     - 3.706 V (ff_hot), 3.629 V (tt): ``lt`` lagging ``b`` in the boost
     - 0.47 V to 0.57 V; 56.4 µA (ff_hot, 8 periods)
   * - A7
     - ``zbd`` slow both ways, so that MNrst and MNpoff hold ``lt`` and
       ``pg`` at ``b`` while the boost lifts ``b``; the transmission
       gate's tap on its own buffer
     - -72.4 dB (sf_hot), -72.9 dB (ff_hot), -75.1 dB (ss_cold)
     - 3.615 V (sf_hot), 3.612 V (ff_hot): MNrst gate to drain in the
       boost
     - 0.47 V to 0.57 V; 48.5 µA (ss_cold) to 56.3 µA (ff_hot)
   * - A8
     - MNrst 4 µm and MNpoff 1 µm, so that ``lt`` and ``pg`` follow ``b``
       in the boost. This is the committed schematic.
     - -72.41 dB (sf_hot) to -75.33 dB (ss_cold)
     - 3.580 V (fs_cold, after the input step)
     - 0.47 V to 0.57 V; 48.75 µA (ss_cold) to 56.25 µA (ff_hot)

The figures of A8 come from one run of ``signoff run
signoff/track_hold.toml -j 5`` on 8 cores (41 min, 195 min of CPU on a
shared machine), on the schematic, benches and tests of commit 89acf43, when
that configuration still held the ``thd``, ``active`` and ``enable``
benches, and from ``signoff sim signoff/track_hold_char.toml
thd_source_4k7`` and ``pedestal`` (``--schematic --samples 0``) on the same
schematic. The run's cost is why those benches now run only in
``signoff/track_hold_char.toml``, outside CI.

.. list-table:: Figures of the committed schematic at every locked corner
   :header-rows: 1
   :widths: 30 50 20

   * - row
     - figures
     - worst
   * - THD (``thd``)
     - tt -73.60 dB, ss_cold -75.33 dB, ff_hot -73.09 dB, sf_hot -72.41 dB,
       fs_cold -75.18 dB; H2 is the largest harmonic (-72.5 dBc to -75.7
       dBc), H3 -87 dBc to -89 dBc; the sine fit within 0.016 dB of the FFT
     - -72.41 dB, 12.4 dB inside the row
   * - THD with 4.7 kΩ (``thd_source_4k7``)
     - tt -64.07 dB, ss_cold -63.45 dB, ff_hot -63.42 dB, sf_hot -63.28 dB,
       fs_cold -65.28 dB; mean ``vin`` current 1.14 µA to 1.34 µA
     - -63.28 dB (it was -43.4 dB to -45.1 dB in A0)
   * - gate drive (``vgs``)
     - 2.932 V to 2.997 V over the corners and both temperature ends; 2.966
       V to 2.969 V over 30 mismatch samples at tt
     - 2.932 V (sf_hot, 85 °C), 0.232 V above the row; the domain cost
       about 0.09 V against A0
   * - stress (``stress``)
     - gate 3.545 V to 3.579 V, drain 3.532 V to 3.569 V, the same after the
       input step, with the stress bench's stimulus (``en`` rising in hold)
     - 3.580 V (fs_cold); ``en`` rising late in a track phase fails the
       rows (RV2)
   * - junction forward bias (``stress``)
     - 0.47 V (sf_hot) to 0.57 V (fs_cold), at Mblk, MPchg and MPl1
     - misses the 0.3 V of rule 11 (RV3)
   * - enable time, standby, input current
     - 107.3 ns to 108.4 ns; 1.11 nA at ff_hot, -2.7 nA to 1.6 nA with the
       clock running; 2.69 µA to 3.05 µA
     - all met
   * - active current (``active``)
     - 48.75 µA (ss_cold) to 56.25 µA (ff_hot) over 16 periods
     - misses the 40 µA row (RV1)
   * - pedestal (``pedestal``)
     - spread tt 10.16 mV, ss_cold 10.56 mV, ff_hot 9.89 mV, sf_hot 11.60 mV, fs_cold 8.88 mV;
       largest deviation from the straight line 0.31 mV to 0.40 mV, at 0.25 V;
       the curve at sf_hot is 33.41, 31.60, 29.98, 28.46, 27.04, 25.70, 24.36, 23.06, 21.81 mV at 0.25 V to 3.05 V in steps of 0.35 V
     - 11.60 mV (sf_hot), missing the 5 mV stretch target (U4); the kink of
       A0 is gone

The two planted faults of the THD and gate drive rows (Cboot cut to one
unit, a quarter of its area) ran in ``signoff run
signoff/track_hold_char.toml --only faults``; its figures were read from
the run folders before its verdict. With one unit the gate drive falls to
2.29 V, under the 2.7 V row, but THD stays at -70.8 dB (tt) and -72.8 dB
(ss_cold): the single cut-off does not depend on the gate drive, so
``cboot_one_unit_thd`` does not fail the THD row on a design that is not
weakened, and it stays in as a listed miss with these figures.

So the THD rows are met with the single cut-off, with 12 dB and 3 dB of
margin, and the pedestal curve is straight, but three things stand against
rule 11 and the specification: the active current, the junction forward
bias, and the cases RV2 and RV6 that the benches do not apply. They are
listed in ``signoff/pending`` and stay open for the next change of the
control logic.

The new timing also answers S-R1 and S-R2 of the review of the schematic
benches by construction: the transmission gate now opens from ``hb35``,
about 4 ns after Mbp opens, and MNtg turns on only from ``hb10`` in hold and
off one gate after ``hb`` rises, before the gate closes. No edge-order
figure measures this; the phase table at tt (``doc/phase_table.md``) shows
the gate still closed and MNtg off at the cut-off, and RV4 below found
another overlap at the hold edge.

Review of the cut-off of rule 11
--------------------------------

A reviewer who had no part in the change read the schematic writer's diff
against ea48615, the netlist, the attempts above, the bootstrap circuit
section of the architecture with U1 to U4 and T1 to T4, and the r14 stress
run (the committed schematic), and ran short decks of its own: the hold edge
at ss_cold and ff_hot at both ends of the range, the enable phase p2 judged
with ``benches/stress.py`` at sf_hot and ff_hot, input steps at 3.6 ns and
4.45 ns after the hold edge, a standby operating point with the latch
started set, and a power-up ramp at ff_hot. It did not run THD, the gate
drive at the cold sf and fs corners, mismatch samples, the pedestal, or the
enable and standby benches. The latch flipped at both ends at ss_cold and
ff_hot, MS was cut off 2.1 ns to 2.5 ns after the clock, before Mbp closes
again (3.45 ns to 4.31 ns), MPcon turned off 0.5 ns before the pull device
turned on, and standby with the latch started set came back reset (1.1 nA).
Its findings follow, with what was done.

.. list-table:: Findings of the review of the cut-off of rule 11
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV1
     - Mean supply current 48.7 µA (ss_cold) to 56.1 µA (ff_hot) over one
       period at 0.25 V and 3.05 V, against 34.3 µA to 39.6 µA before;
       3.3 pC of the 9.7 pC a period falls 3 ns to 10 ns after the hold
       edge at ss_cold.
     - Fails the ``active_current`` row.
     - Not fixed. The added control logic (two delay cells, thirteen gates,
       the command capacitors and the domain) accounts for about 15 µA;
       cells of the same delay at L = 3 µm without MIM loads cost a third
       of the current per ns (a single-cell deck at ff_hot: 0.29 µA per ns
       against 0.94 µA per ns). In the pending list.
     - The ``active`` bench.
   * - RV2
     - ``en`` rising late in a track phase, from 10 ns to 2 ns before a
       hold edge, gives a first track too short for the sequence that it
       starts: its ``hb`` pulse travels down the delay taps into hold, so
       the Cboot side starts in hold and the cut-off of that hold edge acts
       on a half-charged domain. Phase p2 of the enable bench (4 ns) is one
       of those instants: ``tgn`` rises again, ``k`` falls, Mb pulls ``x``
       to ``b``, ``z`` rises and MPcon turns on; ``g`` reaches 3.04 V to
       3.13 V, MS reopens and ``vout`` moves by up to 0.48 V, and MPcon
       sees 3.82 V (sf_hot) and 3.84 V (ff_hot). At other instants of the
       window other devices exceed 3.6 V.
     - Fails the stress rows and breaks rules 1 and 3 when ``en`` rises
       late in track, which the stress bench does not apply.
     - Not fixed. The hold-edge terms must act only after a full track (a
       flag set late in track), or ``en`` must be taken only at a hold
       edge. ea48615 has terms of the same form (``k`` = NAND(``hb3``,
       ``h``)) and was not run in this case. In the pending list.
     - A stress judgement of ``en`` rising at instants across the
       window, at every locked corner.
   * - RV3
     - Junctions forward-biased by 0.47 V to 0.57 V at every corner with
       the DC stimulus: ``lt`` 0.525 V above ``t`` at 3.05 V when MNoff
       (``hdo``) pulls ``b`` down through MNpull and MNcas while Ccmd
       holds ``lt``; ``t`` left at 2.81 V between MNbot and the fall of
       ``z``, so ``vdd`` (MPchg) and ``p`` (Mblk) sit 0.49 V and 0.56 V
       above ``t``.
     - Breaks the 0.3 V of rule 11.
     - Not fixed. A3 showed that releasing ``x`` with MNbot brings MPchg to
       0.31 V, at the cost of the stress and current of INVtb. In the
       pending list.
     - ``forward_max_v`` of the ``stress`` bench.
   * - RV4
     - At ss_cold ``hdo`` (MNoff) rises 0.1 ns before ``tgn`` falls, so
       ``vin`` reaches ``vss`` through the gate, MNbyp, MNpull, MNcas and
       MNoff (78 µA peak, 10 fC at 0.25 V).
     - Breaks the break before make of rule 7. The input current row is
       met (2.68 µA).
     - Not fixed. ``hdo`` and ``botg`` are to be taken after ``tgp``.
     - The ``input_current`` row.
   * - RV5
     - ``b`` floats in pre-charge (MNbot opens with ``hb``), drifting by
       -0.09 V to +0.01 V, and ``lts`` floats in hold and standby.
     - Rules 1 and 3; no row fails.
     - Not fixed.
     - The phase table.
   * - RV6
     - An input step between the re-close of Mbp (3.6 ns) and the opening
       of the gate (4.7 ns) reaches ``g`` through the gate, MNbyp and
       MNpull: the up-step lifts ``g`` to 2.61 V and the held value moves
       by 0.5 V, and the down-step puts 3.74 V (ss_cold) and 3.80 V
       (ff_hot) on MNbyp. The stress deck steps the input 10 ns into hold
       only.
     - Breaks the stress with an input step and the held value for a step
       in that window; a sine at the THD row's frequency moves ``vin`` by
       about 10 mV in it.
     - Not fixed. The gate is to open and the bypass to end before Mbp
       closes again, or the latch is to be reset right after the cut-off.
       In the pending list.
     - A stress deck stepping the input at several instants from 2 ns to
       10 ns into hold.
   * - RV7
     - The attempt A8 named no figures.
     - The project's rule that a report says what was run.
     - Fixed: the figures of A8 and their run are in the section above.
     - This page.

Later changes
-------------

A later change to the architecture gets the same review before its design
work starts. The change is worked through concrete cases against the
specification and the architecture alone, with headroom, range, stability
and start-up checked at the worst corner with real loads and parasitics.
Only faults that come with a failing case are kept. The findings are added to
this page as a new table with ids of their own, as R3.1, C1 to C5, P1 to P8
and Q1 to Q3 were, each with its severity, its fix or the reason for none,
and the bench, check or run that covers it. A case that needs a new
condition gets a new specification row, and no existing limit is changed.
The failing cases on this page stay as they were found. Where a later
finding replaces a fix, the later row carries the new fix (P1 replaces the
NAND of DR2, for example). The rule column of R2.1 to R2.3 follows the
architecture's rules 7 to 9 and changes with them.
