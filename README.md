# rugged-match

rugged-match is a SKY130 standard-cell library for a tag-compare word whose
stored bits survive a particle strike. Each bit is an STG DICE latch split
into two joint groups, interleaved along the row with the groups of the
neighbouring bit, and a static XNOR made of two three-state inverters. Eight
match nodes are combined by two NAND4 gates and a NOR2. The cells sit on the
kit's unithd site and abut sky130_fd_sc_hd in every flip, so a block can mix
them with the kit's cells.

## Set-up on a fresh machine

The machine needs the sky130A PDK under `$PDK_ROOT`, Magic, Netgen, ngspice,
OpenSTA (`sta`), Yosys, Icarus Verilog, KLayout and OpenROAD on the PATH,
OpenROAD-flow-scripts under `$FLOW_HOME` with its sky130hd platform, a Python
with KLayout's module in `$PYTHON_EXE`, and the sign-off command `signoff`.
`.ci/run` installs the Debian packages the project uses (make, tcl8.6,
tcllib, rsync, patch, time) and stops with a message when one of the tools
above is missing.

    make          # every cell (layout, GDS, LEF, extraction, Liberty at tt and ss, Verilog) and the routed block
    make test     # unit tests, the whole build, and a whole sign-off run

`make test` also runs three checks of our own on every row cell:

| Target | Tool | Fails when |
|---|---|---|
| `make rails` | tools/rails.py | rails, wells or implant edges differ from the kit's inv_1 and tapvpwrvgnd_1, read from the kit's GDS |
| `make cover` | tools/lefcover.py | drawn metal (li1 to met5) lies under no PIN and no OBS of the cell's LEF |
| `make access` | tools/pin_access.tcl | OpenROAD's detailed router finds no access point for a signal pin in N, FS, FN or S |

`make cover` stands in for signoff's lef check, which passes a piece of
metal that is only partly covered (pending row signoff:lef_cover). The
routed block's own checks (orientations and search paths) run inside
`make block`.

`signoff` is the project's sign-off. `make test` runs
`signoff run signoff/rugged_match.toml` on what it has just built, and the
last line of that run decides: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failing item stands on signoff/pending, which CI
prints. No release is cut while that list holds a row.

After a change that moves a committed view, `make views` copies the built
LEF, Liberty and Verilog into lef/, lib/ and cells/. Sign-off compares the
committed views with the rebuilt ones.

## Cells

| Cell | Function | Sites | Status |
|---|---|---|---|
| rm_trinv_1 | Z = !A, three-state when EN = 0; EN and ENB complementary | 5 | laid out, characterised at tt and ss, routed |
| rm_dice | 12-device STG DICE latch: A and C follow BL1 while WL = 1, B and D its complement | 14 | laid out, characterised at tt and ss, routed |
| rm_group1, rm_group2 | joint groups: DICE half, write devices, XNOR half, tap column; alone a three-state inverter on the key | 11 | laid out, characterised at tt and ss, routed |
| rm_nand4_1 | Y = !(A&B&C&D) | 5 | laid out, characterised at tt and ss, routed |
| rm_nand4_2 | Y = !(A&B&C&D), the word's NAND4, two n fingers an input | 10 | laid out, characterised at tt and ss, routed |
| rm_nor2_1 | Y = !(A\|B) | 3 | laid out, characterised at tt and ss, routed |
| rm_nor2_2 | Y = !(A\|B), the word's NOR2, two fingers a device | 5 | laid out, characterised at tt and ss, routed |
| rm_word8 | 8-bit interleaved compare word | | planned |

rm_trinv_1 is five sites wide (2.30 um). Its pull-down stack is two
nfet_01v8 of 0.42 um and its pull-up stack two pfet_01v8_hvt of 0.75 um,
all at L = 0.15 um. The pull-ups use the high threshold because a
standard-threshold pfet_01v8 of 1 um leaks 280 pA off at tt and 5.1 nA at
ss, against 1.5 pA and 3.1 pA for pfet_01v8_hvt. The widths were brought
down from the trial's 0.65 and 1.0 um because junction leakage dominates at
ss 125 C: the leakage bench (spec row trinv_leakage) compares two rm_trinv_1
with the sky130_fd_sc_hd__xnor2_1 they replace.

