Design review
=============

Before any design work, reviewers who had only the requirements and the plan
worked concrete cases through it. Each finding below comes with the case that
broke the plan, and the plan was fixed before layout started. A second
set of cases (S-1 to S-5) came later from another reading of the plan and the
specification; each was checked with the shortest simulation or arithmetic
that shows it. S-6 and S-7 came from a second simulation of the landed
rm_dice and from a trial edit of the track table, and S-8 and S-9 from the
first routed block. DR-11 to DR-15 came from the review of the change that
puts a resized search path before the word, S-10 to S-13 from a review
of the landed block and views at the start of part 3, and S-14 from a
second simulation of rm_dice's writes with all four bit lines late. Where a part is not
built yet, the covering test names the part that will bring it, and the
case stands on signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - Stored 0 with IN1 = IN2 = 0 gives a 1.8 V match node at tt, where
       IN1·X_AC + IN2·X_BD says 0, so the word's logic and key arcs fail.
     - high
     - Liberty and Verilog use Y = !Q·!IN1 + Q·!IN2 with negative-unate key
       arcs and no legal rule on the keys.
     - rm_word8 logic and arcs (part 3); the joint bench with IN1 = IN2
       codes (part 4)
   * - DR-2
     - Four free write lines cannot pass the logic check: a legal rule over
       four pins never writes, and BL1 nBL1 BL2 nBL2 = 1001 leaves 0101 where
       the model says 1.
     - high
     - rm_dice and rm_word8 carry their own vectors with the four lines of a
       bit moving together; rm_trinv_1 has legal EN ^ ENB. The constraint
       bench checks setup, hold and pulse width, which signoff does not
       simulate under vectors.
     - ``make test``: signoff logic and arcs on rm_trinv_1 with legal
       EN ^ ENB and on rm_dice with its own vectors; the constraints bench
       (row dice_constraints) at tt and ss; tools/unsimulated.tcl, which
       fails when the arcs check notes a delay arc of rm_dice as not
       simulated. rm_word8's vectors come with that cell (part 3).
   * - DR-3
     - Full-width implant strips cover a joint group's own taps, so
       n/psdm.8 flags both taps of every tapped cell.
     - high
     - tech/tracks.tcl owns a tap column in which the strips swap type, and
       paint::implants cuts the strips around each tap column.
     - ``make test``: signoff drc and abutment on rm_group1 and
       rm_group2, whose tap column sits at the partner-side edge, beside
       the kit's cells in every flip; ``make rails`` compares that edge
       with the kit's tapvpwrvgnd_1
   * - DR-4
     - In the routed block the word's only supply metal is the met1 rails
       under a met1 to met4 obstruction, and the macro grid connects met4
       and met5 only, so word 0 gets no supply.
     - high
     - rm_word8 gets met4 VPWR and VGND pins and flow/ its own grid script.
       flow/pdn.tcl builds the rows' met1 rails with met4 and met5 straps,
       and a met4 to met5 grid over every cell that has met4 supply pins.
       That grid can reach only one of the two pins of a one-row word,
       because met5 straps are 1.6 um wide and 1.6 um apart, so rm_word8's
       pins are settled with part 3.
     - signoff routed on rm_cam in ``make test`` (LVS with every row cell's
       rails on VPWR and VGND), which passed in the fresh-clone CI run at
       64a9090. The met4 grid ran on no cell there, because no cell has met4
       supply pins yet; pending row word:met4_supply.
   * - DR-5
     - met2 runs out in the middle of a pair: a via2 landing beside both
       bits' B, D and Y runs needs 9 of 8 tracks.
     - high
     - The track table fixes each leaf's pin order so every landing sees at
       most five runs, and the word generator counts runs at each landing.
     - the generator's track count test, one run over; signoff drc and lvs
       on rm_word8 (part 3)
   * - DR-6
     - A side_by_side fault that only moves a group keeps 5.8 to 6.4 um of
       spacing, passes the 5.0 um row, and so is not caught.
     - medium
     - The fault turns the groups so their storage sides face, as rm_dice
       draws them, and the expected figure is worked out by hand.
     - signoff faults: side_by_side, with a hand figure beside the spacing
       tool's tests (part 3)
   * - DR-7
     - 49 word arcs of 25 points at two corners need about 65 CPU minutes,
       more than all of CI may take on two cores.
     - high
     - Bit lines move as pairs, word tables are 4 by 4, constraint searches
       stop after a fixed count, and each landing records CI time on 8 and
       2 cores.
     - CI wall time in the README, on 8 cores and on 2 with taskset
   * - DR-8
     - The single-event bench's MATCH check cannot fail, because half the
       cases hold a mismatching key and MATCH stays 0 anyway.
     - high
     - Each bit's match node is checked at 1.5 ns, then a key equal to the
       stored word must give MATCH = 1 and one flipped key bit MATCH = 0.
     - the seu bench's own test with one bit held unrecovered (part 4)
   * - DR-9
     - The single-event bench never checks that the nodes flipped, so a
       pulse too weak to flip reads as recovered (100 uA at tt 25 C).
     - high
     - A case is recovered only after both struck nodes crossed VDD/2; the
       flipped count has its own row, and the amplitude is set at ff -40 C
       with margin.
     - spec rows seu_flipped and seu_recovered; a bench test just below the
       flipping edge (part 4)
   * - DR-10
     - The release could never be cut: locked rows name rm_word8_tg, which
       sat in a later release, and row cells were signed off with no routed
       block.
     - high
     - The first release holds all nine parts and is cut only when
       signoff/pending is empty; the routed check stood as a pending row
       until the block existed.
     - signoff/pending, printed by CI; signoff routed on rm_cam (flow/) in
       ``make test``, which passed in the fresh-clone CI run at 64a9090 on
       8 cores and on 2
   * - S-1
     - Only BL1 has setup and hold, so a late BL2 pair leaves the nodes
       near 1100 after writing 1 over 0101, the cell restores 0101, and the
       write is lost with no timing violation. A tt trial on the hand
       netlist lost the write with the group 2 pair 0.42 ns late.
     - high
     - rm_dice Liberty gives all four bit lines setup and hold against the
       falling WL. Each entry is the worst of the line's pair late alone
       and all four lines late together (S-14), over seven loadings up to
       max_capacitance. rm_word8 takes the same rule when it is built.
     - trials-1 in the unit tests; the constraints bench (row
       dice_constraints) at tt and ss; pending row
       word:bitline_constraints for rm_word8
   * - S-2
     - Standard-threshold pull-ups cannot meet the leakage row. A 1 um
       pfet_01v8 leaks 280 pA off at tt and 5.1 nA at ss, against 1.5 pA and
       3.1 pA for pfet_01v8_hvt; the trial's NAND4 pull-ups alone exceed
       the reference.
     - high
     - Every pull-up is pfet_01v8_hvt, with the kit's hvtp strip in the track
       table. rm_trinv_1 is drawn so, and its widths came down to 0.42 and
       0.75 um because junction leakage ruled at ss 125 C (ratio 1.05 at the
       trial widths, 0.71 now).
     - the leakage bench (trinv_leakage row) on rm_trinv_1 at tt and ss;
       the compare bench's leakage_ratio (part 5)
   * - S-3
     - rm_dice's write constraints ignore the load on A to D, which are
       both storage nodes and pins. A tt trial wrote 1 over 0101 with a
       60 ps WL pulse at 2 fF a node and lost it at 30 fF a node.
     - high
     - rm_dice setup, hold and pulse width are characterised at
       max_capacitance on the storage pins, with unequal loads too, and the
       constraints bench runs at max_capacitance.
     - trials-2 in the unit tests; the constraints bench (row
       dice_constraints) at tt and ss
   * - S-4
     - The comparison supplies IN2 ready-made, so the eight key inverters a
       user must add are missing from delay, energy, leakage and area.
     - medium
     - Not built yet. rm_keyinv_1 is built before the compare bench, and the
       bench drives each IN2 through one from the single key pin.
     - pending rows cell:rm_keyinv_1 and study:compare (part 5)
   * - S-5
     - The plan's own budget gives about 82 minutes of CI on two cores
       (characterisation and sign-off four times slower), over the 60
       minute limit once the word's tables and benches exist.
     - high
     - Characterisation and the sign-off run together are held to 11
       minutes on 8 cores, and table sizes and bench counts are chosen to
       fit before the word's characterisation is built.
     - CI wall time in the README, on 8 cores and on 2 with taskset
   * - S-6
     - At ss the hold figures of rm_dice sat on the failure edge. A second
       simulation at reltol 1e-4 and 0.5 ps found the BL2 hold-fall edge at
       -10.90 ps against the stated -11.07 ps, and at the stated value the
       nodes were still between the rails 3 ns after WL fell. Each search
       had opened its pulse on a cell still recovering from the previous
       WL fall.
     - high
     - Searches start 1.2 ns after the lines settle and run at reltol
       1e-4; every result is moved out by 0.8 ps, the most that a tenfold
       tighter solver moved any constraint, before the 2 ps or 2% band. The
       constraints bench judges 5 ns after the last edge and counts a node
       still moving by 1% of VDD in the last 1 ns as not stored.
     - char_solver.test (five ss searches at two solver settings);
       constraints.test (a still-moving write is not stored); the
       constraints bench (row dice_constraints) at tt and ss
   * - S-7
     - Nothing tied a row cell's rails to the kit's. With the met1 rail
       half-width in the track table changed from 0.24 to 0.19 um and the
       views remade, every check and test passed.
     - high
     - tools/rails.py reads the kit's inv_1 and tapvpwrvgnd_1 from the
       kit's GDS and each built row cell, and compares height, site
       multiple, met1 and li1 rails, n-well band and overhang, and the
       nsdm, psdm and hvtp edges seen by a neighbour. ``make test`` runs it
       on every row cell after the build.
     - rails-71 in the unit tests, which builds rm_trinv_1 from a copy of the track
       table at 0.19 um and expects the tool to fail; ``make rails``
   * - S-8
     - rm_dice pin B had no access point. Magic's ``lef write -hide``
       clipped its port to the 0.03 um met1 strip beside the via1, and
       OpenROAD's detailed router stopped with DRT-0073 on every rm_dice in
       the first run of the block.
     - high
     - rm_dice's LEF is written without -hide, so each pin carries its
       net's whole metal (B both pads and its met2 link).
     - pin_access-1 in the unit tests (the old LEF fails on B in all four
       orientations); ``make access`` on every row cell; the block's
       detailed route in ``make test``
   * - S-9
     - rm_dice's LEF left 0.385 um2 of met1 under no PIN or OBS, which the
       router takes as free, and signoff's lef check passed it.
     - high
     - The same LEF change covers all metal. tools/lefcover.py compares
       each cell's GDS with its LEF per layer and stands in for signoff's
       check (pending row signoff:lef_cover).
     - lefcover-1 in the unit tests (the old LEF fails with 0.385475 um2);
       ``make cover`` on every row cell
   * - DR-11
     - A path bench that sets the whole word's leakage against the
       reference's path cells only reads about 5, since the eight edfxtp_1
       are four fifths of the reference's leakage, and no storage size
       could meet the locked leakage row.
     - high
     - Delay is compared stage against stage, leakage whole word against
       the whole extracted reference with its flip-flops.
     - the path bench (spec row path_leakage_ratio: 0.570 at tt, 0.429 at
       ss); path-deck-5 in tests/path.test, which holds the reference's
       leakage within a factor of 2 of the kit's Liberty sum of its 19
       cells (1.59 times) and shows that the path cells alone would miss
       by a factor of 8
   * - DR-12
     - With the key next to Y, the transmission-gate variant's tie between
       the middle nodes joins VPWR to VGND through both enables of an
       enabled half, and MATCH of rm_word8_tg sticks at 0.
     - high
     - rm_tgxor_half is its own layout with the key devices at the rails.
     - logic on rm_word8_tg and the seu_tg bench (part 1b; pending rows
       cell:rm_tgxor_half and bench:seu_tg)
   * - DR-13
     - A group Liberty with a function but judged only by a bench leaves its
       logic unchecked, and a lone group with WL = 1 writing A = 0 drives
       Y while B = 0.
     - high
     - A lone group is a three-state inverter under legal WL = 0 and
       B = D, characterised alone; the joint bench checks a joined pair.
     - signoff logic and arcs on rm_group1 and rm_group2 in ``make test``;
       tests/char_groups.test; the joint bench (row joint_failures)
   * - DR-14
     - Planting swapped_key before the word's Liberty makes it fail at
       landing, since the word's logic item already fails without one.
     - medium
     - swapped_key comes with the word's Liberty. A storage resize in part 3
       needs the joint bench's write and a strike trial first.
     - fault:swapped_key stays pending (part 4). The storage half is
       unchanged at the search-path landing, so no strike trial was due.
   * - DR-15
     - 18 of the plan's 28 minutes on 8 cores were ngspice-bound, about 83
       minutes on 2 cores.
     - high
     - ngspice-bound work is held to 11 minutes on 8 cores, and a landing
       must stay within 50 minutes on 2 cores.
     - CI wall time in the README, on 8 cores and on 2 with taskset
   * - S-10
     - The search path was slower than the reference's: on extracted cells
       with the combined models the word as drawn took 1.127 times the
       reference's worst key-to-MATCH delay at tt and 1.124 at ss. Its
       XNOR half rose through two 0.75 um pull-ups with the key at the
       rail, and the NAND4 and NOR2 pulled down through one finger.
     - high
     - The XNOR half has its key next to Y and 1.0 um pull-ups, and the word
       takes rm_nand4_2 and rm_nor2_2, with two pull-down fingers an input.
       The pull-downs of the XNOR half stay 0.42 um, since 0.65 um added
       174 pA at ss.
     - the path bench in ``make test`` (spec row path_delay_ratio: 0.854 at
       tt, 0.848 at ss); the goal of 0.8 is a pending row
   * - S-11
     - STA saw no search path in the soft word: the groups had no arcs, so
       ``report_checks -from IN1[0] -to MATCH1`` printed "No paths found",
       MATCH1 was unconstrained and the flow's worst slack covered word 2
       only.
     - high
     - The groups' Liberty gives them a three-state function with key and
       enable arcs (DR-13).
     - tools/search_paths.tcl in ``make block`` on the routed netlist with
       its SPEF, which fails when a key reaches no MATCH;
       search_paths-2 (groups whose key arcs start elsewhere fail);
       char-groups-31 and 32
   * - S-12
     - A generator drew whatever widths the track table gave: rm_nand4_1
       with n at 0.42 um came out with met1.2 and met1.4 errors and Y's n
       contact unconnected.
     - medium
     - Every generator draws each device type at one width and stops, naming
       the entry, the device and the width, when the table gives another.
     - tests/generators.test, one grid step either side of every width of
       the six generators, and the 0.42 um case
   * - S-13
     - The Liberty had no max_transition, so an rm_trinv_1 driven with
       1.4 ns into 60 fF rose in 1.76 ns, outside its tables, with no report
       from STA or the resizer.
     - medium
     - Every pin carries a max_transition equal to the largest slew of its
       tables, and the library a default_max_transition.
     - char-slew-12 to 15 in tests/char_slew.test, which run OpenSTA on
       that case and on either side of the limit
   * - S-14
     - With all four bit lines late together and 8 fF on every node, the
       extracted rm_dice lost writes at its stated setup and hold at tt and
       ss. The searches had moved one
       pair late while the other pair had already written, which leaves
       two nodes to flip instead of four, and the constraints bench did the
       same at the first table entry only. With all four lines late at
       both table ends, the bench failed all 32 setup and hold checks at
       both corners on that Liberty; at 0.35 ns slews the all-four edges lay
       47 to 71 ps past the single-pair ones.
     - high
     - Every setup and hold is also searched with all four lines late, over
       seven loadings up to max_capacitance, and each entry is the worse of
       the two searches. The bench checks both cases at the first and last
       table entry.
     - the constraints bench (row dice_constraints) at tt and ss; signoff
       faults: pair_late_only, which plants the old tables; constraints-sim-4
       in the unit tests; char-setup-4 to 6 against a hand deck;
       char-solver-10 and 11
