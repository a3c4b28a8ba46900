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
OpenSTA (`sta`), Yosys, Icarus Verilog and KLayout on the PATH, and the
sign-off command `signoff`. `.ci/run` installs the Debian packages the
project uses (make, tcl8.6, tcllib, rsync, patch) and stops with a message
when one of the tools above is missing.

    make          # every cell: layout, GDS, LEF, extraction, Liberty at tt and ss, Verilog
    make test     # unit tests, the whole build, and a whole sign-off run

`signoff` is the project's sign-off. `make test` runs
`signoff run signoff/rugged_match.toml` on what it has just built, and the
last line of that run decides: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failing item stands on signoff/pending, which CI
prints. No release is cut while that list holds a row.

After a change that moves a committed view, `make views` copies the built
LEF, Liberty and Verilog into lef/, lib/ and cells/. Sign-off compares the
committed views with the rebuilt ones.

## Cells

| Cell | Function | Status |
|---|---|---|
| rm_trinv_1 | Z = !A, three-state when EN = 0; EN and ENB complementary | laid out, characterised at tt and ss |
| rm_dice | 12-device STG DICE latch: A and C follow BL1 while WL = 1, B and D its complement | laid out, characterised at tt and ss |
| rm_group1, rm_group2 | joint groups: DICE half, write devices, XNOR half, taps | planned |
| rm_nand4_1, rm_nor2_1 | match combine | planned |
| rm_word8 | 8-bit interleaved compare word | planned |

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
row cell with met2, which its LEF obstructs. The four bit lines of a bit
always move together. Its Liberty is a latch on WL with data BL1, and every
bit line has its own setup and hold against the falling WL, characterised
with that line's pair late while the other pair is steady, at the worst of
three loadings up to max_capacitance (8 fF) on A to D. The stated shortest
WL pulse is the searched one widened by 5%, and setup and hold are
characterised at that pulse and stated 2 ps or 2% past the last passing
search point. The constraints bench checks each of them at one point at tt
and ss: the cell must store at the stated value and fail 30% short of it.

## Folders

| Folder | Holds |
|---|---|
| tech/ | tracks.tcl, the track table every generator reads |
| layout/ | Magic Tcl generators and the shared painting procedures |
| cells/ | CDL schematics and generated Verilog models |
| char/ | the characteriser and its Make rules |
| benches/ | sign-off benches |
| lef/, lib/ | committed LEF and Liberty |
| signoff/ | configuration, the locked limits copy, pending |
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
| fresh clone of ffe518b, `bash .ci/run`, empty HOME | 8 | 1 min 20 s |
| the same under `taskset -c 0,1` | 2 | 3 min 3 s |
| fresh clone of 620a9fe (rm_trinv_1 only) | 8 | 12.9 s |
| the same under `taskset -c 0,1` | 2 | 19.5 s |

The budget for characterisation and the sign-off run together is 11 minutes
on 8 cores, so that CI stays inside 60 minutes on two cores once the word's
tables and benches exist (S-5 in doc/design_review.rst).