rm_dice is fourteen sites wide (6.44 um): group 1 (PA NA PB ND WA WD) on the
left and group 2 (PC NC PD NB WC WB) mirrored on the right, with every
device at its least width (0.42 um, L = 0.15 um) and pfet_01v8_hvt pull-ups.
The two groups share B and D, and those links cross, so D runs on met1 and
B on met2 as the word will join the halves of a bit. rm_dice is the only
row cell with met2. Its LEF is written without Magic's `-hide`, so every pin
carries its net's whole metal (B both pads and the met2 link) and the cell
needs no OBS. With `-hide`, pin B was clipped to a 0.03 um strip beside its
via1, which OpenROAD's router could not reach (DRT-0073), and 0.385 um2 of
met1 lay under neither a PIN nor an OBS. The four bit lines of a bit
always move together. Its Liberty is a latch on WL with data BL1. The delay
tables (WL and BL1 to A, B, C and D) hold with the measured node loaded and
the other three at 0.5 fF. A rising node waits for its complement, so load
on the other nodes delays it beyond its table, and STA is optimistic where
every node is loaded, as in the compact word. Every
bit line has its own setup and hold against the falling WL. Each entry is
the worst of two searches: all four lines late together, and the line's own
pair late while the other pair already holds the written value. Both run
over seven loadings of A to D, namely every load of the delay grid (0.5 to
8 fF, max_capacitance) on all four nodes, and 8 fF on A and C or on B and D
with 0.5 fF on the other two. In the characterisation of this landing
(`make char`) the search with all four lines late and 8 fF on every node
set every entry at tt and ss, 5 to 71 ps past the worst single-pair search.
BL1's stated values at the largest slews (0.35 ns on WL and on the line):

| BL1, 0.35 ns slews | tt, ps | ss, ps |
|---|---|---|
| setup, rising (writes 1) | 569.4 | 648.1 |
| setup, falling (writes 0) | 554.5 | 633.7 |
| hold, rising | 148.7 | 82.4 |
| hold, falling | 162.0 | 96.5 |

A write is judged 5 ns after its last edge. It has stored when every node
is within 10% of VDD of its rail and has moved less than 1% of VDD over the
last 1 ns, so a write still hanging between the rails counts as lost. Each
search opens its WL pulse 1.2 ns after the lines take their levels, because
the kick of the previous WL fall takes about 1 ns to die away at ss with
8 fF on the nodes. The searches run with gear, reltol 1e-4 and a 20 ps
largest step. Ten times smaller reltol with a four times smaller step moved
no single-pair search by more than 0.66 ps over the whole table, and no
search with all four lines late by more than 0.44 ps with 8 fF on every
node (scratch decks of this landing, bisected to 0.1 ps). Every search
result is therefore first moved out by 0.8 ps, and char_solver.test holds
seven of the searches to that, two of them with all four lines late. The
stated shortest WL pulse is the searched one plus 0.8 ps, widened by 5%,
and setup and hold are characterised at that pulse and stated 0.8 ps plus
2 ps or 2% past the last passing search point.

The constraints bench (row dice_constraints) judges the same way with the
same solver, at tt and ss, with max_capacitance on A to D. It checks every
constraint at the first and at the last entry of its table (0.01 and
0.35 ns slews), setup and hold both with the line's pair late alone and with
all four lines late. The cell must store at the stated value in every run
and must fail 30% short of it in at least one. At 0.35 ns the stated pulse
is narrower than its ramps, so WL turns where the two ramps cross, short of
the rail, in the bench as in the searches. The fault pair_late_only plants
setup and hold tables searched with one pair late only, and the bench must
fail on them.

