Design review
=============

The faults below were found in the plan of ``darlington_amp`` before any design work, from the
requirements and the plan alone. Each was shown with a failing case, mostly from short
half-circuit decks at the kit's corner and mismatch sections. The figures in the failing cases are
those decks' and not the project's. The plan was fixed for every row and no limit was changed.
Rows S1 and S2 come from a second reading of the plan, in which nothing was simulated. Row S3 comes
from the first sign-off with wire resistance extracted, on the self-biased block, and its figures
are the project's. Rows G1 to G5 come from the second review, of the gain-closure plan (tail sink,
neutralisation, a larger Q2 and the ``ibias`` pin). Their failing cases are the reviewer's decks,
with the first layout's wiring capacitance. The tail form has since been drawn, sized on its own
extraction and made the committed block (*Sizing of darlington_amp*, The tail form drawn and
re-sized). Rows H3 to H5 come from the third review, of the plan that takes the whole current
budget and adds the output pair, and their first figures are the reviewer's. The other rows of that
review belong to parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Q2 sees VBE1 + VBE2 less the drop from ``t`` to ``c2``. Both VBE rise by about 0.17 V from
       typical to slow_cold, so a sizing at 1.33 V typical reaches 1.55 V at slow_cold. The DAC
       adds 37 mV, and an end code 64 mV more on one half.
     - blocking
     - The load is split so that RLB's drop sets Q2's VCE. It is sized for slow_cold and
       typical_cold, with Q2's VCB kept at or above zero at fast_hot. A diode-connected
       npn13G2 in series with RLB, whose drop tracks VBE, is the alternative the sizer weighs.
     - The dc bench's ``vce_max_v`` at all 7 corners, and ``lewtrim check`` with its cases at
       1.41 V (rejected) and 1.39 V (accepted). The DAC codes 0, 32 and 63 come with the trim DAC.
   * - R2
     - The self-biased half draws (VDD - V(t))/RLA, 1.2 times more at fast_hot than at typical.
       The first estimate draws 30.0 mA at fast_hot and gives 13.7 dB least Sdd21, +/-2.1 dB
       flatness and -7.1 dB Sdd11 at slow_hot. More current buys little gain, because the
       10 GHz gain follows the transit time.
     - blocking
     - The sizer maximises the least Sdd21 at slow_hot with the fast_hot current as a hard
       bound, and may bias Q2 from an hv nmos sink instead. If the row stays short, three
       recorded attempts and the best figure are kept and the row stays pending.
     - sp and dc benches at every corner, in ``signoff run``. ``lewtrim size`` holds the fast_hot
       current as a hard row. The three attempts and the best figure (13.85 dB at slow_hot with
       every other row met, signoff run on commit d6573b5) are in ``doc/sizing.md``, and the row
       stays pending.
   * - R3
     - Every npn13G2 instance has a 10% area sigma whatever its Nx, about 2.6 mV of VBE. With one
       or two instances a device, the untrimmed output sigma (122 to 213 mV with shorted inputs)
       is far beyond the +/-79 mV trim range.
     - blocking
     - The offset row is held with the inputs terminated in the 100 ohm source. Q1 and Q2 are
       built from repeated unit instances, their count set by a 40-sample Monte Carlo, and the
       DAC range is set from that run. The SAR flags a search that ends at code 0 or 63.
     - The netlist repeats unit instances. The offset bench runs 40 samples with terminated
       inputs (3.39 mV input sigma at typical, signoff run on commit d6573b5), and stage c of
       ``lewtrim size`` tries unit counts against it. The cal bench comes with the trim DAC and calibration part.
   * - R4
     - A trim current injected at the tap moves the output with a sign that depends on the
       source impedance (-65 ohm shorted, +35 ohm open, zero near 40 ohm a side).
     - serious
     - The DAC steers its current between the first-stage emitter nodes ``b2``, where it acts as
       an input-referred offset of one sign for any source.
     - Trim DAC part: op runs of one code step at 0, 25, 50 and 100 ohm and open, kept as a
       study case, and the cal bench.
   * - R5
     - Without inverting the comparator answer while the inputs are swapped, the two searches
       diverge (40 and 0 for a true 40). A balance at n + 0.95 leaves 0.95 of a step, and the step
       grows to 3.0 mV at slow_hot.
     - serious
     - ``trim_sar`` inverts ``cmp`` while ``swap`` is set. The step is held to 2 mV at the worst
       corner, which leaves room for noise and DNL within the offset row.
     - Calibration part: Icarus cases for a balance at n + 0.95, comparator offsets of +/-3
       steps, a null at 62.9 with a 3-step offset, and both search directions.
   * - R6
     - A ``trnoise`` source stepped every 50 ps made one calibration run of the block with a
       63-unit DAC take 112 s, so the offset row and its fault would need 8.7 hours on 2 cores.
     - blocking
     - One noise draw per strobe, a calibration clock as fast as settling allows, DAC weights as
       multi-finger devices, and one extracted run timed at slow_hot before the CI budget is set.
     - Calibration part: the timed cal run, and CI's own time.
   * - R7
     - The input common mode moves from 1.58 V at fast_hot to 1.89 V at slow_cold. Ports held at
       the typical level saturate Q1 at fast_hot (VCE 0.27 V), and 18.7 mA flows into each output.
     - serious
     - Every bench finds the block's own port levels from an open-port operating point in the
       same run and sets its sources from it. The port DC currents are printed.
     - Our row ``port_dc_current`` (dc bench, at most 10 uA at every corner) and the port currents
       printed by the sp bench. Later, a study case with the ports at the typical level, which must
       fail (sizer part).
   * - R8
     - Halving both feedback resistors improves Sdd11 at most corners and worsens it only at
       fast_cold. It costs 2 to 3 dB of Sdd21, which fails ``sdd21_min`` only if the clean block
       meets that row.
     - serious
     - Both fault entries are kept as named. Once the block is sized, the halved case runs at all
       corners and the match row it clearly fails is named. An entry that catches nothing is
       listed as a miss with its figures. The design is not weakened to catch it.
     - ``signoff run`` faults, when the faults part is planted.
   * - R9
     - The 5 GHz noise figure at slow_hot is set by Q1's base resistance: 7.6 dB for Nx=2 at
       1 mA, 4.2 dB for Nx=10 at 3 mA.
     - serious
     - Q1's size and current are set from the noise row at slow_hot before the gain study.
     - The noise bench at every corner, and stage a of ``lewtrim size``, which sets Q1 from the
       noise row at slow_hot. The first cut read 5.30 dB there (signoff run on
       commit 43cc1df) and the sized block 4.51 dB (commit d6573b5).
   * - R10
     - The kit's KLayout LVS deck merges equal npn13G2 into ``m`` and keeps dummies. A
       schematic Q1 drawn as one instance gets one mismatch draw against two in the layout.
     - minor
     - The netlist holds one instance for each drawn unit. signoff's LVS is the LVS of record.
     - The netlist of the first cut. The one run of the kit's KLayout LVS deck outside CI is in
       ``doc/klayout_lvs.md``. It fails only on the kept dummies and on RE drawn as eight segments.
   * - S1
     - Setting each input port to its own open-port level puts the block's offset into the
       source as a differential DC voltage. Calibration then nulls the output with that voltage
       present, and a 2 mV input offset that is really about 7 mV at the output reads as met.
     - serious
     - Both input ports are set to one level, the mean of the open-port ``inp`` and ``inn``, and
       both output ports to the mean of ``outp`` and ``outn``. The benches print the differential
       source voltages, which must be zero.
     - Our row ``source_differential_dc`` (dc bench, zero at every corner) and bench tests on
       stand-in cells. The offset and cal benches take the same rule when they are built.
   * - S2
     - Only the calibration bench connects the offset comparator to the outputs, but in use it
       stays wired there. About 50 fF per output changes the 10 GHz output reflection by about
       0.08, so a block at -10 dB Sdd22 is really near -8 dB.
     - serious
     - The disabled comparator, with its swap switches and wiring, is loaded on the outputs in
       the sizer and in the sp, noise, p1db and skrf benches.
     - Not built yet. It comes with the comparator, listed in ``signoff/pending`` under
       ``lewtrim:calibration``.
   * - S3
     - With wire resistance extracted, the first layout fell to 5.0 dB of least Sdd21 at
       slow_hot, because Q2's emitters reached RE through about 14 ohm of shared track. signoff's
       RC extraction ties every npn13G2 terminal of a net to one node of that net, so one unit's
       emitter path was charged to all, e2n sat about 10 ohm above e2p, and 741 to 1042 uA flowed
       into the ports. The wiring between each HBT terminal and that node is not extracted at all.
     - blocking
     - Each Q2 unit has its own emitter net and its own RE under it, so no emitter current shares
       a track. The ports and the inner HBT nets are labelled at the centre of their HBT terminals
       and vdd on the centre line, so the tie point lies where the devices are and mirrors
       between the halves. The nets of each half rise on Metal4 spines beside the centre line.
       ``lewtrim wiring``, the sizer and the equation model carry the extracted wire resistance.
       The tail layout keeps each Q2 unit's own emitter net and RE, the labels and the spines.
       The wiring that the extraction leaves out (1.9 to 7.7 ohm for each HBT terminal by
       hand) moved Sdd21 at slow_hot by -0.23 dB, NF by +0.20 dB and the port current at typical
       from 2.4 to 8.7 uA in a study run on the self-biased block, and every row stayed met. The
       study has not been repeated on the tail block. No pending row is kept for it, because no
       sign-off item fails, and signoff's rules say that a pending row under which nothing fails
       must be removed.
     - Our row ``emitter_difference`` (dc bench, Q2's emitters of the two halves within 3 mV at
       every corner) and ``port_dc_current``. The RC sign-off run on commit 80eb216, the study and
       the hand calculation of the emitter path (0.57 ohm against 0.567 ohm extracted) were made on
       the self-biased block (*darlington_amp*, Self-biased block). On the committed tail block both
       rows are met in the ``signoff run`` on the working tree of commit eebb5f7 (2026-12-24, RC
       extraction), with at most 0.47 mV between the emitters and 1.98 uA into a port.
   * - G1
     - At fast_hot the review's candidate draws 29.09 mA, and 29.85 mA with ibias 3% high. A trim
       DAC of 5.0 to 10.4 uA a unit (the 2 mV step and the worst untrimmed sample) adds 0.32 to
       0.66 mA from vdd, 30.1 to 30.4 mA in all, over the supply row.
     - blocking
     - The DAC's current is carved out of Q1's sink, so MB plus the DAC's full scale (0.66 mA)
       is the MB of the sizing and the supply is unchanged at code 32. The sizer runs every bench
       of a tail-form candidate at 0.97, 1 and 1.03 times the generator's nominal and holds the
       worst supply current, which is the one at +3%, as a hard row.
     - ``size-merge-supply-past`` (30.1 mA at +3% fails a row that 29.5 mA at nominal meets), the
       worst-of-three tests ``size-merge-scales-*``, and ``lewtrim check``, which reports the
       worst supply of the three scales. The dc bench at codes 0, 32 and 63 comes with the DAC.
   * - G2
     - The review's 18.25 dB candidate has mu of -0.03 to 0.41 at every corner. Of 309
       candidates, the 45 with mu at or above 1 reach at most 17.27 dB, with both match rows
       missed. Neutralisation above Q2's Cbc is the cause.
     - blocking
     - Three stability rows of our own in sign-off, at every corner, that are also hard rows of the
       search: ``stability_mu`` (mu at or above 1 from 0.1 to 200 GHz), ``cm_reflection``
       (common-mode reflection below 0 dB over the same range) and ``step_residual`` with
       ``step_ringing`` (a 5 mV differential step with 50 ohm ports settles, and its ringing does
       not grow). CN is held at or below Q2's collector-base capacitance by the sizer's hard row
       ``cn_over_cbc``.
     - ``benches/stability.sp`` and ``tests/stability.test`` (cases just past each limit, the
       least at either end of the sweep, a missing and a garbled cell, and mu at 10 GHz recomputed
       by hand from the printed Sdd terms). ``size-neutralisation-*`` for the CN row. The committed
       tail block meets the four rows at every corner after RC extraction, with a least mu of 1.122
       at fast_cold, in ``signoff run signoff/darlington_amp.toml`` on the working tree of commit
       eebb5f7 (2026-12-24, every bench at the three ibias scales), as *darlington_amp* gives under
       Stability.
       The halved-feedback fault's match entry is rechecked when the faults are planted.
   * - G3
     - A flat reference current from a bandgap over a resistor misses Sdd11 at slow_hot (-9.49 dB
       at 224.2 uA) where the candidate's own law meets it, and no flat level meets Sdd11 at
       slow_hot and Sdd22 at fast_cold together.
     - serious
     - ``doc/darlington_amp.md`` states the requirement on the chip's bias generator (value,
       temperature law, tolerance). ``benches/ibias.inc`` drives exactly that law, and every bench
       of the tail form runs it at nominal and at both ends of the tolerance.
     - ``tests/ibias.test`` (the law worked by hand at 125 C and at -40 C, the supply current
       including ibias, the pin placed in the bench's call, and broken inputs).
   * - G4
     - With the ports open the candidate's inputs sit at 2.23 to 2.55 V. Held at 1.9 V at
       fast_cold, each input gives 1.71 mA and Q2's VCE reaches 1.88 V.
     - serious
     - The sizer prints the input common-mode range of its pick, and the block's page states it.
       The front end of the next release takes a DC level shift. ``lewtrim check --input-level``
       holds the inputs at a foreign level, as another block's source would.
     - ``check-input-level-foreign``: the tail form with its inputs held at 1.9 V fails the port
       and VCE rows.
   * - G5
     - A 22-slot Q2 row is about 302 um long, and common-centroid order runs b2 and the output
       the full length, 12 to 18 fF more on each before stubs and the CN crossover, against a
       budget of about 20 fF.
     - serious
     - Q2 is drawn in two rows that share one b2 and output channel, with CN on the centre line,
       and the Q2 array, CN and the DAC switches are extracted before the block is re-sized.
     - ``layout/darlington_amp_tail.tcl`` draws the two rows facing one channel for bases and
       collectors, CN on the centre line over it. The committed block is now that two-row layout,
       signed off by ``signoff run signoff/darlington_amp.toml`` on the working tree of commit
       eebb5f7 (2026-12-24, RC extraction, SIGNOFF OPEN with every failing item pending). The
       wiring table of its RC extraction (``design/darlington_amp/study/u2_wiring.tcl``) against
       the self-biased layout's is in *Sizing of darlington_amp* (The tail form drawn and re-sized):
       b2 within 4.1 fF, the outputs 17.7 and 21.5 fF over, with Q2 of 6 Nx=4 units a half. The
       DAC switches are not drawn yet, so their drains are not in it. ``tests/layout.test`` holds
       the facing rows' risers and base stubs apart.
   * - H3
     - RLA carries Q1's, Q2's and any output pair's current, about 14.7 mA a half at fast_hot in
       the second review's best candidate, 1.23 mA/um at 12 um against rppd's 1.2 mA/um. The first
       layouts ran Q2's 8.4 to 10.3 mA on a 1 um Metal2 output track, about five times Metal2's
       limit.
     - serious
     - The limit is the kit's table as given (SG13G2 Process Specification, section 2.15 and
       IMRPPD of section 2.8, 11 years at 105 C), applied at the largest current of any corner
       and ibias scale. The sizer holds the rppd bodies' current density as the hard row
       ``rppd_density`` with the RLA and RLB widths as tuned variables. ``lewtrim density`` judges
       every rppd body and every track, via array and contact array that the layout lists on a DC
       path.
     - ``make density`` in CI on the committed block, the fault ``narrow_output_track`` (a 1 um
       output track, caught by ``make density``), the cases of ``tests/density.test`` (a track
       just past and just inside its limit, a via array one cut short, the ground current against
       the supply current of the same run) and ``size-rppd-past`` (RLA just past and just under
       14.4 mA at 12 um).
   * - H4
     - The study's best candidate draws 29.4 to 29.7 mA at fast_hot, and the comparator's 3.3 V
       preamplifier adds its current while calibration runs. The supply row names no mode, and no
       bench measures the supply with the comparator on.
     - serious
     - The preamplifier gets at most 0.3 mA at fast_hot and +3% ibias. ``lewtrim size`` holds the
       supply at 30 mA less that reserve and less its 0.2 mA guard band, so its picks stay at or
       under 29.5 mA at fast_hot and +3% ibias. The cal bench will print the supply with the
       comparator enabled once the comparator is built.
     - ``size-supply-reserve`` (the search's supply row held at 29.7 mA, 29.71 mA missed and
       29.69 mA met) and ``size-supply-reserve-guard`` (29.51 mA scores as infeasible, 29.49 mA
       does not). The cal bench's figure is not built yet (``lewtrim:calibration`` in
       ``signoff/pending``).
   * - H5
     - The gain rises with the output pair's sink until mu binds, so a search with mu at 1 as its
       only bound settles at about 1.00. The pair's negative conductance grows at +3% ibias and at
       the cold corners, while the search judged stability at nominal ibias only, and wiring moved
       mu by 0.18 on the self-biased block.
     - serious
     - ``lewtrim size`` holds mu at 1.05 or more at every corner, and runs the stability bench at
       all three ibias scales, on a wiring table that includes an estimate for the pair. Sign-off
       judges ``stability_mu`` at every corner and scale through ``benches/scaled.tcl``.
     - ``size-mu-floor`` (1.049 missed, 1.051 met), ``size-mu-floor-score`` (the same as scores),
       ``size-mu-floor-worst-scale`` (the least mu over the three scales in either order),
       ``size-floor-under-a-tighter-row`` and ``size-stability-every-scale``.
   * - H6
     - The pages said every sink mirrors ``ibias``, but MT runs in triode with ``s`` at 0.20 V,
       and gave no supply tolerance.
     - minor
     - The pages say so, and state vdd as 3.3 V +/- 5 %.
     - the pages alone