### Joint groups

rm_group1 holds PA NA PB ND WA WD and the XNOR half on IN1, which drives
Y = !IN1 while the bit stores 0. rm_group2 holds PC NC PD NB WC WB and the
XNOR half on IN2, which drives Y = !IN2 while the bit stores 1. Two groups
make one comparison element when B, D and Y are joined, and a word joins
them across a slice of another bit. The storage half is the same drawing as
either half of rm_dice and sits at the edge away from the partner group.
The XNOR half and a tap column follow it towards the partner.

In the XNOR half the key devices sit next to Y and the enables next to the
rails, so that the stack node is already at its rail when the key moves.
The pull-downs are nfet_01v8 of 0.42 um and the pull-ups pfet_01v8_hvt of
1.0 um. The pull-downs stay narrow on purpose: at 0.65 um the word leaked
174 pA more at ss 125 C (see the search path below). With 1.0 um pull-ups
the rows leave room for one level of gate pads only, so the n and p rows
are drawn a column apart, n enable left of the key and p enable right of
it, and the three pads share that level. Group 1's own node A reaches its p
enable on an li track above the pads, and group 2's shared node D reaches
its p enable on met1.

| Pin | Direction | Meaning |
|---|---|---|
| WL | in | write enable |
| BL1, nBL1 (BL2, nBL2) | in | write data over this group, true and complement |
| IN1 (IN2) | in | search key |
| B, D | inout | storage nodes shared with the partner group |
| Y | out, three-state | match node, shared with the partner group |
| VPWR, VGND | supply | rails; the bodies are tied by the group's own taps |

The track table holds the pin positions, in rm_group1's frame. In rm_group1
the pins run BL1, WL, D, nBL1, B, IN1, Y from left to right, and in rm_group2
BL2, WL, B, nBL2, Y and IN2 (one above the other), D. The word's via2
landings for BL, nBL, IN and WL then see at most five met2 runs (DR-5): at
the IN landing in the middle of a pair, the other bit's three runs pass,
with the bit's own D and B in group 1, and its B and Y in group 2.

Alone, with WL = 0 and B and D driven equal, a group is a three-state
inverter, and its Liberty states that function under signoff's legal rule
`!WL & !(B ^ D)`. rm_group1 drives Y = !IN1 while B = 1 and rm_group2 drives
Y = !IN2 while D = 0, with enable and disable arcs from B and from D, so
STA times a search through the groups (see the routed block). Signoff
simulates no three-state disable arc, so tests/char_groups.test holds one
point of each group's disable table to a hand deck (within 3%). The joint
bench still checks write and match on a joined pair. The groups' Verilog
models hold no bit, because B and D are their inputs and WL, BL and nBL go
unused, so a netlist that joins two groups (word 1 of rm_cam) simulates Y
as x. The word's own model comes with rm_word8.

A group is 11 sites (5.06 um), one more than the plan's 10-site slice. The
storage half alone is 7 sites, and the XNOR half and the 0.46 um tap column
with its 0.125 um implant clearances need the other four. A trial at 10 sites
split the tap column into a well tap in the empty corner of the p row and a
substrate tap between the halves, and Magic's rules failed where the
substrate tap meets the storage half's PA pad (poly.5, licon.9, licon.14,
and an li short to D). The slice pitch in the track table is therefore
11 sites.

The joint bench (benches/joint.sp, judged by benches/joint.tcl) puts one
extracted rm_group1 and one rm_group2 together with one rm_nand4_2 input
and 1.9 fF of met2 run on Y, B and D. At tt and ss it writes 1 over 0 and 0
over 1, with both bit-line pairs early and with either pair 1 ns late in a
2 ns WL pulse, reads every storage node while WL is still high and 2 ns
after it falls, and reads Y for all four key codes in both stored states.
Every level must lie within 10% of vdd of its rail. The bench also times
the stage against the kit's sky130_fd_sc_hd__xnor2_1 driving one
sky130_fd_sc_hd__nand4_1 input, both extracted, in the same deck. Figures
from the sign-off run of this landing (`signoff run`, spec, bench joint):

| Figure | tt ours | tt kit | ss ours | ss kit |
|---|---|---|---|---|
| write and match failures | 0 | | 0 | |
| key to Y rise, ps | 182.8 | 181.2 | 236.8 | 235.0 |
| key to Y fall, ps | 113.2 | 153.8 | 181.5 | 209.9 |
| energy of one key edge, fJ | 19.98 | 23.71 | 15.99 | 19.05 |

Delays are the slower stored state, 50% to 50%, with a 0.12 ns key slew
(20% to 80%). Before the redraw (0.75 um pull-ups with the enables next to
Y) the rise was 224.3 ps at tt and 301.0 ps at ss.

### Match combine

rm_nand4_1 (n 0.65 um, p 1.0 um, 5 sites) and rm_nor2_1 (n 0.65 um, p
1.0 um, 3 sites) are drawn at the kit's widths and density. The word takes
the stronger drives. rm_nand4_2 has two 0.65 um nfet_01v8 fingers on each
input and one 1.0 um pfet_01v8_hvt, in 10 sites. Each input is a poly
hairpin whose two n fingers meet in a bar between the rows, and the two
stacks share their inner nodes. A second p finger would load Y and slow
the MATCH rise, and at tt two narrow pfet_01v8_hvt leak more than one wide
one. rm_nor2_2 has two fingers of every device (n 0.65 um, p 1.0 um) in 5
sites. All four keep their pins as met1 strips over the pin band, A B Y C D
and A B Y from left to right.

Every generator draws its devices at one width a type, read from the track
table, and stops with an error that names the entry, the device and the
width when the table gives another (tests/generators.test, one grid step
either side of every width). Before, rm_nand4_1 built at n 0.42 um came out
with met1.2 and met1.4 errors and an open n contact on Y.

### Liberty limits

Every pin of a characterised cell carries a max_transition equal to the
largest input slew of its tables (1.0 ns), and the library gives the same
value as default_max_transition, so that STA and the resizer flag a slew
the tables do not cover. The enable and bit lines of rm_dice stop at
0.35 ns, the largest slew of its setup, hold and pulse tables. Before, an
rm_trinv_1 driven with 1.4 ns into 60 fF rose in 1.76 ns with no report;
tests/char_slew.test now sees that case flagged on A and Z.

### Kit comparison

Each redrawn or new cell against the kit's cell of the same function, at
0.12 ns input slew and 6 fF, from our tt Liberty and the kit's, by
tools/kit_compare.tcl (OpenSTA, run at this landing on the committed
views). Rise and fall are the output's edges from the first input.

| Cell | Kit cell | Area, um2 ours / kit | Rise, ps ours / kit | Fall, ps ours / kit | Leakage, pW ours / kit |
|---|---|---|---|---|---|
| rm_nand4_1 | nand4_1 | 6.256 / 6.256 | 129.6 / 120.0 | 133.8 / 117.4 | 0.736 / 0.526 |
| rm_nand4_2 | nand4_2 | 12.512 / 12.512 | 134.7 / 102.1 | 87.3 / 96.8 | 0.795 / 5.210 |
| rm_nor2_1 | nor2_1 | 3.754 / 3.754 | 195.6 / 163.6 | 77.1 / 76.7 | 1.491 / 1.970 |
| rm_nor2_2 | nor2_2 | 6.256 / 6.256 | 144.3 / 146.0 | 61.0 / 60.7 | 2.980 / 1.923 |
| rm_group1 | einvp_1 | 13.763 / 6.256 | 215.7 / 162.7 | 139.2 / 88.3 | 4.875 / 1.362 |
| rm_group2 | einvp_1 | 13.763 / 6.256 | 213.6 / 162.7 | 137.9 / 88.3 | 4.875 / 1.362 |

Where ours reads slower or leakier, the reasons are these.

- rm_nand4_1 and rm_nor2_1 have the kit's devices in the same stack order.
  The gap is between the kit's Liberty and our characterisation: with the
  kit's own layouts extracted by `signoff extract` and run in the same
  ngspice deck as ours, nand4_1 gave 132.9 / 128.2 ps against our 134.2 /
  129.3 ps and the same 0.736 pW, and nor2_1 a rise of 190.3 ps against our
  193.3 ps. For nand4_2 and nor2_2 the kit's tables and its layouts agree
  within 2%. Those decks were scratch runs and are not committed.
- rm_nand4_2 rises 1.32 times slower than nand4_2 because it has one p
  finger an input against the kit's two, which the path bench chose.
- rm_nor2_2's Liberty leakage is twice rm_nor2_1's. In one deck our cells
  and the kit's drew the same current in all four input states, and the
  kit's nor2_2 figure lies below its own nor2_1's.
- A group is larger and leaks more than einvp_1 because it holds half a
  DICE latch and its own taps besides the three-state inverter, and it is
  slower because its pull-downs are 0.42 um (einvp_1 has 0.65 um) to keep
  the word's leakage at ss.

### Search path against the reference

The word must beat the tag block our users synthesise today, whose
key-to-MATCH path is the kit's xnor2_1, nand4_1 and nor2_1, the same three
stages as ours. The path bench (benches/path.sp, written by
benches/path_deck.tcl and judged by benches/path.tcl) holds, in one ngspice
session a corner, our whole word's cells (sixteen groups, two rm_nand4_2,
one rm_nor2_2, as the interleave list names them) and the whole reference
(eight edfxtp_1, eight xnor2_1 with the key on B, two nand4_1, one nor2_1),
all extracted by `signoff extract`. Every Y, B, D and NAND4 output carries
2 fF and MATCH 5 fF, and keys have a 0.12 ns slew. The bench flips each
bit's key to miss and back in turn, once with the word 0xA5 stored and once
with 0x5A written through WL and CLK, so that every bit, both stored values,
both MATCH edges and every NAND4 input are timed. Delay is compared stage
against stage (worst edge of each side). Leakage is compared whole against
whole: the supply current of each side at settled operating points (gmin
1e-15, storage set by .nodeset), mean over a match and a miss key for the
words 0x00, 0xFF, 0xA5 and 0x5A. The judge holds every MATCH level and
every stored node to within 10% of vdd of its rail. Figures from the
sign-off run of this landing (`signoff run`, spec, bench path):

| Figure | tt | ss | Target |
|---|---|---|---|
| worst key-to-MATCH delay, ours, ps | 429.6 | 642.6 | |
| worst key-to-MATCH delay, reference, ps | 503.1 | 757.6 | |
| delay ratio | 0.854 | 0.848 | 0.9 (goal 0.8) |
| leakage, whole word's cells, pA | 47.98 | 541.8 | |
| leakage, whole reference, pA | 84.19 | 1262.8 | |
| leakage ratio | 0.570 | 0.429 | 0.8 at tt, 0.5 at ss |
| word's cell area, um2 (16 x 13.763 + 2 x 12.512 + 6.256) | 251.5 | | |
| area over the reference's 326.6 um2 | 0.770 | | 0.8 |

The three targets are met and the delay goal of 0.8 is not (pending row
goal:path_delay_ratio). Energy is not among them, because the path bench
does not measure it, and a search through the word's cells costs more
energy than it does in the reference (pending row
rugged_match:spec:energy_ratio). Spec rows path_delay_ratio and path_leakage_ratio
hold each ratio at most 1.0 at both corners until the compare bench exists.
Our slow edge is MATCH rising at both corners (ss: rise 642.6 ps, fall
619.2 ps), so a further gain needs both edges.

The bench's figures were compared once with a hand deck
(tests/path.test). On the schematics at tt, bit 0's first match edge took
347.3 ps in the bench against 349.5 ps in a hand deck of that one path, and
the reference's 336.4 ps against 335.2 ps. The miss edges of the same bit
lie 20% and 27% away, so a swapped edge would show. The reference's leakage
in that run, 86.6 pA, is 1.59 times the kit's tt Liberty sum of its 19 cells
(97.8 pW, 54.4 pA at 1.8 V). Without the eight flip-flops the Liberty sum
would be 10.9 pA, so a bench that lost them would miss by a factor of 8.
The extracted reference at tt leaks 84.2 pA.

The sizes came from trials on the extracted netlists of the old cells, with
device widths scaled and the stack order swapped in the netlist (scratch
decks, not committed), before any layout:

| Trial: XNOR n / p, key next to Y; NAND4 n / p; NOR2 n / p | delay ratio tt / ss | leakage ratio tt / ss |
|---|---|---|
| as drawn before: 0.42 / 0.75, no; 0.65 / 0.42; 0.65 / 1.0 | 1.127 / 1.124 | 0.617 / 0.368 |
| 0.65 / 1.0, yes; 0.65 x 2 / 0.75; 0.65 x 2 / 1.0 x 2 | 0.836 / 0.811 | 0.577 / 0.554 |
| 0.42 / 0.75, yes; 0.65 x 2 / 1.0; 0.65 x 2 / 1.0 x 2 | 0.941 / 0.919 | 0.567 / 0.426 |
| 0.42 / 0.8, yes; 0.65 x 2 / 1.0; 0.65 x 2 / 1.0 x 2 | 0.915 / 0.893 | 0.567 / 0.427 |
| 0.42 / 1.0, yes; 0.65 x 2 / 1.0; 0.65 x 2 / 1.0 x 2 (drawn) | 0.841 / 0.816 | 0.567 / 0.430 |

The drawn layouts came out at 0.854 / 0.848, within 2% of their trial. The
review's study used the binned models of libs.tech/ngspice. With
libs.tech/combined, which signoff uses, the old word leaked 0.62 of the
reference at tt rather than 1.00, and an off pfet_01v8_hvt of 0.42 um leaks
2.3 pA against 1.5 pA at 0.75 um (not 2.6 against 0.07), so widening the
storage pull-ups would buy little. The storage half is unchanged, so no
strike trial was needed (DR-14).

## Routed block

rm_cam in flow/ is the block that signs the row cells off: three 8-bit
compare words taken through OpenROAD-flow-scripts on sky130hd with our LEF,
tt Liberty and GDS beside the kit's. `make` builds it into build/block/, and
signoff's routed check runs Magic's rules, the kit's KLayout deck and LVS on
its final GDS. Word 0, rm_word8, joins it with part 3.

| Port | Direction | Meaning |
|---|---|---|
| BL1, nBL1, BL2, nBL2 [7:0] | in | bit lines, shared by every word |
| IN1, IN2 [7:0] | in | search key and its complement, shared by every word |
| WL1, WL2, WL3 | in | write enable of each word |
| MATCH1, MATCH2, MATCH3 | out | high when the key equals the stored word |
| MISS | out | high when neither compact word matches |

Word 1 is the soft word. Its sixteen joint groups, two rm_nand4_2 and one
rm_nor2_2 sit in one row in the slot order of the interleave list in
tech/tracks.tcl, the list that the word generator will read too.
flow/place_word.tcl places them after the kit's taps are in, flips each
mirrored slot about its vertical axis, fixes them (FIRM) before global
placement, and removes the three kit taps under the word, whose groups
carry their own. Each instance is named after its bit and group
(w1_b3_g2), so the spacing tool can measure the routed word later. Words 2
and 3 are compact words: each bit is one rm_dice and two rm_trinv_1 (x1 on
IN1, enabled by B and A, and x2 on IN2, enabled by C and D), placed by the
flow between the kit's taps. Word 2 combines with rm_nand4_1 and rm_nor2_1,
word 3 with the soft word's rm_nand4_2 and rm_nor2_2. Word 3 and MISS (a
second rm_nor2_1) are there so that the flow places every combine cell at
least twice and the orientation check below can hold each of them.

flow/netlist.tcl writes the structural netlist flow/rm_cam.v from the
interleave list, and the flow takes it through synthesis unchanged
(SYNTH_NETLIST_FILES). A few settings are not the flow's defaults:

- The floorplan's dead-logic removal deletes one of the two three-state
  drivers of each match node. flow/keep.tcl marks all 48 drivers dont_touch
  before it, and flow/release.tcl clears the mark after the floorplan,
  because global connection leaves the supply pins of a dont_touch
  instance open.
- Port buffers are sky130_fd_sc_hd__buf_2. Left to itself, the resizer
  chose the delay cell clkdlybuf4s50_1.
- The block has no clock. It is timed against a virtual 5 ns clock with
  1 ns of input and output delay on every port.
- flow/pdn.tcl draws met1 rails, met4 and met5 straps, and a met4 to met5
  grid over every cell that has met4 supply pins, which is for word 0. No
  cell of this block has them (pending row word:met4_supply).
- A structural check, tools/orientations.tcl, reads the final DEF and fails
  the build when a row cell is missing or sits in fewer than two
  orientations.
- tools/search_paths.tcl times the routed netlist with its SPEF in OpenSTA
  and fails the build when a key (IN1 or IN2) reaches no MATCH. Before the
  groups had a function, `report_checks -from IN1[0] -to MATCH1` printed "No
  paths found" and MATCH1 was unconstrained (tests/search_paths.test keeps
  that case).

Worst search path of each word, from `make -j8 block` at this landing
(build/block/search_paths.txt; arrival includes the 1 ns input delay):

| Word | Worst path | Arrival | Slack |
|---|---|---|---|
| 1, soft word | IN1[2], buf_2, w1_b2_g1, w1_nand4_0 (rm_nand4_2), w1_nor2 (rm_nor2_2), buf_2, MATCH1 | 1.822 ns | 2.178 ns |
| 2, compact word, one-finger combine | IN1[6], buf_2, w2_b6_x1 (rm_trinv_1), w2_nand4_1 (rm_nand4_1), w2_nor2 (rm_nor2_1), buf_2, MATCH2 | 1.996 ns | 2.004 ns |
| 3, compact word, the word's combine | IN2[3], buf_2, w3_b3_x2 (rm_trinv_1), w3_nand4_0 (rm_nand4_2), w3_nor2 (rm_nor2_2), buf_2, MATCH3 | 1.911 ns | 2.089 ns |

On the same netlist and SPEF, `report_checks -from IN1[0] -to MATCH1`
reports IN1[0], its buf_2, w1_b0_g1, w1_nand4_0, w1_nor2 and the output
buffer, arriving at 1.797 ns with 2.203 ns of slack.

Figures from the same run, with only short OpenSTA runs beside it, and
signoff's routed check after it:

| Figure | Value |
|---|---|
| die | 124.2 x 62.56 um |
| core | 103.96 x 40.8 um, 15 rows |
| cell area (flow's report) | 1144 um2, 27% of the core |
| instances | 74 of ours, 55 buf_2, 2 buf_4, 56 taps, 456 fill cells |
| orientations | rm_group1 and rm_group2 FS and S; every other row cell N and FS |
| detailed route | 0 violations after 7 iterations, 87 s on 8 threads |
| antennas (flow's check) | 0 net and 0 pin violations |
| worst slack (flow's report) | 1.97 ns against the virtual clock |
| flow steps, summed | 126 s |
| wall time of `make -j8 block` | 2 min 45 s |
| signoff routed | LVS 918 devices match; no violation in Magic or the kit's KLayout deck |

The detailed route is the step that varies most. With two words at a
density of 0.45 (a85de25) it took 88 s on 8 threads, at 0.30 (b7cfc5f) 19 s.
With three words at 0.30 it takes 87 s again: the last five violations,
met1 shorts and spacing around rm_dice and rm_trinv_1 of word 2, hold for two
iterations and clear in the seventh.

## Folders

| Folder | Holds |
|---|---|
| tech/ | tracks.tcl, the track table every generator reads |
| layout/ | Magic Tcl generators and the shared painting procedures |
| cells/ | CDL schematics and generated Verilog models |
| char/ | the characteriser and its Make rules |
| benches/ | sign-off benches and the path bench's deck generator |
| lef/, lib/ | committed LEF and Liberty |
| signoff/ | configuration, the locked limits copy, pending |
| tools/ | the rails, LEF cover, pin access, orientation and search-path checks, the arc-note check and the kit comparison |
| flow/ | the routed block rm_cam: netlist generator and netlist, config.mk, SDC, placement and power-grid scripts |
| tests/ | unit tests; tests/cases holds their inputs |
| doc/ | design review |

## Packages

Every package the project needs is served by Debian's archive or is on the
machine already. None is replaced by a nearest one.

## CI time

CI wall time is measured on each landing with `time bash .ci/run` in a
fresh clone, once on all cores and once under `taskset -c 0,1`.

| Run | Cores | Wall time |
|---|---|---|
| fresh clone of 18e7460 (rm_dice setup and hold with all four lines late), `bash .ci/run`, empty HOME | 8 | 8 min 42 s |
| fresh clone of a865dd4 (the same code, README and pending reworded) under `taskset -c 0,1`, empty HOME | 2 | 21 min 39 s |
| fresh clone of 0c48017 (path bench, redrawn cells, three-word block), `bash .ci/run`, empty HOME | 8 | 9 min 27 s |
| the same under `taskset -c 0,1` | 2 | 14 min 28 s |
| fresh clone of 64a9090 (routed block, LEF cover and pin access checks), `bash .ci/run`, empty HOME | 8 | 4 min 32 s |
| the same under `taskset -c 0,1` | 2 | 10 min 30 s |
| fresh clone of 7701bf3 (groups, NAND4, NOR2, joint bench), `bash .ci/run`, empty HOME | 8 | 2 min 55 s |
| the same under `taskset -c 0,1` | 2 | 8 min 20 s |
| fresh clone of ffe518b, `bash .ci/run`, empty HOME | 8 | 1 min 20 s |
| the same under `taskset -c 0,1` | 2 | 3 min 3 s |
| fresh clone of 620a9fe (rm_trinv_1 only) | 8 | 12.9 s |
| the same under `taskset -c 0,1` | 2 | 19.5 s |

In the two runs of 0c48017 the block's flow steps summed to 227 s on 8
cores, beside the characterisation, and 285 s on 2, of which the detailed
route took 188 s. The plan gives the block 3 minutes on 8 cores and 5 on 2,
so the three-word block is at the edge of its share on 2 cores. At 64a9090,
with two words, the steps summed to 77 s on 8 cores and 59 s on 2.

Characterisation and the sign-off run, benches and faults included, are
held to 8 minutes on 8 cores and 32 on 2, so that a landing stays inside
50 minutes on two cores once the word's tables and benches exist (S-5,
DR-15 and DR-17 of the design review). Searching rm_dice's setup and hold
with all four lines late, over seven loadings, costs time on 8 cores: at
a375b38 layouts, extraction and characterisation took 1 min 20 s from an
empty build (9 min 42 s of CPU time), and at ba1e7af the characterisation
alone, every run remade, took 4 min 18 s (26 min 51 s of CPU time). In the
8-core CI run of 18e7460 the sign-off run's spec rows took 52 s and its one
fault 15 s.
